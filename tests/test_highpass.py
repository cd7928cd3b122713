"""Tests of the AC-coupling high-pass (jelly-gm: architecture, §2.4 and §3; jelly_gm/highpass.py).

- The thesis's examples recomputed with eq. (1) (*An Energy Efficient RF Transceiver for
  Wireless Microsensor Networks*, §4.5: "a cutoff frequency of 1 kHz and a series
  capacitance of 1 pF, the shunt resistor must be 1 GΩ"; "even with a cutoff frequency of
  100 kHz, the shunt resistance only decreases to 10 MΩ"): 159 Hz and 15.9 kHz.
- The AC divider at one point by hand (1 pF against 0.25 pF) and against an ngspice AC run
  of two ideal capacitors at 200 kHz (tests/cases/highpass_divider.sp).
- Eq. (4) on synthetic tables (tests/cases/highpass_synthetic_table.py) at two currents, one
  below the tables' floor and one above; a table whose current at VGS = 0 is not positive and
  rising fails.
- R of one NMOS diode at zero bias at tt against a direct ngspice operating point
  (tests/cases/highpass_diode.sp, 1 mV across the diode, R = 1 mV / I), within 15 %.
- Bad capacitances and resistances, and requests off the tables' grid, fail.
"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import highpass, kit, lookup, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "tables"
W_M, L_M = 1e-6, 1e-6
TOL = 0.15

_spec = importlib.util.spec_from_file_location("highpass_synthetic_table", CASES / "highpass_synthetic_table.py")
syn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syn)


def within(measured, hand, tol):
    return np.isfinite(measured) and hand > 0 and measured > 0 and abs(measured / hand - 1.0) <= tol


# ---- 1. the thesis's examples -------------------------------------------------------------
def test_thesis_1pF_1Gohm_is_159Hz():
    f = highpass.f_hp_hz(1e9, 1e-12)
    print(f"f_hp_1pF_1Gohm_hz = {f:.4f} (the thesis's text: 1 kHz)")
    assert abs(f / 159.15 - 1.0) <= 0.005
    assert abs(f * 2 * np.pi / 1e3 - 1.0) < 1e-12          # the text's 1 kHz is 1/(R C)


def test_thesis_1pF_10Mohm_is_15p9kHz():
    f = highpass.f_hp_hz(10e6, 1e-12)
    print(f"f_hp_1pF_10Mohm_hz = {f:.2f} (the thesis's text: 100 kHz)")
    assert abs(f / 15.915e3 - 1.0) <= 0.005


def test_r_for_f_inverts_the_corner():
    assert highpass.r_for_f_ohm(159.155, 1e-12) == pytest.approx(1e9, rel=1e-5)


# ---- 4. the divider ----------------------------------------------------------------------
def test_divider_by_hand():
    assert highpass.divider_gain(1e-12, 0.25e-12) == pytest.approx(0.8, rel=1e-12)
    assert highpass.input_referred(1.0, 1e-12, 0.25e-12) == pytest.approx(1.25, rel=1e-12)
    assert highpass.input_referred(300e-6, 1e-12, 0.25e-12) == pytest.approx(375e-6, rel=1e-12)
    # the arguments the other way round are another divider (0.2), not the same one
    assert highpass.divider_gain(0.25e-12, 1e-12) == pytest.approx(0.2, rel=1e-12)
    assert highpass.divider_gain(1e-12, 0.0) == 1.0


def test_divider_against_ngspice_ac(tmp_path):
    c_ac, c_in = 1e-12, 0.25e-12
    deck = (CASES / "highpass_divider.sp").read_text().format(c_ac_f=f"{c_ac:g}", c_in_f=f"{c_in:g}")
    r = kit.run_deck(deck, tmp_path, ["gain", "gain_phase_deg"])
    model = highpass.divider_gain(c_ac, c_in)
    print(f"divider_gain = model {model:.6f}, ngspice {r['gain']:.6f} at 200 kHz")
    assert abs(r["gain"] / model - 1.0) <= 1e-5
    assert abs(r["gain_phase_deg"]) < 1e-3


# ---- 3. eq. (4) on synthetic tables ----------------------------------------------------------
@pytest.mark.parametrize("i0_a", [1e-15, 1e-10])     # below and above the tables' floor at VGS = 0
def test_i0_exact_on_synthetic(tmp_path, i0_a):
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), i0_a)
    d = highpass.diode_i0("sg13_hv_nmos", "tt", 2e-6, 2e-6, tables_dir=tmp_path)
    want = i0_a * (2e-6 / syn.W_M) * (1e-6 / 2e-6)
    print(f"synthetic_i0_a = {d['i0_a']:.6e} (exact {want:.6e})")
    assert d["i0_a"] == pytest.approx(want, rel=1e-5)
    assert highpass.diode_r_ohm("sg13_hv_nmos", "tt", 2e-6, 2e-6, tables_dir=tmp_path) == \
        pytest.approx(syn.UT_V / want, rel=1e-5)


@pytest.mark.parametrize("garble", ["zero", "negative", "flat"])
def test_a_current_at_vgs0_not_positive_and_rising_fails(tmp_path, garble):
    path = syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), 1e-15)
    meta, arrays, n, ispec = tables.read_table(path)
    ids = arrays["id_a"]
    if garble == "zero":
        ids[..., 0] = 0.0
    elif garble == "negative":
        ids[..., 0] = -ids[..., 0]
    else:
        ids[..., 1] = ids[..., 0]
    tables.save_table(path, meta, arrays, n, ispec)
    lookup.table.cache_clear() if hasattr(lookup.table, "cache_clear") else None
    with pytest.raises(highpass.HighpassError, match="positive and rising"):
        highpass.diode_i0("sg13_hv_nmos", "tt", 1e-6, 1e-6, tables_dir=tmp_path)


@pytest.mark.parametrize("order", ["n_low", "p_low"])
def test_stack_is_four_levels_of_n_parallel_p(tmp_path, order):
    # unequal diodes in both orders: R = 4 Rn Rp / (Rn + Rp), never 4 min or 4 max
    i0n, i0p = (1e-15, 3e-15) if order == "n_low" else (3e-15, 1e-15)
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), i0n, "sg13_hv_nmos")
    syn.write(tables.table_path(tmp_path, "sg13_hv_pmos", "tt"), i0p, "sg13_hv_pmos")
    r = highpass.stack_r_ohm("tt", 1e-6, 1e-6, tables_dir=tmp_path)
    gn, gp = (i * 0.1 * 1.0 / syn.UT_V for i in (i0n, i0p))   # W/W_M = 0.1, L = 1 um
    assert r == pytest.approx(4.0 / (gn + gp), rel=1e-5)


# ---- 2. one NMOS diode against ngspice -------------------------------------------------------
@pytest.fixture(scope="module")
def diode_run(tmp_path_factory):
    c = kit.corner("tt")
    lines = (CASES / "highpass_diode.sp").read_text().format(w_um=f"{W_M * 1e6:g}", l_um=f"{L_M * 1e6:g}").splitlines()
    deck = "\n".join([lines[0], f".temp {c['temp_c']}", *kit.model_lines(c)] + lines[1:]) + "\n"
    return kit.run_deck(deck, tmp_path_factory.mktemp("highpass_diode"),
                        ["i_diode_a", "r_diode_ohm", "ids_diode_a", "id_vgs0_a", "i_diode10_a",
                         "r_diode10_ohm", "id_vgs0_10_a"])


def test_diode_equation_against_ngspice(diode_run):
    # eq. (3) with I_0 from the same run (VGS = 0, VDS = 0.1 V), no table: R = U_T / I_0
    ut = highpass.ut_v(27.0)
    for w, r_key, i_key in ((W_M, "r_diode_ohm", "id_vgs0_a"), (10e-6, "r_diode10_ohm", "id_vgs0_10_a")):
        i0 = diode_run[i_key] / (1 - np.exp(-0.1 / ut))
        print(f"diode_equation_r_ohm_w{w * 1e6:g}um = U_T/I_0 {ut / i0:.4e}, ngspice {diode_run[r_key]:.4e}")
        assert within(diode_run[r_key], ut / i0, TOL)
        # the thesis's eq. 4.12 form, n U_T / I_0, is off by n (1.3-1.6): it must not agree
        assert not within(diode_run[r_key], 1.4 * ut / i0, TOL)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss: the narrow-width effect: at W = 1 um the tables' R (one 10 um finger, "
                          "per um) is 5.12e12 ohm against ngspice's 3.39e12 ohm (1.51x) at tt, L = 1 um; at W = 10 um "
                          "they agree within 4 % (docs/models.md section 5)")
def test_diode_r_against_ngspice(diode_run):
    model = highpass.diode_r_ohm("sg13_hv_nmos", "tt", W_M, L_M, tables_dir=BUILT)
    print(f"diode_r_ohm_w1um = model {model:.4e}, ngspice {diode_run['r_diode_ohm']:.4e}")
    assert within(diode_run["r_diode_ohm"], model, TOL)


def test_diode_r_at_table_width_against_ngspice(diode_run):
    model = highpass.diode_r_ohm("sg13_hv_nmos", "tt", 10e-6, L_M, tables_dir=BUILT)
    print(f"diode_r_ohm_w10um = model {model:.4e}, ngspice {diode_run['r_diode10_ohm']:.4e}")
    assert within(diode_run["r_diode10_ohm"], model, TOL)


# ---- the five corners --------------------------------------------------------------------
def test_stack_at_every_corner():
    rows = highpass.stack_corners(W_M, L_M, c_ac_f=1e-12, tables_dir=BUILT)
    assert [r["corner"] for r in rows] == [c["name"] for c in kit.corners()]
    for r in rows:
        print(f"{r['corner']}: r_nmos_ohm = {r['r_nmos_ohm']:.3e}, r_pmos_ohm = {r['r_pmos_ohm']:.3e}, "
              f"r_stack_ohm = {r['r_stack_ohm']:.3e}, f_hp_hz = {r['f_hp_hz']:.3e} (C_ac = 1 pF)")
        assert np.isfinite(r["r_stack_ohm"]) and r["r_stack_ohm"] > 0
        assert r["r_stack_ohm"] == pytest.approx(4 * r["r_nmos_ohm"] * r["r_pmos_ohm"] /
                                                 (r["r_nmos_ohm"] + r["r_pmos_ohm"]), rel=1e-12)
    by = {r["corner"]: r["r_stack_ohm"] for r in rows}
    # leakage rises with temperature: the hot corner lowest, the cold one highest
    assert by["ss_hot"] == min(by.values()) and by["ff_cold"] == max(by.values())


# ---- bad inputs ----------------------------------------------------------------------------
@pytest.mark.parametrize("r_ohm, c_f", [(1e9, 0.0), (1e9, -1e-12), (0.0, 1e-12), (-1e9, 1e-12),
                                        (float("nan"), 1e-12), (1e9, float("inf")), ("big", 1e-12), (1e9, None)])
def test_bad_r_or_c_fails(r_ohm, c_f):
    with pytest.raises(highpass.HighpassError):
        highpass.f_hp_hz(r_ohm, c_f)


@pytest.mark.parametrize("c_ac_f, c_in_f", [(0.0, 1e-13), (-1e-12, 1e-13), (1e-12, -1e-13), (1e-12, "x")])
def test_bad_divider_fails(c_ac_f, c_in_f):
    with pytest.raises(highpass.HighpassError):
        highpass.divider_gain(c_ac_f, c_in_f)


@pytest.mark.parametrize("w_m, l_m", [(0.0, 1e-6), (1e-6, -1e-6)])
def test_bad_size_fails(w_m, l_m):
    with pytest.raises(highpass.HighpassError):
        highpass.diode_r_ohm("sg13_hv_nmos", "tt", w_m, l_m, tables_dir=BUILT)


@pytest.mark.parametrize("kw, axis", [({"l_m": 0.1e-6}, "l = "), ({"l_m": 20e-6}, "l = "),
                                      ({"vsb_v": 3.0}, "vsb = ")])
def test_off_grid_fails_naming_the_axis(kw, axis):
    args = {"w_m": W_M, "l_m": L_M, "vsb_v": 0.0, **kw}
    with pytest.raises(lookup.QueryError, match=axis):
        highpass.diode_r_ohm("sg13_hv_nmos", "tt", args["w_m"], args["l_m"], args["vsb_v"], tables_dir=BUILT)


def test_unknown_device_and_corner_fail():
    with pytest.raises(highpass.HighpassError):
        highpass.diode_i0("sg13_lv_nmos", "tt", W_M, L_M, tables_dir=BUILT)
    with pytest.raises(kit.KitError):
        highpass.diode_i0("sg13_hv_nmos", "slow_cold", W_M, L_M, tables_dir=BUILT)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.QueryError, match="no table"):
        highpass.diode_r_ohm("sg13_hv_nmos", "tt", W_M, L_M, tables_dir=tmp_path)


def test_the_corner_counts_the_next_stages_input_capacitance():
    # C_ac in series into R parallel C_in: H = s R C_ac / (1 + s R (C_ac + C_in)); 0.25 pF on 1 pF
    # lowers the corner by 1.25, and in the other order (1 pF on 0.25 pF) by 5
    assert highpass.f_hp_hz(1e9, 1e-12, 0.25e-12) == pytest.approx(159.155 / 1.25, rel=1e-4)
    assert highpass.f_hp_hz(1e9, 0.25e-12, 1e-12) == pytest.approx(159.155 * 4 / 5, rel=1e-4)
    with pytest.raises(highpass.HighpassError):
        highpass.f_hp_hz(1e9, 1e-12, -1e-15)
