"""The OTA's model read from the gm/ID tables (jelly_gm/ota.py, second part) against run R3's
extracted figures (docs/ota_results.md), against ngspice on the schematic netlist and against
closed forms (jelly-gm: architecture, §2.3 "Figures the tool uses" and §2.5; design review
DR-11, DR-15, DR-16, DR-17).

ngspice runs here, one analysis each but the existing bench benches/ota_gm.sp (three AC points):
benches/ota_gm.sp, benches/ota_phase.sp, tests/cases/ota_model_noise.sp (.noise) and
tests/cases/ota_model_junction.sp (.op), all at tt on build/netlist/ota.spice.
"""
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import kit, lookup, netlist, ota, tables
from jelly_gm.bench import run_bench, standalone_deck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/ota.spice"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
# run R3, extracted OTA (docs/ota_results.md): Gm(0)/Gm(16) - 1, Gm(31)/Gm(16) - 1 in %, Gm16 in uS
R3_TRIM = {"tt": (-37.85, 33.80, 6.917), "ss_hot": (-38.12, 34.32, 5.676), "ff_cold": (-37.30, 32.82, 8.953),
           "sf": (-37.86, 33.82, 6.966), "fs": (-37.85, 33.77, 6.868)}
R3_THD_DB = {"tt": -49.52, "ss_hot": -49.24, "ff_cold": -53.53}
R3_PHASE_DEG = {"tt": -0.1583}
R3_SIGMA_VOS_V = 1.07e-3            # (3.40 + 3.04)/6 mV, 40 samples
R3_IDD_A = {"tt": (1.788e-6, 2.967e-6, 4.075e-6), "ss_hot": (1.769e-6, 2.933e-6, 4.03e-6),
            "ff_cold": (1.823e-6, 3.025e-6, 4.154e-6), "sf": (1.788e-6, 2.966e-6, 4.074e-6),
            "fs": (1.789e-6, 2.967e-6, 4.076e-6)}

_spec = importlib.util.spec_from_file_location("synthetic_table", ROOT / "tests/cases/synthetic_table.py")
syn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syn)


@pytest.fixture(scope="module")
def params():
    return netlist.load_params(ROOT / "cells/ota.json")


@pytest.fixture(scope="module")
def schematic(params):
    """build/netlist/ota.spice, which the decks include, must be the one cells/ota.json writes."""
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST} (make build/netlist/ota.spice)")
    if NETLIST.read_text() != netlist.ota_subckt(params):
        pytest.fail(f"{NETLIST} is not the netlist of cells/ota.json (make build/netlist/ota.spice)")
    return NETLIST


@pytest.mark.parametrize("deck", ["ota_model_noise.sp", "ota_model_junction.sp"])
def test_the_decks_reference_is_the_one_the_model_solves(params, deck):
    n = params["bench"]["vbn_ref_fingers"]
    w = params["dac"]["w_finger_m"] * n * 1e6
    text = (ROOT / "tests/cases" / deck).read_text()
    assert f"IB VDDB VBN {{{n}*iu}}" in text
    assert f"w={w:g}u l={params['dac']['l_m'] * 1e6:g}u ng={n}" in text


# ---- the fast reading of the tables is the look-up's ----

def test_device_curve_equals_the_lookup_between_grid_lines():
    dev = ota._Dev("pmos", "ss_hot", 1.13e-6, ota.TABLES_DIR, "probe")
    t = lookup.table("sg13_hv_pmos", "ss_hot")
    for key in ("id_a", "gm_s", "sid_a2_hz"):
        mine = dev.curve(key, 0.93, 0.87)
        theirs = t.curve(key + "_per_um", 1.13e-6, 0.93, 0.87)[1]
        on = t.curve("id_a_per_um", 1.13e-6, 0.93, 0.87)[1] * t.w_um > 100 * tables.ID_FLOOR_A
        assert on.sum() > 100
        assert np.max(np.abs(mine[on] / theirs[on] - 1)) < 2e-3, key
    got = dev.at(("gm_s",), 0.9625, 0.93, 0.87)
    want = lookup.lookup("sg13_hv_pmos", "ss_hot", "id_a_per_um", 1.13e-6, 0.93, 0.87, vgs_v=0.9625)
    assert got["id_a"] == pytest.approx(want, rel=2e-3)


