"""Tests of the third-order Butterworth gm-C ladder model (jelly_gm/ladder.py).

Hand values: tests/cases/ladder_hand.toml (jelly-gm: architecture, §2.2, §2.6, §7;
design review DR-15, DR-18). Independent checks: a nodal solve of the ladder's equations
written here, a dense-grid -3 dB point read from transfer(), the continuous Lyapunov
equation for the noise over all frequencies, the closed-form RC integral.
"""
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import solve_continuous_lyapunov

from jelly_gm import ladder as L

CASES = tomllib.loads((Path(__file__).parent / "cases/ladder_hand.toml").read_text())
GM_S = CASES["design"]["gm_s"]
FC_HZ = CASES["design"]["fc_hz"]


@pytest.fixture
def design():
    return L.equal_gm_s(GM_S), L.caps_f(GM_S, FC_HZ)


def _unequal():
    gm = np.array([2.1, 0.93, 1.07, 0.98, 1.12, 0.95, 1.04]) * GM_S
    c = L.caps_f(GM_S, FC_HZ) * np.array([1.05, 0.97, 1.02])
    return gm, c


def _nodal_h(f_hz, gm, c, fp_hz=None):
    """Eq. (2) solved as a 3x3 nodal system at each f, Gm(f) = Gm/(1 + jf/fp)."""
    fp = np.full(7, np.inf) if fp_hz is None else np.asarray(fp_hz, dtype=float)
    out = []
    for f in np.atleast_1d(f_hz):
        g = np.asarray(gm) / (1 + 1j * f / fp)
        gin, gt1, g12, g21, g23, g32, gt3 = g
        s = 2j * np.pi * f
        y = np.array([[s * c[0] + gt1, g12, 0], [-g21, s * c[1], g23], [0, -g32, s * c[2] + gt3]])
        out.append(np.linalg.solve(y, [gin, 0, 0])[2])
    return np.array(out)


def _fc_from_grid(gm, c, fp_hz=None):
    """-3 dB point read from transfer() on a 20 000-point grid, linear interpolation of
    |H|^2 between the two points around the first crossing."""
    f = np.linspace(0.5, 2.0, 20001) * FC_HZ
    h2 = np.abs(L.transfer(f, gm, c, fp_hz)) ** 2 / abs(L.transfer(1.0, gm, c, fp_hz)) ** 2
    i = np.nonzero(h2 <= 0.5)[0][0]
    return f[i - 1] + (h2[i - 1] - 0.5) / (h2[i - 1] - h2[i]) * (f[i] - f[i - 1])


# ---------------------------------------------------------------- synthesis

def test_caps_of_the_mapping():
    c = L.caps_f(GM_S, FC_HZ)
    wc = 2 * np.pi * FC_HZ
    assert c == pytest.approx([GM_S / wc, 2 * GM_S / wc, GM_S / wc], rel=1e-12)
    assert c[0] == pytest.approx(0.99834e-12, rel=1e-4)   # 6.9 uS / (2 pi 1.1 MHz)


def test_topology_exports():
    assert L.OTAS == ("Gin", "Gt1", "G12", "G21", "G23", "G32", "Gt3")
    assert L.OTA_NODES == {"Gin": ("in", 1), "Gt1": (1, 1), "G12": (2, 1), "G21": (1, 2),
                           "G23": (3, 2), "G32": (2, 3), "Gt3": (3, 3)}
    assert L.OTA_UNITS["Gin"] == 2 and all(L.OTA_UNITS[k] == 1 for k in L.OTAS[1:])
    assert L.equal_gm_s(GM_S)["Gin"] == 2 * GM_S


def test_node_ota_cap_counts_units():
    c = L.node_ota_cap_f(10e-15, 1e-15)
    # node 1: inputs Gt1, G21; outputs Gin (2 units), Gt1, G12
    assert c == pytest.approx([2 * 10e-15 + 4 * 1e-15, 2 * 10e-15 + 2 * 1e-15,
                               2 * 10e-15 + 2 * 1e-15], rel=1e-12)


