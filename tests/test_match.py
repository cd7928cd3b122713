"""Tests of sigma(Gm) device by device (jelly_gm/match.py; design review DR-36; docs/models.md section 15):
the kit's formulas read and evaluated (a hand figure; a kind, a parameter or a .param the kit lacks fails, as
does the made-up process nokit), the cell's instances against its netlist, the deck's text (held and
shorted), a stand-in ngspice that answers the deck by its alter lines (known terms come back; a garbled or
missing figure, a failed run, an alter that did not take, a read-back off its value and a restore that moved
each fail), the sort in both orders, the root sum of squares of known terms, the comparison with the
seeds' interval just inside and just past each end, the command's lines and chart; then ngspice on J3's
candidate (tests/cases/j3_candidate_ota.*, tt, code 17, outputs held): the contributions (2 runs, 230 AC
analyses), alter of W and L against the netlist edited (2 runs), and the deliberate test bug
tests/faults/match_drops_length_term.patch (sigma_VT doubled) against 12 seeds' 95 % interval (12 runs
and 2 more in a patched copy). Cost on this machine: about 1-2 min for the ngspice part."""
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jelly_gm import cli, kit, match, mcspread, otasim

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests" / "cases" / "j3_candidate_ota.json"
NET = ROOT / "tests" / "cases" / "j3_candidate_ota.spice"
CODE = 17
FAULT = ROOT / "tests" / "faults" / "match_drops_length_term.patch"
FAULT_SEEDS = 12        # held bench: the plain RSS inside, the bug's outside, each with a wide margin (section 15.5)


@pytest.fixture(scope="module")
def cell():
    return otasim.load_cell(CELL)


@pytest.fixture(scope="module")
def model():
    return match.mismatch_model("tt")


@pytest.fixture(scope="module")
def devs(cell, model):
    return match.devices(cell, NET, model)


# ---- the kit's formulas ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("0.35u", 0.35e-6), ("3e-9", 3e-9), ("10U", 10e-6), ("1meg", 1e6),
                                         ("-2.5", -2.5), (".5n", 0.5e-9), ("166.882u", 166.882e-6)])
def test_spice_numbers(text, value):
    assert match.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("bad", ["", "u", "1.2.3", "5x", "1e", "0.35 u"])
def test_a_garbled_spice_number_fails(bad):
    with pytest.raises(ValueError):
        match.spice_number(bad)


def test_expressions_of_the_kit():
    names = {"a_mm": 0.0045, "m": 1.0, "l": 1e-6, "w": 10e-6, "mm_ok": 1.0}
    assert match.evaluate("a_mm/sqrt(m*l*w*1e12)", names) == pytest.approx(0.0045 / math.sqrt(10))
    assert match.evaluate("(mm_ok != 1 ? 0 : 1)", names) == 1.0
    assert match.evaluate("(mm_ok != 1 ? 0 : 1)", dict(names, mm_ok=0.0)) == 0.0
    with pytest.raises(kit.KitError, match="nokit_mm"):
        match.evaluate("nokit_mm/2", names)
    with pytest.raises(kit.KitError):
        match.evaluate("__import__('os')", names)


def test_shifts_of_a_hand_device(model):
    """PMOS W = 10 um, L = 1 um, m = 1 (area 10 um^2): sigma_VT = 4.5 mV/sqrt(10) = 1.42302 mV, the factor's
    0.4 %/sqrt(10) = 0.126491 %, W and L each 3 nm about their own values (the kit's hv PMOS figures)."""
    sh = match.shifts(model, "sg13_hv_pmos", {"w": 10e-6, "l": 1e-6, "ng": 1})
    assert sh["delvto"][:2] == pytest.approx((0.0, 1.42302e-3), rel=1e-5)
    assert sh["factuo"][:2] == pytest.approx((1.0, 1.26491e-3), rel=1e-5)
    assert sh["w"][:2] == pytest.approx((10e-6, 3e-9))
    assert sh["l"][:2] == pytest.approx((1e-6, 3e-9))
    assert sh["w"][2] == "nsg13_hv_pmos"
    two = match.shifts(model, "sg13_hv_nmos", {"w": 10e-6, "l": 1e-6, "m": 2})
    assert two["delvto"][1] == pytest.approx(7e-3 / math.sqrt(20), rel=1e-9)
    out = match.shifts(model, "sg13_hv_nmos", {"w": 10e-6, "l": 1e-6, "mm_ok": 0})
    assert all(out[p][1] == 0.0 for p in match.PARAMS)


