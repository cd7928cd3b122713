"""Power-up of a written OTA with the held gate (gate sense_held): does the cell land at its designed operating
point from 0 V supplies, and how long must TRACK stay high before the first hold (design review DR-37, DR-40;
jelly-gm: architecture §2.3, last paragraph, and §2.7; docs/ota.md §12).

What it models: the cell (parameter file schema v2, jelly_gm/cell.py; netlist jelly_gm/netlist.py) with its
NBIAS generator, on two decks of benches/schematic/ filled by otasim.deck() and otasim.bench_values():
  ota_powerup.sp     one transient with uic: every node starts at 0 V, the hold cap's node G3H included; the
                     supplies VDD, VDDB (the reference's) and VDDG (the generator's), VCM and TRACK ramp from
                     0 V to their end values over T_RAMP_S; the bench's reference current (an ideal element
                     of the bench) rises over the same ramp, or after a delay (ref_delay_s: a reference that
                     comes up after the supply), with a mirror output's compliance near V(PBIAS) = 0; the
                     nodes read T_SETTLE_S after the later end;
  ota_powerup_op.sp  the same elements in the same order, every source at its end value: the DC op; with
                     a .nodeset near the second state of DR-37 (M3 off, X near the supply, NBIAS at 0 V), the
                     probe of whether ngspice finds another operating point there.
The outputs are held at VCM (the CMFB loop open, as on the project's op bench) or shorted with their common
mode left to the CMFB (OUTPUTS); the bench's reference diode and the generator are out of the mismatch draw
(mm_ok=0).

Figures (SI units): each node's end value minus the DC op's, error_v[node] for NODES; landed where every
|error| <= LAND_V (1 mV, DR-37); t_track_s, the time after the supply's (and the reference's) end until
V(G3H) stays within the equivalent of GM_REL (0.2 %) of Gm of its end value, that equivalent being GM_REL / s
with s = (N - 1)/(N n U_T), the slope of ln Gm per volt of M3's gate (architecture §2.3; docs/models.md §4.9;
N and M3's gm/ID from the tables, ota.operating_point); t_track_1mv_s the same to 1 mV.
A run's end must have settled (every node within DRIFT_OF_TOL of the Gm tolerance of its end value over
the last T_WIN_S), both decks must have drawn the same devices (the delvto of the tail, feed and sink
printed by both), and the DC op must be ngspice's own (mcspread.op_trusted: not the transient op after
gmin and source stepping failed); otherwise the run fails. A failed run, a figure left unprinted or
garbled, never reads as landed.
"""
import argparse
import json
import math
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from jelly_gm import kit, mcspread, ota, otasim

TEMPLATE = "ota_powerup.sp"
OP_TEMPLATE = "ota_powerup_op.sp"
T_RAMP_S = 10e-6            # supplies, VCM, TRACK and the reference: 0 -> end value over 10 us
T_SETTLE_S = 60e-6          # the run goes on 60 us after the ramp (DR-40's estimate: >= 7.4 us)
T_WIN_S = 10e-6             # the drift window at the end
N_STEPS = 6000              # the transient's step is t_end / N_STEPS
V_COMP_V = 0.1              # the bench reference's compliance: I x tanh(V(PBIAS)/0.1 V)
LAND_V = 1e-3               # DR-37: each node within 1 mV of the DC op's
GM_REL = 2e-3               # DR-40: the TRACK time to 0.2 % of Gm
DRIFT_OF_TOL = 0.1          # settled: every node within a tenth of the Gm tolerance over the last window
NODES = ("g3", "g3h", "x", "ncm", "nbias")
OTHER_NODES = ("s1", "pbias", "outp")
# the outputs: held at VCM by 0 V sources (the CMFB loop open, as the op bench), or shorted by a 0 V source
# with their common mode left to the CMFB (the review's second bench, DR-35)
OUTPUTS = {"held": ("VOP OUTP VCM 0\nVON OUTN VCM 0", "held at VCM by 0 V sources (CMFB loop open)"),
           "free": ("VOS OUTP OUTN 0", "shorted by a 0 V source, their common mode left to the CMFB (loop closed)")}
