"""The sizing's ngspice judge: every candidate the optimiser writes is simulated on its schematic netlist, and
its feasibility is by the simulated figures (jelly-gm: architecture §3 "Simulation in the loop", step 3b of §8;
design review DR-25, DR-26, DR-29, DR-30, DR-31, DR-34; docs/sizing.md §2.12).

For one candidate (optimize.full_figures' result `full`: its written cell full["params"], schema 2, with the
design's DAC table and each corner's bias factor on its bench) simulate() writes the cell's netlist with the
S1/S2 wiring annotated from the first OTA's extracted cell (jelly_gm.wiring, DR-34) and runs, at each corner of
the specification (one ngspice thread a run, one folder a run, counts not seconds):

  stage 1   Gm at 1 kHz and its phase at fc at codes 0, 16 and 31 (benches/schematic/ota_ac2.sp, one AC run a
            code); the replica's Gm at its steady v_ref (optimize.V_REF_V) at code 16 against the small-signal
            Gm there (otasim.replica, DR-30; for the gate sense_held otasim.replica_held: M3's gate tracks at
            v_id = 0, is held, then v_id steps to v_ref, so the switch's pedestal is in the figure);
  landing   the corner's code from the simulated Gm (DR-29): ln Gm quadratic in ln units through the simulated
            codes, each further simulated code added as a piecewise-linear correction in ln units (gm_curve);
            the target omega_c C_1(corner) (1 + e_tt)/(1 + e) as the optimiser's (replica_factor, the replica's
            simulated e); calibration.land with the comparator's fixed threshold; a landed code not yet simulated
            is simulated (ota_ac2) and the landing redone, at most MAX_LANDING_RUNS times;
  stage 2   at the landed code: the operating point (every device's region, the cell's supply current;
            otasim.op), the node-CM slope (otasim.node_cm, two AC runs), THD at the ladder's node swing
            full["v_pk_v"] (otasim.thd);
  spread    sigma/mean of Gm at tt at the landed code from the device-by-device contributions (jelly_gm.match,
            DR-36: one ngspice process), in the model's place in the mismatch row; the reduced model's sigma is
            corrected to it at the anchor (optimize.reduced_raw's ratio);
  line      the shared tail line's settling at the model's slowest corner after the SAR's largest jump
            (jelly_gm.linesim, DR-31; optimize.sar_largest_jump_codes), with 8 + k OTAs on the line; the sizing
            runs it on its chosen design only (optimize.final_line: 45...70 s a run), the passes keep the
            model's line (line_sim False).

merge() puts the simulated figures in the place of the model's (the per-corner code, residual, Gm(code), trim
range, supply current (8 + k) I_cell + I_ref + overheads, THD, phase at codes 0, landed and 31, the replica's
error, the line's tau, and the mismatch row recomputed at tt's simulated landing with the simulated node-CM
slope and the contributions' sigma); noise, offset, headroom and the DAC's DNL stay the model's (no ngspice
figure here).
constraints() is then optimize.constraints on the merged figures plus, at each corner, every judged device
saturated. A run that fails, a figure missing or garbled, a landing that can't be made: the candidate fails
(constraint "ngspice_judge" at FAILED_G) and is never a pass. compare() sets each figure of the model beside the
simulated one with modelcheck's tolerances (the record's side-by-side table)."""
import copy
import hashlib
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jelly_gm import calibration, kit, modelcheck, netlist, otasim

SIM_CODES = (0, 16, 31)
MAX_LANDING_RUNS = 2          # further codes simulated for the landing, at most
FAILED_G = 100.0              # a failed judge: the constraint's g (every candidate with one is refused)
F_GM_HZ = otasim.F_GM_HZ
AC2_NAMES = ["f_lo_hz", "f_hi_hz", "gm_re_s", "gm_im_s", "gfc_re_s", "gfc_im_s"]
FREQ_REL = 1e-6               # the printed frequencies must be the asked ones within this


class JudgeError(kit.KitError):
    """A candidate the judge can't judge: a failed run, a missing or garbled figure, no landing."""


# ---- one run: Gm and its phase at fc ------------------------------------------------------------------

