"""Tests of the lines' settling and the hold by ngspice (jelly_gm/linesim.py, design review DR-31, DR-38): the SAR's
largest jump's codes on made-up DAC tables (the largest in both orders); the settle figures of PBIAS and NBIAS on
made-up ngspice output (just inside and just past settled-before-the-end, never left the band, a missing or
garbled figure); the hold's Gm error (a non-positive Gm, a reference held before the lines settled); the
constraint covers() (just past the wait and just past the hold's tolerance, the slower line in both orders, a
missing or garbled figure); stand-in runners (the decks' hold instants, a failed run of either deck); the
sizing's call optimize.final_line on a stand-in (its verdict by covers, a failed run no pass); and one ngspice run (k = 1, tt, the S1 cell: gate sense with the NBIAS generator, no hold) against the model."""
import math
import re
from pathlib import Path

import pytest

from jelly_gm import cell, kit, linesim, netlist, optimize, otasim

ROOT = Path(__file__).resolve().parent.parent
S1 = ROOT / "docs" / "sizing_S1.json"
T_END = linesim.T_STEP_S + 100e-6          # a window of 100 us after the step
PBIAS = ("i_end_a = 7.8e-07\ni_start_a = 9.6e-07\ni_hold_a = 7.86e-07\ne_max_rel = 0.2267\nt_settle_s = {t}\n"
         "never_exceeded = 0\ngm_late_s = {gm}\n")
NBIAS = ("ik_end_a = 8.08e-08\nik_start_a = 9.9e-08\nik_hold_a = 8.15e-08\nek_max_rel = 0.2249\n"
         "t_settle_nbias_s = {tn}\nnbias_never_exceeded = 0\nv_nbias_end_v = 0.8932\n")
HOLD = "v_g3h_v = {vg}\nv_g3_v = 1.3986\n"


def _text(t="2.4e-05", tn="2.5e-05", gm="4.2e-06", vg="1.3973"):
    return PBIAS.format(t=t, gm=gm) + NBIAS.format(tn=tn) + HOLD.format(vg=vg)


def _figs(text, names=None):
    return otasim.figures_of_text(text, names or (linesim.NAMES + linesim.NBIAS_NAMES + linesim.HOLD_NAMES))


# ---- largest_jump_codes ------------------------------------------------------------------------------

def _table(u8, u24):
    """32 rising units (40 + code) with codes 8 and 24 lowered to u8 and u24 (a made-up table). The largest
    jump into code 8 comes from 16 (56 units; x = 0...7 go 16 -> 8), into code 24 from 25 (65 units; x = 24
    goes 25 -> 24)."""
    u = [40.0 + c for c in range(32)]
    u[8], u[24] = u8, u24
    return u


@pytest.mark.parametrize("units, pair", [
    (_table(20.0, 30.0), (16, 8)),     # 36/20 = 1.8 against 35/30 = 1.17
    (_table(30.0, 20.0), (25, 24)),    # 26/30 = 0.87 against 45/20 = 2.25: the other order
    (_table(20.0, 65.0 / 2.8 - 1e-6), (25, 24)),   # just past 16 -> 8's 1.8
    (_table(20.0, 65.0 / 2.8 + 1e-6), (16, 8)),    # just short of it
])
def test_largest_jump_codes_picks_the_pair_and_matches_sar_largest_jump(units, pair):
    got, jump = linesim.largest_jump_codes(units)
    assert got == pair
    assert jump == pytest.approx(optimize.sar_largest_jump(units)[0], rel=1e-12)
    a, b = got
    assert jump == pytest.approx(abs(units[b] - units[a]) / units[b])


def test_largest_jump_codes_on_the_s1_table():
    u = cell.from_record(S1)["bench"]["units_by_code"]
    pair, jump = linesim.largest_jump_codes(u)
    assert jump == pytest.approx(optimize.sar_largest_jump(u)[0])
    assert pair == (16, 8)