def test_a_made_up_kind_fails(model):
    with pytest.raises(kit.KitError, match="no formula for the device kind 'nokit'"):
        match.shifts(model, "nokit", {"w": 1e-6, "l": 1e-6})


def test_a_process_without_a_mismatch_section_fails():
    with pytest.raises(kit.KitError, match="mos_nokit_mismatch"):
        match.mismatch_model("nokit")


def _kit_without(pattern):
    texts = match.section_texts("tt")
    return [re.sub(pattern, "", t, flags=re.M) for t in texts]


def test_a_kind_the_kit_draws_no_factuo_for_fails():
    texts = _kit_without(r"^\s*\+\s*factuo='agauss\(1, sg13g2_hv_pmos.*$")
    m = {"params": match.kit_params(texts), "kinds": match.kit_formulas(texts)}
    with pytest.raises(kit.KitError, match="draws no factuo"):
        match.shifts(m, "sg13_hv_pmos", {"w": 1e-6, "l": 1e-6})
    assert match.shifts(m, "sg13_hv_nmos", {"w": 1e-6, "l": 1e-6})["factuo"][1] > 0


def test_a_missing_kit_param_fails():
    texts = _kit_without(r"^\.param\s+sg13g2_hv_pmos_delvto_mm.*$")
    m = {"params": match.kit_params(texts), "kinds": match.kit_formulas(texts)}
    with pytest.raises(kit.KitError, match="sg13g2_hv_pmos_delvto_mm"):
        match.shifts(m, "sg13_hv_pmos", {"w": 1e-6, "l": 1e-6})


# ---- the cell's instances ------------------------------------------------------------------------------

def test_devices_of_j3(devs):
    """28 MOS devices of J3's candidate, each with its role, its path in the bench and its W read from the
    netlist (M3's unit: 67.1039 um, L 0.7886 um: sigma_VT = 4.5 mV/sqrt(52.918) = 0.61861 mV)."""
    assert len(devs) == 28
    by = {d["name"]: d for d in devs}
    assert by["xm3_1"]["role"] == "degen" and by["xmh"]["role"] == "hold_switch"
    assert by["xm3_1"]["path"] == "@n.xdut.xm3_1.nsg13_hv_pmos"
    assert by["xm3_1"]["shifts"]["w"][0] == pytest.approx(67.1039e-6)
    assert by["xm3_1"]["shifts"]["delvto"][1] == pytest.approx(0.61861e-3, rel=1e-4)
    assert {d["role"] for d in devs} == {"pair", "degen", "tail", "cmfb_tail", "cmfb_pair", "load", "feed",
                                         "shifter", "sink", "hold_switch"}


def _net_copy(tmp_path, old, new):
    text = NET.read_text()
    assert old in text
    p = tmp_path / "ota.spice"
    p.write_text(text.replace(old, new))
    return p


def test_an_instance_not_in_the_cell_or_missing_fails(cell, model, tmp_path):
    extra = _net_copy(tmp_path, ".ends ota", "XM99 OUTP INP S1 VDD sg13_hv_pmos w=1u l=1u ng=1\n.ends ota")
    with pytest.raises(kit.KitError, match="XM99"):
        match.devices(cell, extra, model)
    lost = _net_copy(tmp_path, "XMH G3 TRACK G3H VSS sg13_hv_nmos w=1u l=0.45u ng=1\n", "")
    with pytest.raises(kit.KitError, match="MH"):
        match.devices(cell, lost, model)


