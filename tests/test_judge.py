"""The sizing's ngspice judge (jelly_gm/judge.py; docs/sizing.md section 2.12): its reading of each bench,
the Gm(code) curve and landing on simulated codes, the worst picks in both orders, its tolerances just
inside and just past, a failed run, a missing or garbled figure (each fails the candidate, never a pass),
the deliberate test bug tests/faults/judge_ignores_phase.patch, and one candidate judged by ngspice.

The small fixed case: run S3's closest candidate (tests/cases/size_S3.json; k = 1, gate sense_held), whose
model figures meet every constraint but THD at ff_cold. The test double of ngspice (tests/cases/judge_fake.py)
answers with the model's own Gm(code), THD -60 dB, and a phase of -2.0 deg at fc (past the
kept -0.54 deg of ota_phase): the judge must refuse it on ota_phase."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import judge as jg
from jelly_gm import kit, modelcheck, optimize, otasim

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import judge_fake  # noqa: E402

RECORD_S3 = ROOT / "tests" / "cases" / "size_S3.json"


@pytest.fixture(scope="module")
def case():
    rec = json.loads(RECORD_S3.read_text())
    v, k = rec["closest_candidate"]["variables"], rec["closest_candidate"]["k"]
    spec = optimize.read_spec()
    base = json.loads(optimize.BASE_CELL.read_text())
    fc = rec["cutoff"]["fc_hz"]
    full = optimize.full_figures(v, k, fc, spec, base)
    return {"v": v, "k": k, "spec": spec, "base": base, "fc": fc, "full": full}


def _judge(case, tmp_path, spread=None, **fake):
    full = case["full"]
    run = judge_fake.FakeNgspice(full["params"], judge_fake.gm_table(full), **fake)
    out = jg.judge(full, case["k"], case["fc"], case["spec"], tmp_path, run=run, annotate=lambda c, t: t,
                   line_sim=judge_fake.line_from_model(full),
                   spread_sim=spread if spread is not None else judge_fake.spread_from_model(full))
    return out, run


# ---- one bench's reading --------------------------------------------------------------------------------

def _ac2(**kw):
    f = {"f_lo_hz": 1e3, "f_hi_hz": 1e6, "gm_re_s": 6e-6, "gm_im_s": 0.0, "gfc_re_s": 6e-6, "gfc_im_s": -1.05e-7}
    f.update(kw)
    return f


def test_ac2_reads_gm_and_the_phase_with_its_sign():
    r = jg.ac2_derive(_ac2(), 1e3, 1e6)
    assert r["gm_s"] == 6e-6
    assert r["phase_fc_deg"] == pytest.approx(math.degrees(math.atan2(-1.05e-7, 6e-6)))
    assert r["phase_fc_deg"] < 0                       # a lag reads negative
    assert jg.ac2_derive(_ac2(gfc_im_s=1.05e-7), 1e3, 1e6)["phase_fc_deg"] > 0


@pytest.mark.parametrize("bad", [dict(gm_re_s=math.nan), dict(gm_re_s=-6e-6), dict(gm_re_s=0.0),
                                 dict(f_hi_hz=1.000002e6), dict(f_lo_hz=999.99), dict(gfc_im_s=None)])
def test_ac2_fails_on_a_garbled_figure(bad):
    with pytest.raises(jg.JudgeError):
        jg.ac2_derive(_ac2(**bad), 1e3, 1e6)


def test_ac2_fails_on_a_missing_figure():
    f = _ac2()
    del f["gfc_re_s"]
    with pytest.raises(jg.JudgeError):
        jg.ac2_derive(f, 1e3, 1e6)


def test_an_unprinted_name_fails_the_runners_parse():
    with pytest.raises(kit.KitError):
        otasim.figures_of_text("gm_re_s = 6e-6\ngm_im_s = 1x\n", jg.AC2_NAMES)


# ---- Gm(code) and the landing ------------------------------------------------------------------------------

UNITS = [29 + 2 * c if c < 14 else (56 + (c - 14) if c < 20 else 61 + 2 * (c - 19)) for c in range(32)]


def test_the_curve_passes_through_every_simulated_code():
    s = {0: 3.7e-6, 16: 6.8e-6, 31: 9.4e-6}
    g = jg.gm_curve(UNITS, s)
    assert [g[c] for c in (0, 16, 31)] == pytest.approx([3.7e-6, 6.8e-6, 9.4e-6], rel=1e-12)
    s2 = {**s, 18: g[18] * 1.01}
    g2 = jg.gm_curve(UNITS, s2)
    assert g2[18] == pytest.approx(g[18] * 1.01, rel=1e-12)
    assert g2[0] == pytest.approx(3.7e-6) and g2[31] == pytest.approx(9.4e-6)
    assert np.all(np.diff(g2) > 0)


@pytest.mark.parametrize("bad", [{0: 3.7e-6, 31: 9.4e-6}, {0: 3.7e-6, 16: math.nan, 31: 9.4e-6},
                                 {0: 3.7e-6, 16: -6.8e-6, 31: 9.4e-6}])
def test_the_curve_fails_without_its_codes_or_on_a_bad_gm(bad):
    with pytest.raises(jg.JudgeError):
        jg.gm_curve(UNITS, bad)


def test_the_landing_moves_with_the_target_just_across_an_edge():
    s = {0: 3.7e-6, 16: 6.8e-6, 31: 9.4e-6}
    th = optimize.threshold_factor(UNITS)
    lo, g = jg.land(UNITS, s, 6.8e-6, th)
    edge = lo["edge_high_s"]
    below = jg.land(UNITS, s, edge * (1 - 1e-6), th)[0]["code"]
    above = jg.land(UNITS, s, edge * (1 + 1e-6), th)[0]["code"]
    assert above == below + 1


# ---- the candidate: merged figures, worst picks, failures ----------------------------------------------------

def test_the_merged_figures_are_the_simulated_ones(case, tmp_path):
    (figs, cons, sim, err), run = _judge(case, tmp_path, phase_deg=-0.1, thd_db=-55.0, idd_a=2.2e-6)
    assert err is None and figs["judged"]
    for n, c in figs["corners"].items():
        assert c["thd_db"] == pytest.approx(-55.0, abs=1e-6)
        assert c["phase_deg"][0] == pytest.approx(-0.1, abs=1e-9)
        # the block's current: 8 + k cells, the reference, the NBIAS generator once (the double's 10/20 of a
        # cell's current where the cell has one) and the overheads
        gen = 10 * 2.2e-6 / 20 if "nbias_gen" in case["full"]["params"] else 0.0
        assert c["i_gen_a"] == pytest.approx(gen)
        assert c["idd_a"] == pytest.approx((8 + case["k"]) * 2.2e-6 + c["i_ref_a"] + gen
                                           + sum(optimize.OVERHEAD_A.values()))
        if "nbias_gen" in case["full"]["params"]:       # V_in,CM - V_G3 at codes 0, landed and 31 (DR-39)
            assert set(c["vcm_minus_vg3_v"]) == {0, c["code"], 31}
            assert all(x == pytest.approx(0.0) for x in c["vcm_minus_vg3_v"].values())
        assert figs["model_figures"][n]["thd_db"] == case["full"]["corners"][n]["thd_db"]
    # + the line's run and the contributions' (stand-ins, one each)
    assert sim["runs"] == len(run.runs) + 2 == sum(c["runs"] for c in sim["corners"].values()) + 2
    assert cons["thd@ff_cold"][0] == pytest.approx(-55.0, abs=1e-6)


def test_the_worst_node_cm_slope_is_picked_in_both_orders(case, tmp_path):
    (figs, _, sim, _), _ = _judge(case, tmp_path / "a")
    names = list(sim["corners"])
    for order in (names, names[::-1]):
        s = {**sim, "corners": {n: dict(sim["corners"][n], node_cm=dict(sim["corners"][n]["node_cm"],
                                                                           slope_worst_per_v=0.0)) for n in names}}
        s["corners"][order[0]]["node_cm"]["slope_worst_per_v"] = -0.7
        s["corners"][order[1]]["node_cm"]["slope_worst_per_v"] = 0.4
        m = jg.merge(dict(case["full"], fc_hz=case["fc"]), s, case["k"])
        assert m["spread"]["slope_sim_per_v"] == pytest.approx(0.7)


def test_the_worst_corner_current_is_the_simulated_one_in_both_orders(case, tmp_path):
    (figs, _, sim, _), _ = _judge(case, tmp_path)
    names = list(figs["corners"])
    for a, b in ((names[0], names[1]), (names[1], names[0])):
        s = {**sim, "corners": {n: dict(c) for n, c in sim["corners"].items()}}
        s["corners"][a]["idd_cell_a"] = 3.0e-6
        s["corners"][b]["idd_cell_a"] = 3.1e-6
        for n in names[2:]:
            s["corners"][n]["idd_cell_a"] = 1.0e-6
        m = jg.merge(dict(case["full"], fc_hz=case["fc"]), s, case["k"])
        assert optimize.worst_corner_current(m)[0] == b


def test_a_device_out_of_saturation_is_a_violation(case, tmp_path):
    (figs, cons, sim, err), _ = _judge(case, tmp_path)
    figs["corners"]["ss_hot"]["all_saturated"] = False
    c2 = jg.constraints(figs, case["spec"])
    assert c2["op_saturated@ss_hot"][2] > 0 and cons["op_saturated@ss_hot"][2] == 0


@pytest.mark.parametrize("bench", ["ota_ac2", "ota_op", "ota_thd", "ota_ac", "ota_held"])
def test_a_failed_run_fails_the_candidate(case, tmp_path, bench):
    (figs, cons, sim, err), _ = _judge(case, tmp_path, fail_on=bench)
    assert err is not None and sim is None
    assert optimize.binding(cons)[0] == "ngspice_judge" and not optimize.feasible(cons)


@pytest.mark.parametrize("bench", ["ota_ac2", "ota_op", "ota_thd", "ota_held"])
def test_a_missing_figure_fails_the_candidate(case, tmp_path, bench):
    (figs, cons, sim, err), _ = _judge(case, tmp_path, garble=bench)
    assert err is not None and optimize.binding(cons)[0] == "ngspice_judge"


def test_the_phase_past_its_kept_limit_is_refused(case, tmp_path):
    (figs, cons, sim, err), _ = _judge(case, tmp_path, phase_deg=-2.0)
    assert err is None
    assert optimize.binding(cons)[0].startswith("ota_phase@")
    (figs2, cons2, _, _), _ = _judge(case, tmp_path / "ok", phase_deg=-0.2)
    assert optimize.feasible(cons2), optimize.binding(cons2)


@pytest.mark.parametrize("key,model,inside,past", [
    ("gm_code16_s", 6.0e-6, 6.0e-6 / 1.0499, 6.0e-6 / 1.0501),
    ("idd_cell_a", 2.0e-6, 2.0e-6 / 1.0499, 2.0e-6 / 1.0501),
    ("thd_db", -50.0, -50.0 - 2.99, -50.0 - 3.01),
    ("phase_code0_deg", -0.5, -0.5 + 0.299, -0.5 + 0.301),
    ("replica_err_pct", -1.0, -1.0 + 0.49, -1.0 + 0.51),
    ("cm_slope_per_v", 0.5, 0.5 - 0.99, 0.5 - 1.01),
])
def test_model_beside_sim_just_inside_and_just_past(key, model, inside, past):
    def merged(sim_value):
        m = {"gm_code0_s": 3e-6, "gm_code16_s": 6e-6, "gm_code31_s": 9e-6, "idd_cell_a": 2e-6, "thd_db": -50.0,
             "replica_err_pct": -1.0, "phase_deg": {0: -0.5, 18: -0.5, 31: -0.5}, "code": 18}
        m2 = dict(m)
        slope_sim = 0.5
        if key.startswith("phase"):
            m2["phase_deg"] = {0: sim_value, 18: -0.5, 31: -0.5}
        elif key == "cm_slope_per_v":
            slope_sim = sim_value
        elif key.startswith("gm"):
            m2[key] = sim_value
        else:
            m2[key] = sim_value
        mm = dict(m, **({key: model} if not key.startswith("phase") else {}))
        c = {"gm_code_s": [m2["gm_code0_s"]] + [6e-6] * 15 + [m2["gm_code16_s"]] + [8e-6] * 14 + [m2["gm_code31_s"]],
             "i_ota_a": m2["idd_cell_a"], "thd_db": m2["thd_db"], "replica_err_pct": m2["replica_err_pct"],
             "phase_deg": m2["phase_deg"], "code": 18, "node_cm_slope_per_v": slope_sim}
        return {"corners": {"tt": c}, "model_figures": {"tt": mm, "cm_slope_per_v": 0.5}}
    assert jg.compare(merged(inside))["tt"][key]["met"]
    assert not jg.compare(merged(past))["tt"][key]["met"]


def _idd_case(model_code, sim_code, with_units=True):
    units = tuple(range(30, 62))
    m = {"gm_code0_s": 3e-6, "gm_code16_s": 6e-6, "gm_code31_s": 9e-6, "idd_cell_a": 2.0e-6, "thd_db": -50.0,
         "replica_err_pct": -1.0, "phase_deg": {0: -0.5, 31: -0.5}, "code": model_code}
    c = {"gm_code_s": [3e-6] + [6e-6] * 30 + [9e-6], "i_ota_a": 2.0e-6 * units[sim_code] / units[model_code] / 1.049,
         "thd_db": -50.0, "replica_err_pct": -1.0, "phase_deg": {0: -0.5, 31: -0.5}, "code": sim_code,
         "node_cm_slope_per_v": 0.5}
    out = {"corners": {"tt": c}, "model_figures": {"tt": m, "cm_slope_per_v": 0.5}}
    if with_units:
        out["units"] = list(units)
    return out


@pytest.mark.parametrize("model_code,sim_code", [(12, 11), (11, 12)])
def test_the_current_is_compared_at_the_simulated_code_in_both_orders(model_code, sim_code):
    r = jg.compare(_idd_case(model_code, sim_code))["tt"]["idd_cell_a"]
    assert r["met"] and r["measure"] == pytest.approx(0.049, abs=1e-9)
    assert r["model"] == pytest.approx(2.0e-6 * (30 + sim_code) / (30 + model_code))


def test_codes_that_differ_without_the_dac_units_fail():
    with pytest.raises(modelcheck.CheckError):
        jg.compare(_idd_case(12, 11, with_units=False))


# ---- the deliberate test bug: the judge drops the phase --------------------------------------------------------

SMALL = """
import json, sys
sys.path.insert(0, {cases!r})
import judge_fake
from jelly_gm import optimize
optimize.REACH_PASSES = 0
rec = json.load(open({record!r}))
v, k = rec["closest_candidate"]["variables"], rec["closest_candidate"]["k"]
spec = optimize.read_spec(); base = json.load(open(optimize.BASE_CELL))
fc = rec["cutoff"]["fc_hz"]
full = optimize.full_figures(v, k, fc, spec, base)
run = judge_fake.FakeNgspice(full["params"], judge_fake.gm_table(full), phase_deg=-2.0)
judge = {{"dir": {workdir!r}, "run": run, "annotate": lambda c, t: t, "line_sim": judge_fake.line_from_model(full),
         "spread_sim": judge_fake.spread_from_model(full)}}