def ac2_derive(figs, f_lo_hz, f_hi_hz):
    """{gm_s: Re Gm at f_lo, phase_fc_deg: the phase of Gm at f_hi, gm_fc_mag_s} from the printed parts; a
    frequency that is not the asked one, a non-finite part or a Gm that is not positive fails."""
    for name in AC2_NAMES:
        x = figs.get(name)
        if x is None or not math.isfinite(x):
            raise JudgeError(f"{name} is {x!r}")
    for name, f in (("f_lo_hz", f_lo_hz), ("f_hi_hz", f_hi_hz)):
        if abs(figs[name] / f - 1) > FREQ_REL:
            raise JudgeError(f"{name} printed {figs[name]!r}, asked {f!r}")
    if not figs["gm_re_s"] > 0:
        raise JudgeError(f"Gm at {f_lo_hz:g} Hz is {figs['gm_re_s']!r}: not a transconductor")
    return {"gm_s": figs["gm_re_s"], "phase_fc_deg": math.degrees(math.atan2(figs["gfc_im_s"], figs["gfc_re_s"])),
            "gm_fc_mag_s": math.hypot(figs["gfc_re_s"], figs["gfc_im_s"])}


def ac2(cell, netlist_path, corner_name, iref_a, fc_hz, workdir, run=kit.run_deck):
    """Gm at F_GM_HZ and its phase at fc_hz at one I_ref: one AC run (benches/schematic/ota_ac2.sp)."""
    c = kit.corner(corner_name)
    values = dict(otasim.bench_values(cell, iref_a), f_lo_hz=f"{F_GM_HZ:.6g}", f_hi_hz=f"{fc_hz:.6g}")
    figs = run(otasim.deck("ota_ac2.sp", cell, netlist_path, c, values), Path(workdir), AC2_NAMES)
    return ac2_derive(figs, float(f"{F_GM_HZ:.6g}"), float(f"{fc_hz:.6g}"))


# ---- Gm(code) through the simulated codes, the landing -----------------------------------------------------

def gm_curve(units, sampled):
    """Gm at every code from the simulated {code: Gm}: ln Gm quadratic in ln units through codes 0, 16 and 31,
    times a correction linear in ln units between neighbouring simulated codes (1 at 0, 16, 31), so the curve
    passes through every simulated code. Needs 0, 16 and 31; a Gm that is not positive fails."""
    u = np.asarray(units, float)
    if not {0, 16, 31} <= set(sampled):
        raise JudgeError(f"Gm(code) needs codes 0, 16 and 31 simulated, not {sorted(sampled)}")
    for c, g in sampled.items():
        if not (isinstance(g, (int, float)) and math.isfinite(g) and g > 0):
            raise JudgeError(f"Gm at code {c} is {g!r}")
    x = np.log(u)
    base = np.polyfit(x[[0, 16, 31]], np.log([sampled[0], sampled[16], sampled[31]]), 2)
    codes = sorted(sampled)
    r = np.array([math.log(sampled[c]) - np.polyval(base, x[c]) for c in codes])
    corr = np.interp(x, x[codes], r)
    return np.exp(np.polyval(base, x) + corr)


def land(units, sampled, need_s, threshold_factor):
    """calibration.land on gm_curve(units, sampled): the landing dict and the curve."""
    g = gm_curve(units, sampled)
    try:
        return calibration.land(g, need_s, threshold_factor=threshold_factor), g
    except calibration.CalibrationError as err:
        raise JudgeError(f"no landing: {err}") from None


# ---- a corner ---------------------------------------------------------------------------------------------

def _finite(x, what):
    """x as a finite float; None, a non-number or a non-finite one raises JudgeError (fails the candidate)."""
    try:
        ok = x is not None and not isinstance(x, bool) and math.isfinite(x)
    except TypeError:
        ok = False
    if not ok:
        raise JudgeError(f"{what} is {x!r}")
    return float(x)


def _b(cell, corner_name):
    b = (cell["bench"].get("bias_factor") or {}).get(corner_name)
    if b is None or not b > 0:
        raise JudgeError(f"the cell's bench has no bias factor for {corner_name}")
    return float(b)