def test_a_device_of_a_kind_the_kit_lacks_fails(cell, model, tmp_path):
    net = _net_copy(tmp_path, "XM1 OUTN INP S1 VDD sg13_hv_pmos", "XM1 OUTN INP S1 VDD nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        match.devices(cell, net, model)
    c = json.loads(json.dumps(cell))
    c["pair"]["kind"] = "nokit"
    net2 = _net_copy(tmp_path, "sg13_hv_pmos w=166.882u", "nokit w=166.882u")
    with pytest.raises(kit.KitError, match="no formula for the device kind 'nokit'"):
        match.devices(c, net2, model)


# ---- the deck ------------------------------------------------------------------------------------------

def test_deck_held_and_shorted(cell, devs):
    steps = match.plan(devs)
    assert len(steps) == 28 * 4 * 2
    c = kit.corner("tt")
    held = match.deck_match(cell, NET, c, 5.3e-7, steps).splitlines()
    assert ".lib cornerMOShv.lib mos_tt" in held and not any("mismatch" in l for l in held if l.startswith(".lib"))
    assert {"VOP OUTP VCM 0", "VON OUTN VCM 0", "let gm_nom_s = real(i(vop)-i(von))"} <= set(held)
    assert "VTR TRACK 0 {vdd}" in held and not any(re.search(r"<<[a-z_0-9]+>>", l) for l in held)
    s = next(x for x in steps if x["device"] == "xm1" and x["param"] == "w" and x["k"] == -1)
    i = held.index(f"let p_{s['tag']} = @n.xdut.xm1.nsg13_hv_pmos[w]")
    assert held[i - 1] == f"alter @n.xdut.xm1.nsg13_hv_pmos[w] = {166.882e-6 - 3e-9:.17g}"
    assert held[i + 6 + len(match.WITNESS)] == "alter @n.xdut.xm1.nsg13_hv_pmos[w] = 166.882u"
    sh = match.deck_match(cell, NET, c, 5.3e-7, steps, outputs="shorted").splitlines()
    assert "VSH OUTP OUTN 0" in sh and "let gm_end_s = real(2*i(vsh))" in sh
    assert not any(l.startswith(("VOP ", "VON ")) for l in sh)
    with pytest.raises(ValueError, match="outputs"):
        match.deck_match(cell, NET, c, 5.3e-7, steps, outputs="open")


# ---- a stand-in ngspice ----------------------------------------------------------------------------------

class FakeNgspice:
    """Answers a match deck by its alter lines: Gm = g0 (1 + a d + b d^2), d the parameter's move from its
    nominal and (a, b) = slope[(device, param)] (zero where not given); the device's own op moves with any
    alter but those of `dead` (device, param): there the alter does not take. `edit(tag_of, figs)` may spoil
    the figures; the text goes through otasim.figures_of_text (kit.run_deck's parse and check)."""

    def __init__(self, g0=5.6e-6, slope=None, dead=(), edit=None, fail=False):
        self.g0, self.slope, self.dead, self.edit, self.fail = g0, slope or {}, set(dead), edit, fail
        self.decks = 0

    def __call__(self, deck_text, workdir, names):
        self.decks += 1
        if self.fail:
            raise kit.KitError(f"ngspice failed in {workdir} (exit 1); see ngspice.out")
        lines = deck_text.splitlines()
        figs, tag_of = {"gm_nom_s": self.g0, "gm_end_s": self.g0}, {}
        for i, l in enumerate(lines):
            m = re.match(r"^let p_(s\d+) = @n\.xdut\.(\w+)\.\w+\[(\w+)\]$", l)
            if m:
                tag, dev, par = m.groups()
                value = float(lines[i - 1].split(" = ")[1])
                nom = match.spice_number(next(x for x in lines[i:] if x.startswith("alter ")).split(" = ")[1])
                a, b = self.slope.get((dev, par), (0.0, 0.0))
                d = value - nom
                figs.update({f"n_{tag}": nom, f"p_{tag}": value, f"gm_{tag}": self.g0 * (1 + a * d + b * d * d)})
                live = (dev, par) not in self.dead
                figs.update({f"w_{tag}_ids": 1e-7 * (1 + (1e-4 if live else 0)), f"w_{tag}_vgs": 0.9,
                             f"w_{tag}_vds": 0.5})
                tag_of[tag] = (dev, par, value)
            m = re.match(r"^let (o_s\d+_)(ids|vgs|vds) = ", l)
            if m:
                figs[m.group(1) + m.group(2)] = {"ids": 1e-7, "vgs": 0.9, "vds": 0.5}[m.group(2)]
        if self.edit:
            self.edit(tag_of, figs)
        text = "\n".join(f"{k} = {v:.12e}" if isinstance(v, float) else f"{k} = {v}" for k, v in figs.items())
        return otasim.figures_of_text(text + "\n", names)


SIG_VT_M3 = 4.5e-3 / math.sqrt(67.1039 * 0.7886)    # XM3_1's sigma_VT, V (the kit's 4.5 mV um over its area)
SIG_VT_ML3 = 7e-3 / math.sqrt(0.4626 * 10)          # XML3's, V


def _run(cell, tmp_path, **kw):
    fake = FakeNgspice(**kw)
    r = match.contributions(cell, NET, "tt", 5.278e-7, tmp_path, run=fake)
    return r, fake


def test_known_terms_come_back(cell, tmp_path):
    """Two devices move Gm: XM3_1 by -3 %/sigma_VT and XML3 by +4 %/sigma_VT (a d, d in V); the rest are
    zero terms. The RSS is 5 %; shares 36 % and 64 %; groups degen 3 %, load 4 %; the largest (XML3's
    threshold) also at +-3 sigma, with a quadratic part b = 100 1/V^2 seen there."""
    slope = {("xm3_1", "delvto"): (-0.03 / SIG_VT_M3, 0.0), ("xml3", "delvto"): (0.04 / SIG_VT_ML3, 100.0)}
    r, fake = _run(cell, tmp_path, slope=slope)
    assert fake.decks == 2 and r["ngspice_runs"] == 2
    assert r["sigma_over_mean"] == pytest.approx(0.05, rel=1e-6)
    top = r["terms"][:2]
    assert [(t["device"], t["param"]) for t in top] == [("xml3", "delvto"), ("xm3_1", "delvto")]
    assert [t["share"] for t in top] == pytest.approx([0.64, 0.36], rel=1e-5)
    assert top[1]["term_rel"] == pytest.approx(-0.03, rel=1e-6)
    g = {x["group"]: x for x in r["groups"]}
    assert g["load"]["sigma_rel"] == pytest.approx(0.04, rel=1e-6)
    assert g["degen"]["sigma_rel"] == pytest.approx(0.03, rel=1e-6)
    assert r["groups"][0]["group"] == "load"
    assert r["sets"]["loads_cmfb"] == pytest.approx(0.04, rel=1e-6)
    assert r["sets"]["not_loads_cmfb"] == pytest.approx(0.03, rel=1e-6)
    assert r["sets"]["pair"] == 0.0
    assert [(d["device"], round(d["sigma_rel"], 9)) for d in r["devices"][:2]] == [("xml3", 0.04), ("xm3_1", 0.03)]
    b = r["largest"]
    assert (b["device"], b["param"]) == ("xml3", "delvto")
    quad = 100.0 * (3 * SIG_VT_ML3) ** 2
    assert b["plus3_rel"] == pytest.approx(0.12 + quad, rel=1e-5)
    assert b["minus3_rel"] == pytest.approx(-0.12 + quad, rel=1e-5)
    assert 3 * b["plus1_rel"] == pytest.approx(0.12 + 3 * quad / 9, rel=1e-5)


def test_a_failed_run_fails(cell, tmp_path):
    with pytest.raises(kit.KitError, match="ngspice failed"):
        _run(cell, tmp_path, fail=True)


def _spoil_step(device, param, k_sign, how):
    def edit(tag_of, figs):
        for tag, (dev, par, value) in tag_of.items():
            nom_ok = (value > figs[f"n_{tag}"]) == (k_sign > 0)
            if dev == device and par == param and nom_ok:
                how(tag, figs)
                return
    return edit


@pytest.mark.parametrize("how", [
    lambda t, f: f.pop(f"gm_{t}"),                                   # missing
    lambda t, f: f.__setitem__(f"gm_{t}", "5.6e-06 S"),              # garbled: a unit after the number
    lambda t, f: f.__setitem__(f"gm_{t}", "5.6.1e-06"),              # garbled: no number
    lambda t, f: f.__setitem__(f"gm_{t}", "nan"),                    # not a number
    lambda t, f: f.pop(f"w_{t}_vds"),                                # a witness missing
])
def test_a_garbled_or_missing_figure_fails(cell, tmp_path, how):
    with pytest.raises(kit.KitError, match="no |is "):
        _run(cell, tmp_path, edit=_spoil_step("xm1", "l", +1, how))


def test_missing_nominal_fails(cell, tmp_path):
    with pytest.raises(kit.KitError, match="gm_nom_s"):
        _run(cell, tmp_path, edit=lambda tag_of, f: f.pop("gm_nom_s"))


def test_an_alter_that_does_not_take_fails(cell, tmp_path):
    """The device's own op unchanged after its alter: fails. With the op moving but Gm unchanged at both
    signs (a zero term, as the held outputs' loads) it passes."""
    with pytest.raises(kit.KitError, match="xmk2 w .*did not take"):
        _run(cell, tmp_path, dead=[("xmk2", "w")])
    r, _ = _run(cell, tmp_path, slope={("xm3_1", "delvto"): (1.0, 0.0)})
    assert {(t["device"], t["param"]) for t in r["terms"] if t["term_rel"] == 0}


def test_gm_unchanged_at_one_sign_where_the_term_is_not_zero_fails(cell, tmp_path):
    slope = {("xm3_1", "l"): (-1e3, 0.0)}
    edit = _spoil_step("xm3_1", "l", -1, lambda t, f: f.__setitem__(f"gm_{t}", f["gm_nom_s"]))
    with pytest.raises(kit.KitError, match="xm3_1 l: Gm is unchanged at -1 sigma"):
        _run(cell, tmp_path, slope=slope, edit=edit)


def _moved(device, param, up_rel, down_rel):
    """Gm of the device's +1 and -1 sigma steps set to the nominal times (1 + up_rel), (1 + down_rel)."""
    def edit(tag_of, figs):
        for tag, (dev, par, value) in tag_of.items():
            if dev == device and par == param:
                up = value > figs[f"n_{tag}"]
                figs[f"gm_{tag}"] = figs["gm_nom_s"] * (1 + (up_rel if up else down_rel))
    return edit


@pytest.mark.parametrize("up, down, fails", [
    (6.8e-11, 0.0, False),                                   # the judged pass's CMFB tail: op noise, no term
    (0.0, 0.99 * match.ONE_SIDED_REL, False),                # just inside: a move too small to call one-sided
    (0.0, 1.01 * match.ONE_SIDED_REL, True),                 # just past
    (1.01 * match.ONE_SIDED_REL, 0.0, True),                 # the other order
    (1.01 * match.GM_NOISE_REL, 2e-6, False)])               # both signs move: a term, taken
def test_a_one_sided_move_past_the_noise_fails(cell, tmp_path, up, down, fails):
    edit = _moved("xmc1", "delvto", up, down)
    if fails:
        with pytest.raises(kit.KitError, match="xmc1 delvto: Gm is unchanged"):
            _run(cell, tmp_path, edit=edit)
    else:
        _run(cell, tmp_path, edit=edit)


def test_a_read_back_off_its_value_fails(cell, tmp_path):
    edit = _spoil_step("xmt1", "factuo", +1, lambda t, f: f.__setitem__(f"p_{t}", f[f"n_{t}"]))
    with pytest.raises(kit.KitError, match="after the alter"):
        _run(cell, tmp_path, edit=edit)
    edit = _spoil_step("xmt1", "delvto", +1, lambda t, f: f.__setitem__(f"n_{t}", 1e-3))
    with pytest.raises(kit.KitError, match="before the alter"):
        _run(cell, tmp_path, edit=edit)


@pytest.mark.parametrize("rel, fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_a_restore_that_moved_fails_just_past_its_limit(cell, tmp_path, rel, fails):
    slope = {("xm3_1", "delvto"): (1.0, 0.0)}

    def edit(tag_of, f):
        f["gm_end_s"] = f["gm_nom_s"] * (1 + rel)
    if fails:
        with pytest.raises(kit.KitError, match="restores"):
            _run(cell, tmp_path, slope=slope, edit=edit)
    else:
        _run(cell, tmp_path, slope=slope, edit=edit)


def test_a_bad_argument_netlist_or_cell_fails_as_a_kit_error(cell, tmp_path):
    with pytest.raises(kit.KitError, match="outputs"):
        match.contributions(cell, NET, "tt", 5.278e-7, tmp_path, outputs="open", run=FakeNgspice())
    with pytest.raises(kit.KitError, match="none.spice"):
        match.contributions(cell, tmp_path / "none.spice", "tt", 5.278e-7, tmp_path, run=FakeNgspice())
    garbled = _net_copy(tmp_path, "w=166.882u", "w=166.882uu")
    with pytest.raises(kit.KitError, match="166.882uu"):
        match.contributions(cell, garbled, "tt", 5.278e-7, tmp_path, run=FakeNgspice())
    with pytest.raises(kit.KitError, match="nokit"):
        match.contributions(cell, NET, "nokit", 5.278e-7, tmp_path, run=FakeNgspice())
    v1 = json.loads(json.dumps(cell))
    v1.pop("schema")
    with pytest.raises(kit.KitError, match="schema 2"):
        match.contributions(v1, NET, "tt", 5.278e-7, tmp_path, run=FakeNgspice())
    cut = _net_copy(tmp_path, "XMH G3 TRACK G3H VSS sg13_hv_nmos w=1u l=0.45u ng=1", "XMH")
    with pytest.raises(kit.KitError, match="no nodes and model"):
        match.contributions(cell, cut, "tt", 5.278e-7, tmp_path, run=FakeNgspice())


def test_every_term_zero_fails(cell, tmp_path):
    with pytest.raises(kit.KitError, match="every term is zero"):
        _run(cell, tmp_path)


# ---- sort, RSS, comparison -----------------------------------------------------------------------------

def _t(dev, term, role="pair", param="delvto"):
    return {"device": dev, "param": param, "role": role, "term_rel": term}


def test_the_sort_holds_unequal_shares_in_both_orders():
    items = [_t("a", 0.01), _t("b", -0.03), _t("c", 0.02)]
    x, rx = match.shares(items)
    y, ry = match.shares(items[::-1])
    assert [i["device"] for i in x] == ["b", "c", "a"] == [i["device"] for i in y]
    assert rx == ry == pytest.approx(math.sqrt(14) * 0.01)
    g1 = match.groups([_t("a", 0.01, "pair"), _t("b", 0.03, "load"), _t("c", 0.02, "degen")])
    g2 = match.groups([_t("c", 0.02, "degen"), _t("b", 0.03, "load"), _t("a", 0.01, "pair")])
    assert [g["group"] for g in g1] == ["load", "degen", "pair"] == [g["group"] for g in g2]


def test_rss_of_known_terms():
    """Terms 3 % and 4 % (hand figure): RSS 5 %, shares 36 % and 64 %; a group of two 1 % terms: 1.414 %."""
    out, rss = match.shares([_t("a", 0.03), _t("b", -0.04)])
    assert rss == pytest.approx(0.05)
    assert [i["share"] for i in out] == pytest.approx([0.64, 0.36])
    g = match.groups([_t("a", 0.01, "sink"), _t("b", -0.01, "sink"), _t("c", 0.01, "feed")])
    assert g[0]["group"] == "sink" and g[0]["sigma_rel"] == pytest.approx(math.sqrt(2) * 0.01)
    assert g[0]["share"] == pytest.approx(2 / 3)


@pytest.mark.parametrize("x, inside", [(0.0199, False), (0.0201, True), (0.0299, True), (0.0301, False)])
def test_against_the_seeds_interval_just_inside_and_past(x, inside):
    seeds = {"sigma_over_mean": 0.025, "ci95": (0.02, 0.03)}
    r = match.against_seeds(x, seeds)
    assert r["inside"] is inside and r["ratio"] == pytest.approx(x / 0.025)


@pytest.mark.parametrize("bad", [0.0, -0.01, math.nan, math.inf])
def test_against_the_seeds_a_bad_figure_fails(bad):
    with pytest.raises(ValueError):
        match.against_seeds(bad, {"sigma_over_mean": 0.025, "ci95": (0.02, 0.03)})


# ---- the command ---------------------------------------------------------------------------------------

def test_the_command_prints_named_figures_and_a_chart(cell, tmp_path, monkeypatch, capsys):
    slope = {("xm3_1", "delvto"): (-0.03 / SIG_VT_M3, 0.0), ("xml3", "delvto"): (0.04 / SIG_VT_ML3, 0.0)}
    canned, _ = _run(cell, tmp_path / "fake", slope=slope)
    monkeypatch.setattr(match, "contributions", lambda *a, **k: dict(canned, outputs=k["outputs"]))
    png = tmp_path / "c.png"
    assert cli.main(["match", str(CELL), str(NET), "--code", "17", "--outputs", "shorted", "--workdir",
                     str(tmp_path), "--chart", str(png), "--json", str(tmp_path / "r.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "outputs = shorted"
    assert all(re.match(r"^shorted_\w+ = \S+$", l) for l in lines[1:]), lines
    figs = dict(l.split(" = ") for l in lines)
    assert float(figs["shorted_sigma_over_mean_pct"]) == pytest.approx(5.0, rel=1e-4)
    assert figs["shorted_largest"] == "xml3_delvto" and figs["shorted_code"] == "17"
    assert png.stat().st_size > 10_000 and png.read_bytes()[:4] == b"\x89PNG"
    assert json.loads((tmp_path / "r.json").read_text())["outputs"] == "shorted"


def test_the_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def broken(*a, **k):
        raise kit.KitError("ngspice failed in x (exit 1); see ngspice.out")
    monkeypatch.setattr(match, "contributions", broken)
    assert cli.main(["match", str(CELL), str(NET), "--code", "17", "--workdir", str(tmp_path)]) == 1
    assert "jelly-gm match: ngspice failed" in capsys.readouterr().err
    assert cli.main(["match", str(CELL), str(tmp_path / "none.spice"), "--code", "40", "--workdir",
                     str(tmp_path)]) == 1


# ---- ngspice on J3's candidate ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def real_held(cell, tmp_path_factory):
    """ngspice runs: 2 (230 AC analyses): J3's candidate at tt, code 17, b = 1.0, outputs held."""
    d = tmp_path_factory.mktemp("match_real")
    return match.contributions(cell, NET, "tt", otasim.i_ref_a(cell, CODE, 1.0), d)


def test_contributions_on_j3(real_held):
    r = real_held
    print("\n".join(match.figure_lines(r)[-12:]))
    assert len(r["terms"]) == 28 * 4
    assert 0.005 < r["sigma_over_mean"] < 0.1
    assert math.sqrt(sum(g["sigma_rel"] ** 2 for g in r["groups"])) == pytest.approx(r["sigma_over_mean"])
    assert r["sets"]["all"] == pytest.approx(r["sigma_over_mean"])
    zero = {t["device"]: abs(t["term_rel"]) for t in r["terms"] if t["device"] in ("xml1", "xml2")}
    assert max(zero.values()) < 1e-6          # held outputs: the output loads move no Gm
    big = r["largest"]
    assert big["plus3_rel"] * big["plus1_rel"] > 0 and big["minus3_rel"] * big["minus1_rel"] > 0


@pytest.mark.parametrize("param", ["w", "l"])
def test_alter_of_w_and_l_equals_the_netlist_edited(cell, real_held, tmp_path, param):
    """ngspice runs: 1 each. XM3_1's W (L) written +1 sigma (3 nm) into the netlist moves Gm (otasim.gm, a
    fresh run) as the alter did, within 2 % of the move (the op's history noise is 3e-8 of Gm)."""
    t = next(x for x in real_held["terms"] if (x["device"], x["param"]) == ("xm3_1", param))
    old = {"w": "w=67.1039u", "l": "l=0.7886u"}[param]
    new_value = match.spice_number(old.split("=")[1]) + 3e-9
    line = next(l for l in NET.read_text().splitlines() if l.startswith("XM3_1 "))
    net = _net_copy(tmp_path, line, line.replace(old, f"{param}={new_value:.12g}"))
    g = otasim.gm(cell, net, "tt", otasim.i_ref_a(cell, CODE, 1.0), tmp_path / "edit")["gm_s"]
    moved = g / real_held["gm_s"] - 1
    print(f"xm3_1_{param}_alter_rel = {t['plus1_rel']:.6e}\nxm3_1_{param}_edit_rel = {moved:.6e}")
    assert moved == pytest.approx(t["plus1_rel"], rel=0.02, abs=1e-7)
    assert abs(moved) > 1e-5


SUBPROCESS = """
import json
from jelly_gm import match, otasim
cell = otasim.load_cell({cell!r})
r = match.contributions(cell, {net!r}, "tt", otasim.i_ref_a(cell, {code}, 1.0), {workdir!r})
print(json.dumps({{"sigma_over_mean": r["sigma_over_mean"]}}))
"""


def test_the_deliberate_bug_falls_outside_the_seeds_interval(cell, real_held, tmp_path):
    """ngspice runs: 12 seeds (held, jobs 2) and 2 in a copy of jelly_gm/ with
    tests/faults/match_drops_length_term.patch applied (sigma_VT doubled). The product's RSS lies inside
    the 12 seeds' 95 % interval; the bug's lies outside it."""
    seeds = mcspread.sigma_over_mean(mcspread.gm_samples(cell, NET, "tt", 1.0, CODE, mcspread.seeds_of(FAULT_SEEDS),
                                                         tmp_path / "seeds", jobs=2))
    plain = match.against_seeds(real_held["sigma_over_mean"], seeds)
    copy = tmp_path / "copy"
    for part in ("jelly_gm", "signoff", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    code = SUBPROCESS.format(cell=str(CELL), net=str(NET), code=CODE, workdir=str(tmp_path / "bug"))
    out = subprocess.run([sys.executable, "-c", code], cwd=copy, check=True, capture_output=True, text=True,
                         env={**__import__("os").environ, "PYTHONPATH": str(copy)})
    bug_rss = json.loads(out.stdout.strip().splitlines()[-1])["sigma_over_mean"]
    bug = match.against_seeds(bug_rss, seeds)
    print(f"seeds_{FAULT_SEEDS}_ci95 = {seeds['ci95'][0]:.5f} {seeds['ci95'][1]:.5f}")
    print(f"plain_rss = {real_held['sigma_over_mean']:.5f}\nbug_rss = {bug_rss:.5f}")
    assert plain["inside"]
    assert not bug["inside"] and bug_rss > seeds["ci95"][1]
