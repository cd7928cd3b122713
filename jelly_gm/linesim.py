"""The shared tail gate line's settling after a trim-code step, by ngspice (design review DR-31; jelly-gm:
architecture §2.5 and §2.6; the line's model is jelly_gm.optimize.tail_line, docs/models.md).

What it measures: the SAR changes the DAC's code; the line PBIAS (MR's diode, the gates of the tails, CMFB
tails and the sense's feed of every OTA, the DAC units' drains) moves to the new code's voltage with
tau = C_line/gm_MR. The bench benches/schematic/ota_line.sp builds the line as drawn: MR (the mirror's
finger x ref_fingers) a diode on PBIAS from VDD, 8 + k instances of the written OTA on PBIAS, the probe XP1
on its own supply VDDP, and the DAC: an NMOS unit diode carrying iu sets VBN, units_by_code[code_to] units
always on and |units_by_code[code_from] - units_by_code[code_to]| units behind an NMOS switch (DAC_UNIT and
DAC_SWITCH of jelly_gm.optimize) that opens (a falling step) or closes (a rising step) at T_STEP_S.

Method: one transient with a fixed max step; I = I(VDDP), the probe's supply; e(t) = |I(t)/I(end) - 1|
after the step; t_settle = the last time e crosses tol_rel (a tenth of the finest step for DR-31's figure),
less the step's time. The deck prints never_exceeded = 1 where e stays below tol_rel after the step (no
step seen): that raises, as do a failed run, a figure missing or garbled, a non-positive time and a time
beyond SETTLED_FRACTION of the window after the step (I(end) is then no final value: not settled).
tau_s = t_settle/ln(10 jump/step), jump = |u_from - u_to|/u_to (optimize.sar_largest_jump's measure).
"""
import math
from pathlib import Path

from jelly_gm import calibration, kit, netlist, optimize, otasim

BENCH = "ota_line.sp"
T_STEP_S = 1e-6            # the code step's time (the run starts at the DC op of code_from)
T_EDGE_S = 10e-9           # the switch gate's edge
T_AFTER_S = 200e-6         # the window after the step where t_end_s is not given (>= 2 x 6 tau at tau <= 15 us)
VBN_UNITS = 1              # the VBN diode: this many DAC units at this many iu (1: the unit diode)
MAX_STEP_S = 20e-9         # the transient's fixed max step
SETTLED_FRACTION = 0.5     # t_settle beyond this share of the window after the step: I(end) is no final value
NAMES = ["i_end_a", "i_start_a", "e_max_rel", "t_settle_s", "never_exceeded"]


class LineError(kit.KitError):
    """The line's run or its figures can't give a settle time."""


def sar_paths(n_codes=calibration.N_CODES):
    """Every SAR trial sequence, optimize.sar_largest_jump's traversal: 16, then (x & higher bits) | bit
    for bits 3...0, ending on x."""
    return [[16] + [(x & ~((1 << (b + 1)) - 1)) | (1 << b) for b in (3, 2, 1, 0)] + [x] for x in range(n_codes)]


def largest_jump_codes(units):
    """The (from, to) code pair of the SAR's largest relative jump |u[to] - u[from]|/u[to] over sar_paths
    (the first pair found where jumps tie) and that jump: ((from, to), jump)."""
    u = [float(x) for x in units]
    if len(u) != calibration.N_CODES or not all(math.isfinite(x) and x > 0 for x in u):
        raise ValueError(f"a DAC table of {calibration.N_CODES} positive units, not {units!r}")
    best, pair = -1.0, None
    for seq in sar_paths():
        for a, b in zip(seq[:-1], seq[1:]):
            j = abs(u[b] - u[a]) / u[b]
            if j > best:
                best, pair = j, (a, b)
    return pair, best


def jump_rel(units, code_from, code_to):
    """|u[to] - u[from]|/u[to]: the relative change of the DAC's current, against the new current."""
    return abs(float(units[code_to]) - float(units[code_from])) / float(units[code_to])


def bias_factor(cell, corner_name):
    """The cell's bench.bias_factor at the corner; 1 where none is given (ota.reference_current_a's rule)."""
    return float(cell["bench"].get("bias_factor", {}).get(corner_name, 1.0))


