"""The committed judged sizing records (docs/sizing_1e6.json, docs/sizing_5e5.json, docs/sizing_2e6.json; made
by `make -B docs/sizing_RATE.json`, docs/sizing.md sections 1, 3 and 9): each holds the simulated figures
beside the model's, the 160-seed spread check, the gate option's reason and, when infeasible, its binding row
and the best reached. Reads the files only; no run."""
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RATES = {"1e6": 1e6, "5e5": 5e5, "2e6": 2e6}


@pytest.fixture(params=sorted(RATES))
def record(request):
    path = ROOT / "docs" / f"sizing_{request.param}.json"
    return request.param, json.loads(path.read_text())


def test_the_record_is_judged_at_its_rate(record):
    name, r = record
    assert r["rate_bps"] == RATES[name]
    assert r["status"] in ("feasible", "infeasible")
    assert r["judge"]["judged"] and r["judge"]["ngspice_runs_total"] > 0
    assert set(r["judge"]["simulated"]) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert sorted(r["per_k"]) == ["1", "2", "3", "4"]
    for row in r["per_k"].values():
        assert len(row["cross_tries"]) == 3


def test_every_judged_row_holds_the_model_figure_beside_the_simulated_one(record):
    _, r = record
    entries = [e for d in r["rows"].values() for e in d.values()]
    assert entries and all("model_figure" in e for e in entries)
    for corner in r["judge"]["model_vs_sim"].values():
        for key in ("gm_code0_s", "gm_code16_s", "gm_code31_s", "idd_cell_a", "phase_code0_deg", "phase_code31_deg",
                    "thd_db", "replica_err_pct", "cm_slope_per_v"):
            assert {"model", "sim", "met"} <= set(corner[key])


def test_the_spread_check_and_the_line_ran_on_the_chosen_design(record):
    _, r = record
    sc = r["spread_check"]
    benches = len(sc.get("by_outputs") or {"held": None})      # records before afcc5ee ran the held bench only
    assert sc["seeds"] >= 160 and sc["runs"] == sc["seeds"] * benches and sc["corner"] == "tt"
    assert "met" in r["judge"]["line_final"] and "tau_s" in r["judge"]["line_final"]


def test_the_gate_option_and_an_infeasible_result_say_why(record):
    _, r = record
    assert r["gate_choice"]["chosen"] in r["gate_choice"]["by_gate"] and r["gate_choice"]["why"]
    if r["status"] == "infeasible":
        assert "closest_candidate" in r and "design" not in r
        assert r["binding"]["g"] > 0 and r["binding"]["constraint"]
    else:
        assert "design" in r and r["binding"]["g"] <= 0


# ---- listed misses (docs/sizing.md section 2.13): the model against ngspice at the chosen designs ----------------
# Each case states what a mended model must show; it fails today (strict xfail), so it stays in as a listed miss.

SIGMA_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the model's sigma/mean of Gm is 0.38-0.53 of the "
                               "160-seed figure at the sensed designs with the sink on NCM (J05, J20; docs/sizing.md "
                               "2.13); these records are not re-made on the NBIAS circuit")


@pytest.mark.parametrize("name", [pytest.param("5e5", marks=SIGMA_MISS), "1e6", pytest.param("2e6", marks=SIGMA_MISS)])
def test_the_loops_sigma_is_within_25_percent_of_160_seeds(name):
    """The loop's sigma (run R2 on: the contributions', docs/sizing.md 2.14) against the 160 seeds' at the chosen
    design: 1e6 (R2) 1.4315 % against 1.4202 %, inside the seeds' 95 % interval too."""
    r = json.loads((ROOT / "docs" / f"sizing_{name}.json").read_text())
    sc = r["spread_check"]
    # the loop's sigma: sigma_over_mean_loop from afcc5ee's spread_check on; in the records made before it (R2 on
    # 7c9dd0c, J05, J20) sigma_over_mean_model held the loop's figure (the merged spread's per_ota)
    loop = sc.get("sigma_over_mean_loop", sc["sigma_over_mean_model"])
    assert abs(loop / sc["sigma_over_mean_sim"] - 1) <= 0.25
    assert sc["ci95"][0] <= loop <= sc["ci95"][1]


@pytest.mark.xfail(strict=True, reason="listed miss: THD of the held gate 3-13.5 dB off ngspice, the held replica's "
                                       "error 1.3-5.3 points low (the hold's pedestal), and the node-CM comparison "
                                       "sets the VCM gate's slope beside a sensed cell (docs/sizing.md 2.13)")
@pytest.mark.parametrize("figure", ["thd_db", "replica_err_pct", "cm_slope_per_v"])
def test_the_model_is_inside_its_tolerance_at_every_corner(record, figure):
    _, r = record
    assert all(c[figure]["met"] for c in r["judge"]["model_vs_sim"].values())


@pytest.mark.xfail(strict=True, reason="listed miss: the tail line's tau by its bench is 1.47-2.69 times the "
                                       "model's (VBN's own settling, docs/models.md 13); J3 and J20 miss the wait")
def test_the_line_settles_within_the_wait_and_the_model_within_a_factor_of_1_25(record):
    _, r = record
    ln = r["judge"]["line_final"]
    assert ln["met"] and ln["ratio_sim_over_model"] <= 1.25
