"""Tests of the power-up bench (jelly_gm/powerup.py; design review DR-37, DR-40; docs/ota.md §12): derive() on
made-up figures (each node just past and just inside 1 mV, unequal errors in both orders, missing and garbled
figures, an end not settled, different draws), failed and untrusted runs through stand-in runners (they must
fail, never land), the decks' text; then two ngspice runs (one transient, one op) at tt, code 17, on the 1 Mb/s
judged record's candidate (run J3); and the listed miss: the TRACK time at ff_cold against DR-40's 8 us settle
count (two runs, a strict xfail)."""
import math
from pathlib import Path

import pytest

from jelly_gm import cell, kit, mcspread, netlist, otasim, powerup

ROOT = Path(__file__).resolve().parent.parent
J3 = ROOT / "tests" / "cases" / "sizing_1e6_j3.json"   # run J3's record (tests/cases/j3_candidate_ota.md)
TOL = 1e-4                      # a Gm tolerance of 0.1 mV for the made-up runs
OP_V = {"g3": 1.398, "g3h": 1.398, "x": 2.319, "ncm": 0.8927, "nbias": 0.8915, "s1": 2.319, "pbias": 2.359,
        "outp": 1.4}


def figures(err=None, **over):
    """(transient, op) figures of a made-up run: the op at OP_V, the end at OP_V + err[node]; settled, the
    same draw, TRACK times of 11 and 9 us; `over` replaces a transient figure."""
    err = err or {}
    op = {f"v_{n}_v": v for n, v in OP_V.items()}
    op.update({"i_tail_a": 7.0e-7, "i_feed_a": 8.9e-8, "i_sink_a": 8.9e-8, "idd_a": 1.85e-6, "idd_gen_a": 8.9e-7,
               "dvt_tail_v": 1e-4, "dvt_feed_v": -1e-3, "dvt_sink_v": 2e-4})
    tran = dict(op)
    tran.update({f"v_{n}_v": OP_V[n] + err.get(n, 0.0) for n in OP_V})
    tran.update({f"drift_{n}_v": 1e-7 for n in powerup.NODES})
    tran.update(x_above_s1_max_v=0.11, x_below_vdd_min_v=0.9, g3h_ramp_end_v=1.6, ea_max_v=0.2, t_track_s=11e-6,
                t_track_1mv_s=9e-6)
    tran.update(over)
    return tran, op


# ---- derive: the 1 mV limit on each node --------------------------------------------------------------------