def test_mim_caps_subtracts_and_fails_naming_the_node():
    c = np.array([1.0e-12, 2.0e-12, 1.0e-12])
    mim = L.mim_caps_f(c, [0.1e-12, 0.2e-12, 0.3e-12], 0.05e-12)
    assert mim == pytest.approx([0.85e-12, 1.75e-12, 0.65e-12], rel=1e-12)
    # just inside: 1 aF left on C3
    L.mim_caps_f(c, [0.1e-12, 0.2e-12, 0.95e-12 - 1e-18], 0.05e-12)
    # just past: nothing left on C3, then on C2 (the other node, the other order)
    with pytest.raises(ValueError, match="C3"):
        L.mim_caps_f(c, [0.1e-12, 0.2e-12, 0.95e-12], 0.05e-12)
    with pytest.raises(ValueError, match="C2"):
        L.mim_caps_f(c, [0.1e-12, 2.0e-12, 0.1e-12], 0.0)
    with pytest.raises(ValueError, match="OTA C"):
        L.mim_caps_f(c, [np.nan, 0, 0], 0)
    with pytest.raises(ValueError, match="wiring C"):
        L.mim_caps_f(c, 0, -1e-15)


# ---------------------------------------------------------------- transfer, Butterworth

def test_butterworth_with_equal_gm(design):
    gm, c = design
    assert L.dc_gain(gm, c) == pytest.approx(1.0, abs=1e-12)
    f = np.array([0.3, 1.0, 2.5]) * FC_HZ
    assert np.max(np.abs(np.abs(L.transfer(f, gm, c)) - L.butterworth_magnitude(f, FC_HZ))) < 1e-6
    assert L.fc_3db_hz(gm, c) == pytest.approx(FC_HZ, rel=1e-9)
    assert L.gain_200khz(gm, c) == pytest.approx(L.butterworth_magnitude(200e3, FC_HZ), abs=1e-9)


def test_state_space_against_a_nodal_solve():
    gm, c = _unequal()
    f = np.array([1e4, 3e5, 1.1e6, 4e6])
    assert L.transfer(f, gm, c) == pytest.approx(_nodal_h(f, gm, c), rel=1e-10)
    fp = np.array([30, 25, 20, 40, 15, 22, 18]) * FC_HZ
    assert L.transfer(f, gm, c, fp) == pytest.approx(_nodal_h(f, gm, c, fp), rel=1e-10)
    gmc = gm * np.exp(-1j * np.radians(0.5))
    assert L.transfer(f, gmc, c) == pytest.approx(_nodal_h(f, gmc, c), rel=1e-10)
    # eq. (3)
    gin, gt1, g12, g21, g23, g32, gt3 = gm
    assert L.dc_gain(gm, c) == pytest.approx(gin / (gt1 * g23 / g21 + g12 * gt3 / g32), rel=1e-12)


def test_state_space_order_and_dict_input(design):
    gm, c = design
    a, b, cm, d = L.state_space(gm, c)
    assert a.shape == (3, 3) and b.shape == (3, 1) and cm.shape == (1, 3) and d.shape == (1, 1)
    a, b, cm, d = L.state_space(gm, c, {**{k: np.inf for k in L.OTAS}, "G12": 20 * FC_HZ,
                                        "Gin": 20 * FC_HZ})
    assert a.shape == (5, 5)
    gv = [gm[k] for k in L.OTAS]
    assert L.transfer(5e5, gv, c) == pytest.approx(L.transfer(5e5, gm, c), rel=1e-14)


# ---------------------------------------------------------------- sensitivities

def test_sensitivities_against_hand_values(design):
    gm, c = design
    s = L.cutoff_sensitivities(gm, c)
    hand = CASES["sensitivity"]
    for k in (*L.OTAS, *L.NODES):
        assert abs(s[k] - hand[k]) < hand["tol"], (k, s[k], hand[k])
    assert abs(sum(s[k] for k in L.OTAS) - 1.0) < hand["sum_tol"]
    assert abs(sum(s[k] for k in L.NODES) + 1.0) < hand["sum_tol"]


def test_sensitivities_do_not_depend_on_the_step(design):
    gm, c = design
    runs = [L.cutoff_sensitivities(gm, c, rel_step=h) for h in (1e-3, 1e-4, 1e-5)]
    for k in runs[0]:
        vals = [r[k] for r in runs]
        assert max(vals) - min(vals) < 1e-4, (k, vals)


