"""Tests of the optimiser (jelly_gm/optimize.py; jelly-gm: architecture, §2.5, §2.6, §3, §7; docs/sizing.md).

The specification is read with tomllib (a missing or garbled file, a missing row or limit fails); the
constraint handling on the full model's figures of the first OTA (k = 2, 1 Mb/s): a specification
whose limits sit just inside every figure passes, one just past the supply current fails with
supply_current binding; every constraint just past and just inside its kept limit; the worst corner
and the binding constraint picked with unequal values in both orders; the DAC's units; the kit's R
corner against the plan's R C products; the ladder's offset factor against a second calculation (the
state space's DC solve); the tails' ID/W read against the look-up; the reduced model equal to the full
one at its anchor and within a tolerance off it; a search that can't meet the specification reported
as infeasible, never as a design; the same record written twice gives the same bytes. The DAC of
architecture §2.5 (DR-28, DR-33): its table by hand, monotonic, the MSB a physical group switched by
TRIM4 alone, the fine steps 16 -> 19, garbled inputs failing, its DNL at 3 sigma just inside and just past
half a step; the shared tail line's tau against DR-31's hand figure and the FSM's wait just inside and
past 6 tau; short_msb_trim's figures by hand; the k cross-try (DR-27) on a stub full model, both ways.
"""
import copy
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import cli, filters, kit, ladder, lookup
from jelly_gm import optimize as o

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "channel_filter.limits.toml"


# ---- the specification -------------------------------------------------------------------------------

