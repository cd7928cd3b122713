"""Tests of the results table writer jelly_gm/results.py (docs/ota.md section 7)."""
import json

import pytest

from jelly_gm import results

CORNER_ROW_NAMES = [r for r, _, _ in results.CORNER_ROWS]


def _run(tmp_path, drop=None, csv_text=None, report=None, log_names=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for i, row in enumerate(CORNER_ROW_NAMES):
        for j, c in enumerate(results.CORNERS):
            if drop != (row, c):
                lines.append(f"{row},{c},{i + j / 10},x,layout")
    lines += ['ota_vos,"tt, 3sigma of 40 samples",-4.0,mV,layout',
              'ota_vos,"tt, 3sigma of 40 samples",3.5,mV,layout',
              'ota_gm_spread,"tt, sigma/mean of 40 samples",0.02,ratio,layout',
              "ota_thd_mismatch,tt sample 1,-50,dB,layout",
              "ota_thd_mismatch,tt sample 2,-45,dB,layout"]
    (run / "spec/values.csv").write_text(csv_text if csv_text is not None else "\n".join(lines) + "\n")
    names = log_names if log_names is not None else ["gm16_us", "gm31_us", "idd0_ua", "idd16_ua"]
    for bench in ("ota_gm", "ota_idd"):
        for c in results.CORNERS:
            d = run / "spec" / bench / c
            d.mkdir(parents=True)
            d.joinpath("run.log").write_text("".join(f"{n} = 1.5\n" for n in names))
    rep = report if report is not None else {"version": "x", "verdict": "OPEN",
                                             "figures": {"ota.area_um2": 9000.0, "ota.wiring_fF": 700.0}}
    (run / "report.json").write_text(json.dumps(rep))
    return run


def test_a_complete_run_gives_the_table(tmp_path):
    text = results.table(_run(tmp_path))
    assert "| Gm(0)/Gm(16) − 1 (ota_gm_low) | % | 0 | 0.1 | 0.2 | 0.3 | 0.4 |" in text
    assert "-4 … 3.5 mV" in text and "-45 dB at tt sample 2" in text
    assert "ota.area_um2 = 9000" in text


@pytest.mark.parametrize("items, greatest, expect", [
    ([("a", 1.0), ("b", 2.0)], True, ("b", 2.0)), ([("b", 2.0), ("a", 1.0)], True, ("b", 2.0)),
    ([("a", 1.0), ("b", 2.0)], False, ("a", 1.0)), ([("b", 2.0), ("a", 1.0)], False, ("a", 1.0)),
    ([("a", -45.0), ("b", -50.0)], True, ("a", -45.0)), ([("b", -50.0), ("a", -45.0)], True, ("a", -45.0))])
def test_worst_in_both_orders(items, greatest, expect):
    assert results.worst({"r": items}, "r", greatest) == expect


def test_worst_of_an_empty_row_fails():
    with pytest.raises(results.ResultsError):
        results.worst({}, "r", True)


def test_a_corner_missing_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table(_run(tmp_path, drop=("ota_phase", "ff_cold")))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("text", ["rows,where\n", "row,where,value,unit,netlist\nota_thd,tt,abc,dB,layout\n",
                                  "row,where,value,unit,netlist\nota_thd,tt\n", "",
                                  "row,where,value,unit,netlist\nota_thd,tt,nan,dB,layout\n",
                                  "row,where,value,unit,netlist\nota_thd,tt,inf,dB,layout\n"])
def test_garbled_values_file_fails(tmp_path, text):
    with pytest.raises(results.ResultsError):
        results.table(_run(tmp_path, csv_text=text))


def test_a_bench_figure_missing_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table(_run(tmp_path, log_names=["gm16_us"]))


def test_a_report_without_area_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table(_run(tmp_path, report={"figures": {}}))


def test_main_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert results.main([str(tmp_path / "none")]) == 1


def test_a_garbled_report_fails(tmp_path):
    run = _run(tmp_path)
    (run / "report.json").write_text("{not json")
    with pytest.raises(results.ResultsError):
        results.table(run)


SPREAD = "σ/mean of Gm at code 16 (ota_gm_spread)"


def test_committed_figure_reads_the_one_row(tmp_path):
    doc = tmp_path / "r.md"
    doc.write_text(f"| figure | value |\n|---|---|\n| {SPREAD} | 0.0232 |\n| other | 5 mV |\n")
    assert results.committed_figure(doc, SPREAD) == 0.0232
    assert results.committed_figure(doc, "other") == 5.0


@pytest.mark.parametrize("text", ["", f"| {SPREAD} | n/a |\n", f"| {SPREAD} | |\n",
                                  f"| {SPREAD} | 0.02 |\n| {SPREAD} | 0.03 |\n",
                                  f"| {SPREAD} | nan |\n", "| σ/mean of Gm | 0.02 |\n"])
def test_committed_figure_missing_garbled_or_repeated_fails(tmp_path, text):
    doc = tmp_path / "r.md"
    doc.write_text(text)
    with pytest.raises(results.ResultsError):
        results.committed_figure(doc, SPREAD)


def test_committed_figure_without_the_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.committed_figure(tmp_path / "none.md", SPREAD)


def test_the_committed_results_hold_the_spread():
    from pathlib import Path
    doc = Path(__file__).resolve().parent.parent / "docs/ota_results.md"
    assert 0 < results.committed_figure(doc, SPREAD) < 1