def line_deck(cell, netlist_path, corner, k, code_from, code_to, iu_a, tol_rel, t_end_s, step_s=MAX_STEP_S,
              vbn_units=VBN_UNITS):
    """The bench's text: 8 + k OTAs (XP1 the probe), MR, the DAC at the step code_from -> code_to."""
    units = cell["bench"]["units_by_code"]
    n_ota = 8 + int(k)
    u_from, u_to = int(units[code_from]), int(units[code_to])
    n_on, n_step = min(u_from, u_to), abs(u_from - u_to)
    if n_step < 1 or n_on < 1:
        raise ValueError(f"the step {code_from} -> {code_to} ({u_from} -> {u_to} units) switches no unit")
    mi = cell["mirror"]
    held = cell["gate"] == "sense_held"
    track = " TRACK" if held else ""
    gen = "nbias_gen" in cell                      # the sinks' line NBIAS from one generator on PBIAS (DR-38)
    nb = " NBIAS" if gen else ""
    inst = [f"XO{i} VDD 0 VCM VCM VCM VCM VCM PBIAS{nb}{track} ota" for i in range(2, n_ota + 1)]
    vdd = corner["vdd_v"]
    on, off = f"{vdd:.6g}", "0"
    falling = u_to < u_from                        # the step's units on before, off after
    values = {"vcm_v": f"{cell['bench']['vcm_v']:.6g}", "iu_a": f"{iu_a:.6e}", "n_ota": n_ota,
              "track_source": "VTR TRACK 0 {vdd}" if held else "* no TRACK port", "track_port": track.strip(),
              "nbias_source": "XGEN VDD 0 VCM PBIAS NBIAS nbias_gen" if gen else "* no NBIAS line",
              "nbias_port": nb.strip(),
              "ref_w": netlist._fmt_m(mi["w_finger_m"] * int(mi["ref_fingers"])), "ref_l": netlist._fmt_m(mi["l_m"]),
              "ref_ng": int(mi["ref_fingers"]),
              "vbn_units": int(vbn_units),
              "vbn_w": netlist._fmt_m(optimize.DAC_UNIT["w_m"] * int(vbn_units)), "unit_l": netlist._fmt_m(optimize.DAC_UNIT["l_m"]),
              "on_w": netlist._fmt_m(optimize.DAC_UNIT["w_m"] * n_on), "n_on": n_on,
              "step_w": netlist._fmt_m(optimize.DAC_UNIT["w_m"] * n_step), "n_step": n_step,
              "sw_w": netlist._fmt_m(optimize.DAC_SWITCH["w_m"]), "sw_l": netlist._fmt_m(optimize.DAC_SWITCH["l_m"]),
              "sw_before_v": on if falling else off, "sw_after_v": off if falling else on,
              "t_step_s": f"{T_STEP_S:.6g}", "t_edge_s": f"{T_STEP_S + T_EDGE_S:.6g}", "t_end_s": f"{t_end_s:.6g}",
              "step_s": f"{step_s:.6g}", "tol_rel": f"{tol_rel:.6g}", "instances": "\n".join(inst)}
    return otasim.deck(BENCH, cell, netlist_path, corner, values)


def settle_derive(figs, t_end_s, t_step_s=T_STEP_S):
    """{t_settle_s, i_end_a, i_start_a, e_max_rel} of the printed figures; raises where the current never
    left the band after the step, a figure is not finite, the time is not positive, or the time passes
    SETTLED_FRACTION of the window after the step (not settled)."""
    f = {n: figs[n] for n in NAMES}
    for n, x in f.items():
        if not math.isfinite(x):
            raise LineError(f"{n} = {x!r}")
    if f["never_exceeded"] != 0:
        raise LineError(f"the probe's current never left the band after the step (e_max = {f['e_max_rel']:.3g}): "
                        "no step seen, no settle time")
    if not f["i_end_a"] > 0 or not f["i_start_a"] > 0:
        raise LineError(f"the probe's supply current is {f['i_start_a']!r} A before and {f['i_end_a']!r} A at the end")
    t = f["t_settle_s"]
    window = t_end_s - t_step_s
    if not t > 0:
        raise LineError(f"settle time {t!r} s is not positive")
    if t >= SETTLED_FRACTION * window:
        raise LineError(f"settle time {t * 1e6:.4g} us is at or beyond {SETTLED_FRACTION:g} of the "
                        f"{window * 1e6:.4g} us after the step: not settled (lengthen t_end_s)")
    return {"t_settle_s": t, "i_end_a": f["i_end_a"], "i_start_a": f["i_start_a"], "e_max_rel": f["e_max_rel"]}


