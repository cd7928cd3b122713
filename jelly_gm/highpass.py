"""The AC-coupling high-pass of the channel filter (jelly-gm: architecture, §2.4 and §3;
design review DR-8).

1. Corner. A series capacitor C_ac per side into a shunt resistance R to vcm, with the next
   stage's input capacitance C_in on the same node:

       f_hp = 1 / (2 pi R (C_ac + C_in)),                                     (1)

   1 / (2 pi R C_ac) for the thesis's examples (C_in = 0).

   *An Energy Efficient RF Transceiver for Wireless Microsensor Networks*, §4.5 Baseband
   Amplifier and ADC, pairs "a cutoff frequency of 1 kHz and a series capacitance of 1 pF"
   with "the shunt resistor must be 1 GΩ", and 100 kHz with 10 MΩ; eq. (1) gives 159 Hz and
   15.9 kHz for those pairs. The text's figures are 1/(R C), without the 2 pi.

2. Pseudo-resistor (the same section, Figure 4-10). Four NMOS and four PMOS diodes stacked in
   series, the inner nodes of the two stacks tied together. Modelled as four levels in
   series, each level one NMOS diode (gate and drain on its upper node) in parallel with one
   PMOS diode turned the other way (gate and drain on the same upper node, source on the
   lower one), so that the NMOS conducts forward for a positive level voltage and the PMOS for
   a negative one, as the thesis's Figure 4-9 pairs them; the figure itself is not in the
   text copy, so that orientation is this model's reading. At zero bias every diode is a
   conductance of its own whatever its orientation, and tying the inner nodes does not change
   the small-signal value:

       R_stack = 4 / (g_n + g_p) = (4 / g_n) || (4 / g_p).                    (2)

   A diode-connected MOS with its source at 0 and gate and drain at V carries, in weak
   inversion (EKV forward and reverse currents),

       I = I_0 e^(V / (n U_T)) (1 - e^(-V / U_T)),   so   g = dI/dV at V = 0 = I_0 / U_T,  (3)

   U_T = k T / q at the corner's temperature and I_0 the device's saturation current at
   VGS = 0. (The thesis's eq. 4.10 writes the reverse term as e^(-V/(n phi_T)) and so gets
   R = n phi_T / I_const, n times eq. (3)'s.) R = U_T / I_0 for one diode.

3. I_0 from the gm/ID tables: the stored drain current at VGS = 0 of the curve at the
   diode's L, VDS = 0.1 V and VSB (jelly_gm/lookup.py, Table.curve, interpolated across L,
   VDS and VSB as the look-up does):

       I_0 = I_D(VGS = 0, V_DS) / (1 - e^(-V_DS / U_T)),                        (4)

   per um of width times W; the last factor takes out eq. (3)'s reverse current at that V_DS
   (2 % at 27 C). At VGS = 0 the hv devices' current lies below the tables' floor (1e-11 A at
   W = 10 um), where the look-up refuses a query: the floor is where PSP's gm stops being the
   channel's, and the current itself is used here. This module's tests hold it against an
   ngspice operating point at tt. A curve whose first four points are not positive and rising
   is refused. An earlier form of eq. (4) extrapolated from the lowest VGS the look-up accepts
   with the tables' slope factor n: PSP's slope steepens below the floor (local n 1.46 at
   VGS = 0 against the fitted 1.338 at tt, L = 1 um), which read I_0 1.4x low. The tables are
   of one 10 um finger, so a narrower device's current per um (the narrow-width effect) is not
   in them.

4. The AC divider (architecture §3, DR-8). C_ac into the next stage's input capacitance C_in:

       A = C_ac / (C_ac + C_in),                                               (5)

   and the noise and offset of what follows, referred to the filter's input, are divided by A,
   i.e. multiplied by (C_ac + C_in) / C_ac.

All quantities in SI units; W and L in metres; corners by their names in the specification.
"""
import numpy as np

from jelly_gm import kit, lookup, tables

K_B = tables.K_B
Q_E = tables.Q_E
LEVELS = 4                 # diodes in series in each stack (thesis §4.5, Figure 4-10)
VDS_SAT_V = 0.1            # V_DS of the table curve I_0 is read from
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


class HighpassError(ValueError):
    """A capacitance, resistance or size the high-pass model can't use."""


def _positive(name, value):
    try:
        v = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise HighpassError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise HighpassError(f"{name} = {value!r} must be positive and finite")
    return v


def _not_negative(name, value):
    try:
        v = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise HighpassError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(v)) or np.any(v < 0):
        raise HighpassError(f"{name} = {value!r} must be zero or positive and finite")
    return v


def ut_v(temp_c):
    """Thermal voltage k T / q at temp_c (C)."""
    return K_B * (float(temp_c) + 273.15) / Q_E


# ---- 1. the corner -----------------------------------------------------------------------
def f_hp_hz(r_ohm, c_f, c_in_f=0.0):
    """Corner of the RC high-pass, eq. (1): 1 / (2 pi R (C_ac + C_in)); C_in, the next stage's input
    capacitance on the node of R, is in parallel with R (0 for the thesis's examples)."""
    c = _positive("c_f", c_f) + _not_negative("c_in_f", c_in_f)
    out = 1.0 / (2 * np.pi * _positive("r_ohm", r_ohm) * c)
    return float(out) if np.ndim(out) == 0 else out