def test_spec_read_from_the_limits_file():
    spec = o.read_spec()
    raw = tomllib.loads(LIMITS.read_text())
    rows = {s["name"]: s for s in raw["spec"]}
    for name in o.ROWS:
        for key in ("min", "max"):
            if key in rows[name]:
                assert spec["rows"][name][key] == rows[name][key]
    assert spec["corners"] == [c["name"] for c in raw["corner"]]
    assert spec["rows"]["ota_phase"]["max"] > 0 > spec["rows"]["ota_phase"]["min"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(o.OptimiseError, match="no specification"):
        o.read_spec(tmp_path / "none.toml")


def test_garbled_limits_file_fails(tmp_path):
    p = tmp_path / "bad.toml"
    p.write_text(LIMITS.read_text().replace('name = "thd"', 'name = "thd'))
    with pytest.raises(o.OptimiseError, match="not a readable TOML"):
        o.read_spec(p)


def test_missing_row_and_missing_limit_fail(tmp_path):
    text = LIMITS.read_text()
    p = tmp_path / "norow.toml"
    p.write_text(text.replace('name = "input_noise"', 'name = "input_noize"'))
    with pytest.raises(o.OptimiseError, match="no row 'input_noise'"):
        o.read_spec(p)
    q = tmp_path / "nolimit.toml"
    q.write_text(text.replace('figure = "noise.vn_in_uvrms"\nmax = 300', 'figure = "noise.vn_in_uvrms"'))
    with pytest.raises(o.OptimiseError, match="input_noise' has no max"):
        o.read_spec(q)
    r = tmp_path / "text.toml"
    r.write_text(text.replace("max = 300", 'max = "300"'))
    with pytest.raises(o.OptimiseError, match="not a number"):
        o.read_spec(r)


def test_cli_size_fails_on_a_garbled_limits_file(tmp_path, capsys):
    p = tmp_path / "bad.toml"
    p.write_text("[[spec]\nname = ")
    rc = cli.main(["size", "--rate", "1e6", "--limits", str(p), "--out", str(tmp_path / "d.json")])
    assert rc == 1
    assert "not a readable TOML" in capsys.readouterr().err
    assert not (tmp_path / "d.json").exists()


def test_cli_size_refuses_a_bad_rate(tmp_path, capsys):
    assert cli.main(["size", "--rate", "fast", "--out", str(tmp_path / "d.json")]) == 1
    assert cli.main(["size", "--rate", "-1", "--out", str(tmp_path / "d.json")]) == 1


# ---- the DAC, the kit's corners, the ladder ----------------------------------------------------------

def test_binary_dac_is_k0_plus_code():
    """A coarse step of one unit is the binary DAC 1, 2, 4, 8, 16 on k0."""
    assert o.dac_weights(1) == (1, 2, 4, 8, 16)
    u = o.dac_units(24, 1)
    assert np.array_equal(u, 24 + np.arange(32))


def test_dac_table_by_hand_and_monotonic():
    """q = 2: weights 1, 2, 5, 10, 20; code 19 = 16 + 2 + 1 carries k0 + 20 + 2 + 1; steps 1 at the carries 0
    and 1, 2 at the carries 2, 3, 4; monotonic at every q of the range."""
    assert o.dac_weights(2) == (1, 2, 5, 10, 20)
    u = o.dac_units(30, 2)
    assert u[0] == 30 and u[19] == 30 + 20 + 2 + 1 and u[31] == 30 + 38
    steps = np.diff(u)
    for c in range(31):
        carry = (~c & (c + 1)).bit_length() - 1
        assert steps[c] == (1 if carry < 2 else 2), c
    for q in range(1, 9):
        assert np.all(np.diff(o.dac_units(30, q)) > 0)


def test_fine_steps_sit_on_single_lower_elements_from_16_to_19():
    """Codes 16 -> 17 -> 18 -> 19 are one-unit steps (TRIM0 alone; TRIM1 against TRIM0); the MSB carry
    15 -> 16 and the carry 19 -> 20 are the coarse ones (DR-33)."""
    u = o.dac_units(30, 3)
    assert list(np.diff(u)[16:19]) == [1, 1, 1]
    assert u[16] - u[15] == 3 and u[20] - u[19] == 3


def test_msb_is_a_physical_group_switched_by_trim4_alone():
    """Every code with bit 4 set carries exactly the MSB group w4 more than the same code without it, and
    TRIM4 alone (code 16) carries k0 + w4 (architecture §1's short_msb_trim has a group to mis-size)."""
    w = o.dac_weights(3)
    u = o.dac_units(30, 3)
    assert u[16] == 30 + w[4]
    assert np.all(u[16:] - u[:16] == w[4])
    for i in range(5):
        assert u[1 << i] - u[0] == w[i]


@pytest.mark.parametrize("k0, coarse", [(48.5, 1), (-1, 2), (0, 2), (48, 0), (48, 65), (True, 1), (48, "2"),
                                        (48, float("nan")), (None, 1)])
def test_dac_refuses_bad_inputs(k0, coarse):
    with pytest.raises(o.OptimiseError):
        o.dac_units(k0, coarse)


def test_dac_unit_sigma_by_hand():
    """sigma/I of a 1 um x 8 um NMOS unit at gm/ID 20 /V: sqrt((20 x 7 mV um)^2 + (0.5 % um)^2)/sqrt(8 um2)."""
    want = math.sqrt((20 * 7e-3) ** 2 + 0.005 ** 2) / math.sqrt(8)
    assert o.dac_unit_sigma(20.0) == pytest.approx(want, rel=1e-12)
    for bad in (0.0, -3.0, float("nan")):
        with pytest.raises(o.OptimiseError):
            o.dac_unit_sigma(bad)


def test_dac_dnl_msb_carry_by_hand_and_just_inside_and_past_half_a_step():
    """q = 3: the MSB carry switches every group (sum w = 24 + 7 q = 45 units) for a step of 3 units:
    3 sigma_u sqrt(45)/3. The sigma_u that puts it at 1/2: just below it meets the kept DNL limit of
    constraints() with no margin, just above it does not; the MSB carry is the worst step."""
    d = o.dac_dnl(30, 3, 0.05)
    assert d["msb_carry"] == pytest.approx(3 * 0.05 * math.sqrt(45) / 3, rel=1e-12)
    assert d["worst_step"] == 15 and d["worst"] == d["msb_carry"]
    assert d["by_step"][16] == pytest.approx(3 * 0.05, rel=1e-12)                  # TRIM0 alone: one unit
    assert d["by_step"][17] == pytest.approx(3 * 0.05 * math.sqrt(3), rel=1e-12)   # TRIM1 on, TRIM0 off
    s_half = 0.5 * 3 / (3 * math.sqrt(45))
    assert o.dac_dnl(30, 3, s_half * 0.999)["worst"] < 0.5 < o.dac_dnl(30, 3, s_half * 1.001)["worst"]


def test_dac_dnl_constraint_just_inside_and_past(first):
    keep = o.DAC_DNL_MAX - o.MARGINS["dac_dnl"]
    for eps, met in ((-0.001, True), (0.001, False)):
        f = dict(first["full"], dac=dict(first["full"]["dac"], worst=keep + eps))
        assert (o.constraints(f, first["spec"])["dac_dnl"][2] <= 0) is met


def test_tail_line_tau_against_dr31():
    """DR-31: about 8.7 pF of tail gates on MR's 1.74 uS gives tau = 5.0 us; a 50 % jump to a tenth of a
    1.67 % step takes ln(10 x 0.5/0.0167) = 5.70 tau = 28.5 us. From an operating point: 11 OTA units (k = 3)
    of tails 0.3 + 0.3 pF and CMFB tails 0.075 + 0.075 pF, MR 0.2 pF, DAC drains 0.25 fF a unit x 40."""
    assert o.line_tau_s(8.7e-12, 1.74e-6) == pytest.approx(5.0e-6, rel=1e-3)
    assert o.settle_time_s(5.0e-6, 0.5, 0.0167) == pytest.approx(5.0e-6 * math.log(10 * 0.5 / 0.0167), rel=1e-12)
    assert o.settle_time_s(5.0e-6, 0.5, 0.0167) == pytest.approx(28.5e-6, rel=0.01)

    def dev(cgg, gm=0.0, cgd=0.0, w=1e-6, i=0.0):
        return {"cgg_f": cgg, "gm_s": gm, "cgd_f": cgd, "w_m": w, "id_a": i, "gm_id_per_v": 9.5}
    op = {"MT1": dev(0.3e-12), "MT2": dev(0.3e-12), "MC1": dev(0.075e-12), "MC2": dev(0.075e-12),
          "MR": dev(0.2e-12, gm=1.74e-6, i=184e-9), "MD0": dev(0.0, cgd=0.25e-15 * 24, w=24e-6)}
    ln = o.tail_line(op, 3, 0, 40)
    assert ln["c_line_f"] == pytest.approx(11 * 0.75e-12 + 0.2e-12 + 40 * 0.25e-15, rel=1e-12)
    assert ln["tau_s"] == pytest.approx(ln["c_line_f"] / 1.74e-6, rel=1e-12)
    assert ln["tau_s"] == pytest.approx(4.86e-6, rel=0.01)
    sense = o.tail_line(op, 3, 1, 40)           # the sense's feed: an MT1 of 1/8 the width an OTA unit
    assert sense["c_line_f"] - ln["c_line_f"] == pytest.approx(11 * 0.3e-12 / 8, rel=1e-12)
    # the written cell's feed as its equivalent device: 2 units in series hold 4 times its gate
    op_mf = dict(op, MF=dev(0.01e-12))
    two = o.tail_line(op_mf, 3, 1, 40, feed_series=2)
    assert two["c_line_f"] - ln["c_line_f"] == pytest.approx(11 * 4 * 0.01e-12, rel=1e-12)
    assert o.tail_line(op_mf, 3, 1, 40)["c_line_f"] - ln["c_line_f"] == pytest.approx(11 * 0.01e-12, rel=1e-12)
    with pytest.raises(o.OptimiseError):
        o.line_tau_s(8.7e-12, 0.0)
    with pytest.raises(o.OptimiseError):
        o.settle_time_s(5e-6, -0.5, 0.0167)


def test_sar_largest_jump_by_hand():
    """Binary DAC of k0 = 24: the SAR's largest move is 16 -> 8 (or 8 -> ...): |32 - 40|/32 = 25 %; the
    finest relative step is 1/55 at the top."""
    jump, step = o.sar_largest_jump(o.dac_units(24, 1))
    assert jump == pytest.approx(8 / 32, rel=1e-12)
    assert step == pytest.approx(1 / 55, rel=1e-12)


def test_settle_constraint_just_inside_and_past(first):
    """The FSM's wait N T_ref against 6 tau at the slowest corner: tau just below wait/6 meets it, just
    above does not."""
    wait = o.FSM_SETTLE_PERIODS * o.T_REF_S
    for scale, met in ((0.999, True), (1.001, False)):
        ln = dict(first["full"]["line"], tau_s=wait / o.SETTLE_TAUS * scale)
        f = dict(first["full"], line=ln)
        assert (o.constraints(f, first["spec"])["tail_line_settle"][2] <= 0) is met


def test_line_figures_pick_the_slowest_corner_both_orders():
    u = o.dac_units(24, 1)
    a = {"tt": {"line": {"tau_s": 1e-6}}, "ss_hot": {"line": {"tau_s": 3e-6}}}
    b = dict(reversed(list(a.items())))
    for c in (a, b):
        f = o.line_figures(c, u)
        assert f["slowest_corner"] == "ss_hot" and f["tau_s"] == 3e-6


def test_short_msb_trim_by_hand():
    """MSB doubled on the binary DAC of k0 = 24 (w4 16 -> 32): code 15 carries 39, code 16 56: a jump of 17
    units against a step of 1; with Gm proportional to the units, code 31 carries 24 + 15 + 32 = 71 and
    trim_range_high = 71/56 - 1 = +26.8 % instead of 55/40 - 1 = +37.5 % (DR-4, DR-32)."""
    u = o.dac_units(24, 1).astype(float)
    g = u * 1e-7
    f = o.short_msb_trim(24, 1, {"tt": {"gm_code_s": g}})
    assert f["jump_15_16_units"] == 17 and f["nominal_step_15_16_units"] == 1
    c = f["corners"]["tt"]
    assert c["jump_15_16_pct"] == pytest.approx(100 * (56 / 39 - 1), rel=1e-9)
    assert c["trim_high_pct"] == pytest.approx(100 * (71 / 56 - 1), rel=1e-9)
    assert c["trim_high_nominal_pct"] == pytest.approx(100 * (55 / 40 - 1), rel=1e-9)


def test_rc_corners_against_the_plan():
    """R x C of the kit's corners (rppd_factor, ota.mim_factor) against the plan's §1: x1.224 at ss_hot,
    x0.802 at ff_cold, within 0.2 %."""
    from jelly_gm import ota
    assert o.rppd_factor("tt") == pytest.approx(1.0, abs=1e-12)
    assert o.rppd_factor("ss_hot") * ota.mim_factor("ss_hot") == pytest.approx(1.224, rel=2e-3)
    assert o.rppd_factor("ff_cold") * ota.mim_factor("ff_cold") == pytest.approx(0.802, rel=2e-3)


def test_offset_factor_against_the_dc_solve():
    """F of offset_factor() (from the ladder's noise at 1 Hz) against a second calculation: each unit
    OTA's offset as a current gm v_os into its output node, the state space solved at DC."""
    fc = 1e6
    f_noise, h200 = o.offset_factor(fc)
    gm = 1e-6
    g = ladder.equal_gm_s(gm)
    c = ladder.caps_f(gm, fc)
    a, _, cm, _ = ladder.state_space(g, c)
    total = 0.0
    for name, (_, out) in ladder.OTA_NODES.items():
        b = np.zeros(a.shape[0])
        b[out - 1] = gm / c[out - 1]
        x = np.linalg.solve(-a, b)
        total += ladder.OTA_UNITS[name] * float(cm[0] @ x) ** 2
    assert f_noise == pytest.approx(total, rel=1e-3)
    assert h200 == pytest.approx(1.0, abs=2e-3)


def test_needed_gm_of_a_prototype_ladder():
    c = ladder.caps_f(7e-6, 1e6)
    assert o.needed_gm_s(1e6, c) == pytest.approx(7e-6, rel=1e-12)


def test_node_swings_gin_sees_the_divided_input():
    s = o.node_swings(1e6, 0.8)
    assert s["Gin"] == pytest.approx(0.08, rel=1e-12)
    assert all(0.05 < v < 0.2 for v in s.values())


def test_tail_id_per_w_against_the_lookup():
    for g, l_m in ((6.2, 10e-6), (8.0, 3e-6), (12.0, 1.3e-6)):
        fast = o._id_per_w_fast("pmos", "tt", g, l_m, 0.7, lookup.TABLES_DIR)
        slow = o._id_per_w("pmos", "tt", g, l_m, 0.7, lookup.TABLES_DIR)
        assert fast == pytest.approx(slow, rel=0.02)
    with pytest.raises(o.OptimiseError, match="outside"):
        o._id_per_w_fast("pmos", "tt", 60.0, 3e-6, 0.7, lookup.TABLES_DIR)


# ---- worst corner, binding constraint ------------------------------------------------------------------

def _figs(currents):
    return {"corners": {n: {"idd_a": i} for n, i in currents.items()}}


def test_worst_corner_current_both_orders():
    assert o.worst_corner_current(_figs({"tt": 30e-6, "ss_hot": 38e-6}))[0] == "ss_hot"
    assert o.worst_corner_current(_figs({"ss_hot": 38e-6, "tt": 30e-6}))[0] == "ss_hot"
    assert o.worst_corner_current(_figs({"ss_hot": 29e-6, "tt": 30e-6}))[0] == "tt"
    with pytest.raises(ValueError):
        o.worst_corner_current(_figs({"tt": float("nan"), "ss_hot": 1e-6}))


def test_binding_both_orders_and_garbled():
    a = {"x": (1.0, 2.0, -0.5), "y": (3.0, 2.0, 0.2)}
    b = dict(reversed(list(a.items())))
    assert o.binding(a)[0] == "y" and o.binding(b)[0] == "y"
    assert o.feasible({"x": (1.0, 2.0, -0.5), "y": (1.0, 2.0, -0.1)})
    assert not o.feasible(a)
    with pytest.raises(o.OptimiseError):
        o.binding({})
    with pytest.raises(o.OptimiseError):
        o.binding({"x": (1.0, 2.0, float("nan"))})


def test_best_pass_prefers_feasible_then_least_current():
    def p(n, i, g):
        return {"pass": n, "full": _figs({"tt": i}), "cons": {"c": (0, 0, g)}}
    assert o.best_pass([p(0, 30e-6, 0.1), p(1, 35e-6, -0.1), p(2, 33e-6, -0.2)])["pass"] == 2
    assert o.best_pass([p(2, 33e-6, -0.2), p(1, 35e-6, -0.1), p(0, 30e-6, 0.1)])["pass"] == 2
    assert o.best_pass([p(0, 30e-6, 0.3), p(1, 35e-6, 0.1)])["pass"] == 1
    assert o.best_pass([p(1, 35e-6, 0.1), p(0, 30e-6, 0.3)])["pass"] == 1


# ---- the full model of the first OTA and the constraint handling ---------------------------------------

@pytest.fixture(scope="module")
def first():
    spec = o.read_spec()
    base = json.loads(o.BASE_CELL.read_text())
    fc = filters.cutoff(1e6).fc_hz
    v = o.start_design(base, fc)
    counter = o.new_counter()
    full = o.full_figures(v, 2, fc, spec, base, counter=counter)
    return {"spec": spec, "base": base, "fc": fc, "v": v, "full": full, "counter": counter}


def _spec_around(spec, full, eps):
    """A made-up specification whose every row's kept limit sits eps (in the row's units) beyond the
    full model's worst figure: eps > 0 just inside, eps < 0 just past."""
    s = copy.deepcopy(spec)
    cons = o.constraints(full, spec)
    m = o.MARGINS
    worst = {}
    for key, (fig, keep, g) in cons.items():
        row = key.split("@")[0]
        worst.setdefault(row, []).append((key, fig))
    rows = s["rows"]
    figs = {r: [f for _, f in worst[r]] for r in worst}
    rows["supply_current"]["max"] = max(figs["supply_current"]) + m["supply_current"] + eps
    rows["input_noise"]["max"] = max(figs["input_noise"]) + m["input_noise"] + eps
    rows["thd"]["max"] = max(figs["thd"]) + m["thd"] + eps
    rows["trim_range_low"]["max"] = max(figs["trim_range_low"]) + m["trim_range_low"] + eps
    rows["trim_range_high"]["min"] = min(figs["trim_range_high"]) - m["trim_range_high"] - eps
    big = max(abs(f) for f in figs["cutoff_error"]) + m["cutoff_error"] + 1.0
    rows["cutoff_error"].update(min=-big, max=big)
    big = max(abs(f) for f in figs["input_offset"]) + m["input_offset"] + 1.0
    rows["input_offset"].update(min=-big, max=big)
    rows["cutoff_error_mismatch"]["max"] = max(figs["cutoff_error_mismatch"]) + m["cutoff_error_mismatch"] + 1.0
    ph = max(abs(f) for f in figs["ota_phase"]) + m["ota_phase"] + 1.0
    rows["ota_phase"].update(min=-ph, max=ph)
    return s


def test_first_ota_full_figures_are_complete(first):
    f = first["full"]
    assert set(f["corners"]) == set(first["spec"]["corners"])
    for c in f["corners"].values():
        assert 0 <= c["code"] <= 31 and c["in_range"]
        assert c["idd_a"] > 8 * 1e-6
    assert 0.005 < f["spread"]["total"] < 0.05
    assert f["mismatch"]["pct"] > 5.0       # the first OTA misses the row (DR-18)


def test_spec_just_inside_passes_and_just_past_fails(first):
    full, spec = first["full"], first["spec"]
    inside = _spec_around(spec, full, 0.01)
    cons = o.constraints(full, inside)
    others = {k: c for k, c in cons.items() if not k.startswith(("headroom", "mim", "code", "dac_dnl", "tail_line"))}
    assert o.feasible(others)
    past = copy.deepcopy(inside)
    past["rows"]["supply_current"]["max"] -= 0.02
    cons = o.constraints(full, past)
    others = {k: c for k, c in cons.items() if not k.startswith(("headroom", "mim", "code", "dac_dnl", "tail_line"))}
    assert not o.feasible(others)
    assert o.binding(others)[0].startswith("supply_current@")


@pytest.mark.parametrize("row, key, side", [("input_noise", "vn_in_vrms", 1e6), ("thd", "thd_db", 1.0)])
def test_each_row_just_past_and_inside(first, row, key, side):
    full, spec = first["full"], first["spec"]
    lim = spec["rows"][row]["max"] - o.MARGINS[row]
    for eps, met in ((-0.001, True), (0.001, False)):
        f = copy.deepcopy(full)
        f["corners"]["ss_hot"][key] = (lim + eps) / side
        cons = o.constraints(f, spec)
        assert (cons[f"{row}@ss_hot"][2] <= 0) is met


def test_constraint_names_do_not_depend_on_the_code(first):
    f = copy.deepcopy(first["full"])
    names = set(o.constraints(f, first["spec"]))
    c = f["corners"]["ff_cold"]
    old = c["code"]
    c["code"] = old + 1
    c["phase_deg"] = {0: c["phase_deg"][0], old + 1: c["phase_deg"][old], 31: c["phase_deg"][31]}
    assert set(o.constraints(f, first["spec"])) == names


@pytest.mark.parametrize("row, key", [("trim_range_high", "trim_high_pct")])
def test_a_lower_limit_just_past_and_inside(first, row, key):
    full, spec = first["full"], first["spec"]
    lim = spec["rows"][row]["min"] + o.MARGINS[row]
    for eps, met in ((0.001, True), (-0.001, False)):
        f = copy.deepcopy(full)
        f["corners"]["ff_cold"][key] = lim + eps
        assert (o.constraints(f, spec)[f"{row}@ff_cold"][2] <= 0) is met
    for eps, met in ((0.001, True), (-0.001, False)):
        f = copy.deepcopy(full)
        f["corners"]["ss_hot"]["headroom_v"] = o.MARGINS["headroom_v"] + eps
        assert (o.constraints(f, spec)["headroom@ss_hot"][2] <= 0) is met


def test_sense_needs_an_even_composite(first):
    # every gate option but VCM takes M3's middle node X (the sense's source, the Krummenacher-Joehl halves)
    for gate in (1, 2, 3):
        for m, ok in ((1, False), (2, True), (3, False), (4, True)):
            f = dict(first["full"], variables=dict(first["v"], gate=gate, m3_series=m))
            assert (o.constraints(f, first["spec"])["sense_needs_even_m"][2] <= 0) is ok
    f = dict(first["full"], variables=dict(first["v"], gate=0, m3_series=3))
    assert "sense_needs_even_m" not in o.constraints(f, first["spec"])


def test_reduced_model_equals_the_full_at_its_anchor(first):
    a = o.Anchor(first["v"], 2, first["fc"], first["full"], first["spec"])
    r = o.reduced_figures(first["v"], 2, a)
    for name, c in first["full"]["corners"].items():
        rc = r["corners"][name]
        assert rc["idd_a"] == pytest.approx(c["idd_a"], rel=1e-9)
        assert rc["vn_in_vrms"] == pytest.approx(c["vn_in_vrms"], rel=1e-9)
        assert rc["thd_db"] == pytest.approx(c["thd_db"], abs=1e-9)
        assert rc["code"] == c["code"]
        assert rc["residual_pct"] == pytest.approx(c["residual_pct"], abs=0.05)
        assert rc["headroom_v"] == pytest.approx(c["headroom_v"], abs=1e-9)
        assert rc["vos_3sigma_v"] == pytest.approx(c["vos_3sigma_v"], rel=1e-9)
        for key in (0, c["code"], 31):
            assert rc["phase_deg"][key] == pytest.approx(c["phase_deg"][key], abs=1e-6)
    assert r["mismatch"]["pct"] == pytest.approx(first["full"]["mismatch"]["pct"], abs=1e-6)


def test_reduced_model_off_its_anchor_against_the_full(first):
    """One point off the anchor (C1 x 1.3, pair x 1.5): current and noise of the reduced model within
    15 % of the full model's, the codes within one (the scaling laws of reduced_raw)."""
    a = o.Anchor(first["v"], 2, first["fc"], first["full"], first["spec"])
    v = dict(first["v"], c1_f=first["v"]["c1_f"] * 1.3, w_pair_m=first["v"]["w_pair_m"] * 1.5)
    r = o.reduced_figures(v, 2, a)
    f = o.full_figures(v, 2, first["fc"], first["spec"], first["base"])
    for name in ("tt", "ss_hot", "ff_cold"):
        assert r["corners"][name]["idd_a"] == pytest.approx(f["corners"][name]["idd_a"], rel=0.15)
        assert r["corners"][name]["vn_in_vrms"] == pytest.approx(f["corners"][name]["vn_in_vrms"], rel=0.15)
        assert abs(r["corners"][name]["code"] - f["corners"][name]["code"]) <= 1


def test_current_against_a_hand_sum(first):
    """The full model's I_DD at ss_hot against (8 + k) OTA units of tails and CMFB tails plus the shared
    reference and the overheads, from the operating point's tail current: within 2 %."""
    c = first["full"]["corners"]["ss_hot"]
    hand = 10 * c["itail_a"] * (1 + o.CMFB_OVER_TAIL) + c["itail_a"] / (2 * o.tail_over_ref(first["v"])) \
        + sum(o.OVERHEAD_A.values())
    assert c["idd_a"] == pytest.approx(hand, rel=0.02)


def test_an_unreachable_specification_is_reported_infeasible(first, tmp_path):
    """A supply limit below the fixed overheads can't be met: the record is infeasible with
    supply_current binding and carries its closest candidate, not a design."""
    spec = copy.deepcopy(first["spec"])
    spec["rows"]["supply_current"]["max"] = 1e6 * sum(o.OVERHEAD_A.values())
    a = o.Anchor(first["v"], 2, first["fc"], first["full"], spec)
    counter = o.new_counter()
    x, f = o.search_reduced(a, 2, spec, counter, popsize=3, maxiter=2)
    cons = o.constraints(f, spec)
    assert not o.feasible(cons)
    cut = filters.cutoff(1e6)
    chosen = {"k": 2, "v": first["v"], "full": first["full"], "cons": o.constraints(first["full"], spec)}
    per_k = [{"k": 2, "best": chosen, "passes": [chosen], "reach": None}]
    rec = o.design_record(1e6, cut, chosen, per_k, spec, counter)
    assert rec["status"] == "infeasible"
    assert "design" not in rec and "closest_candidate" in rec
    assert rec["binding"]["g"] > 0
    p1, p2 = tmp_path / "a.json", tmp_path / "b.json"
    o.write_design(rec, p1)
    o.write_design(o.design_record(1e6, cut, chosen, per_k, spec, counter), p2)
    assert p1.read_bytes() == p2.read_bytes()


# ---- the search's pieces -----------------------------------------------------------------------------

def test_spread_terms_by_hand_with_and_without_the_sense():
    """M3 of m = 2 units of W3 = rho m W = 0.2 x 2 x 100 um at 1 um: area 80 um2; (N-1)/N at rho 0.2 is
    5/7; with (gm/ID)_M3 = 25 /V the M3 term is 5/7 x 25 x 4.5 mV um/sqrt(80 um2). On VCM the pair's
    term is there and MX's is not; with the sense the pair's leaves and MX's (W = L = 20 um) enters."""
    v = dict(o.start_design(), rho=0.2, m3_series=2, w_pair_m=100e-6, l_pair_m=1e-6, gate=0,
             a_sense_m2=400e-12)
    frac = 5.0 / 7.0
    t = o.spread_terms(v, 0.2, 25.0, 0.002, 2e-6, lookup.TABLES_DIR)
    assert t["m3_vt"] == pytest.approx(frac * 25 * 4.5e-3 / math.sqrt(80), rel=1e-9)
    assert t["pair_vt"] == pytest.approx(frac * 25 * 4.5e-3 / math.sqrt(100) / math.sqrt(2), rel=1e-9)
    assert "mx_vt" not in t and t["tails"] == 0.002
    s_ = o.spread_terms(dict(v, gate=1, sink_units=2), 0.2, 25.0, 0.002, 2e-6, lookup.TABLES_DIR)
    assert "pair_vt" not in s_ and "pair_beta" not in s_
    assert s_["mx_vt"] == pytest.approx(frac * 25 * 4.5e-3 / 20, rel=1e-9)
    assert s_["mx_bias"] > 0
    # the written cell's sink: q units (made even) of q ref_fingers/2 load fingers: area as q^2
    s4 = o.spread_terms(dict(v, gate=1, sink_units=8), 0.2, 25.0, 0.002, 2e-6, lookup.TABLES_DIR)
    w1, l1 = o.sink_size_m(dict(v, sink_units=2), 2e-6, lookup.TABLES_DIR)
    w4, l4 = o.sink_size_m(dict(v, sink_units=8), 2e-6, lookup.TABLES_DIR)
    assert (w4, l4) == pytest.approx((4 * w1, 4 * l1))
    assert o.sink_size_m(dict(v, sink_units=1), 2e-6, lookup.TABLES_DIR) == pytest.approx((w1, l1))
    assert s4["mx_bias"] < s_["mx_bias"] / 3      # sigma_VT over an area x16
    assert s_["total"] == pytest.approx(math.sqrt(sum(x ** 2 for kk, x in s_.items() if kk != "total")))


def test_threshold_factor_is_half_tt_codes_step():
    """Half the step of tt's code 18 -> 19 (a fine step, TRIM0 alone) in ln units: sqrt(u(19)/u(18))."""
    u = o.dac_units(30, 2)
    assert o.TT_CODE == 18
    assert o.threshold_factor(u) == pytest.approx(math.sqrt((30 + 23) / (30 + 22)), rel=1e-12)


def test_cutoff_error_by_the_sensitivities():
    """C1 alone x1.06 moves fc by 1.06^(-1/6) - 1 = -0.966 %; C2 alone by 1.06^(-2/3) - 1 = -3.811 %;
    Gm x1.02 on the design's caps by +2 %."""
    c = np.array([1.0, 2.0, 1.0]) * 1e-12
    assert o.cutoff_error_pct(1.0, 1.0, c, c) == pytest.approx(0.0, abs=1e-9)
    assert o.cutoff_error_pct(1.0, 1.0, c * [1.06, 1, 1], c) == pytest.approx(-0.9665, abs=2e-3)
    assert o.cutoff_error_pct(1.0, 1.0, c * [1, 1.06, 1], c) == pytest.approx(-3.811, abs=2e-3)
    assert o.cutoff_error_pct(1.02, 1.0, c, c) == pytest.approx(2.0, abs=1e-6)


def test_mismatch_row_takes_the_larger_edge_both_orders():
    """A DAC whose step below tt's code is twice the step above it: the row is the larger of the two
    edges' figures, whichever edge is larger."""
    from jelly_gm import calibration
    u = o.dac_units(48, 2)                      # the MSB carry 15 -> 16 of 2 units, 16 -> 17 of 1
    g = u / u[16] * 7e-6
    h = o.threshold_factor(u)
    r = o.mismatch_row(g, 16, 0.005, 2, 0.0, 18.9, h, n_sets=300)
    each = []
    for c in (15, 16):
        f = calibration.row_figure(g, float(g[c + 1] / h), 0.005, 2, n_sets=300, sigma_cm_v=0.0, slope_per_v=18.9,
                                   sigma_comp_rel=o.SIGMA_COMP_REL, threshold_factor=h)
        each.append(100 * (abs(f["mean_all"]) + 3 * f["sigma_all"]) + o.SYSTEMATIC_PCT)
    assert r["pct"] == pytest.approx(max(each), rel=1e-12)
    r2 = o.mismatch_row(g[::-1].copy()[::-1], 16, 0.005, 2, 0.0, 18.9, h, n_sets=300)
    assert r2["pct"] == r["pct"]
    assert each[0] != pytest.approx(each[1], rel=1e-3)


def test_trust_box_holds_the_anchor_and_the_bounds():
    v = o.start_design()
    box = o.trust_box(v, o.TRUST_START)
    x = o.to_vector(v)
    for xi, (lo, hi), (blo, bhi) in zip(x, box, o.bounds()):
        assert blo <= lo <= xi <= hi <= bhi
    i = [n for n, *_ in o.VARIABLES].index("c1_f")
    assert box[i][1] - x[i] == pytest.approx(o.TRUST_START)
    wide = o.trust_box(v, o.TRUST_MAX)
    assert wide[i][1] - x[i] > box[i][1] - x[i]


def test_vector_round_trip():
    v = o.plan_start()
    back = o.from_vector(o.to_vector(v))
    for name, *_ in o.VARIABLES:
        assert back[name] == pytest.approx(v[name], rel=1e-12)


def _res(i_a, gs):
    return {"full": _figs({"tt": i_a}), "cons": {f"r{j}@tt": (0.0, 0.0, g) for j, g in enumerate(gs)}}


def test_better_both_orders():
    feasible_lo, feasible_hi = _res(30e-6, [-0.1]), _res(35e-6, [-0.2])
    bad_lo, bad_hi = _res(20e-6, [0.5]), _res(20e-6, [0.1])
    assert o._better(feasible_lo, feasible_hi, None) and not o._better(feasible_hi, feasible_lo, None)
    assert o._better(feasible_hi, bad_hi, None) and not o._better(bad_hi, feasible_hi, None)
    assert o._better(bad_hi, bad_lo, None) and not o._better(bad_lo, bad_hi, None)


def test_reach_merit_puts_the_other_rows_first():
    a = {"cons": {"m@tt": (0, 0, 2.0), "x@tt": (0, 0, -0.1)}}     # others met, row at +2
    b = {"cons": {"m@tt": (0, 0, 1.0), "x@tt": (0, 0, +0.3)}}     # others missed
    assert o.merit(a["cons"], "m") == (0, 2.0)
    assert o.merit(b["cons"], "m") == (1, 0.3)
    a["full"] = b["full"] = _figs({"tt": 1e-6})
    assert o._better(a, b, "m") and not o._better(b, a, "m")


def test_phase_shift_by_hand_and_its_sign():
    """A lag of 1 deg moves the cutoff by 1.7 tan(1 deg) = +2.967 % (DR-15's rule); a lead the other way."""
    assert o.phase_shift_pct({"code": 5, "phase_deg": {5: -1.0}}) == pytest.approx(2.9674, rel=1e-4)
    assert o.phase_shift_pct({"code": 5, "phase_deg": {5: 1.0}}) == pytest.approx(-2.9674, rel=1e-4)


def test_row_table_margin_sign_on_both_sides():
    cons = {"thd@tt": (-45.0, -42.0, -1.0), "trim_range_high@tt": (31.0, 32.0, 0.2),
            "input_noise@ss_hot": (290.0, 285.0, 0.17)}
    t = o.row_table(None, cons, None)
    assert t["thd"]["tt"]["margin"] == pytest.approx(3.0) and t["thd"]["tt"]["met"]
    assert t["trim_range_high"]["tt"]["margin"] == pytest.approx(-1.0) and not t["trim_range_high"]["tt"]["met"]
    assert t["input_noise"]["ss_hot"]["margin"] == pytest.approx(-5.0)


def test_plots_refuse_a_record_without_a_design():
    from jelly_gm import sizing_plots
    with pytest.raises(o.OptimiseError, match="neither a design nor a closest candidate"):
        sizing_plots._candidate({"status": "infeasible"})
    v, k = sizing_plots._candidate({"design": {"variables": {"rho": 0.2}, "k": 3}})
    assert k == 3 and v["rho"] == 0.2


def test_corner_library_parameter_missing_fails():
    from jelly_gm import ota
    assert float(ota.corner_lib_param("cornerRES.lib", "res_typ", "rsh_rppd")) > 0
    with pytest.raises(kit.KitError, match="no section cap_nokit"):
        ota.corner_lib_param("cornerCAP.lib", "cap_nokit", "cap_carea")
    with pytest.raises(kit.KitError, match="sets no rsh_nokit"):
        ota.corner_lib_param("cornerRES.lib", "res_typ", "rsh_nokit")


def test_reduced_model_carries_the_dac_and_the_line_at_its_anchor(first):
    a = o.Anchor(first["v"], 2, first["fc"], first["full"], first["spec"])
    r = o.reduced_figures(first["v"], 2, a)
    assert r["line"]["tau_s"] == pytest.approx(first["full"]["line"]["tau_s"], rel=1e-9)
    assert r["dac"]["worst"] == pytest.approx(first["full"]["dac"]["worst"], rel=1e-12)
    faster = o.reduced_figures(dict(first["v"], mr_units=4), 2, a)      # 1 : 1 instead of 4 : 1 (DR-31)
    assert faster["line"]["tau_s"] < r["line"]["tau_s"] / 2
    assert faster["corners"]["ss_hot"]["idd_a"] > r["corners"]["ss_hot"]["idd_a"]


# ---- the k cross-try (DR-27) ---------------------------------------------------------------------------

def _stub_model(monkeypatch, table):
    """full_figures and constraints replaced by a table {(design, k): (I_DD in A, g)}; a missing pair fails
    as the full model would."""
    def full(v, k, fc_hz, spec, base, tables_dir=None, counter=None):
        if (v["id"], k) not in table:
            raise o.OptimiseError(f"no figures for {v['id']} at k = {k}")
        i, g = table[(v["id"], k)]
        return {"corners": {"tt": {"idd_a": i}}, "spread": {"per_ota": 0.01}, "mismatch": {"pct": 4.0}, "g": g}

    def cons(f, spec, margins=None):
        return {"row@tt": (0.0, 0.0, f["g"])}
    monkeypatch.setattr(o, "full_figures", full)
    monkeypatch.setattr(o, "constraints", cons)


def _own(design, k, table):
    f = o.full_figures({"id": design}, k, 1e6, None, None)
    res = {"v": {"id": design}, "full": f, "cons": o.constraints(f, None)}
    return {"k": k, "best": res, "passes": [res], "reach": None, "start": "stub"}


@pytest.mark.parametrize("reverse", [False, True])
def test_cross_try_picks_a_design_better_at_another_k(monkeypatch, reverse):
    """Run S1's case (DR-27): k = 3's own design (33.89 uA) is feasible at k = 2 with 31.37 uA, below k = 2's
    own (37.64 uA): (k = 2, from k = 3) is chosen; the per-k table names where each best came from."""
    table = {("d2", 2): (37.64e-6, -0.1), ("d3", 3): (33.89e-6, -0.1), ("d3", 2): (31.37e-6, -0.05),
             ("d2", 3): (39.0e-6, -0.2)}
    _stub_model(monkeypatch, table)
    per_k = [_own("d2", 2, table), _own("d3", 3, table)]
    if reverse:
        per_k.reverse()
    counter = o.new_counter()
    o.cross_try(per_k, 1e6, None, None, None, None, 1, lambda *_: None, counter)
    cands = [dict(r["best"], k=r["k"], from_k=r["k"]) for r in per_k] + [t for r in per_k for t in r["tried"]]
    chosen = o.choose(cands)
    assert (chosen["k"], chosen["from_k"]) == (2, 3)
    t = o.per_k_table(per_k)
    assert t["2"]["least_worst_current_a"] == 37.64e-6 and t["2"]["best_at_k"]["from_k"] == 3
    assert t["2"]["cross_tries"]["3"]["least_worst_current_a"] == 31.37e-6
    assert t["3"]["best_at_k"]["from_k"] == 3 and t["3"]["cross_tries"]["2"]["least_worst_current_a"] == 39.0e-6


@pytest.mark.parametrize("reverse", [False, True])
def test_cross_try_the_other_way(monkeypatch, reverse):
    """k = 2's design is the better one at k = 3: (k = 3, from k = 2) is chosen."""
    table = {("d2", 2): (36.0e-6, -0.1), ("d3", 3): (35.0e-6, -0.1), ("d3", 2): (40.0e-6, -0.05),
             ("d2", 3): (33.0e-6, -0.2)}
    _stub_model(monkeypatch, table)
    per_k = [_own("d2", 2, table), _own("d3", 3, table)]
    if reverse:
        per_k.reverse()
    o.cross_try(per_k, 1e6, None, None, None, None, 1, lambda *_: None, o.new_counter())
    cands = [dict(r["best"], k=r["k"], from_k=r["k"]) for r in per_k] + [t for r in per_k for t in r["tried"]]
    chosen = o.choose(cands)
    assert (chosen["k"], chosen["from_k"]) == (3, 2)
    assert o.per_k_table(per_k)["3"]["best_at_k"]["from_k"] == 2


def test_cross_try_keeps_feasible_first_and_reports_a_failed_try(monkeypatch):
    """A cross-try of less current that misses a constraint is not chosen; one the full model can't evaluate
    is recorded as failed, never dropped silently."""
    table = {("d2", 2): (37.0e-6, -0.1), ("d3", 3): (34.0e-6, -0.1), ("d3", 2): (30.0e-6, +0.3)}
    _stub_model(monkeypatch, table)
    per_k = [_own("d2", 2, table), _own("d3", 3, table)]
    o.cross_try(per_k, 1e6, None, None, None, None, 1, lambda *_: None, o.new_counter())
    cands = [dict(r["best"], k=r["k"], from_k=r["k"]) for r in per_k] + \
        [t for r in per_k for t in r["tried"] if t.get("full") is not None]
    assert (o.choose(cands)["k"], o.choose(cands)["from_k"]) == (3, 3)
    t = o.per_k_table(per_k)
    assert "no figures for d2 at k = 3" in t["3"]["cross_tries"]["2"]["failed"]
    assert t["2"]["cross_tries"]["3"]["feasible"] is False
    with pytest.raises(o.OptimiseError):
        o.choose([])


def test_a_design_of_the_old_dac_fails_naming_the_variables(first):
    """S1's record (docs/sizing_S1.json) holds k0_half and fine_half, not the drawn DAC's variables."""
    v = dict(first["v"])
    for n in ("dac_k0", "dac_coarse", "mr_units"):
        v.pop(n)
    v.update(k0_half=29, fine_half=3)
    with pytest.raises(o.OptimiseError, match="lacks the variables"):
        o.full_figures(v, 2, first["fc"], first["spec"], first["base"])


# ---- the written cell in the optimiser (docs/models.md section 10; docs/sizing.md section 2.11) ----

def test_the_gate_options_are_the_writers():
    from jelly_gm import cell, ota
    assert o.GATES == cell.GATE_ORDER == ota.GATES


@pytest.mark.parametrize("gate,sensed,follows", [(0, False, False), (1, True, True), (2, False, True), (3, True, True)])
def test_gate_option_flags(gate, sensed, follows):
    v = {"gate": gate}
    assert o.sensed(v) is sensed and o.follows_input_cm(v) is follows


@pytest.mark.parametrize("bad", [4, -1, 1.5, True, "1"])
def test_a_gate_option_outside_the_list_fails(bad):
    with pytest.raises((o.OptimiseError, TypeError, ValueError)):
        o.sensed({"gate": bad})


def test_replica_factor_by_hand_both_signs_and_garbled():
    # the replica reads Gm 5 % low at a corner and 2 % low at tt: the filter lands (0.98/0.95) high
    assert o.replica_factor(-5.0, -2.0) == pytest.approx(0.98 / 0.95, rel=1e-12)
    assert o.replica_factor(-2.0, -5.0) == pytest.approx(0.95 / 0.98, rel=1e-12)
    assert o.replica_factor(-5.0, -2.0) > 1 > o.replica_factor(-2.0, -5.0)
    assert o.replica_factor(3.0, 3.0) == 1.0
    for bad in ((math.nan, 0.0), (0.0, math.inf), (-100.0, 0.0), (0.0, -150.0)):
        with pytest.raises(o.OptimiseError):
            o.replica_factor(*bad)


def test_cell_gate_area_by_hand():
    """A toy written cell: pair 2 x 10 um x 1 um, M3 2 units of 4 um x 1 um, tails 2 x 2 fingers + CMFB
    tails 2 x 1 finger of 1 um x 5 um, CMFB pairs 4 x 2 um x 2 um, loads (2 x 4 + 1) fingers of 1 um x
    10 um, a sense of feed 1 finger x 2 units of 1 um x 5 um, shifter 3 units of 5 um x 1 um, sink 2 units
    of 1 finger of 1 um x 10 um: 20 + 8 + 30 + 16 + 90 + 10 + 15 + 20 = 209 um2."""
    p = {"pair": {"w_finger_m": 10e-6, "fingers": 1, "l_m": 1e-6},
         "degen": {"w_finger_m": 2e-6, "fingers": 1, "l_m": 1e-6, "series": 2, "unit_w_m": 4e-6, "unit_l_m": 1e-6},
         "mirror": {"w_finger_m": 1e-6, "l_m": 5e-6, "tail_fingers_each": 2, "cmfb_tail_fingers": 1, "ref_fingers": 1},
         "cmfb_pair": {"w_finger_m": 2e-6, "fingers": 1, "l_m": 2e-6},
         "load": {"w_finger_m": 1e-6, "l_m": 10e-6, "out_fingers": 4, "ref_fingers": 1},
         "sense": {"feed": {"w_finger_m": 1e-6, "fingers": 1, "l_m": 5e-6, "series": 2},
                   "shifter": {"w_finger_m": 5e-6, "fingers": 1, "l_m": 1e-6, "series": 3},
                   "sink": {"w_finger_m": 1e-6, "fingers": 1, "l_m": 10e-6, "series": 2}}}
    assert o.cell_gate_area_m2(p) * 1e12 == pytest.approx(209.0, rel=1e-12)
    q = {k: x for k, x in p.items() if k != "sense"}
    assert o.cell_gate_area_m2(q) * 1e12 == pytest.approx(209.0 - 45.0, rel=1e-12)


@pytest.fixture(scope="module")
def sensed_pair():
    """The plan's fixes with the sense and with its gate held: one full evaluation each."""
    spec = o.read_spec()
    base = json.loads(o.BASE_CELL.read_text())
    fc = 988808.0
    out = {}
    for name in ("plan's fixes", "plan's fixes, gate held"):
        v = o.STARTS[name](base, fc)
        out[name] = (v, o.full_figures(v, 2, fc, spec, base))
    return out


def test_the_sense_is_in_the_current_and_the_record_holds_the_written_cell(sensed_pair):
    from jelly_gm import ota
    v, f = sensed_pair["plan's fixes"]
    p = f["params"]
    assert p["schema"] == 2 and p["gate"] == "sense" and "dac" not in p
    assert len(p["bench"]["units_by_code"]) == o.N_CODES and set(p["bench"]["bias_factor"]) == set(f["corners"])
    c = f["corners"]["tt"]
    op = ota.operating_point(p, "tt", c["code"])
    tails = sum(op[d]["id_a"] for d in ("MT1", "MT2", "MC1", "MC2"))
    # the feed carries I_tail/16 (within the mirror's drain-voltage error), counted in the OTA's current
    assert op["MF"]["id_a"] == pytest.approx((op["MT1"]["id_a"] + op["MT2"]["id_a"]) / 16, rel=0.05)
    assert c["i_ota_a"] == pytest.approx(tails + op["MF"]["id_a"], rel=1e-3)


def test_the_held_gate_removes_the_replicas_even_error(sensed_pair):
    """DR-30: the sense's replica reads Gm several per cent low at v_ref = 50 mV, more at ff_cold than at
    tt; the held gate does not; the landing follows the difference to tt (replica_factor)."""
    _, fs = sensed_pair["plan's fixes"]
    _, fh = sensed_pair["plan's fixes, gate held"]
    es = {n: c["replica_err_pct"] for n, c in fs["corners"].items()}
    eh = {n: c["replica_err_pct"] for n, c in fh["corners"].items()}
    assert es["ff_cold"] < es["tt"] < -2.0
    assert all(abs(x) < 1.5 for x in eh.values())
    # same sizes: the filter's THD is the sense's in both (the held gate is the replica's only)
    assert fh["corners"]["tt"]["thd_db"] == pytest.approx(fs["corners"]["tt"]["thd_db"], abs=0.05)


@pytest.mark.parametrize("start", ["plan's fixes", "plan's fixes, gate held"])
def test_reduced_model_equals_the_full_at_a_sensed_anchor(sensed_pair, start):
    """The reduced model at its anchor with the sense and with the held gate (their current, THD, the
    replica's error in the landing, phase), as for the first OTA."""
    v, full = sensed_pair[start]
    spec = o.read_spec()
    a = o.Anchor(v, 2, 988808.0, full, spec)
    r = o.reduced_figures(v, 2, a)
    for name, c in full["corners"].items():
        rc = r["corners"][name]
        assert rc["idd_a"] == pytest.approx(c["idd_a"], rel=1e-9)
        assert rc["thd_db"] == pytest.approx(c["thd_db"], abs=1e-9)
        assert rc["code"] == c["code"], name
        assert rc["residual_pct"] == pytest.approx(c["residual_pct"], abs=0.05)
        for key in (0, c["code"], 31):
            assert rc["phase_deg"][key] == pytest.approx(c["phase_deg"][key], abs=1e-6)
    assert r["mismatch"]["pct"] == pytest.approx(full["mismatch"]["pct"], abs=1e-6)


def test_the_s1_s2_capacitor_is_read_as_drawn():
    """The writer's cap_cmim: none for 0, the kit's least (1.145 um square, 2.15 fF) below it, about the
    asked value above it (9.10 fF for run S1's 9.11 fF); a negative value fails."""
    from jelly_gm import cell
    assert o.c12_drawn_f({"c12_f": 0.0}) == 0.0
    assert o.c12_drawn_f({"c12_f": 1e-16}) == pytest.approx(2.1497e-15, rel=1e-3)
    assert o.c12_drawn_f({"c12_f": 9.11131e-15}) == pytest.approx(9.11e-15, rel=2e-3)
    with pytest.raises(cell.CellError):
        o.c12_drawn_f({"c12_f": -1e-15})


def test_the_largest_jumps_codes_in_both_orders():
    """sar_largest_jump_codes names the pair whose jump sar_largest_jump reports; a table and one with
    another step made the largest give other pairs."""
    u = np.array(o.dac_units(30, 3), float)
    a, b = o.sar_largest_jump_codes(u)
    assert abs(u[b] - u[a]) / u[b] == pytest.approx(o.sar_largest_jump(u)[0])
    u2 = u.copy()
    u2[24:] += 40.0                           # code 24 and up lifted: a jump into code 24 or out of it is larger
    a2, b2 = o.sar_largest_jump_codes(u2)
    assert abs(u2[b2] - u2[a2]) / u2[b2] == pytest.approx(o.sar_largest_jump(u2)[0])
    assert (a2, b2) != (a, b)


@pytest.mark.parametrize("gate,m_in,m_out", [(1, 3.0, 4), (1, 4.9, 4), (1, 5.0, 6), (3, 1.0, 2), (2, 6.9, 6),
                                             (0, 3.0, 3), (0, 5.0, 5)])
def test_a_sensed_gate_gets_an_even_m3_series(gate, m_in, m_out):
    v = dict(o.plan_start(), gate=gate)
    x = o.to_vector(v)
    x[[n for n, *_ in o.VARIABLES].index("m3_series")] = m_in
    assert o.from_vector(x)["m3_series"] == m_out


def test_the_trust_box_steps_m3_series_by_two_with_a_sensed_gate():
    names = [n for n, *_ in o.VARIABLES]
    i = names.index("m3_series")
    lo1, hi1 = o.trust_box(dict(o.plan_start(), gate=1, m3_series=4), o.TRUST_START)[i]
    lo0, hi0 = o.trust_box(dict(o.plan_start(), gate=0, m3_series=4), o.TRUST_START)[i]
    assert (hi1 - lo1) == 2 * (hi0 - lo0)


def test_a_record_with_numpy_scalars_in_a_late_part_is_written(tmp_path):
    rec = {"judge": {"line_final": {"met": np.bool_(True), "tau_s": np.float64(2.4e-6), "runs": np.int64(1)}},
           "spread_check": {"met": np.float64(1.0) <= 2.0}}
    o.write_design(rec, tmp_path / "r.json")
    back = json.loads((tmp_path / "r.json").read_text())
    assert back["judge"]["line_final"] == {"met": True, "runs": 1, "tau_s": 2.4e-6} and back["spread_check"]["met"] is True


def _fake_best(g, current_a):
    return {"v": {"gate": 0}, "cons": {"thd@ff_cold": (-41.0, -42.0, g)},
            "full": {"corners": {"tt": {"idd_a": current_a}}, "spread": {"per_ota": 0.01}, "mismatch": {"pct": 4.0}}}


def test_the_polish_searches_a_cross_tried_design_at_its_k(monkeypatch):
    seen = {}

    def fake_optimise_k(k, *a, start=None, reuse=None, tag=None, **kw):
        seen.update(k=k, start=start, reuse=reuse, tag=tag)
        return {"k": k, "passes": [1, 2, 3], "best": _fake_best(-0.1, 30e-6), "reach": None}
    monkeypatch.setattr(o, "optimise_k", fake_optimise_k)
    chosen = dict(_fake_best(0.8, 31e-6), k=2, from_k=4, sim={"netlist_sha256": "x"})
    out = o.polish_cross_try(chosen, 1e6, {}, {}, None, 5, 10, 25, None, {"dir": "d"}, lambda *_: None, {})
    assert seen == {"k": 2, "start": chosen["v"], "reuse": {"netlist_sha256": "x"}, "tag": "polish_k2_from_k4"}
    assert out["result"]["k"] == 2 and out["result"]["from_k"] == 4 and out["best"]["feasible"]
    assert o.choose([chosen, out["result"]]) is out["result"]


def test_a_failed_polish_is_reported_and_offers_no_candidate(monkeypatch):
    def boom(*a, **kw):
        raise o.OptimiseError("the start can't be judged")
    monkeypatch.setattr(o, "optimise_k", boom)
    chosen = dict(_fake_best(0.8, 31e-6), k=2, from_k=4)
    out = o.polish_cross_try(chosen, 1e6, {}, {}, None, 5, 10, 25, None, {"dir": "d"}, lambda *_: None, {})
    assert out["result"] is None and "can't be judged" in out["error"]
