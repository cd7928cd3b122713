"""The OTA's Gm spread under mismatch and its node-CM slope (docs/models.md section 4.7;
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
    shared = ota.gm_spread(p, "tt", 16, shared_reference=True)
    assert "bench_reference" in full and "bench_reference" not in shared
    assert "tail_reference" in full and "tail_reference" not in shared
    assert shared["total"] < full["total"]
    no_dac = json.loads(json.dumps(p))
    del no_dac["dac"]
    with pytest.raises(ValueError, match="no DAC"):
        ota.gm_spread(no_dac, "tt", 16, op=ota.operating_point(p, "tt", 16),
                      slope=0.9, bench_reference=BENCH_REF)


def test_the_dac_term_falls_with_the_units_on():
    p = _params()
    op = ota.operating_point(p, "tt", 16)
    at0 = ota.gm_spread(p, "tt", 0, op=op, slope=0.9)["dac_units"]
    at31 = ota.gm_spread(p, "tt", 31, op=op, slope=0.9)["dac_units"]
    # same op and slope: only the units on change, 24 against 55 units
    assert at0 / at31 == pytest.approx(np.sqrt(55 / 24), rel=0.05)


@pytest.mark.parametrize("slope", [0.0, -0.5, 1.6, float("nan")])
def test_a_tail_slope_outside_its_range_fails(slope):
    p = _params()
    with pytest.raises(ValueError):
        ota.gm_spread(p, "tt", 16, op=ota.operating_point(p, "tt", 16), slope=slope)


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
    rho = ota.degeneration_ratio(p["degen"]["w_finger_m"] * p["degen"]["fingers"], p["degen"]["l_m"],
                                 p["pair"]["w_finger_m"] * p["pair"]["fingers"], p["pair"]["l_m"])
    model = ota.cm_slope_per_v(rho, ota.operating_point(p, "tt", 16)["M3"]["gm_id_per_v"])
    print(f"cm_slope_model_per_v = {model:.3f}\ncm_slope_up_per_v = {r['slope_up_per_v']:.3f}\n"
          f"cm_slope_down_per_v = {r['slope_down_per_v']:.3f}")
    assert ota.agrees(r["slope_up_per_v"], model, TOL)
    assert ota.agrees(r["slope_down_per_v"], model, TOL)


@pytest.mark.parametrize("rho, g, want", [(0.1875, 26.0, 0.7272727 * 26.0), (0.5, 20.0, 10.0)])
def test_cm_slope_by_hand(rho, g, want):
    # (N - 1)/N = 1/(1 + 2 rho)
    assert ota.cm_slope_per_v(rho, g) == pytest.approx(want, rel=1e-6)


def test_cmfb_cm_sigma_is_at_least_its_pairs_offset():
    p = _params()
    op = ota.operating_point(p, "tt", 16)
    s = ota.cmfb_cm_sigma_v(p, op)
    cp = p["cmfb_pair"]
    floor = ota.sigma_vt_v(cp["kind"], cp["w_finger_m"] * cp["fingers"], cp["l_m"])
    assert floor <= s <= 2 * floor, (s, floor)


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