@pytest.mark.parametrize("node", powerup.NODES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_one_millivolt_fails(node, sign):
    r = powerup.derive(*figures({node: sign * 1.0005e-3}), TOL)
    assert r["landed"] is False
    assert r["worst_node"] == node


@pytest.mark.parametrize("node", powerup.NODES)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_one_millivolt_lands(node, sign):
    r = powerup.derive(*figures({node: sign * 0.9995e-3}), TOL)
    assert r["landed"] is True
    assert r["error_v"][node] == pytest.approx(sign * 0.9995e-3, abs=1e-12)


def test_unequal_errors_in_both_orders_pick_the_worst_node():
    a = powerup.derive(*figures({"g3": 0.4e-3, "x": -0.7e-3}), TOL)
    b = powerup.derive(*figures({"g3": -0.7e-3, "x": 0.4e-3}), TOL)
    assert (a["worst_node"], a["worst_error_v"]) == ("x", pytest.approx(-0.7e-3))
    assert (b["worst_node"], b["worst_error_v"]) == ("g3", pytest.approx(-0.7e-3))
    assert powerup.worst_node({"ncm": 2e-4, "nbias": -3e-4}) == ("nbias", -3e-4)
    assert powerup.worst_node({"nbias": -3e-4, "ncm": 2e-4}) == ("nbias", -3e-4)


def test_one_node_past_among_others_inside_fails():
    r = powerup.derive(*figures({"g3": 0.2e-3, "g3h": 0.2e-3, "x": 0.1e-3, "ncm": 1.2e-3, "nbias": 0.0}), TOL)
    assert r["landed"] is False and r["worst_node"] == "ncm"


# ---- derive: missing, garbled, unsettled, other draws ------------------------------------------------------

@pytest.mark.parametrize("name", ["v_g3_v", "v_g3h_v", "v_x_v", "v_ncm_v", "v_nbias_v", "t_track_s", "drift_g3h_v",
                                  "dvt_sink_v", "i_tail_a"])
def test_a_missing_transient_figure_fails(name):
    tran, op = figures()
    del tran[name]
    with pytest.raises(kit.KitError, match=name):
        powerup.derive(tran, op, TOL)


@pytest.mark.parametrize("name", ["v_g3_v", "v_ncm_v", "v_nbias_v", "idd_a", "dvt_feed_v"])
def test_a_missing_op_figure_fails(name):
    tran, op = figures()
    del op[name]
    with pytest.raises(kit.KitError, match=name):
        powerup.derive(tran, op, TOL)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1.398", None, True])
def test_a_garbled_figure_fails(bad):
    tran, op = figures()
    tran["v_g3h_v"] = bad
    with pytest.raises(kit.KitError, match="v_g3h_v"):
        powerup.derive(tran, op, TOL)


@pytest.mark.parametrize("text", ["v_g3_v = 1.398 V\n", "v_g3_v = 1.3.98\n", "v_g3_v = \n", ""])
def test_a_garbled_printed_line_is_no_figure(text):
    with pytest.raises(kit.KitError, match="v_g3_v"):
        otasim.figures_of_text(text, ["v_g3_v"])


def test_an_end_not_settled_fails_and_one_just_settled_passes():
    lim = powerup.DRIFT_OF_TOL * TOL
    powerup.derive(*figures(drift_g3h_v=0.999 * lim), TOL)
    with pytest.raises(kit.KitError, match="not settled"):
        powerup.derive(*figures(drift_g3h_v=1.001 * lim), TOL)


def test_different_draws_fail():
    with pytest.raises(kit.KitError, match="drew different"):
        powerup.derive(*figures(dvt_sink_v=2.0001e-4), TOL)


def test_a_negative_track_time_fails():
    with pytest.raises(kit.KitError, match="t_track_s"):
        powerup.derive(*figures(t_track_s=-1e-9), TOL)


@pytest.mark.parametrize("tol", [0.0, -1e-4, 1.0001e-3, math.nan])
def test_a_tolerance_outside_its_range_fails(tol):
    with pytest.raises(ValueError):
        powerup.derive(*figures(), tol)


# ---- runs through stand-in runners -------------------------------------------------------------------------

@pytest.fixture(scope="module")
def j3():
    return cell.from_record(J3, candidate=True)


@pytest.fixture(scope="module")
def j3_net(j3, tmp_path_factory):
    d = tmp_path_factory.mktemp("j3pu")
    net = d / "ota.spice"
    net.write_text(netlist.ota_subckt(j3))
    return net


def _stand_in(text_of, err=None):
    """A runner answering the transient with text_of(seed, 'tran') and the op with text_of(seed, 'op'), read by
    otasim.figures_of_text (run_deck's parse and check); None fails the run."""
    def run(deck_text, workdir, names):
        seed = next((int(l.split("=")[1]) for l in deck_text.splitlines() if l.startswith(".options seed=")), None)
        text = text_of(seed, "tran" if " uic" in deck_text else "op")
        if text is None:
            raise kit.KitError(f"ngspice failed in {workdir}")
        return otasim.figures_of_text(text, names)
    return run


def _text(figs):
    return "".join(f"{k} = {v:.12e}\n" for k, v in figs.items())


def test_a_landed_run_through_stand_ins(j3, j3_net, tmp_path):
    tran, op = figures({"g3": 3e-6})
    run = _stand_in(lambda s, kind: _text(tran if kind == "tran" else op))
    r = powerup.run(j3, j3_net, "tt", 17, 1.0, tmp_path, tol_gm_v=TOL, run_tran=run, run_op=run)
    assert r["landed"] and r["error_v"]["g3"] == pytest.approx(3e-6, abs=1e-12)


@pytest.mark.parametrize("kind", ["tran", "op"])
def test_a_failed_run_fails(j3, j3_net, tmp_path, kind):
    tran, op = figures()
    run = _stand_in(lambda s, k: None if k == kind else _text(tran if k == "tran" else op))
    with pytest.raises(kit.KitError, match="ngspice failed"):
        powerup.run(j3, j3_net, "tt", 17, 1.0, tmp_path, tol_gm_v=TOL, run_tran=run, run_op=run)


def test_a_printed_figure_left_out_fails_the_run(j3, j3_net, tmp_path):
    tran, op = figures()
    del tran["v_x_v"]
    run = _stand_in(lambda s, k: _text(tran if k == "tran" else op))
    with pytest.raises(kit.KitError, match="v_x_v"):
        powerup.run(j3, j3_net, "tt", 17, 1.0, tmp_path, tol_gm_v=TOL, run_tran=run, run_op=run)


LOG_TRAN_OP = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
               "Warning: source stepping failed\nNote: Transient op finished successfully\n")