@pytest.mark.parametrize("bad", [[1.0] * 31, [0.0] + [1.0] * 31, [float("nan")] + [1.0] * 31])
def test_largest_jump_codes_refuses_a_bad_table(bad):
    with pytest.raises(ValueError):
        linesim.largest_jump_codes(bad)


# ---- the settle parse, PBIAS and NBIAS -------------------------------------------------------------------

LINES = {"pbias": (linesim.settle_derive, "t", "t_settle_s"), "nbias": (linesim.nbias_derive, "tn", "t_settle_nbias_s")}


@pytest.mark.parametrize("line", LINES)
def test_settle_just_inside_the_window(line):
    derive, key, out = LINES[line]
    t = linesim.SETTLED_FRACTION * 100e-6 * (1 - 1e-4)
    r = derive(_figs(_text(**{key: f"{t:.8e}"})), T_END)
    assert r[out] == pytest.approx(t)


@pytest.mark.parametrize("line", LINES)
def test_settle_just_past_the_window_is_not_settled(line):
    derive, key, _ = LINES[line]
    t = linesim.SETTLED_FRACTION * 100e-6 * (1 + 1e-4)
    with pytest.raises(linesim.LineError, match="not settled"):
        derive(_figs(_text(**{key: f"{t:.8e}"})), T_END)


@pytest.mark.parametrize("line", LINES)
@pytest.mark.parametrize("t", ["0", "-1e-06"])
def test_settle_non_positive_time_fails(line, t):
    derive, key, _ = LINES[line]
    with pytest.raises(linesim.LineError, match="not positive"):
        derive(_figs(_text(**{key: t})), T_END)


@pytest.mark.parametrize("line, flag", [("pbias", "never_exceeded"), ("nbias", "nbias_never_exceeded")])
def test_settle_never_left_the_band_fails(line, flag):
    derive, key, _ = LINES[line]
    text = _text(**{key: "0"}).replace(f"\n{flag} = 0", f"\n{flag} = 1")
    with pytest.raises(linesim.LineError, match="never left the band"):
        derive(_figs(text), T_END)


def test_the_residuals_at_the_hold_are_signed():
    f = _figs(_text())
    assert linesim.settle_derive(f, T_END)["r_tail_hold_rel"] == pytest.approx(7.86 / 7.8 - 1)
    assert linesim.nbias_derive(f, T_END)["r_sink_hold_rel"] == pytest.approx(8.15 / 8.08 - 1)


@pytest.mark.parametrize("name", linesim.NAMES + linesim.NBIAS_NAMES + linesim.HOLD_NAMES)
def test_settle_missing_figure_fails(name):
    lines = [x for x in _text().splitlines() if not x.startswith(name + " ")]
    with pytest.raises(kit.KitError, match=name):
        _figs("\n".join(lines))


@pytest.mark.parametrize("key", ["t", "tn", "gm", "vg"])
@pytest.mark.parametrize("bad", ["nan", "2.0.1e-05", "2e-05 s", ""])
def test_settle_garbled_figure_fails(key, bad):
    with pytest.raises(kit.KitError):
        _figs(_text(**{key: bad}))


@pytest.mark.parametrize("line", LINES)
def test_settle_infinite_figure_fails(line):
    derive, key, _ = LINES[line]
    f = _figs(_text())
    f[LINES[line][2]] = math.inf
    with pytest.raises(linesim.LineError):
        derive(f, T_END)


# ---- the hold's Gm error ----------------------------------------------------------------------------------

def _hold(gm_fsm=4.2055e-6, gm_long=4.2e-6, t_long=180e-6, slower=25e-6):
    fsm = _figs(_text(gm=f"{gm_fsm:.8e}", vg="1.39721"))
    long = _figs(_text(gm=f"{gm_long:.8e}", vg="1.39730"))
    return linesim.hold_derive(fsm, long, linesim.T_STEP_S + t_long, slower)


def test_hold_error_is_the_ratio_of_the_two_decks_gm():
    r = _hold()
    assert r["gm_hold_err_rel"] == pytest.approx(4.2055 / 4.2 - 1)
    assert r["dv_g3h_v"] == pytest.approx(-90e-6)


