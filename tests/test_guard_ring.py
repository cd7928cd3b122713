"""Tests of the guard-ring rule (layout/rules/guard_ring.py, architecture plan section 4).

The rule runs as `python3 -m layout.rules.guard_ring FILE.gds`; it needs the
klayout Python module, which both python3 and $PYTHON_EXE have on this
machine. The tests run it with the interpreter that runs pytest.
"""

import shutil
from pathlib import Path

import pytest

import rule_cli

ROOT = Path(__file__).resolve().parents[1]
REAL_OTA_GDS = ROOT / "build" / "gds" / "ota.gds"


cases = rule_cli.load_cases("guard_ring_cases")


def check(path):
    """Run the rule command; return (exit status, {name: value})."""
    return rule_cli.run_rule("guard_ring", path, timeout_s=300)


def test_good_layout_passes(tmp_path):
    status, values = check(cases.good(tmp_path / "good.gds"))
    assert status == 0
    assert values["guard_ring"] == "pass"
    assert values["ota.gates"] == "4"
    assert values["ota.ptap_ring"] == "closed"
    assert values["ota.ptap_ring_encloses"] == "4/4"
    assert values["ota.nwell[1].pmos_gates"] == "2"
    assert values["ota.nwell[1].ntap_ring"] == "closed"


def test_ptap_gap_fails(tmp_path):
    status, values = check(cases.ptap_gap(tmp_path / "ptap_gap.gds"))
    assert status == 1
    assert values["ota.ptap_ring"] == "open"
    assert values["ota.nwell[1].ntap_ring"] == "closed"


def test_ntap_gap_fails(tmp_path):
    status, values = check(cases.ntap_gap(tmp_path / "ntap_gap.gds"))
    assert status == 1
    assert values["ota.ptap_ring"] == "closed"
    assert values["ota.nwell[1].ntap_ring"] == "open"


def test_no_ring_fails(tmp_path):
    status, values = check(cases.no_ring(tmp_path / "no_ring.gds"))
    assert status == 1
    assert values["ota.ptap_ring"] == "missing"
    assert values["ota.nwell[1].ntap_ring"] == "missing"


def test_gate_outside_ring_fails(tmp_path):
    status, values = check(cases.gate_outside(tmp_path / "outside.gds"))
    assert status == 1
    assert values["ota.ptap_ring"] == "closed"
    assert values["ota.ptap_ring_encloses"] == "4/5"


def test_no_ota_cell_is_an_error(tmp_path):
    status, values = check(cases.good(tmp_path / "amp.gds", name="amp"))
    assert status == 2
    assert "no OTA cell" in values["error"]


@pytest.mark.parametrize("good_first", [True, False])
def test_one_bad_of_two_instances_fails(tmp_path, good_first):
    status, values = check(cases.two_instances(tmp_path / "two.gds", good_first))
    assert status == 1
    assert values["ota_instances"] == "2"
    assert values["top/ota[1].ptap_ring"] == "closed"
    assert values["top/ota[2].ptap_ring"] == "open"
    assert values["top/ota[2].at_um"] == "40.000 0.000"


def test_renamed_ota_cell_is_checked(tmp_path):
    status, values = check(cases.two_instances(tmp_path / "two.gds", True, "ota$1"))
    assert status == 1
    assert values["top/ota[1].ptap_ring"] == "closed"
    assert values["top/ota$1[1].ptap_ring"] == "open"


def test_ring_shared_by_two_instances_fails(tmp_path):
    status, values = check(cases.shared_ring(tmp_path / "shared.gds"))
    assert status == 1
    assert values["top/ota[1].ptap_ring"] == "closed"
    assert values["top/ota[1].ptap_ring_shared"] == "yes"


def test_missing_file_is_an_error(tmp_path):
    status, values = check(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in values["error"]
    assert values["guard_ring"] == "error"


@pytest.mark.parametrize("make", [cases.garbled, cases.truncated])
def test_garbled_file_is_an_error(tmp_path, make):
    status, values = check(make(tmp_path / "garbled.gds"))
    assert status == 2
    assert "cannot read" in values["error"]


def test_missing_layer_is_an_error(tmp_path):
    status, values = check(cases.no_nwell(tmp_path / "no_nwell.gds"))
    assert status == 2
    assert "NWell 31/0 missing" in values["error"]


def real_ota_gds():
    assert REAL_OTA_GDS.is_file(), f"{REAL_OTA_GDS} missing: run `make build/gds/ota.gds`"
    return REAL_OTA_GDS


def test_real_ota_passes():
    status, values = check(real_ota_gds())
    assert values["guard_ring"] == "pass", values
    assert status == 0


def test_real_ota_with_a_ptap_piece_deleted_fails(tmp_path):
    copy = tmp_path / "ota.gds"
    shutil.copy(real_ota_gds(), copy)
    cut, _ = cases.delete_ptap_piece(copy, tmp_path / "ota_cut.gds")
    status, values = check(cut)
    assert status == 1
    assert values["guard_ring"] == "fail"
