"""Tests of the schematic measurements of a written OTA (jelly_gm/otasim.py, docs/ota.md section 11):
each parse and derivation on synthetic text (just past each tolerance, unequal values in both orders
where a worst is picked, a missing name and a garbled number fail), then 3 ngspice runs on the S1 cell
at tt (Gm at code 16, the replica at 20 mV, THD)."""
import math
from pathlib import Path

import pytest

from jelly_gm import cell, kit, netlist, otasim

ROOT = Path(__file__).resolve().parent.parent
S1 = ROOT / "docs" / "sizing_S1.json"
UT27 = otasim.ut_v(27.0)


@pytest.fixture(scope="module")
def s1():
    return cell.from_record(S1)


def _runner(text):
    """A stand-in for kit.run_deck that answers every deck with `text` (the same parse and check)."""
    decks = []

    def run(deck_text, workdir, names):
        decks.append(deck_text)
        return otasim.figures_of_text(text, names)
    run.decks = decks
    return run


# ---- parse -------------------------------------------------------------------------------------------

def test_missing_name_fails():
    with pytest.raises(kit.KitError, match="gm_im_s"):
        otasim.figures_of_text("gm_re_s = 6.5e-06\n", otasim.GM_NAMES)


@pytest.mark.parametrize("bad", ["nan", "1.2.3", "6.5e-06 S", "e-6", ""])
def test_garbled_number_fails(bad):
    with pytest.raises(kit.KitError):
        otasim.figures_of_text(f"gm_re_s = {bad}\ngm_im_s = -1e-07\n", otasim.GM_NAMES)


def test_fill_fails_on_a_missing_or_unused_field():
    assert otasim.fill("a <<x>> b", {"x": 1}) == "a 1 b"
    with pytest.raises(ValueError):
        otasim.fill("a <<x>> <<y>>", {"x": 1})
    with pytest.raises(ValueError):
        otasim.fill("a <<x>>", {"x": 1, "z": 2})


def test_every_template_fills_for_every_gate(tmp_path):
    c = otasim.kit.corner("tt")
    for gate in cell.GATES:
        p = cell.from_record(S1, gate=gate)
        for text in (otasim.op_deck(p, tmp_path / "n.spice", c, 1e-7),
                     otasim.deck("ota_ac.sp", p, tmp_path / "n.spice", c,
                                 dict(otasim.bench_values(p, 1e-7), f_hz="1000", dcm_v="0"))):
            assert not otasim._FIELD.search(text) and ".lib cornerMOShv.lib mos_tt" in text
            assert ("VTR TRACK 0 {vdd}" in text) == (gate == "sense_held")
            assert "XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos" in text


def test_bench_reference_is_100_times_the_mirrors_reference(s1):
    b = otasim.bench_values(s1, 1.8e-7)
    assert b["ref_ng"] == 100 * s1["mirror"]["ref_fingers"]
    assert b["ref_w"] == netlist._fmt_m(s1["mirror"]["w_finger_m"] * b["ref_ng"])
    assert b["reference_scale"] == 100


def test_i_ref_per_code(s1):
    assert otasim.i_ref_a(s1, 16, 1.0) == pytest.approx(3.16471e-9 * 58)
    assert otasim.i_ref_a(s1, 0, 0.85) == pytest.approx(0.85 * 3.16471e-9 * 29)
    for bad in (32, -1, 2.5):
        with pytest.raises(ValueError):
            otasim.i_ref_a(s1, bad, 1.0)
    with pytest.raises(ValueError):
        otasim.i_ref_a(s1, 16, 0.0)


def test_v1_cell_is_refused():
    with pytest.raises(kit.KitError):
        otasim.load_cell(ROOT / "cells" / "ota.json")


# ---- region ------------------------------------------------------------------------------------------

def test_region_just_past_vdsat_in_strong_inversion():
    assert otasim.region("tail", 0.1601, 0.16, 0.13, UT27) == "saturated"
    assert otasim.region("tail", 0.1599, 0.16, 0.13, UT27) == "triode"