@pytest.mark.parametrize("which", ["gm_fsm", "gm_long"])
@pytest.mark.parametrize("gm", [0.0, -4.2e-6])
def test_hold_non_positive_gm_fails(which, gm):
    with pytest.raises(linesim.LineError, match="no Gm read"):
        _hold(**{which: gm})


def test_hold_reference_just_after_the_slower_line_settled():
    assert _hold(t_long=25e-6 * (1 + 1e-6), slower=25e-6)["gm_hold_err_rel"] > 0


def test_hold_reference_held_before_the_slower_line_settled_fails():
    with pytest.raises(linesim.LineError, match="no settled reference"):
        _hold(t_long=25e-6, slower=25e-6)


def test_hold_non_finite_figure_fails():
    fsm, long = _figs(_text()), _figs(_text())
    fsm["v_g3h_v"] = math.nan
    with pytest.raises(linesim.LineError):
        linesim.hold_derive(fsm, long, 181e-6, 25e-6)


# ---- the constraint -----------------------------------------------------------------------------------------

WAIT = 15e-6
STEP = 1 / 72


def _fig(tau_p=2e-6, tau_n=2e-6, err=0.0, nbias=True, held=True):
    return {"tau_s": tau_p, "tau_nbias_s": tau_n, "gm_hold_err_rel": err, "nbias": nbias, "held": held}


@pytest.mark.parametrize("scale, met", [(1 - 1e-6, True), (1 + 1e-6, False)])
@pytest.mark.parametrize("line", ["pbias", "nbias"])
def test_covers_the_slower_line_just_inside_and_just_past_the_wait(scale, met, line):
    tau = WAIT / optimize.SETTLE_TAUS * scale
    f = _fig(tau_p=tau, tau_n=1e-6) if line == "pbias" else _fig(tau_p=1e-6, tau_n=tau)
    r = linesim.covers(f, STEP, WAIT)
    assert r["slower_line"] == line and r["tau_slower_s"] == tau
    assert r["lines_met"] is met and r["met"] is met


@pytest.mark.parametrize("tau_p, tau_n, slower", [(3e-6, 2e-6, "pbias"), (2e-6, 3e-6, "nbias")])
def test_covers_picks_the_slower_line_in_both_orders(tau_p, tau_n, slower):
    r = linesim.covers(_fig(tau_p=tau_p, tau_n=tau_n), STEP, WAIT)
    assert r["slower_line"] == slower and r["needed_s"] == pytest.approx(optimize.SETTLE_TAUS * 3e-6)
    assert r["met"] is False                   # 18 us against 15 us, whichever line is the slower


def test_covers_with_a_margin_just_past():
    m = 1e-6
    tau = (WAIT - m) / optimize.SETTLE_TAUS
    assert linesim.covers(_fig(tau_p=tau * (1 - 1e-6)), STEP, WAIT, margin_s=m)["met"] is True
    assert linesim.covers(_fig(tau_p=tau * (1 + 1e-6)), STEP, WAIT, margin_s=m)["met"] is False


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale, met", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_covers_the_hold_just_inside_and_just_past_a_tenth_of_the_step(sign, scale, met):
    err = sign * linesim.HOLD_TOL_STEPS * STEP * scale
    r = linesim.covers(_fig(err=err), STEP, WAIT)
    assert r["lines_met"] is True and r["hold_met"] is met and r["met"] is met


def test_covers_without_a_hold_or_a_generator_judges_pbias_alone():
    r = linesim.covers({"tau_s": 2e-6, "nbias": False, "held": False}, STEP, WAIT)
    assert r["slower_line"] == "pbias" and r["hold_met"] is None and r["met"] is True


