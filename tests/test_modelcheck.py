"""The model-against-ngspice comparison (jelly_gm/modelcheck.py; docs/models.md section 10): its judging
of each figure kind just inside and just past its tolerance, the worst pick in both orders, and a
missing or garbled figure, which fails."""
import math

import pytest

from jelly_gm import modelcheck as mc


@pytest.mark.parametrize("name,sim,inside,past", [
    ("gm_code16_s", 6.0e-6, 6.0e-6 * 1.0499, 6.0e-6 * 1.0501),
    ("gm_code0_s", 3.0e-6, 3.0e-6 * 0.9501, 3.0e-6 * 0.9499),
    ("idd_a", 1.9e-6, 1.9e-6 * 1.0499, 1.9e-6 * 1.0501),
    ("phase_deg", -1.40, -1.40 - 0.299, -1.40 - 0.301),
    ("thd_db", -40.1, -40.1 + 2.99, -40.1 + 3.01),
    ("cm_slope_up_per_v", -0.03, -0.03 + 0.99, -0.03 + 1.01),
    ("replica_err_20mv_pct", -0.84, -0.84 + 0.49, -0.84 + 0.51),        # the 0.5-point floor
    ("replica_err_100mv_pct", -18.7, -18.7 * 1.199, -18.7 * 1.201),    # 20 % of the simulated figure
])
def test_each_kind_just_inside_and_just_past(name, sim, inside, past):
    assert mc.judge(name, inside, sim)[0]
    assert not mc.judge(name, past, sim)[0]


def test_a_factor_of_two_and_a_swapped_sign_fail():
    assert not mc.judge("gm_code16_s", 12e-6, 6e-6)[0]
    assert not mc.judge("idd_a", 0.95e-6, 1.9e-6)[0]
    assert not mc.judge("phase_deg", 1.40, -1.40)[0]
    assert not mc.judge("replica_err_50mv_pct", 5.2, -5.2)[0]
    assert not mc.judge("gm_code16_s", -6e-6, 6e-6)[0]


def test_worst_is_picked_in_both_orders():
    a = {"gm_code16_s": 6.1e-6, "phase_deg": -1.5}       # gm 1.7 % (0.33 of 5 %), phase 0.1 deg (0.33...)
    s = {"gm_code16_s": 6.0e-6, "phase_deg": -1.4}
    a2 = dict(a, phase_deg=-1.6)                          # phase 0.2 deg: 0.67 of its tolerance
    assert mc.compare(a2, s)["worst"] == "phase_deg"
    a3 = dict(a, gm_code16_s=6.25e-6)                     # gm 4.2 %: 0.83 of its tolerance
    assert mc.compare(a3, s)["worst"] == "gm_code16_s"
    assert mc.compare(a3, s)["all_met"] and not mc.compare(dict(a3, thd_db=-30.0), dict(s, thd_db=-40.0))["all_met"]


def test_missing_or_garbled_figures_fail():
    with pytest.raises(mc.CheckError):
        mc.compare({"gm_code16_s": 6e-6}, {})
    with pytest.raises(mc.CheckError):
        mc.compare({}, {"idd_a": 1e-6})
    with pytest.raises(mc.CheckError):
        mc.compare({}, {})
    with pytest.raises(mc.CheckError):
        mc.judge("gm_code16_s", "6e-6x", 6e-6)
    with pytest.raises(mc.CheckError):
        mc.judge("gm_code16_s", math.nan, 6e-6)
    with pytest.raises(mc.CheckError):
        mc.judge("noise_figure", 1.0, 1.0)
