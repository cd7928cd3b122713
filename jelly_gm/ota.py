"""Hand equations of the trimmed OTA (docs/ota.md sections 2 and 3; architecture plan section 2.3).

The pair M1/M2 and the degeneration M3 work in weak inversion with a common bulk, so
each is a conductance a = I_s exp(V_G/(n U_T)) between the x = exp(-V/U_T) of its ends.
With a tail of I_tail/2 into each source and M3 between the sources (gate on the input
common mode) the pair's differential current is

    i1 - i2 = I_tail * 2 rho sinh(u) / (1 + 2 rho cosh(u)),   u = v_id / (2 n U_T),

where rho = (W/L)_deg / (W/L)_pair is the degeneration ratio of docs/ota.md eq. (1).
Small signal: Gm = (I_tail/2) / (N n U_T) with N = 1 + 1/(2 rho)  (eq. 2). The tail is
I_tail = 2 (tail_each/ref) I_u (k0 + code)  (eq. 3). All quantities in SI units.

The second part of the module reads the same cell from the gm/ID tables (jelly-gm:
architecture, §2.3 "Figures the tool uses" and §2.5; design review DR-11, DR-14...DR-17;
docs/ota.md §2-§3 and §7): operating_point() of every device at a trim code, the pair's
large-signal characteristic with M3 as the difference of its forward and reverse currents
(PairModel: Gm(code), the trim range's compression, HD3 and THD), a nodal analysis of the
source nodes S1, S2 (nodal_transfer: noise, offset, excess phase), the supply current and
the tail current a Gm needs at a corner (DR-17). Each function states its equations and
approximations; docs/models.md (the OTA's section) holds them with the test figures.
"""
import copy
import json
import math
import re
from functools import lru_cache

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from jelly_gm import kit, lookup, tables

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C


def ut_v(temp_c):
    """Thermal voltage kT/q at temp_c."""
    return K_B * (np.asarray(temp_c, dtype=float) + 273.15) / Q_E


def slope_factor(vg1_v, id1_a, vg2_v, id2_a, temp_c):
    """Weak-inversion slope factor n from two operating points of one device."""
    ratio = np.asarray(id2_a, dtype=float) / np.asarray(id1_a, dtype=float)
    if np.any(ratio <= 0) or np.any(ratio == 1):
        raise ValueError("two distinct currents of one sign are needed")
    return np.abs(np.asarray(vg2_v) - np.asarray(vg1_v)) / (ut_v(temp_c) * np.abs(np.log(ratio)))


def degeneration_ratio(w_deg_m, l_deg_m, w_pair_m, l_pair_m):
    """rho of eq. (1): the one degeneration device between the sources against one pair device."""
    return (w_deg_m / l_deg_m) / (w_pair_m / l_pair_m)


def degeneration_factor(rho):
    """N = 1 + 1/(2 rho)  (eq. 2)."""
    rho = np.asarray(rho, dtype=float)
    if np.any(rho <= 0):
        raise ValueError("rho must be positive")
    return 1.0 + 1.0 / (2.0 * rho)