CURRENTS = ("i_tail_a", "i_feed_a", "i_sink_a", "idd_a", "idd_gen_a")
DRAWN = ("tail", "feed", "sink")
SEEDS = mcspread.SEEDS      # 1...160
WAVE_FILE = "wave.txt"      # with --wave: the transient's waveforms, in its run folder (never committed)
WAVE_VECTORS = ("v(vdd)", "v(xdut.g3h)", "v(xdut.x)", "v(xdut.s1)", "v(nbias)")


def _node_names():
    return [f"v_{n}_v" for n in NODES + OTHER_NODES]


def op_names():
    """The names both decks print: node values, currents, the draw of three devices."""
    return _node_names() + list(CURRENTS) + [f"dvt_{d}_v" for d in DRAWN]


def tran_names():
    return op_names() + [f"drift_{n}_v" for n in NODES] + ["x_above_s1_max_v", "x_below_vdd_min_v", "g3h_ramp_end_v",
                                                          "ea_max_v", "t_track_s", "t_track_1mv_s"]


def probe_devices(cell):
    """{tail, feed, sink: device} of the cell: MT1, the feed's unit draining into X, the sink's unit
    draining from G3 (the units that set the sense's current); a cell without them fails."""
    devs = otasim._mos(cell)
    pick = {"tail": [d for d in devs if d["name"] == "MT1"],
            "feed": [d for d in devs if d["role"] == "feed" and d["nodes"][0] == "X"],
            "sink": [d for d in devs if d["role"] == "sink" and d["nodes"][0] == "G3"]}
    for k, v in pick.items():
        if len(v) != 1:
            raise kit.KitError(f"the cell has {len(v)} {k} devices of the kind the power-up reads, not one")
    return {k: v[0] for k, v in pick.items()}


def _current_lines(cell, tran):
    """Control lines that set i_tail_a, i_feed_a, i_sink_a (drain currents, at the end of a transient) and
    print them."""
    out = []
    for k, d in probe_devices(cell).items():
        path = otasim._dev_path(d) + "[ids]"
        out += [f"let w_{k} = {path}", f"let i_{k}_a = w_{k}[length(w_{k}) - 1]"] if tran else [f"let i_{k}_a = {path}"]
    return "\n".join(out + ["print i_tail_a i_feed_a i_sink_a"])


def _draw_lines(cell):
    """Control lines printing the threshold shift each of the three devices drew (0 without mismatch)."""
    out = [f"let dvt_{k}_v = {otasim._dev_path(d)}[delvto]" for k, d in probe_devices(cell).items()]
    return "\n".join(out + ["print " + " ".join(f"dvt_{k}_v" for k in DRAWN)])


def _ramped(text, old, t_ramp_field="{tr}"):
    """text with its one line `old` (a source at {vdd}) made a ramp 0 -> vdd over the bench's tr; a text
    without that line, or with two, fails."""
    lines = text.split("\n")
    hits = [i for i, l in enumerate(lines) if l.strip() == old]
    if len(hits) != 1:
        raise kit.KitError(f"the bench holds {len(hits)} lines '{old}', not one: no ramp")
    name, plus, minus, _ = old.split()
    lines[hits[0]] = f"{name} {plus} {minus} pwl(0 0 {t_ramp_field} {{vdd}})"
    return "\n".join(lines)


