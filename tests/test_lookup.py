"""Tests of the look-up (jelly_gm/lookup.py; docs/tables.md sections 4 and 7).

On synthetic tables (tests/cases/synthetic_table.py), whose quantities are known in closed
form, no ngspice run is needed: an interpolated value between grid lines against the exact
one, a request at each bound of every axis (passes) and just past it (fails, naming the
axis and the bound), queries on both sides of a grid line and in both orders, and a
missing, truncated or wrong-kit table.
"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import lookup, tables

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("synthetic_table", ROOT / "tests/cases/synthetic_table.py")
syn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syn)


@pytest.fixture(scope="module")
def tdir(tmp_path_factory):
    d = tmp_path_factory.mktemp("tables")
    syn.write(tables.table_path(d, "sg13_hv_nmos", "tt"))
    return d


def q(tdir, quantity, l_m=1.3e-6, vds_v=0.8, vsb_v=0.7, **at):
    return lookup.lookup("sg13_hv_nmos", "tt", quantity, l_m, vds_v, vsb_v, tables_dir=tdir, **at)


@pytest.mark.parametrize("l_m, vds_v, vsb_v, vgs_v", [(1.3e-6, 0.8, 0.7, 0.5), (0.61e-6, 2.2, 1.2, 0.87),
                                                      (7.7e-6, 0.25, 0.05, 0.13), (1e-6, 1.0, 0.5, 0.3)])
def test_between_grid_lines_equals_closed_form(tdir, l_m, vds_v, vsb_v, vgs_v):
    got = q(tdir, "id_a_per_um", l_m, vds_v, vsb_v, vgs_v=vgs_v)
    want = syn.exact("id_a", l_m, vds_v, vsb_v, vgs_v) / (syn.W_M * 1e6)
    assert got == pytest.approx(want, rel=1e-4)
    assert q(tdir, "gm_id_per_v", l_m, vds_v, vsb_v, vgs_v=vgs_v) == pytest.approx(
        syn.exact("gm_id_per_v", l_m, vds_v, vsb_v, vgs_v), rel=1e-4)
    assert q(tdir, "cgd_f_per_um", l_m, vds_v, vsb_v, vgs_v=vgs_v) == pytest.approx(
        syn.exact("cgd_f", l_m, vds_v, vsb_v, vgs_v) / 10, rel=1e-4, abs=1e-22)


def test_ic_gm_id_and_id_w_invert_to_the_same_vgs(tdir):
    vgs = 0.437
    ic = syn.exact("ic", 1.3e-6, 0.8, 0.7, vgs)
    assert q(tdir, "vgs_v", ic=ic) == pytest.approx(vgs, abs=1e-6)
    assert q(tdir, "vgs_v", gm_id=syn.exact("gm_id_per_v", 1.3e-6, 0.8, 0.7, vgs)) == pytest.approx(vgs, abs=1e-5)
    idw = syn.exact("id_a", 1.3e-6, 0.8, 0.7, vgs) / 10
    assert q(tdir, "vgs_v", id_w=idw) == pytest.approx(vgs, abs=1e-6)
    assert q(tdir, "gm_id_per_v", ic=ic) == pytest.approx(syn.exact("gm_id_per_v", 1e-6, 1, 0, vgs), rel=1e-4)


def test_n_and_ispec_per_um(tdir):
    assert q(tdir, "n", vgs_v=0.5) == pytest.approx(1.3)
    assert q(tdir, "ispec_a_per_um", l_m=2.2e-6) == pytest.approx(1e-7 * 1e-6 / 2.2e-6 / 10, rel=1e-4)


# every axis at its bound passes, just past it fails naming the axis and the bound
@pytest.mark.parametrize("axis, bound, kwargs", [
    ("l", 0.5e-6, lambda v: dict(l_m=v, vgs_v=0.5)), ("l", 8e-6, lambda v: dict(l_m=v, vgs_v=0.5)),
    ("vds", 0.2, lambda v: dict(vds_v=v, vgs_v=0.5)), ("vds", 3.0, lambda v: dict(vds_v=v, vgs_v=0.5)),
    ("vsb", 0.0, lambda v: dict(vsb_v=v, vgs_v=0.5)), ("vsb", 1.5, lambda v: dict(vsb_v=v, vgs_v=0.5)),
    ("vgs", 0.0, lambda v: dict(vgs_v=v)), ("vgs", 1.5, lambda v: dict(vgs_v=v))])
def test_each_grid_edge(tdir, axis, bound, kwargs):
    q(tdir, "id_a_per_um", **kwargs(bound))
    step = 1e-3 * max(abs(bound), 1e-3)
    past = bound - step if bound == min(getattr(syn, {"l": "L_M", "vds": "VDS_V", "vsb": "VSB_V",
                                                       "vgs": "VGS_V"}[axis])) else bound + step
    with pytest.raises(lookup.QueryError) as err:
        q(tdir, "id_a_per_um", **kwargs(past))
    assert err.value.args[0].startswith(f"{axis} = ")
    assert f"{bound:g}" in err.value.args[0]


def test_ic_and_gm_id_past_the_curves_range_fail(tdir):
    ic_top = syn.exact("ic", 1.3e-6, 0.8, 0.7, 1.5)
    ic_bottom = syn.exact("ic", 1.3e-6, 0.8, 0.7, 0.0)
    q(tdir, "gm_id_per_v", ic=ic_top * (1 - 1e-6))
    for ic in (ic_top * 1.01, ic_bottom * 0.99):
        with pytest.raises(lookup.QueryError, match=r"^ic = "):
            q(tdir, "gm_id_per_v", ic=ic)
    with pytest.raises(lookup.QueryError, match=r"^gm_id = 30.3 1/V is above .* 30 1/V"):
        q(tdir, "vgs_v", gm_id=30.3)
    with pytest.raises(lookup.QueryError, match=r"^gm_id = .* is below"):
        q(tdir, "vgs_v", gm_id=0.9 * syn.exact("gm_id_per_v", 1e-6, 1, 0, 1.5))


def test_block_picks_the_four_nearest_points_in_both_orders():
    grid = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert lookup.Table._block(grid, 0.0) == slice(0, 4)
    assert lookup.Table._block(grid, 5.0) == slice(2, 6)
    assert lookup.Table._block(grid, 2.4) == slice(1, 5)
    assert lookup.Table._block(grid, 2.6) == slice(1, 5)
    assert lookup.Table._block(grid, 1.9) == slice(0, 4)
    assert lookup.Table._block(grid, 3.1) == slice(2, 6)


def test_queries_on_both_sides_of_a_grid_line_keep_their_order(tdir):
    below = q(tdir, "id_a_per_um", l_m=2e-6 * (1 - 1e-4), vgs_v=0.5)
    on = q(tdir, "id_a_per_um", l_m=2e-6, vgs_v=0.5)
    above = q(tdir, "id_a_per_um", l_m=2e-6 * (1 + 1e-4), vgs_v=0.5)
    assert below > on > above          # ID falls with L
    lo = q(tdir, "id_a_per_um", vsb_v=0.5 - 1e-4, vgs_v=0.5)
    hi = q(tdir, "id_a_per_um", vsb_v=0.5 + 1e-4, vgs_v=0.5)
    assert lo > hi                     # and with VSB
    assert q(tdir, "id_a_per_um", vgs_v=0.49) < q(tdir, "id_a_per_um", vgs_v=0.51)


def test_a_point_below_the_current_floor_fails(tdir):
    # ID = 1 nA exp(-3 + 0.02)/8 = 6.3 pA at W = 10 um: under the floor of 10 pA
    with pytest.raises(lookup.QueryError, match="below the tables' current floor"):
        q(tdir, "gm_id_per_v", l_m=8e-6, vds_v=0.2, vsb_v=1.5, vgs_v=0.0)
    q(tdir, "gm_id_per_v", l_m=8e-6, vds_v=0.2, vsb_v=1.5, vgs_v=0.05)   # 17 pA: above it


def test_exactly_one_operating_point(tdir):
    with pytest.raises(lookup.QueryError, match="exactly one"):
        q(tdir, "gm_s_per_um")
    with pytest.raises(lookup.QueryError, match="exactly one"):
        q(tdir, "gm_s_per_um", vgs_v=0.5, ic=0.1)


@pytest.mark.parametrize("device, corner, quantity", [("nokit_nmos", "tt", "ft_hz"),
                                                       ("sg13_hv_nmos", "slow_cold", "ft_hz"),
                                                       ("sg13_hv_nmos", "tt", "beta")])
def test_unknown_names_fail(tdir, device, corner, quantity):
    with pytest.raises(lookup.QueryError):
        lookup.lookup(device, corner, quantity, 1e-6, 1.0, vgs_v=0.5, tables_dir=tdir)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.QueryError, match="no table"):
        lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", 1e-6, 1.0, vgs_v=0.5, tables_dir=tmp_path)


def test_truncated_table_fails(tmp_path):
    good = syn.write(tmp_path / "good.npz")
    bad = tables.table_path(tmp_path, "sg13_hv_nmos", "tt")
    bad.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    with pytest.raises(lookup.QueryError, match="not a readable table"):
        lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", 1e-6, 1.0, vgs_v=0.5, tables_dir=tmp_path)


def test_table_of_another_kit_fails(tmp_path):
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), kit_name="nokit")
    with pytest.raises(lookup.QueryError, match="nokit"):
        lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", 1e-6, 1.0, vgs_v=0.5, tables_dir=tmp_path)


def test_table_of_another_corner_under_this_name_fails(tmp_path):
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), corner="ss_hot")
    with pytest.raises(lookup.QueryError, match="holds sg13_hv_nmos at ss_hot"):
        lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", 1e-6, 1.0, vgs_v=0.5, tables_dir=tmp_path)


def test_axis_not_rising_fails(tmp_path):
    m = syn.meta()
    m["vds_v"] = list(reversed(m["vds_v"]))
    syn.write(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), m=m)
    with pytest.raises(lookup.QueryError, match="vds axis"):
        lookup.lookup("sg13_hv_nmos", "tt", "ft_hz", 1e-6, 1.0, vgs_v=0.5, tables_dir=tmp_path)


def test_command_prints_name_value_and_fails_out_of_grid(tdir):
    cmd = [sys.executable, "-m", "jelly_gm.cli", "lookup", "sg13_hv_nmos", "tt", "gm_id_per_v",
           "--l", "1.3e-6", "--vds", "0.8", "--vsb", "0.7", "--tables", str(tdir)]
    ok = subprocess.run(cmd + ["--vgs", "0.5"], capture_output=True, text=True, cwd=ROOT)
    assert ok.returncode == 0, ok.stderr
    name, value = ok.stdout.strip().split(" = ")
    assert name == "gm_id_per_v" and float(value) == pytest.approx(15.0, rel=1e-4)
    bad = subprocess.run(cmd + ["--vgs", "1.6"], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1 and "vgs = 1.6 V is above the table's upper bound 1.5 V" in bad.stderr


def test_gm_id_is_inverted_on_the_falling_side_of_a_peak_inside_the_sweep(tmp_path):
    """gm/ID rising to 30 V^-1 at VGS = 0.5 V and falling after it: a request of 20 V^-1
    lies on both sides of the peak; the look-up takes the falling side (above the peak)."""
    path = syn.write(tmp_path / "p.npz")
    meta, arrays, n, ispec = tables.read_table(path)
    v = np.asarray(meta["vgs_v"])
    arrays["gm_id_per_v"] = np.broadcast_to(30.0 / (1 + ((v - 0.5) / 0.3) ** 2),
                                            arrays["gm_id_per_v"].shape).copy()
    tables.save_table(tables.table_path(tmp_path, "sg13_hv_nmos", "tt"), meta, arrays, n, ispec)
    vgs = lookup.lookup("sg13_hv_nmos", "tt", "vgs_v", 1e-6, 1.0, 0.0, gm_id=20.0, tables_dir=tmp_path)
    assert vgs == pytest.approx(0.5 + 0.3 * np.sqrt(0.5), abs=1e-3)     # 0.712 V, not 0.288 V
