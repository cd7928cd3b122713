"""The benches' own measurements against a second one (docs/ota.md section 4).

ota_thd computes THD by correlating two periods with the harmonics in its control
script; ngspice's own `fourier` over the last period is the second measurement, held
within 1 dB at tt on the schematic netlist. ota_offset's v_os = i_diff(0)/Gm is checked
against a planted offset: a 2 mV source in series with INP inside the cell, INP = INPX - 2 mV,
so the bench must read v_os = -2 mV (its sign convention: i_diff = Gm (v_id + v_os)).
"""
from pathlib import Path

import numpy as np

from jelly_gm import kit, netlist
from jelly_gm.bench import standalone_deck

ROOT = Path(__file__).resolve().parent.parent


def _net(tmp_path):
    f = tmp_path / "ota.spice"
    f.write_text(netlist.ota_subckt(netlist.load_params(ROOT / "cells/ota.json")))
    return f


def test_thd_by_correlation_against_fourier(tmp_path):
    deck = standalone_deck(ROOT / "benches/ota_thd.sp", _net(tmp_path), kit.corner("tt"))
    deck = deck.replace("print id1_ua hd3_db thd_db",
                        "print id1_ua hd3_db thd_db\nset nfreqs=5\nfourier 500k id")
    kit.run_deck(deck, tmp_path / "run", ["thd_db"])
    log = (tmp_path / "run/ngspice.out").read_text()
    ours = kit.parse_figures(log)["thd_db"]
    pct = [float(l.split("THD:")[1].split("%")[0]) for l in log.splitlines() if "THD:" in l]
    assert len(pct) == 1
    theirs = 20 * np.log10(pct[0] / 100)
    print(f"thd_correlation_db = {ours:.2f}\nthd_fourier_db = {theirs:.2f}")
    assert abs(ours - theirs) <= 1.0


def test_offset_of_a_planted_step(tmp_path):
    net = _net(tmp_path)
    text = net.read_text().replace(".subckt ota VDD VSS INP INN", ".subckt ota VDD VSS INPX INN")
    text = text.replace("XM1 OUTN INP S1", "VPLANT INPX INP 2m\nXM1 OUTN INP S1")
    net.write_text(text)
    r = kit.run_deck(standalone_deck(ROOT / "benches/ota_offset.sp", net, kit.corner("tt")),
                     tmp_path / "run", ["vos_mv"])
    # a factor of two, a swapped sign or a missing term all fall outside 0.2 mV
    assert abs(r["vos_mv"] + 2.0) <= 0.2, r
