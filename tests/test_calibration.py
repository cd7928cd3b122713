"""Tests of the calibration model (jelly_gm/calibration.py; jelly-gm: architecture, §2.5 and §2.6;
design review DR-2, DR-18 to DR-22).

Hand cases of the rounding SAR's landing (tests/cases/calibration_cases.py): just past every rounding
edge on both sides, the clipped ends reported out of range, a large step that shows the edge is in
ln Gm. The mismatch draw (fixed seeds) without rounding against the closed form eq. (3) within 10 %
at k = 1 and k = 4 over 2 000 draws, k = 10 000 at 0.71·σ_OTA, the node-CM term alone, the
comparator alone; with rounding, a target on an edge splits two codes with σ = step/2 and a target
mid-step has σ ≈ 0. The row statistic mean ± 3σ with unequal values in both orders, and garbled inputs
that must fail with a clear message. The DAC's structure (§2.5, DR-33): its table and step σ by hand, a
non-monotonic DAC refused, the draw with the DAC's element mismatch (zero σ reproduces the draw without
it, σ grows with the unit's σ, fixed seed), the bit-by-bit SAR on a non-monotonic table, garbled input.
"""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import calibration as cal
from jelly_gm.calibration import CalibrationError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("calibration_cases", ROOT / "tests/cases/calibration_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

TOL = 0.10          # 10 % on every draw against its closed form (docs/models.md section 6.5)
N_DRAWS = 2000
SIGMA_FIRST = 0.0284  # σ/mean of the first OTA's Gm (DR-18)


def rel(a, b):
    return abs(a / b - 1.0)


# ---- hand values of the ladder ----------------------------------------------------------------------

def test_hand_sensitivities_sum_to_one_and_half():
    s = cal.HAND_SENSITIVITIES
    assert set(s) == set(cal.OTAS)
    assert sum(s.values()) == pytest.approx(1.0, abs=1e-12)
    assert sum(v ** 2 for v in s.values()) == pytest.approx(0.5, abs=1e-12)


def test_node_cm_weights_are_dr19s():
    # readers: node 1 Gt1 (−1/6) + G21 (+1/3); node 2 G12 + G32; node 3 G23 + Gt3 (DR-19: +1/6, +2/3, +1/6)
    w = cal.node_cm_weights()
    assert set(w) == {"1", "2", "3"}
    assert w["1"] == (pytest.approx(1 / 6), 4)   # Gin's two units, Gt1, G12
    assert w["2"] == (pytest.approx(2 / 3), 2)
    assert w["3"] == (pytest.approx(1 / 6), 2)


def test_closed_form_hand_values():
    cf = cal.closed_form_sigma(SIGMA_FIRST, 1)
    assert cf["total"] == pytest.approx(SIGMA_FIRST * math.sqrt(1.5), rel=1e-12)   # 3.478 %
    assert cal.closed_form_sigma(SIGMA_FIRST, 4)["total"] == pytest.approx(SIGMA_FIRST * math.sqrt(0.75))
    cm = cal.closed_form_sigma(0.0, 1, sigma_cm_v=2.3e-3)
    assert cm["sum_node"] == pytest.approx(35 / 144, rel=1e-12)
    # DR-19: σ_fc ≈ 2.1 %, ±6.4 % at 3σ from the node-CM term alone at 2.3 mV an OTA unit
    assert cm["node_cm"] == pytest.approx(18.9 * 2.3e-3 * math.sqrt(35 / 144), rel=1e-12)
    assert 3 * cm["total"] == pytest.approx(0.064, abs=0.0005)
    assert cal.closed_form_sigma(0, 1, sigma_comp_rel=0.002)["total"] == pytest.approx(0.002)


# ---- Gm(code), edges and landing --------------------------------------------------------------------

def test_ideal_table_is_k0_plus_code():
    g = cal.gm_code_ideal_s(1.0)
    assert np.allclose(g, cases.IDEAL, rtol=1e-15, atol=0)
    assert cal.step_at(g, 16) == pytest.approx(0.025, rel=1e-12)
    assert cal.step_at(g, 31) == pytest.approx(55 / 54 - 1, rel=1e-12)   # the step below code 31


@pytest.mark.parametrize("what, r, code, residual, in_range", cases.LANDINGS, ids=[c[0] for c in cases.LANDINGS])
def test_landing_hand_cases(what, r, code, residual, in_range):
    got = cal.land(cases.IDEAL, r)
    assert got["code"] == code, what
    assert got["residual"] == pytest.approx(residual, rel=1e-9, abs=1e-15), what
    assert got["in_range"] is in_range, what
    assert got["ratio"] == pytest.approx(r)
    assert got["edge_low_s"] <= r * (1 + 1e-12) or not in_range


def test_landing_residual_magnitudes_just_past_edge_16():
    up = cal.land(cases.IDEAL, cases.E16 * (1 + cases.EPS))
    down = cal.land(cases.IDEAL, cases.E16 * (1 - cases.EPS))
    assert up["residual"] == pytest.approx(math.sqrt(41 / 40) - 1, abs=1e-8)      # +1.2423 %
    assert down["residual"] == pytest.approx(math.sqrt(40 / 41) - 1, abs=1e-8)    # −1.2270 %
    assert up["step"] == pytest.approx(1 / 41) and down["step"] == pytest.approx(1 / 40)


@pytest.mark.parametrize("what, r, code, residual", cases.BIG_STEP_LANDINGS,
                         ids=[c[0] for c in cases.BIG_STEP_LANDINGS])
def test_rounding_is_nearest_in_ln_gm(what, r, code, residual):
    got = cal.land(cases.BIG_STEP, r)   # r in the table's own Gm units here
    assert got["code"] == code, what
    assert got["residual"] == pytest.approx(residual, rel=1e-9)


def test_fixed_threshold_factor_moves_the_far_edges():
    r, code_fixed, code_ln = cases.FIXED_H_CASE
    h = cal.half_step_threshold_factor(cases.IDEAL, 16)
    assert h == pytest.approx(cases.H16, rel=1e-15)
    assert cal.land(cases.IDEAL, r, threshold_factor=h)["code"] == code_fixed
    assert cal.land(cases.IDEAL, r)["code"] == code_ln
    # at code 16 the fixed v_th's edge is the ln edge
    assert cal.rounding_edges_s(cases.IDEAL, h)[16] == pytest.approx(cases.E16, rel=1e-15)


def test_landing_targets():
    g = cases.IDEAL
    assert cal.landing_target_s(g, "mid", 16) == pytest.approx(1.0)
    assert cal.landing_target_s(g, "edge", 16) == pytest.approx(cases.E16, rel=1e-15)
    assert cal.landing_target_s(g, "edge", 16) == cal.rounding_edges_s(g)[16]   # exactly on the edge
    assert cal.landing_target_s(g, 0.25, 16) == pytest.approx((41 / 40) ** 0.25)
    assert cal.land(g, cal.landing_target_s(g, "edge", 16))["code"] == 17
    assert cal.land(g, cal.landing_target_s(g, 0.4999, 16))["code"] == 16


# ---- the mismatch draw against its closed form ------------------------------------------------------

def _sigma(g, target, **kw):
    d = cal.mismatch_draw(g, target, N_DRAWS, seed=kw.pop("seed", 11), **kw)
    return float(d["fc_error"].std(ddof=1)), d


@pytest.mark.parametrize("k", [1, 4])
def test_draw_without_rounding_against_closed_form(k):
    g = cal.gm_code_ideal_s(1.0)
    got, _ = _sigma(g, 1.0, sigma_ota_rel=SIGMA_FIRST, k=k, rounding=False)
    want = cal.closed_form_sigma(SIGMA_FIRST, k)["total"]
    print(f"k = {k}: draw σ_fc = {100 * got:.3f} %, closed form {100 * want:.3f} %")
    assert rel(got, want) <= TOL


def test_large_k_leaves_the_filters_own_spread():
    g = cal.gm_code_ideal_s(1.0)
    got, _ = _sigma(g, 1.0, sigma_ota_rel=SIGMA_FIRST, k=10000, rounding=False)
    print(f"k = 10000: draw σ_fc = {100 * got:.3f} % = {got / SIGMA_FIRST:.4f}·σ_OTA")
    assert rel(got, 0.71 * SIGMA_FIRST) <= TOL


@pytest.mark.parametrize("rounding", [False, True])
def test_node_cm_term_against_closed_form(rounding):
    g = cal.gm_code_ideal_s(1.0)
    got, d = _sigma(g, 1.0, sigma_ota_rel=0.0, k=2, sigma_cm_v=1.5e-3, rounding=rounding)
    want = cal.closed_form_sigma(0.0, 2, sigma_cm_v=1.5e-3)["total"]
    print(f"node CM, rounding {rounding}: draw σ_fc = {100 * got:.3f} %, closed form {100 * want:.3f} %")
    assert rel(got, want) <= TOL
    # node CM σ: 1.5 mV/√4 on node 1 and 1.5 mV/√2 on nodes 2 and 3
    assert rel(float(d["v_cm_node_v"]["1"].std()), 0.75e-3) <= TOL
    assert rel(float(d["v_cm_node_v"]["2"].std()), 1.5e-3 / math.sqrt(2)) <= TOL
    assert np.all(d["e_ota"]["Gin"] == 0.0)    # Gin reads the input, whose CM is exact


def test_comparator_term_alone():
    g = cal.gm_code_ideal_s(1.0)
    got, d = _sigma(g, 1.0, sigma_ota_rel=0.0, k=2, sigma_comp_rel=0.002, rounding=False)
    print(f"comparator alone: draw σ_fc = {100 * got:.4f} %")
    assert rel(got, 0.002) <= TOL
    assert np.allclose(d["fc_error"], d["e_comp"], rtol=1e-12, atol=1e-15)   # enters 1:1 (DR-21)


def test_edge_landing_splits_two_codes_at_half_a_step():
    g = cal.gm_code_ideal_s(1.0)
    target = cal.landing_target_s(g, "edge", 16)
    got, d = _sigma(g, target, sigma_ota_rel=1e-5, k=2)
    codes, counts = np.unique(d["code"], return_counts=True)
    print(f"edge: codes {codes.tolist()} counts {counts.tolist()}, σ_fc = {100 * got:.4f} %")
    assert codes.tolist() == [16, 17]
    assert abs(counts[0] / N_DRAWS - 0.5) <= 0.05
    assert rel(got, 0.025 / 2) <= TOL


def test_mid_landing_has_no_spread():
    g = cal.gm_code_ideal_s(1.0)
    got, d = _sigma(g, 1.0, sigma_ota_rel=1e-5, k=2)
    print(f"mid: σ_fc = {got:.2e}")
    assert np.all(d["code"] == 16)
    assert got < 1e-4


def test_draw_is_the_exact_product():
    g = cal.gm_code_ideal_s(1.0)
    d = cal.mismatch_draw(g, 1.0, 50, SIGMA_FIRST, 2, seed=3, sigma_cm_v=2.3e-3, sigma_comp_rel=0.002,
                          rounding=False)
    prod = np.ones(50)
    for n, s in cal.HAND_SENSITIVITIES.items():
        prod *= (1 + d["e_ota"][n]) ** s
    want = prod * (1 + d["e_comp"]) / (1 + d["e_replica"]) - 1
    assert np.allclose(d["fc_error"], want, rtol=0, atol=1e-15)
    # a replica reading high pulls the code down and the cutoff low
    r = cal.mismatch_draw(g, 1.0, 200, SIGMA_FIRST, 1, seed=3, rounding=False)
    assert np.corrcoef(r["e_replica"], r["fc_error"])[0, 1] < -0.5


def test_draw_with_rounding_uses_the_sar_code():
    g = cal.gm_code_ideal_s(1.0)
    d = cal.mismatch_draw(g, 1.0, 200, SIGMA_FIRST, 1, seed=5)
    prod = np.ones(200)
    for n, s in cal.HAND_SENSITIVITIES.items():
        prod *= (1 + d["e_ota"][n]) ** s
    want_code = [cal.land(g, 1.0 * (1 + c) / (1 + e))["code"] for c, e in zip(d["e_comp"], d["e_replica"])]
    assert d["code"].tolist() == want_code
    assert np.allclose(d["fc_error"], prod * g[d["code"]] - 1, rtol=0, atol=1e-15)


def test_first_samples_do_not_depend_on_count_or_sigma():
    g = cal.gm_code_ideal_s(1.0)
    a = cal.mismatch_draw(g, 1.0, 10, SIGMA_FIRST, 2, seed=7)
    b = cal.mismatch_draw(g, 1.0, 10000, SIGMA_FIRST, 2, seed=7)
    c = cal.mismatch_draw(g, 1.0, 10, SIGMA_FIRST, 2, seed=7, sigma_cm_v=2.3e-3, sigma_comp_rel=0.002)
    assert np.array_equal(a["fc_error"], b["fc_error"][:10])
    assert np.array_equal(a["e_replica"], c["e_replica"])


def test_out_of_range_samples_are_counted():
    g = cal.gm_code_ideal_s(1.0)
    near_top = cal.landing_target_s(g, "mid", 30) * 1.02
    d = cal.mismatch_draw(g, near_top, 1000, SIGMA_FIRST, 1, seed=2)
    assert 0 < np.sum(~d["in_range"]) < 1000
    assert np.all(d["code"][~d["in_range"]] == 31)
    assert cal.row_figure(g, 1.0, 0.0069, 2, n_sets=10)["n_out_of_range"] == 0
    off = cal.mismatch_draw(g, near_top, 1000, SIGMA_FIRST, 1, seed=2, rounding=False)
    assert np.sum(~off["in_range"]) > 0


# ---- the row statistic ------------------------------------------------------------------------------

def test_mean_pm_3sigma_hand_and_both_orders():
    hi = cal.mean_pm_3sigma([1.0, 2.0, 3.0])        # mean 2, σ (ddof 1) 1
    assert (hi["low"], hi["high"], hi["side"], hi["worst"]) == (-1.0, 5.0, "high", 5.0)
    lo = cal.mean_pm_3sigma([-1.0, -2.0, -3.0])
    assert (lo["low"], lo["high"], lo["side"], lo["worst"]) == (-5.0, 1.0, "low", -5.0)
    assert lo["worst_abs"] == hi["worst_abs"] == 5.0
    # same set in the other sample order: same figure
    assert cal.mean_pm_3sigma([3.0, 1.0, 2.0])["worst"] == 5.0
    tie = cal.mean_pm_3sigma([-1.0, 1.0])
    assert tie["side"] == "high" and tie["worst"] == pytest.approx(3 * math.sqrt(2))


def test_mean_pm_3sigma_uses_sample_sigma():
    x = np.array([0.01, 0.03, 0.02, 0.05, 0.04, 0.0, 0.02, 0.01, 0.03, 0.02])
    got = cal.mean_pm_3sigma(x)
    assert got["sigma"] == pytest.approx(float(np.std(x, ddof=1)))
    assert got["worst_abs"] == pytest.approx(abs(x.mean()) + 3 * np.std(x, ddof=1))


def test_row_figure_fixed_set_is_the_first_ten():
    g = cal.gm_code_ideal_s(1.0)
    target = cal.landing_target_s(g, "edge", 16)
    fig = cal.row_figure(g, target, 0.0069, 2, n_sets=200, seed=4)
    d = cal.mismatch_draw(g, target, 10, 0.0069, 2, seed=4)
    assert fig["fixed_set"] == cal.mean_pm_3sigma(d["fc_error"])
    ws = fig["worst_abs_sets"]
    assert ws.shape == (200,) and fig["fixed_set"]["worst_abs"] == pytest.approx(ws[0])
    assert np.min(ws) <= fig["median"] <= fig["p90"] <= np.max(ws)


# ---- the plan's figures (jelly-gm: architecture, §2.6; DR-18, DR-20) --------------------------------

@pytest.mark.parametrize("k, landing, plan", [(1, "mid", 0.108), (1, "edge", 0.108),
                                              (4, "mid", 0.078), (4, "edge", 0.078)])
def test_plan_three_sigma_of_first_ota(k, landing, plan):
    # "±10.8 % at 3σ with k = 1 and ±7.8 % with k = 4 (1 000 draws of the ladder model with rounding)"
    g = cal.gm_code_ideal_s(1.0)
    d = cal.mismatch_draw(g, cal.landing_target_s(g, landing, 16), 1000, SIGMA_FIRST, k, seed=cal.DEFAULT_SEED)
    got = 3 * float(d["fc_error"].std(ddof=1))
    print(f"k = {k}, {landing}: 3σ = {100 * got:.2f} % (plan {100 * plan:.1f} %)")
    assert rel(got, plan) <= TOL


def test_plan_worst_landing_at_069_percent_k2():
    # §2.6: σ_OTA = 0.69 %, k = 2 at the worst landing, |mean| + 3σ ≈ 4.1 %; DR-20: σ ≈ 1.35 %
    g = cal.gm_code_ideal_s(1.0)
    fig = cal.row_figure(g, cal.landing_target_s(g, "edge", 16), 0.0069, 2, n_sets=1000)
    print(f"median |mean| + 3σ = {100 * fig['median']:.2f} %, σ of all = {100 * fig['sigma_all']:.3f} %")
    assert rel(fig["median"], 0.041) <= TOL
    assert rel(fig["sigma_all"], 0.0135) <= TOL


def test_budget_rows_and_table():
    rows = cal.budget_rows(sigmas_ota_rel=(0.0069, 0.0284), ks=(2,), n_sets=20)
    assert len(rows) == 2 * 2 * 2
    assert [(r["sigma_ota_rel"], r["landing"], r["cm_and_comp"]) for r in rows[:4]] == [
        (0.0069, "mid", False), (0.0069, "mid", True), (0.0069, "edge", False), (0.0069, "edge", True)]
    assert rows[0]["closed_sigma_pct"] == pytest.approx(0.69)          # √(1/2 + 1/2)·0.69 %
    text = cal.budget_markdown(rows).splitlines()
    assert len(text) == 2 + len(rows) and all(line.count("|") == 11 for line in text)


# ---- garbled inputs ---------------------------------------------------------------------------------

G = cases.IDEAL


@pytest.mark.parametrize("kw, msg", [
    ({"sigma_ota_rel": -0.01}, "sigma_ota_rel must be ≥ 0"),
    ({"sigma_ota_rel": float("nan")}, "sigma_ota_rel must be finite"),
    ({"sigma_ota_rel": "a"}, "sigma_ota_rel must be a number"),
    ({"k": 0}, "k (replica copies) must be an integer ≥ 1"),
    ({"k": 2.5}, "k (replica copies) must be an integer ≥ 1"),
    ({"k": True}, "k (replica copies) must be an integer ≥ 1"),
    ({"k": float("inf")}, "k (replica copies) must be an integer ≥ 1"),
    ({"sigma_cm_v": -1e-3}, "sigma_cm_v must be ≥ 0"),
    ({"sigma_comp_rel": float("inf")}, "sigma_comp_rel must be finite"),
    ({"slope_per_v": float("nan")}, "slope_per_v must be finite"),
    ({"gm_needed_s": float("inf")}, "gm_needed_s must be finite"),
    ({"gm_needed_s": -1.0}, "gm_needed_s must be positive"),
    ({"seed": 1.5}, "seed must be an integer"),
    ({"n_samples": 0}, "n_samples must be an integer ≥ 1"),
    ({"sensitivities": {n: v for n, v in cal.HAND_SENSITIVITIES.items() if n != "G23"}},
     "sensitivities miss OTA(s) ['G23']"),
    ({"sensitivities": {**cal.HAND_SENSITIVITIES, "Gx": 0.1}}, "sensitivities name OTA(s) ['Gx']"),
    ({"sensitivities": {**cal.HAND_SENSITIVITIES, "G12": float("nan")}}, "sensitivity of G12 must be finite"),
    ({"units": {**cal.HAND_UNITS, "Gin": 0}}, "units of Gin must be an integer ≥ 1"),
    ({"topology": {**cal.HAND_TOPOLOGY, "G12": ("2",)}, "units": cal.HAND_UNITS},
     "topology of G12 must be (input node, output node)"),
])
def test_draw_refuses_garbled_input(kw, msg):
    args = {"gm_code_s": G, "gm_needed_s": 1.0, "n_samples": 10, "sigma_ota_rel": 0.01, "k": 2}
    args.update(kw)
    with pytest.raises(CalibrationError) as err:
        cal.mismatch_draw(**args)
    assert msg in str(err.value)


@pytest.mark.parametrize("table, msg", [
    (G[:31], "must hold 32 values"),
    (G[:5] + [float("nan")] + G[6:], "non-finite value at code 5"),
    ([0.0] + G[1:], "code 0 is not"),
    (G[:10] + [G[9]] + G[11:], "code 10 is not above code 9"),
    ("abc", "must be 32 numbers"),
])
def test_garbled_gm_table_fails(table, msg):
    with pytest.raises(CalibrationError) as err:
        cal.land(table, 1.0)
    assert msg in str(err.value)


def test_other_garbled_inputs_fail():
    with pytest.raises(CalibrationError, match="k .replica copies"):
        cal.closed_form_sigma(0.01, 0.5)
    with pytest.raises(CalibrationError, match="sigma_ota_rel must be ≥ 0"):
        cal.closed_form_sigma(-0.01, 2)
    with pytest.raises(CalibrationError, match="miss OTA"):
        cal.closed_form_sigma(0.01, 2, sensitivities={"Gin": 0.0})
    with pytest.raises(CalibrationError, match="landing must be"):
        cal.landing_target_s(G, "middle")
    with pytest.raises(CalibrationError, match=r"landing fraction must be in \[0, 1\)"):
        cal.landing_target_s(G, 1.0)
    with pytest.raises(CalibrationError, match="landing code"):
        cal.landing_target_s(G, "mid", 31)
    with pytest.raises(CalibrationError, match="threshold_factor must be ≥ 1"):
        cal.land(G, 1.0, threshold_factor=0.9)
    with pytest.raises(CalibrationError, match="gm_needed_s must be finite"):
        cal.land(G, float("nan"))
    with pytest.raises(CalibrationError, match="at least two samples"):
        cal.mean_pm_3sigma([0.01])
    with pytest.raises(CalibrationError, match="not finite"):
        cal.mean_pm_3sigma([0.01, float("nan")])
    with pytest.raises(CalibrationError, match="n_sets"):
        cal.row_figure(G, 1.0, 0.01, 2, n_sets=0)
    with pytest.raises(CalibrationError, match="samples must be"):
        cal.row_figure(G, 1.0, 0.01, 2, samples=1)
    with pytest.raises(CalibrationError, match="reached −100 %"):
        cal.mismatch_draw(G, 1.0, 1000, 2.0, 2)


def test_hand_sensitivities_and_topology_are_the_ladder_models():
    """The calibration model's default sensitivities and topology against jelly_gm/ladder.py's
    state-space model at the design point (gm = 6.9 uS, fc = 1.1 MHz), within 0.01."""
    from jelly_gm import ladder
    gm = ladder.equal_gm_s(6.9e-6)
    sens = ladder.cutoff_sensitivities(gm, ladder.caps_f(6.9e-6, 1.1e6))
    for name in cal.OTAS:
        assert abs(sens[name] - cal.HAND_SENSITIVITIES[name]) <= 0.01, name
        inp, out = ladder.OTA_NODES[name]
        assert cal.HAND_TOPOLOGY[name] == (str(inp), str(out)), name
        assert cal.HAND_UNITS[name] == ladder.OTA_UNITS[name], name
    assert tuple(cal.OTAS) == tuple(ladder.OTAS)


def test_a_node_no_ota_drives_fails():
    topo = dict(cal.HAND_TOPOLOGY)
    topo["G21"] = ("l", "2")               # a mistyped node 1
    with pytest.raises(CalibrationError, match="no OTA drives"):
        cal.check_model(topology=topo, units=dict(cal.HAND_UNITS))
    topo = dict(cal.HAND_TOPOLOGY)
    topo["Gt3"] = ("3", "in")              # an OTA driving the input
    with pytest.raises(CalibrationError, match="input node"):
        cal.check_model(topology=topo, units=dict(cal.HAND_UNITS))


def test_a_topology_without_its_units_fails():
    with pytest.raises(CalibrationError, match="units"):
        cal.check_model(topology=dict(cal.HAND_TOPOLOGY))


def test_the_code_ratio_enters_with_the_sum_of_sensitivities():
    # every s scaled by 1.2 (Σs = 1.2, as an OTA pole would raise it): on a rounding edge with no
    # mismatch the code's residual moves fc by its 1.2th power, and the closed form's replica and
    # comparator terms scale by 1.2
    g = cal.gm_code_ideal_s(1.0)
    sens = {n: 1.2 * v for n, v in cal.HAND_SENSITIVITIES.items()}
    t = cal.landing_target_s(g, 0.3)
    d = cal.mismatch_draw(g, t, 4, 0.0, 1, sensitivities=sens)
    want = (g[16] / t) ** 1.2 - 1.0
    assert np.allclose(d["fc_error"], want, rtol=1e-12, atol=0)
    assert want != pytest.approx(g[16] / t - 1.0, rel=1e-3)
    cf = cal.closed_form_sigma(0.01, 4, sigma_comp_rel=0.002, sensitivities=sens)
    assert cf["replica"] == pytest.approx(1.2 * 0.01 / 2, rel=1e-12)
    assert cf["comparator"] == pytest.approx(1.2 * 0.002, rel=1e-12)


# ---- the DAC's structure and its element mismatch (§2.5, DR-28, DR-33) -------------------------------

W_Q3 = (1, 2, 6, 12, 24)          # the optimiser's DAC at a coarse step of 3 units (optimize.dac_weights(3))


def test_dac_table_by_hand():
    u = cal.dac_code_units(30, W_Q3)
    assert u[0] == 30 and u[1] == 31 and u[16] == 54 and u[19] == 57 and u[31] == 30 + 45
    assert np.array_equal(cal.dac_code_units(24, (1, 2, 4, 8, 16)), 24 + np.arange(32))


@pytest.mark.parametrize("k0, w, msg", [(30, (1, 2, 6, 12), "5 numbers"), (30, (1, 2, -6, 12, 24), "positive"),
                                        (30, (1, 2, float("nan"), 12, 24), "positive"), (-1, W_Q3, "k0_units"),
                                        ("x", W_Q3, "k0_units"), (30, "abcde", "5 numbers")])
def test_dac_table_refuses_garbled_input(k0, w, msg):
    with pytest.raises(CalibrationError, match=msg):
        cal.dac_code_units(k0, w)


def test_dac_step_sigma_by_hand():
    """Step 0 -> 1 switches TRIM0 (1 unit): sigma_u; 15 -> 16 switches every group (45 units): sigma_u sqrt(45);
    17 -> 18: TRIM1 on, TRIM0 off: sigma_u sqrt(3)."""
    s = cal.dac_step_sigma_units(W_Q3, 0.05)
    assert s[0] == pytest.approx(0.05, rel=1e-12)
    assert s[15] == pytest.approx(0.05 * math.sqrt(45), rel=1e-12)
    assert s[17] == pytest.approx(0.05 * math.sqrt(3), rel=1e-12)
    assert np.argmax(s) == 15
    d = cal.dac_dnl_3sigma(30, W_Q3, 0.05)
    assert d[15] == pytest.approx(3 * 0.05 * math.sqrt(45) / 3, rel=1e-12)      # step 24 - 21 = 3 units


def test_dac_dnl_refuses_a_non_monotonic_dac():
    with pytest.raises(CalibrationError, match="not monotonic"):
        cal.dac_dnl_3sigma(30, (1, 2, 6, 12, 20), 0.05)       # 15 -> 16: 20 - 21 < 0


def _dac_table(k0=30, w=W_Q3):
    u = cal.dac_code_units(k0, w)
    return u / u[17] * 7e-6, u


def test_draw_with_zero_dac_sigma_is_the_draw_without_it():
    """Fixed seed: the DAC's structure at sigma 0 runs the bit-by-bit SAR on the nominal table and gives the
    same codes and cutoff errors as the draw without the DAC (its stream is its own)."""
    g, _ = _dac_table()
    h = math.sqrt(g[18] / g[17])
    for target in (float(g[17]), float(g[17] / h), float(g[18] / h)):
        a = cal.mismatch_draw(g, target, 500, 0.01, 2, seed=4, threshold_factor=h, sigma_comp_rel=0.002)
        b = cal.mismatch_draw(g, target, 500, 0.01, 2, seed=4, threshold_factor=h, sigma_comp_rel=0.002,
                              dac_k0_units=30, dac_weights_units=W_Q3, dac_sigma_unit_rel=0.0)
        assert np.array_equal(a["code"], b["code"])
        assert np.array_equal(a["fc_error"], b["fc_error"])
        assert np.array_equal(a["e_replica"], b["e_replica"])


def test_dac_mismatch_grows_the_spread_and_is_fixed_by_the_seed():
    """Target mid-code 17 with a small per-OTA spread: without DAC mismatch every sample lands on 17 (sigma ~ 0
    from rounding); with the DAC's unit sigma the codes' table moves per sample and sigma grows with it. The
    same seed gives the same draw; the group currents' mean is the nominal table."""
    g, u = _dac_table()
    h = math.sqrt(g[18] / g[17])
    kw = dict(threshold_factor=h, dac_k0_units=30, dac_weights_units=W_Q3)
    base = cal.mismatch_draw(g, float(g[17]), 2000, 1e-4, 2, seed=9, threshold_factor=h)
    s0 = base["fc_error"].std(ddof=1)
    d1 = cal.mismatch_draw(g, float(g[17]), 2000, 1e-4, 2, seed=9, dac_sigma_unit_rel=0.05, **kw)
    d2 = cal.mismatch_draw(g, float(g[17]), 2000, 1e-4, 2, seed=9, dac_sigma_unit_rel=0.15, **kw)
    s1, s2 = d1["fc_error"].std(ddof=1), d2["fc_error"].std(ddof=1)
    print(f"sigma of fc: {100 * s0:.4f} % without, {100 * s1:.4f} % at 5 %, {100 * s2:.4f} % at 15 % a unit")
    assert s0 < 1e-4 < s1 < s2
    again = cal.mismatch_draw(g, float(g[17]), 2000, 1e-4, 2, seed=9, dac_sigma_unit_rel=0.05, **kw)
    assert np.array_equal(d1["fc_error"], again["fc_error"])
    assert np.allclose(d1["dac_units"].mean(axis=0), u, rtol=0.01)
    first = cal.mismatch_draw(g, float(g[17]), 10, 1e-4, 2, seed=9, dac_sigma_unit_rel=0.05, **kw)
    assert np.array_equal(first["fc_error"], d1["fc_error"][:10])
    r0 = cal.row_figure(g, float(g[17] / h), 1e-4, 2, n_sets=100, threshold_factor=h)
    r1 = cal.row_figure(g, float(g[17] / h), 1e-4, 2, n_sets=100, dac_sigma_unit_rel=0.05, **kw)
    assert r1["sigma_all"] != r0["sigma_all"]          # row_figure passes the DAC's mismatch to the draw


def test_sar_on_a_non_monotonic_table_lands_where_the_bits_lead():
    """Gm(16) below Gm(15) (a drawn MSB too small): the SAR keeps the MSB (the target lies above edge 15|16),
    tries 24, 20, 18, 17 and clears each: code 16, whatever a sorted search would say."""
    gs = np.arange(1.0, 33.0)[None, :].copy()
    gs[0, 16] = 15.5
    code, in_range = cal._sar(gs, np.array([15.9]), None)
    assert code.tolist() == [16] and in_range.tolist() == [True]
    code, _ = cal._sar(gs, np.array([15.6]), None)          # below edge 15|16 = sqrt(16 x 15.5) = 15.75
    assert code.tolist() == [15]


@pytest.mark.parametrize("kw, msg", [
    ({"dac_sigma_unit_rel": 0.05}, "needs the DAC's structure"),
    ({"dac_k0_units": 30}, "both dac_k0_units and dac_weights_units"),
    ({"dac_weights_units": W_Q3}, "both dac_k0_units and dac_weights_units"),
    ({"dac_k0_units": 30, "dac_weights_units": W_Q3, "dac_sigma_unit_rel": -0.01}, "≥ 0"),
    ({"dac_k0_units": 30, "dac_weights_units": W_Q3, "rounding": False}, "rounding=True"),
    ({"dac_k0_units": 30, "dac_weights_units": W_Q3, "dac_sigma_unit_rel": 5.0}, "far too large"),
])
def test_draw_with_garbled_dac_input_fails(kw, msg):
    g, _ = _dac_table()
    with pytest.raises(CalibrationError, match=msg):
        cal.mismatch_draw(g, float(g[17]), 200, 0.01, 2, seed=1, **kw)