@pytest.mark.parametrize("fig", [
    {"tau_s": 2e-6, "nbias": True, "held": False},                              # NBIAS's tau missing
    {"tau_s": 2e-6, "tau_nbias_s": 2e-6, "nbias": True, "held": True},          # the hold's error missing
    {"tau_nbias_s": 2e-6, "gm_hold_err_rel": 0.0, "nbias": True, "held": True},  # PBIAS's tau missing
    {"tau_s": 2e-6, "tau_nbias_s": 2e-6, "gm_hold_err_rel": 0.0},                # what the cell has, missing
    _fig(tau_n=math.nan), _fig(err=math.nan), _fig(tau_p=0.0), _fig(tau_n="2 us"), _fig(err=None),
])
def test_covers_a_missing_or_garbled_figure_fails(fig):
    with pytest.raises(linesim.LineError, match="no verdict"):
        linesim.covers(fig, STEP, WAIT)


@pytest.mark.parametrize("step", [0.0, math.nan])
def test_covers_a_bad_step_fails(step):
    with pytest.raises(linesim.LineError, match="no verdict"):
        linesim.covers(_fig(), step, WAIT)


# ---- stand-in runners -----------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def s1():
    return cell.from_record(S1)


@pytest.fixture(scope="module")
def s1_held():
    return cell.from_record(S1, gate="sense_held")


def _net(c, tmp_path_factory, name):
    d = tmp_path_factory.mktemp(name)
    net = d / "ota.spice"
    net.write_text(netlist.ota_subckt(c))
    return d, net


@pytest.fixture(scope="module")
def s1_net(s1, tmp_path_factory):
    return _net(s1, tmp_path_factory, "s1line")


@pytest.fixture(scope="module")
def held_net(s1_held, tmp_path_factory):
    return _net(s1_held, tmp_path_factory, "s1held")


def test_failed_run_fails(s1, s1_net):
    d, net = s1_net

    def failed(deck_text, workdir, names):
        raise kit.KitError(f"ngspice failed in {workdir} (exit 1); see ngspice.out")
    with pytest.raises(kit.KitError, match="failed"):
        linesim.line_settle(s1, net, "tt", 1, 16, 8, 1 / 61, d / "failed", run=failed)


def test_a_failed_long_wait_run_fails(s1_held, held_net):
    d, net = held_net

    def run(deck_text, workdir, names):
        if Path(workdir).name == "wait_long":
            raise kit.KitError(f"ngspice failed in {workdir} (exit 1); see ngspice.out")
        return _figs(_text(), names)
    with pytest.raises(kit.KitError, match="wait_long"):
        linesim.line_settle(s1_held, net, "tt", 1, 16, 8, 1 / 61, d / "failed_long", run=run)


def test_line_settle_on_a_stand_in_runner(s1, s1_net):
    """The deck holds 8 + k OTAs, one generator on every NBIAS, the step's units and the switch falling at the
    step; tau = t/ln(10 j/s) for both lines; no hold, one run."""
    d, net = s1_net
    decks = []

    def run(deck_text, workdir, names):
        decks.append((deck_text, Path(workdir)))
        return _figs(_text(t="4e-05", tn="4.2e-05"), names)
    r = linesim.line_settle(s1, net, "tt", 2, 16, 8, 1 / 61, d / "stand_in", run=run)
    text = decks[0][0]
    assert text.count(" ota\n") == 10 and re.search(r"XP1 VDDP 0 INP1 INN1 OUTP1 OUTN1 VCM PBIAS NBIAS\s+ota", text)
    assert text.count("XGEN VDD 0 VCM PBIAS NBIAS nbias_gen") == 1 and "VTR" not in text
    u = s1["bench"]["units_by_code"]
    assert f"ng={u[16] - u[8]}\n" in text and f"ng={u[8]}\n" in text
    n = math.log(10 * (u[16] - u[8]) / u[8] * 61)
    assert r["tau_s"] == pytest.approx(4e-5 / n) and r["tau_nbias_s"] == pytest.approx(4.2e-5 / n)
    assert r["runs"] == 1 and r["held"] is False and "gm_hold_err_rel" not in r and r["hold_met"] is None
    assert r["slower_line"] == "nbias" and decks[0][1] == d / "stand_in"


