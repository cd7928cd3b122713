"""The OTA's Gm spread under mismatch and its node-CM slope (docs/models.md section 4.9;
design review DR-18, DR-19, DR-24).

1. The spread model (jelly_gm/ota.py, gm_spread) for cells/ota.json, with the benches' VBN
   reference (800 DAC-unit fingers, benches/*.sp) as its own term, against the 40-sample
   sigma/mean of Gm of the signoff run committed in docs/ota_results.md (run R4 of docs/ota.md
   section 7.1): within 25 %. The deliberate test bug tests/faults/drop_m3_spread_term.patch
   leaves M3's threshold term out of the model; the test applies it to a copy and the
   comparison must fail.
2. The node-CM slope: Gm at code 16 with the input common mode 2 mV above and 2 mV below VCM
   (tests/cases/ota_node_cm.sp on the schematic netlist) against the model's
   (N - 1)/N (gm/ID)_M3 per volt, within 25 %, with its sign (a higher input CM raises Gm).
"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import netlist, ota, results
from jelly_gm.bench import run_bench
from jelly_gm.lookup import TABLES_DIR

ROOT = Path(__file__).resolve().parent.parent
TOL = 0.25
SPREAD_ROW = "σ/mean of Gm at code 16 (ota_gm_spread)"
BENCH_REF = ("nmos", 800e-6, 8e-6)      # benches/*.sp: XB w=800u l=8u ng=800


def _params():
    return netlist.load_params(ROOT / "cells/ota.json")


def test_the_bench_reference_of_the_model_is_the_benches():
    for deck in sorted((ROOT / "benches").glob("ota_*.sp")):
        assert "XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800" in deck.read_text(), deck.name
    p = _params()
    assert p["bench"]["vbn_ref_fingers"] * p["dac"]["w_finger_m"] == pytest.approx(BENCH_REF[1])
    assert p["dac"]["l_m"] == BENCH_REF[2]


def test_spread_model_against_the_committed_signoff_run():
    measured = results.committed_figure(ROOT / "docs/ota_results.md", SPREAD_ROW)
    terms = ota.gm_spread(_params(), "tt", 16, bench_reference=BENCH_REF)
    print("\n".join(f"spread_{k} = {v:.5f}" for k, v in terms.items()))
    print(f"spread_measured = {measured:.5f}")
    assert ota.agrees(terms["total"], measured, TOL), (terms["total"], measured)


def test_dropping_the_m3_term_fails_the_comparison(tmp_path):
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "cells", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    patch = ROOT / "tests/faults/drop_m3_spread_term.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    code = ("import json, sys; from jelly_gm import netlist, ota; "
            "p = netlist.load_params('cells/ota.json'); "
            f"t = ota.gm_spread(p, 'tt', 16, bench_reference={BENCH_REF!r}, tables_dir={str(TABLES_DIR)!r}); "
            "print(json.dumps(t))")
    out = subprocess.run([sys.executable, "-c", code], cwd=copy, check=True, capture_output=True, text=True)
    terms = json.loads(out.stdout)
    assert "m3_vt" not in terms
    measured = results.committed_figure(ROOT / "docs/ota_results.md", SPREAD_ROW)
    assert not ota.agrees(terms["total"], measured, TOL), (terms["total"], measured)


def test_a_shared_reference_and_no_bench_reference_leave_their_terms_out():
    p = _params()
    full = ota.gm_spread(p, "tt", 16, bench_reference=BENCH_REF)
    alone = ota.gm_spread(p, "tt", 16)
    shared = ota.gm_spread(p, "tt", 16, shared_reference=True)
    assert "bench_reference" in full and "bench_reference" not in alone
    for term in ("tail_reference", "dac_units", "bench_reference"):
        assert term not in shared
    assert shared["total"] < alone["total"] < full["total"]
    with pytest.raises(ValueError, match="shared"):
        ota.gm_spread(p, "tt", 16, bench_reference=BENCH_REF, shared_reference=True)


@pytest.mark.parametrize("key", ["dac", "bench", "degen"])
def test_a_cell_without_a_part_the_model_reads_fails(key):
    p = json.loads(json.dumps(_params()))
    del p[key]
    with pytest.raises(ValueError, match=key):
        ota.gm_spread(p, "tt", 16, slope=0.9)


@pytest.mark.parametrize("code", [40, -1, 16.5, 32])
def test_a_code_outside_the_dac_fails(code):
    with pytest.raises(ValueError, match="trim code"):
        ota.gm_spread(_params(), "tt", code, slope=0.9)


def test_the_dac_term_falls_with_the_units_on():
    p = _params()
    at0 = ota.gm_spread(p, "tt", 0, slope=0.9)["dac_units"]
    at31 = ota.gm_spread(p, "tt", 31, slope=0.9)["dac_units"]
    # same slope: the units on change, 24 against 55 (their gm/ID moves under 1 %)
    assert at0 / at31 == pytest.approx(np.sqrt(55 / 24), rel=0.02)


def test_rho_is_the_current_ratio_of_the_operating_point():
    p = _params()
    op = ota.operating_point(p, "tt", 16)
    # one L for M3 and the pair: the current ratio is the W/L ratio of eq. (1), 0.1875, less the
    # pair's drain-induced barrier lowering at its VSD against M3's small one (ota.LOW_VSD_V): 3.2 %
    assert ota.degeneration_ratio_of_op(op) == pytest.approx(0.1875 * (1 - 0.032), rel=0.01)
    assert ota.degeneration_ratio_of_op(op) < 0.1875
    bad = {"M3": {"if_a": 0.0}, "M1": {"id_a": 1e-6}}
    with pytest.raises(ValueError):
        ota.degeneration_ratio_of_op(bad)


@pytest.mark.parametrize("slope", [0.0, -0.5, 1.6, float("nan")])
def test_a_tail_slope_outside_its_range_fails(slope):
    with pytest.raises(ValueError):
        ota.gm_spread(_params(), "tt", 16, slope=slope)


@pytest.mark.parametrize("kind, w_m, l_m", [("nokit", 1e-6, 1e-6), ("pmos", 0.0, 1e-6),
                                            ("nmos", 1e-6, -1e-6), ("pmos", float("nan"), 1e-6)])
def test_garbled_device_sizes_fail(kind, w_m, l_m):
    with pytest.raises(ValueError):
        ota.sigma_vt_v(kind, w_m, l_m)
    with pytest.raises(ValueError):
        ota.sigma_beta(kind, w_m, l_m)


def test_the_kits_mismatch_constants_at_one_point():
    # 4.5 mV um over sqrt(22.5 um2) for M3; 7 mV um over sqrt(8 um2) for one DAC unit
    assert ota.sigma_vt_v("pmos", 22.5e-6, 1e-6) == pytest.approx(4.5e-3 / np.sqrt(22.5), rel=1e-9)
    assert ota.sigma_vt_v("nmos", 1e-6, 8e-6) == pytest.approx(7e-3 / np.sqrt(8.0), rel=1e-9)
    # beta: 0.4 %um / sqrt(WL), 3 nm over L and over W
    want = np.sqrt((0.004 / np.sqrt(22.5)) ** 2 + (3e-9 / 1e-6) ** 2 + (3e-9 / 22.5e-6) ** 2)
    assert ota.sigma_beta("pmos", 22.5e-6, 1e-6) == pytest.approx(want, rel=1e-9)


def test_node_cm_slope_against_ngspice(tmp_path):
    p = _params()
    net = tmp_path / "ota.spice"
    net.write_text(netlist.ota_subckt(p))
    r = run_bench(ROOT / "tests/cases/ota_node_cm.sp", net, "tt", tmp_path / "run",
                  ["gm_cm0_us", "slope_up_per_v", "slope_down_per_v"])
    op = ota.operating_point(p, "tt", 16)
    model = ota.cm_slope_per_v(ota.degeneration_ratio_of_op(op), op["M3"]["gm_id_per_v"])
    print(f"cm_slope_model_per_v = {model:.3f}\ncm_slope_up_per_v = {r['slope_up_per_v']:.3f}\n"
          f"cm_slope_down_per_v = {r['slope_down_per_v']:.3f}")
    assert ota.agrees(r["slope_up_per_v"], model, TOL)
    assert ota.agrees(r["slope_down_per_v"], model, TOL)


@pytest.mark.parametrize("rho, g, want", [(0.1875, 26.0, 0.7272727 * 26.0), (0.5, 20.0, 10.0)])
def test_cm_slope_by_hand(rho, g, want):
    # (N - 1)/N = 1/(1 + 2 rho)
    assert ota.cm_slope_per_v(rho, g) == pytest.approx(want, rel=1e-6)


def test_cmfb_cm_sigma_by_hand():
    # cells/ota.json's sizes with made-up gm/ID: CMFB device 2 um x 2 um (4.5 mV um: 2.25 mV),
    # tails 8 um x 10 um, CMFB tails 2 um x 10 um, loads 4 um x 20 um, ML3 1 um x 20 um
    op = {"MT1": {"gm_id_per_v": 6.0}, "MC1": {"gm_id_per_v": 7.0}, "ML1": {"gm_id_per_v": 5.0},
          "MCA2": {"gm_id_per_v": 20.0}}
    s_cp = 4.5e-3 / 2.0
    b_p = lambda w, l: (0.004 / np.sqrt(w * l)) ** 2 + (3e-3 / l) ** 2 + (3e-3 / w) ** 2   # um
    b_n = lambda w, l: (0.005 / np.sqrt(w * l)) ** 2 + (3e-3 / l) ** 2 + (3e-3 / w) ** 2
    eps_t2 = (6.0 * 4.5e-3 / np.sqrt(80.0)) ** 2 / 2 + b_p(8.0, 10.0) / 2
    eps_c2 = (7.0 * 4.5e-3 / np.sqrt(20.0)) ** 2 / 2 + b_p(2.0, 10.0) / 2
    eps_l2 = ((5.0 * 7e-3 / np.sqrt(80.0)) ** 2 / 2 + (5.0 * 7e-3 / np.sqrt(20.0)) ** 2
              + b_n(4.0, 20.0) / 2 + b_n(1.0, 20.0))
    want = np.sqrt(s_cp ** 2 + (2.0 / 20.0) ** 2 * (eps_t2 + eps_c2 + eps_l2))
    assert ota.cmfb_cm_sigma_v(_params(), op) == pytest.approx(want, rel=1e-6)
    # the current errors must count: the pairs' offset alone is 2.25 mV, the whole 2.5 mV here
    assert want > 1.1 * s_cp


def test_spread_command_prints_every_term(capsys):
    from jelly_gm import cli
    assert cli.main(["spread", "--cell", str(ROOT / "cells/ota.json"), "--bench-reference"]) == 0
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines()]
    for term in ("m3_vt", "pair_vt", "m3_pair_beta", "tails", "tail_reference", "dac_units",
                 "bench_reference", "total"):
        assert f"sigma_gm_{term}" in names
    assert "cm_slope_per_v" in names and "sigma_cm_ota_v" in names


@pytest.mark.parametrize("extra", [["--cell", "no_such_cell.json"], ["--tables", "no_such_folder"],
                                   ["--code", "40"]])
def test_spread_command_fails_on_a_missing_input(tmp_path, extra, capsys):
    from jelly_gm import cli
    args = ["spread", "--cell", str(ROOT / "cells/ota.json")] + extra
    if extra[0] == "--cell":
        args = ["spread"] + [str(tmp_path / a) if a.endswith(".json") else a for a in extra]
    if extra[0] == "--tables":
        args = args[:-1] + [str(tmp_path / "none")]
    assert cli.main(args) == 1
    assert "jelly-gm spread:" in capsys.readouterr().err


# ---- the kit's valid model range (docs/models.md section 9) ----
def test_model_range_is_the_kits_header():
    import re
    from jelly_gm import kit
    text = (kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib").read_text()
    lines = [l for l in text.splitlines()[:80] if re.search(r"[LW] = \(", l)]
    got = {}
    for line in lines:
        m = re.search(r"([LW]) = \(([\d.]+) - ([\d.]+)\)um\s*(nmos|pmos)?", line)
        assert m, line
        got[(m.group(1).lower(), m.group(4))] = (float(m.group(2)) * 1e-6, float(m.group(3)) * 1e-6)
    assert got[("l", "nmos")] == pytest.approx(ota.MODEL_RANGE_M["nmos"]["l"])
    assert got[("l", "pmos")] == pytest.approx(ota.MODEL_RANGE_M["pmos"]["l"])
    for kind in ("nmos", "pmos"):
        assert got[("w", None)] == pytest.approx(ota.MODEL_RANGE_M[kind]["w"])


@pytest.mark.parametrize("part, key, value, inside", [
    ("pair", "w_finger_m", 10e-6, True), ("pair", "w_finger_m", 10.01e-6, False),
    ("pair", "w_finger_m", 0.30e-6, True), ("pair", "w_finger_m", 0.29e-6, False),
    ("pair", "l_m", 0.40e-6, True), ("pair", "l_m", 0.39e-6, False),
    ("load", "l_m", 0.45e-6, True), ("load", "l_m", 0.44e-6, False),
    ("load", "l_m", 10e-6, True), ("load", "l_m", 10.01e-6, False),
    ("switch", "w_m", 0.29e-6, False)])
def test_model_range_just_inside_and_just_past(part, key, value, inside):
    p = json.loads(json.dumps(_params()))
    for name in ("pair", "degen", "load"):        # the first cell's parts outside, brought inside
        p[name]["w_finger_m"] = min(p[name]["w_finger_m"], 10e-6)
        p[name]["l_m"] = min(p[name]["l_m"], 10e-6)
    assert ota.outside_model_range(p) == []
    p[part][key] = value
    hits = ota.outside_model_range(p)
    assert (hits == []) is inside, hits
    if not inside:
        assert hits[0][0] == part


@pytest.mark.parametrize("garble", ["kind", "width"])
def test_model_range_of_a_garbled_part_fails(garble):
    p = json.loads(json.dumps(_params()))
    if garble == "kind":
        p["load"]["kind"] = "nokit"
    else:
        del p["load"]["w_finger_m"]
    with pytest.raises(ValueError):
        ota.outside_model_range(p)


@pytest.mark.xfail(strict=True, reason="miss: the first OTA's pair fingers (15 um) and M3's (11.25 um) are "
                                       "wider than the kit's valid W of 10 um, and its loads (L = 20 um) longer "
                                       "than its valid L of 10 um (the header of the kit's hv MOS corner library); the re-sized OTA "
                                       "must lie inside (docs/models.md section 9)")
def test_the_first_ota_lies_inside_the_kits_model_range():
    assert ota.outside_model_range(_params()) == []


def test_spread_command_fails_on_an_unknown_corner_or_a_cell_without_bench(tmp_path, capsys):
    from jelly_gm import cli
    assert cli.main(["spread", "--cell", str(ROOT / "cells/ota.json"), "--corner", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    p = json.loads((ROOT / "cells/ota.json").read_text())
    del p["bench"]
    cell = tmp_path / "cell.json"
    cell.write_text(json.dumps(p))
    assert cli.main(["spread", "--cell", str(cell), "--bench-reference"]) == 1
    assert "bench" in capsys.readouterr().err