def _values(cell, iref_a, seed, tran, outputs="held"):
    """The fields both decks share, TRACK and the generator's supply ramped for the transient."""
    if outputs not in OUTPUTS:
        raise ValueError(f"outputs {outputs!r} is none of {', '.join(OUTPUTS)}")
    v = otasim.bench_values(cell, iref_a)
    v["output_sources"], v["outputs_note"] = OUTPUTS[outputs]
    if cell["gate"] != "sense_held" or "nbias_gen" not in cell:
        raise kit.KitError(f"the power-up bench needs gate sense_held with its NBIAS generator, not {cell['gate']}")
    if tran:
        v["track_source"] = _ramped(v["track_source"], "VTR TRACK 0 {vdd}")
        v["nbias_source"] = _ramped(v["nbias_source"], "VDDG VDDG 0 {vdd}")
    v.update(v_comp_v=f"{V_COMP_V:.6g}", current_lets=_current_lines(cell, tran), draw_prints=_draw_lines(cell),
             seed_line="* no mismatch draw" if seed is None else f".options seed={mcspread._check_seed(seed)}")
    return v


def gm_tolerance_v(cell, corner_name, code):
    """GM_REL / s in V, s = (N - 1)/(N n U_T) = (1 - 1/N) x M3's gm/ID, from the tables' operating point of
    the cell at the corner and code (as ota.gm_spread's M3 term); never above LAND_V."""
    op = ota.operating_point(cell, corner_name, code)
    n_deg = ota.degeneration_factor(ota.degeneration_ratio_of_op(op))
    s = (1.0 - 1.0 / n_deg) * float(op["M3"]["gm_id_per_v"])
    if not (math.isfinite(s) and s > 0):
        raise kit.KitError(f"the slope of ln Gm on M3's gate is {s!r} per V")
    return min(GM_REL / s, LAND_V)


def reference_pwl(t_ramp_s, ref_delay_s):
    """The bench reference's control V(REFR): 0 -> 1 V over the supply's ramp, delayed by ref_delay_s."""
    if ref_delay_s == 0:
        return f"pwl(0 0 {t_ramp_s:.6g} 1)"
    return f"pwl(0 0 {ref_delay_s:.6g} 0 {ref_delay_s + t_ramp_s:.6g} 1)"


def deck(cell, netlist_path, corner_name, iref_a, tol_gm_v, t_ramp_s=T_RAMP_S, seed=None, ref_delay_s=0.0,
         outputs="held", wave=False):
    """The power-up transient's text (benches/schematic/ota_powerup.sp); with a seed, the corner's MOS
    section's _mismatch one and `.options seed=N`; the reference's rise delayed by ref_delay_s (0: with the
    supply). The TRACK time counts from the later end, t_ramp_s + ref_delay_s. With wave, the run also
    writes WAVE_FILE (time and WAVE_VECTORS, for plot_waves)."""
    cell = otasim.load_cell(cell)
    if not (t_ramp_s > 0 and ref_delay_s >= 0 and 0 < tol_gm_v <= LAND_V):
        raise ValueError(f"t_ramp {t_ramp_s!r} s must be positive, the reference's delay {ref_delay_s!r} s not "
                         f"negative and the tolerance {tol_gm_v!r} V in (0, 1 mV]")
    c = kit.corner(corner_name)
    t_bias = t_ramp_s + ref_delay_s
    t_end = t_bias + T_SETTLE_S
    v = dict(_values(cell, iref_a, seed, True, outputs), t_ramp_s=f"{t_ramp_s:.6g}", t_end_s=f"{t_end:.6g}",
             t_bias_s=f"{t_bias:.6g}", t_ref0_s=f"{ref_delay_s:.6g}", ref_pwl=reference_pwl(t_ramp_s, ref_delay_s),
             t_win_s=f"{T_WIN_S:.6g}", step_s=f"{t_end / N_STEPS:.6g}", tol_gm_v=f"{tol_gm_v:.6g}",
             tol_1mv_v=f"{LAND_V:.6g}", wave_line=f"wrdata {WAVE_FILE} {' '.join(WAVE_VECTORS)}" if wave
             else "* no waveform written", current_saves=" ".join(otasim._dev_path(d) + "[ids]"
                                                             for d in probe_devices(cell).values()))
    text = otasim.deck(TEMPLATE, cell, netlist_path, c, v)
    return text if seed is None else mcspread.swap_to_mismatch(text, c["process"])