def test_held_line_settle_runs_the_fsm_wait_and_a_long_wait(s1_held, held_net):
    """Two decks: TRACK of every OTA falls at the FSM's wait after the step in one, T_LONG_BEFORE_S before the
    window's end in the other; the Gm error is their Gm's ratio."""
    d, net = held_net
    decks = {}

    def run(deck_text, workdir, names):
        decks[Path(workdir).name] = deck_text
        gm = "4.21e-06" if Path(workdir).name == "wait_fsm" else "4.2e-06"
        return _figs(_text(gm=gm), names)
    r = linesim.line_settle(s1_held, net, "tt", 1, 16, 8, 1 / 61, d / "stand_in", run=run)
    t_hold = linesim.T_STEP_S + optimize.FSM_SETTLE_PERIODS * optimize.T_REF_S
    t_long = linesim.T_STEP_S + linesim.T_AFTER_S - linesim.T_LONG_BEFORE_S
    assert f"VTR TRACK 0 pwl(0 {{vdd}} {t_hold:.6g} {{vdd}}" in decks["wait_fsm"]
    assert f"VTR TRACK 0 pwl(0 {{vdd}} {t_long:.6g} {{vdd}}" in decks["wait_long"]
    assert decks["wait_fsm"].count("PBIAS NBIAS TRACK ota") == 9
    assert r["runs"] == 2 and r["gm_hold_err_rel"] == pytest.approx(4.21 / 4.2 - 1)
    assert r["t_hold_s"] == pytest.approx(t_hold) and r["hold_met"] is False    # 2.4e-3 against (1/61)/10


def test_a_longer_wait_moves_the_hold_and_the_verdict(s1_held, held_net):
    d, net = held_net
    decks = {}

    def run(deck_text, workdir, names):
        decks[Path(workdir).name] = deck_text
        return _figs(_text(t="2.4e-05", tn="2.46e-05"), names)
    wait = 128 * optimize.T_REF_S
    r = linesim.line_settle(s1_held, net, "tt", 1, 16, 8, 1 / 61, d / "wait128", run=run, wait_s=wait)
    assert f"VTR TRACK 0 pwl(0 {{vdd}} {linesim.T_STEP_S + wait:.6g} {{vdd}}" in decks["wait_fsm"]
    assert r["wait_s"] == pytest.approx(30e-6) and r["t_hold_s"] == pytest.approx(31e-6)
    n = math.log(10 * linesim.jump_rel(s1_held["bench"]["units_by_code"], 16, 8) * 61)
    assert r["tau_slower_s"] == pytest.approx(2.46e-5 / n)
    assert r["lines_met"] is True and r["needed_s"] < 30e-6        # 6 x 4.74 us = 28.4 us


def test_the_hold_must_fall_inside_the_window(s1_held, held_net):
    d, net = held_net
    c = kit.corner("tt")
    with pytest.raises(ValueError, match="hold"):
        linesim.line_deck(s1_held, net, c, 1, 16, 8, 1e-8, 1e-3, 101e-6, t_hold_s=101e-6)


# ---- one ngspice run -----------------------------------------------------------------------------------

def test_s1_lines_settle_within_2x_of_the_model(s1, s1_net):
    """ngspice runs: 1 (transient, 221 us at 20 ns max step, 9 OTAs and the generator). PBIAS's settle time is
    positive, below the window's end, and within a factor 2 of ln(10 jump/step) tau_model, tail_line's tau at
    code 8's current (the DAC as drawn: VBN from a unit diode at iu, whose own settling adds to the line's).
    NBIAS follows PBIAS through the generator: it settles after PBIAS, later by NBIAS's own tau (a lag that is
    ~tau_N where tau_N << tau_P) within a factor 2 of model_nbias's."""
    d, net = s1_net
    u = s1["bench"]["units_by_code"]
    (a, b), jump = linesim.largest_jump_codes(u)
    step = optimize.sar_largest_jump(u)[1]
    r = linesim.line_settle(s1, net, "tt", 1, a, b, step, d / "tt_k1")
    m = linesim.model_line(s1, "tt", 1, b)
    tau_model = m["tau_s"]
    model_s = optimize.settle_time_s(tau_model, jump, step)
    tau_n = linesim.model_nbias(s1, "tt", 1, b)["tau_s"]
    print(f"t_settle_s = {r['t_settle_s']:.4e} t_settle_nbias_s = {r['t_settle_nbias_s']:.4e} model_s = "
          f"{model_s:.4e} tau_s = {r['tau_s']:.4e} tau_model_s = {tau_model:.4e} lag_nbias_s = {r['lag_nbias_s']:.4e} "
          f"tau_nbias_model_s = {tau_n:.4e}")
    assert 0 < r["t_settle_s"] < r["t_end_s"] - linesim.T_STEP_S
    assert 0.5 < r["t_settle_s"] / model_s < 2.0
    assert 0.5 < r["lag_nbias_s"] / tau_n < 2.0