def test_region_weak_inversion_4_ut():
    just = otasim.WI_VDS_UT * UT27
    # below |Vdsat| but in weak inversion: 4 U_T decides
    assert otasim.region("pair", just * 1.001, 0.2, -0.1, UT27) == "saturated"
    assert otasim.region("pair", just * 0.999, 0.2, -0.1, UT27) == "triode"
    # the same VDS in strong inversion is below Vdsat
    assert otasim.region("pair", just * 1.001, 0.2, 0.05, UT27) == "triode"


def test_region_exempts_m3_the_switch_and_inner_stack_units():
    assert otasim.region("degen", 1e-4, 0.1, -0.1, UT27) == "exempt"
    assert otasim.region("hold_switch", 1e-4, 0.1, 1.0, UT27) == "exempt"
    assert otasim.region("sink", 0.02, 0.2, 0.2, UT27, stack_inner=True) == "exempt"
    assert otasim.region("sink", 0.02, 0.2, 0.2, UT27, stack_inner=False) == "triode"


def test_region_garbled_fails():
    with pytest.raises(kit.KitError):
        otasim.region("tail", float("nan"), 0.1, 0.1, UT27)


def _op_text(p, overrides=None):
    lines = ["idd_a = 1.93e-06", "v_s1_v = 2.3035", "v_x_v = 2.3031", "v_g3_v = 1.3924", "idd_gen_a = 8.9e-07",
             "v_nbias_v = 0.8622"]
    for d in otasim._mos(p):
        n = d["name"].lower()
        vals = {"ids": 1e-7, "vds": 0.9, "vdss": 0.1, "vgt": -0.1, "vgs": 0.9}
        vals.update((overrides or {}).get(d["name"], {}))
        lines += [f"{n}_{q} = {v:.6e}" for q, v in vals.items()]
    return "\n".join(lines) + "\n"


def test_op_derive_flags_a_device_out_of_saturation(s1, tmp_path):
    o = otasim.op(s1, tmp_path / "n.spice", "tt", 1e-7, tmp_path, run=_runner(_op_text(s1)))
    assert o["all_saturated"] and o["idd_a"] == 1.93e-6 and o["v_g3_v"] == 1.3924
    bad = _op_text(s1, {"MT2": {"vds": 0.099, "vgt": 0.1}})
    o = otasim.op(s1, tmp_path / "n.spice", "tt", 1e-7, tmp_path, run=_runner(bad))
    assert not o["all_saturated"] and o["not_saturated"] == ["MT2"]
    # an inner sink unit at 20 mV is exempt; the sink's drain-end unit MK1 at 20 mV is not
    inner = _op_text(s1, {"MK3": {"vds": 0.02, "vgt": 0.2}})
    assert otasim.op(s1, tmp_path / "n.spice", "tt", 1e-7, tmp_path, run=_runner(inner))["all_saturated"]
    top = _op_text(s1, {"MK1": {"vds": 0.02, "vgt": 0.2}})
    assert otasim.op(s1, tmp_path / "n.spice", "tt", 1e-7, tmp_path, run=_runner(top))["not_saturated"] == ["MK1"]


def test_op_missing_device_figure_fails(s1, tmp_path):
    text = _op_text(s1).replace("mx7_vdss", "mx7_vdsx")
    with pytest.raises(kit.KitError, match="mx7_vdss"):
        otasim.op(s1, tmp_path / "n.spice", "tt", 1e-7, tmp_path, run=_runner(text))


# ---- Gm, trim, node-CM ---------------------------------------------------------------------------------

def test_gm_derive_phase():
    g = otasim.gm_derive({"gm_re_s": 6e-6, "gm_im_s": -6e-6 * math.tan(math.radians(1.0))})
    assert g["gm_s"] == 6e-6 and g["gm_phase_deg"] == pytest.approx(-1.0)
    with pytest.raises(kit.KitError):
        otasim.gm_derive({"gm_re_s": float("inf"), "gm_im_s": 0.0})


def test_gm_codes_feed_each_codes_reference(s1, tmp_path):
    run = _runner("gm_re_s = 6e-06\ngm_im_s = 0\n")
    out = otasim.gm_codes(s1, tmp_path / "n.spice", "tt", 0.9, tmp_path, run=run)
    assert len(run.decks) == 3
    for code, text in zip((0, 16, 31), run.decks):
        assert f"iref={0.9 * 3.16471e-9 * s1['bench']['units_by_code'][code]:.6e}" in text
    assert out["trim_low_pct"] == 0.0 and out["trim_high_pct"] == 0.0


