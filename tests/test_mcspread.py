"""Tests of sigma/mean of Gm by ngspice over fixed seeds (jelly_gm/mcspread.py; design review DR-24, DR-34):
the statistic on made-up arrays (a known figure, unequal values in both orders, just past its limits: one
sample, a NaN, a mean not above zero), the deck's text (the mismatch section swapped in, the reference out
of the draw, the seed, the outputs held or shorted; an unknown condition fails), failed and garbled runs
through stand-in runners (they must raise), then 24 ngspice runs on run S1's cell at tt: seeds 1...8 twice
(identical Gm) and seeds 9...16 (other Gm), jobs 2; 8 runs, seeds 1...4 with the outputs held and shorted;
and the listed miss: the model against 160 seeds (160 runs, a strict xfail)."""
import math
import os
from pathlib import Path

import numpy as np
import pytest

from jelly_gm import cell, kit, mcspread, netlist, otasim

ROOT = Path(__file__).resolve().parent.parent
S1 = ROOT / "docs" / "sizing_S1.json"
GOOD = "gm_re_s = 6.0e-06\ngm_im_s = -1.0e-10\n"


@pytest.fixture(scope="module")
def s1():
    return cell.from_record(S1)


@pytest.fixture(scope="module")
def s1_net(s1, tmp_path_factory):
    d = tmp_path_factory.mktemp("s1mc")
    net = d / "ota.spice"
    net.write_text(netlist.ota_subckt(s1))
    return d, net


# ---- the statistic -----------------------------------------------------------------------------------

def test_known_sigma_over_mean():
    st = mcspread.sigma_over_mean([1e-6, 2e-6, 3e-6])     # mean 2 uS, sample sigma 1 uS
    assert st["n"] == 3
    assert st["mean_s"] == pytest.approx(2e-6)
    assert st["sigma_s"] == pytest.approx(1e-6)
    assert st["sigma_over_mean"] == pytest.approx(0.5)
    assert st["uncertainty_rel"] == pytest.approx(0.5)     # 1/sqrt(2 x 2)
    lo, hi = st["ci95"]
    assert lo == pytest.approx(0.5 * (1 - 1.959964 * 0.5), rel=1e-6)
    assert hi == pytest.approx(0.5 * (1 + 1.959964 * 0.5), rel=1e-6)


def test_unequal_values_in_both_orders():
    a = [6.1e-6, 5.7e-6, 6.4e-6, 5.9e-6]
    x, y = mcspread.sigma_over_mean(a), mcspread.sigma_over_mean(a[::-1])
    assert x["sigma_over_mean"] == pytest.approx(y["sigma_over_mean"], rel=1e-12)
    assert x["sigma_over_mean"] == pytest.approx(np.std(a, ddof=1) / np.mean(a), rel=1e-12)


def test_two_samples_pass_one_fails():
    assert mcspread.sigma_over_mean([5e-6, 6e-6])["n"] == 2
    with pytest.raises(ValueError, match="at least 2"):
        mcspread.sigma_over_mean([6e-6])
    with pytest.raises(ValueError):
        mcspread.sigma_over_mean([])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_fails(bad):
    with pytest.raises(ValueError, match="not finite"):
        mcspread.sigma_over_mean([6e-6, bad, 5.9e-6])


def test_mean_not_above_zero_fails():
    with pytest.raises(ValueError, match="not positive"):
        mcspread.sigma_over_mean([1e-6, -1e-6])


def test_seeds():
    assert mcspread.SEEDS == tuple(range(1, 161))
    assert mcspread.seeds_of(2) == (1, 2)
    with pytest.raises(ValueError):
        mcspread.seeds_of(1)


# ---- the deck ----------------------------------------------------------------------------------------

def test_deck_swaps_the_section_and_takes_the_reference_out(s1, s1_net):
    _, net = s1_net
    text = mcspread.deck_mc(s1, net, "tt", 1.8e-7, 7)
    lines = text.splitlines()
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib cornerMOShv.lib mos_tt" not in lines
    assert ".options seed=7" in lines
    xr = [l for l in lines if l.startswith("XR ")]
    assert len(xr) == 1 and xr[0].split()[-1] == "mm_ok=0"
    assert "ac lin 1 1000 1000" in lines
    assert "print gm_re_s gm_im_s" in lines
    ss = mcspread.deck_mc(s1, net, "ss_hot", 1.8e-7, 7)
    proc = kit.corner("ss_hot")["process"]
    assert f".lib cornerMOShv.lib mos_{proc}_mismatch" in ss.splitlines()