def test_sensitivity_sums_hold_off_the_design_point():
    gm, c = _unequal()
    s = L.cutoff_sensitivities(gm, c)
    assert abs(sum(s[k] for k in L.OTAS) - 1.0) < 1e-6
    assert abs(sum(s[k] for k in L.NODES) + 1.0) < 1e-6
    assert abs(s["Gin"]) < 1e-9


def test_sensitivity_step_out_of_range(design):
    with pytest.raises(ValueError, match="rel_step"):
        L.cutoff_sensitivities(*design, rel_step=0.0)
    with pytest.raises(ValueError, match="rel_step"):
        L.cutoff_sensitivities(*design, rel_step=0.1)


# ---------------------------------------------------------------- sign and garbled inputs

def test_swapped_sign_of_g12_is_refused(design):
    gm, c = design
    bad = dict(gm, G12=-gm["G12"])
    for fn in (L.state_space, L.fc_3db_hz, L.cutoff_sensitivities):
        with pytest.raises(ValueError, match="G12.*swapped sign"):
            fn(bad, c)
    with pytest.raises(ValueError, match="G12"):
        L.transfer(1e5, bad, c)


def test_unstable_ladder_is_flagged(design):
    gm, c = design
    # a pole at 0.5 fc in every Gm makes the ladder oscillate
    with pytest.raises(ValueError, match="unstable"):
        L.check_stable(gm, c, 0.5 * FC_HZ)
    with pytest.raises(ValueError, match="unstable"):
        L.fc_3db_hz(gm, c, 0.5 * FC_HZ)
    assert np.all(L.check_stable(gm, c, 3 * FC_HZ).real < 0)


@pytest.mark.parametrize("ratio, refused", [(1.51, True), (2.0, True), (2.19, True), (2.21, False),
                                            (3.0, False)])
def test_a_ladder_near_oscillation_is_refused(design, ratio, refused):
    # the largest pole's Q passes Q_MAX = 5 at f_p = 2.20 fc (stable down to 1.5 fc, Q 304 at 1.51 fc)
    gm, c = design
    if refused:
        with pytest.raises(ValueError, match="near oscillation"):
            L.check_stable(gm, c, ratio * FC_HZ)
        with pytest.raises(ValueError, match="near oscillation"):
            L.cutoff_shift_from_pole(ratio * FC_HZ, gm, c)
    else:
        assert L.cutoff_shift_from_pole(ratio * FC_HZ, gm, c) > 0


@pytest.mark.parametrize("gm, c, msg", [
    (np.full(6, 7e-6), [1e-12, 2e-12, 1e-12], "7 values"),
    (np.full(8, 7e-6), [1e-12, 2e-12, 1e-12], "7 values"),
    (7e-6, [1e-12, 2e-12, 1e-12], "one scalar"),
    ([14e-6, 7e-6, np.nan, 7e-6, 7e-6, 7e-6, 7e-6], [1e-12, 2e-12, 1e-12], "G12 .*not finite"),
    ([14e-6, 7e-6, 7e-6, np.inf, 7e-6, 7e-6, 7e-6], [1e-12, 2e-12, 1e-12], "G21 .*not finite"),
    ([14e-6, 7e-6, 7e-6, 7e-6, 7e-6, 7e-6, 0.0], [1e-12, 2e-12, 1e-12], "Gt3 .*positive"),
    ([0.0, 7e-6, 7e-6, 7e-6, 7e-6, 7e-6, 7e-6], [1e-12, 2e-12, 1e-12], "Gin .*positive"),
    ([14e-6] + [7e-6] * 6, [1e-12, 2e-12], "3 node"),
    ([14e-6] + [7e-6] * 6, [1e-12, 0.0, 1e-12], "C2 .*> 0"),
    ([14e-6] + [7e-6] * 6, [1e-12, 2e-12, -1e-12], "C3 .*> 0"),
    ([14e-6] + [7e-6] * 6, [np.nan, 2e-12, 1e-12], "C1 .*not finite"),
    ({"Gin": 14e-6, "Gt1": 7e-6}, [1e-12, 2e-12, 1e-12], "missing"),
    ({**{k: 7e-6 for k in L.OTAS}, "Gx": 1e-6}, [1e-12, 2e-12, 1e-12], "unknown"),
    (["a"] * 7, [1e-12, 2e-12, 1e-12], "numbers"),
])
def test_garbled_inputs_fail_clearly(gm, c, msg):
    with pytest.raises(ValueError, match=msg):
        L.state_space(gm, c)
    with pytest.raises(ValueError, match=msg):
        L.fc_3db_hz(gm, c)