def tail_current_a(iu_a, k0, code, tail_each_over_ref):
    """I_tail = 2 (tail_each/ref) I_u (k0 + code), both sides together  (eq. 3)."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 31)):
        raise ValueError("the trim code is 0..31")
    return 2.0 * tail_each_over_ref * iu_a * (k0 + code)


def gm_s(itail_a, n, ut, rho):
    """Differential transconductance (i_outp - i_outn)/v_id = (I_tail/2)/(N n U_T)  (eq. 2)."""
    return (np.asarray(itail_a) / 2.0) / (degeneration_factor(rho) * n * ut)


def supply_current_a(iu_a, k0, code, tail_each_over_ref, cmfb_tail_over_ref):
    """I_DD = I_dac (1 + 2 tail_each/ref + 2 cmfb/ref), I_dac = I_u (k0 + code)  (eq. 4)."""
    idac_a = iu_a * (k0 + np.asarray(code))
    return idac_a * (1.0 + 2.0 * tail_each_over_ref + 2.0 * cmfb_tail_over_ref)


def transfer(u, rho):
    """(i1 - i2)/I_tail of the weak-inversion degenerated pair against u = v_id/(2 n U_T)."""
    u = np.asarray(u, dtype=float)
    return 2.0 * rho * np.sinh(u) / (1.0 + 2.0 * rho * np.cosh(u))


def thd_db(rho, vpk_v, n, ut, harmonics=(2, 3, 4, 5), points=1024):
    """THD of the output current for a sine of vpk_v peak differential (eq. 5), harmonics 2..5."""
    t = np.arange(points) / points
    i = transfer(vpk_v * np.sin(2 * np.pi * t) / (2 * n * ut), rho)
    spec = np.abs(np.fft.rfft(i))
    return 20 * np.log10(np.sqrt(np.sum(spec[list(harmonics)] ** 2)) / spec[1])


def gm_from_gmid_s(itail_a, gm_id_per_v, rho):
    """Gm = (I_tail/2)(gm/I_D)/N, with gm/I_D of one pair device at I_tail/2 (eq. 2)."""
    return (np.asarray(itail_a) / 2.0) * gm_id_per_v / degeneration_factor(rho)


def agrees(measured, hand, tol):
    """True when measured/hand - 1 lies within +-tol; a non-finite value, a hand figure that is
    not positive, or a measured figure of the other sign is never agreement."""
    measured, hand = float(measured), float(hand)
    if not (np.isfinite(measured) and np.isfinite(hand)) or hand <= 0 or measured <= 0:
        return False
    return abs(measured / hand - 1.0) <= tol


# ===========================================================================================
# The OTA read from the gm/ID tables (jelly-gm: architecture, §2.3 "Figures the tool uses"
# and §2.5; design review DR-11, DR-14, DR-15, DR-16, DR-17; docs/ota.md §2-§3). The model
# is written out in the docstring of operating_point() and the functions below it.
# ===========================================================================================
TABLES_DIR = lookup.TABLES_DIR
QueryError = lookup.QueryError
MODELS = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}
LONG_L_FACTOR = 2.0          # a length up to 2x the tables' longest is read as a long channel
FD_STEP_V = 1e-3             # central difference of Gm: v_id = +-1 mV
SURFACE_STEP_V = 5e-3        # V_S step of the pair's large-signal surface
SURFACE_HALF_V = 0.35        # V_S span either side of the operating point
GATE_SWING_V = 0.25          # largest |V_G - V_CM| the surface covers
# the kit's ngspice mismatch parameters of the hv MOS devices (sg13g2_moshv_mismatch.lib):
# delvto sigma A_VT/sqrt(WL), factuo sigma A_beta/sqrt(WL), W and L absolute sigma 3 nm
AVT_V_M = {"nmos": 7e-3 * 1e-6, "pmos": 4.5e-3 * 1e-6}
ABETA_M = {"nmos": 0.005 * 1e-6, "pmos": 0.004 * 1e-6}
DWL_SIGMA_M = 3e-9
LADDER_SHIFT_PER_FC_FP = 1.7  # DR-15: the ladder's -3 dB point moves by 1.7 fc/f_p
# M3, whose channel sits at VDS ~ 0 between the sources, has its forward current read at this small
# VSD: its reverse current is below 0.1 % there and it carries no drain-induced barrier lowering of a
# saturated device (docs/models.md section 10: the saturated reading at VSD = V_S - VCM put Gm 4.8 %
# high at the 1 Mb/s design against ngspice, the low one 0.5 %). The sense's shifter MX, a diode stack
# whose source-end unit sets its V_SG, is read there too (its V_SG within 0.6 mV of ngspice's at that
# design, 2.1 mV low at the whole VDS); the sink MK, a long-channel stack, at its whole VDS (its
# current 1.7 % low; 6 % low at the small VSD). Each as the equivalent device W/n at the unit's L.
LOW_VSD_V = 0.2


def _lagrange4(nodes, x):
    """Weights of the cubic through four nodes at x (what a cubic spline through four points is)."""
    return lookup.lagrange4(nodes, x)


class _Dev:
    """One device kind at one corner and channel length, read from its table.

    The table's curve at (L, VDS, VSB) is the look-up's (jelly_gm/lookup.py, step 1): the cubic
    through the 4 x 4 x 4 grid points around the query, on the logarithm where the quantity is
    positive there; here written as its Lagrange weights (a cubic spline through four points is
    that cubic), the weights and curves cached in the table (lookup.Table.weights, columns).
    Along VGS the cubic through the four nearest grid points; at() interpolates the block
    only at those four VGS columns. Lengths above the tables' longest (10 um) up to
    LONG_L_FACTOR times it are read as a long channel: the device of length L is the table's
    device at L_max and width W L_max/L (the same W/L, so the same current, gm and white noise
    at the same voltages; its gds is the L_max device's, where a longer channel's is smaller by
    about L_max/L, so gds is read high); its gate capacitance, overlaps included, is then
    scaled by L/L_max per um of W (the overlaps, which do not grow with L, are read high) and
    its flicker density by (L_max/L)^3 (S_fl ~ gm^2/(WL)). Anything longer, shorter or
    off the VDS, VSB, VGS grid raises QueryError naming the device and the axis."""

    def __init__(self, kind, corner, l_m, tables_dir, role):
        if kind not in MODELS:
            raise QueryError(f"{role}: no device kind {kind!r}; the tables hold {', '.join(MODELS)}")
        self.kind, self.role, self.corner = kind, role, corner
        self.t = lookup.table(MODELS[kind], corner, tables_dir)
        grid = self.t.l_m
        l_m = float(l_m)
        self.l_m = l_m
        if np.isfinite(l_m) and grid[-1] < l_m <= LONG_L_FACTOR * grid[-1] * (1 + 1e-9):
            self.l_tab = float(grid[-1])
        elif np.isfinite(l_m) and l_m > grid[-1]:
            raise QueryError(f"{role}: l = {l_m:g} m is above the table's upper bound {grid[-1]:g} m "
                             f"and above its long-channel reading up to {LONG_L_FACTOR * grid[-1]:g} m "
                             f"({MODELS[kind]} at {corner})")
        else:
            self.l_tab = self._check("l", l_m, grid, "m")
        r = self.l_tab / l_m
        self.scale = {"i": r, "c": 1.0 / r, "f": r ** 3}
        self.ef = float(self.t.meta["ef"])
        self.temp_c = float(self.t.meta["temp_c"])

    def _check(self, axis, value, grid, unit):
        try:
            return self.t._check(axis, value, grid, unit)
        except QueryError as err:
            raise QueryError(f"{self.role}: {err}") from None

    def _factor(self, key):
        if key.startswith("cg"):
            return self.scale["c"]
        if key == "sfl_a2_hz":
            return self.scale["f"]
        if key in tables.PER_WIDTH:
            return self.scale["i"]
        return 1.0

    def curve(self, key, vds_v, vsb_v):
        """The quantity at every VGS of the grid, per um of drawn width where it scales with W
        (the table's curve at this L, VDS, VSB is cached; the array returned is a new one)."""
        t = self.t
        vds_v = self._check("vds", vds_v, t.vds_v, "V")
        vsb_v = self._check("vsb", vsb_v, t.vsb_v, "V")
        out = t._raw_curve(key, self.l_tab, vds_v, vsb_v)
        if key in tables.PER_WIDTH:
            out = out / t.w_um
        return out * self._factor(key)

    def at(self, keys, vgs_v, vds_v, vsb_v):
        """{key: value} at one point (per um of drawn width where it scales with W); a point
        whose current lies below the tables' floor raises QueryError. Only the four VGS columns
        the cubic along VGS uses are interpolated across L, VDS, VSB."""
        t = self.t
        vgs_v = self._check("vgs", vgs_v, t.vgs_v, "V")
        vds_v = self._check("vds", vds_v, t.vds_v, "V")
        vsb_v = self._check("vsb", vsb_v, t.vsb_v, "V")
        i = int(np.clip(np.searchsorted(t.vgs_v, vgs_v) - 2, 0, len(t.vgs_v) - 4))
        wv = _lagrange4(t.vgs_v[i:i + 4], vgs_v)
        names = ("id_a",) + tuple(k for k in keys if k != "id_a")
        sl, sd, ss, w = t.weights(self.l_tab, vds_v, vsb_v)
        block = np.stack([t.arrays[k][sl, sd, ss, i:i + 4] for k in names], axis=3)   # 4 x 4 x 4 x keys x 4
        scale = np.array([self._factor(k) / (t.w_um if k in tables.PER_WIDTH else 1.0) for k in names])
        c = lookup.interp_block(block, w) * scale[:, None]
        pos = np.all(c > 0, axis=1)
        vals = np.where(pos, np.exp(np.log(np.where(c > 0, c, 1.0)) @ wv), c @ wv)
        out = {k: float(x) for k, x in zip(names, vals)}
        floor = tables.ID_FLOOR_A / t.w_um * self.scale["i"]
        if not out["id_a"] >= floor:
            raise QueryError(f"{self.role}: vgs = {vgs_v:.4g} V, vds = {vds_v:.4g} V, vsb = {vsb_v:.4g} V "
                             f"lies below the tables' current floor {floor:.3g} A/um ({MODELS[self.kind]} "
                             f"at {self.corner})")
        return out

    def n(self, vsb_v):
        """The tables' weak-inversion slope factor at this device's (table) length and VSB."""
        try:
            return self.t.slope("n", self.l_tab, vsb_v)
        except QueryError as err:
            raise QueryError(f"{self.role}: {err}") from None

    def vgs_for(self, i_a, w_m, vsb_v, vds_v=None):
        """The VGS at which the device of width w_m carries i_a; vds_v None: a diode (VDS = VGS)."""
        t = self.t
        w_um = w_m * 1e6
        if not (np.isfinite(i_a) and i_a > 0):
            raise QueryError(f"{self.role}: a current of {i_a!r} A can't bias it")

        def f(vgs):
            return np.log(w_um * self.at((), vgs, vgs if vds_v is None else vds_v, vsb_v)["id_a"]) - np.log(i_a)

        hi = float(t.vgs_v[-1])
        lo = None
        for v in np.arange(float(t.vgs_v[0]) + 0.05, hi, 0.02):
            if vds_v is None and v < t.vds_v[0]:
                continue
            try:
                f(v)
            except QueryError:
                continue
            lo = float(v)
            break
        if lo is None:
            raise QueryError(f"{self.role}: no current above the tables' floor at vsb = {vsb_v:g} V")
        flo, fhi = f(lo), f(hi)
        if flo > 0 or fhi < 0:
            raise QueryError(f"{self.role}: {i_a:.3g} A in {w_m * 1e6:g} um lies outside the table's "
                             f"VGS range {lo:.2f}...{hi:.2f} V ({MODELS[self.kind]} at {self.corner})")
        return brentq(f, lo, hi, xtol=1e-10)


def _dims(params):
    """Drawn sizes of every device of the cell (SI), by name: (kind, W total, L). A series
    composite (M3, and MX, MK of the sense in schema 2) is read as its equivalent device: W of
    one unit over the count, at the unit's L."""
    if schema_of(params) == 2:
        return _dims_v2(params)
    d = _dims_ota(params)
    dac, sw = params["dac"], params["switch"]
    d["MD0"] = (dac["kind"], dac["w_finger_m"] * dac["k0"], dac["l_m"])
    for i, units in enumerate(dac["groups"], start=1):
        d[f"MD{i}"] = (dac["kind"], dac["w_finger_m"] * units, dac["l_m"])
        d[f"MS{i}"] = (sw["kind"], sw["w_m"], sw["l_m"])
    d["XB"] = (dac["kind"], dac["w_finger_m"] * params["bench"]["vbn_ref_fingers"], dac["l_m"])
    return d


def _dims_ota(params):
    """The devices both schemas share: the pair, M3 (its equivalent), the mirror's MR, tails and CMFB
    tails, the CMFB pairs and the loads."""
    pr, dg, mi, cp, ld = (params[k] for k in ("pair", "degen", "mirror", "cmfb_pair", "load"))
    d = {"M1": (pr["kind"], pr["w_finger_m"] * pr["fingers"], pr["l_m"]),
         "M2": (pr["kind"], pr["w_finger_m"] * pr["fingers"], pr["l_m"]),
         "M3": (dg["kind"], dg["w_finger_m"] * dg["fingers"], dg["l_m"]),
         "MR": (mi["kind"], mi["w_finger_m"] * mi["ref_fingers"], mi["l_m"]),
         "MT1": (mi["kind"], mi["w_finger_m"] * mi["tail_fingers_each"], mi["l_m"]),
         "MT2": (mi["kind"], mi["w_finger_m"] * mi["tail_fingers_each"], mi["l_m"]),
         "MC1": (mi["kind"], mi["w_finger_m"] * mi["cmfb_tail_fingers"], mi["l_m"]),
         "MC2": (mi["kind"], mi["w_finger_m"] * mi["cmfb_tail_fingers"], mi["l_m"]),
         "ML1": (ld["kind"], ld["w_finger_m"] * ld["out_fingers"], ld["l_m"]),
         "ML2": (ld["kind"], ld["w_finger_m"] * ld["out_fingers"], ld["l_m"]),
         "ML3": (ld["kind"], ld["w_finger_m"] * ld["ref_fingers"], ld["l_m"])}
    for name in ("MCA1", "MCA2", "MCB1", "MCB2"):
        d[name] = (cp["kind"], cp["w_finger_m"] * cp["fingers"], cp["l_m"])
    return d


def _code_bits(code, n_groups):
    if int(code) != code or not 0 <= code < 2 ** n_groups:
        raise ValueError(f"the trim code is 0...{2 ** n_groups - 1}, not {code}")
    code = int(code)
    return [(code >> i) & 1 for i in range(n_groups)]


def _params_key(params):
    return json.dumps(params, sort_keys=True)


def _vcm(params, vcm_v):
    """The input and output common mode: vcm_v where given, else the cell's bench.vcm_v (the
    benches' VCM, docs/ota.md section 4); neither fails."""
    if vcm_v is None:
        try:
            vcm_v = params["bench"]["vcm_v"]
        except (KeyError, TypeError):
            raise ValueError("no common mode: give vcm_v or the cell's bench.vcm_v") from None
    vcm_v = float(vcm_v)
    if not np.isfinite(vcm_v) or vcm_v <= 0:
        raise ValueError(f"the common mode must be a positive voltage, not {vcm_v!r}")
    return vcm_v


def _devs(params, corner, tables_dir):
    """A _Dev for every device of the cell, by name."""
    return {name: _Dev(kind, corner, l_m, tables_dir, f"{name} ({kind}, L = {l_m * 1e6:g} um)")
            for name, (kind, _w, l_m) in _dims(params).items()}


_SS_KEYS = ("gm_s", "gmb_s", "gds_s", "cgs_f", "cgd_f", "cgg_f", "sid_a2_hz", "sfl_a2_hz")


def _point(dev, w_m, vgs_v, vds_v, vsb_v):
    """Operating-point record of one device (SI; magnitudes, PMOS as VSG, VSD, VBS)."""
    v = dev.at(_SS_KEYS, vgs_v, vds_v, vsb_v)
    w_um = w_m * 1e6
    rec = {"kind": dev.kind, "id_a": v["id_a"] * w_um, "w_m": float(w_m), "l_m": dev.l_m,
           "l_table_m": dev.l_tab, "vgs_v": float(vgs_v), "vds_v": float(vds_v), "vsb_v": float(vsb_v),
           "gm_id_per_v": v["gm_s"] / v["id_a"], "n": dev.n(vsb_v), "ef": dev.ef}
    for k in _SS_KEYS:
        rec[k] = v[k] * w_um
    return rec


def _off(dev, w_m, vgs_v, vds_v, vsb_v):
    rec = {"kind": dev.kind, "id_a": 0.0, "w_m": float(w_m), "l_m": dev.l_m, "l_table_m": dev.l_tab,
           "vgs_v": float(vgs_v), "vds_v": float(vds_v), "vsb_v": float(vsb_v),
           "gm_id_per_v": float("nan"), "n": float("nan"), "ef": dev.ef}
    rec.update({k: 0.0 for k in _SS_KEYS})
    return rec


def _stamp(corner, tables_dir):
    """The tables' modification times at a corner: a rebuilt table is read anew."""
    out = []
    for model in MODELS.values():
        p = tables.table_path(tables_dir, model, corner)
        out.append(p.stat().st_mtime_ns if p.is_file() else -1)
    return tuple(out)


@lru_cache(maxsize=64)
def _op_cached(pkey, corner, code, vcm_v, tables_dir, stamp):
    params = json.loads(pkey)
    return _solve_op(params, corner, code, vcm_v, tables_dir)


def _solve_op(params, corner, code, vcm_v, tables_dir):
    if schema_of(params) == 2:
        return _solve_op_v2(params, corner, code, vcm_v, tables_dir)
    c = kit.corner(corner)
    vdd = c["vdd_v"]
    dims = _dims(params)
    dev = _devs(params, corner, tables_dir)
    dac = params["dac"]
    bits = _code_bits(code, len(dac["groups"]))
    iu_a = params["bench"]["iu_a"]
    w = {k: v[1] for k, v in dims.items()}

    # VBN: the bench's kit NMOS diode carrying vbn_ref_fingers * I_u (docs/ota.md §4)
    i_xb = params["bench"]["vbn_ref_fingers"] * iu_a
    vbn = dev["XB"].vgs_for(i_xb, w["XB"], 0.0)

    # switches in the linear region: conductance from the table at the grid's lowest VDS
    vds_sw = float(dev["MS1"].t.vds_v[0])
    vgs_sw = min(vdd, float(dev["MS1"].t.vgs_v[-1]))
    g_sw = dev["MS1"].at((), vgs_sw, vds_sw, 0.0)["id_a"] * w["MS1"] * 1e6 / vds_sw

    def dac_currents(vpref):
        cur, vg = {"MD0": w["MD0"] * 1e6 * dev["MD0"].at((), vbn, vpref, 0.0)["id_a"]}, {}
        for i, on in enumerate(bits, start=1):
            name = f"MD{i}"
            if not on:
                cur[name], vg[name] = 0.0, 0.0
                continue

            def f(v):
                return w[name] * 1e6 * dev[name].at((), vbn - v, vpref - v, v)["id_a"] - g_sw * v
            hi = 0.049
            if f(hi) > 0:
                raise QueryError(f"MS{i}: the switch of DAC group {i} drops more than {hi * 1e3:g} mV, "
                                 f"outside the linear-region reading of the switches")
            vg[name] = brentq(f, 0.0, hi, xtol=1e-13)
            cur[name] = g_sw * vg[name]
        return cur, vg

    # mirror reference, DAC (its VDS is V_PREF), fixed point on V_PREF
    vpref = vdd - 0.8
    for _ in range(30):
        cur, vgrp = dac_currents(vpref)
        idac = sum(cur.values())
        vsg_r = dev["MR"].vgs_for(idac, w["MR"], 0.0)
        new = vdd - vsg_r
        done = abs(new - vpref) < 1e-9
        vpref = new
        if done:
            break
    else:
        raise QueryError(f"V_PREF did not settle within 1 nV in 30 passes ({vpref:.6f} V)")
    cur, vgrp = dac_currents(vpref)
    idac = sum(cur.values())

    def tail(name, vd):
        return w[name] * 1e6 * dev[name].at((), vsg_r, vdd - vd, 0.0)["id_a"]

    # the pair at zero input: V_S where the pair device with its drain and gate at VCM carries the tail
    def fs(vs):
        return (w["M1"] * 1e6 * dev["M1"].at((), vs - vcm_v, vs - vcm_v, vdd - vs)["id_a"]
                - tail("MT1", vs))
    vs_lo = max(vcm_v + dev["M1"].t.vds_v[0], vdd - dev["M1"].t.vsb_v[-1]) + 1e-6
    vs_hi = vdd - dev["MT1"].t.vds_v[0] - 1e-6
    vs_lo = _first_above_floor(lambda v: fs(v) + tail("MT1", v), vs_lo, vs_hi)
    if fs(vs_lo) > 0 or fs(vs_hi) < 0:
        raise QueryError(f"M1: no source voltage between {vs_lo:.3f} and {vs_hi:.3f} V carries the tail")
    vs = brentq(fs, vs_lo, vs_hi, xtol=1e-10)

    vcs, vncm = _cmfb_solve(dev, w, tail, vcm_v, vdd)

    op = {}
    op["XB"] = _point(dev["XB"], w["XB"], vbn, vbn, 0.0)
    op["MD0"] = _point(dev["MD0"], w["MD0"], vbn, vpref, 0.0)
    for i, on in enumerate(bits, start=1):
        name, g = f"MD{i}", vgrp[f"MD{i}"]
        if on:
            op[name] = _point(dev[name], w[name], vbn - g, vpref - g, g)
            rec = _off(dev[f"MS{i}"], w[f"MS{i}"], vdd - g, g, 0.0)
            rec["id_a"] = cur[name]
            rec["on"] = True
            op[f"MS{i}"] = rec
        else:
            op[name] = _off(dev[name], w[name], vbn, vpref, 0.0)
            rec = _off(dev[f"MS{i}"], w[f"MS{i}"], 0.0, 0.0, 0.0)
            rec["on"] = False
            op[f"MS{i}"] = rec
    op.update(_ota_points(dev, w, vdd, vcm_v, vsg_r, vs, vcs, vncm, vcm_v))
    nodes = {"vdd_v": vdd, "vcm_v": vcm_v, "vbn_v": vbn, "vpref_v": vpref, "vs_v": vs,
             "vcs_v": vcs, "vncm_v": vncm, "idac_a": idac, "temp_c": c["temp_c"],
             **{f"vg{i}_v": vgrp[f"MD{i}"] for i in range(1, len(bits) + 1)}}
    return op, nodes


def _ota_points(dev, w, vdd, vcm_v, vsg_r, vs, vcs, vncm, vg3):
    """Operating-point records of the devices both schemas share, at the solved nodes: MR, the tails and
    CMFB tails at MR's VSG, the pair (gates and drains at VCM), M3 at balance with its gate at vg3 (no
    current; its forward current at the small VSD LOW_VSD_V sets its conductance g3 = gm + gmb, and
    c_side_f is half its C_gs + C_gd at the grid's lowest VSD), the CMFB pairs and the loads."""
    op = {"MR": _point(dev["MR"], w["MR"], vsg_r, vsg_r, 0.0)}
    for name in ("MT1", "MT2"):
        op[name] = _point(dev[name], w[name], vsg_r, vdd - vs, 0.0)
    for name in ("MC1", "MC2"):
        op[name] = _point(dev[name], w[name], vsg_r, vdd - vcs, 0.0)
    for name in ("M1", "M2"):
        op[name] = _point(dev[name], w[name], vs - vcm_v, vs - vcm_v, vdd - vs)
    fwd = _point(dev["M3"], w["M3"], vs - vg3, LOW_VSD_V, vdd - vs)
    m3 = dict(fwd)
    m3.update({"id_a": 0.0, "vds_v": 0.0, "if_a": fwd["id_a"], "g3_s": fwd["gm_s"] + fwd["gmb_s"], "vg_v": vg3})
    lo3 = dev["M3"].at(("cgs_f", "cgd_f"), vs - vg3, float(dev["M3"].t.vds_v[0]), vdd - vs)
    m3["c_side_f"] = 0.5 * (lo3["cgs_f"] + lo3["cgd_f"]) * w["M3"] * 1e6
    op["M3"] = m3
    for a, b in (("MCA1", 0.0), ("MCA2", vncm), ("MCB1", 0.0), ("MCB2", vncm)):
        op[a] = _point(dev[a], w[a], vcs - vcm_v, vcs - b, vdd - vcs)
    op["ML3"] = _point(dev["ML3"], w["ML3"], vncm, vncm, 0.0)
    for name in ("ML1", "ML2"):
        op[name] = _point(dev[name], w[name], vncm, vcm_v, 0.0)
    return op


def _cmfb_solve(dev, w, tail, vcm_v, vdd):
    """The CMFB at balance (gates OUTP/OUTN = VCM): V_CS where MCA1 and MCA2 carry MC1's tail
    (tail(name, V_drain)), the VCM sides into the diode ML3; fixed point on V_NCM (1 nV). (V_CS, V_NCM)."""
    vncm = 0.6
    for _ in range(50):
        def fc(v):
            ia = w["MCA1"] * 1e6 * (dev["MCA1"].at((), v - vcm_v, v, vdd - v)["id_a"]
                                    + dev["MCA2"].at((), v - vcm_v, v - vncm, vdd - v)["id_a"])
            return ia - tail("MC1", v)
        hi = min(vdd - dev["MC1"].t.vds_v[0], dev["MCA1"].t.vds_v[-1]) - 1e-6
        lo = _first_above_floor(lambda v: fc(v) + tail("MC1", v),
                                max(vcm_v + 0.05, vncm + 0.05, vdd - 2.0) + 1e-6, hi)
        vcs = brentq(fc, lo, hi, xtol=1e-10)
        i_a2 = w["MCA2"] * 1e6 * dev["MCA2"].at((), vcs - vcm_v, vcs - vncm, vdd - vcs)["id_a"]
        new = dev["ML3"].vgs_for(2 * i_a2, w["ML3"], 0.0)
        done = abs(new - vncm) < 1e-9
        vncm = new
        if done:
            return vcs, vncm
    raise QueryError(f"V_NCM did not settle within 1 nV in 50 passes ({vncm:.6f} V)")


def _first_above_floor(fn, lo, hi, steps=60):
    """The lowest point of [lo, hi] (on a grid of steps) at which fn does not raise QueryError."""
    for x in np.linspace(lo, hi, steps):
        try:
            fn(x)
            return float(x)
        except QueryError:
            continue
    raise QueryError(f"no point between {lo:.3f} and {hi:.3f} V lies above the tables' current floor")


# ---- 1b. the cell the tool writes (schema 2): no DAC, the tails' gate line a port, a gate option ----
# (architecture §2.3 "The first sizing ... input common-mode sense", §2.5; design review DR-25, DR-30)

GATES = ("vcm", "sense", "kj", "sense_held")
SENSE_GATES = ("sense", "sense_held")
SENSE_SPAN_V = 0.3           # V_X span either side of its balance over which MX's V_SG is tabulated
SENSE_STEP_V = 0.025         # its step (a cubic through the points)


def schema_of(params):
    """1: the first OTA's cell with its own DAC (cells/ota.json); 2: the cell the tool writes from a
    design record (no DAC; PBIAS, the tails' gate line, a port; a gate option). Anything else fails."""
    if not isinstance(params, dict):
        raise ValueError("the cell's parameters are not a dict")
    s = params.get("schema", 1)
    if s == 1 and "dac" in params:
        return 1
    if s == 2 and "dac" not in params:
        return 2
    raise ValueError(f"the cell is neither schema 1 (with a 'dac') nor schema 2 (without): schema {s!r}")


def gate_of(params):
    """The gate option of M3: 'vcm' (schema 1 always), 'sense', 'kj' or 'sense_held'; a sense or the
    Krummenacher-Joehl connection needs M3 as an even number of units (X is the middle node)."""
    if schema_of(params) == 1:
        return "vcm"
    g = params.get("gate")
    if g not in GATES:
        raise ValueError(f"gate option {g!r}: not one of {', '.join(GATES)}")
    if g in SENSE_GATES and "sense" not in params:
        raise ValueError(f"gate option {g!r} with no 'sense' entry")
    m = int(params["degen"].get("series", 1))
    if g != "vcm" and (m < 2 or m % 2):
        raise ValueError(f"gate option {g!r} needs M3 as an even number of units (X its middle), not {m}")
    return g


def reference_current_a(params, code, corner=None):
    """I_ref of a schema-2 cell at a code: iu_tt_a x units_by_code[code] x the bench's bias factor of the
    corner (bench.bias_factor {corner: b}, 1 where none is given: the constant-gm bias's tracking,
    architecture §2.5). The tails carry I_ref x tail_fingers_each/ref_fingers each."""
    b = params["bench"]
    units = b["units_by_code"]
    code = _code(code)
    if not 0 <= code < len(units):
        raise ValueError(f"the trim code is 0...{len(units) - 1}, not {code}")
    factor = float(b.get("bias_factor", {}).get(corner, 1.0)) if corner is not None else 1.0
    i = float(b["iu_tt_a"]) * float(units[code]) * factor
    if not (np.isfinite(i) and i > 0):
        raise ValueError(f"the reference current at code {code} is {i!r} A")
    return i


def _unit_eq(part):
    """(kind, equivalent W, L) of a series composite entry: one unit's fingers over its count."""
    n = int(part.get("series", 1))
    if n < 1:
        raise ValueError(f"a series count of {n}")
    return part["kind"], part["w_finger_m"] * part["fingers"] / n, part["l_m"]


def _dims_v2(params):
    d = _dims_ota(params)
    if gate_of(params) in SENSE_GATES:
        s = params["sense"]
        d["MF"] = _unit_eq(s["feed"])
        d["MX"] = _unit_eq(s["shifter"])
        d["MK"] = _unit_eq(s["sink"])
    return d


def nbias_v(dev, w, cur, vsg_r, vdd, vs):
    """V(NBIAS) of the shared generator (jelly_gm/cell.py nbias_generator; DR-35, DR-39): its feed copies
    carry the feed's current at the tails' drain potential vs (the pair copy's source, the pair's V_SG
    above VCM), and its sink copies, as a diode, carry the same current per copy: V(NBIAS) is the sink
    unit's V_GS = V_DS at one feed's current."""
    i_g = cur("MF", vsg_r, vdd - vs, 0.0)
    return dev["MK"].vgs_for(i_g, w["MK"], 0.0)


def _solve_op_v2(params, corner, code, vcm_v, tables_dir):
    """Operating point of a schema-2 cell (operating_point() holds the keys). The tails' gate line
    PBIAS comes from the reference MR (the cell's ref_fingers, the shared reference's density)
    carrying I_ref (reference_current_a). The CMFB is solved as in schema 1. With the sense (gate
    'sense' or 'sense_held'): the feed MF (gate PBIAS, VDD -> X) carries I_F, the sink MK (gate on the
    shared NBIAS line, nbias_v(), or on NCM in a cell without the generator; G3 -> VSS, VDS = V_G3) I_K,
    and MX, a diode from X to G3, carries I_K:
        V_G3 = V_X - V_SG,MX(I_K, VSB = VDD - V_X)                                  (DR-25)
    The excess I_F - I_K leaves X through M3's two halves, half to each source, so each pair
    device carries its tail's current plus (I_F - I_K)/2, and X sits above the sources by
    (I_F - I_K)/2 over a half's conductance 2 g3. Fixed point on V_G3 (1 nV). M3's forward
    point is read at its gate: VCM for 'vcm' and 'kj' (the inputs sit at VCM), V_G3 for the sense."""
    c = kit.corner(corner)
    vdd = c["vdd_v"]
    dims = _dims(params)
    dev = _devs(params, corner, tables_dir)
    w = {k: v[1] for k, v in dims.items()}
    gate = gate_of(params)
    i_ref = reference_current_a(params, code, corner)
    vsg_r = dev["MR"].vgs_for(i_ref, w["MR"], 0.0)

    def cur(name, vgs, vds, vsb):
        return w[name] * 1e6 * dev[name].at((), vgs, vds, vsb)["id_a"]

    def tail(name, vd):
        return cur(name, vsg_r, vdd - vd, 0.0)

    # CMFB: tails MC1/MC2, pairs at balance, VCM sides into ML3, as schema 1
    vcs, vncm = _cmfb_solve(dev, w, tail, vcm_v, vdd)

    def pair_vs(extra_a):
        def fs(vs):
            return cur("M1", vs - vcm_v, vs - vcm_v, vdd - vs) - tail("MT1", vs) - extra_a
        lo = max(vcm_v + dev["M1"].t.vds_v[0], vdd - dev["M1"].t.vsb_v[-1]) + 1e-6
        hi = vdd - dev["MT1"].t.vds_v[0] - 1e-6
        lo = _first_above_floor(lambda v: fs(v) + tail("MT1", v), lo, hi)
        if fs(lo) > 0 or fs(hi) < 0:
            raise QueryError(f"M1: no source voltage between {lo:.3f} and {hi:.3f} V carries the tail")
        return brentq(fs, lo, hi, xtol=1e-10)

    def m3_forward(vs, vg3):
        fwd = _point(dev["M3"], w["M3"], vs - vg3, LOW_VSD_V, vdd - vs)
        return fwd, fwd["gm_s"] + fwd["gmb_s"]

    sense = gate in SENSE_GATES
    extra, vg3, vx, i_f, i_k, vsg_x = 0.0, vcm_v, None, 0.0, 0.0, 0.0
    vs = pair_vs(0.0)
    vnb = nbias_v(dev, w, cur, vsg_r, vdd, vs) if sense and "nbias_gen" in params else vncm
    if sense:
        for _ in range(60):
            _, g3 = m3_forward(vs, vg3)
            vx = vs + extra / (2.0 * g3)
            i_f = cur("MF", vsg_r, vdd - vx, 0.0)
            i_k = cur("MK", vnb, vg3, 0.0)
            vsg_x = dev["MX"].vgs_for(i_k, w["MX"], vdd - vx, LOW_VSD_V)
            new = vx - vsg_x
            extra = (i_f - i_k) / 2.0
            vs = pair_vs(extra)
            done = abs(new - vg3) < 1e-9
            vg3 = new
            if done:
                break
        else:
            raise QueryError(f"V_G3 of the sense did not settle within 1 nV in 60 passes ({vg3:.6f} V)")
    else:
        vx = vs

    op = _ota_points(dev, w, vdd, vcm_v, vsg_r, vs, vcs, vncm, vg3)
    if sense:
        op["MF"] = _point(dev["MF"], w["MF"], vsg_r, vdd - vx, 0.0)
        op["MX"] = _point(dev["MX"], w["MX"], vsg_x, LOW_VSD_V, vdd - vx)
        op["MK"] = _point(dev["MK"], w["MK"], vnb, vg3, 0.0)
    nodes = {"vdd_v": vdd, "vcm_v": vcm_v, "vpref_v": vdd - vsg_r, "vs_v": vs, "vx_v": vx, "vg3_v": vg3,
             "vcs_v": vcs, "vncm_v": vncm, "vnbias_v": vnb, "i_ref_a": i_ref, "idac_a": i_ref, "temp_c": c["temp_c"],
             "gate": gate, "sense_excess_a": 2 * extra, "i_feed_a": i_f, "i_sink_a": i_k}
    return op, nodes


def operating_point(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """Every device's operating point of the cell at a trim code, from the gm/ID tables.

    The bench's bias (docs/ota.md §4): VBN from the kit NMOS diode of vbn_ref_fingers units
    carrying vbn_ref_fingers * I_u; inputs and outputs at VCM (outputs held by 0 V sources).
    Solved in this order, every current from the tables at the device's own VGS, VDS, VSB:
    the DAC groups on VBN (their VDS is V_PREF; a switched group's source sits at
    I_group/G_sw, G_sw the switch's conductance from the table at the grid's lowest VDS and
    VGS = VDD clipped to 3.3 V) into the diode MR (fixed point on V_PREF); the tails MT1, MT2
    and CMFB tails MC1, MC2 at MR's VSG and their own VSD; V_S of the pair where M1 with gate
    and drain at VCM (bulk VDD) carries MT1's current (M3 carries none at balance); the CMFB
    pairs at balance and the load diode ML3 (fixed point on V_NCM); the loads ML1, ML2 at
    V_NCM with VDS = VCM.

    Returns {device: record} for M1, M2, M3, MT1, MT2, MR, MC1, MC2, MCA1, MCA2, MCB1, MCB2,
    ML1, ML2, ML3, MD0 (the k0 units), MD1...MD5 (the groups), MS1...MS5 (switches) and XB
    (the bench's VBN diode). Keys of a record, SI units, voltages as magnitudes (PMOS: VSG,
    VSD, VBS):
      kind, id_a, w_m (total drawn width), l_m (drawn), l_table_m (the length read in the
      tables; below l_m for the long-channel reading of _Dev), vgs_v, vds_v, vsb_v,
      gm_id_per_v (the tables' gm/ID at that point), n (the tables' weak-inversion slope
      factor at L and VSB), ef (flicker exponent), gm_s, gmb_s, gds_s, cgs_f, cgd_f, cgg_f,
      sid_a2_hz (white drain-noise density), sfl_a2_hz (flicker density at 1 Hz).
    M3 carries no current at balance: id_a = 0 and vds_v = 0; its record holds if_a, the
    forward current (saturated, drain at VCM: I_F of large_signal's model), and gm_id_per_v,
    n, gm_s... of that forward point, g3_s = dI_F/dV_S (its conductance between S1 and S2)
    and c_side_f (gate capacitance each source node sees, half its C_gs + C_gd at VSD = 50 mV).
    A DAC group that is off has id_a = 0 and gm_id_per_v, n = nan; a switch's record holds
    id_a, its VGS and VDS and on (True/False) only. The node voltages: bias_nodes()."""
    return copy.deepcopy(_op_cached(_params_key(params), corner, _code(code), _vcm(params, vcm_v), str(tables_dir),
                                    _stamp(corner, tables_dir))[0])


def bias_nodes(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """The node voltages of operating_point(): vdd_v, vcm_v, vbn_v, vpref_v, vs_v (S1 = S2),
    vcs_v (CMFB sources), vncm_v, vg1_v... (switched DAC sources), idac_a, temp_c."""
    return dict(_op_cached(_params_key(params), corner, _code(code), _vcm(params, vcm_v), str(tables_dir),
                           _stamp(corner, tables_dir))[1])


def _code(code):
    if int(code) != code:
        raise ValueError(f"the trim code is an integer, not {code!r}")
    return int(code)


# ---- 2. large-signal model of the pair with M3 (DR-16) ----

class _Surface:
    """ln I_D per um of a PMOS with its drain at VCM and bulk at VDD against (V_S, V_SG):
    the tables' curve at VSD = V_S - VCM, VSB = VDD - V_S (_Dev.curve) on a V_S grid of
    SURFACE_STEP_V within SURFACE_HALF_V of a centre, joined by a bicubic spline (scipy's
    RectBivariateSpline through the points). Currents then come as I(V_S, V_G) =
    W exp(S(V_S, V_S - V_G)), with their derivatives from the spline's."""

    def __init__(self, dev, vdd_v, vcm_v, centre_v, vsd_v=None):
        t = dev.t
        lo = max(vcm_v + float(t.vds_v[0]), vdd_v - float(t.vsb_v[-1]), centre_v - SURFACE_HALF_V)
        hi = min(vdd_v - float(t.vsb_v[0]), centre_v + SURFACE_HALF_V)
        n_pts = int(np.floor((hi - lo) / SURFACE_STEP_V)) + 1
        if n_pts < 8:
            raise QueryError(f"{dev.role}: the source can't move around {centre_v:.3f} V within the "
                             f"tables (VDD {vdd_v} V, VCM {vcm_v} V)")
        self.vs = lo + SURFACE_STEP_V * np.arange(n_pts)
        vsg_lo = max(self.vs[0] - vcm_v - GATE_SWING_V, float(t.vgs_v[0]))
        vsg_hi = min(self.vs[-1] - vcm_v + GATE_SWING_V, float(t.vgs_v[-1]))
        sel = (t.vgs_v >= vsg_lo - 0.03) & (t.vgs_v <= vsg_hi + 0.03)
        self.vsg = t.vgs_v[sel]
        rows = np.array([dev.curve("id_a", v - vcm_v if vsd_v is None else vsd_v, vdd_v - v)[sel]
                         for v in self.vs])
        floor = tables.ID_FLOOR_A / t.w_um * dev.scale["i"]
        self.floor_ln = np.log(floor)
        rows = np.where(rows > 0, rows, floor * 1e-6)
        self.spline = RectBivariateSpline(self.vs, self.vsg, np.log(rows), kx=3, ky=3, s=0)
        self.role = dev.role

    def ln_i(self, vs, vsg):
        """ln(I/W) and its partial derivatives in V_S (at fixed V_SG) and in V_SG."""
        if np.any(vs < self.vs[0]) or np.any(vs > self.vs[-1]) or np.any(vsg < self.vsg[0]) \
                or np.any(vsg > self.vsg[-1]):
            raise QueryError(f"{self.role}: V_S {np.min(vs):.3f}...{np.max(vs):.3f} V or V_SG "
                             f"{np.min(vsg):.3f}...{np.max(vsg):.3f} V left the tables' window "
                             f"({self.vs[0]:.3f}...{self.vs[-1]:.3f} V, {self.vsg[0]:.3f}..."
                             f"{self.vsg[-1]:.3f} V)")
        f = self.spline.ev(vs, vsg)
        if np.any(f < self.floor_ln):
            raise QueryError(f"{self.role}: the pair's current fell below the tables' floor")
        return f, self.spline.ev(vs, vsg, dx=1), self.spline.ev(vs, vsg, dy=1)


@lru_cache(maxsize=64)
def _surface_cached(kind, corner, l_m, vdd_v, vcm_v, centre_v, tables_dir, role, stamp, vsd_v=None):
    return _Surface(_Dev(kind, corner, l_m, tables_dir, role), vdd_v, vcm_v, centre_v, vsd_v)


def _surface(params, part, corner, vdd_v, vcm_v, vs_v, tables_dir):
    p = params[part]
    name = "M1" if part == "pair" else "M3"
    centre = round(vs_v / 0.1) * 0.1     # one surface serves every bias within 50 mV of a 0.1 V line
    return _surface_cached(p["kind"], corner, float(p["l_m"]), float(vdd_v), float(vcm_v), float(centre),
                           str(tables_dir), f"{name} ({p['kind']}, L = {p['l_m'] * 1e6:g} um)",
                           _stamp(corner, tables_dir), None if part == "pair" else LOW_VSD_V)


class PairModel:
    """The pair M1/M2 with M3 between their sources and a tail into each source, from the
    tables (architecture §2.3, DR-16).

    * M1, M2 saturated, drains at VCM: I_k = W_k exp(S(V_Sk, V_Sk - V_Gk)) (_Surface), the
      tables' I_D at VSG = V_Sk - V_Gk, VSD = V_Sk - VCM, VSB = VDD - V_Sk.
    * M3 as the difference of its forward and reverse currents, I3 = I_F(V_S1) - I_F(V_S2), with
      I_F(V_S) the tables' saturation current of M3 (its equivalent device) at VSG = V_S - V_G3,
      VSB = VDD - V_S, VSD = V_S - VCM. Approximation: the forward/reverse split is exact for a
      long channel (EKV); it leaves out the drain-voltage terms of M3's short-channel model (DIBL,
      channel-length modulation) around VSD = 0, and reads I_F with the channel-length modulation
      of a device saturated at VSD = V_S - VCM (its gm/gds is above 1000 at these points,
      docs/tables.md §3).
    * Tails: I_t,k - g_t,k (V_Sk - V_S0), the tail's current and output conductance at the
      operating point (ideal with g_t = 0 where the tail is given as a current); with the sense,
      each tail's current carries (I_F - I_K)/2 of the sense's feed and sink (operating_point()).
    * M3's gate by the cell's option (gate_of; design review DR-25, DR-30):
        vcm         V_G3 = VCM, whatever the inputs' common mode;
        sense       V_G3 = V_X - V_SG,MX(I_K, VSB = VDD - V_X), X the middle node of M3's halves: each
                    half is twice the equivalent device, so with no current into X but the sense's
                    excess, I_F(V_X) = (I_F(V_S1) + I_F(V_S2))/2 + (I_F,feed - I_K)/4 (exact in the
                    forward/reverse split); static (steady inputs) unless harmonics() is given the
                    sense's pole;
        sense_held  as sense at v_id = 0; at other v_id V_G3 stays at its v_id = 0 value (held);
        kj          the Krummenacher-Joehl connection: the S1 half of M3 gated by INP, the S2 half by
                    INN, X a third unknown (no current into it).
    Solved for V_S1, V_S2 (and V_X) by Newton's method at every input point at once; the sense by
    a fixed point on V_G3 around it. tied=True ties the two sources (no M3: one node, both tails
    into it)."""

    def __init__(self, params, corner, itail_a=None, code=None, vcm_v=None, tables_dir=TABLES_DIR,
                 tied=False):
        c = kit.corner(corner)
        vcm_v = _vcm(params, vcm_v)
        self.vdd_v, self.vcm_v, self.tied = c["vdd_v"], vcm_v, tied
        self.temp_c = c["temp_c"]
        self.gate = gate_of(params)
        dims = _dims(params)
        self.w1 = dims["M1"][1] * 1e6
        self.w3 = dims["M3"][1] * 1e6
        if (itail_a is None) == (code is None):
            raise ValueError("give one of itail_a and code")
        self.i_k, self.extra = 0.0, 0.0
        if code is not None:
            op = operating_point(params, corner, code, vcm_v, tables_dir)
            nodes = bias_nodes(params, corner, code, vcm_v, tables_dir)
            self.extra = nodes.get("sense_excess_a", 0.0) / 2.0
            self.it = np.array([op["MT1"]["id_a"], op["MT2"]["id_a"]]) + self.extra
            self.gt = np.array([op["MT1"]["gds_s"], op["MT2"]["gds_s"]])
            self.vs0 = nodes["vs_v"]
            if self.gate in SENSE_GATES:
                self.i_k = op["MK"]["id_a"]
        else:
            if not (np.isfinite(itail_a) and itail_a > 0):
                raise ValueError(f"the tail current must be positive, not {itail_a!r}")
            self.it = np.array([itail_a / 2, itail_a / 2])
            self.gt = np.zeros(2)
            dev = _Dev(dims["M1"][0], corner, dims["M1"][2], tables_dir, "M1")
            self.vs0 = _pair_source_v(dev, self.w1, itail_a / 2, self.vdd_v, self.vcm_v)
            if self.gate in SENSE_GATES:
                self.i_k = itail_a / 16.0       # the sense's design current, I_tail/16
        self.itail_a = float(self.it.sum() - 2 * self.extra)
        self.s1 = _surface(params, "pair", corner, self.vdd_v, vcm_v, self.vs0, tables_dir)
        self.s3 = None if tied else _surface(params, "degen", corner, self.vdd_v, vcm_v, self.vs0, tables_dir)
        self._vsg_mx = None
        if self.gate in SENSE_GATES and not tied:
            kind, w_mx, l_mx = dims["MX"]
            self._vsg_mx = _mx_vsg_curve(kind, corner, float(l_mx), float(w_mx), float(self.i_k), self.vdd_v,
                                         float(self.vs0), str(tables_dir), _stamp(corner, tables_dir))

    def _pair(self, vs, vg):
        f, fx, fy = self.s1.ln_i(vs, vs - vg)
        i = self.w1 * np.exp(f)
        return i, i * (fx + fy)

    def _fwd(self, vs, vg=None):
        """M3's forward current I_F(V_S) at gate vg (VCM where None), its V_S derivative and its V_G one."""
        vg = self.vcm_v if vg is None else vg
        f, fx, fy = self.s3.ln_i(vs, vs - vg)
        i = self.w3 * np.exp(f)
        return i, i * (fx + fy), -i * fy

    def vsg_mx(self, vx_v):
        """MX's V_SG at the sink's current with its source at V_X (bulk VDD)."""
        return self._vsg_mx(np.asarray(vx_v, dtype=float))

    def _solve_gate(self, g1, g2, vg3, v1=None, v2=None):
        """Sources at given gates and M3's gate vg3 (an array): (i_outp - i_outn, V_S1, V_S2)."""
        v1 = np.full_like(g1, self.vs0) if v1 is None else v1.copy()
        v2 = np.full_like(g1, self.vs0) if v2 is None else v2.copy()
        for _ in range(60):
            i1, d1 = self._pair(v1, g1)
            i2, d2 = self._pair(v2, g2)
            t1 = self.it[0] - self.gt[0] * (v1 - self.vs0)
            t2 = self.it[1] - self.gt[1] * (v2 - self.vs0)
            if self.tied:
                f = t1 + t2 - i1 - i2
                step = f / (d1 + d2 + self.gt.sum())
                step = np.clip(step, -0.05, 0.05)
                v1 = v1 + step
                v2 = v1
            else:
                a, da, _ = self._fwd(v1, vg3)
                b, db, _ = self._fwd(v2, vg3)
                f1 = t1 - i1 - (a - b)
                f2 = t2 - i2 + (a - b)
                j11, j12 = -d1 - self.gt[0] - da, db
                j21, j22 = da, -d2 - self.gt[1] - db
                det = j11 * j22 - j12 * j21
                s1 = np.clip(-(f1 * j22 - f2 * j12) / det, -0.05, 0.05)
                s2 = np.clip(-(j11 * f2 - j21 * f1) / det, -0.05, 0.05)
                v1, v2 = v1 + s1, v2 + s2
                step = np.maximum(np.abs(s1), np.abs(s2))
            if np.all(np.abs(step) < 1e-13):
                break
        else:
            raise QueryError("the pair's source voltages did not converge")
        i1, _ = self._pair(v1, g1)
        i2, _ = self._pair(v2, g2)
        return i2 - i1, v1, v2

    def middle_v(self, v1, v2, vg3):
        """V_X, the middle node of M3's halves: I_F(V_X) = (I_F(V_S1) + I_F(V_S2))/2 + excess/2."""
        a, _, _ = self._fwd(v1, vg3)
        b, _, _ = self._fwd(v2, vg3)
        target = 0.5 * (a + b) + 0.5 * self.extra
        vx = 0.5 * (v1 + v2)
        for _ in range(60):
            i, di, _ = self._fwd(vx, vg3)
            step = np.clip((target - i) / di, -0.05, 0.05)
            vx = vx + step
            if np.all(np.abs(step) < 1e-13):
                return vx
        raise QueryError("M3's middle node X did not converge")

    def _solve_kj(self, g1, g2):
        """The Krummenacher-Joehl connection: unknowns V_S1, V_S2, V_X (Newton, 3 x 3 at each point)."""
        v1 = np.full_like(g1, self.vs0)
        v2 = np.full_like(g1, self.vs0)
        vx = np.full_like(g1, self.vs0)
        for _ in range(80):
            i1, d1 = self._pair(v1, g1)
            i2, d2 = self._pair(v2, g2)
            t1 = self.it[0] - self.gt[0] * (v1 - self.vs0)
            t2 = self.it[1] - self.gt[1] * (v2 - self.vs0)
            a1, da1, _ = self._fwd(v1, g1)
            ax, dax, _ = self._fwd(vx, g1)
            b2, db2, _ = self._fwd(v2, g2)
            bx, dbx, _ = self._fwd(vx, g2)
            h1 = 2 * (a1 - ax)            # S1 -> X through the INP-gated half (twice the equivalent)
            h2 = 2 * (b2 - bx)            # S2 -> X through the INN-gated half
            f = np.stack([t1 - i1 - h1, t2 - i2 - h2, h1 + h2], axis=-1)
            z = np.zeros_like(v1)
            jac = np.stack([np.stack([-d1 - self.gt[0] - 2 * da1, z, 2 * dax], -1),
                            np.stack([z, -d2 - self.gt[1] - 2 * db2, 2 * dbx], -1),
                            np.stack([2 * da1, 2 * db2, -2 * dax - 2 * dbx], -1)], axis=-2)
            step = np.clip(-np.linalg.solve(jac, f[..., None])[..., 0], -0.05, 0.05)
            v1, v2, vx = v1 + step[..., 0], v2 + step[..., 1], vx + step[..., 2]
            if np.all(np.abs(step) < 1e-13):
                break
        else:
            raise QueryError("the Krummenacher-Joehl pair's node voltages did not converge")
        i1, _ = self._pair(v1, g1)
        i2, _ = self._pair(v2, g2)
        return i2 - i1, v1, v2, vx

    def _sense_static(self, g1, g2, vg3=None):
        """The sense followed statically: fixed point V_G3 = V_X - V_SG,MX(V_X); (d, v1, v2, vx, vg3)."""
        vg3 = np.full_like(g1, self.vcm_v) if vg3 is None else vg3
        v1 = v2 = None
        for _ in range(80):
            d, v1, v2 = self._solve_gate(g1, g2, vg3, v1, v2)
            vx = self.middle_v(v1, v2, vg3)
            new = vx - self.vsg_mx(vx)
            done = np.all(np.abs(new - vg3) < 1e-10)
            vg3 = new
            if done:
                return d, v1, v2, vx, vg3
        raise QueryError("the sense's gate V_G3 did not converge")

    def balance_vg3(self, vic_v=0.0):
        """M3's gate at v_id = 0 and input common mode VCM + vic_v."""
        g = np.atleast_1d(np.asarray(self.vcm_v + vic_v, dtype=float))
        if self.gate in SENSE_GATES:
            return float(self._sense_static(g, g)[4][0])
        return float(self.vcm_v)

    def solve(self, vid_v, vic_v=0.0, vg3_v=None):
        """(i_outp - i_outn, V_S1, V_S2) at differential inputs vid_v (V_INP - V_INN, an array) with
        the inputs' common mode at VCM + vic_v, M3's gate by the cell's option (static), or at vg3_v
        (an array or number) where given."""
        vid = np.atleast_1d(np.asarray(vid_v, dtype=float))
        g1 = self.vcm_v + vic_v + vid / 2       # INP: gate of M1, whose drain is OUTN
        g2 = self.vcm_v + vic_v - vid / 2
        if vg3_v is not None:
            return self._solve_gate(g1, g2, np.broadcast_to(np.asarray(vg3_v, float), vid.shape).copy())
        if self.tied or self.gate == "vcm":
            return self._solve_gate(g1, g2, np.full_like(vid, self.vcm_v))
        if self.gate == "kj":
            d, v1, v2, _ = self._solve_kj(g1, g2)
            return d, v1, v2
        if self.gate == "sense_held":
            return self._solve_gate(g1, g2, np.full_like(vid, self.balance_vg3(vic_v)))
        d, v1, v2, _, _ = self._sense_static(g1, g2)
        return d, v1, v2

    def gate_v(self, vid_v, vic_v=0.0):
        """M3's gate voltage at each static input point (the sense's V_G3; VCM or held values otherwise)."""
        vid = np.atleast_1d(np.asarray(vid_v, dtype=float))
        if self.gate == "sense":
            g1 = self.vcm_v + vic_v + vid / 2
            g2 = self.vcm_v + vic_v - vid / 2
            return self._sense_static(g1, g2)[4]
        if self.gate == "sense_held":
            return np.full_like(vid, self.balance_vg3(vic_v))
        return np.full_like(vid, self.vcm_v)

    def gm_s(self, h_v=FD_STEP_V):
        """Gm = d(i_outp - i_outn)/dv_id at zero input, central difference over v_id = +-h_v
        (truncation error ~ (h_v/(2 N n U_T))^2/6, below 1e-4 at 1 mV); the sense's lift is even in
        v_id, so it leaves the difference to first order."""
        d, _, _ = self.solve(np.array([h_v, -h_v]))
        return float((d[0] - d[1]) / (2 * h_v))

    def replica_gm_s(self, vref_v):
        """Gm at a steady differential input vref_v (the replica integrator's v_ref, DR-30): the
        output current over vref_v with M3's gate where the option puts it at that steady input (the
        sense follows the even lift of V_X fully; sense_held keeps its v_id = 0 value)."""
        v = float(vref_v)
        if not (np.isfinite(v) and v != 0):
            raise ValueError(f"v_ref must be a non-zero voltage, not {vref_v!r}")
        d, _, _ = self.solve(np.array([v, -v]))
        return float((d[0] - d[1]) / (2 * v))

    def harmonics(self, vpk_v, points=256, upto=5, f_hz=None, sense_pole_hz=None, sense_mean=False):
        """Amplitudes |I_k|, k = 1...upto, of i_outp - i_outn for v_id = vpk_v sin(wt), over one
        period of `points` samples (FFT). With the sense and f_hz, sense_pole_hz given, M3's gate
        follows V_X - V_SG,MX through a first-order low-pass of that pole (harmonic balance: the
        gate's harmonics are the low-pass of the static target's, iterated to 1e-10 V); otherwise
        the gate is static (the sense follows every harmonic). sense_mean=True: the gate follows the
        period's mean of its static target only (the lift's DC part; its harmonics left out), the
        reading docs/models.md section 10 holds against the transient. The filter's OTAs of the option
        sense_held track (their gate is held only in the replica during integration), so with sense_mean
        or a pole they are read as the sense; without, as held."""
        ph = np.arange(points) / points
        vid = vpk_v * np.sin(2 * np.pi * ph)
        if self.gate in SENSE_GATES and (sense_mean or (f_hz is not None and sense_pole_hz is not None)):
            g1 = self.vcm_v + vid / 2
            g2 = self.vcm_v - vid / 2
            k = np.fft.rfftfreq(points, 1.0 / points)
            if sense_mean:
                h = (k == 0).astype(complex)
            else:
                h = 1.0 / (1.0 + 1j * k * float(f_hz) / float(sense_pole_hz))
            vg3 = np.full_like(vid, self.balance_vg3())
            v1 = v2 = None
            for _ in range(100):
                d, v1, v2 = self._solve_gate(g1, g2, vg3, v1, v2)
                vx = self.middle_v(v1, v2, vg3)
                target = vx - self.vsg_mx(vx)
                new = np.fft.irfft(np.fft.rfft(target) * h, n=points)
                done = np.max(np.abs(new - vg3)) < 1e-10
                vg3 = new
                if done:
                    break
            else:
                raise QueryError("the sense's gate did not converge over the period")
            d, _, _ = self._solve_gate(g1, g2, vg3, v1, v2)
        else:
            d, _, _ = self.solve(vid)
        spec = np.abs(np.fft.rfft(d)) * 2 / points
        return spec[1:upto + 1]


@lru_cache(maxsize=64)
def _mx_vsg_curve(kind, corner, l_m, w_m, i_a, vdd_v, vx0_v, tables_dir, stamp):
    """MX's V_SG against its source voltage V_X (bulk VDD, a diode carrying i_a), a cubic through
    points SENSE_STEP_V apart within SENSE_SPAN_V of V_X's balance."""
    from scipy.interpolate import CubicSpline
    dev = _Dev(kind, corner, l_m, tables_dir, f"MX ({kind}, L = {l_m * 1e6:g} um)")
    hi = min(vx0_v + SENSE_SPAN_V, vdd_v - float(dev.t.vsb_v[0]))
    lo = max(vx0_v - SENSE_SPAN_V, vdd_v - float(dev.t.vsb_v[-1]))
    vx = np.arange(lo, hi + 1e-12, SENSE_STEP_V)
    vsg = np.array([dev.vgs_for(i_a, w_m, vdd_v - x, LOW_VSD_V) for x in vx])
    spline = CubicSpline(vx, vsg)

    def f(x):
        if np.any(x < vx[0]) or np.any(x > vx[-1]):
            raise QueryError(f"MX: V_X {np.min(x):.3f}...{np.max(x):.3f} V left {vx[0]:.3f}...{vx[-1]:.3f} V")
        return spline(x)
    return f


def _pair_source_v(dev, w_um, i_a, vdd_v, vcm_v):
    """V_S at which one pair device with gate and drain at VCM (bulk VDD) carries i_a."""
    t = dev.t

    def f(vs):
        return np.log(w_um * dev.at((), vs - vcm_v, vs - vcm_v, vdd_v - vs)["id_a"]) - np.log(i_a)
    lo = max(vcm_v + float(t.vds_v[0]), vdd_v - float(t.vsb_v[-1])) + 1e-6
    hi = vdd_v - 1e-6
    lo = _first_above_floor(f, lo, hi)
    if f(lo) > 0 or f(hi) < 0:
        raise QueryError(f"M1: {i_a:.3g} A can't be carried by the pair with its source between "
                         f"{lo:.3f} and {hi:.3f} V")
    return brentq(f, lo, hi, xtol=1e-10)


def gm_model_s(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """Gm(code) of the large-signal model (PairModel) with the tails of operating_point()."""
    return PairModel(params, corner, code=code, vcm_v=vcm_v, tables_dir=tables_dir).gm_s()


def gm_at_tail_s(params, corner, itail_a, vcm_v=None, tables_dir=TABLES_DIR):
    """Gm of the large-signal model with ideal tails of itail_a/2 each."""
    return PairModel(params, corner, itail_a=itail_a, vcm_v=vcm_v, tables_dir=tables_dir).gm_s()


def trim_range_pct(params, corner, vcm_v=None, tables_dir=TABLES_DIR, codes=(0, 16, 31)):
    """(Gm(0)/Gm(16) - 1, Gm(31)/Gm(16) - 1) in per cent, and the three Gm in S."""
    g = {c: gm_model_s(params, corner, c, vcm_v, tables_dir) for c in codes}
    lo, mid, hi = codes
    return 100 * (g[lo] / g[mid] - 1), 100 * (g[hi] / g[mid] - 1), g


def gm_tail_slope(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR, rel_step=0.02):
    """d ln Gm / d ln I_tail at the code's tail current (1 in deep weak inversion, falling
    towards 1/2 in strong inversion), central difference over I_tail (1 +- rel_step)."""
    it = PairModel(params, corner, code=code, vcm_v=vcm_v, tables_dir=tables_dir).itail_a
    hi = gm_at_tail_s(params, corner, it * (1 + rel_step), vcm_v, tables_dir)
    lo = gm_at_tail_s(params, corner, it * (1 - rel_step), vcm_v, tables_dir)
    return float(np.log(hi / lo) / np.log((1 + rel_step) / (1 - rel_step)))


def harmonic_distortion(params, corner, code, vpk_v, vcm_v=None, tables_dir=TABLES_DIR, points=256):
    """HD2, HD3 and THD (2nd-5th) in dB of i_outp - i_outn for v_id = vpk_v sin(wt) from the
    large-signal model (PairModel, one period of `points` samples, FFT); the model is static,
    so the figure holds where the source nodes' poles lie far above the signal (§6); with the sense, M3's
    gate follows the period's mean lift only (harmonics(sense_mean=True), docs/models.md section 10.1)."""
    h = PairModel(params, corner, code=code, vcm_v=vcm_v, tables_dir=tables_dir).harmonics(vpk_v, points,
                                                                                         sense_mean=True)
    return {"hd2_db": float(20 * np.log10(max(h[1], 1e-300) / h[0])),
            "hd3_db": float(20 * np.log10(h[2] / h[0])),
            "thd_db": float(10 * np.log10(np.sum(h[1:5] ** 2) / h[0] ** 2)),
            "i1_a": float(h[0])}


# ---- nodal analysis of the source nodes S1, S2 (noise, offset, excess phase) ----

SOURCES = ("M1", "M2", "M3", "MT1", "MT2", "ML1", "ML2")


def small_signal(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """The conductances and capacitances of the nodal analysis, from operating_point():
    gms_k = gm + gmb + gds of the pair devices (the source's conductance, gate, drain and bulk
    at AC ground), gm_k, g3 = dI_F/dV_S of M3, g_t = gds of the tails, C_gs and C_gd of the
    pair, M3's gate capacitance at each source (c_side_f) and the tails' C_gd (their gate
    PREF is held by the diode MR)."""
    op = operating_point(params, corner, code, vcm_v, tables_dir)
    ss = {"temp_c": kit.corner(corner)["temp_c"], "op": op}
    for k, name in ((1, "M1"), (2, "M2")):
        d = op[name]
        ss[f"gm{k}"] = d["gm_s"]
        ss[f"gms{k}"] = d["gm_s"] + d["gmb_s"] + d["gds_s"]
        ss[f"cgs{k}"] = d["cgs_f"]
        ss[f"cgd{k}"] = d["cgd_f"]
        ss[f"gt{k}"] = op[f"MT{k}"]["gds_s"]
        ss[f"cgdt{k}"] = op[f"MT{k}"]["cgd_f"]
    ss["g3"] = op["M3"]["g3_s"]
    ss["c3"] = op["M3"]["c_side_f"]
    if schema_of(params) == 2 and gate_of(params) == "kj":
        # the Krummenacher-Joehl connection: the unit of M3 next to each source has its gate on that
        # side's input, so its side of the gate (m times the equivalent's, composite_source_c_f) is driven
        # by v_g rather than held at AC ground
        ss["gate_drive_f"] = int(params["degen"].get("series", 1)) * ss["c3"]
    if "MX" in op:
        # the sense's node X, M3's middle: MX's source side (its C_gs, the n units' channel read as the
        # equivalent's), the feed's C_gd and M3's inner gate share (an estimate; by symmetry X carries
        # no differential signal, so it enters only where the two sides differ)
        ss["c_x"] = op["MX"]["cgs_f"] + op["MF"]["cgd_f"] + 2 * op["M3"]["c_side_f"]
    return ss


SENSE_SOURCES = ("MF", "MX", "MK")


def sense_transfer(ss, f_hz=0.0, c_s_f=0.0, c_12_f=0.0, c_in_same_f=0.0, c_in_cross_f=0.0, c_out_same_f=0.0,
                   c_out_cross_f=0.0):
    """The source nodes with M3's middle node X (three nodes, M3 as two halves of 2 g3 each, C_x at X):
    {'gm': (i_outp - i_outn)/v_id, 'MF': .../i into X, 'MX': .../i out of X, 'MK': ..., 'M3a', 'M3b'}
    (complex). The feed MF and the shifter MX inject at X; the sink MK only moves V_G3, which changes
    M3's current by dI/dV_G = (I_F - I_R)/(n U_T) = 0 at balance (VDS = 0), so its transfer is 0. With
    equal sides X carries no differential signal and the MF, MX transfers vanish; they are computed,
    not assumed (architecture §2.3, the sense; design review DR-25). c_in_same_f, c_in_cross_f: wiring
    from each source to its own input and to the opposite one; c_out_same_f, c_out_cross_f: the share of
    c_s_f that ends on an output (nodal_transfer)."""
    jw = 2j * np.pi * f_hz
    cs1, cs2 = (c_s_f, c_s_f) if np.ndim(c_s_f) == 0 else tuple(c_s_f)
    ci1, ci2 = _pair_of(c_in_same_f)
    cx1, cx2 = _pair_of(c_in_cross_f)
    gh = 2.0 * ss["g3"]
    y12 = jw * c_12_f
    y = np.array([[ss["gms1"] + ss["gt1"] + gh + y12 + jw * (ss["cgs1"] + ss["c3"] + ss["cgdt1"] + cs1 + ci1 + cx1), -gh, -y12],
                  [-gh, 2 * gh + jw * ss["c_x"], -gh],
                  [-y12, -gh, ss["gms2"] + ss["gt2"] + gh + y12 + jw * (ss["cgs2"] + ss["c3"] + ss["cgdt2"] + cs2 + ci2 + cx2)]])
    vg1, vg2 = 0.5, -0.5
    cases = {"gm": (np.array([(ss["gm1"] + jw * ss["cgs1"]) * vg1 + jw * (ci1 * vg1 + cx1 * vg2), 0.0,
                              (ss["gm2"] + jw * ss["cgs2"]) * vg2 + jw * (ci2 * vg2 + cx2 * vg1)]),
                    (-ss["gm2"] + jw * ss["cgd2"]) * vg2 - (-ss["gm1"] + jw * ss["cgd1"]) * vg1),
             "MF": (np.array([0.0, 1.0, 0.0]), 0.0), "MX": (np.array([0.0, -1.0, 0.0]), 0.0),
             "MK": (np.array([0.0, 0.0, 0.0]), 0.0),
             "M3a": (np.array([-1.0, 1.0, 0.0]), 0.0), "M3b": (np.array([0.0, -1.0, 1.0]), 0.0)}
    out = {}
    for name, (b, direct) in cases.items():
        v1, _, v2 = np.linalg.solve(y, b.astype(complex))
        out[name] = complex(ss["gms2"] * v2 - ss["gms1"] * v1 + direct + _out_wire(jw, v1, v2, c_out_same_f, c_out_cross_f))
    return out


def _pair_of(c_f):
    """(S1's, S2's) of one value for both or a pair."""
    return (c_f, c_f) if np.ndim(c_f) == 0 else tuple(c_f)


def _out_wire(jw, v1, v2, c_out_same_f, c_out_cross_f):
    """(i_outp - i_outn) carried by wiring from the sources to the held outputs: S1-OUTN and S2-OUTP
    (a source's own drain, c_out_same_f), S1-OUTP and S2-OUTN (c_out_cross_f); one value or a pair."""
    co1, co2 = _pair_of(c_out_same_f)
    cx1, cx2 = _pair_of(c_out_cross_f)
    return jw * ((cx1 - co1) * v1 + (co2 - cx2) * v2)


def nodal_transfer(ss, f_hz=0.0, c_s_f=0.0, c_12_f=0.0, c_in_same_f=0.0, c_in_cross_f=0.0, c_out_same_f=0.0,
                   c_out_cross_f=0.0):
    """Solve the two source nodes (KCL at S1 and S2, outputs and gates at AC ground but the
    driven input) and return {'gm': (i_outp - i_outn)/v_id, source: (i_outp - i_outn)/i_k}
    (complex). v_id drives INP by +v_id/2 and INN by -v_id/2. A source current i_k flows
    through the device: M1 S1->OUTN, M2 S2->OUTP, M3 S1->S2, MT1 VDD->S1, MT2 VDD->S2,
    ML1 OUTP->VSS, ML2 OUTN->VSS. Admittances at S1 (S2 alike):
        Y11 = gms1 + g_t1 + g3 + jw(C_gs1 + C_3 + C_gd,t1 + C_s1) + jw C_12,  Y12 = -(g3 + jw C_12);
    the input drives S1 through gm1 + jw C_gs1, and C_gd of a pair device carries jw C_gd v_g
    into its drain (the held output). c_s_f: further capacitance from each source to AC
    ground (junctions, wiring), one value for both or a pair (S1, S2); c_12_f: between them.
    c_in_same_f: wiring from each source to its own input (INP-S1, INN-S2), in parallel with C_gs;
    c_in_cross_f: from each source to the opposite input (INN-S1, INP-S2), driven by that input
    (DR-34); each one value for both or a pair (S1, S2). Both are on the diagonal of Y and inject
    jw C v_g of their input into the source. c_out_same_f (S1-OUTN, S2-OUTP), c_out_cross_f (S1-OUTP,
    S2-OUTN): the share of c_s_f that ends on an output; at AC ground for KCL at the sources, its
    current jw C v_s flows into the output the bench measures (_out_wire)."""
    jw = 2j * np.pi * f_hz
    cs1, cs2 = (c_s_f, c_s_f) if np.ndim(c_s_f) == 0 else tuple(c_s_f)
    ci1, ci2 = _pair_of(c_in_same_f)
    cx1, cx2 = _pair_of(c_in_cross_f)
    y12 = ss["g3"] + jw * c_12_f
    y = np.array([[ss["gms1"] + ss["gt1"] + y12 + jw * (ss["cgs1"] + ss["c3"] + ss["cgdt1"] + cs1 + ci1 + cx1), -y12],
                  [-y12, ss["gms2"] + ss["gt2"] + y12 + jw * (ss["cgs2"] + ss["c3"] + ss["cgdt2"] + cs2 + ci2 + cx2)]])
    vg1, vg2 = 0.5, -0.5
    cd = jw * ss.get("gate_drive_f", 0.0)          # M3's gates driven by the inputs (kj)
    cases = {"gm": (np.array([(ss["gm1"] + jw * ss["cgs1"] + cd) * vg1 + jw * (ci1 * vg1 + cx1 * vg2),
                              (ss["gm2"] + jw * ss["cgs2"] + cd) * vg2 + jw * (ci2 * vg2 + cx2 * vg1)]),
                    (-ss["gm2"] + jw * ss["cgd2"]) * vg2 - (-ss["gm1"] + jw * ss["cgd1"]) * vg1),
             "M1": (np.array([-1.0, 0.0]), -1.0), "M2": (np.array([0.0, -1.0]), 1.0),
             "M3": (np.array([-1.0, 1.0]), 0.0), "MT1": (np.array([1.0, 0.0]), 0.0),
             "MT2": (np.array([0.0, 1.0]), 0.0), "ML1": (np.array([0.0, 0.0]), -1.0),
             "ML2": (np.array([0.0, 0.0]), 1.0)}
    out = {}
    for name, (b, direct) in cases.items():
        v1, v2 = np.linalg.solve(y, b.astype(complex))
        out[name] = complex(ss["gms2"] * v2 - ss["gms1"] * v1 + direct + _out_wire(jw, v1, v2, c_out_same_f, c_out_cross_f))
    return out


# ---- junction capacitance at the source nodes (the kit's JUNCAP2 parameters) ----

JUNCTION_KEYS = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
Z1_M, Z2_M = 0.34e-6, 0.38e-6     # the kit's S/D extension lengths (sg13_hv_*mos subcircuit defaults)


def _kit_models_dir():
    return kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models"


@lru_cache(maxsize=16)
def junction_params(kind, process):
    """The JUNCAP2 depletion parameters of the kit's hv device card (sg13g2_moshv_parm.lib,
    model sg13g2_hv_<kind>_psp), the corner's factors on CJOR* from cornerMOShv.lib
    (section mos_<process>) applied. SI: F/m^2, F/m, V."""
    base = _kit_models_dir()
    parm = (base / "sg13g2_moshv_parm.lib").read_text()
    m = re.search(rf"^\.model\s+sg13g2_hv_{kind}_psp\s+\S+(.*?)(?=^\.model|\Z)", parm, re.M | re.S)
    if m is None:
        raise kit.KitError(f"no model card sg13g2_hv_{kind}_psp in {base / 'sg13g2_moshv_parm.lib'}")
    card = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", m.group(1)))
    corner_lib = (base / "cornerMOShv.lib").read_text()
    sec = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL", corner_lib, re.M | re.S | re.I)
    if sec is None:
        raise kit.KitError(f"no section mos_{process} in {base / 'cornerMOShv.lib'}")
    factors = {k.lower(): float(v) for k, v in re.findall(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", sec.group(1))}
    out = {}
    for key in JUNCTION_KEYS:
        if key not in card:
            raise kit.KitError(f"sg13g2_hv_{kind}_psp has no {key}")
        text = card[key].strip("'")
        value = 1.0
        for part in text.split("*"):
            part = part.strip()
            try:
                value *= float(part)
            except ValueError:
                if part.lower() not in factors:
                    raise kit.KitError(f"{key} = {text}: no {part} in mos_{process}") from None
                value *= factors[part.lower()]
        out[key] = value
    return out


def diffusion_geometry(w_m, ng):
    """(AS, PS, AD, PD) in m^2 and m as the kit's subcircuit computes them from W and the
    finger count when none are given (sg13g2_moshv_mod.lib: odd ng shares z1 + (ng-1)/2 z2
    on both sides; even ng puts the two outer diffusions on the source)."""
    wf = w_m / ng
    if ng % 2:
        a = wf * (Z1_M + (ng - 1) / 2 * Z2_M)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1_M + (ng - 1) / 2 * Z2_M)
        return a, p, a, p
    a_s = wf * (2 * Z1_M + max(0, (ng - 2) / 2) * Z2_M)
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1_M + max(ng - 2, 0) / 2 * Z2_M)
    return a_s, p_s, wf * Z2_M / 2 * ng, (wf + Z2_M) * ng


def junction_cap_f(kind, process, area_m2, perim_m, w_m, vr_v):
    """Depletion capacitance of one source or drain at reverse bias vr_v: JUNCAP2's three parts,
    CJOR (1 + V_R/VBIR)^-P each, on the bottom area AB = AS, the STI edge LS = PS - W and the
    gate edge LG = W (the card's SWJUNCAP = 3). Its temperature terms (TRJ = 21 C) are left out:
    a few per cent between -40 and 85 C."""
    p = junction_params(kind, process)
    vr = max(float(vr_v), 0.0)
    ls = max(perim_m - w_m, 0.0)
    return (p["cjorbot"] * area_m2 * (1 + vr / p["vbirbot"]) ** -p["pbot"]
            + p["cjorsti"] * ls * (1 + vr / p["vbirsti"]) ** -p["psti"]
            + p["cjorgat"] * w_m * (1 + vr / p["vbirgat"]) ** -p["pgat"])


def source_junctions_f(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """Junction capacitance at S1 and S2 (to the NWell at VDD, an AC ground): M1's (M2's)
    source, M3's drain at S1 and source at S2 (its netlist order), the tails' drains."""
    op = operating_point(params, corner, code, vcm_v, tables_dir)
    proc = kit.corner(corner)["process"]
    pr, dg, mi = params["pair"], params["degen"], params["mirror"]
    vr = op["M1"]["vsb_v"]
    out = []
    for side in (1, 2):
        a_s, p_s, _, _ = diffusion_geometry(pr["w_finger_m"] * pr["fingers"], pr["fingers"])
        c = junction_cap_f(pr["kind"], proc, a_s, p_s, pr["w_finger_m"] * pr["fingers"], vr)
        w3 = dg["w_finger_m"] * dg["fingers"]
        a3s, p3s, a3d, p3d = diffusion_geometry(w3, dg["fingers"])
        c += junction_cap_f(dg["kind"], proc, a3d if side == 1 else a3s, p3d if side == 1 else p3s, w3, vr)
        wt = mi["w_finger_m"] * mi["tail_fingers_each"]
        _, _, atd, ptd = diffusion_geometry(wt, mi["tail_fingers_each"])
        c += junction_cap_f(mi["kind"], proc, atd, ptd, wt, vr)
        out.append(c)
    return tuple(out)


def composite_source_c_f(params, op, corner):
    """Capacitance at each of S1, S2 that M3 drawn as m units in series (schema 2) has beyond its
    equivalent device (W3/m at the unit's L) in the nodal model: the unit next to the source has m times
    the equivalent's gate area, so its side of the gate adds (m - 1) c_side, and its end diffusion is
    the unit's width W3 against the equivalent's; the inner nodes take (1 - 2j/m) of S1's differential
    swing, so their diffusions add by that share squared, half to each side (the middle node X, at
    j = m/2, not at all). Gates beyond the first unit face nodes that swing less and are left out
    (an estimate; docs/models.md section 10 holds the phase against ngspice)."""
    dg = params["degen"]
    m = int(dg.get("series", 1))
    if m <= 1:
        return 0.0
    proc = kit.corner(corner)["process"]
    vr = op["M1"]["vsb_v"]
    w3 = dg["unit_w_m"]
    w_eq = dg["w_finger_m"] * dg["fingers"]
    a_full, p_full, _, _ = diffusion_geometry(w3, 1)
    a_eq, p_eq, _, _ = diffusion_geometry(w_eq, 1)
    c_end = junction_cap_f(dg["kind"], proc, a_full, p_full, w3, vr) - junction_cap_f(dg["kind"], proc, a_eq, p_eq, w_eq, vr)
    _, _, a_in, p_in = diffusion_geometry(w3, 2)
    c_inner = junction_cap_f(dg["kind"], proc, a_in, p_in, w3, vr)
    inner = sum((1 - 2 * j / m) ** 2 for j in range(1, m)) * c_inner / 2
    return float((m - 1) * op["M3"]["c_side_f"] + max(0.0, c_end) + inner)


# ---- 4. noise ----

def noise(params, corner, code=16, vcm_v=None, tables_dir=TABLES_DIR, f_hz=(1e3, 1e5)):
    """Differential output-current noise S_(i_outp - i_outn) and its excess factor
    xi = S/(4kT Gm), T the corner's temperature.

    Sources, each a drain-current density of the tables at the device's operating point
    (white sid, flicker sfl/f^EF): M1, M2 (S -> drain), the tails MT1, MT2 (into S1, S2), the
    loads ML1, ML2 (at the outputs), and M3 between S1 and S2, whose channel sits at VDS = 0:
    its white density is 4kT g3 (a channel at VDS = 0, in weak inversion 2q(I_F + I_R), twice
    its saturated density), its flicker taken as zero (a fluctuating conductance carries no
    current at VDS = 0). Each is transferred to i_outp - i_outn by nodal_transfer() at DC (the
    source nodes' poles lie above 50 MHz). Common-mode sources (MR and the DAC feeding both
    tails, ML3 and the CMFB feeding both loads, the bench's VBN diode) leave the differential
    output: left out.

    Returns gm_s (nodal), white_a2_hz (total white density), xi_white, flicker_a2_hz_at_1hz
    per source, fc_hz (the OTA's flicker corner, where flicker equals white), and at each f_hz:
    s_a2_hz[f] (white + flicker) and xi[f]; by_source: white and flicker_1hz of each, already
    transferred."""
    ss = small_signal(params, corner, code, vcm_v, tables_dir)
    op = ss["op"]
    kt = K_B * (ss["temp_c"] + 273.15)
    h = nodal_transfer(ss)
    gm = h["gm"].real
    by = {}
    for name in SOURCES:
        hk2 = abs(h[name]) ** 2
        if name == "M3":
            by[name] = {"white_a2_hz": hk2 * 4 * kt * op["M3"]["g3_s"], "flicker_1hz": 0.0, "ef": op["M3"]["ef"]}
        else:
            d = op[name]
            by[name] = {"white_a2_hz": hk2 * d["sid_a2_hz"], "flicker_1hz": hk2 * d["sfl_a2_hz"], "ef": d["ef"]}
    if "c_x" in ss:
        # the sense (schema 2): the feed, the shifter and the sink, each transferred through X
        # (sense_transfer; zero with equal sides, computed)
        hs = sense_transfer(ss)
        for name in SENSE_SOURCES:
            d, hk2 = op[name], abs(hs[name]) ** 2
            by[name] = {"white_a2_hz": hk2 * d["sid_a2_hz"], "flicker_1hz": hk2 * d["sfl_a2_hz"], "ef": d["ef"]}
    white = sum(v["white_a2_hz"] for v in by.values())

    def flicker(f):
        return sum(v["flicker_1hz"] / f ** v["ef"] for v in by.values())
    fc = float(np.exp(brentq(lambda x: np.log(flicker(np.exp(x))) - np.log(white), np.log(1e-3), np.log(1e12))))
    s_f = {float(f): white + flicker(f) for f in f_hz}
    return {"gm_s": gm, "temp_c": ss["temp_c"], "white_a2_hz": white, "xi_white": white / (4 * kt * gm),
            "fc_hz": fc, "s_a2_hz": s_f, "xi": {f: v / (4 * kt * gm) for f, v in s_f.items()},
            "by_source": by}


# ---- 5. offset ----

def offset_sigma(params, corner, code=16, vcm_v=None, tables_dir=TABLES_DIR):
    """sigma(v_os) referred to the input, from the kit's ngspice mismatch parameters of the hv
    MOS devices (sg13g2_moshv_mismatch.lib): delvto sigma A_VT/sqrt(WL) (NMOS 7 mV um, PMOS
    4.5 mV um), factuo sigma A_beta/sqrt(WL) (0.5 %um, 0.4 %um), W and L each 3 nm, W the
    total width. A device's current error is then
        sigma_I^2 = (gm sigma_VT)^2 + I^2 (sigma_factuo^2 + (3 nm/W)^2 + (3 nm/L)^2),
    a source in parallel with it, transferred by nodal_transfer() at DC and divided by Gm:
    the pair (a threshold step is then referred 1:1), the tails and the loads. M3 carries no
    current at balance, so its own mismatch moves both its forward and reverse currents alike
    and gives no offset (docs/ota.md §2); the mirror's reference, the DAC, ML3 and the CMFB
    act on both sides alike. Returns sigma_v and by_source (each device's sigma_v part)."""
    ss = small_signal(params, corner, code, vcm_v, tables_dir)
    op = ss["op"]
    h = nodal_transfer(ss)
    gm = h["gm"].real
    dims = _dims(params)
    by = {}
    for name in ("M1", "M2", "MT1", "MT2", "ML1", "ML2"):
        kind, w_m, l_m = dims[name]
        s_vt = sigma_vt_v(kind, w_m, l_m)
        s_beta2 = sigma_beta(kind, w_m, l_m) ** 2
        d = op[name]
        s_i = np.sqrt((d["gm_s"] * s_vt) ** 2 + d["id_a"] ** 2 * s_beta2)
        by[name] = {"sigma_v": float(abs(h[name].real) * s_i / gm), "sigma_vt_v": float(s_vt),
                    "sigma_beta": float(np.sqrt(s_beta2)), "sigma_i_a": float(s_i)}
    if "c_x" in ss:
        # the sense's feed and sink: their current error enters at X and leaves by M3's halves to both
        # sources alike (sense_transfer: zero with equal sides); the shifter's threshold moves V_G3, a
        # Gm error, not an offset (gm_spread and the optimiser's spread terms)
        hs = sense_transfer(ss)
        for name in ("MF", "MK"):
            kind, w_m, l_m = dims[name]
            n_units = params["sense"]["feed" if name == "MF" else "sink"].get("series", 1)
            s_vt = sigma_vt_v(kind, w_m * n_units, l_m * n_units)
            s_beta2 = sigma_beta(kind, w_m * n_units, l_m * n_units) ** 2
            d = op[name]
            s_i = np.sqrt((d["gm_s"] * s_vt) ** 2 + d["id_a"] ** 2 * s_beta2)
            by[name] = {"sigma_v": float(abs(hs[name].real) * s_i / gm), "sigma_vt_v": float(s_vt),
                        "sigma_beta": float(np.sqrt(s_beta2)), "sigma_i_a": float(s_i)}
    return {"sigma_v": float(np.sqrt(sum(v["sigma_v"] ** 2 for v in by.values()))), "gm_s": gm,
            "by_source": by}


# ---- 6. excess phase ----

def excess_phase(params, corner, code=16, f_hz=1.1e6, vcm_v=None, tables_dir=TABLES_DIR,
                 c_wire_s_f=0.0, c_wire_12_f=0.0, junctions=True, fc_hz=None, c_wire_in_same_f=0.0,
                 c_wire_in_cross_f=0.0, c_wire_out_same_f=0.0, c_wire_out_cross_f=0.0):
    """Phase of Gm at f_hz from nodal_transfer() with the tables' C_gs, C_gd of the pair, M3's
    gate capacitance at each source, the tails' C_gd, the junctions of source_junctions_f()
    (junctions=False leaves them out) and optional wiring: c_wire_s_f from each source to
    ground (one value for both or a pair S1, S2), c_wire_12_f between S1 and S2, c_wire_in_same_f
    from each source to its own input and c_wire_in_cross_f to the opposite one (DR-34; the S1/S2
    wiring of jelly_gm.wiring.model_caps_f; nodal_transfer()); c_wire_out_same_f, c_wire_out_cross_f: the
    part of c_wire_s_f that ends on a source's own and on the other output, whose current the bench
    measures (nodal_transfer()). Returns
    phase_deg, |Gm| (gm_s), the equivalent pole f_p = f/tan(-phase) (negative for a lead), the
    plan's rule for the ladder's -3 dB shift, 1.7 fc/f_p (DR-15; fc = f_hz unless given), and
    c_junction_f. The ladder's own model of that shift is jelly_gm.ladder.cutoff_shift_from_pole
    (within 2 % of the rule for poles at 10...90 fc, docs/models.md section 3.4)."""
    ss = small_signal(params, corner, code, vcm_v, tables_dir)
    cj = source_junctions_f(params, corner, code, vcm_v, tables_dir) if junctions else (0.0, 0.0)
    cw = (c_wire_s_f, c_wire_s_f) if np.ndim(c_wire_s_f) == 0 else tuple(c_wire_s_f)
    v2 = schema_of(params) == 2
    ce = composite_source_c_f(params, ss["op"], corner) if v2 else 0.0
    cs = (cj[0] + cw[0] + ce, cj[1] + cw[1] + ce)
    g = (sense_transfer if "c_x" in ss else nodal_transfer)(ss, f_hz, cs, c_wire_12_f, c_wire_in_same_f,
                                                            c_wire_in_cross_f, c_wire_out_same_f,
                                                            c_wire_out_cross_f)["gm"]
    lead = 0.0
    m = int(params["degen"].get("series", 1))
    if v2 and m > 1:
        dg = params["degen"]
        lead = composite_lead_deg(degeneration_ratio_of_op(ss["op"]), dg["unit_l_m"], m, f_hz, ss["temp_c"],
                                  mobility_m2_vs(dg["kind"], corner, dg["unit_l_m"], tables_dir))
        g = g * np.exp(1j * np.radians(lead))
    ph = float(np.angle(g))
    fp = float(f_hz / np.tan(-ph)) if ph != 0 else float("inf")
    fc = f_hz if fc_hz is None else fc_hz
    return {"phase_deg": float(np.degrees(ph)), "gm_s": float(abs(g)), "f_p_hz": fp,
            "cutoff_shift": LADDER_SHIFT_PER_FC_FP * fc / fp, "c_junction_f": cj, "composite_lead_deg": lead}


def mobility_m2_vs(kind, corner, l_m, tables_dir=TABLES_DIR):
    """Carrier mobility at L from the tables: I_spec = 2 n mu C_ox U_T^2 W/L gives mu C_ox; C_ox from C_gg
    per area at the grid's top VGS (strong inversion, VDS = 0.05 V)."""
    t = lookup.table(MODELS[kind], corner, tables_dir)
    ut = float(ut_v(t.meta["temp_c"]))
    n = t.slope("n", l_m, 0.0)
    ispec = t.slope("ispec", l_m, 0.0) * 1e6                       # A per m of W
    cox = float(t.curve("cgg_f_per_um", l_m, 0.05, 0.0)[1][-1]) * 1e6 / l_m
    return ispec * l_m / (2 * n * ut ** 2) / cox


def composite_lead_deg(rho_eff, l_unit_m, m, f_hz, temp_c, mu_m2_vs):
    """DR-23: the phase lead of M3 as m units in series (a channel of length m L) over one unit's (the
    lumped nodal model holds one unit): (N-1)/N w ((mL)^2 - L^2)/(12 mu U_T), in degrees. Held against
    ngspice at m = 2 and m = 4 (docs/models.md section 10.3, runs C1 and C6)."""
    ut = float(ut_v(temp_c))
    nd = degeneration_factor(rho_eff)
    return math.degrees((nd - 1) / nd * 2 * math.pi * f_hz * ((m * l_unit_m) ** 2 - l_unit_m ** 2) / (12 * mu_m2_vs * ut))


# ---- 7. current, DR-17 ----

def supply_current_model_a(params, corner, code, vcm_v=None, tables_dir=TABLES_DIR):
    """I_DD of the cell from operating_point(): schema 1 MR (the DAC's current), MT1, MT2, MC1, MC2;
    schema 2 (MR is the shared reference, outside the cell) MT1, MT2, MC1, MC2 and the sense's feed MF."""
    op = operating_point(params, corner, code, vcm_v, tables_dir)
    names = ("MR", "MT1", "MT2", "MC1", "MC2") if schema_of(params) == 1 else ("MT1", "MT2", "MC1", "MC2", "MF")
    return float(sum(op[k]["id_a"] for k in names if k in op))


def tail_for_gm_a(gm_target_s, params, corner, vcm_v=None, tables_dir=TABLES_DIR):
    """The tail current I_tail (both sides) at which the large-signal model (ideal tails of
    I_tail/2) gives gm_target_s at the corner: Gm = I_tail/(2 N n U_T) in weak inversion, so
    the search starts there and brackets by factors of 2."""
    if not (np.isfinite(gm_target_s) and gm_target_s > 0):
        raise ValueError(f"the target Gm must be positive, not {gm_target_s!r}")
    c = kit.corner(corner)
    pr, dg = params["pair"], params["degen"]
    rho = degeneration_ratio(dg["w_finger_m"] * dg["fingers"], dg["l_m"], pr["w_finger_m"] * pr["fingers"], pr["l_m"])
    guess = 2 * gm_target_s * degeneration_factor(rho) * 1.5 * ut_v(c["temp_c"])

    def f(x):
        return np.log(gm_at_tail_s(params, corner, x, vcm_v, tables_dir) / gm_target_s)
    lo, hi = guess / 2, guess * 2
    for _ in range(6):
        if f(lo) < 0:
            break
        lo /= 2
    for _ in range(6):
        if f(hi) > 0:
            break
        hi *= 2
    if not (f(lo) < 0 < f(hi)):
        raise QueryError(f"no tail current between {lo:.3g} and {hi:.3g} A gives Gm = {gm_target_s:.4g} S at {corner}")
    return float(brentq(f, lo, hi, xtol=1e-15, rtol=1e-10))


def corner_lib_param(lib, section, param):
    """The expression a section (.LIB ... .ENDL) of one of the kit's corner libraries sets for a
    parameter, as text; a missing section or parameter fails naming it."""
    text = (_kit_models_dir() / lib).read_text()
    m = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if m is None:
        raise kit.KitError(f"no section {section} in {lib}")
    e = re.search(rf"{param}\s*=\s*(\S+)", m.group(1))
    if e is None:
        raise kit.KitError(f"{section} of {lib} sets no {param}")
    return e.group(1)


def mim_factor(corner):
    """The MIM capacitance of the corner against typical: cap_carea of the kit's cornerCAP.lib
    section cap_<cap> (the specification names wcs, bcs or typ) over cap_typ's."""
    def carea(sec):
        return float(np.prod([float(x) for x in corner_lib_param("cornerCAP.lib", f"cap_{sec}", "cap_carea").split("*")]))
    return carea(kit.corner(corner)["cap"]) / carea("typ")


def worst_corner(values, larger_is_worse=True):
    """The corner name of the worst figure in {corner: value}; a value that is not finite fails."""
    if not values:
        raise ValueError("no figures to pick a worst corner from")
    for k, v in values.items():
        if not np.isfinite(v):
            raise ValueError(f"{k}: figure {v!r} is not finite")
    pick = max if larger_is_worse else min
    return pick(values, key=lambda k: values[k])


def current_for_fixed_fc(params, gm_tt_s, corners=None, vcm_v=None, tables_dir=TABLES_DIR):
    """For a Gm of gm_tt_s at tt, the Gm each corner needs for the same fc on its C
    (Gm ∝ C: gm_tt_s x mim_factor) and the tail current and I_DD (tail x (1 + 2t + 2c)/(2t),
    t and c the tail and CMFB-tail mirror ratios, eq. 4) that give it; ratio: I against tt.
    Returns {corner: {...}} and the corner of the largest current (DR-17)."""
    names = corners or [c["name"] for c in kit.corners()]
    mi = params["mirror"]
    t = mi["tail_fingers_each"] / mi["ref_fingers"]
    cm = mi["cmfb_tail_fingers"] / mi["ref_fingers"]
    it_tt = tail_for_gm_a(gm_tt_s, params, "tt", vcm_v, tables_dir)
    out = {}
    for name in names:
        gm = gm_tt_s * mim_factor(name)
        it = tail_for_gm_a(gm, params, name, vcm_v, tables_dir)
        out[name] = {"gm_target_s": gm, "itail_a": it, "idd_a": it * (1 + 2 * t + 2 * cm) / (2 * t),
                     "ratio": it / it_tt, "mim_factor": mim_factor(name)}
    return out, worst_corner({k: v["itail_a"] for k, v in out.items()})


# ---- Gm spread under mismatch (docs/models.md section 4; architecture plan section 2.3, 2.6;
# ---- design review DR-18, DR-19, DR-24)
#
# The kit's ngspice mismatch parameters of the hv MOS devices draw, per device instance,
# delvto with sigma A_VT/sqrt(W L), factuo (the mobility factor, a current factor beta)
# with sigma A_beta/sqrt(W L), and W and L each with an absolute sigma of 3 nm
# (sg13g2_hv_nmos_delvto_mm = 7 mV um, sg13g2_hv_pmos_delvto_mm = 4.5 mV um,
# sg13g2_hv_*_factuo_mm = 0.5 and 0.4 % um, sg13g2_hv_*_dw_mm and _dl_mm = 3 nm).
#
# A device's current at fixed terminal voltages then moves by
#     d ln I = -(gm/ID) dV_T + d ln beta,    sigma_beta^2 = A_beta^2/(W L) + (dL/L)^2 + (dW/W)^2.
# The OTA's Gm = (I_tail/2)(gm/ID)/N moves by (eq. 4.9.2-4.9.6 of docs/models.md):
#  (a) M3 against the pair: rho = I_F(M3)/I_F(pair) at the sources; a threshold difference moves
#      ln rho by (gm/ID)_M3 dV_T, and ln Gm by (N - 1)/N of that:
#          sigma_a^2 = ((N-1)/N)^2 [ (gm/ID)_M3^2 (s_VT,M3^2 + s_VT,pair^2/2) + s_beta,M3^2 + s_beta,pair^2/2 ]
#      (the pair's two devices each carry half the weight: Gm is symmetric in them);
#  (b) the tail mirror: ln I_tail moves by (gm/ID)_T (dV_T,MR - (dV_T,MT1 + dV_T,MT2)/2) + beta terms,
#      and ln Gm by the local slope d ln Gm / d ln I_tail (< 1 as the pair leaves weak inversion);
#      a reference shared by every OTA is common to the filter and the replica and is left out;
#  (c) the DAC units, where the DAC sits inside the OTA: the code's N_on units in parallel,
#          sigma_c = slope (gm/ID)_DAC s_VT,unit / sqrt(N_on)   (+ beta terms by instance);
#  (e) the bench's own reference diode (VBN), which moves every DAC unit together: a figure of
#      the bench, not of the block, where the reference is common (DR-24);
#  (d) the node common mode (DR-19): an input CM error dV_CM against the degeneration gate's VCM
#      moves ln rho by (gm/ID)_M3 dV_CM (the sources follow the gates by 1/n, the forward
#      current of M3 by (gms/ID) = n (gm/ID) of that), so ln Gm by the same slope
#      (N-1)/N (gm/ID)_M3 per volt; sigma_d = slope_cm sigma_CM of the node.

def sigma_vt_v(kind, w_m, l_m):
    """sigma of the threshold shift of one device instance, A_VT/sqrt(W L)."""
    w_m, l_m = float(w_m), float(l_m)
    if kind not in AVT_V_M:
        raise ValueError(f"device kind {kind!r}: not nmos or pmos")
    if not (w_m > 0 and l_m > 0):
        raise ValueError(f"W and L must be positive, got {w_m}, {l_m}")
    return AVT_V_M[kind] / np.sqrt(w_m * l_m)


def sigma_beta(kind, w_m, l_m):
    """Relative sigma of one instance's current factor: mobility factor, L and W."""
    sigma_vt_v(kind, w_m, l_m)
    return float(np.sqrt(ABETA_M[kind] ** 2 / (w_m * l_m) + (DWL_SIGMA_M / l_m) ** 2
                         + (DWL_SIGMA_M / w_m) ** 2))


def cm_slope_per_v(rho, gm_id_m3_per_v):
    """d ln Gm / d V_CM (and per volt of M3's threshold against the pair's): (N-1)/N (gm/ID)_M3."""
    n_deg = degeneration_factor(rho)
    return (n_deg - 1.0) / n_deg * float(gm_id_m3_per_v)


def cmfb_cm_sigma_v(params, op):
    """sigma of one OTA's output common mode against VCM under mismatch (DR-19), V.

    The CMFB pairs' offsets average (sigma_VT of one CMFB device); a current error of the tails
    (eps_T), the CMFB tails (eps_C, the reference common to both cancels) and the loads against
    their diode (eps_L) is corrected by the two pairs' gm, I_dac/4 a device:
        dV_CM = v_off + 2 (eps_T - eps_C - eps_L) / (gm/ID)_CMFB
    """
    cp, mi, ld = params["cmfb_pair"], params["mirror"], params["load"]
    s_pair = sigma_vt_v(cp["kind"], cp["w_finger_m"] * cp["fingers"], cp["l_m"])
    wt = mi["w_finger_m"] * mi["tail_fingers_each"]
    wc = mi["w_finger_m"] * mi["cmfb_tail_fingers"]
    g_t = op["MT1"]["gm_id_per_v"]
    g_c = op["MC1"]["gm_id_per_v"]
    g_l = op["ML1"]["gm_id_per_v"]
    g_cp = op["MCA2"]["gm_id_per_v"]
    eps_t2 = (g_t * sigma_vt_v(mi["kind"], wt, mi["l_m"])) ** 2 / 2 + sigma_beta(mi["kind"], wt, mi["l_m"]) ** 2 / 2
    eps_c2 = (g_c * sigma_vt_v(mi["kind"], wc, mi["l_m"])) ** 2 / 2 + sigma_beta(mi["kind"], wc, mi["l_m"]) ** 2 / 2
    wl, wl3 = ld["w_finger_m"] * ld["out_fingers"], ld["w_finger_m"] * ld["ref_fingers"]
    eps_l2 = ((g_l * sigma_vt_v(ld["kind"], wl, ld["l_m"])) ** 2 / 2
              + (g_l * sigma_vt_v(ld["kind"], wl3, ld["l_m"])) ** 2
              + sigma_beta(ld["kind"], wl, ld["l_m"]) ** 2 / 2 + sigma_beta(ld["kind"], wl3, ld["l_m"]) ** 2)
    return float(np.sqrt(s_pair ** 2 + (2.0 / g_cp) ** 2 * (eps_t2 + eps_c2 + eps_l2)))


def degeneration_ratio_of_op(op):
    """rho at the operating point: M3's forward current over a pair device's, I_F(M3)/I_M1 (equal to
    the W/L ratio of eq. (1) only where M3 and the pair have one L)."""
    i_f3, i_1 = float(op["M3"]["if_a"]), float(op["M1"]["id_a"])
    if not (np.isfinite(i_f3) and np.isfinite(i_1) and i_f3 > 0 and i_1 > 0):
        raise ValueError(f"M3's forward current {i_f3} A and M1's {i_1} A must be positive")
    return i_f3 / i_1


def gm_spread(params, corner="tt", code=16, slope=None, bench_reference=None,
              shared_reference=False, vcm_v=None, tables_dir=None):
    """sigma/mean of one OTA's Gm under the kit's mismatch, term by term (docs/models.md section 4.9,
    eq. 4.9.1-4.9.5), at the operating point of the cell at that corner and code (operating_point()).

    params: the cell's sizes (cells/ota.json: pair, degen, mirror, dac and bench are read);
    slope: d ln Gm / d ln I_tail at that code (gm_tail_slope() when None).
    bench_reference: (kind, W, L) of a reference diode outside the cell that feeds every DAC
    unit (the benches' VBN diode), counted as term 'bench_reference'; None leaves it out.
    shared_reference: one trim DAC and its reference diode serve every OTA (architecture plan
    section 2.5): the terms of MR and of the DAC units are common to the filter and the replica
    and are left out (a bench reference is then refused).
    Returns a dict of sigma terms (relative) in order and 'total' (root of the sum of squares).
    """
    tables_dir = TABLES_DIR if tables_dir is None else tables_dir
    v2 = schema_of(params) == 2
    for key in ("pair", "degen", "mirror", "bench") + (() if v2 else ("dac",)):
        if key not in params:
            raise ValueError(f"the cell has no {key!r} entry: the spread model needs it")
    if shared_reference and bench_reference is not None:
        raise ValueError("a bench reference and a shared reference: the shared one leaves both out")
    if v2 and not shared_reference:
        raise ValueError("the written cell (schema 2) has no DAC or reference of its own: give shared_reference")
    if not v2:
        dac = params["dac"]
        bits = _code_bits(code, len(dac["groups"]))
    op = operating_point(params, corner, code, vcm_v=vcm_v, tables_dir=tables_dir)
    if slope is None:
        slope = gm_tail_slope(params, corner, code, vcm_v=vcm_v, tables_dir=tables_dir)
    if not (np.isfinite(slope) and 0.0 < slope <= 1.5):
        raise ValueError(f"d ln Gm / d ln I_tail = {slope}: outside 0 ... 1.5")
    pr, dg, mi = params["pair"], params["degen"], params["mirror"]
    w1, w3 = pr["w_finger_m"] * pr["fingers"], dg["w_finger_m"] * dg["fingers"]
    frac = 1.0 - 1.0 / degeneration_factor(degeneration_ratio_of_op(op))    # (N - 1)/N
    g3 = op["M3"]["gm_id_per_v"]                          # of M3's forward current
    terms = {
        "m3_vt": frac * g3 * sigma_vt_v(dg["kind"], w3, dg["l_m"]),
        "pair_vt": frac * g3 * sigma_vt_v(pr["kind"], w1, pr["l_m"]) / np.sqrt(2.0),
        "m3_pair_beta": frac * np.sqrt(sigma_beta(dg["kind"], w3, dg["l_m"]) ** 2
                                       + sigma_beta(pr["kind"], w1, pr["l_m"]) ** 2 / 2.0),
    }
    wt, wr = mi["w_finger_m"] * mi["tail_fingers_each"], mi["w_finger_m"] * mi["ref_fingers"]
    g_t = op["MT1"]["gm_id_per_v"]
    tail2 = (g_t * sigma_vt_v(mi["kind"], wt, mi["l_m"])) ** 2 / 2 + sigma_beta(mi["kind"], wt, mi["l_m"]) ** 2 / 2
    terms["tails"] = slope * np.sqrt(tail2)
    if not shared_reference:
        g_r = op["MR"]["gm_id_per_v"]
        terms["tail_reference"] = slope * np.sqrt((g_r * sigma_vt_v(mi["kind"], wr, mi["l_m"])) ** 2
                                                  + sigma_beta(mi["kind"], wr, mi["l_m"]) ** 2)
        groups = [dac["k0"]] + [u for u, on in zip(dac["groups"], bits) if on]
        n_on = float(sum(groups))
        g_d = op["MD0"]["gm_id_per_v"]
        wu, lu = dac["w_finger_m"], dac["l_m"]
        var = sum((u / n_on) ** 2 * ((g_d * sigma_vt_v(dac["kind"], wu * u, lu)) ** 2
                                     + sigma_beta(dac["kind"], wu * u, lu) ** 2) for u in groups)
        terms["dac_units"] = slope * np.sqrt(var)
        if bench_reference is not None:
            kind, w_m, l_m = bench_reference
            terms["bench_reference"] = slope * np.sqrt((g_d * sigma_vt_v(kind, w_m, l_m)) ** 2
                                                       + sigma_beta(kind, w_m, l_m) ** 2)
    terms = {k: float(v) for k, v in terms.items()}
    terms["total"] = float(np.sqrt(sum(v ** 2 for v in terms.values())))
    return terms


# ---- the kit's valid model range (docs/models.md section 9) ----
# the header of the kit's hv MOS corner library ("Valid range for model"):
# L 0.45-10 um (NMOS), 0.40-10 um (PMOS), W 0.30-10 um; W is read here as a finger's width
MODEL_RANGE_M = {"nmos": {"l": (0.45e-6, 10e-6), "w": (0.30e-6, 10e-6)},
                 "pmos": {"l": (0.40e-6, 10e-6), "w": (0.30e-6, 10e-6)}}


def outside_model_range(params):
    """Every part of the cell whose finger width or length lies outside the kit's valid model
    range: a list of (part, 'w' or 'l', value_m, (low_m, high_m)); empty when all lie inside.
    A part without a kind, a width or a length fails."""
    out = []
    for part in ("pair", "degen", "mirror", "cmfb_pair", "load", "dac", "switch"):
        if part not in params:
            continue
        p = params[part]
        kind = p.get("kind")
        if kind not in MODEL_RANGE_M:
            raise ValueError(f"part {part!r}: device kind {kind!r} is not nmos or pmos")
        w_m = p.get("w_finger_m", p.get("w_m"))
        l_m = p.get("l_m")
        if w_m is None or l_m is None:
            raise ValueError(f"part {part!r}: no finger width or length")
        for axis, value in (("w", float(w_m)), ("l", float(l_m))):
            lo, hi = MODEL_RANGE_M[kind][axis]
            if not lo * (1 - 1e-9) <= value <= hi * (1 + 1e-9):
                out.append((part, axis, value, (lo, hi)))
    return out
