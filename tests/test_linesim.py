"""Tests of the tail line's settling by ngspice (jelly_gm/linesim.py, design review DR-31): the SAR's largest
jump's codes on made-up DAC tables (the largest in both orders), the settle figures' parse on made-up
ngspice output (just inside and just past settled-before-the-end, never left the band, a missing or garbled
figure, a failed run), and one ngspice run (k = 1, tt, the S1 cell) against the model's tau-based figure."""
import math
from pathlib import Path

import pytest

from jelly_gm import cell, kit, linesim, netlist, optimize, otasim

ROOT = Path(__file__).resolve().parent.parent
S1 = ROOT / "docs" / "sizing_S1.json"
T_END = linesim.T_STEP_S + 100e-6          # a window of 100 us after the step
GOOD = ("i_end_a = 1.54e-06\ni_start_a = 1.98e-06\ne_max_rel = 0.2885\nt_settle_s = {t}\n"
        "never_exceeded = 0\n")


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


# ---- the settle parse -------------------------------------------------------------------------------

def _figs(text):
    return otasim.figures_of_text(text, linesim.NAMES)


def test_settle_just_inside_the_window():
    t = linesim.SETTLED_FRACTION * 100e-6 * (1 - 1e-4)
    r = linesim.settle_derive(_figs(GOOD.format(t=f"{t:.8e}")), T_END)
    assert r["t_settle_s"] == pytest.approx(t)


def test_settle_just_past_the_window_is_not_settled():
    t = linesim.SETTLED_FRACTION * 100e-6 * (1 + 1e-4)
    with pytest.raises(linesim.LineError, match="not settled"):
        linesim.settle_derive(_figs(GOOD.format(t=f"{t:.8e}")), T_END)


@pytest.mark.parametrize("t", ["0", "-1e-06"])
def test_settle_non_positive_time_fails(t):
    with pytest.raises(linesim.LineError, match="not positive"):
        linesim.settle_derive(_figs(GOOD.format(t=t)), T_END)


def test_settle_never_left_the_band_fails():
    text = GOOD.format(t="0").replace("never_exceeded = 0", "never_exceeded = 1")
    with pytest.raises(linesim.LineError, match="never left the band"):
        linesim.settle_derive(_figs(text), T_END)


def test_settle_missing_figure_fails():
    text = GOOD.format(t="2e-05").replace("i_end_a = 1.54e-06\n", "")
    with pytest.raises(kit.KitError, match="i_end_a"):
        _figs(text)


@pytest.mark.parametrize("bad", ["nan", "2.0.1e-05", "2e-05 s", ""])
def test_settle_garbled_figure_fails(bad):
    with pytest.raises(kit.KitError):
        _figs(GOOD.format(t=bad))


@pytest.fixture(scope="module")
def s1():
    return cell.from_record(S1)


@pytest.fixture(scope="module")
def s1_net(s1, tmp_path_factory):
    d = tmp_path_factory.mktemp("s1line")
    net = d / "ota.spice"
    net.write_text(netlist.ota_subckt(s1))
    return d, net


def test_failed_run_fails(s1, s1_net):
    d, net = s1_net

    def failed(deck_text, workdir, names):
        raise kit.KitError(f"ngspice failed in {workdir} (exit 1); see ngspice.out")
    with pytest.raises(kit.KitError, match="failed"):
        linesim.line_settle(s1, net, "tt", 1, 16, 8, 1 / 61, d / "failed", run=failed)


def test_line_settle_on_a_stand_in_runner(s1, s1_net):
    """The deck holds 8 + k OTAs, the step's units and the switch falling at the step; tau = t/ln(10 j/s)."""
    d, net = s1_net
    decks = []

    def run(deck_text, workdir, names):
        decks.append(deck_text)
        return _figs(GOOD.format(t="4e-05"))
    r = linesim.line_settle(s1, net, "tt", 2, 16, 8, 1 / 61, d / "stand_in", run=run)
    text = decks[0]
    assert text.count(" ota\n") == 10 and "XP1 VDDP" in text
    u = s1["bench"]["units_by_code"]
    assert f"ng={u[16] - u[8]}\n" in text and f"ng={u[8]}\n" in text
    assert r["tau_s"] == pytest.approx(4e-5 / math.log(10 * (u[16] - u[8]) / u[8] * 61))
    assert r["runs"] == 1


# ---- one ngspice run -----------------------------------------------------------------------------------

def test_s1_line_settles_within_2x_of_the_model(s1, s1_net):
    """ngspice runs: 1 (transient, 201 us at 20 ns max step, 9 OTAs). The settle time is positive, below
    the end, and within a factor 2 of ln(10 jump/step) tau_model, tail_line's tau at code 8's current
    (the DAC as drawn: VBN from a unit diode at iu, whose own settling adds to the line's)."""
    d, net = s1_net
    u = s1["bench"]["units_by_code"]
    (a, b), jump = linesim.largest_jump_codes(u)
    step = optimize.sar_largest_jump(u)[1]
    r = linesim.line_settle(s1, net, "tt", 1, a, b, step, d / "tt_k1")
    m = linesim.model_line(s1, "tt", 1, b)
    tau_model = m["tau_s"]
    model_s = optimize.settle_time_s(tau_model, jump, step)
    print(f"t_settle_s = {r['t_settle_s']:.4e} model_s = {model_s:.4e} tau_s = {r['tau_s']:.4e} "
          f"tau_model_s = {tau_model:.4e}")
    assert 0 < r["t_settle_s"] < r["t_end_s"] - linesim.T_STEP_S
    assert 0.5 < r["t_settle_s"] / model_s < 2.0