def second_state_nodeset(vdd_v):
    """{node: V} near the second state of DR-37 (M3 off, X near the supply) and with the sinks' line at 0 V:
    X 30 mV below the supply, M3's gate (G3 and G3H) 0.5 V below it, NBIAS 0 V."""
    return {"xdut.x": vdd_v - 0.03, "xdut.g3": vdd_v - 0.5, "xdut.g3h": vdd_v - 0.5, "nbias": 0.0}


def op_deck(cell, netlist_path, corner_name, iref_a, seed=None, nodeset=None, outputs="held"):
    """The DC op's text (benches/schematic/ota_powerup_op.sp), the mismatch swap as deck()'s; nodeset
    {node: V} starts the solver there (the probe of a second state)."""
    cell = otasim.load_cell(cell)
    c = kit.corner(corner_name)
    v = _values(cell, iref_a, seed, False, outputs)
    v["nodeset_line"] = (".nodeset " + " ".join(f"v({n})={x:.6g}" for n, x in nodeset.items()) if nodeset
                         else "* no nodeset")
    text = otasim.deck(OP_TEMPLATE, cell, netlist_path, c, v)
    return text if seed is None else mcspread.swap_to_mismatch(text, c["process"])


# ---- the figures -------------------------------------------------------------------------------------------

def _checked(figs, names, what):
    """{name: value} of names, each a finite number; a missing or garbled one fails."""
    out = {}
    for n in names:
        x = figs.get(n)
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise kit.KitError(f"{what}: {n} is {x!r}, not a number")
        out[n] = float(x)
    return out


def worst_node(error_v):
    """(node, error) of the largest |error|; ties go to the node first in NODES."""
    if not error_v:
        raise kit.KitError("no node errors")
    node = max(error_v, key=lambda k: (abs(error_v[k]), -NODES.index(k) if k in NODES else 0))
    return node, error_v[node]


def _same_draw(tran, op):
    """Both decks drew the same devices: equal printed threshold shifts of the tail, feed and sink."""
    diff = [d for d in DRAWN if tran[f"dvt_{d}_v"] != op[f"dvt_{d}_v"]]
    if diff:
        raise kit.KitError(f"the transient and the DC op drew different {', '.join(diff)} devices: not comparable")


def _settled(tran, tol_gm_v):
    """Every node within DRIFT_OF_TOL x tol_gm_v of its end value over the last window, else it fails."""
    lim = DRIFT_OF_TOL * tol_gm_v
    moving = {n: tran[f"drift_{n}_v"] for n in NODES if not tran[f"drift_{n}_v"] <= lim}
    if moving:
        raise kit.KitError(f"not settled at the end: drift {moving} V over the last {T_WIN_S:g} s (limit {lim:.3g} V)")


def _current_errors(tran, op):
    """Each current's end value over the DC op's, less 1."""
    out = {}
    for n in CURRENTS:
        if op[n] == 0:
            raise kit.KitError(f"the DC op's {n} is 0: no relative error")
        out[n] = tran[n] / op[n] - 1.0
    return out


