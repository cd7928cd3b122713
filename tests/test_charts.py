"""Tests of the design charts (jelly_gm/charts.py; docs/tables.md section 6) on small
synthetic tables: a missing table, a grid without VDS = 1.65 V and a current all below the
floor each fail with nothing written; points above the floor with gm <= 0 are left out and
listed; a good set of two devices x five corners writes the ten PNGs and README.md with the
run's caption, and a chart's bytes do not depend on when it is drawn."""
import numpy as np
import pytest

from jelly_gm import charts, kit, tables

SHA = "0123456789abcdef" * 4
BUILT = "2026-01-02 03:04:05"
VDS_V = [0.1, 1.65, 3.3]
VSB_V = [0.0, 0.6]
VGS_V = [round(0.05 * i, 6) for i in range(1, 61)]     # 0.05 ... 3 V


def synthetic(device, corner, vds_v=VDS_V, id_scale=1.0):
    """(meta, arrays, n, ispec) of a small EKV-like table of one device at one corner."""
    l_m = sorted({min(tables.DEVICES[device]["l_m"]), 1e-6, 2e-6, 4e-6})
    shape = (len(l_m), len(vds_v), len(VSB_V), len(VGS_V))
    n_slope, ut_v, vth_v = 1.3, 0.0259, 0.6
    ispec_a = np.array([2e-7 * 1e-6 / l for l in l_m])[:, None] * np.ones((1, len(VSB_V)))
    vgs = np.asarray(VGS_V)[None, None, None, :]
    q = np.log1p(np.exp((vgs - vth_v) / (2 * n_slope * ut_v)))
    ic = np.broadcast_to(q ** 2, shape).copy()
    id_a = id_scale * ic * ispec_a[:, None, :, None]
    gm_id = (np.sqrt(1 + 4 * ic) - 1) / (2 * ic * n_slope * ut_v)
    gm_s = gm_id * id_a
    l_col = np.asarray(l_m)[:, None, None, None]
    gds_s = gm_s / (50 * l_col / 1e-6)
    cgg_f = np.full(shape, 1e-14) * l_col / 1e-6
    arrays = {"id_a": id_a, "gm_s": gm_s, "gds_s": gds_s, "gmb_s": 0.2 * gm_s, "cgg_f": cgg_f,
              "cgs_f": 0.7 * cgg_f, "cgd_f": 0.1 * cgg_f, "vth_v": np.full(shape, vth_v),
              "sid_a2_hz": 4 * 1.38e-23 * 300 * 0.7 * gm_s, "sfl_a2_hz": 1e-22 * gm_s,
              "gm_id_per_v": gm_id, "ft_hz": gm_s / (2 * np.pi * cgg_f), "gm_gds": gm_s / gds_s,
              "gamma": np.full(shape, 0.7), "fk_hz": 1e5 / (1 + ic), "ic": ic}
    meta = {"device": device, "corner": corner, "temp_c": kit.corner(corner)["temp_c"],
            "w_m": tables.W_M, "l_m": l_m, "vds_v": list(vds_v), "vsb_v": VSB_V, "vgs_v": VGS_V,
            "ngspice": "ngspice-45", "kit": kit.KIT, "mos_models_sha256": SHA, "built_utc": BUILT,
            "ef": 1.0}
    return meta, arrays, np.full((len(l_m), len(VSB_V)), n_slope), ispec_a


def negative_gm(device, corner):
    """A synthetic table whose first two VGS points carry gm < 0 (leakage above the floor)."""
    meta, arrays, n, ispec = synthetic(device, corner)
    above = np.all(arrays["id_a"] >= tables.ID_FLOOR_A, axis=(0, 1, 2))
    i0 = int(np.argmax(above))                 # the first VGS where every curve is above the floor
    arrays["gm_s"][..., i0:i0 + 2] *= -1
    arrays["gm_id_per_v"][..., i0:i0 + 2] *= -1
    return meta, arrays, n, ispec


def write_set(folder, skip=None, **bad):
    """All ten synthetic tables into folder, `bad` applied to sg13_hv_pmos at sf only."""
    for device in tables.DEVICES:
        for c in kit.corners():
            if (device, c["name"]) == skip:
                continue
            odd = bad if (device, c["name"]) == ("sg13_hv_pmos", "sf") else {}
            tables.save_table(tables.table_path(folder, device, c["name"]),
                              *synthetic(device, c["name"], **odd))


def test_missing_table_fails(tmp_path, capsys):
    write_set(tmp_path / "t", skip=("sg13_hv_nmos", "ff_cold"))
    assert charts.main([str(tmp_path / "t"), str(tmp_path / "out")]) == 1
    assert "sg13_hv_nmos_ff_cold.npz" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_grid_without_vds_fails(tmp_path, capsys):
    write_set(tmp_path / "t", vds_v=[0.1, 1.5, 3.3])
    assert charts.main([str(tmp_path / "t"), str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert "VDS = 1.65 V" in err and "sg13_hv_pmos_sf" in err
    assert not (tmp_path / "out").exists()


def test_current_below_floor_fails(tmp_path, capsys):
    write_set(tmp_path / "t", id_scale=1e-12 * tables.ID_FLOOR_A)
    with pytest.raises(charts.ChartError, match="nothing to plot"):
        charts.build_charts(tmp_path / "t", tmp_path / "out")
    assert charts.main([str(tmp_path / "t"), str(tmp_path / "out")]) == 1
    assert "nothing to plot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_good_set_writes_ten_charts_and_readme(tmp_path):
    write_set(tmp_path / "t")
    out = tmp_path / "out"
    assert charts.main([str(tmp_path / "t"), str(out)]) == 0
    names = [f"{d}_{c}.png" for d in tables.DEVICES for c in charts.CHARTS]
    assert len(names) == 10
    assert sorted(p.name for p in out.iterdir()) == sorted(names + ["README.md"])
    for name in names:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 120_000
    readme = (out / "README.md").read_text()
    assert "jelly_gm/charts.py" in readme and "not edited by hand" in readme
    run = (f"make charts from make tables, ngspice-45, kit ihp-sg13g2 models sha256 "
           f"{SHA[:12]}, built {BUILT} UTC; VDS = 1.65 V, VSB = 0 V, W = 10 um")
    for name in names:
        line = next(l for l in readme.splitlines() if name in l)
        assert run in line


def test_points_with_negative_gm_are_left_out_and_listed(tmp_path):
    write_set(tmp_path / "t")
    tables.save_table(tables.table_path(tmp_path / "t", "sg13_hv_nmos", "sf"),
                      *negative_gm("sg13_hv_nmos", "sf"))
    sets = {d: charts.load_device(tmp_path / "t", d, charts.corner_names()) for d in tables.DEVICES}
    curves = charts.chart_curves(sets["sg13_hv_nmos"], "sg13_hv_nmos", "gmid_ic")
    assert all(np.all(y > 0) for _, _, _, y in curves)
    assert [(c, n) for _, c, _, n, _ in charts.leakage_points(sets)] == [("sf", 2)] * 3
    assert "gm <= 0" in charts.readme_text([], charts.leakage_points(sets))


def test_chart_bytes_do_not_depend_on_the_run(tmp_path):
    write_set(tmp_path / "t")
    corners = charts.corner_names()
    per = charts.load_device(tmp_path / "t", "sg13_hv_nmos", corners)
    curves = charts.chart_curves(per, "sg13_hv_nmos", "gmid_ic")
    one, two = (charts.render("sg13_hv_nmos", "gmid_ic", curves, corners, "run; bias")
                for _ in range(2))
    assert one == two and b"Software" not in one and b"Creation" not in one