def test_trim_derive():
    t = otasim.trim_derive({0: 3e-6, 16: 6e-6, 31: 9e-6})
    assert t["trim_low_pct"] == pytest.approx(-50) and t["trim_high_pct"] == pytest.approx(50)
    with pytest.raises(kit.KitError):
        otasim.trim_derive({0: 3e-6, 16: 0.0, 31: 9e-6})


def test_node_cm_slopes_and_the_worst_in_both_orders():
    d = otasim.DCM_V
    a = otasim.node_cm_derive(1.0, 1 + 0.2 * d, 1 - 0.1 * d)          # up steeper
    assert a["slope_up_per_v"] == pytest.approx(0.2) and a["slope_down_per_v"] == pytest.approx(0.1)
    assert a["slope_worst_per_v"] == pytest.approx(0.2)
    b = otasim.node_cm_derive(1.0, 1 + 0.1 * d, 1 + 0.3 * d)          # down steeper, of the other sign
    assert b["slope_down_per_v"] == pytest.approx(-0.3) and b["slope_worst_per_v"] == pytest.approx(-0.3)
    with pytest.raises(kit.KitError):
        otasim.node_cm_derive(0.0, 1.0, 1.0)


def test_node_cm_the_same_as_the_case_bench():
    """tests/cases/ota_node_cm.sp: slope_down = (1 - Gm(-2 mV)/Gm(0))/2 mV, the same as ours."""
    g0, gd = 6.5e-6, 6.4e-6
    assert otasim.node_cm_derive(g0, g0, gd)["slope_down_per_v"] == pytest.approx((1 - gd / g0) / 2e-3)


# ---- THD ---------------------------------------------------------------------------------------------

def _h(h1a, h1=1e-6, h2=0.0, h3=1e-8, h4=0.0, h5=1e-9):
    return {"h1a_a": h1a, "h1_a": h1, "h2_a": h2, "h3_a": h3, "h4_a": h4, "h5_a": h5}


def test_thd_value():
    t = otasim.thd_derive(_h(1e-6))
    assert t["thd_db"] == pytest.approx(10 * math.log10((1e-8 ** 2 + 1e-9 ** 2) / 1e-12))
    assert t["hd3_db"] == pytest.approx(-40.0) and t["hd2_db"] == -math.inf


def test_thd_settling_just_past_the_tolerance_both_signs():
    tol = otasim.SETTLE_REL
    for sign in (1, -1):
        otasim.thd_derive(_h(1e-6 * (1 + sign * tol * 0.99)))
        with pytest.raises(kit.KitError, match="not settled"):
            otasim.thd_derive(_h(1e-6 * (1 + sign * tol * 1.01)))


def test_thd_without_fundamental_or_harmonics_fails():
    with pytest.raises(kit.KitError):
        otasim.thd_derive(_h(0.0, h1=0.0))
    with pytest.raises(kit.KitError):
        otasim.thd_derive(_h(1e-6, h3=0.0, h5=0.0))
    with pytest.raises(kit.KitError):
        otasim.figures_of_text("h1a_a = 1e-6\nh1_a = 1e-6\nh2_a = 0\nh3_a = nan\nh4_a = 0\nh5_a = 0\n", otasim.THD_NAMES)


def test_thd_deck_windows(s1, tmp_path):
    run = _runner("h1a_a = 1e-6\nh1_a = 1e-6\nh2_a = 0\nh3_a = 1e-8\nh4_a = 0\nh5_a = 0\n")
    otasim.thd(s1, tmp_path / "n.spice", "tt", 1e-7, 0.1, tmp_path, run=run)
    text = run.decks[0]
    assert "tran 2e-09 1.2e-05 4e-06 2e-09" in text and "va=0.05 " in text and "(tv lt 8e-06-2e-09/2)" in text


# ---- replica (DR-30) -----------------------------------------------------------------------------------