def test_outputs_held_by_default_or_shorted(s1, s1_net):
    """held (the default): VOP, VON from the outputs to VCM, Gm = i(vop) - i(von); shorted: one VSH between
    the outputs, no source to VCM on them, Gm = 2 i(vsh). Each deck names its condition."""
    _, net = s1_net
    held = mcspread.deck_mc(s1, net, "tt", 1.8e-7, 7).splitlines()
    assert mcspread.deck_mc(s1, net, "tt", 1.8e-7, 7, outputs="held").splitlines() == held
    assert {"VOP OUTP VCM 0", "VON OUTN VCM 0", "let g = i(vop)-i(von)"} <= set(held)
    assert not any(l.startswith("VSH ") for l in held)
    assert any("Outputs held" in l for l in held)
    sh = mcspread.deck_mc(s1, net, "tt", 1.8e-7, 7, outputs="shorted").splitlines()
    assert {"VSH OUTP OUTN 0", "let g = 2*i(vsh)"} <= set(sh)
    assert not any(l.startswith(("VOP ", "VON ")) for l in sh)
    assert any("Outputs shorted" in l for l in sh)


@pytest.mark.parametrize("bad", ["open", "HELD", "", None])
def test_an_unknown_output_condition_fails(s1, s1_net, bad):
    with pytest.raises(ValueError, match="outputs"):
        mcspread.deck_mc(s1, s1_net[1], "tt", 1.8e-7, 7, outputs=bad)


def test_swap_without_or_with_two_mos_lines_fails():
    with pytest.raises(kit.KitError, match="0 lines"):
        mcspread.swap_to_mismatch("* t\n.lib cornerRES.lib res_typ\n", "tt")
    with pytest.raises(kit.KitError, match="2 lines"):
        mcspread.swap_to_mismatch("* t\n.lib cornerMOShv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n", "tt")


def test_a_process_without_a_mismatch_section_fails():
    with pytest.raises(kit.KitError, match="mos_nokit_mismatch"):
        mcspread.swap_to_mismatch("* t\n.lib cornerMOShv.lib mos_nokit\n", "nokit")


@pytest.mark.parametrize("seed", [0, -3, 1.5, True])
def test_a_bad_seed_fails(s1, s1_net, seed):
    with pytest.raises(ValueError):
        mcspread.deck_mc(s1, s1_net[1], "tt", 1.8e-7, seed)


# ---- failed, garbled and untrusted runs through stand-in runners ---------------------------------------

def _runner(text_of_seed):
    """A stand-in for kit.run_deck: answers each deck by its seed with text_of_seed(seed), read by
    otasim.figures_of_text (run_deck's parse and check); a seed whose text is None fails its run."""
    def run(deck_text, workdir, names):
        seed = int(next(l for l in deck_text.splitlines() if l.startswith(".options seed=")).split("=")[1])
        text = text_of_seed(seed)
        if text is None:
            raise kit.KitError(f"ngspice failed in {workdir}")
        return otasim.figures_of_text(text, names)
    return run


def test_fake_runs_in_seed_order(s1, s1_net, tmp_path):
    run = _runner(lambda s: f"gm_re_s = {6e-6 + s * 1e-8:.6e}\ngm_im_s = 0\n")
    g = mcspread.gm_samples(s1, s1_net[1], "tt", 1.0, 16, [3, 1, 2], tmp_path, run=run)
    assert g == pytest.approx([6.03e-6, 6.01e-6, 6.02e-6])


def test_one_failed_seed_fails_the_set(s1, s1_net, tmp_path):
    run = _runner(lambda s: None if s == 3 else GOOD)
    with pytest.raises(kit.KitError, match="seed 3"):
        mcspread.gm_samples(s1, s1_net[1], "tt", 1.0, 16, [1, 2, 3, 4], tmp_path, run=run)


@pytest.mark.parametrize("bad", ["gm_re_s = 6.0e-06 S\ngm_im_s = 0\n", "gm_re_s = 6.0.1e-06\ngm_im_s = 0\n",
                                 "gm_re_s = nan\ngm_im_s = 0\n", "gm_im_s = 0\n", ""])
def test_garbled_or_missing_gm_fails(s1, s1_net, tmp_path, bad):
    run = _runner(lambda s: bad if s == 2 else GOOD)
    with pytest.raises(kit.KitError, match="seed 2"):
        mcspread.gm_samples(s1, s1_net[1], "tt", 1.0, 16, [1, 2, 3], tmp_path, run=run)


def test_repeated_seed_or_no_seed_fails(s1, s1_net, tmp_path):
    run = _runner(lambda s: GOOD)
    with pytest.raises(ValueError, match="repeated"):
        mcspread.gm_samples(s1, s1_net[1], "tt", 1.0, 16, [1, 2, 1], tmp_path, run=run)
    with pytest.raises(ValueError, match="no seeds"):
        mcspread.gm_samples(s1, s1_net[1], "tt", 1.0, 16, [], tmp_path, run=run)


