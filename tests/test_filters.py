"""Tests of the cutoff-from-data-rate rule (jelly-gm: architecture, §2.1; jelly_gm/filters.py).

The second way: the closed-form step response of the normalised third-order Butterworth
H(s) = 1/((s + 1)(s^2 + s + 1)),

    y(t) = 1 - e^-t - (2/sqrt 3) e^(-t/2) sin(sqrt(3) t / 2),   t in units of 1/(2 pi fc),

superposed over the chip edges of the same fixed-seed Manchester sequence and read at the
rule's sampling instants, must give an eye within 0.01 of the module's at the module's
cutoff, >= 0.9 there and < 0.9 at 0.97 of it.
"""
import numpy as np
import pytest

from jelly_gm import cli, filters

RATE_BPS = 1e6


@pytest.fixture(scope="module")
def rule_1mbps():
    return filters.cutoff(RATE_BPS)


def step_response(t_norm):
    """Closed-form unit-step response of H(s) = 1/((s+1)(s^2+s+1)), zero before t = 0."""
    t = np.maximum(np.asarray(t_norm, dtype=float), 0.0)
    y = 1.0 - np.exp(-t) - (2.0 / np.sqrt(3.0)) * np.exp(-t / 2.0) * np.sin(np.sqrt(3.0) * t / 2.0)
    return np.where(t > 0, y, 0.0)


def closed_form_eye(rate_bps, fc_hz, phases=filters.PHASES_PER_CHIP):
    """The eye by superposed step responses, read at the rule's instants (module docstring of
    jelly_gm/filters.py): chip k at k T_c + d_j, d_j = (round(tau_g/Delta) + j) Delta."""
    bits = np.random.default_rng(20261221).integers(0, 2, 400)
    chips = np.ravel([(-1.0, 1.0) if b else (1.0, -1.0) for b in bits])
    tc = 1.0 / (2.0 * rate_bps)
    wc = 2 * np.pi * fc_hz
    edges = np.diff(np.concatenate(([0.0], chips)))          # steps at t = k T_c, from rest
    at = np.flatnonzero(edges)
    dt = tc / phases
    first = int(round((2.0 / wc) / dt))                       # group delay 2/wc of H at DC
    skip = int(max(20, np.ceil(20.0 / (wc * tc))))
    k = np.arange(skip, chips.size)
    k = k[k * phases + first + phases - 1 <= chips.size * phases]
    eyes = []
    for j in range(phases):
        t = (k * phases + first + j) * dt
        y = (edges[at][None, :] * step_response(wc * (t[:, None] - at[None, :] * tc))).sum(axis=1)
        eyes.append((y[chips[k] > 0].min() - y[chips[k] < 0].max()) / 2.0)
    return max(eyes)


def test_step_response_is_the_butterworth():
    # the closed form against scipy's analog Butterworth (its step response), a check of the test
    from scipy import signal
    t = np.linspace(0, 20, 401)
    _, y = signal.step(signal.butter(3, 1.0, analog=True), T=t)
    assert np.max(np.abs(step_response(t) - y)) < 1e-6


def test_cutoff_against_closed_form(rule_1mbps):
    fc = rule_1mbps.fc_hz
    eye_closed = closed_form_eye(RATE_BPS, fc)
    print(f"fc_hz = {fc:.6e}\neye_module = {rule_1mbps.eye_fraction:.6f}\neye_closed_form = {eye_closed:.6f}")
    assert abs(eye_closed - rule_1mbps.eye_fraction) <= 0.01
    assert eye_closed >= 0.9
    eye_low = closed_form_eye(RATE_BPS, 0.97 * fc)
    print(f"eye_closed_form_at_0p97_fc = {eye_low:.6f}")
    assert eye_low < 0.9


def test_just_past_the_limit(rule_1mbps):
    fc = rule_1mbps.fc_hz
    assert rule_1mbps.eye_fraction >= 0.9
    below = filters.eye_fraction(RATE_BPS, 0.99 * fc)
    print(f"eye_at_0p99_fc = {below:.6f}")
    assert below < 0.9


def test_eye_at_the_plan_points():
    # the plan's first run (architecture §2.1): 60 % at 1.0 MHz, 98 % at 1.2 MHz; the rule's own figures
    e10 = filters.eye_fraction(RATE_BPS, 1.0e6)
    e12 = filters.eye_fraction(RATE_BPS, 1.2e6)
    print(f"eye_at_1p0MHz = {e10:.4f}\neye_at_1p2MHz = {e12:.4f}")
    assert 0.9 < e10 < e12 < 1.0


@pytest.mark.parametrize("rate_bps", [0.5e6, 2e6])
def test_cutoff_scales_with_rate(rate_bps, rule_1mbps):
    fc = filters.cutoff_hz(rate_bps)
    ratio = (fc / rate_bps) / (rule_1mbps.fc_hz / RATE_BPS)
    print(f"fc_hz_at_{rate_bps:g} = {fc:.6e} (ratio to 1 Mb/s scaled {ratio:.6f})")
    assert abs(ratio - 1.0) <= 0.01


def test_scan_reports_the_lowest_crossing(rule_1mbps):
    r = rule_1mbps
    # the eye dips above the crossing (the Butterworth overshoot) but stays above 0.9
    assert r.holds_above
    assert not r.monotonic
    assert np.all(r.scan_eye[r.scan_fc_hz < r.fc_hz] < 0.9)