def test_an_op_found_by_the_transient_op_fails(j3, j3_net, tmp_path, monkeypatch):
    tran, op = figures()

    def fake_run_deck(deck_text, workdir, names):
        Path(workdir).mkdir(parents=True, exist_ok=True)
        (Path(workdir) / "ngspice.out").write_text(LOG_TRAN_OP)
        return otasim.figures_of_text(_text(op), names)
    monkeypatch.setattr(kit, "run_deck", fake_run_deck)
    run = _stand_in(lambda s, k: _text(tran))
    with pytest.raises(kit.KitError, match="not trusted"):
        powerup.run(j3, j3_net, "tt", 17, 1.0, tmp_path, tol_gm_v=TOL, run_tran=run,
                    run_op=mcspread.run_deck_checked)


def test_seeds_list_a_failed_and_a_missed_seed_never_land(j3, j3_net, tmp_path, monkeypatch):
    monkeypatch.setattr(powerup, "gm_tolerance_v", lambda *a: TOL)

    def text_of(seed, kind):
        if seed == 2:
            return None
        tran, op = figures({"x": 1.5e-3} if seed == 3 else {"g3h": seed * 1e-5})
        return _text(tran if kind == "tran" else op)
    run = _stand_in(text_of)
    res = powerup.run_seeds(j3, j3_net, "tt", 17, 1.0, [1, 2, 3, 4], tmp_path, run_tran=run, run_op=run)
    s = powerup.seeds_summary(res)
    assert [r["seed"] for r in res] == [1, 2, 3, 4]
    assert s["n"] == 4 and s["n_landed"] == 2 and list(s["failed"]) == [2] and s["not_landed"] == [3]
    assert s["landed_all"] is False
    assert s["node"]["x"]["worst_seed"] == 3 and s["node"]["g3h"]["worst_seed"] == 4


def test_seeds_summary_worst_in_both_orders():
    def r(seed, e):
        return {"seed": seed, "landed": True, "error_v": dict({n: 0.0 for n in powerup.NODES}, g3=e),
                "t_track_s": 1e-5 + seed * 1e-7, "x_above_s1_max_v": 0.1, "x_below_vdd_min_v": 0.9}
    a = powerup.seeds_summary([r(1, 2e-4), r(2, -5e-4), r(3, 1e-4)])
    b = powerup.seeds_summary([r(3, 1e-4), r(2, -5e-4), r(1, 2e-4)])
    assert a["node"]["g3"]["worst_seed"] == b["node"]["g3"]["worst_seed"] == 2
    assert a["t_track_max_seed"] == b["t_track_max_seed"] == 3
    assert a["landed_all"] and b["landed_all"]


def test_no_seed_or_a_repeated_seed_fails(j3, j3_net, tmp_path):
    for seeds in ([], [1, 1]):
        with pytest.raises(ValueError):
            powerup.run_seeds(j3, j3_net, "tt", 17, 1.0, seeds, tmp_path)