def stage1(cell, netlist_path, corner_name, fc_hz, v_ref_v, workdir, run=kit.run_deck):
    """Gm and the phase at fc at SIM_CODES, the replica's error at code 16: {gm_s, phase_fc_deg (by code),
    replica_err_pct, runs}."""
    b = _b(cell, corner_name)
    w = Path(workdir)
    gm_s, ph = {}, {}
    for code in SIM_CODES:
        r = ac2(cell, netlist_path, corner_name, otasim.i_ref_a(cell, code, b), fc_hz, w / f"ac_code{code}", run)
        gm_s[code], ph[code] = r["gm_s"], r["phase_fc_deg"]
    fn = otasim.replica_held if cell["gate"] == "sense_held" else otasim.replica     # held: G3 held, then v_ref
    rep = fn(cell, netlist_path, corner_name, otasim.i_ref_a(cell, 16, b), (v_ref_v,), gm_s[16], w / "replica",
             run=run)[v_ref_v]
    return {"gm_s": gm_s, "phase_fc_deg": ph, "replica_err_pct": rep["error_pct"], "replica_v_g3_v": rep.get("v_g3_v"),
            "runs": len(SIM_CODES) + 1}


def stage2(cell, netlist_path, corner_name, fc_hz, s1, need_s, threshold_factor, v_pk_v, workdir, run=kit.run_deck):
    """The landing on the simulated Gm (codes simulated as it moves, MAX_LANDING_RUNS at most), then at the
    landed code the op, the node-CM slope and THD. Returns the corner's simulated record."""
    b = _b(cell, corner_name)
    units = cell["bench"]["units_by_code"]
    w = Path(workdir)
    gm_s, ph = dict(s1["gm_s"]), dict(s1["phase_fc_deg"])
    runs = 0
    landing, curve = land(units, gm_s, need_s, threshold_factor)
    while landing["code"] not in gm_s:
        if runs >= MAX_LANDING_RUNS:
            break
        code = landing["code"]
        r = ac2(cell, netlist_path, corner_name, otasim.i_ref_a(cell, code, b), fc_hz, w / f"ac_code{code}", run)
        gm_s[code], ph[code] = r["gm_s"], r["phase_fc_deg"]
        runs += 1
        landing, curve = land(units, gm_s, need_s, threshold_factor)
    code = landing["code"]
    if code not in gm_s:
        raise JudgeError(f"{corner_name}: the landing still moves after {MAX_LANDING_RUNS} further codes "
                         f"(last {code}, simulated {sorted(gm_s)})")
    iref = otasim.i_ref_a(cell, code, b)
    o = otasim.op(cell, netlist_path, corner_name, iref, w / "op", run=run)
    cm = otasim.node_cm(cell, netlist_path, corner_name, iref, w / "node_cm", gm0_s=gm_s[code], run=run)
    h = otasim.thd(cell, netlist_path, corner_name, iref, v_pk_v, w / "thd", run=run)
    runs += 1 + 2 + 1
    gate_gap = {code: o["v_g3_v"]} if o.get("v_g3_v") is not None else {}
    for c_end in (0, 31) if gate_gap else ():          # V_in,CM - V_G3 at the end codes too (DR-39)
        if c_end not in gate_gap:
            gate_gap[c_end] = otasim.op(cell, netlist_path, corner_name, otasim.i_ref_a(cell, c_end, b),
                                        w / f"op_code{c_end}", run=run)["v_g3_v"]
            runs += 1
    vcm = float(cell["bench"]["vcm_v"])
    return {"code": code, "landing": landing, "gm_code_s": curve.tolist(), "gm_sampled_s": gm_s,
            "phase_fc_deg": ph, "replica_err_pct": s1["replica_err_pct"], "replica_v_g3_v": s1["replica_v_g3_v"],
            "vcm_minus_vg3_v": {cc: vcm - _finite(v, f"V_G3 at code {cc}") for cc, v in sorted(gate_gap.items())},
            "idd_gen_a": o.get("idd_gen_a", 0.0), "v_nbias_v": o.get("v_nbias_v"),
            "idd_cell_a": o["idd_a"], "i_ref_a": iref, "all_saturated": o["all_saturated"],
            "not_saturated": o["not_saturated"], "node_cm": cm, "thd_db": h["thd_db"], "hd2_db": h["hd2_db"],
            "hd3_db": h["hd3_db"], "runs": s1["runs"] + runs, "bias_factor": b}