def test_device_curve_on_a_synthetic_table_equals_its_closed_form(tmp_path):
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"))
    dev = ota._Dev("nmos", "tt", 1.3e-6, tmp_path, "probe")
    got = dev.at(("gm_s",), 0.437, 0.8, 0.7)
    assert got["id_a"] == pytest.approx(syn.exact("id_a", 1.3e-6, 0.8, 0.7, 0.437) / 10, rel=1e-4)


def test_long_channel_reading_scales_as_stated(tmp_path):
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"))
    at8 = ota._Dev("nmos", "tt", 8e-6, tmp_path, "probe").at(("cgg_f", "sfl_a2_hz"), 0.5, 1.0, 0.0)
    at16 = ota._Dev("nmos", "tt", 16e-6, tmp_path, "probe").at(("cgg_f", "sfl_a2_hz"), 0.5, 1.0, 0.0)
    assert at16["id_a"] == pytest.approx(at8["id_a"] / 2, rel=1e-9)       # W/L halves
    assert at16["cgg_f"] == pytest.approx(at8["cgg_f"] * 2, rel=1e-9)     # per um of W: x L
    assert at16["sfl_a2_hz"] == pytest.approx(at8["sfl_a2_hz"] / 8, rel=1e-9)


# ---- 1. operating point ----

def test_operating_point_holds_every_device_and_balances(params):
    op = ota.operating_point(params, "tt", 16)
    nodes = ota.bias_nodes(params, "tt", 16)
    names = {"M1", "M2", "M3", "MT1", "MT2", "MR", "MC1", "MC2", "MCA1", "MCA2", "MCB1", "MCB2",
             "ML1", "ML2", "ML3", "MD0", "MD1", "MD2", "MD3", "MD4", "MD5", "XB"}
    assert names <= set(op)
    for name in ("M1", "M2", "M3", "MT1", "MT2", "MR", "ML1", "ML2", "ML3", "MD0", "MD5"):
        for key in ("id_a", "w_m", "l_m", "vds_v", "vsb_v", "gm_id_per_v", "n"):
            assert np.isfinite(op[name][key]), (name, key)
    assert op["M1"]["id_a"] == pytest.approx(op["MT1"]["id_a"], rel=1e-6)
    assert op["M3"]["id_a"] == 0.0 and op["M3"]["if_a"] > 0
    # M3's forward current against a pair device's at the same VSG, VSB and M3's small VSD
    # (ota.LOW_VSD_V): rho of eq. (1); against the pair at its own VSD it is lower by the pair's DIBL
    m1 = op["M1"]
    dev = ota._Dev("pmos", "tt", m1["l_m"], ota.TABLES_DIR, "M1")
    i1_low = dev.at((), m1["vgs_v"], ota.LOW_VSD_V, m1["vsb_v"])["id_a"] * m1["w_m"] * 1e6
    assert op["M3"]["if_a"] / i1_low == pytest.approx(0.1875, rel=1e-6)
    assert op["M3"]["if_a"] / m1["id_a"] < 0.1875
    # the code: k0 + 16 units on, groups 1-4 off
    assert op["MD1"]["id_a"] == 0.0 and op["MD5"]["id_a"] > 0
    idac = sum(op[f"MD{i}"]["id_a"] for i in range(6))
    assert idac == pytest.approx(op["MR"]["id_a"], rel=1e-6) == pytest.approx(nodes["idac_a"], rel=1e-6)
    # units against I_u: within the NMOS's DIBL at VDS = V_PREF against its diode
    assert idac / (40 * params["bench"]["iu_a"]) == pytest.approx(1.0, abs=0.05)
    assert op["ML1"]["id_a"] == pytest.approx(4 * op["ML3"]["id_a"], rel=0.02)
    # headroom: every device of the signal path at VDS >= 0.1 V
    for name in ("M1", "MT1", "ML1", "MR", "MD0"):
        assert op[name]["vds_v"] > 0.1, name
    print(f"\nop_tt_code16: V_S = {nodes['vs_v']:.4f} V, I_M1 = {op['M1']['id_a'] * 1e9:.2f} nA, "
          f"gm/ID M1 = {op['M1']['gm_id_per_v']:.2f} 1/V (n {op['M1']['n']:.3f}), MT1 "
          f"{op['MT1']['gm_id_per_v']:.2f}, ML1 {op['ML1']['gm_id_per_v']:.2f}, I_dac = {idac * 1e9:.2f} nA")