def test_model_nbias_is_the_line_over_the_generators_gm(s1):
    m = linesim.model_nbias(s1, "tt", 1, 8)
    assert m["ratio"] == 10 and m["c_nbias_f"] == pytest.approx((9 + 10) * m["c_stack_f"])
    assert m["tau_s"] == pytest.approx(m["c_nbias_f"] / m["gm_gen_s"])
    assert m["tau_floor_s"] < m["tau_s"] < 2 * m["tau_floor_s"]     # (9 + 10)/10 of the floor


def test_model_nbias_without_a_generator_fails(s1):
    c = dict(s1)
    c.pop("nbias_gen")
    with pytest.raises(ValueError, match="generator"):
        linesim.model_nbias(c, "tt", 1, 8)


# ---- the sizing's call: optimize.final_line through judge.simulate_line ------------------------------------

def _chosen(c, tau_model=2e-6):
    return {"k": 1, "full": {"params": c, "line": {"slowest_corner": "tt", "wait_s": 15e-6, "tau_s": tau_model}}}


@pytest.mark.parametrize("gm_fsm, met", [("4.2055e-06", True), ("4.21e-06", False)])
def test_final_line_judges_by_covers_with_the_margin(s1_held, tmp_path, monkeypatch, gm_fsm, met):
    """final_line keeps its fields (tau_s of PBIAS, ratio to the model, needed_us, wait_us) and takes met from
    covers: NBIAS the slower line (settled at 11 us against PBIAS's 10 us), 6 tau within 15 us less the sizing's
    margin; the hold at +1.31e-3 met and +2.38e-3 not, against a tenth of S1's finest step 1/61 (1.64e-3)."""
    real = linesim.line_settle

    def stand_in(*args, **kw):
        def run(deck_text, workdir, names):
            gm = gm_fsm if Path(workdir).name == "wait_fsm" else "4.2e-06"
            return _figs(_text(t="1.0e-05", tn="1.1e-05", gm=gm), names)
        return real(*args, **dict(kw, run=run))
    monkeypatch.setattr(linesim, "line_settle", stand_in)
    r = optimize.final_line(_chosen(s1_held), tmp_path, spec=None)
    step = optimize.sar_largest_jump(s1_held["bench"]["units_by_code"])[1]
    assert "error" not in r and r["slower_line"] == "nbias" and r["lines_met"] is True
    assert r["needed_us"] == pytest.approx(6e6 * r["tau_nbias_s"])
    assert r["needed_pbias_us"] == pytest.approx(6e6 * r["tau_s"])
    assert r["ratio_sim_over_model"] == pytest.approx(r["tau_s"] / 2e-6) and r["wait_us"] == pytest.approx(15.0)
    assert r["hold_tol_rel"] == pytest.approx(0.1 * step) and r["met"] is met


def test_final_line_a_failed_run_is_no_pass(s1_held, tmp_path, monkeypatch):
    def failed(*args, **kw):
        raise kit.KitError("ngspice failed (exit 1)")
    monkeypatch.setattr(linesim, "line_settle", failed)
    r = optimize.final_line(_chosen(s1_held), tmp_path, spec=None)
    assert r["met"] is False and "failed" in r["error"]