# ---- the candidate ------------------------------------------------------------------------------------------

def write_netlist(cell, workdir, annotate=None):
    """The cell's netlist with the S1/S2 wiring annotated (jelly_gm.wiring; annotate(cell, text) -> text),
    written to workdir/ota.spice: (path, text)."""
    text = netlist.ota_subckt(cell)
    if annotate is None:
        from jelly_gm import wiring
        text = wiring.annotate_cell(cell, text)
    else:
        text = annotate(cell, text)
    path = Path(workdir) / "ota.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, text


def _pmap(fn, items, jobs):
    if jobs > 1 and len(items) > 1:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(fn, items))
    return [fn(x) for x in items]


def node_caps(full, corner):
    """(C_node at the corner: MIM x its factor + MOS, C_node at tt) of the full model, F."""
    mim, mos = np.asarray(full["node_mim_f"], float), np.asarray(full["node_mos_f"], float)
    return mim * full["corners"][corner]["mim_factor"] + mos, np.asarray(full["node_total_f"], float)


def simulate(full, k, fc_hz, workdir, v_ref_v=None, run=kit.run_deck, annotate=None, line_sim=None, jobs=1,
             reuse=None, spread_sim=None):
    """Every corner of the candidate simulated (module docstring). reuse: an earlier simulate() result of the
    same cell (the netlist's text equal), whose corners are kept (a cross-try at another k: only the line runs
    again). Returns {netlist_sha256, corners: {name: record}, line, runs}. Raises JudgeError (or kit.KitError)
    on any failure."""
    from jelly_gm import optimize
    v_ref_v = optimize.V_REF_V if v_ref_v is None else v_ref_v
    cell = otasim.load_cell(full["params"])
    w = Path(workdir)
    path, text = write_netlist(cell, w, annotate)
    sha = hashlib.sha256(text.encode()).hexdigest()
    names = list(full["corners"])
    if "tt" not in names:
        raise JudgeError("the corners lack tt: the replica's target is pre-distorted there")
    runs = 0
    if reuse is not None and reuse.get("netlist_sha256") == sha:
        corners = copy.deepcopy(reuse["corners"])
    else:
        s1 = dict(zip(names, _pmap(lambda n: stage1(cell, path, n, fc_hz, v_ref_v, w / n, run), names, jobs)))
        e_tt = s1["tt"]["replica_err_pct"]
        units = cell["bench"]["units_by_code"]
        th = optimize.threshold_factor(units)
        wc = 2 * math.pi * fc_hz

        def one(n):
            c_node, _ = node_caps(full, n)
            need = wc * c_node[0] * optimize.replica_factor(s1[n]["replica_err_pct"], e_tt)
            return stage2(cell, path, n, fc_hz, s1[n], need, th, full["v_pk_v"], w / n, run)
        corners = dict(zip(names, _pmap(one, names, jobs)))
        runs += sum(c["runs"] for c in corners.values())
    spread = None
    if spread_sim is not False:                  # sigma by the contributions at tt's landed code (DR-36)
        if reuse is not None and reuse.get("netlist_sha256") == sha and reuse.get("spread") is not None:
            spread = copy.deepcopy(reuse["spread"])
        else:
            spread = simulate_spread(cell, path, corners["tt"], w / "spread", run, spread_sim)
            runs += spread["runs"]
    line = None
    if line_sim is not False:
        line = simulate_line(cell, path, full, k, w / "line", run, line_sim)
        runs += line["runs"]
    return {"netlist_sha256": sha, "corners": corners, "line": line, "runs": runs, "v_ref_v": v_ref_v,
            "spread": spread}


SPREAD_OUTPUTS = "held"        # the loop's sigma bench: both outputs held at VCM (the project's 160-seed bench)


