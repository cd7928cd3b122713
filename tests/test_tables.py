"""Tests of the gm/ID tables (jelly_gm/tables.py; docs/tables.md sections 2, 3 and 7).

Without ngspice: the sweep deck's shape, the fit of n and I_spec on a curve of known n and
I_spec, the derived quantities against hand values (fT, gamma, flicker corner), a swapped
sign, a missing, truncated or wrong-kit table. With ngspice: a bad model section is an
error and leaves no table. On the built tables (make tables): the ten tables and their
metadata, and what the specification's corners do to gm/ID at a fixed current density.
"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import kit, lookup, tables

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
_spec = importlib.util.spec_from_file_location("synthetic_table", ROOT / "tests/cases/synthetic_table.py")
syn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syn)


def test_deck_loads_one_section_and_sweeps_the_grid():
    c = kit.corner("ss_hot")
    text = tables.deck_text("sg13_hv_pmos", c)
    assert [l for l in text.splitlines() if l.startswith(".lib")] == [".lib cornerMOShv.lib mos_ss"]
    assert ".temp 85.0" in text
    assert text.count(" sg13_hv_pmos w=10u ") == len(tables.DEVICES["sg13_hv_pmos"]["l_m"])
    assert "l=0.4u" in text and "l=10u" in text
    assert text.count("\ndc VG 0 -3.3 -0.01\n") == len(tables.VDS_V) * len(tables.VSB_V)
    assert "alter VB dc = 2" in text and "alter VD dc = -3.3" in text   # PMOS: bulk above, drain below
    assert "set num_threads=1" in text


def _ekv_curve(n, ispec_a, temp_c=27.0):
    """ID and gm of the EKV interpolation g = (sqrt(1 + 4 IC) - 1)/(2 IC) at known n, I_spec."""
    ut = tables.K_B * (temp_c + 273.15) / tables.Q_E
    ic = np.logspace(-5, 3, 400)
    g = (np.sqrt(1 + 4 * ic) - 1) / (2 * ic)
    id_a = ispec_a * ic
    return id_a, g * id_a / (n * ut)


def test_fit_recovers_n_and_ispec():
    id_a, gm_s = _ekv_curve(1.42, 3.1e-7)
    n, ispec = tables.fit_n_ispec(id_a, gm_s, 27.0)
    assert n == pytest.approx(1.42, rel=1e-3)
    assert ispec == pytest.approx(3.1e-7, rel=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.4])
def test_fit_refuses_a_slope_factor_out_of_reach(factor):
    id_a, gm_s = _ekv_curve(1.42, 3.1e-7)
    with pytest.raises(tables.TableError, match="slope factor"):
        tables.fit_n_ispec(id_a, gm_s * factor, 27.0)


def test_fit_refuses_a_curve_without_moderate_inversion():
    id_a, gm_s = _ekv_curve(1.42, 3.1e-7)
    weak = id_a < 3.1e-7 * 1e-2
    with pytest.raises(tables.TableError, match="moderate-inversion window"):
        tables.fit_n_ispec(id_a[weak], gm_s[weak], 27.0)


def test_fit_refuses_a_curve_below_the_floor():
    with pytest.raises(tables.TableError, match="fewer than 10 points"):
        tables.fit_n_ispec(np.full(50, 1e-13), np.full(50, 1e-12), 27.0)


def _raw(shape=(1, 9, 1, 50), ids=1e-6, gm=2e-5):
    """Opvars of a made-up device, every point alike except the current's rise with VGS."""
    rise = np.logspace(-4, 0, shape[-1])
    i = ids * rise * np.ones(shape)
    return {"ids": i, "gm": gm / ids * i * (1.2 - 0.9 * rise), "gds": i * 0.01, "gmb": i * 5,
            "cgg": np.full(shape, 0.7e-15), "cgs": np.full(shape, 0.5e-15), "cgd": np.full(shape, -0.05e-15),
            "cgsol": np.full(shape, 0.2e-15), "cgdol": np.full(shape, 0.1e-15), "vth": np.full(shape, 0.6),
            "sid": 4 * tables.K_B * 300.15 * 0.8 * gm / ids * i, "sfl": 1e-12 * i ** 2}