def derive(tran_figs, op_figs, tol_gm_v):
    """The power-up's figures from the transient's and the DC op's printed figures: error_v {node: end - op},
    worst_node, worst_error_v, landed (every |error| <= LAND_V), t_track_s, t_track_1mv_s, current_error_rel,
    x_above_s1_max_v, x_below_vdd_min_v, g3h_ramp_end_v. A missing or garbled figure, different draws, an end
    not settled or a negative TRACK time fail (kit.KitError)."""
    if not (isinstance(tol_gm_v, (int, float)) and 0 < tol_gm_v <= LAND_V):
        raise ValueError(f"the Gm tolerance {tol_gm_v!r} V is not in (0, {LAND_V:g}] V")
    tran = _checked(tran_figs, tran_names(), "the transient")
    op = _checked(op_figs, op_names(), "the DC op")
    _same_draw(tran, op)
    _settled(tran, tol_gm_v)
    for k in ("t_track_s", "t_track_1mv_s"):
        if tran[k] < 0:
            raise kit.KitError(f"{k} = {tran[k]!r} s: before the supply's end")
    err = {n: tran[f"v_{n}_v"] - op[f"v_{n}_v"] for n in NODES}
    node, worst = worst_node(err)
    return {"error_v": err, "worst_node": node, "worst_error_v": worst,
            "landed": all(abs(e) <= LAND_V for e in err.values()),
            "t_track_s": tran["t_track_s"], "t_track_1mv_s": tran["t_track_1mv_s"],
            "current_error_rel": _current_errors(tran, op), "x_above_s1_max_v": tran["x_above_s1_max_v"],
            "x_below_vdd_min_v": tran["x_below_vdd_min_v"],
            "g3h_ramp_end_v": tran["g3h_ramp_end_v"], "end_v": {n: tran[f"v_{n}_v"] for n in NODES + OTHER_NODES},
            "op_v": {n: op[f"v_{n}_v"] for n in NODES + OTHER_NODES}, "dvt_v": {d: op[f"dvt_{d}_v"] for d in DRAWN}}


# ---- runs ---------------------------------------------------------------------------------------------------

def probe_derive(probe_figs, op_figs):
    """The DC op started near the second state against the plain one: probe_error_v {node: probe - op},
    second_state (True where a node lies more than LAND_V away: ngspice found another operating point),
    probe_v {node: V}. A missing or garbled figure fails."""
    pr = _checked(probe_figs, op_names(), "the probe's DC op")
    op = _checked(op_figs, op_names(), "the DC op")
    err = {n: pr[f"v_{n}_v"] - op[f"v_{n}_v"] for n in NODES}
    return {"probe_error_v": err, "second_state": any(abs(e) > LAND_V for e in err.values()),
            "probe_v": {n: pr[f"v_{n}_v"] for n in NODES + OTHER_NODES}}


def run(cell, netlist_path, corner_name, code, bias_factor, workdir, t_ramp_s=T_RAMP_S, seed=None, tol_gm_v=None,
        run_tran=kit.run_deck, run_op=mcspread.run_deck_checked, ref_delay_s=0.0, probe=False, outputs="held",
        wave=False):
    """The power-up at one corner and code (I_ref = otasim.i_ref_a(cell, code, bias_factor)), with a seed
    under mismatch: the transient in workdir/tran, the DC op in workdir/op (run_op reads its log: an
    operating point found only by the transient op fails); with probe, a third run in workdir/probe, the DC op
    started near the second state (second_state_nodeset, probe_derive). The derive()'s dict with the run's
    conditions."""
    cell = otasim.load_cell(cell)
    iref = otasim.i_ref_a(cell, code, bias_factor)
    tol = gm_tolerance_v(cell, corner_name, code) if tol_gm_v is None else tol_gm_v
    w = Path(workdir)
    tran = run_tran(deck(cell, netlist_path, corner_name, iref, tol, t_ramp_s, seed, ref_delay_s, outputs, wave),
                    w / "tran", tran_names())
    op = run_op(op_deck(cell, netlist_path, corner_name, iref, seed, outputs=outputs), w / "op", op_names())
    out = derive(tran, op, tol)
    if probe:
        ns = second_state_nodeset(kit.corner(corner_name)["vdd_v"])
        pr = run_op(op_deck(cell, netlist_path, corner_name, iref, seed, ns, outputs), w / "probe", op_names())
        out.update(probe_derive(pr, op))
    out.update(corner=corner_name, code=int(code), bias_factor=float(bias_factor), i_ref_a=iref, seed=seed,
               t_ramp_s=t_ramp_s, ref_delay_s=ref_delay_s, outputs=outputs, tol_gm_v=tol, op_trusted=True,
               workdir=str(w))
    return out