def simulate_spread(cell, netlist_path, tt, workdir, run=kit.run_deck, spread_sim=None):
    """sigma/mean of one OTA's Gm at tt at its simulated (landed) code from the device-by-device contributions
    (jelly_gm.match, DR-36): each instance's one-sigma threshold, mobility, W and L shift one at a time in one
    ngspice process, their root sum of squares; outputs held at VCM (SPREAD_OUTPUTS), the bench reference and
    the NBIAS generator out of the draw. spread_sim is match.contributions' signature (the tests' stand-in);
    {sigma_over_mean, groups {role: sigma_rel}, outputs, code, runs}. A figure that is not a positive finite
    number fails."""
    if spread_sim is None:
        from jelly_gm import match
        spread_sim = match.contributions
    code = int(tt["code"])
    iref = otasim.i_ref_a(cell, code, _b(cell, "tt"))
    r = spread_sim(cell, netlist_path, "tt", iref, Path(workdir), outputs=SPREAD_OUTPUTS, run=run)
    s = _finite(r.get("sigma_over_mean"), "the contributions' sigma/mean")
    if not s > 0:
        raise JudgeError(f"the contributions' sigma/mean is {s!r}")
    grp = {g["group"]: float(g["sigma_rel"]) for g in r.get("groups") or []}
    return {"sigma_over_mean": s, "groups": grp, "outputs": SPREAD_OUTPUTS, "code": code,
            "runs": int(r.get("runs", 1))}


def simulate_line(cell, netlist_path, full, k, workdir, run=kit.run_deck, line_sim=None):
    """The tail line at the model's slowest corner: the SAR's largest jump with
    8 + k OTAs on the line (optimize.sar_largest_jump_codes); {corner, code_from, code_to, t_settle_s, tau_s,
    runs}."""
    from jelly_gm import optimize
    units = cell["bench"]["units_by_code"]
    corner = full["line"]["slowest_corner"]
    a, b = optimize.sar_largest_jump_codes(units)
    jump, step = optimize.sar_largest_jump(units)
    if line_sim is None:
        from jelly_gm import linesim
        line_sim = linesim.line_settle
    fn = line_sim
    r = fn(cell, netlist_path, corner, k, a, b, step, workdir, run=run)
    return {"corner": corner, "code_from": a, "code_to": b, "jump_rel": jump, "step_rel": step, **r}


# ---- the simulated figures in the model's place ----------------------------------------------------------------

