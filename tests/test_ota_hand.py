"""Hand calculation of the OTA against ngspice (docs/ota.md section 5).

Gm at code 16 at tt from eq. (2)-(3) with gm/I_D of one pair device from the kit at its
operating point (tests/cases/pair_gmid.sp), against the bench benches/ota_gm.sp on the
schematic netlist. The tolerance, 15 %, catches a factor of two and a swapped sign; the
deliberate test bug tests/faults/swap_input_polarity.patch must make the comparison fail.
"""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import kit, netlist, ota
from jelly_gm.bench import run_bench

ROOT = Path(__file__).resolve().parent.parent
TOL = 0.15


def _hand_gm16_s(params, workdir):
    c = kit.corner("tt")
    lines = (ROOT / "tests/cases/pair_gmid.sp").read_text().splitlines()
    deck = "\n".join([lines[0], f".temp {c['temp_c']}", *kit.model_lines(c)] + lines[1:]) + "\n"
    gm_id = kit.run_deck(deck, workdir / "gmid", ["gm_id_per_v"])["gm_id_per_v"]
    mi, dac, pr, dg = params["mirror"], params["dac"], params["pair"], params["degen"]
    itail_a = ota.tail_current_a(params["bench"]["iu_a"], dac["k0"], 16,
                                 mi["tail_fingers_each"] / mi["ref_fingers"])
    rho = ota.degeneration_ratio(dg["w_finger_m"] * dg["fingers"], dg["l_m"],
                                 pr["w_finger_m"] * pr["fingers"], pr["l_m"])
    return ota.gm_from_gmid_s(itail_a, gm_id, rho), itail_a


def _measured_gm16_s(netlist_path, workdir):
    r = run_bench(ROOT / "benches/ota_gm.sp", netlist_path, "tt", workdir / "gm", ["gm16_us"])
    return r["gm16_us"] * 1e-6


def test_operating_point_of_the_gmid_deck_is_the_pairs():
    params = netlist.load_params(ROOT / "cells/ota.json")
    mi, dac = params["mirror"], params["dac"]
    itail_a = ota.tail_current_a(params["bench"]["iu_a"], dac["k0"], 16,
                                 mi["tail_fingers_each"] / mi["ref_fingers"])
    # the deck asks for I_D = 0.96 uA: it must be half this design's tail
    assert itail_a / 2 == pytest.approx(0.96e-6, rel=1e-9)
    text = (ROOT / "tests/cases/pair_gmid.sp").read_text()
    pr = params["pair"]
    assert f"w={pr['w_finger_m'] * pr['fingers'] * 1e6:g}u l={pr['l_m'] * 1e6:g}u" in text


def test_gm16_tt_hand_against_ngspice(tmp_path):
    params = netlist.load_params(ROOT / "cells/ota.json")
    net = tmp_path / "ota.spice"
    net.write_text(netlist.ota_subckt(params))
    hand_s, _ = _hand_gm16_s(params, tmp_path)
    meas_s = _measured_gm16_s(net, tmp_path)
    print(f"gm16_hand_us = {hand_s * 1e6:.3f}\ngm16_ngspice_us = {meas_s * 1e6:.3f}")
    assert ota.agrees(meas_s, hand_s, TOL), (meas_s, hand_s)


def test_swapped_input_polarity_fails_the_comparison(tmp_path):
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "cells"):
        shutil.copytree(ROOT / part, copy / part)
    patch = ROOT / "tests/faults/swap_input_polarity.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    net = copy / "ota.spice"
    subprocess.run(["python3", "-m", "jelly_gm.netlist", "cells/ota.json", str(net)],
                   cwd=copy, check=True)
    params = netlist.load_params(copy / "cells/ota.json")
    hand_s, _ = _hand_gm16_s(params, tmp_path)
    meas_s = _measured_gm16_s(net, tmp_path)
    assert meas_s < 0
    assert not ota.agrees(meas_s, hand_s, TOL)


@pytest.mark.parametrize("ratio, ok", [(1.149, True), (1.151, False), (0.851, True),
                                       (0.849, False), (2.0, False), (0.5, False),
                                       (-1.0, False), (1.0, True)])
def test_agrees_at_the_edges(ratio, ok):
    assert ota.agrees(ratio * 7e-6, 7e-6, TOL) is ok


@pytest.mark.parametrize("measured, hand", [(np.nan, 7e-6), (7e-6, np.nan), (7e-6, 0.0),
                                            (7e-6, -7e-6), (np.inf, 7e-6)])
def test_agrees_refuses_garbled_figures(measured, hand):
    assert ota.agrees(measured, hand, TOL) is False


def test_a_deck_that_prints_nothing_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.run_deck("* empty\n.control\necho hello\n.endc\n.end\n", tmp_path, ["gm16_us"])


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.run_deck("* broken\nXM a b c d no_such_model\n.op\n.end\n", tmp_path, ["x"])