def _seed_run(args):
    """One seed's run in its own folder; a failure is returned as {seed, failed, landed False}, never skipped."""
    cell, netlist_path, corner_name, code, b, w, t_ramp_s, seed, tol, run_tran, run_op, ref_delay_s, probe, outs = args
    try:
        return run(cell, netlist_path, corner_name, code, b, w, t_ramp_s, seed, tol, run_tran, run_op, ref_delay_s,
                   probe, outs)
    except (kit.KitError, ValueError, OSError) as err:
        return {"seed": seed, "failed": str(err), "landed": False}


def run_seeds(cell, netlist_path, corner_name, code, bias_factor, seeds, workdir, jobs=1, t_ramp_s=T_RAMP_S,
              run_tran=kit.run_deck, run_op=mcspread.run_deck_checked, ref_delay_s=0.0, probe=False,
              outputs="held"):
    """The power-up under mismatch, one run pair a seed in workdir/seed_NNNN, in seed order; jobs > 1 runs a
    process pool (each ngspice run one thread, kit.run_env). A repeated seed or no seed fails."""
    cell = otasim.load_cell(cell)
    seeds = [mcspread._check_seed(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError("no seeds, or a seed repeated")
    if isinstance(jobs, bool) or int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs = {jobs!r} is not a positive integer")
    tol = gm_tolerance_v(cell, corner_name, code)
    tasks = [(cell, netlist_path, corner_name, code, bias_factor, Path(workdir) / f"seed_{s:04d}", t_ramp_s, s, tol,
              run_tran, run_op, ref_delay_s, probe, outputs) for s in seeds]
    if jobs == 1:
        return [_seed_run(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=int(jobs)) as pool:
        return list(pool.map(_seed_run, tasks))


def seeds_summary(results):
    """Over the seeds: n, landed and failed counts (failed: the seeds and why), each node's worst error (the
    largest |error|, with its seed), mean and sample sigma; the TRACK time's largest and median; landed_all."""
    ok = [r for r in results if "failed" not in r]
    out = {"n": len(results), "n_landed": sum(1 for r in ok if r["landed"]),
           "failed": {r["seed"]: r["failed"] for r in results if "failed" in r},
           "not_landed": [r["seed"] for r in ok if not r["landed"]]}
    out["landed_all"] = bool(results) and out["n_landed"] == len(results)
    out["node"] = {}
    for n in NODES if ok else ():
        e = [r["error_v"][n] for r in ok]
        i = max(range(len(e)), key=lambda j: abs(e[j]))
        out["node"][n] = {"worst_v": e[i], "worst_seed": ok[i]["seed"], "mean_v": statistics.fmean(e),
                          "sigma_v": statistics.stdev(e) if len(e) > 1 else 0.0}
    if ok:
        t = [r["t_track_s"] for r in ok]
        out.update(t_track_max_s=max(t), t_track_median_s=statistics.median(t), t_track_min_s=min(t),
                   t_track_sigma_s=statistics.stdev(t) if len(t) > 1 else 0.0,
                   t_track_max_seed=ok[t.index(max(t))]["seed"],
                   x_above_s1_max_v=max(r["x_above_s1_max_v"] for r in ok),
                   x_below_vdd_min_v=min(r["x_below_vdd_min_v"] for r in ok))
        probed = [r for r in ok if "second_state" in r]
        if probed:
            out.update(n_probed=len(probed), second_state_seeds=[r["seed"] for r in probed if r["second_state"]])
    return out


# ---- the plot ----------------------------------------------------------------------------------------------------

def read_wave(path):
    """{time_s, vdd_v, g3h_v, x_v, s1_v, nbias_v} of a WAVE_FILE (wrdata's pairs of columns); a file with no
    rows or another number of columns fails."""
    import numpy as np
    text = Path(path).read_text()
    if not text.strip():
        raise kit.KitError(f"{path}: no waveform rows")
    d = np.loadtxt(text.splitlines(), ndmin=2)
    if d.shape[0] < 2 or d.shape[1] != 2 * len(WAVE_VECTORS):
        raise kit.KitError(f"{path}: {d.shape} is not {2 * len(WAVE_VECTORS)} columns of waveforms")
    out = {"time_s": d[:, 0]}
    for j, k in enumerate(("vdd_v", "g3h_v", "x_v", "s1_v", "nbias_v")):
        out[k] = d[:, 2 * j + 1]
    return out


def plot_waves(records, png):
    """V(G3H) against the time after the supply's end (top) and |V(G3H) - its end value| with each run's
    Gm tolerance (bottom), one line a run record (run()'s dict, its workdir holding tran/WAVE_FILE)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for r in records:
        w = read_wave(Path(r["workdir"]) / "tran" / WAVE_FILE)
        t_us = (w["time_s"] - r["t_ramp_s"] - r["ref_delay_s"]) * 1e6
        line, = a.plot(t_us, w["g3h_v"], label=f"{r['corner']}, code {r['code']}")
        b.semilogy(t_us, abs(w["g3h_v"] - r["end_v"]["g3h"]) + 1e-9, color=line.get_color())
        b.axhline(r["tol_gm_v"], color=line.get_color(), ls="--", lw=0.8)
    a.set_ylabel("V(G3H) / V")
    a.legend()
    b.set_ylabel("|V(G3H) - end value| / V")
    b.set_xlabel("time after the supply's end / us (dashed: 0.2 % of Gm)")
    b.set_ylim(1e-6, 3)
    b.set_xlim(right=40)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return Path(png)


# ---- the command ----------------------------------------------------------------------------------------------

def _p(name, value, out):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)


def print_run(r, out=sys.stdout, prefix=""):
    """One run's figures as `name = value` (SI units; landed 1 or 0)."""
    for n, e in r["error_v"].items():
        _p(f"{prefix}error_{n}_v", e, out)
    for k in ("worst_error_v", "t_track_s", "t_track_1mv_s", "x_above_s1_max_v", "x_below_vdd_min_v", "g3h_ramp_end_v",
              "tol_gm_v"):
        _p(prefix + k, r[k], out)
    _p(prefix + "worst_node", r["worst_node"], out)
    for n, e in r["current_error_rel"].items():
        _p(f"{prefix}error_rel_{n}", e, out)
    for n in r["end_v"]:
        _p(f"{prefix}end_{n}_v", r["end_v"][n], out)
        _p(f"{prefix}op_{n}_v", r["op_v"][n], out)
    if "second_state" in r:
        for n, e in r["probe_error_v"].items():
            _p(f"{prefix}probe_error_{n}_v", e, out)
        _p(prefix + "second_state", int(r["second_state"]), out)
    _p(prefix + "op_trusted", int(r["op_trusted"]), out)
    _p(prefix + "landed", int(r["landed"]), out)


def print_seeds(results, s, out=sys.stdout):
    """Each seed's worst error, TRACK time and landing, then the summary."""
    for r in results:
        if "failed" in r:
            _p(f"seed_{r['seed']}_failed", r["failed"].replace("\n", " "), out)
            continue
        _p(f"seed_{r['seed']}_worst_error_v", r["worst_error_v"], out)
        _p(f"seed_{r['seed']}_t_track_s", r["t_track_s"], out)
        _p(f"seed_{r['seed']}_landed", int(r["landed"]), out)
        if "second_state" in r:
            _p(f"seed_{r['seed']}_second_state", int(r["second_state"]), out)
    for k in ("n", "n_landed"):
        _p(k, s[k], out)
    _p("n_failed", len(s["failed"]), out)
    _p("op_trusted_all", int(not any("not trusted" in m for m in s["failed"].values()) and not s["failed"]), out)
    for n, d in s["node"].items():
        for k, v in d.items():
            _p(f"{n}_{k}", v, out)
    for k in ("t_track_max_s", "t_track_median_s", "t_track_min_s", "t_track_sigma_s", "t_track_max_seed",
              "x_above_s1_max_v", "x_below_vdd_min_v", "n_probed"):
        if k in s:
            _p(k, s[k], out)
    if "second_state_seeds" in s:
        _p("n_second_state", len(s["second_state_seeds"]), out)
        _p("second_state_seeds", " ".join(str(x) for x in s["second_state_seeds"]) or "none", out)
    _p("landed_all", int(s["landed_all"]), out)


def plot_main(argv):
    """python3 -m jelly_gm.powerup plot OUT.png RUN.json...: plot_waves of run records written with --wave."""
    if len(argv) < 2:
        print("usage: python3 -m jelly_gm.powerup plot OUT.png RUN.json...", file=sys.stderr)
        return 2
    try:
        plot_waves([json.loads(Path(p).read_text()) for p in argv[1:]], argv[0])
    except (kit.KitError, OSError, KeyError, ValueError) as err:
        print(f"powerup plot: {err}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    """python3 -m jelly_gm.powerup CELL NETLIST --corner C --code N --bias-factor B --workdir D [--seeds N]
    [--jobs J] [--ramp T] [--ref-delay T] [--probe] [--outputs held|free] [--json OUT]: the power-up at one
    corner and code, or over seeds 1...N under mismatch; `name = value` lines. Exit 0 where every run landed,
    2 where one did not, 1 where a run could not be made."""
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["plot"]:
        return plot_main(argv[1:])
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.powerup")
    a.add_argument("cell")
    a.add_argument("netlist")
    a.add_argument("--corner", required=True)
    a.add_argument("--code", type=int, required=True)
    a.add_argument("--bias-factor", dest="bias_factor", type=float, required=True)
    a.add_argument("--workdir", required=True)
    a.add_argument("--seeds", type=int, default=None, help="seeds 1...N under the kit's mismatch")
    a.add_argument("--jobs", type=int, default=1)
    a.add_argument("--ramp", type=float, default=T_RAMP_S, help="the supplies' ramp time, s")
    a.add_argument("--ref-delay", dest="ref_delay", type=float, default=0.0,
                   help="the bench reference's rise delayed after the supply's start, s")
    a.add_argument("--probe", action="store_true",
                   help="also the DC op started near the second state (M3 off, X near the supply, NBIAS at 0 V)")
    a.add_argument("--outputs", choices=sorted(OUTPUTS), default="held",
                   help="held at VCM (CMFB loop open) or shorted with their common mode free (loop closed)")
    a.add_argument("--wave", action="store_true", help=f"write the transient's waveforms ({WAVE_FILE}) for plot")
    a.add_argument("--json", default=None)
    args = a.parse_args(argv)
    started = datetime.now(timezone.utc)
    t0 = time.monotonic()
    try:
        if args.seeds is None:
            res = run(args.cell, args.netlist, args.corner, args.code, args.bias_factor, args.workdir, args.ramp,
                      ref_delay_s=args.ref_delay, probe=args.probe, outputs=args.outputs, wave=args.wave)
            landed, record = res["landed"], res
        else:
            results = run_seeds(args.cell, args.netlist, args.corner, args.code, args.bias_factor,
                                mcspread.seeds_of(args.seeds), args.workdir, args.jobs, args.ramp,
                                ref_delay_s=args.ref_delay, probe=args.probe, outputs=args.outputs)
            summ = seeds_summary(results)
            landed, record = summ["landed_all"], {"summary": summ, "seeds": results}
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"powerup: {err}", file=sys.stderr)
        return 1
    for k, v in (("corner", args.corner), ("code", args.code), ("bias_factor", args.bias_factor),
                 ("t_ramp_s", args.ramp), ("ref_delay_s", args.ref_delay), ("outputs", args.outputs),
                 ("started_utc", started.strftime("%Y-%m-%d %H:%M:%S")),
                 ("wall_s", round(time.monotonic() - t0, 1)), ("jobs", args.jobs)):
        _p(k, v, sys.stdout)
    if args.seeds is None:
        print_run(record)
    else:
        print_seeds(record["seeds"], record["summary"])
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(record, indent=1, sort_keys=True, default=str) + "\n")
    return 0 if landed else 2


if __name__ == "__main__":
    sys.exit(main())