def merge(full, sim, k):
    """A copy of full with the simulated figures in the place of the model's (module docstring)."""
    from jelly_gm import optimize
    out = copy.deepcopy(full)
    units = np.asarray(full["units"], float)
    ratio = optimize.tail_over_ref(full["variables"])
    for name, c in out["corners"].items():
        s = sim["corners"][name]
        code = int(s["code"])
        c_node, total = node_caps(full, name)
        g = np.asarray(s["gm_code_s"], float)
        model_code = c["code"]
        c["model_code"] = model_code
        c["code"] = code
        c["gm_code_s"] = g.tolist()
        c["in_range"] = s["landing"]["in_range"]
        c["step_pct"] = 100 * s["landing"]["step"]
        c["landing_residual_pct"] = 100 * s["landing"]["residual"]
        c["residual_pct"] = optimize.cutoff_error_pct(g[code], _gm_tt_target(full), c_node, total)
        c["trim_low_pct"] = 100 * (s["gm_sampled_s"][0] / s["gm_sampled_s"][16] - 1)
        c["trim_high_pct"] = 100 * (s["gm_sampled_s"][31] / s["gm_sampled_s"][16] - 1)
        c["i_ota_a"] = s["idd_cell_a"]
        c["i_ref_a"] = s["i_ref_a"]
        c["i_gen_a"] = s.get("idd_gen_a", 0.0)      # the shared NBIAS generator, once (DR-38)
        c["idd_a"] = (8 + k) * s["idd_cell_a"] + s["i_ref_a"] + c["i_gen_a"] + sum(optimize.OVERHEAD_A.values())
        c["vcm_minus_vg3_v"] = dict(s.get("vcm_minus_vg3_v") or {})
        c["thd_db"] = s["thd_db"]
        c["replica_err_pct"] = s["replica_err_pct"]
        ph = s["phase_fc_deg"]
        c["phase_deg"] = {0: ph[0], code: ph[code], 31: ph[31]}
        # the per-code model terms the reduced model scales from, re-keyed to the simulated code
        for key in ("composite_lead_deg", "dphase_dc12_deg_per_f"):
            src = c[key]
            c[key] = {cc: src.get(cc, src[model_code]) for cc in (0, code, 31)}
        c["itail_at_code_a"] = {cc: 2 * ratio * c["iu_a"] * units[cc] for cc in (0, code, 31)}
        c["all_saturated"] = s["all_saturated"]
        c["node_cm_slope_per_v"] = s["node_cm"]["slope_worst_per_v"]
    tt = out["corners"]["tt"]
    slope = max(abs(c["node_cm_slope_per_v"]) for c in out["corners"].values())
    v = full["variables"]
    out["spread"] = dict(out["spread"], slope_sim_per_v=slope)
    if sim.get("spread") is not None:      # the contributions' sigma in the model's place (DR-36); the model kept
        sp = sim["spread"]
        out["spread"].update(model_per_ota=full["spread"]["per_ota"], model_total=full["spread"]["total"],
                             per_ota=sp["sigma_over_mean"], total=sp["sigma_over_mean"], sim_groups=sp["groups"],
                             sim_outputs=sp["outputs"], sim_code=sp["code"], source="contributions")
    out["mismatch"] = optimize.mismatch_row(np.array(tt["gm_code_s"]), tt["code"], out["spread"]["per_ota"], k,
                                            out["spread"]["sigma_cm_draw_v"], slope, optimize.threshold_factor(units),
                                            dac=(v["dac_k0"], optimize.dac_weights(v["dac_coarse"]),
                                                 out["dac"]["sigma_unit_rel"]))
    if sim.get("line") is not None:
        ln = sim["line"]
        tau_m = full["line"]["tau_s"]
        scale = ln["tau_s"] / tau_m
        for c in out["corners"].values():         # every corner's line moved as the slowest one's (the anchor's)
            c["line"] = dict(c["line"], tau_s=c["line"]["tau_s"] * scale, gm_mr_s=c["line"]["gm_mr_s"] / scale)
        out["line"] = dict(out["line"], tau_s=ln["tau_s"], model_tau_s=tau_m, settle_sim_s=ln["t_settle_s"],
                           needed_s=optimize.SETTLE_TAUS * ln["tau_s"],
                           tau_by_corner_s={n: c["line"]["tau_s"] for n, c in out["corners"].items()})
    out["judged"] = True
    out["model_figures"] = model_side(full)
    return out


def _gm_tt_target(full):
    """omega_c C_1,tt: the Gm the design holds on node 1 at tt (full_figures' step 1)."""
    fc = full.get("fc_hz")
    if fc is None:
        raise JudgeError("the model's figures lack fc_hz")
    return 2 * math.pi * fc * full["node_total_f"][0]


def constraints(merged, spec, margins=None):
    """optimize.constraints on the merged figures, and at each corner every judged device saturated
    (op_saturated@corner: g 0 when met, 1 when a device is in triode)."""
    from jelly_gm import optimize
    cons = optimize.constraints(merged, spec, margins)
    for name, c in merged["corners"].items():
        ok = bool(c.get("all_saturated"))
        cons[f"op_saturated@{name}"] = (int(ok), 1, 0.0 if ok else 1.0)
    return cons


def failed_constraints(full, spec, error, margins=None):
    """The model's constraints and the failed judge (ngspice_judge at FAILED_G): such a candidate is refused."""
    from jelly_gm import optimize
    cons = optimize.constraints(full, spec, margins)
    cons["ngspice_judge"] = (0, 1, FAILED_G)
    return cons


def judge(full, k, fc_hz, spec, workdir, margins=None, run=kit.run_deck, annotate=None, line_sim=None, jobs=1,
          reuse=None, spread_sim=None):
    """(figures, constraints, sim, error): the merged figures and their constraints, or on a failure the model's
    figures with the constraint ngspice_judge refusing the candidate and the error's text."""
    try:
        sim = simulate(full, k, fc_hz, workdir, run=run, annotate=annotate, line_sim=line_sim, jobs=jobs,
                       reuse=reuse, spread_sim=spread_sim)
        merged = merge(dict(full, fc_hz=fc_hz), sim, k)
    except (kit.KitError, ValueError, KeyError, OSError, ZeroDivisionError) as err:
        f = dict(full, judged=False, judge_error=f"{type(err).__name__}: {err}")
        return f, failed_constraints(full, spec, err, margins), None, f["judge_error"]
    merged["judge_runs"] = sim["runs"]
    return merged, constraints(merged, spec, margins), sim, None


