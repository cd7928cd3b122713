"""Tests of the latch-up rule LU.b (layout/rules/latchup.py, architecture plan section 4) and of
the OTA layout's ptap strips that it guards (layout/ota.py, nmos_bands).

The rule runs as `python3 -m layout.rules.latchup FILE.gds` with the interpreter that runs
pytest (klayout.db). Cases: raw-layer layouts of tests/cases/latchup_cases.py, the OTA's own
layout (build/gds/ota.gds, made by `make test`), and the OTA drawn by a copy of the generator
with the deliberate test bug tests/faults/latchup_band_unchecked.patch (the band planner
without the latch-up distance), on which the rule must fail.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import rule_cli

ROOT = Path(__file__).resolve().parents[1]
REAL_OTA_GDS = ROOT / "build" / "gds" / "ota.gds"
FAULT = ROOT / "tests" / "faults" / "latchup_band_unchecked.patch"


cases = rule_cli.load_cases("latchup_cases")


def check(path):
    """Run the rule command; return (exit status, {name: value})."""
    return rule_cli.run_rule("latchup", path)


@pytest.mark.parametrize("far_um, status, verdict", [(19.95, 0, "pass"), (20.05, 1, "fail")])
def test_just_inside_and_just_past_the_limit(tmp_path, far_um, status, verdict):
    got, values = check(cases.one_device(tmp_path / "one.gds", far_um))
    assert got == status
    assert values["latchup"] == verdict
    assert abs(float(values["lu_b_worst_um"]) - far_um) < 0.01


def test_a_part_past_the_limit_fails_though_the_polygon_reaches_the_tie(tmp_path):
    # 5 um ... 25 um from the tie: the kit's deck, per polygon, passes this one
    status, values = check(cases.long_device(tmp_path / "long.gds"))
    assert status == 1
    assert values["lu_b_parts_over"] == "1"
    assert abs(float(values["lu_b_worst_um"]) - 25.0) < 0.01
    assert values["lu_b_over[1]"].startswith("at (23.50, 20.00) um")


@pytest.mark.parametrize("far_a_um, far_b_um, status, over, worst_um", [
    (12.0, 18.0, 0, "0", 18.0), (18.0, 12.0, 0, "0", 18.0),     # the worst of two, either order
    (21.0, 23.0, 1, "2", 23.0), (23.0, 21.0, 1, "2", 23.0),     # both over, either order
])
def test_the_worst_of_two_devices_in_either_order(tmp_path, far_a_um, far_b_um, status, over, worst_um):
    got, values = check(cases.two_devices(tmp_path / "two.gds", far_a_um, far_b_um))
    assert got == status
    assert values["lu_b_parts_over"] == over
    assert abs(float(values["lu_b_worst_um"]) - worst_um) < 0.01


@pytest.mark.parametrize("make, args, nact, ties, worst_um", [
    ("two_ties", ("left",), "1", "2", 13.0),     # the nearer of two ties, either order
    ("two_ties", ("right",), "1", "2", 13.0),
    ("in_nwell", (), "1", "1", 7.0),             # Activ in an NWell is neither device nor tie
])
def test_which_activ_counts_and_the_nearer_tie(tmp_path, make, args, nact, ties, worst_um):
    status, values = check(getattr(cases, make)(tmp_path / f"{make}.gds", *args))
    assert status == 0
    assert (values["lu_b_nact_polygons"], values["lu_b_tie_polygons"]) == (nact, ties)
    assert abs(float(values["lu_b_worst_um"]) - worst_um) < 0.01


def test_no_tie_fails(tmp_path):
    status, values = check(cases.no_tie(tmp_path / "no_tie.gds"))
    assert status == 1
    assert values["latchup"] == "fail"
    assert math.isinf(float(values["lu_b_worst_um"]))


@pytest.mark.parametrize("make", ["no_device", "no_nwell_layer", "two_tops"])
def test_inputs_it_cannot_judge_are_errors(tmp_path, make):
    status, values = check(getattr(cases, make)(tmp_path / f"{make}.gds"))
    assert status == 2
    assert values["latchup"] == "error"


def test_missing_and_garbled_files_are_errors(tmp_path):
    status, values = check(tmp_path / "none.gds")
    assert (status, values["latchup"]) == (2, "error")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file\n" * 10)
    status, values = check(garbled)
    assert (status, values["latchup"]) == (2, "error")
    cut = tmp_path / "cut.gds"
    whole = cases.one_device(tmp_path / "whole.gds", 10.0).read_bytes()
    cut.write_bytes(whole[: len(whole) // 2])
    status, values = check(cut)
    assert (status, values["latchup"]) == (2, "error")


def test_the_ota_layout_meets_lu_b():
    assert REAL_OTA_GDS.exists(), "build/gds/ota.gds is made by make test"
    status, values = check(REAL_OTA_GDS)
    print("\n".join(f"{k} = {v}" for k, v in values.items()))
    assert status == 0
    assert float(values["lu_b_worst_um"]) < 20.0


def _klayout_env():
    """The environment of a layout/ota.py run: the kit's KLayout set-up on KLAYOUT_PATH (as the Makefile)."""
    return dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2", "libs.tech", "klayout"))


def test_the_band_planner_without_the_distance_fails_the_rule(tmp_path):
    copy = tmp_path / "copy"
    for part in ("layout", "jelly_gm", "cells"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    gds = copy / "ota.gds"
    env = _klayout_env()
    subprocess.run(["klayout", "-zz", "-t", "-r", "layout/ota.py", "-rd", "params=cells/ota.json",
                    "-rd", f"out={gds}"], cwd=copy, check=True, capture_output=True, env=env, timeout=600)
    status, values = check(gds)
    print("\n".join(f"{k} = {v}" for k, v in values.items()))
    assert status == 1
    assert values["latchup"] == "fail"
    assert float(values["lu_b_worst_um"]) > 20.0


def _planner():
    sys.path.insert(0, str(ROOT))
    import layout.ota as ota_layout
    return ota_layout


@pytest.mark.parametrize("lo_um, hi_um, want_um", [
    (-5.0, -4.0, 5.0),      # near the tie above (0 um): its lower edge, 5 um from it
    (-36.0, -35.0, 5.0),    # near the tie below (-40 um): its upper edge, 5 um from -40
    (-22.0, -18.0, 20.0),   # across the middle: the middle, 20 um from both
    (-21.0, -20.5, 19.5),   # under the middle: its top, 19.5 um from the tie below
    (-19.5, -19.0, 19.5),   # over the middle: its bottom, 19.5 um from the tie above
])
def test_tie_distance_takes_the_nearer_tie_on_either_side(lo_um, hi_um, want_um):
    ota_layout = _planner()
    assert abs(ota_layout.tie_distance_um(lo_um, hi_um, 0.0, -40.0) - want_um) < 1e-9


def test_the_generator_refuses_a_rows_per_tap_value(tmp_path):
    # the ptap strips are the planner's (nmos_bands); a cell file that still sets them is refused
    params = json.loads((ROOT / "cells" / "ota.json").read_text())
    params["layout"]["nmos_rows_per_tap"] = 12
    cell = tmp_path / "ota.json"
    cell.write_text(json.dumps(params))
    env = _klayout_env()
    done = subprocess.run(["klayout", "-zz", "-t", "-r", "layout/ota.py", "-rd", f"params={cell}",
                           "-rd", f"out={tmp_path / 'ota.gds'}"], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=600)
    assert done.returncode != 0
    assert "nmos_rows_per_tap" in done.stdout + done.stderr
    assert not (tmp_path / "ota.gds").exists()
