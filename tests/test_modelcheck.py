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


# ---- the model against ngspice at the 1 Mb/s design (run S1's record; docs/models.md section 10) ----
# CI runs: the sense at each corner's landed code of the record, tt 16 (11 runs), ff_cold 10 (12),
# ss_hot 22 (12), sf 16 and fs 16 (11 each); M3's gate on VCM and the Krummenacher-Joehl connection at
# tt (11 each); the shifter at W/L = 1 (1); the held gate's THD (1): 81 ngspice runs.
import json
import shutil
import subprocess
import sys
from pathlib import Path

from jelly_gm import cell as cellmod, kit, netlist, ota, otasim

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "docs" / "sizing_S1.json"
CASES = (("tt", 16), ("ff_cold", 10), ("ss_hot", 22), ("sf", 16), ("fs", 16))
OPTIONS = ("vcm", "kj")                   # the other gate options at the same sizes, tt, code 16


def _wl1(c):
    """The record's shifter as DR-25 found it: W/L = 1 (26.6 um x 26.6 um of gate), drawn here as three
    units of 26.6 um / 8.87 um in series (the same W/L and area)."""
    side = 26.56e-6
    out = json.loads(json.dumps(c))
    out["sense"]["shifter"] = {"kind": "pmos", "w_finger_m": side / 3, "fingers": 3, "l_m": side / 3, "series": 3}
    return out


@pytest.fixture(scope="module")
def s1(tmp_path_factory):
    work = tmp_path_factory.mktemp("s1")
    c = cellmod.from_record(RECORD)
    mi = otasim.model_inputs(RECORD, tuple(c for c, _ in CASES))
    c["bench"]["bias_factor"] = mi["bias_factor"]
    net = work / "ota.spice"
    net.write_text(netlist.ota_subckt(c))
    cases = {corner: mc.run_case(c, net, corner, code, mi["fc_hz"], mi["v_pk_v"], work / corner)
             for corner, code in CASES}
    for gate in OPTIONS:
        g = cellmod.from_record(RECORD, gate=gate)
        g["bench"]["bias_factor"] = mi["bias_factor"]
        net_g = work / f"ota_{gate}.spice"
        net_g.write_text(netlist.ota_subckt(g))
        cases[gate] = mc.run_case(g, net_g, "tt", 16, mi["fc_hz"], mi["v_pk_v"], work / gate)
    bad = _wl1(c)
    net1 = work / "ota_wl1.spice"
    net1.write_text(netlist.ota_subckt(bad))
    g_sim = otasim.gm(bad, net1, "tt", otasim.i_ref_a(bad, 16, 1.0), work / "wl1")["gm_s"]
    return {"cell": c, "inputs": mi, "cases": cases, "wl1": bad, "wl1_gm_sim_s": g_sim}


@pytest.mark.parametrize("corner", [c for c, _ in CASES] + list(OPTIONS))
def test_the_model_holds_every_figure_at_the_1mbps_design(s1, corner):
    cmp = s1["cases"][corner]["comparison"]
    misses = {n: r for n, r in cmp["rows"].items() if not r["met"]}
    assert cmp["all_met"], misses
    assert len(cmp["rows"]) == 11


def test_the_model_follows_the_shifter_off_the_pairs_density(s1):
    """DR-25: the record's MX at W/L = 1 puts M3's gate about 200 mV low and Gm about three times the
    design's; the model must see it."""
    g_model = ota.gm_model_s(s1["wl1"], "tt", 16)
    assert s1["wl1_gm_sim_s"] > 2.5 * s1["cases"]["tt"]["sim"]["gm_code16_s"]
    assert mc.judge("gm_code16_s", g_model, s1["wl1_gm_sim_s"])[0], (g_model, s1["wl1_gm_sim_s"])