# ---- the model beside the simulation ------------------------------------------------------------------------

def model_side(full):
    """The model's figures that the judge replaces, per corner (kept in the merged record)."""
    out = {}
    for name, c in full["corners"].items():
        out[name] = {"code": c["code"], "gm_code0_s": c["gm_code_s"][0], "gm_code16_s": c["gm_code_s"][16],
                     "gm_code31_s": c["gm_code_s"][31], "idd_cell_a": c["i_ota_a"], "idd_a": c["idd_a"],
                     "thd_db": c["thd_db"], "replica_err_pct": c["replica_err_pct"],
                     "phase_deg": dict(c["phase_deg"]), "residual_pct": c["residual_pct"]}
    out["line_tau_s"] = full["line"]["tau_s"]
    out["mismatch_pct"] = full["mismatch"]["pct"]
    out["sigma_over_mean"] = full["spread"]["per_ota"]
    out["cm_slope_per_v"] = full["spread"]["slope_per_v"]
    return out


def compare(merged):
    """Each figure of the model beside the simulated one, per corner, with modelcheck's tolerances:
    {corner: {figure: {model, sim, measure, met}}}; the phase compared at codes 0 and 31; the cell's current
    at the simulated code (the model's moved there by the DAC's units where the two landed on different
    codes); the node-CM slope (the model's tt figure at every corner). A missing figure fails
    (modelcheck.CheckError)."""
    out = {}
    ms = merged["model_figures"]
    for name, c in merged["corners"].items():
        m = ms[name]
        model = {"gm_code0_s": m["gm_code0_s"], "gm_code16_s": m["gm_code16_s"], "gm_code31_s": m["gm_code31_s"],
                 "idd_cell_a": m["idd_cell_a"], "thd_db": m["thd_db"], "replica_err_pct": m["replica_err_pct"],
                 "phase_code0_deg": m["phase_deg"][0], "phase_code31_deg": m["phase_deg"][31]}
        if c["code"] != m["code"]:        # the model's current at the simulated code: every current of the
            u = merged.get("units")         # cell is mirrored from the line, so it moves as the DAC's units
            if u is None or len(u) <= max(c["code"], m["code"]):
                raise modelcheck.CheckError(f"{name}: codes {m['code']} and {c['code']} differ and the record "
                                            "lacks the DAC's units to move the model's current")
            model["idd_cell_a"] = m["idd_cell_a"] * u[c["code"]] / u[m["code"]]
        simf = {"gm_code0_s": c["gm_code_s"][0], "gm_code16_s": c["gm_code_s"][16], "gm_code31_s": c["gm_code_s"][31],
                "idd_cell_a": c["i_ota_a"], "thd_db": c["thd_db"], "replica_err_pct": c["replica_err_pct"],
                "phase_code0_deg": c["phase_deg"][0], "phase_code31_deg": c["phase_deg"][31]}
        rows = {}
        for key in model:
            tol_name = {"idd_cell_a": "idd", "replica_err_pct": "replica"}.get(key, key.split("_")[0])
            met, meas = modelcheck.judge(tol_name, model[key], simf[key])
            rows[key] = {"model": float(model[key]), "sim": float(simf[key]), "measure": meas, "met": bool(met)}
        met, meas = modelcheck.judge("cm_slope", ms["cm_slope_per_v"], c["node_cm_slope_per_v"])
        rows["cm_slope_per_v"] = {"model": float(ms["cm_slope_per_v"]), "sim": float(c["node_cm_slope_per_v"]),
                                  "measure": meas, "met": bool(met), "note": "the model's slope is tt's at every corner"}
        rows["code"] = {"model": m["code"], "sim": c["code"], "measure": c["code"] - m["code"],
                        "met": c["code"] == m["code"]}
        out[name] = rows
    return out