def test_replica_derive_and_bad_inputs():
    r = otasim.replica_derive(0.9e-7, 0.02, 5e-6)
    assert r["gm_eff_s"] == pytest.approx(4.5e-6) and r["error_pct"] == pytest.approx(-10.0)
    for args in ((1e-7, 0.0, 5e-6), (1e-7, 0.02, 0.0), (float("nan"), 0.02, 5e-6)):
        with pytest.raises(kit.KitError):
            otasim.replica_derive(*args)


def test_replica_worst_in_both_orders():
    a = {0.02: {"error_pct": -1.0}, 0.1: {"error_pct": -13.0}}
    b = {0.02: {"error_pct": -13.0}, 0.1: {"error_pct": 2.0}}
    assert otasim.replica_worst(a) == (0.1, -13.0)
    assert otasim.replica_worst(b) == (0.02, -13.0)
    with pytest.raises(kit.KitError):
        otasim.replica_worst({})


# ---- ngspice on the S1 cell at tt: 3 runs ------------------------------------------------------------------

@pytest.fixture(scope="module")
def s1_net(s1, tmp_path_factory):
    d = tmp_path_factory.mktemp("s1")
    net = d / "ota.spice"
    net.write_text(netlist.ota_subckt(s1))
    return d, net


def test_s1_gm_code16_and_replica_at_20mv(s1, s1_net):
    """ngspice runs: 2 (AC at 1 kHz, op at v_id = 20 mV). Gm within 15 % of the record's 6.13 uS (the
    model's need at code 16); the replica at 20 mV within -3...0 % of it (design review DR-30: -0.7 %)."""
    d, net = s1_net
    iref = otasim.i_ref_a(s1, 16, 1.0)
    g = otasim.gm(s1, net, "tt", iref, d / "gm")
    print(f"gm16_s = {g['gm_s']:.4e}")
    assert abs(g["gm_s"] / 6.13e-6 - 1) < 0.15
    r = otasim.replica(s1, net, "tt", iref, [0.02], g["gm_s"], d / "rep")[0.02]
    print(f"replica_20mv_error_pct = {r['error_pct']:.3f}")
    assert -3.0 < r["error_pct"] < 0.0


def test_s1_thd_settles(s1, s1_net):
    """ngspice runs: 1 (transient, 12 us at 2 ns). The run must settle (thd_derive) and the THD lie
    below -30 dB at 107 mV peak (the record's tt node swing)."""
    d, net = s1_net
    t = otasim.thd(s1, net, "tt", otasim.i_ref_a(s1, 16, 1.0), 0.107, d / "thd")
    print(f"thd_db = {t['thd_db']:.2f}")
    assert t["thd_db"] < -30.0 and abs(t["settle_rel"]) < otasim.SETTLE_REL


def test_measure_runs_each_deck_once(s1, tmp_path):
    """The full set on a stand-in runner: 11 decks at code 16 (op, 3 Gm, phase, 2 node-CM, THD, 3 replica),
    12 at another code; the replica's worst is the 100 mV one."""
    text = _op_text(s1) + "gm_re_s = 6e-06\ngm_im_s = -1e-07\nidiff_a = 5e-10\n" + \
        "h1a_a = 1e-6\nh1_a = 1e-6\nh2_a = 0\nh3_a = 1e-8\nh4_a = 0\nh5_a = 0\n"
    run = _runner(text)
    m = otasim.measure(s1, tmp_path / "n.spice", "tt", 1.0, 0.1, 1e6, tmp_path, run=run)
    assert m["runs"] == len(run.decks) == 11
    assert m["replica_worst_vref_v"] == 0.1 and m["replica"][0.02]["gm_eff_s"] == pytest.approx(2.5e-8)
    run = _runner(text)
    assert otasim.measure(s1, tmp_path / "n.spice", "tt", 1.0, 0.1, 1e6, tmp_path, code=10, run=run)["runs"] == 12


def test_small_signal_benches_set_tight_op_tolerances():
    """The node-CM slope reads Gm to 1e-5: with ngspice's reltol 1e-3 it read +0.105 / -0.089 1/V at ff_cold
    where reltol 1e-6 gives -0.021 / -0.021 1/V (docs/ota.md section 11.2)."""
    for name in ("ota_ac.sp", "ota_dc.sp", "ota_op.sp"):
        text = (otasim.BENCHES / name).read_text()
        assert ".options reltol=1e-6 " in text, name