def test_dropping_mxs_vsg_from_rho_fails_the_comparison(s1, tmp_path):
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "build").mkdir()
    (copy / "build" / "tables").symlink_to(ota.TABLES_DIR)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/drop_mx_vsg_from_rho.patch")], cwd=copy,
                   check=True, capture_output=True)
    cell_path = tmp_path / "wl1.json"
    cell_path.write_text(json.dumps(s1["wl1"]))
    code = ("import json; from jelly_gm import ota; "
            f"p = json.load(open({str(cell_path)!r})); print(ota.gm_model_s(p, 'tt', 16))")
    out = subprocess.run([sys.executable, "-c", code], cwd=copy, check=True, capture_output=True, text=True)
    g_patched = float(out.stdout.strip())
    assert not mc.judge("gm_code16_s", g_patched, s1["wl1_gm_sim_s"])[0], (g_patched, s1["wl1_gm_sim_s"])


@pytest.mark.xfail(strict=True, reason="listed miss: the held gate's THD at tt, -47.0 dB in ngspice against the "
                   "model's -40.0 dB (docs/models.md section 10.4): the model follows the sense's mean lift only, "
                   "and the hold capacitor's filtering of V_G3's 2f part, which moves THD by about 6 dB, is not "
                   "in it")
def test_the_held_gates_thd_at_tt(s1, tmp_path):
    h = cellmod.from_record(RECORD, gate="sense_held")
    h["bench"]["bias_factor"] = s1["inputs"]["bias_factor"]
    net = tmp_path / "held.spice"
    net.write_text(netlist.ota_subckt(h))
    mi = s1["inputs"]
    sim = otasim.thd(h, net, "tt", otasim.i_ref_a(h, 16, 1.0), mi["v_pk_v"], tmp_path / "thd")["thd_db"]
    model = mc.model_figures(h, "tt", 16, mi["fc_hz"], mi["v_pk_v"], c12_f=h["c12"]["c_f"])["thd_db"]
    assert mc.judge("thd_db", model, sim)[0], (model, sim)


# ---- a second design: the closest candidate of run S3 (docs/sizing.md section 1), its gate on the sense --
# tests/cases/size_S3.json is S3's record, made by `jelly-gm size --rate 1e6 --jobs 8` (jelly_gm/optimize.py)
# and copied unchanged. CI runs: tt 18 (11), ff_cold 11 (12), ss_hot 24 (12): 35 ngspice runs.
RECORD_S3 = ROOT / "tests" / "cases" / "size_S3.json"
CASES_S3 = ("tt", "ff_cold", "ss_hot")


@pytest.fixture(scope="module")
def s3(tmp_path_factory):
    work = tmp_path_factory.mktemp("s3")
    rec = json.loads(RECORD_S3.read_text())
    c = cellmod.from_record(RECORD_S3, gate="sense", candidate=True)
    mi = otasim.model_inputs(RECORD_S3, ("tt",), candidate=True)
    net = work / "ota.spice"
    net.write_text(netlist.ota_subckt(c))
    codes = rec["predicted"]["codes"]
    return {corner: mc.run_case(c, net, corner, codes[corner], rec["cutoff"]["fc_hz"], mi["v_pk_v"], work / corner)
            for corner in CASES_S3}


@pytest.mark.parametrize("corner", CASES_S3)
def test_a_second_design_holds_every_figure_but_thd(s3, corner):
    rows = s3[corner]["comparison"]["rows"]
    assert len(rows) == 11
    misses = {n: r for n, r in rows.items() if not r["met"] and n != "thd_db"}
    assert not misses, misses


THD_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at run S3's design (M3 as 4 units) the model's THD "
                             "with the sense's mean lift reads -49.1 dB at tt and -55.2 dB at ss_hot against "
                             "ngspice's -44.6 and -47.3 dB (docs/models.md section 10.4): V_G3's 2f part is not "
                             "modelled")


THD_MISS_NBIAS = pytest.mark.xfail(strict=True, reason="listed miss: with the sink on the shared NBIAS line "
                                   "(DR-35) ngspice reads -45.15 dB at ff_cold where the sink on NCM read -43.54 dB, "
                                   "and the model -41.89 dB: 3.26 dB pessimistic against the 3 dB tolerance "
                                   "(docs/models.md section 10.4; V_G3's 2f part is not modelled)")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=THD_MISS), pytest.param("ff_cold", marks=THD_MISS_NBIAS),
                                    pytest.param("ss_hot", marks=THD_MISS)])
def test_a_second_designs_thd(s3, corner):
    r = s3[corner]["comparison"]["rows"]["thd_db"]
    assert r["met"], r