def test_garbled_pole_and_mapping_inputs(design):
    gm, c = design
    with pytest.raises(ValueError, match="fp .*positive"):
        L.state_space(gm, c, -1e6)
    with pytest.raises(ValueError, match="fp .*not finite"):
        L.state_space(gm, c, np.nan)
    with pytest.raises(ValueError, match="gm"):
        L.caps_f(0.0, FC_HZ)
    with pytest.raises(ValueError, match="fc"):
        L.caps_f(GM_S, -1.0)


# ---------------------------------------------------------------- OTA pole and phase

@pytest.mark.parametrize("ratio", [10.0, 20.0, 90.0])
def test_pole_raises_the_cutoff_as_transfer_shows(design, ratio):
    gm, c = design
    shift = L.cutoff_shift_from_pole(ratio * FC_HZ, gm, c)
    direct = _fc_from_grid(gm, c, ratio * FC_HZ) / _fc_from_grid(gm, c) - 1
    assert shift > 0 and direct > 0                  # a lag in every Gm raises fc
    assert shift == pytest.approx(direct, abs=2e-5)
    assert shift == pytest.approx(1.7 / ratio, rel=0.03)   # the plan's rule of thumb


def test_pole_shift_against_dr15(design):
    gm, c = design
    p = CASES["pole_shift"]
    for r, s in zip(p["fp_over_fc"], p["shift"]):
        assert abs(L.cutoff_shift_from_pole(r * FC_HZ, gm, c) - s) < p["tol"], r


def test_pole_shift_subset_and_bad_input(design):
    gm, c = design
    all7 = L.cutoff_shift_from_pole(20 * FC_HZ, gm, c)
    no_gin = L.cutoff_shift_from_pole(20 * FC_HZ, gm, c, L.OTAS[1:])
    only_gin = L.cutoff_shift_from_pole(20 * FC_HZ, gm, c, ("Gin",))
    assert only_gin < 0 < all7 < no_gin               # Gin's pole lies outside the loop
    with pytest.raises(ValueError, match="subset"):
        L.cutoff_shift_from_pole(20 * FC_HZ, gm, c, ("Gxx",))
    with pytest.raises(ValueError, match="fp"):
        L.cutoff_shift_from_pole(0.0, gm, c)


def test_phase_turns_into_the_equivalent_pole(design):
    gm, c = design
    shift = L.cutoff_shift_from_phase(-0.16, gm, c)
    fp = FC_HZ / np.tan(np.radians(0.16))
    assert shift == pytest.approx(L.cutoff_shift_from_pole(fp, gm, c), rel=1e-9)
    assert 0 < shift < 0.01
    assert L.cutoff_shift_from_phase(0.0, gm, c) == pytest.approx(0.0, abs=1e-12)
    per_ota = {k: (-0.16 if k != "Gin" else 0.0) for k in L.OTAS}
    assert L.cutoff_shift_from_phase(per_ota, gm, c) > shift
    with pytest.raises(ValueError, match="lead"):
        L.cutoff_shift_from_phase(+0.16, gm, c)
    with pytest.raises(ValueError, match="not finite"):
        L.cutoff_shift_from_phase(np.nan, gm, c)


# ---------------------------------------------------------------- DR-5

def test_one_side_of_c2_halved_moves_fc_most(design):
    gm, c = design
    shift = [L.fc_3db_hz(gm, L.one_side_scaled_c_f(c, c, n)) / FC_HZ - 1 for n in (1, 2, 3)]
    assert shift[1] > 0.15                      # C2: well past +5 %
    assert 0 < shift[0] < 0.05 and 0 < shift[2] < 0.05
    assert L.one_side_scaled_c_f(c, c, 2)[1] == pytest.approx(0.75 * c[1], rel=1e-12)
    with pytest.raises(ValueError, match="node"):
        L.one_side_scaled_c_f(c, c, 4)