def line_settle(cell, netlist_path, corner_name, k, code_from, code_to, step_rel, workdir, t_end_s=None,
                run=kit.run_deck, vbn_units=VBN_UNITS):
    """The line's settle time to a tenth of step_rel after the step code_from -> code_to at a corner, with
    8 + k OTAs on the line: {t_settle_s, tau_s = t_settle/ln(10 jump/step), i_end_a, i_start_a, e_max_rel,
    jump_rel, tol_rel, bias_factor, iu_a, runs: 1}. One ngspice run (run=, kit.run_deck's signature)."""
    cell = otasim.load_cell(cell)
    if int(k) != k or not 1 <= k <= 4:
        raise ValueError(f"k = {k!r}: the replica's copies are 1...4")
    if not (math.isfinite(step_rel) and step_rel > 0):
        raise ValueError(f"step_rel = {step_rel!r} is not a positive fraction")
    units = cell["bench"]["units_by_code"]
    c = kit.corner(corner_name)
    b = bias_factor(cell, corner_name)
    iu = b * float(cell["bench"]["iu_tt_a"])
    t_end = T_STEP_S + T_AFTER_S if t_end_s is None else float(t_end_s)
    tol = 0.1 * step_rel
    jump = jump_rel(units, code_from, code_to)
    text = line_deck(cell, netlist_path, c, k, code_from, code_to, iu, tol, t_end, vbn_units=vbn_units)
    figs = run(text, Path(workdir), NAMES)
    out = settle_derive(figs, t_end)
    n = math.log(10 * jump / step_rel)
    if not n > 0:
        raise LineError(f"the jump {jump:.4g} is within a tenth of the step {step_rel:.4g}: no settling to count")
    out.update(tau_s=out["t_settle_s"] / n, jump_rel=jump, tol_rel=tol, step_rel=float(step_rel), bias_factor=b,
               iu_a=iu, vbn_units=int(vbn_units), t_end_s=t_end, code_from=int(code_from), code_to=int(code_to), k=int(k),
               corner=corner_name, runs=1)
    return out


# ---- against the model -------------------------------------------------------------------------------

def model_line(cell, corner_name, k, code):
    """optimize.tail_line at a code's current (the op as optimize.full_figures builds op0: the cell's
    ota.operating_point, MD0 from optimize.dac_unit_op at the reference line's voltage)."""
    from jelly_gm import ota
    iu = bias_factor(cell, corner_name) * float(cell["bench"]["iu_tt_a"])
    op = ota.operating_point(cell, corner_name, code)
    op["MD0"] = optimize.dac_unit_op(corner_name, iu, ota.bias_nodes(cell, corner_name, code)["vpref_v"])
    sense = cell["gate"] in ("sense", "sense_held")
    feed = ((cell.get("sense") or {}).get("feed") or {}).get("series", 1)
    return optimize.tail_line(op, k, sense, cell["bench"]["units_by_code"][-1], feed_series=feed)


def compare(cell, netlist_path, corner_name, k, workdir, vbn_units=VBN_UNITS, run=kit.run_deck):
    """The SAR's largest jump by ngspice (line_settle) against the model: tail_line's tau at code 0 (the
    sizing's figure) and at the jump's landing code, each with settle_time_s."""
    cell = otasim.load_cell(cell)
    u = cell["bench"]["units_by_code"]
    (a, b), jump = largest_jump_codes(u)
    step = optimize.sar_largest_jump(u)[1]
    sim = line_settle(cell, netlist_path, corner_name, k, a, b, step, workdir, run=run, vbn_units=vbn_units)
    out = {"sim": sim}
    for code in (0, b):
        m = model_line(cell, corner_name, k, code)
        out[f"model_code{code}"] = dict(m, settle_s=optimize.settle_time_s(m["tau_s"], jump, step))
    return out


def main(argv=None):
    """python3 -m jelly_gm.linesim CELL.json NETLIST.spice --corner C --k K --workdir D [--vbn-units N]:
    the line's settling after the SAR's largest jump by ngspice against the model, as `name = value`."""
    import argparse
    import json
    import sys
    import time
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.linesim")
    a.add_argument("cell")
    a.add_argument("netlist")
    a.add_argument("--corner", default="tt")
    a.add_argument("--k", type=int, default=3)
    a.add_argument("--vbn-units", dest="vbn_units", type=int, default=VBN_UNITS)
    a.add_argument("--workdir", required=True)
    args = a.parse_args(argv)
    t0 = time.time()
    try:
        r = compare(json.loads(Path(args.cell).read_text()), args.netlist, args.corner, args.k, args.workdir,
                    vbn_units=args.vbn_units)
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"linesim: {err}", file=sys.stderr)
        return 1
    s = r["sim"]
    for n in ("corner", "k", "vbn_units", "code_from", "code_to", "jump_rel", "step_rel", "tol_rel", "i_start_a",
              "i_end_a", "t_settle_s", "tau_s", "t_end_s"):
        print(f"sim_{n} = {s[n]:.6g}" if not isinstance(s[n], str) else f"sim_{n} = {s[n]}")
    for key in (k for k in r if k.startswith("model_")):
        for n in ("c_line_f", "gm_mr_s", "i_ref_a", "tau_s", "settle_s"):
            print(f"{key}_{n} = {r[key][n]:.6g}")
    print(f"wall_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