def test_derived_quantities_against_hand_values():
    raw = _raw()
    out, n, ispec = tables.derive(raw, 27.0, 1.0, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))
    p = (0, 6, 0, -1)                           # ID = 1 uA, gm = 0.3 * 20 uS = 6 uS
    assert out["gm_id_per_v"][p] == pytest.approx(6.0)
    assert out["cgg_f"][p] == pytest.approx(1.0e-15)                     # 0.7 + 0.2 + 0.1 fF
    assert out["cgs_f"][p] == pytest.approx(0.7e-15) and out["cgd_f"][p] == pytest.approx(0.05e-15)
    assert out["ft_hz"][p] == pytest.approx(6e-6 / (2 * np.pi * 1e-15))  # 955 MHz, not 6 GHz
    assert out["gamma"][p] == pytest.approx(0.8 * 20 / 6)                # sid made with gm/ID = 20
    assert out["fk_hz"][p] == pytest.approx(1e-12 * 1e-6 / (4 * tables.K_B * 300.15 * 0.8 * 20))
    assert out["gm_gds"][p] == pytest.approx(600.0)
    assert out["ic"][p] == pytest.approx(1e-6 / ispec[0, 0])


def test_flicker_corner_follows_the_exponent():
    raw = _raw()
    a, _, _ = tables.derive(raw, 27.0, 1.0, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))
    b, _, _ = tables.derive(raw, 27.0, 1.152, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))
    p = (0, 6, 0, -1)
    assert b["fk_hz"][p] == pytest.approx(a["fk_hz"][p] ** (1 / 1.152))


def test_gamma_reads_the_corners_temperature():
    raw = _raw()
    hot, _, _ = tables.derive(raw, 85.0, 1.0, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))
    tt, _, _ = tables.derive(raw, 27.0, 1.0, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))
    p = (0, 6, 0, -1)
    assert hot["gamma"][p] / tt["gamma"][p] == pytest.approx(300.15 / 358.15)


def test_a_swapped_sign_is_an_error():
    raw = _raw()
    raw["ids"] = -raw["ids"]
    with pytest.raises(tables.TableError, match="sign"):
        tables.derive(raw, 27.0, 1.0, vds_v=(0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.4, 3.3))


def test_missing_truncated_and_wrong_kit_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.read_table(tmp_path / "none.npz")
    good = syn.write(tmp_path / "good.npz")
    cut = tmp_path / "cut.npz"
    cut.write_bytes(good.read_bytes()[:1000])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.read_table(cut)
    other = syn.write(tmp_path / "other.npz", kit_name="nokit")
    with pytest.raises(tables.TableError, match="nokit"):
        tables.read_table(other)


def test_a_table_with_garbled_metadata_fails(tmp_path):
    m = syn.meta()
    del m["w_m"]
    with pytest.raises(tables.TableError, match="no w_m"):
        tables.read_table(syn.write(tmp_path / "a.npz", m=m))
    path = syn.write(tmp_path / "b.npz")
    with np.load(path) as z:
        parts = {k: z[k] for k in z.files}
    parts["meta"] = np.array("{not json")
    np.savez(tmp_path / "c.npz", **parts)
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.read_table(tmp_path / "c.npz")


def test_a_table_without_an_array_fails(tmp_path):
    path = syn.write(tmp_path / "t.npz")
    with np.load(path) as z:
        parts = {k: z[k] for k in z.files if k != "gamma"}
    np.savez(tmp_path / "short.npz", **parts)
    with pytest.raises(tables.TableError, match="gamma"):
        tables.read_table(tmp_path / "short.npz")


def test_unknown_device_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no device"):
        tables.build_table("nokit_nmos", "tt", tmp_path)


def test_a_bad_model_section_is_an_error_and_leaves_no_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(kit.LIMITS.read_text().replace('process = "tt"', 'process = "xx"', 1))
    with pytest.raises(tables.TableError, match="ngspice failed"):
        tables.build_table("sg13_hv_nmos", "tt", tmp_path / "out", limits_path=limits)
    assert not list((tmp_path / "out").glob("*.npz"))