# ---------------------------------------------------------------- noise

@pytest.mark.parametrize("temp_k", CASES["rc_noise"]["temp_k"])
def test_noise_of_a_single_rc(temp_k):
    p = CASES["rc_noise"]
    g, cap = p["g_s"], p["c_f"]
    fc = g / (2 * np.pi * cap)
    temp_c = temp_k - L.T0_K
    v2 = L.integrate_psd(lambda f: L.network_noise_psd(f, [[g]], [cap], [(0, g, 1.0, 0.0)],
                                                       temp_c, 0), 1e-3 * fc, 1e3 * fc)
    hand = L.K_B * temp_k / cap * (2 / np.pi) * (np.arctan(1000) - np.arctan(0.001))
    assert abs(v2 / hand - 1) < p["tol"], (v2, hand)


def _lyapunov_v2(gm, c, xi, temp_k):
    """Output noise over all frequencies: A P + P A^T + B (S/2) B^T = 0, v^2 = C P C^T."""
    a, _, cm, _ = L.state_space(gm, c)
    gv = L.gm_vector_s(gm)
    bn = np.zeros((3, 7))
    for i, k in enumerate(L.OTAS):
        n = L.OTA_NODES[k][1] - 1
        bn[n, i] = 1 / c[n]
    q = bn @ np.diag(4 * L.K_B * temp_k * xi * gv / 2) @ bn.T
    return (cm @ solve_continuous_lyapunov(a, -q) @ cm.T)[0, 0]


@pytest.mark.parametrize("temp_k", [300.0, 358.0])
def test_ladder_noise_against_lyapunov(design, temp_k):
    gm, c = design
    wide = L.output_noise_v2(gm, c, 2.0, 0.0, temp_k - L.T0_K, band_hz=(1e-4 * FC_HZ, 1e4 * FC_HZ))
    assert wide == pytest.approx(_lyapunov_v2(gm, c, 2.0, temp_k), rel=1e-3)
    # equal gm, all frequencies: per unit source 4kT xi gm, node 1 gives kT/(6 C1) (|H|^2/4,
    # integral of 1/(1+x^6) = pi/3), node 2 kT/(4 C1) (Z32 = 1/(2(s^2+s+1)) normalised),
    # node 3 5 kT/(6 C1) (equipartition of the passive prototype: nodes 1 and 3 give kT/C3);
    # 4 units on node 1, 2 on node 2, 2 on node 3: 4/6 + 2/4 + 10/6 = 17/6
    assert _lyapunov_v2(gm, c, 2.0, temp_k) == pytest.approx(17 / 6 * 2 * L.K_B * temp_k / c[0],
                                                             rel=1e-9)


def test_flicker_and_band(design):
    gm, c = design
    f = np.array([1e3, 1e4, 1e5])
    white = L.output_noise_psd(f, gm, c, 2.0, 0.0, 27.0)
    pink = L.output_noise_psd(f, gm, c, 2.0, 1e4, 27.0)
    assert pink / white == pytest.approx(1 + 1e4 / f, rel=1e-12)
    v_wh = L.output_noise_v2(gm, c, 2.0, 0.0, 27.0)
    v_fl = L.output_noise_v2(gm, c, 2.0, 1e4, 27.0)
    assert v_fl > v_wh
    # per-OTA xi: only Gt3 noisy gives less than all seven
    xi1 = {k: (2.0 if k == "Gt3" else 1e-30) for k in L.OTAS}
    assert L.output_noise_v2(gm, c, xi1, 0.0, 27.0) < v_wh
    with pytest.raises(ValueError, match="flicker"):
        L.output_noise_psd(f, gm, c, 2.0, -1.0, 27.0)
    with pytest.raises(ValueError, match="xi"):
        L.output_noise_psd(f, gm, c, 0.0, 0.0, 27.0)
    with pytest.raises(ValueError, match="temperature"):
        L.output_noise_psd(f, gm, c, 2.0, 0.0, -300.0)
    with pytest.raises(ValueError, match="band"):
        L.output_noise_v2(gm, c, 2.0, 0.0, 27.0, band_hz=(2e7, 1e3))