# ---- the decks ----------------------------------------------------------------------------------------------

def _elements(text):
    return [l for l in text.splitlines() if l[:1] in ("V", "B", "X")]


def test_decks_ramp_the_sources_and_share_their_elements(j3, j3_net):
    iref = otasim.i_ref_a(j3, 17, 1.0)
    tran = powerup.deck(j3, j3_net, "tt", iref, TOL, seed=5)
    op = powerup.op_deck(j3, j3_net, "tt", iref, seed=5)
    for name in ("VDD VDD 0", "VDDB VDDB 0", "VDDG VDDG 0", "VTR TRACK 0", "VCMS VCM 0"):
        line = next(l for l in tran.splitlines() if l.startswith(name + " "))
        assert line.endswith("pwl(0 0 {tr} {vdd})") or line.endswith("pwl(0 0 {tr} {vcm})")
    assert any(l.startswith("tran ") and l.endswith(" uic") for l in tran.splitlines())
    assert [l.split()[0] for l in _elements(tran)] == [l.split()[0] for l in _elements(op)]
    for text in (tran, op):
        assert ".options seed=5" in text.splitlines()
        assert ".lib cornerMOShv.lib mos_tt_mismatch" in text.splitlines()
        assert "set num_threads=1" in text.splitlines()
        assert next(l for l in text.splitlines() if l.startswith("XR ")).endswith("mm_ok=0")
        assert next(l for l in text.splitlines() if l.startswith("XGEN ")).endswith("mm_ok=0")
    assert ".options seed" not in powerup.deck(j3, j3_net, "tt", iref, TOL)


def test_a_source_without_its_line_fails():
    with pytest.raises(kit.KitError, match="0 lines"):
        powerup._ramped("* no TRACK port", "VTR TRACK 0 {vdd}")


def test_a_cell_without_the_held_gate_fails(j3_net):
    c = cell.from_record(J3, gate="sense", candidate=True)
    with pytest.raises(kit.KitError, match="sense_held"):
        powerup.deck(c, j3_net, "tt", 5e-7, TOL)


# ---- ngspice: the J3 candidate's cell at tt, code 17 (two runs) -------------------------------------------------

def test_j3_powers_up_at_tt(j3, j3_net, tmp_path):
    """ngspice runs: 2 (the transient and the DC op). The cell lands within 1 mV on every node, G3H having
    started at 0 V, and its TRACK time is positive (G3H is still settling after the ramp)."""
    r = powerup.run(j3, j3_net, "tt", 17, 1.0, tmp_path)
    print("error_v = " + " ".join(f"{n} {e:.3e}" for n, e in r["error_v"].items()))
    print(f"t_track_s = {r['t_track_s']:.4g}  t_track_1mv_s = {r['t_track_1mv_s']:.4g}  tol_gm_v = {r['tol_gm_v']:.4g}")
    assert r["landed"] is True
    assert all(abs(e) <= powerup.LAND_V for e in r["error_v"].values())
    assert 0 < r["t_track_1mv_s"] < r["t_track_s"] < powerup.T_SETTLE_S - powerup.T_WIN_S
    assert abs(r["op_v"]["g3h"] - r["op_v"]["g3"]) < 1e-6


@pytest.mark.xfail(strict=True, reason="listed miss (docs/ota.md §12.4, §12.6; runs PU3, PU16): at ff_cold, code 11, "
                   "the TRACK time after a 10 us ramp is 21.96 us (26.43 us after a 1 us ramp), past DR-40's settle "
                   "count of 8 us (architecture §2.7)")
def test_track_time_within_dr40_settle_count_at_ff_cold(j3, j3_net, tmp_path):
    """ngspice runs: 2. V(G3H) within 0.2 % of Gm of its end value no later than 8 us after the supply's end."""
    r = powerup.run(j3, j3_net, "ff_cold", 11, j3["bench"]["bias_factor"]["ff_cold"], tmp_path)
    assert r["landed"]
    assert r["t_track_s"] <= 8e-6