r = optimize.optimise_k(k, fc, spec, base, passes=1, start=v, popsize=2, maxiter=1, judge=judge,
                          log=lambda *a: None)
b = optimize.binding(r["best"]["cons"])
print(json.dumps({{"feasible": bool(b[3] <= 0), "binding": b[0]}}))
"""


def _small_sizing(root, tmp_path):
    code = SMALL.format(cases=str(ROOT / "tests" / "cases"), record=str(RECORD_S3), workdir=str(tmp_path / "judge"))
    out = subprocess.run([sys.executable, "-c", code], cwd=root, check=True, capture_output=True, text=True,
                         env={**__import__("os").environ, "PYTHONPATH": str(root)})
    return json.loads(out.stdout.strip().splitlines()[-1])


def test_the_judge_that_drops_the_phase_accepts_what_the_judge_refuses(tmp_path):
    plain = _small_sizing(ROOT, tmp_path / "plain")
    assert not plain["feasible"] and plain["binding"].startswith("ota_phase@"), plain
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "signoff", "cells", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "build").mkdir()
    (copy / "build" / "tables").symlink_to(Path(optimize.lookup.TABLES_DIR).resolve())
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/judge_ignores_phase.patch")], cwd=copy,
                   check=True, capture_output=True)
    patched = _small_sizing(copy, tmp_path / "patched")
    assert patched["feasible"], patched


def test_the_record_rows_hold_the_model_figure_beside_the_simulated_one():
    cons = {"thd@tt": (-41.0, -42.0, 0.5), "op_saturated@tt": (1, 1, 0.0)}
    model_cons = {"thd@tt": (-55.0, -42.0, -6.5)}
    t = optimize.row_table({}, cons, {}, model_cons=model_cons)
    assert t["thd"]["tt"]["figure"] == -41.0 and t["thd"]["tt"]["model_figure"] == -55.0
    assert not t["thd"]["tt"]["met"] and t["thd"]["tt"]["model_g"] < 0
    assert t["op_saturated"]["tt"]["model_figure"] is None
    assert "model_figure" not in optimize.row_table({}, cons, {})["thd"]["tt"]


# ---- sigma/mean of Gm by the contributions (DR-36) --------------------------------------------------------------

def test_the_contributions_sigma_takes_the_models_place(case, tmp_path):
    """sigma 2.5x the model's: the merged spread and the mismatch row carry it, the model's stays beside it."""
    full = case["full"]
    (figs, cons, sim, err), _ = _judge(case, tmp_path, spread=judge_fake.spread_from_model(full, 2.5))
    assert err is None
    sp = figs["spread"]
    assert sp["per_ota"] == pytest.approx(2.5 * full["spread"]["per_ota"]) and sp["source"] == "contributions"
    assert sp["model_per_ota"] == full["spread"]["per_ota"] and sp["sim_outputs"] == "held"
    assert sp["sim_code"] == figs["corners"]["tt"]["code"] and set(sp["sim_groups"]) == {"degen", "shifter"}
    (lo, _, _, _), _ = _judge(case, tmp_path / "lo", spread=judge_fake.spread_from_model(full, 1.0))
    assert figs["mismatch"]["pct"] > lo["mismatch"]["pct"]        # more sigma, a larger mismatch row
    assert cons["cutoff_error_mismatch@tt"][0] == pytest.approx(figs["mismatch"]["pct"])


@pytest.mark.parametrize("bad", [math.nan, 0.0, -0.01, "missing", math.inf, "1.4e-2 %"])
def test_a_garbled_contributions_sigma_fails_the_candidate(case, tmp_path, bad):
    (figs, cons, sim, err), _ = _judge(case, tmp_path, spread=judge_fake.spread_from_model(case["full"], sigma=bad))
    assert err is not None and sim is None and cons["ngspice_judge"][2] == jg.FAILED_G


def test_a_failed_contributions_run_fails_the_candidate(case, tmp_path):
    def broken(*a, **kw):
        raise kit.KitError("ngspice exited 1 (test double)")
    (figs, cons, sim, err), _ = _judge(case, tmp_path, spread=broken)
    assert err is not None and "exited 1" in err and cons["ngspice_judge"][2] == jg.FAILED_G


# ---- the chosen design's 160-seed check on both benches (optimize.spread_check; DR-34, DR-35) ---------------

def _mc_run(held_rel, shorted_rel, fail_seed=None):
    """A stand-in of one mismatch run: Gm = 6 uS (1 + rel x z(seed)), z fixed by the seed (+-1 alternating with a
    slow ramp), rel the bench's (the deck's VSH line: shorted)."""
    import re

    def run(text, workdir, names):
        seed = int(re.search(r"^\.options seed=(\d+)", text, re.M).group(1))
        if seed == fail_seed:
            raise kit.KitError("ngspice exited 1 (test double)")
        rel = shorted_rel if re.search(r"^VSH OUTP OUTN 0", text, re.M) else held_rel
        z = (1 if seed % 2 else -1) * (0.5 + (seed % 7) / 7)
        return {"gm_re_s": 6e-6 * (1 + rel * z), "gm_im_s": 0.0}
    return run


@pytest.mark.parametrize("held, shorted, worst", [(0.012, 0.010, "held"), (0.010, 0.012, "shorted")])
def test_the_spread_check_takes_the_larger_bench_in_both_orders(case, tmp_path, held, shorted, worst):
    (figs, _, _, err), _ = _judge(case, tmp_path / "j")
    assert err is None
    chosen = {"full": figs, "k": case["k"]}
    sc = optimize.spread_check(chosen, tmp_path / "mc", 20, 1, case["spec"], run=_mc_run(held, shorted))
    assert sc["outputs"] == worst and set(sc["by_outputs"]) == {"held", "shorted"} and sc["runs"] == 40
    big = sc["by_outputs"][worst]["sigma_over_mean"]
    assert sc["sigma_over_mean_sim"] == big > sc["by_outputs"][{"held": "shorted", "shorted": "held"}[worst]]["sigma_over_mean"]
    assert sc["loop_source"] == "contributions" and set(sc["loop_inside_ci95"]) == {"held", "shorted"}


def test_a_failed_seed_fails_the_spread_check(case, tmp_path):
    (figs, _, _, err), _ = _judge(case, tmp_path / "j")
    with pytest.raises(kit.KitError, match="seed 7"):
        optimize.spread_check({"full": figs, "k": case["k"]}, tmp_path / "mc", 20, 1, case["spec"],
                              run=_mc_run(0.01, 0.01, fail_seed=7))


def test_a_failed_seed_is_recorded_as_a_failed_check_not_a_pass(case, tmp_path):
    (figs, _, _, err), _ = _judge(case, tmp_path / "j")
    sc = optimize.spread_check_recorded({"full": figs, "k": case["k"]}, tmp_path / "mc", 20, 1, case["spec"],
                                        run=_mc_run(0.01, 0.01, fail_seed=7))
    assert "seed 7" in sc["error"] and sc["cutoff_error_mismatch_met_with_sim_sigma"] is False
    assert sc["margin_covers_uncertainty"] is False and sc["runs"] == 0