def test_input_referred_noise_and_ac_divider(design):
    gm, c = design
    vo = np.sqrt(L.output_noise_v2(gm, c, 2.0, 0.0, 85.0))
    vin = L.input_noise_vrms(gm, c, 2.0, 0.0, 85.0)
    assert vin == pytest.approx(vo / L.gain_200khz(gm, c), rel=1e-12)
    assert L.input_noise_vrms(gm, c, 2.0, 0.0, 85.0, g_ac=0.8) == pytest.approx(vin / 0.8,
                                                                               rel=1e-12)
    for g_ac in (0.0, 1.01, np.nan):
        with pytest.raises(ValueError, match="g_ac"):
            L.input_noise_vrms(gm, c, 2.0, 0.0, 85.0, g_ac=g_ac)


def test_noise_rises_with_temperature_and_falls_with_c(design):
    gm, c = design
    v300 = L.output_noise_v2(gm, c, 2.0, 0.0, 300 - L.T0_K)
    v358 = L.output_noise_v2(gm, c, 2.0, 0.0, 358 - L.T0_K)
    assert v358 / v300 == pytest.approx(358 / 300, rel=1e-12)
    # caps x1.1 at equal gm: fc falls by 1.1, noise kT/C falls by 1.1 (band barely matters)
    assert L.output_noise_v2(gm, 1.1 * c, 2.0, 0.0, 85.0) < L.output_noise_v2(gm, c, 2.0, 0.0, 85.0)


def test_report_runs():
    figs = dict(line.split(" = ") for line in L.report_lines())
    assert float(figs["fc_model_hz"]) == pytest.approx(FC_HZ, rel=1e-6)
    assert float(figs["noise_in_uvrms"]) > 0


def test_a_phase_lead_or_a_bool_gm_is_refused(design):
    gm, c = design
    lead = dict(gm, G21=gm["G21"] * np.exp(1j * np.radians(0.2)))
    with pytest.raises(ValueError, match="G21 has a phase lead"):
        L.fc_3db_hz(lead, c)
    lag = dict(gm, G21=gm["G21"] * np.exp(-1j * np.radians(0.2)))
    assert L.fc_3db_hz(lag, c) > 0
    with pytest.raises(ValueError, match="numbers"):
        L.gm_vector_s(np.ones(7, dtype=bool))


def test_the_differential_convention_against_a_two_sided_circuit(tmp_path):
    # a floating R between the sides with C to ground on each: (i_p - i_n) = -(2/R) v_d, so G = 2/R,
    # and R's current noise 4kT/R between the sides gives (i_p - i_n) a PSD of 16kT/R = 4kT xi G
    # with xi = 2; C per side. The model's kT xi / C = 2kT/C against ngspice's .noise of v(p,n).
    from jelly_gm import kit
    r_ohm, c_f = 289.855e3, 1e-12
    deck = (Path(__file__).parent / "cases/ladder_floating_rc.sp").read_text().format(
        r_ohm=f"{r_ohm:g}", c_f=f"{c_f:g}")
    deck = deck.splitlines()
    deck = "\n".join([deck[0], ".temp 27"] + deck[1:]) + "\n"
    ngspice_v2 = kit.run_deck(deck, tmp_path, ["vn2_v2"])["vn2_v2"]
    g = 2.0 / r_ohm
    model_v2 = L.integrate_psd(lambda f: L.network_noise_psd(f, [[g]], [c_f], [(0, g, 2.0, 0.0)], 27.0, 0),
                               1.0, 1e12)
    hand_v2 = 2 * L.K_B * (27.0 + L.T0_K) / c_f
    print(f"floating_rc_v2 = model {model_v2:.5e}, ngspice {ngspice_v2:.5e}, 2kT/C {hand_v2:.5e}")
    assert model_v2 == pytest.approx(hand_v2, rel=0.01)
    assert ngspice_v2 == pytest.approx(model_v2, rel=0.02)