R2 = ROOT / "docs" / "sizing_1e6.json"                # run R2's record (docs/sizing.md section 9.6)


@pytest.fixture(scope="module")
def r2(tmp_path_factory):
    c = cell.from_record(R2, candidate=True)
    d = tmp_path_factory.mktemp("r2")
    (d / "ota.spice").write_text(netlist.ota_subckt(c))
    return c, d / "ota.spice"


@pytest.mark.parametrize("which, code", [("j3", 11), ("r2", 11)])
@pytest.mark.parametrize("t_ramp_s", [1e-6, 10e-6])
def test_track_time_within_the_fsms_first_hold_count_at_ff_cold(j3, j3_net, r2, tmp_path, t_ramp_s, which, code):
    """ngspice runs: 2 each. The design's wait before the first hold: TRACK high through reset and for
    FSM_TRACK_PERIODS x T_REF_S = 256 x 15/64 us = 60 us (jelly_gm.optimize; architecture §2.7): V(G3H) within
    0.2 % of Gm of its end value by then, at ff_cold after a 1 us and a 10 us supply ramp, on J3's candidate
    (runs PU16, PU3: 26.43 and 21.96 us) and on run R2's (PU23, PU22: 47.4 and 42.7 us)."""
    from jelly_gm import optimize
    wait_s = optimize.FSM_TRACK_PERIODS * optimize.T_REF_S
    c, net = (j3, j3_net) if which == "j3" else r2
    r = powerup.run(c, net, "ff_cold", code, c["bench"]["bias_factor"]["ff_cold"], tmp_path, t_ramp_s=t_ramp_s)
    assert r["landed"]
    assert r["t_track_s"] <= wait_s


# ---- the probe of a second state (the DC op started near it) --------------------------------------------------

@pytest.mark.parametrize("node", powerup.NODES)
def test_a_probe_just_past_one_millivolt_is_a_second_state(node):
    _, op = figures()
    past, _ = figures({node: -1.0005e-3})
    inside, _ = figures({node: 0.9995e-3})
    past = {k: v for k, v in past.items() if k in powerup.op_names()}
    inside = {k: v for k, v in inside.items() if k in powerup.op_names()}
    assert powerup.probe_derive(past, op)["second_state"] is True
    assert powerup.probe_derive(inside, op)["second_state"] is False


def test_a_probe_with_a_missing_figure_fails():
    _, op = figures()
    pr = dict(op)
    del pr["v_x_v"]
    with pytest.raises(kit.KitError, match="v_x_v"):
        powerup.probe_derive(pr, op)


def test_the_probe_deck_starts_near_the_second_state(j3, j3_net):
    text = powerup.op_deck(j3, j3_net, "ss_hot", 5e-7, nodeset=powerup.second_state_nodeset(3.0))
    assert ".nodeset v(xdut.x)=2.97 v(xdut.g3)=2.5 v(xdut.g3h)=2.5 v(nbias)=0" in text.splitlines()
    assert "* no nodeset" in powerup.op_deck(j3, j3_net, "ss_hot", 5e-7).splitlines()


def test_outputs_held_or_free(j3, j3_net):
    held = powerup.op_deck(j3, j3_net, "tt", 5e-7).splitlines()
    free = powerup.op_deck(j3, j3_net, "tt", 5e-7, outputs="free").splitlines()
    assert "VOP OUTP VCM 0" in held and "VON OUTN VCM 0" in held and "VOS OUTP OUTN 0" not in held
    assert "VOS OUTP OUTN 0" in free and "VOP OUTP VCM 0" not in free
    with pytest.raises(ValueError, match="outputs"):
        powerup.op_deck(j3, j3_net, "tt", 5e-7, outputs="open")


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-6 1 1e-6 2\n", "0 a 0 1 0 1 0 1 0 1\n"])
def test_a_garbled_or_short_wave_file_fails(tmp_path, text):
    f = tmp_path / "wave.txt"
    f.write_text(text)
    with pytest.raises((kit.KitError, ValueError)):
        powerup.read_wave(f)