def r_for_f_ohm(f_hz, c_f):
    """Shunt resistance that puts the corner of eq. (1) at f_hz with C = c_f."""
    out = 1.0 / (2 * np.pi * _positive("f_hz", f_hz) * _positive("c_f", c_f))
    return float(out) if np.ndim(out) == 0 else out


# ---- 4. the divider ----------------------------------------------------------------------
def divider_gain(c_ac_f, c_in_f):
    """Passband gain of the AC coupling into C_in, eq. (5): C_ac / (C_ac + C_in)."""
    c_ac = _positive("c_ac_f", c_ac_f)
    out = c_ac / (c_ac + _not_negative("c_in_f", c_in_f))
    return float(out) if np.ndim(out) == 0 else out


def input_referred(value, c_ac_f, c_in_f):
    """A noise or offset figure of the following stage referred to the filter's input:
    value x (C_ac + C_in) / C_ac (eq. 5)."""
    out = np.asarray(value, dtype=float) / divider_gain(c_ac_f, c_in_f)
    return float(out) if np.ndim(out) == 0 else out


# ---- 2, 3. the diodes and the stack --------------------------------------------------------
def diode_i0(device, corner, w_m, l_m, vsb_v=0.0, vds_v=VDS_SAT_V, tables_dir=lookup.TABLES_DIR):
    """I_0 of one diode, eq. (4): a dict with i0_a, id0_a (the stored current at VGS = 0 times
    W/um), vds_v, ut_v and temp_c. An L, VDS or VSB off the grid raises QueryError."""
    w_m = float(_positive("w_m", w_m))
    l_m = float(_positive("l_m", l_m))
    vds_v = float(_positive("vds_v", vds_v))
    if device not in DEVICES:
        raise HighpassError(f"no device {device!r}; the stack uses {', '.join(DEVICES)}")
    temp_c = kit.corner(corner)["temp_c"]
    ut = ut_v(temp_c)
    t = lookup.table(device, corner, tables_dir)
    grid, id_a_per_um = t.curve("id_a_per_um", l_m, vds_v, vsb_v)
    head = id_a_per_um[:4]
    if grid[0] != 0.0 or not (np.all(np.isfinite(head)) and np.all(head > 0) and np.all(np.diff(head) > 0)):
        raise HighpassError(f"{device} at {corner}: the tables' current at VGS = 0 ... {grid[3]:g} V is not "
                            f"positive and rising ({head}), L = {l_m:g} m, VDS = {vds_v:g} V, VSB = {vsb_v:g} V")
    id0_a = float(head[0]) * w_m * 1e6
    i0_a = id0_a / (1.0 - np.exp(-vds_v / ut))
    return {"device": device, "corner": corner, "w_m": w_m, "l_m": l_m, "vsb_v": float(vsb_v),
            "i0_a": float(i0_a), "id0_a": id0_a, "vds_v": vds_v, "ut_v": ut, "temp_c": temp_c}


def diode_r_ohm(device, corner, w_m, l_m, vsb_v=0.0, tables_dir=lookup.TABLES_DIR):
    """Zero-bias resistance of one diode-connected device, eq. (3): U_T / I_0."""
    d = diode_i0(device, corner, w_m, l_m, vsb_v, tables_dir=tables_dir)
    return d["ut_v"] / d["i0_a"]


def stack_r_ohm(corner, w_m, l_m, levels=LEVELS, vsb_n_v=0.0, vsb_p_v=0.0, tables_dir=lookup.TABLES_DIR):
    """Zero-bias resistance of the pseudo-resistor, eq. (2): `levels` levels in series, each an
    NMOS and a PMOS diode (W, L each) in parallel."""
    if int(levels) != levels or levels < 1:
        raise HighpassError(f"levels = {levels!r} must be a whole number, 1 or more")
    rn = diode_r_ohm("sg13_hv_nmos", corner, w_m, l_m, vsb_n_v, tables_dir)
    rp = diode_r_ohm("sg13_hv_pmos", corner, w_m, l_m, vsb_p_v, tables_dir)
    return int(levels) * rn * rp / (rn + rp)


def stack_corners(w_m, l_m, c_ac_f=1e-12, levels=LEVELS, vsb_n_v=0.0, vsb_p_v=0.0,
                  tables_dir=lookup.TABLES_DIR, c_in_f=0.0):
    """One row a corner of the specification: the two diodes' R, the stack's R and the corner
    frequency of eq. (1) with c_ac_f and the next stage's c_in_f. VSB of the diodes is an input
    (0 by default: bodies tied to their sources, not the NMOS bodies at VSS)."""
    rows = []
    c_ac_f = float(_positive("c_ac_f", c_ac_f))
    for c in kit.corners():
        dn = diode_i0("sg13_hv_nmos", c["name"], w_m, l_m, vsb_n_v, tables_dir=tables_dir)
        dp = diode_i0("sg13_hv_pmos", c["name"], w_m, l_m, vsb_p_v, tables_dir=tables_dir)
        rn, rp = dn["ut_v"] / dn["i0_a"], dp["ut_v"] / dp["i0_a"]
        r = int(levels) * rn * rp / (rn + rp)
        rows.append({"corner": c["name"], "temp_c": c["temp_c"], "r_nmos_ohm": rn, "r_pmos_ohm": rp,
                     "r_stack_ohm": r, "f_hp_hz": f_hp_hz(r, c_ac_f, c_in_f)})
    return rows