@pytest.mark.parametrize("code", [-1, 32])
def test_a_code_outside_0_31_fails(params, code):
    with pytest.raises(ValueError, match="trim code"):
        ota.operating_point(params, "tt", code)


# ---- 2. Gm(code), trim range, slope ----

@pytest.fixture(scope="module")
def trims(params):
    return {c: ota.trim_range_pct(params, c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_trim_range_against_r3(trims, corner):
    lo, hi, g = trims[corner]
    r_lo, r_hi, r_gm = R3_TRIM[corner]
    print(f"\n{corner}: Gm0/Gm16-1 = {lo:.2f} % (R3 {r_lo}), Gm31/Gm16-1 = {hi:.2f} % (R3 {r_hi}), "
          f"Gm16 = {g[16] * 1e6:.3f} uS (R3 {r_gm}, ratio {g[16] * 1e6 / r_gm:.4f})")
    assert abs(lo - r_lo) <= 3.0
    assert abs(hi - r_hi) <= 3.0


def test_trim_range_is_compressed_below_the_ideal_code_ratio(trims):
    # DR-16: the pair leaves weak inversion as the tail rises, so Gm grows less than k0 + code
    for corner, (lo, hi, _) in trims.items():
        # compressed: below +37.5 % at code 31 and above (less negative than) -40 % at code 0
        assert hi < 100 * (55 / 40 - 1) and lo > 100 * (24 / 40 - 1), corner


def test_gm16_against_the_schematic(params, schematic, trims, tmp_path):
    r = run_bench(ROOT / "benches/ota_gm.sp", schematic, "tt", tmp_path / "gm",
                  ["gm16_us", "gm0_us", "gm31_us", "gm_low_pct", "gm_high_pct"])
    lo, hi, g = trims["tt"]
    print(f"\ngm16_model_us = {g[16] * 1e6:.4f}, gm16_schematic_us = {r['gm16_us']:.4f}, "
          f"gm0 {g[0] * 1e6:.4f} / {r['gm0_us']:.4f}, gm31 {g[31] * 1e6:.4f} / {r['gm31_us']:.4f}, "
          f"trim {lo:.2f} / {r['gm_low_pct']:.2f} %, {hi:.2f} / {r['gm_high_pct']:.2f} %")
    assert ota.agrees(r["gm16_us"] * 1e-6, g[16], 0.15)


def test_gm_of_the_nodal_analysis_equals_the_large_signal_slope(params):
    ss = ota.small_signal(params, "tt", 16)
    h = ota.nodal_transfer(ss)
    assert h["gm"].real == pytest.approx(ota.gm_model_s(params, "tt", 16), rel=1e-3)
    # a threshold step of a pair device is referred to the input 1:1
    assert h["M1"].real * ss["gm1"] / h["gm"].real == pytest.approx(-1.0, rel=1e-9)


def test_gm_tail_slope(params):
    s = {code: ota.gm_tail_slope(params, "tt", code) for code in (0, 16, 31)}
    print(f"\ndlnGm/dlnItail at tt: code 0 {s[0]:.4f}, 16 {s[16]:.4f}, 31 {s[31]:.4f}")
    assert 0.5 < s[31] < s[16] < s[0] < 1.0
    # the slope integrates to the trim range: ln(Gm31/Gm16) against the mean slope x ln(I31/I16)
    lo, hi, _ = ota.trim_range_pct(params, "tt")
    assert np.log(1 + hi / 100) == pytest.approx(0.5 * (s[16] + s[31]) * np.log(55 / 40), rel=0.03)


# ---- 3. distortion ----

def test_thd_at_115_mv_reported_beside_r3(params):
    for corner, r3 in R3_THD_DB.items():
        d = ota.harmonic_distortion(params, corner, 16, 0.115)
        print(f"\n{corner}: THD {d['thd_db']:.2f} dB, HD3 {d['hd3_db']:.2f} dB (R3 THD {r3} dB; eq. (5) "
              f"gave -42.8 dB at tt)")
        assert np.isfinite(d["thd_db"]) and d["hd2_db"] < -200   # a symmetric pair: no even order


def test_hd3_of_an_undegenerated_weak_inversion_pair_is_a2_over_12(params):
    # tanh(x) = x - x^3/3 + 2x^5/15: HD3 = (a^2/12)(1 - a^2/4 + O(a^4)); at a = 0.142 the
    # neglected term is 0.5 %
    itail_a, vpk_v = 20e-9, 0.010
    m = ota.PairModel(params, "tt", itail_a=itail_a, tied=True)
    c = kit.corner("tt")
    n = ota._Dev("pmos", "tt", params["pair"]["l_m"], ota.TABLES_DIR, "M1").n(c["vdd_v"] - m.vs0)
    a = vpk_v / (2 * n * ota.ut_v(c["temp_c"]))
    h = m.harmonics(vpk_v)
    print(f"\ntied pair, 20 nA, 10 mV: n = {n:.4f}, a = {a:.4f}, HD3 = {h[2] / h[0]:.4e} against "
          f"a^2/12 = {a * a / 12:.4e}")
    assert h[2] / h[0] == pytest.approx(a * a / 12, rel=0.10)


# ---- 4. noise ----

def test_noise_white_against_ngspice(params, schematic, tmp_path):
    r = run_bench(ROOT / "tests/cases/ota_model_noise.sp", schematic, "tt", tmp_path / "noise",
                  ["f_1k_hz", "f_100k_hz", "sd_1k_a2_hz", "sd_100k_a2_hz"])
    assert r["f_1k_hz"] == pytest.approx(1e3) and r["f_100k_hz"] == pytest.approx(1e5)
    nz = ota.noise(params, "tt", 16)
    m100, m1 = nz["s_a2_hz"][1e5], nz["s_a2_hz"][1e3]
    print(f"\nS_id at 100 kHz: model {m100:.4e} A^2/Hz (white {nz['white_a2_hz']:.4e}), ngspice "
          f"{r['sd_100k_a2_hz']:.4e}; at 1 kHz: model {m1:.4e}, ngspice {r['sd_1k_a2_hz']:.4e}; "
          f"xi_white {nz['xi_white']:.3f}, fc {nz['fc_hz']:.0f} Hz")
    assert ota.agrees(r["sd_100k_a2_hz"], m100, 0.15)


def test_noise_at_each_corner_reported(params):
    for corner in CORNERS:
        nz = ota.noise(params, corner, 16)
        share = {k: v["white_a2_hz"] / nz["white_a2_hz"] for k, v in nz["by_source"].items()}
        print(f"\n{corner} ({nz['temp_c']} C): xi_white {nz['xi_white']:.3f}, xi(1 kHz) {nz['xi'][1e3]:.3f}, "
              f"flicker corner {nz['fc_hz']:.0f} Hz; white shares "
              + ", ".join(f"{k} {v:.3f}" for k, v in share.items()))
        # every source of the nodal analysis reaches the output (a lost transfer would give 0)
        assert 1.0 < nz["xi_white"] < 20 and all(share[k] > 0.01 for k in ota.SOURCES), share


# ---- 5. offset ----

def test_offset_sigma_against_r3(params):
    o = ota.offset_sigma(params, "tt", 16)
    print(f"\nsigma(v_os) model {o['sigma_v'] * 1e3:.3f} mV against R3 {R3_SIGMA_VOS_V * 1e3:.2f} mV "
          f"(mean -+ 3 sigma -3.04 ... +3.40 mV); parts: "
          + ", ".join(f"{k} {v['sigma_v'] * 1e3:.3f}" for k, v in o["by_source"].items()))
    assert abs(o["sigma_v"] / R3_SIGMA_VOS_V - 1) <= 0.25


# ---- 6. excess phase ----

def test_junction_capacitance_against_ngspice(params, schematic, tmp_path):
    c = kit.corner("tt")
    deck = standalone_deck(ROOT / "tests/cases/ota_model_junction.sp", schematic, c)
    r = kit.run_deck(deck, tmp_path / "cj", ["cj_m1_s_f", "cj_m2_s_f", "cj_m3_d_f", "cj_m3_s_f",
                                              "cj_mt1_d_f", "cj_mt2_d_f"])
    s1 = r["cj_m1_s_f"] + r["cj_m3_d_f"] + r["cj_mt1_d_f"]
    s2 = r["cj_m2_s_f"] + r["cj_m3_s_f"] + r["cj_mt2_d_f"]
    m1, m2 = ota.source_junctions_f(params, "tt", 16)
    print(f"\njunctions at S1, S2: model {m1 * 1e15:.2f}, {m2 * 1e15:.2f} fF; ngspice {s1 * 1e15:.2f}, "
          f"{s2 * 1e15:.2f} fF")
    assert ota.agrees(s1, m1, 0.05) and ota.agrees(s2, m2, 0.05)


def test_excess_phase_against_the_schematic(params, schematic, tmp_path):
    r = run_bench(ROOT / "benches/ota_phase.sp", schematic, "tt", tmp_path / "phase",
                  ["gm_1m1_us", "gm_phase_deg"])
    e = ota.excess_phase(params, "tt", 16)
    bare = ota.excess_phase(params, "tt", 16, junctions=False)
    print(f"\nphase of Gm at 1.1 MHz: model {e['phase_deg']:.3f} deg (f_p {e['f_p_hz'] / 1e6:.1f} MHz, "
          f"ladder shift 1.7 fc/f_p = {100 * e['cutoff_shift']:.2f} %), without junctions "
          f"{bare['phase_deg']:.3f} deg; schematic {r['gm_phase_deg']:.3f} deg; R3 extracted "
          f"{R3_PHASE_DEG['tt']} deg")
    assert np.sign(e["phase_deg"]) == np.sign(r["gm_phase_deg"])
    assert abs(e["phase_deg"] / r["gm_phase_deg"] - 1) <= 0.30


def test_wiring_between_or_beside_the_sources_leads_the_phase(params):
    base = ota.excess_phase(params, "tt", 16)["phase_deg"]
    assert ota.excess_phase(params, "tt", 16, c_wire_s_f=20e-15)["phase_deg"] > base
    assert ota.excess_phase(params, "tt", 16, c_wire_12_f=20e-15)["phase_deg"] > base


# ---- 7. current ----

@pytest.mark.parametrize("corner", CORNERS)
def test_supply_current_against_r3(params, corner):
    got = [ota.supply_current_model_a(params, corner, code) for code in (0, 16, 31)]
    hand = [ota.supply_current_a(params["bench"]["iu_a"], 24, code, 2.0, 0.5) for code in (0, 16, 31)]
    print(f"\n{corner}: I_DD at codes 0, 16, 31: model " + ", ".join(f"{x * 1e6:.3f}" for x in got)
          + " uA; R3 " + ", ".join(f"{x * 1e6:.3f}" for x in R3_IDD_A[corner]) + " uA; eq. (4) "
          + ", ".join(f"{x * 1e6:.3f}" for x in hand))
    for g, r3 in zip(got, R3_IDD_A[corner]):
        assert ota.agrees(g, r3, 0.05)


def test_tail_for_gm_returns_the_model_s_gm(params):
    it = ota.tail_for_gm_a(7e-6, params, "ss_hot")
    assert ota.gm_at_tail_s(params, "ss_hot", it) == pytest.approx(7e-6, rel=1e-6)
    with pytest.raises(ValueError):
        ota.tail_for_gm_a(-7e-6, params, "tt")


def test_current_for_a_fixed_cutoff_across_corners(params):
    gm_tt = ota.gm_model_s(params, "tt", 16)
    out, worst = ota.current_for_fixed_fc(params, gm_tt)
    print("\ncurrent for fc fixed (Gm x C corner): " + ", ".join(
        f"{k} x{v['ratio']:.4f} (C x{v['mim_factor']:.2f}, I_tail {v['itail_a'] * 1e6:.3f} uA, "
        f"I_DD {v['idd_a'] * 1e6:.3f} uA)" for k, v in out.items()) + f"; worst {worst} (DR-17: 1.36)")
    assert out["ss_hot"]["mim_factor"] == pytest.approx(1.1) and out["ff_cold"]["mim_factor"] == pytest.approx(0.9)
    # more than the C and U_T factors alone (1.1 x 358.15/300.15): n rises at ss_hot too
    assert out["ss_hot"]["ratio"] > 1.1 * 358.15 / 300.15
    assert worst == "ss_hot"


@pytest.mark.parametrize("values, larger, want", [({"tt": 1.0, "ss_hot": 2.0}, True, "ss_hot"),
                                                  ({"ss_hot": 2.0, "tt": 1.0}, True, "ss_hot"),
                                                  ({"tt": 1.0, "ss_hot": 2.0}, False, "tt"),
                                                  ({"ss_hot": 2.0, "tt": 1.0}, False, "tt")])
def test_worst_corner_in_both_orders(values, larger, want):
    assert ota.worst_corner(values, larger) == want


@pytest.mark.parametrize("values", [{}, {"tt": float("nan"), "ss_hot": 1.0}, {"tt": 1.0, "ff_cold": float("inf")}])
def test_worst_corner_refuses_missing_figures(values):
    with pytest.raises(ValueError):
        ota.worst_corner(values)


# ---- missing or garbled input, sizes off the grid ----

def test_an_empty_tables_folder_fails_naming_the_table(params, tmp_path):
    with pytest.raises(lookup.QueryError, match="no table .*sg13_hv_"):
        ota.operating_point(params, "tt", 16, tables_dir=tmp_path)


def test_a_truncated_table_fails(params, tmp_path):
    good = syn.write(tmp_path / "good.npz", device="sg13_hv_pmos")
    for dev in ("sg13_hv_pmos", "sg13_hv_nmos"):
        bad = tables.table_path(tmp_path, dev, "tt")
        bad.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    with pytest.raises(lookup.QueryError, match="not a readable table"):
        ota.gm_model_s(params, "tt", 16, tables_dir=tmp_path)


def _with(params, part, key, value):
    p = json.loads(json.dumps(params))
    p[part][key] = value
    return p


@pytest.mark.parametrize("part, l_m, text", [("pair", 50e-6, r"M1 .*l = 5e-05 m is above"),
                                              ("load", 20e-6 * (1 + 1e-6), r"ML1 .*l = 2e-05 m is above"),
                                              ("pair", 0.3e-6, r"M1 .*l = 3e-07 m is below")])
def test_a_length_off_the_grid_fails_naming_l(params, part, l_m, text):
    with pytest.raises(lookup.QueryError, match=text):
        ota.operating_point(_with(params, part, "l_m", l_m), "tt", 16)


def test_the_longest_length_read_as_a_long_channel_passes(params):
    # the cell's loads sit at 20 um, 2x the tables' longest: the edge of the long-channel reading
    assert params["load"]["l_m"] == pytest.approx(2 * 10e-6)
    assert ota.operating_point(params, "tt", 16)["ML1"]["l_table_m"] == pytest.approx(10e-6)


def test_the_common_mode_is_the_cells_bench_vcm(params):
    import json as _json
    q = _json.loads(_json.dumps(params))
    q["bench"]["vcm_v"] = 1.2
    assert ota.bias_nodes(q, "tt", 16)["vcm_v"] == 1.2
    assert ota.bias_nodes(params, "tt", 16)["vcm_v"] == params["bench"]["vcm_v"]
    del q["bench"]["vcm_v"]
    with pytest.raises(ValueError, match="common mode"):
        ota.operating_point(q, "tt", 16)


def test_a_switch_that_drops_too_much_fails_naming_it(params):
    import json as _json
    q = _json.loads(_json.dumps(params))
    q["switch"]["l_m"], q["bench"]["iu_a"] = 10e-6, 200e-9
    with pytest.raises(ota.QueryError, match="MS5"):
        ota.operating_point(q, "tt", 31)