LOG_OK = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ngm_re_s = 6e-06\n"
LOG_TRAN_OP = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
               "Note: Starting source stepping\nWarning: source stepping failed\n"
               "Note: Transient op started\nNote: Transient op finished successfully\ngm_re_s = 1.7e-09\n")


def test_op_found_only_by_the_transient_op_is_untrusted(monkeypatch, tmp_path):
    assert mcspread.op_trusted(LOG_OK)
    assert not mcspread.op_trusted(LOG_TRAN_OP)

    def fake_run_deck(deck_text, workdir, names):
        Path(workdir).mkdir(parents=True, exist_ok=True)
        (Path(workdir) / "ngspice.out").write_text(log)
        return {"gm_re_s": 6e-6, "gm_im_s": 0.0}
    monkeypatch.setattr(kit, "run_deck", fake_run_deck)
    log = LOG_OK
    assert mcspread.run_deck_checked("* d\n", tmp_path / "a", otasim.GM_NAMES)["gm_re_s"] == 6e-6
    log = LOG_TRAN_OP
    with pytest.raises(kit.KitError, match="not trusted"):
        mcspread.run_deck_checked("* d\n", tmp_path / "b", otasim.GM_NAMES)


# ---- ngspice: 24 runs on run S1's cell at tt, code 16, jobs 2 ------------------------------------------------

def test_seeds_fix_the_draw(s1, s1_net):
    """ngspice runs: 24 (seeds 1...8 twice, 9...16 once). The same seeds give the same Gm to the printed
    digit; other seeds give other Gm; each set has eight different values about the nominal 6 uS."""
    d, net = s1_net
    a = mcspread.gm_samples(s1, net, "tt", 1.0, 16, range(1, 9), d / "a", jobs=2)
    b = mcspread.gm_samples(s1, net, "tt", 1.0, 16, range(1, 9), d / "b", jobs=2)
    c = mcspread.gm_samples(s1, net, "tt", 1.0, 16, range(9, 17), d / "c", jobs=2)
    print("gm_seeds_1_8_s = " + " ".join(f"{x:.6e}" for x in a))
    print("gm_seeds_9_16_s = " + " ".join(f"{x:.6e}" for x in c))
    assert a == b
    assert len(set(a)) == 8 and len(set(c)) == 8
    assert not set(a) & set(c)
    st = mcspread.sigma_over_mean(a + c)
    print(f"sigma_over_mean_16 = {st['sigma_over_mean']:.4f}")
    assert 0.0 < st["sigma_over_mean"] < 0.2


def test_shorted_outputs_run_and_read_another_gm(s1, s1_net):
    """ngspice runs: 8 (seeds 1...4 held and shorted, jobs 2). Each seed's Gm is positive on both benches,
    and no seed reads the same Gm on both (the output conditions differ)."""
    d, net = s1_net
    held = mcspread.gm_samples(s1, net, "tt", 1.0, 16, range(1, 5), d / "oh", jobs=2)
    sh = mcspread.gm_samples(s1, net, "tt", 1.0, 16, range(1, 5), d / "os", jobs=2, outputs="shorted")
    print("gm_held_seeds_1_4_s = " + " ".join(f"{x:.6e}" for x in held))
    print("gm_shorted_seeds_1_4_s = " + " ".join(f"{x:.6e}" for x in sh))
    assert min(held) > 0 and min(sh) > 0
    assert all(a != b for a, b in zip(held, sh))


@pytest.mark.xfail(strict=True, reason="listed miss (docs/models.md section 11.2): the tables' model (1.84 %) lies "
                   "below ngspice's 160 seeds (2.73 %, 95 % 2.43...3.03 %) on run S1's written cell at tt: it "
                   "leaves out the CMFB, load and sense terms the sense's sink brings in")
def test_the_model_within_160_seeds_interval(s1, s1_net):
    """ngspice runs: 160 (seeds 1...160, tt, code 16, b = 1.0, jobs up to 4). The model's sigma/mean
    (ota.gm_spread, shared reference) must lie inside the 95 % interval of the 160 seeds."""
    d, net = s1_net
    jobs = max(1, min(4, os.cpu_count() or 1))
    st = mcspread.sigma_over_mean(mcspread.gm_samples(s1, net, "tt", 1.0, 16, mcspread.SEEDS, d / "s160",
                                                      jobs=jobs))
    model = mcspread.model_spread(s1, "tt", 16)["total"]
    print(f"sigma_over_mean_160 = {st['sigma_over_mean']:.5f} ci95 = {st['ci95'][0]:.5f} {st['ci95'][1]:.5f}")
    print(f"model_sigma_over_mean = {model:.5f}")
    assert st["ci95"][0] <= model <= st["ci95"][1]