def test_lowest_crossing_both_orders():
    # two crossings: a lower and a higher one; the lower must win whichever side rises faster
    grid = np.linspace(1.0, 10.0, 46)
    eye_a = lambda f: 0.95 - 0.5 * abs(f - 5.0) / 5.0 if f < 7.5 else 1.0   # up at 4.5, down at 5.5, up at 7.5
    fc, eye, _, _ = filters.lowest_crossing(eye_a, grid, 0.9, 1e-9)
    assert abs(fc - 4.5) < 1e-6 and eye >= 0.9
    eye_b = lambda f: 1.0 if 2.0 < f < 3.0 else 0.5 + 0.05 * f              # holds in (2, 3), then at 8
    fc, _, _, _ = filters.lowest_crossing(eye_b, grid, 0.9, 1e-9)
    assert abs(fc - 2.0) < 0.21
    eye_c = lambda f: 0.5 + 0.05 * f if f < 8.5 else (1.0 if f < 9.0 else 0.5)  # the only crossing high
    fc, _, _, _ = filters.lowest_crossing(eye_c, grid, 0.9, 1e-9)
    assert abs(fc - 8.0) < 1e-6


def test_eye_picks_the_worst_chip_in_both_orders():
    chips = np.array([1.0, -1.0] * 20)
    p = 8
    base = np.repeat(chips, p)
    y = np.concatenate(([0.0], base))
    for k in (4, 36):                          # a low +1 chip early, then late
        yk = y.copy()
        yk[k * p + 1: (k + 1) * p + 1] = 0.3
        eye, _, _ = filters.eye_from_response(yk, chips, p, 1, 2)
        assert eye == pytest.approx((0.3 + 1.0) / 2.0)
    for k in (5, 37):                          # a high -1 chip early, then late
        yk = y.copy()
        yk[k * p + 1: (k + 1) * p + 1] = -0.2
        eye, _, _ = filters.eye_from_response(yk, chips, p, 1, 2)
        assert eye == pytest.approx((1.0 - (-0.2)) / 2.0)


def test_eye_picks_the_best_phase_in_both_orders():
    chips = np.array([1.0, -1.0] * 20)
    p = 8
    for good in (2, 6):                        # the open phase early in the chip, then late
        shape = np.full(p, 0.4)
        shape[good] = 1.0
        y = np.concatenate(([0.0], (chips[:, None] * shape[None, :]).ravel()))
        eye, best, _ = filters.eye_from_response(y, chips, p, 1, 2)
        assert best == good + 1 and eye == pytest.approx(1.0)


def test_manchester_chips():
    assert list(filters.manchester_chips([1, 0, 1])) == [-1, 1, 1, -1, -1, 1]
    assert np.all(np.sum(filters.manchester_chips(filters.sequence_bits()).reshape(-1, 2), axis=1) == 0)


@pytest.mark.parametrize("rate", [0.0, -1e6, float("nan"), float("inf"), "fast", None])
def test_bad_rate_fails(rate):
    with pytest.raises(filters.FilterError):
        filters.cutoff_hz(rate)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_bad_bits_fail(bits):
    with pytest.raises(filters.FilterError):
        filters.manchester_chips(bits)


@pytest.mark.parametrize("eye_min", [0.0, 1.0, 1.5, "x"])
def test_bad_eye_min_fails(eye_min):
    with pytest.raises(filters.FilterError):
        filters.cutoff(RATE_BPS, eye_min)


def test_bad_cutoff_and_phases_fail():
    with pytest.raises(filters.FilterError):
        filters.eye_fraction(RATE_BPS, -1.0)
    with pytest.raises(filters.FilterError):
        filters.eye_fraction(RATE_BPS, 1e6, phases=3)


def test_scan_that_never_opens_fails():
    with pytest.raises(filters.FilterError, match="stays below"):
        filters.cutoff(RATE_BPS, scan_lo=0.3, scan_hi=0.6, scan_points=8)


def test_scan_that_starts_open_fails():
    with pytest.raises(filters.FilterError, match="already"):
        filters.cutoff(RATE_BPS, scan_lo=1.5, scan_hi=3.0, scan_points=8)


def test_cli_cutoff(tmp_path, capsys, rule_1mbps):
    assert cli.main(["cutoff", "--rate", "1e6", "--out-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    lines = dict(l.split(" = ", 1) for l in out.splitlines() if " = " in l)
    assert "Butterworth" in lines["rule"] and "Manchester" in lines["rule"]
    assert float(lines["rate_bps"]) == 1e6
    assert float(lines["fc_hz"]) == pytest.approx(rule_1mbps.fc_hz, rel=1e-6)
    assert float(lines["eye_fraction"]) >= 0.9
    png = tmp_path / "eye_1e+06bps.png"
    assert lines["eye_plot"] == str(png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("rate", [["--rate", "0"], ["--rate", "-1"], ["--rate=-2e6"], ["--rate", "abc"],
                                  ["--rate", "nan"]])
def test_cli_bad_rate_exits_1(rate, tmp_path, capsys):
    assert cli.main(["cutoff", *rate, "--out-dir", str(tmp_path)]) == 1
    assert "jelly-gm cutoff:" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
