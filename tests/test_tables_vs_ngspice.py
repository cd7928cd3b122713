"""The tables against second simulations (docs/tables.md section 5).

At points off every grid line (L, VDS, VSB and VGS each between two of the grid's values),
one NMOS at tt and one PMOS at ss_hot (85 C, so gamma's temperature is in the check):
- a direct operating point (tests/cases/table_op.sp, two 10 um fingers) against the
  interpolated gm/ID and ID/W, within 2 %, and one of a single 10 um finger against gds, gmb,
  C_gg, C_gs, C_gd and vth within 5 %;
- an AC run's unity-current-gain frequency (tests/cases/table_ac_ft.sp) against the
  table's fT = gm/(2 pi C_gg), within 15 %;
- a .noise run's drain-current noise at 1 kHz and 1 MHz (tests/cases/table_noise.sp)
  against the table's white and flicker densities, sid + sfl/f^EF, within 15 %.
The deliberate test bug tests/faults/ft_from_intrinsic_cgg.patch (fT from PSP's intrinsic
cgg alone, without the overlaps) must make the fT comparison fail: the tolerances catch a
factor of 1.67, so also of 2 and 2 pi, and a swapped sign fails ota.agrees.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jelly_gm import kit, lookup, tables
from jelly_gm.ota import agrees

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
POINTS = [("sg13_hv_nmos", "tt", 1.13e-6, 0.93, 0.42, 0.637),
          ("sg13_hv_pmos", "ss_hot", 1.13e-6, 0.93, 0.87, 0.9625)]
IDS = ["nmos_tt", "pmos_ss_hot"]


def _deck(case, device, corner, l_m, vds_v, vsb_v, vgs_v, fingers=1):
    c = kit.corner(corner)
    s = tables.DEVICES[device]["sign"]
    lines = (CASES / case).read_text().format(device=device, corner=corner, l_um=f"{l_m * 1e6:g}",
                                              vd=f"{s * vds_v:g}", vg=f"{s * vgs_v:g}",
                                              vb=f"{-s * vsb_v:g}", ng=fingers,
                                              w_um=f"{10 * fingers:g}").splitlines()
    return "\n".join([lines[0], f".temp {c['temp_c']}", *kit.mos_lines(c)] + lines[1:]) + "\n"


def test_points_lie_between_grid_lines():
    for device, _, l_m, vds_v, vsb_v, vgs_v in POINTS:
        for value, grid in ((l_m, tables.DEVICES[device]["l_m"]), (vds_v, tables.VDS_V),
                            (vsb_v, tables.VSB_V), (vgs_v, list(tables.vgs_grid_v()))):
            assert min(abs(value - g) for g in grid) > 1e-4 * max(value, 1e-3)


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_operating_point_against_the_table(point, tmp_path):
    device, corner, l_m, vds_v, vsb_v, vgs_v = point
    r = kit.run_deck(_deck("table_op.sp", *point, fingers=2), tmp_path, ["gm_id_per_v", "id_a_per_um"])
    t = lookup.table(device, corner, BUILT)
    gm_id = t.value("gm_id_per_v", l_m, vds_v, vsb_v, vgs_v=vgs_v)
    id_w = t.value("id_a_per_um", l_m, vds_v, vsb_v, vgs_v=vgs_v)
    print(f"{device}_{corner}_gm_id_per_v = table {gm_id:.4f}, ngspice {r['gm_id_per_v']:.4f}\n"
          f"{device}_{corner}_id_a_per_um = table {id_w:.4e}, ngspice {r['id_a_per_um']:.4e}")
    assert agrees(gm_id, r["gm_id_per_v"], 0.02)
    assert agrees(id_w, r["id_a_per_um"], 0.02)


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_every_other_stored_quantity_against_the_operating_point(point, tmp_path):
    """gds, gmb, the gate capacitances of (1) and vth, each against a direct operating point
    of one 10 um finger (the tables' device), within 5 %. One finger, because the NMOS card's
    overlaps do not scale with the finger count: with two fingers C_gg per um is 6 % lower
    (docs/tables.md section 5.4)."""
    device, corner, l_m, vds_v, vsb_v, vgs_v = point
    names = ["gds_s_per_um", "gmb_s_per_um", "cgg_f_per_um", "cgs_f_per_um", "cgd_f_per_um", "vth_v"]
    r = kit.run_deck(_deck("table_op.sp", *point), tmp_path, names)
    t = lookup.table(device, corner, BUILT)
    for name in names:
        table = t.value(name, l_m, vds_v, vsb_v, vgs_v=vgs_v)
        print(f"{device}_{corner}_{name} = table {table:.4e}, ngspice {r[name]:.4e}")
        assert agrees(table, r[name], 0.05), name


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_ft_against_an_ac_run(point, tmp_path):
    device, corner, l_m, vds_v, vsb_v, vgs_v = point
    ac = kit.run_deck(_deck("table_ac_ft.sp", *point), tmp_path, ["ft_ac_hz"])["ft_ac_hz"]
    ft = lookup.lookup(device, corner, "ft_hz", l_m, vds_v, vsb_v, vgs_v=vgs_v, tables_dir=BUILT)
    print(f"{device}_{corner}_ft_hz = table {ft:.4e}, ac {ac:.4e}")
    assert agrees(ft, ac, 0.15)


@pytest.mark.parametrize("point", POINTS, ids=IDS)
def test_noise_against_an_ac_noise_run(point, tmp_path):
    device, corner, l_m, vds_v, vsb_v, vgs_v = point
    r = kit.run_deck(_deck("table_noise.sp", *point), tmp_path, ["s_id_1k_a2_hz", "s_id_1m_a2_hz"])
    t = lookup.table(device, corner, BUILT)
    w_um = 10.0
    sid = t.value("sid_a2_hz_per_um", l_m, vds_v, vsb_v, vgs_v=vgs_v) * w_um
    sfl = t.value("sfl_a2_hz_per_um", l_m, vds_v, vsb_v, vgs_v=vgs_v) * w_um
    ef = t.meta["ef"]
    for f_hz, key in ((1e3, "s_id_1k_a2_hz"), (1e6, "s_id_1m_a2_hz")):
        table_a2_hz = sid + sfl / f_hz ** ef
        print(f"{device}_{corner}_{key} = table {table_a2_hz:.4e}, noise {r[key]:.4e} "
              f"(flicker share {sfl / f_hz ** ef / table_a2_hz:.2f})")
        assert agrees(table_a2_hz, r[key], 0.15)
    # the two frequencies test the two terms: flicker dominates at 1 kHz, white at 1 MHz
    assert sfl / 1e3 ** ef > 2 * sid and sfl / 1e6 ** ef < 0.2 * sid


def test_ft_from_intrinsic_cgg_fails_the_ac_comparison(tmp_path):
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ft_from_intrinsic_cgg.patch")],
                   cwd=copy, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "jelly_gm.tables", str(tmp_path / "tables"),
                    "sg13_hv_nmos", "tt"], cwd=copy, check=True, capture_output=True)
    point = POINTS[0]
    _, _, l_m, vds_v, vsb_v, vgs_v = point
    ac = kit.run_deck(_deck("table_ac_ft.sp", *point), tmp_path / "ac", ["ft_ac_hz"])["ft_ac_hz"]
    ft = lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", l_m, vds_v, vsb_v, vgs_v=vgs_v,
                       tables_dir=tmp_path / "tables")
    print(f"ft_with_the_test_bug_hz = {ft:.4e} against ac {ac:.4e}")
    assert not agrees(ft, ac, 0.15)


@pytest.mark.parametrize("ratio, ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_agrees_at_the_two_percent_edges(ratio, ok):
    assert agrees(ratio * 25.0, 25.0, 0.02) is ok
