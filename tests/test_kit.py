"""Tests of the kit module and the netlist writer (docs/ota.md sections 2 and 4)."""
import json
from pathlib import Path

import pytest

from jelly_gm import kit, netlist

ROOT = Path(__file__).resolve().parent.parent


def test_corners_are_the_specifications():
    names = [c["name"] for c in kit.corners()]
    assert names == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    ss = kit.corner("ss_hot")
    assert (ss["process"], ss["vdd_v"], ss["temp_c"], ss["res"], ss["cap"]) == ("ss", 3.0, 85.0, "wcs", "wcs")
    assert kit.model_lines(kit.corner("tt")) == [".lib cornerMOShv.lib mos_tt",
                                                 ".lib cornerRES.lib res_typ",
                                                 ".lib cornerCAP.lib cap_typ"]


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.corner("slow_cold")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.corners(tmp_path / "none.toml")


def test_wrong_kit_fails(tmp_path):
    f = tmp_path / "x.toml"
    f.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(kit.KitError):
        kit.corners(f)


def test_garbled_limits_file_fails(tmp_path):
    f = tmp_path / "x.toml"
    f.write_text('kit = "ihp-sg13g2\n[[corner\n')
    with pytest.raises(kit.KitError):
        kit.corners(f)


def test_limits_file_without_corners_fails(tmp_path):
    f = tmp_path / "x.toml"
    f.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(kit.KitError):
        kit.corners(f)


def test_parse_figures_reads_name_value_lines_only():
    text = ("gm16_us = 6.9e+00\nnoise line = 3\nthd_db = -4.95e+01\n  idd = 2\nx = nan\n"
            "y = e\nz = -\nw = 1.2.3\nv = .5\n")
    assert kit.parse_figures(text) == {"gm16_us": 6.9, "thd_db": -49.5, "idd": 2.0, "v": 0.5}


def test_netlist_has_every_device_once():
    text = netlist.ota_subckt(netlist.load_params(ROOT / "cells/ota.json"))
    names = [l.split()[0] for l in text.splitlines() if l.startswith("X")]
    assert len(names) == len(set(names)) == 26
    assert ".subckt ota VDD VSS INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4" in text
    assert "XM3 S1 VCM S2 VDD sg13_hv_pmos w=22.5u l=1u ng=2" in text


def test_parameter_file_without_a_part_fails(tmp_path):
    p = json.loads((ROOT / "cells/ota.json").read_text())
    del p["degen"]
    f = tmp_path / "ota.json"
    f.write_text(json.dumps(p))
    with pytest.raises(KeyError):
        netlist.load_params(f)


def test_the_built_netlist_is_the_writers():
    built = ROOT / "build/netlist/ota.spice"
    assert built.is_file(), "run make first"
    assert built.read_text() == netlist.ota_subckt(netlist.load_params(ROOT / "cells/ota.json"))



def test_a_runs_spiceinit_is_the_kits_with_one_thread(tmp_path):
    """The run's .spiceinit holds the kit's lines and ends with `set num_threads=1` (ngspice 45's OpenMP build
    runs 2 threads without it, OMP_NUM_THREADS=1 notwithstanding)."""
    d = kit.prepare_run_dir(tmp_path / "run")
    kit_text = (kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = (d / ".spiceinit").read_text()
    assert text.startswith(kit_text.rstrip("\n")) and text.rstrip().endswith(kit.ONE_THREAD_LINE)
