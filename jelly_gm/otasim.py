"""ngspice measurements of a written OTA (parameter file schema v2, jelly_gm/cell.py) on its schematic
netlist: the figures the sizing's simulated judge reads (design review DR-25, DR-26, DR-30; jelly-gm:
architecture §3; docs/ota.md §11).

Each figure is one short deck of benches/schematic/ (one analysis each, figures printed as
`name = value`), filled by deck() and run by kit.run_deck at a named corner with the corner's vdd,
temperature and model sections in front (as jelly_gm/bench.py's standalone_deck). The bench around
the cell: its own VDD source (so I_DD is the cell's alone), the tails' line PBIAS from a kit PMOS
diode of ref_fingers x reference_scale fingers of the mirror's finger carrying reference_scale x I_ref
from a supply of its own (out of the mismatch draw, DR-24), VCM 1.4 V, the outputs held at VCM by 0 V
sources, TRACK high (tracking) for the gate "sense_held". The caller gives I_ref of the code at the
corner: i_ref_a(cell, code, b) = b iu_tt_a units_by_code[code], b the constant-gm bias's factor.

Figures (SI units, the unit in the name):
  op()          supply current, every device's op and region (region()), V_X, V_G3, V_S1;
  gm()          Gm = real(i_outp - i_outn) for +-0.5 V ac inputs at a frequency, and its phase;
  gm_codes()    Gm at codes 0, 16, 31 (one run each) and the trim range about code 16;
  node_cm()     the node-CM slope (Gm(vcm + 2 mV)/Gm(vcm) - 1)/2 mV and the same below (DR-19, DR-25);
  thd()         THD (2nd...5th) of i_outp - i_outn by a fixed-step transient, window >= 4 us after
                the start; the fundamental of the window before must agree within SETTLE_REL;
  replica()     Gm_eff = (i_outp - i_outn)/v_ref at a steady v_id = v_ref and its error against the
                small-signal Gm in per cent (DR-30).
Every function takes run= (kit.run_deck by default): a failed run or a name left unprinted raises
kit.KitError, as does a derivation that can't be made (a zero fundamental, a zero Gm, a run that has
not settled). figures_of_text() is run_deck's parse and check on a text (the tests' runner).
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from jelly_gm import kit, netlist

BENCHES = kit.project_root() / "benches" / "schematic"
MODEL_OF = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}
K_B = 1.380649e-23
Q_E = 1.602176634e-19
WI_VDS_UT = 4.0                 # a device in weak inversion is saturated above 4 U_T
F_GM_HZ = 1e3                   # Gm's frequency (the signoff bench's 1 kHz)
DCM_V = 2e-3                    # node-CM step (tests/cases/ota_node_cm.sp)
THD_F_HZ = 500e3                # the thd row's 500 kHz
THD_T0_S = 4e-6                 # the windows start 4 us after t = 0 (the sense's tau ~ 0.64 us, DR-30)
THD_PERIODS = 2                 # periods per window
THD_STEP_S = 2e-9               # fixed step (benches/ota_thd.sp)
SETTLE_REL = 0.01               # |h1(first window)/h1(second window) - 1| at most this: settled
SATURATED_ROLES = ("pair", "tail", "cmfb_tail", "cmfb_pair", "load", "feed", "shifter", "sink")
STACKS = ("shifter", "sink", "feed")   # series stacks: judged by the unit at the stack's drain end
STACK_DRAIN_ENDS = ("G3", "X")          # the shifter and sink end on G3, the feed on X
_FIELD = re.compile(r"<<([a-z_0-9]+)>>")


def ut_v(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def load_cell(cell):
    """The v2 cell from a dict or a path (netlist.load_params' checks); a v1 file fails."""
    p = cell if isinstance(cell, dict) else netlist.load_params(cell)
    if p.get("schema") != 2:
        raise kit.KitError("otasim measures a schema 2 cell (jelly_gm/cell.py), not the first OTA's file")
    return p


def i_ref_a(cell, code, bias_factor):
    """I_ref of a code at a corner with the constant-gm bias's factor: b iu_tt_a units_by_code[code]."""
    p = load_cell(cell)
    units = p["bench"]["units_by_code"]
    if int(code) != code or not 0 <= code < len(units):
        raise ValueError(f"code {code!r} is none of 0...{len(units) - 1}")
    if not bias_factor > 0:
        raise ValueError(f"bias factor {bias_factor!r} is not positive")
    return bias_factor * p["bench"]["iu_tt_a"] * units[int(code)]


def fill(template, values):
    """The template with each <<field>> replaced; a field without a value, or a value without a field,
    fails."""
    fields = set(_FIELD.findall(template))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise ValueError(f"template fields without values: {sorted(missing)}; values without fields: {sorted(unused)}")
    return _FIELD.sub(lambda m: str(values[m.group(1)]), template)


def _op_name(dev_name):
    return dev_name.lower()


def _dev_path(dev):
    return f"@n.xdut.x{dev['name'].lower()}.n{MODEL_OF[dev['kind']]}"


def _mos(cell):
    return [d for d in netlist.v2_devices(cell) if d["kind"] != "cap"]


def nbias_lines(cell):
    """(source lines, port) of the sinks' NBIAS line (DR-35, DR-39): with a sense, the cell's own generator
    nbias_gen (jelly_gm/netlist.py) on PBIAS and VCM, on a supply VDDG of its own (so I_DD is the cell's alone)
    and out of the mismatch draw (mm_ok=0: in the block one generator serves every OTA, as the reference);
    without a sense, no port."""
    if "nbias_gen" not in cell:
        return "* no NBIAS port", ""
    return "VDDG VDDG 0 {vdd}\nXGEN VDDG 0 VCM PBIAS NBIAS nbias_gen mm_ok=0", "NBIAS"


def bench_values(cell, iref_a):
    """The fields every schematic bench shares: VCM, I_ref, the PBIAS diode, TRACK, the NBIAS generator."""
    mi, b = cell["mirror"], cell["bench"]
    ng = int(mi["ref_fingers"]) * int(b["reference_scale"])
    held = cell["gate"] == "sense_held"
    src, port = nbias_lines(cell)
    return {"vcm_v": f"{b['vcm_v']:.6g}", "iref_a": f"{iref_a:.6e}", "reference_scale": int(b["reference_scale"]),
            "ref_w": netlist._fmt_m(mi["w_finger_m"] * ng), "ref_l": netlist._fmt_m(mi["l_m"]), "ref_ng": ng,
            "track_source": "VTR TRACK 0 {vdd}" if held else "* no TRACK port",
            "track_port": "TRACK" if held else "", "nbias_source": src, "nbias_port": port}


def _sense_nodes(cell):
    """Control lines printing V_S1 and, with a sense, V_X and V_G3 (the op and DC benches)."""
    if cell["gate"] in ("sense", "sense_held"):
        return "let v_x_v = v(xdut.x)\nlet v_g3_v = v(xdut.g3)\nlet v_s1_v = v(xdut.s1)\nprint v_x_v v_g3_v v_s1_v"
    return "let v_s1_v = v(xdut.s1)\nprint v_s1_v"


def deck(template_name, cell, netlist_path, corner, values):
    """A schematic bench's text: its title, vdd, temperature, the corner's models, the netlist, then the
    rest of the template with its fields filled."""
    lines = (BENCHES / template_name).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{template_name}: a deck starts with its title line")
    head = [lines[0], f".param vdd={corner['vdd_v']}", f".temp {corner['temp_c']}", *kit.model_lines(corner),
            f".include {Path(netlist_path).resolve()}"]
    return fill("\n".join(head + lines[1:]) + "\n", values)


def figures_of_text(text, names):
    """kit.run_deck's reading of a run's output: {name: value} of every name asked for; one left
    unprinted (or printed garbled) raises kit.KitError."""
    figs = kit.parse_figures(text)
    missing = [n for n in names if n.lower() not in figs]
    if missing:
        raise kit.KitError(f"no {', '.join(missing)} in the output")
    return {n: figs[n.lower()] for n in names}


def _run(run, text, workdir, names):
    return run(text, Path(workdir), names)


def _need(x, what):
    if not math.isfinite(x):
        raise kit.KitError(f"{what} is {x!r}")
    return x


# ---- op ---------------------------------------------------------------------------------------------

def region(role, vds_v, vdss_v, vgt_v, ut, stack_inner=False):
    """A device's region from PSP's op outputs: "saturated" where |VDS| > |Vdsat| or, in weak inversion
    (VGS - VTH < 0), |VDS| > 4 U_T; else "triode". M3's units, the hold switch and the inner units of a
    series stack (their VDS is a fraction of U_T by design: the stack saturates at its drain-end unit)
    are "exempt" and not judged."""
    for x, n in ((vds_v, "vds"), (vdss_v, "vdss"), (vgt_v, "vgt")):
        _need(x, n)
    sat = abs(vds_v) > abs(vdss_v) or (vgt_v < 0 and abs(vds_v) > WI_VDS_UT * ut)
    if role not in SATURATED_ROLES or stack_inner:
        return "exempt"
    return "saturated" if sat else "triode"


def op_names(cell):
    names = ["idd_a", "v_s1_v"] + (["v_x_v", "v_g3_v"] if cell["gate"] in ("sense", "sense_held") else [])
    names += ["idd_gen_a", "v_nbias_v"] if "nbias_gen" in cell else []
    for d in _mos(cell):
        names += [f"{_op_name(d['name'])}_{q}" for q in ("ids", "vds", "vdss", "vgt", "vgs")]
    return names


def op_deck(cell, netlist_path, corner, iref_a):
    lines = []
    for d in _mos(cell):
        n, path = _op_name(d["name"]), _dev_path(d)
        for q in ("ids", "vds", "vdss", "vgt", "vgs"):
            lines.append(f"let {n}_{q} = {path}[{q}]")
        lines.append("print " + " ".join(f"{n}_{q}" for q in ("ids", "vds", "vdss", "vgt", "vgs")))
    gen = ("let idd_gen_a = -i(vddg)\nlet v_nbias_v = v(nbias)\nprint idd_gen_a v_nbias_v" if "nbias_gen" in cell
           else "* no NBIAS generator")
    values = dict(bench_values(cell, iref_a), device_ops="\n".join(lines), sense_nodes=_sense_nodes(cell),
                  gen_print=gen)
    return deck("ota_op.sp", cell, netlist_path, corner, values)


def op_derive(cell, figs, temp_c):
    """The op record from the printed figures: idd_a, v_x_v, v_g3_v (None without a sense), v_s1_v and
    per device {role, id_a, vds_v, vdsat_v, vgt_v, region}; all_saturated (every judged device)."""
    ut = ut_v(temp_c)
    devices = {}
    for d in _mos(cell):
        n = _op_name(d["name"])
        inner = d["role"] in STACKS and d["nodes"][0] not in STACK_DRAIN_ENDS
        rec = {"role": d["role"], "id_a": abs(_need(figs[f"{n}_ids"], f"{n} ids")),
               "vds_v": abs(figs[f"{n}_vds"]), "vdsat_v": abs(figs[f"{n}_vdss"]), "vgt_v": figs[f"{n}_vgt"],
               "vgs_v": abs(figs[f"{n}_vgs"])}
        rec["region"] = region(d["role"], figs[f"{n}_vds"], figs[f"{n}_vdss"], figs[f"{n}_vgt"], ut, inner)
        devices[d["name"]] = rec
    judged = [r for r in devices.values() if r["region"] != "exempt"]
    sense = cell["gate"] in ("sense", "sense_held")
    gen = "nbias_gen" in cell
    return {"idd_a": _need(figs["idd_a"], "idd_a"), "v_s1_v": figs["v_s1_v"],
            "idd_gen_a": _need(figs["idd_gen_a"], "idd_gen_a") if gen else 0.0,
            "v_nbias_v": _need(figs["v_nbias_v"], "v_nbias_v") if gen else None,
            "v_x_v": figs["v_x_v"] if sense else None, "v_g3_v": figs["v_g3_v"] if sense else None,
            "devices": devices, "all_saturated": bool(judged) and all(r["region"] == "saturated" for r in judged),
            "not_saturated": sorted(n for n, r in devices.items() if r["region"] == "triode")}


def op(cell, netlist_path, corner_name, iref_a, workdir, run=kit.run_deck):
    """Supply current of the cell (its VDD source alone), every device's op and region, V_X, V_G3."""
    cell = load_cell(cell)
    c = kit.corner(corner_name)
    figs = _run(run, op_deck(cell, netlist_path, c, iref_a), workdir, op_names(cell))
    return op_derive(cell, figs, c["temp_c"])


# ---- Gm, phase, node-CM slope ------------------------------------------------------------------------

GM_NAMES = ["gm_re_s", "gm_im_s"]


def gm_derive(figs):
    """{gm_s (real part), gm_mag_s, gm_phase_deg} of the printed real and imaginary parts."""
    re_, im_ = _need(figs["gm_re_s"], "gm_re_s"), _need(figs["gm_im_s"], "gm_im_s")
    return {"gm_s": re_, "gm_mag_s": math.hypot(re_, im_), "gm_phase_deg": math.degrees(math.atan2(im_, re_))}


def gm(cell, netlist_path, corner_name, iref_a, workdir, f_hz=F_GM_HZ, dcm_v=0.0, run=kit.run_deck):
    """Gm at f_hz with the inputs' common mode at VCM + dcm_v: one AC run."""
    cell = load_cell(cell)
    c = kit.corner(corner_name)
    values = dict(bench_values(cell, iref_a), f_hz=f"{f_hz:.6g}", dcm_v=f"{dcm_v:.6g}")
    figs = _run(run, deck("ota_ac.sp", cell, netlist_path, c, values), workdir, GM_NAMES)
    return gm_derive(figs)


def trim_derive(gm_by_code):
    """Trim range about code 16 in per cent: 100 (Gm(0)/Gm(16) - 1) and 100 (Gm(31)/Gm(16) - 1)."""
    g16 = gm_by_code[16]
    if not g16 > 0:
        raise kit.KitError(f"Gm at code 16 is {g16!r}: no trim range")
    return {"trim_low_pct": 100 * (gm_by_code[0] / g16 - 1), "trim_high_pct": 100 * (gm_by_code[31] / g16 - 1)}


def gm_codes(cell, netlist_path, corner_name, bias_factor, workdir, codes=(0, 16, 31), run=kit.run_deck):
    """Gm at each code (one AC run a code, I_ref from i_ref_a) and, with 0, 16 and 31, the trim range."""
    cell = load_cell(cell)
    out = {"gm_s": {}}
    for code in codes:
        out["gm_s"][code] = gm(cell, netlist_path, corner_name, i_ref_a(cell, code, bias_factor),
                               Path(workdir) / f"gm_code{code}", run=run)["gm_s"]
    if {0, 16, 31} <= set(codes):
        out.update(trim_derive(out["gm_s"]))
    return out


def node_cm_derive(gm0_s, gm_up_s, gm_down_s, dcm_v=DCM_V):
    """Node-CM slopes in 1/V: up = (Gm(+d)/Gm(0) - 1)/d, down = (Gm(-d)/Gm(0) - 1)/(-d), and the worst
    (the larger magnitude, its sign kept)."""
    if not gm0_s > 0:
        raise kit.KitError(f"Gm at the common mode is {gm0_s!r}")
    up = (gm_up_s / gm0_s - 1) / dcm_v
    down = (gm_down_s / gm0_s - 1) / (-dcm_v)
    worst = up if abs(up) >= abs(down) else down
    return {"slope_up_per_v": up, "slope_down_per_v": down, "slope_worst_per_v": worst}


def node_cm(cell, netlist_path, corner_name, iref_a, workdir, gm0_s=None, run=kit.run_deck):
    """The node-CM slope: Gm with the inputs' common mode at VCM (unless gm0_s is given), 2 mV above and
    2 mV below (one AC run each)."""
    w = Path(workdir)
    if gm0_s is None:
        gm0_s = gm(cell, netlist_path, corner_name, iref_a, w / "cm0", run=run)["gm_s"]
    up = gm(cell, netlist_path, corner_name, iref_a, w / "cm_up", dcm_v=DCM_V, run=run)["gm_s"]
    down = gm(cell, netlist_path, corner_name, iref_a, w / "cm_down", dcm_v=-DCM_V, run=run)["gm_s"]
    return dict(node_cm_derive(gm0_s, up, down), gm0_s=gm0_s, gm_up_s=up, gm_down_s=down)


# ---- THD ---------------------------------------------------------------------------------------------

THD_NAMES = ["h1a_a", "h1_a", "h2_a", "h3_a", "h4_a", "h5_a"]


def thd_derive(figs, settle_rel=SETTLE_REL):
    """THD (2nd...5th) in dB and HD2, HD3 of the second window; fails where the fundamental is not
    positive or the first window's differs from the second's by more than settle_rel (not settled)."""
    h = {n: _need(figs[n], n) for n in THD_NAMES}
    if not h["h1_a"] > 0 or not h["h1a_a"] > 0:
        raise kit.KitError("no fundamental in the output current")
    drift = h["h1a_a"] / h["h1_a"] - 1
    if abs(drift) > settle_rel:
        raise kit.KitError(f"the fundamental moved {100 * drift:.3f} % between the windows (> {100 * settle_rel:g} %): "
                           "not settled")
    harm = sum(h[f"h{k}_a"] ** 2 for k in range(2, 6))
    if harm <= 0:
        raise kit.KitError("harmonics 2...5 are all zero: the run's output is not a transconductor's")
    return {"thd_db": 10 * math.log10(harm / h["h1_a"] ** 2), "hd2_db": _db(h["h2_a"], h["h1_a"]),
            "hd3_db": _db(h["h3_a"], h["h1_a"]), "i1_a": h["h1_a"], "settle_rel": drift}


def _db(x, ref):
    return 20 * math.log10(x / ref) if x > 0 else float("-inf")


def thd(cell, netlist_path, corner_name, iref_a, v_pk_v, workdir, f_hz=THD_F_HZ, run=kit.run_deck):
    """THD of i_outp - i_outn for a differential peak v_pk_v at f_hz: a transient with a fixed step, the
    first window from 4 us (THD_PERIODS periods) checks the settling, the second gives the harmonics."""
    if not v_pk_v > 0:
        raise ValueError(f"v_pk_v = {v_pk_v!r} is not positive")
    cell = load_cell(cell)
    c = kit.corner(corner_name)
    period = 1.0 / f_hz
    t_mid = THD_T0_S + THD_PERIODS * period
    t_end = t_mid + THD_PERIODS * period
    values = dict(bench_values(cell, iref_a), v_pk_v=f"{v_pk_v:.6g}", va_v=f"{v_pk_v / 2:.6g}", f_hz=f"{f_hz:.6g}",
                  step_s=f"{THD_STEP_S:.6g}", t0_s=f"{THD_T0_S:.6g}", t_mid_s=f"{t_mid:.6g}", t_end_s=f"{t_end:.6g}",
                  periods=THD_PERIODS)
    figs = _run(run, deck("ota_thd.sp", cell, netlist_path, c, values), workdir, THD_NAMES)
    return thd_derive(figs)


# ---- replica Gm at a steady v_ref (DR-30) --------------------------------------------------------------

def replica_derive(idiff_a, v_ref_v, gm_small_s):
    """Gm_eff = idiff/v_ref and its error against the small-signal Gm in per cent."""
    if not v_ref_v > 0 or not gm_small_s > 0:
        raise kit.KitError(f"v_ref {v_ref_v!r} and the small-signal Gm {gm_small_s!r} must be positive")
    g = _need(idiff_a, "idiff_a") / v_ref_v
    return {"gm_eff_s": g, "error_pct": 100 * (g / gm_small_s - 1)}


def replica_worst(by_vref):
    """The largest |error| of {v_ref: {error_pct}}: (v_ref, error_pct), its sign kept."""
    if not by_vref:
        raise kit.KitError("no replica figure")
    v = max(by_vref, key=lambda k: (abs(by_vref[k]["error_pct"]), k))
    return v, by_vref[v]["error_pct"]


def replica(cell, netlist_path, corner_name, iref_a, v_refs_v, gm_small_s, workdir, run=kit.run_deck):
    """The replica's Gm at each steady v_ref (one op run each): {v_ref: {gm_eff_s, error_pct, v_g3_v}}."""
    cell = load_cell(cell)
    c = kit.corner(corner_name)
    sense = cell["gate"] in ("sense", "sense_held")
    out = {}
    for v in v_refs_v:
        values = dict(bench_values(cell, iref_a), vid_v=f"{v:.6g}", sense_nodes=_sense_nodes(cell))
        names = ["idiff_a", "v_s1_v"] + (["v_x_v", "v_g3_v"] if sense else [])
        figs = _run(run, deck("ota_dc.sp", cell, netlist_path, c, values), Path(workdir) / f"vref_{v * 1e3:g}mV", names)
        out[v] = dict(replica_derive(figs["idiff_a"], v, gm_small_s), v_g3_v=figs.get("v_g3_v"))
    return out


HELD_T_HOLD_S = 10e-6          # G3 tracks at v_id = 0 for 10 us (the sense's tau ~ 0.64 us, DR-30)
HELD_T_STEP_S = 11e-6          # v_id steps 1 us after the hold
HELD_T_A_S = 13e-6             # the window of the DC reading: 13...15 us
HELD_T_END_S = 15e-6
HELD_EDGE_S = 10e-9            # TRACK's fall and v_id's rise
HELD_STEP_S = 10e-9            # the transient's fixed step
HELD_NAMES = ["idiff_a", "v_g3h_track_v", "v_g3h_held_v"]


def replica_held(cell, netlist_path, corner_name, iref_a, v_refs_v, gm_small_s, workdir, run=kit.run_deck):
    """The replica of gate sense_held at each steady v_ref (one transient each, benches/schematic/ota_held.sp):
    M3's gate tracks at v_id = 0, is held (TRACK low), then v_id steps to v_ref; the steady i_outp - i_outn
    over the window against the small-signal Gm: {v_ref: {gm_eff_s, error_pct, v_g3h_track_v, v_g3h_held_v}}."""
    cell = load_cell(cell)
    if cell["gate"] != "sense_held":
        raise kit.KitError(f"replica_held needs the gate sense_held, not {cell['gate']}")
    c = kit.corner(corner_name)
    out = {}
    for v in v_refs_v:
        values = dict(bench_values(cell, iref_a), vid_v=f"{v:.6g}", t_hold_s=f"{HELD_T_HOLD_S:.6g}",
                      t_hold_end_s=f"{HELD_T_HOLD_S + HELD_EDGE_S:.6g}", t_step_s=f"{HELD_T_STEP_S:.6g}",
                      t_step_end_s=f"{HELD_T_STEP_S + HELD_EDGE_S:.6g}", t_a_s=f"{HELD_T_A_S:.6g}",
                      t_end_s=f"{HELD_T_END_S:.6g}", step_s=f"{HELD_STEP_S:.6g}", t_win_s=f"{1e-6:.6g}")
        values.pop("track_source")
        values.pop("track_port")
        figs = _run(run, deck("ota_held.sp", cell, netlist_path, c, values), Path(workdir) / f"held_{v * 1e3:g}mV",
                    HELD_NAMES)
        out[v] = dict(replica_derive(figs["idiff_a"], v, gm_small_s),
                      v_g3h_track_v=_need(figs["v_g3h_track_v"], "v_g3h_track_v"),
                      v_g3h_held_v=_need(figs["v_g3h_held_v"], "v_g3h_held_v"))
    return out


# ---- the full set ------------------------------------------------------------------------------------

def measure(cell, netlist_path, corner_name, bias_factor, v_pk_v, fc_hz, workdir, code=16,
            v_refs_v=(0.02, 0.05, 0.1), log=print, run=kit.run_deck):
    """Every figure at one corner: op, Gm at 0/16/31 (and `code`), phase at fc, node-CM slope, THD, replica
    Gm; all at `code` but Gm(codes). 1 + 3 (4) + 1 + 2 + 1 + len(v_refs_v) runs."""
    cell = load_cell(cell)
    w = Path(workdir)
    iref = i_ref_a(cell, code, bias_factor)
    c = kit.corner(corner_name)
    out = {"corner": corner_name, "bias_factor": bias_factor, "code": code, "i_ref_a": iref, "v_pk_v": v_pk_v,
           "fc_hz": fc_hz, "runs": 0}
    out["op"] = op(cell, netlist_path, corner_name, iref, w / "op", run=run)
    out["runs"] += 1
    codes = tuple(sorted({0, 16, 31, int(code)}))
    out["gm"] = gm_codes(cell, netlist_path, corner_name, bias_factor, w, codes=codes, run=run)
    out["runs"] += len(codes)
    ph = gm(cell, netlist_path, corner_name, iref, w / "phase", f_hz=fc_hz, run=run)
    out["phase_fc_deg"], out["gm_fc_mag_s"] = ph["gm_phase_deg"], ph["gm_mag_s"]
    out["runs"] += 1
    out["node_cm"] = node_cm(cell, netlist_path, corner_name, iref, w / "node_cm", gm0_s=out["gm"]["gm_s"][code],
                             run=run)
    out["runs"] += 2
    out["thd"] = thd(cell, netlist_path, corner_name, iref, v_pk_v, w / "thd", run=run)
    out["runs"] += 1
    out["replica"] = replica(cell, netlist_path, corner_name, iref, v_refs_v, out["gm"]["gm_s"][code], w / "replica",
                             run=run)
    out["runs"] += len(v_refs_v)
    out["replica_worst_vref_v"], out["replica_worst_error_pct"] = replica_worst(out["replica"])
    out["temp_c"], out["vdd_v"] = c["temp_c"], c["vdd_v"]
    return out


def model_inputs(record_path, corner_names=("tt",), candidate=False):
    """What the optimiser's model gives a record's design (optimize.full_figures' steps), read on the
    written cell (jelly_gm.cell): fc_hz, the thd row's node swing v_pk_v at tt (optimize.node_swings with
    g_ac from the pair's C_gg at tt code 16), the tail current at tt code 16 and, per corner, the bias
    factor b = (n_pair U_T)_c/(n_pair U_T)_tt / optimize.rppd_factor(c), n_pair from ota.operating_point
    of the cell at code 16 (at tt's reference current)."""
    from jelly_gm import cell as cellmod, ladder, optimize, ota
    rec = json.loads(Path(record_path).read_text())
    d = cellmod.read_record(record_path, candidate)
    v = d["variables"]
    c = cellmod.from_record(record_path, candidate=candidate)
    op_tt = ota.operating_point(c, "tt", 16)
    g_ac = v["c_ac_f"] / (v["c_ac_f"] + ladder.OTA_UNITS["Gin"] * op_tt["M1"]["cgg_f"])
    fc = rec["cutoff"]["fc_hz"]
    nut_tt = op_tt["M1"]["n"] * float(ota.ut_v(27.0))
    b = {}
    for name in corner_names:
        temp = kit.corner(name)["temp_c"]
        n = ota.operating_point(c, name, 16)["M1"]["n"]
        b[name] = float(n * ota.ut_v(temp) / nut_tt / optimize.rppd_factor(name))
    return {"fc_hz": fc, "g_ac": float(g_ac), "v_pk_v": float(max(optimize.node_swings(fc, g_ac).values())),
            "itail16_tt_a": cellmod.tail16_a(d["dac"]), "bias_factor": b}


def print_figures(m, out=sys.stdout):
    """The measured set as `name = value` lines (SI units)."""
    def p(name, value):
        print(f"{name} = {value:.6g}" if isinstance(value, (int, float)) else f"{name} = {value}", file=out)
    p("corner", m["corner"])
    p("bias_factor", m["bias_factor"])
    p("v_pk_v", m["v_pk_v"])
    p("fc_hz", m["fc_hz"])
    p("i_ref_a", m["i_ref_a"])
    o = m["op"]
    p("idd_a", o["idd_a"])
    for k in ("v_s1_v", "v_x_v", "v_g3_v", "v_nbias_v"):
        if o.get(k) is not None:
            p(k, o[k])
    if o.get("v_nbias_v") is not None:
        p("idd_gen_a", o["idd_gen_a"])
    for n, r in o["devices"].items():
        print(f"op_{n.lower()} = {r['region']} id_a {r['id_a']:.4g} vds_v {r['vds_v']:.4g} vdsat_v {r['vdsat_v']:.4g} "
              f"vgt_v {r['vgt_v']:.4g}", file=out)
    p("all_saturated", int(o["all_saturated"]))
    for code, g in m["gm"]["gm_s"].items():
        p(f"gm_code{code}_s", g)
    p("trim_low_pct", m["gm"]["trim_low_pct"])
    p("trim_high_pct", m["gm"]["trim_high_pct"])
    p("phase_fc_deg", m["phase_fc_deg"])
    for k, v in m["node_cm"].items():
        p(f"node_cm_{k}", v)
    for k, v in m["thd"].items():
        p(f"thd_{k}" if not k.startswith("thd") else k, v)
    for v, r in m["replica"].items():
        p(f"replica_{v * 1e3:g}mv_gm_eff_s", r["gm_eff_s"])
        p(f"replica_{v * 1e3:g}mv_error_pct", r["error_pct"])
        if r.get("v_g3_v") is not None:
            p(f"replica_{v * 1e3:g}mv_v_g3_v", r["v_g3_v"])
    p("replica_worst_vref_v", m["replica_worst_vref_v"])
    p("replica_worst_error_pct", m["replica_worst_error_pct"])
    p("ngspice_runs", m["runs"])


def main(argv=None):
    """python3 -m jelly_gm.otasim CELL.json NETLIST.spice --workdir D [--corner C] [--code 16]
    (--record RECORD.json | --bias-factor B --v-pk V --fc F) [--json OUT]: every figure at one corner,
    printed as `name = value`; with --record, b, the node swing and fc are the model's (model_inputs)
    unless given."""
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.otasim")
    a.add_argument("cell")
    a.add_argument("netlist")
    a.add_argument("--corner", default="tt")
    a.add_argument("--record", default=None, help="the sizing record: b, v_pk and fc from the model")
    a.add_argument("--bias-factor", dest="bias_factor", type=float, default=None)
    a.add_argument("--v-pk", dest="v_pk", type=float, default=None, help="THD's differential peak, V")
    a.add_argument("--fc", type=float, default=None, help="the phase's frequency, Hz")
    a.add_argument("--code", type=int, default=16)
    a.add_argument("--workdir", required=True)
    a.add_argument("--json", default=None)
    args = a.parse_args(argv)
    try:
        if args.record is not None:
            mi = model_inputs(args.record, (args.corner,))
            for key, val in (("bias_factor", mi["bias_factor"][args.corner]), ("v_pk", mi["v_pk_v"]),
                             ("fc", mi["fc_hz"])):
                if getattr(args, key) is None:
                    setattr(args, key, val)
        if None in (args.bias_factor, args.v_pk, args.fc):
            raise ValueError("give --record or all of --bias-factor, --v-pk and --fc")
        m = measure(args.cell, args.netlist, args.corner, args.bias_factor, args.v_pk, args.fc, args.workdir,
                    code=args.code)
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"otasim: {err}", file=sys.stderr)
        return 1
    print_figures(m)
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(m, indent=1, sort_keys=True, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