def test_a_limits_file_of_another_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(kit.LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        tables.build_table("sg13_hv_nmos", "tt", tmp_path / "out", limits_path=limits)


# ---- the built tables ----

@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("c", kit.corners(), ids=lambda c: c["name"])
def test_the_built_table_carries_its_corner(device, c):
    path = tables.table_path(BUILT, device, c["name"])
    assert path.is_file(), "make tables first"
    meta, arrays, n, ispec = tables.read_table(path)
    assert (meta["device"], meta["corner"], meta["process"]) == (device, c["name"], c["process"])
    assert meta["temp_c"] == c["temp_c"]
    assert meta["ngspice"] == kit.ngspice_version() and meta["kit"] == kit.KIT
    assert meta["l_m"][0] == tables.DEVICES[device]["l_m"][0] and meta["l_m"][-1] == 10e-6
    assert meta["vgs_v"][0] == 0.0 and meta["vgs_v"][-1] == pytest.approx(3.3)
    assert meta["ef"] == (1.0 if device.endswith("nmos") else 1.152)
    assert np.all((n > 1.0) & (n < 2.0)) and np.all(ispec > 0)


@pytest.mark.parametrize("device", sorted(tables.DEVICES))
def test_gm_id_at_fixed_current_is_lower_at_ss_hot_than_tt(device):
    """At 10 nA/um, L = 1 um, VDS = 1 V (weak inversion) gm/ID = 1/(n U_T) falls with
    temperature: ss_hot (85 C) below tt (27 C), and ff_cold (-40 C) above it."""
    at = dict(l_m=1e-6, vds_v=1.0, vsb_v=0.0, id_w=1e-8, tables_dir=BUILT)
    tt = lookup.lookup(device, "tt", "gm_id_per_v", **at)
    hot = lookup.lookup(device, "ss_hot", "gm_id_per_v", **at)
    cold = lookup.lookup(device, "ff_cold", "gm_id_per_v", **at)
    print(f"{device}_gm_id_10na_um = tt {tt:.2f}, ss_hot {hot:.2f}, ff_cold {cold:.2f} 1/V")
    assert hot < 0.9 * tt and cold > 1.1 * tt


@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_gamma_in_weak_inversion_is_half_the_slope_factor(device, corner):
    """Hand value: in weak inversion the drain noise is shot noise, S_id = 2 q ID, and
    gm = ID/(n U_T), so gamma = S_id/(4 k T gm) = n/2 at the corner's own temperature."""
    at = dict(l_m=4e-6, vds_v=1.65, vsb_v=0.0, ic=0.01, tables_dir=BUILT)
    gamma = lookup.lookup(device, corner, "gamma", **at)
    n = lookup.lookup(device, corner, "n", **at)
    print(f"{device}_{corner}_gamma_wi = {gamma:.3f} against n/2 = {n / 2:.3f}")
    assert gamma == pytest.approx(n / 2, rel=0.10)


def test_ispec_against_the_model_cards_mobility():
    """Hand value: I_spec/W = 2 n mu0 Cox U_T^2 / L_eff with the NMOS card's uo = 0.046687 m^2/Vs
    and toxo = 7.4256 nm (cornerMOShv.lib's model sg13g2_hv_nmos_psp at tt) and PSP's
    L_eff = 0.904 um at L = 1 um. The fitted I_spec is lower because the effective mobility
    in the fit's moderate-inversion window is below mu0 (docs/tables.md section 3: 0.65 of it);
    the bounds 0.5...1.0 reject a factor of 2 either way."""
    eps_ox = 3.9 * 8.8541878128e-12
    cox = eps_ox / 7.4256e-9
    ut = tables.K_B * 300.15 / tables.Q_E
    at = dict(l_m=1e-6, vds_v=1.65, vsb_v=0.0, vgs_v=1.0, tables_dir=BUILT)
    n = lookup.lookup("sg13_hv_nmos", "tt", "n", **at)
    hand_a_per_um = 2 * n * 0.046687 * cox * ut ** 2 / 0.904e-6 * 1e-6
    table_a_per_um = lookup.lookup("sg13_hv_nmos", "tt", "ispec_a_per_um", **at)
    print(f"ispec_a_per_um = table {table_a_per_um:.3e}, mu0 hand {hand_a_per_um:.3e}, "
          f"ratio {table_a_per_um / hand_a_per_um:.3f}")
    assert 0.5 < table_a_per_um / hand_a_per_um < 1.0


def test_fit_ignores_a_high_gm_id_below_the_floor():
    """The slope factor comes from the largest gm/ID above the current floor: a spurious
    gm/ID of 50 V^-1 at a current under the floor must not set n (it would give n < 1)."""
    id_a, gm_s = _ekv_curve(1.42, 3.1e-7)
    below = id_a < tables.ID_FLOOR_A
    assert below.any()
    gm_s = np.where(below, 50.0 * id_a, gm_s)
    n, _ = tables.fit_n_ispec(id_a, gm_s, 27.0)
    assert n == pytest.approx(1.42, rel=1e-3)
