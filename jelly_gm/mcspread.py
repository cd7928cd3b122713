"""sigma/mean of one written OTA's Gm under the kit's mismatch, by ngspice over fixed seeds (design review
DR-24, DR-34; docs/models.md, "sigma/mean of Gm by 160 seeds on the written cell").

What it measures: Gm = real(i_outp - i_outn) at 1 kHz for +-0.5 V ac inputs (as otasim.gm) of a schema-2
cell (jelly_gm/cell.py) on its schematic netlist (jelly_gm/netlist.py), one AC run a seed, on the bench
benches/schematic/ota_mc.sp. The corner's MOS model section cornerMOShv.lib mos_<process> is swapped for
mos_<process>_mismatch, whose model subcircuits draw each instance's threshold, mobility, W and L by
agauss; `.options seed=N` fixes the draw of a run. The bench's PBIAS reference diode XR carries mm_ok=0 and
is out of the draw: in the block one reference serves every OTA, so it is no part of one OTA's spread
(DR-24). The final design's figure is checked with at least 160 seeds (DR-34): SEEDS = 1...160.

Two output conditions (OUTPUTS; design review DR-35, DR-36): `held`, the project's bench, both outputs held
at VCM by 0 V sources so that the CMFB loop is open, Gm = real(i(vop) - i(von)); `shorted`, the outputs
shorted together by one 0 V source VSH and their common mode left to the CMFB, Gm = real(2 i(vsh)) (the
OTA's output current through the short is half the differential one). held is the default.

The statistic (sigma_over_mean): over n samples, mean and sample standard deviation (ddof 1) of Gm;
sigma/mean; its relative uncertainty 1/sqrt(2 (n - 1)) (a normal sample's sigma), and a 95 % interval
sigma/mean x (1 -+ 1.96 x that). Fewer than two samples, a non-finite one or a mean not above zero fail.

A run that fails, or prints no (or a garbled) gm_re_s or gm_im_s, raises kit.KitError naming its seed:
no seed is skipped. So does a run whose operating point ngspice found only by its transient op after
gmin and source stepping failed (op_trusted): in a scratch run with only the loads in the draw one seed
of 160 landed that way, with Gm 1.7 nS against the others' 5.8...6.3 uS.
"""
import argparse
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from jelly_gm import kit, otasim

TEMPLATE = "ota_mc.sp"
F_GM_HZ = otasim.F_GM_HZ        # 1 kHz, as otasim.gm
SEEDS = tuple(range(1, 161))    # DR-34: the final design's check with >= 160 seeds
Z95 = 1.959963984540054         # two-sided 95 % point of the normal distribution
OUTPUTS = {"held": {"output_sources": "VOP OUTP VCM 0\nVON OUTN VCM 0", "gm_expr": "i(vop)-i(von)"},
           "shorted": {"output_sources": "VSH OUTP OUTN 0", "gm_expr": "2*i(vsh)"}}


def output_values(outputs):
    """The template fields of an output condition (OUTPUTS): output_sources, gm_expr, outputs_name; a name
    that is none of held, shorted fails."""
    if outputs not in OUTPUTS:
        raise ValueError(f"outputs {outputs!r} is none of {', '.join(OUTPUTS)}")
    return dict(OUTPUTS[outputs], outputs_name=outputs)


def seeds_of(n):
    """The first n seeds: 1...n."""
    if int(n) != n or n < 2:
        raise ValueError(f"{n!r} seeds: at least 2 are needed for a sigma")
    return tuple(range(1, int(n) + 1))


def mismatch_section(process):
    """The kit's MOS mismatch section of a process, `mos_<process>_mismatch`; fails where cornerMOShv.lib
    has no such section."""
    lib = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    name = f"mos_{process}_mismatch"
    if not re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$", lib.read_text(), re.I | re.M):
        raise kit.KitError(f"{lib} has no section {name}")
    return name


def swap_to_mismatch(text, process):
    """The deck with its one line `.lib cornerMOShv.lib mos_<process>` swapped for the _mismatch section;
    none or more than one such line fails."""
    line = f".lib cornerMOShv.lib mos_{process}"
    lines = text.split("\n")
    hits = [i for i, l in enumerate(lines) if l.strip() == line]
    if len(hits) != 1:
        raise kit.KitError(f"the deck has {len(hits)} lines '{line}', not one: no mismatch swap")
    lines[hits[0]] = f".lib cornerMOShv.lib {mismatch_section(process)}"
    return "\n".join(lines)


def op_trusted(log):
    """False where ngspice's log shows the operating point found only after gmin and source stepping
    failed (the transient op's landing, which may be another state of the cell)."""
    return re.search(r"source stepping failed", log, re.I) is None


def run_deck_checked(deck_text, workdir, names):
    """kit.run_deck, then the run's log (workdir/ngspice.out) read by op_trusted: an untrusted operating
    point raises kit.KitError."""
    figs = kit.run_deck(deck_text, workdir, names)
    log = (Path(workdir) / "ngspice.out").read_text()
    if not op_trusted(log):
        raise kit.KitError(f"the operating point in {workdir} was found only by the transient op after gmin and "
                           "source stepping failed: not trusted")
    return figs


def _check_seed(seed):
    if isinstance(seed, bool) or int(seed) != seed or seed < 1:
        raise ValueError(f"seed {seed!r} is not a positive integer")
    return int(seed)


def deck_mc(cell, netlist_path, corner_name, iref_a, seed, f_hz=F_GM_HZ, outputs="held"):
    """The text of one mismatch run: benches/schematic/ota_mc.sp at the corner with its MOS section's
    _mismatch one, the reference diode out of the draw, the seed fixed, the outputs held or shorted."""
    cell = otasim.load_cell(cell)
    c = kit.corner(corner_name)
    values = dict(otasim.bench_values(cell, iref_a), f_hz=f"{f_hz:.6g}", seed=_check_seed(seed),
                  **output_values(outputs))
    return swap_to_mismatch(otasim.deck(TEMPLATE, cell, netlist_path, c, values), c["process"])


def _one(run, text, workdir, seed):
    """Gm of one seed's run (kit.KitError naming the seed on any failure)."""
    try:
        return otasim.gm_derive(run(text, Path(workdir), otasim.GM_NAMES))["gm_s"]
    except kit.KitError as err:
        raise kit.KitError(f"seed {seed}: {err}") from err


def gm_samples(cell, netlist_path, corner_name, bias_factor, code, seeds, workdir, jobs=1, run=run_deck_checked,
               outputs="held"):
    """Gm in S of each seed (in seed order): one run a seed in workdir/seed_NNNN, I_ref of the code at the
    bias factor (otasim.i_ref_a), the outputs held or shorted (OUTPUTS); with jobs > 1 a pool of that many
    processes, each run one ngspice thread (kit.run_env). run is kit.run_deck's signature (run_deck_checked
    by default; a pool needs it picklable, a module-level function). Any failed run raises; a repeated seed
    fails."""
    cell = otasim.load_cell(cell)
    seeds = [_check_seed(s) for s in seeds]
    if not seeds:
        raise ValueError("no seeds")
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed is repeated: its sample would count twice")
    if int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs = {jobs!r} is not a positive integer")
    iref = otasim.i_ref_a(cell, code, bias_factor)
    w = Path(workdir)
    tasks = [(deck_mc(cell, netlist_path, corner_name, iref, s, outputs=outputs), w / f"seed_{s:04d}", s)
             for s in seeds]
    if jobs == 1:
        return [_one(run, t, d, s) for t, d, s in tasks]
    with ProcessPoolExecutor(max_workers=int(jobs)) as pool:
        futures = [pool.submit(_one, run, t, d, s) for t, d, s in tasks]
        return [f.result() for f in futures]


def sigma_over_mean(gm_s):
    """{n, mean_s, sigma_s (ddof 1), sigma_over_mean, uncertainty_rel = 1/sqrt(2 (n - 1)),
    ci95 = sigma/mean x (1 -+ 1.96 uncertainty_rel)} of the samples."""
    g = np.asarray(gm_s, dtype=float).ravel()
    if g.size < 2:
        raise ValueError(f"{g.size} sample(s): a sigma needs at least 2")
    if not np.all(np.isfinite(g)):
        raise ValueError("a sample is not finite")
    mean = float(np.mean(g))
    if not mean > 0:
        raise ValueError(f"mean Gm {mean!r} S is not positive")
    sigma = float(np.std(g, ddof=1))
    som = sigma / mean
    u = 1.0 / math.sqrt(2.0 * (g.size - 1))
    return {"n": int(g.size), "mean_s": mean, "sigma_s": sigma, "sigma_over_mean": som, "uncertainty_rel": u,
            "ci95": (som * (1.0 - Z95 * u), som * (1.0 + Z95 * u))}


def model_spread(cell, corner_name="tt", code=16):
    """The tables' model of the same figure (ota.gm_spread with the shared reference): its terms, 'total'."""
    from jelly_gm import ota
    return ota.gm_spread(otasim.load_cell(cell), corner_name, code, shared_reference=True)


def main(argv=None):
    """python3 -m jelly_gm.mcspread CELL.json NETLIST.spice --workdir D [--corner tt] [--code 16]
    [--bias-factor 1.0] [--seeds 160] [--jobs 8] [--outputs held|shorted] [--model]: sigma/mean of Gm over
    seeds 1...N on the bench with the outputs held (default) or shorted, printed as `name = value` (the first
    line names the outputs; with --model, the tables' model beside it)."""
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.mcspread")
    a.add_argument("cell")
    a.add_argument("netlist")
    a.add_argument("--corner", default="tt")
    a.add_argument("--code", type=int, default=16)
    a.add_argument("--bias-factor", dest="bias_factor", type=float, default=1.0)
    a.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1...N")
    a.add_argument("--jobs", type=int, default=1)
    a.add_argument("--workdir", required=True)
    a.add_argument("--outputs", choices=tuple(OUTPUTS), default="held",
                   help="outputs held at VCM (CMFB loop open; default) or shorted, their CM left to the CMFB")
    a.add_argument("--model", action="store_true", help="print the tables' model (ota.gm_spread) beside it")
    args = a.parse_args(argv)
    try:
        seeds = seeds_of(args.seeds)
        started = datetime.now(timezone.utc)
        t0 = time.monotonic()
        g = gm_samples(args.cell, args.netlist, args.corner, args.bias_factor, args.code, seeds, args.workdir,
                       jobs=args.jobs, outputs=args.outputs)
        wall_s = time.monotonic() - t0
        st = sigma_over_mean(g)
        model = model_spread(args.cell, args.corner, args.code) if args.model else None
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"mcspread: {err}", file=sys.stderr)
        return 1
    out = [("outputs", args.outputs), ("corner", args.corner), ("code", args.code), ("bias_factor", args.bias_factor),
           ("seeds", f"{seeds[0]}...{seeds[-1]}"), ("n", st["n"]), ("mean_s", f"{st['mean_s']:.6e}"),
           ("sigma_s", f"{st['sigma_s']:.6e}"), ("sigma_over_mean", f"{st['sigma_over_mean']:.6g}"),
           ("uncertainty_rel", f"{st['uncertainty_rel']:.6g}"), ("ci95_low", f"{st['ci95'][0]:.6g}"),
           ("ci95_high", f"{st['ci95'][1]:.6g}"), ("gm_min_s", f"{min(g):.6e}"), ("gm_max_s", f"{max(g):.6e}"),
           ("started_utc", started.strftime("%Y-%m-%d %H:%M:%S")), ("wall_s", f"{wall_s:.1f}"),
           ("jobs", args.jobs), ("wall_s_per_seed", f"{wall_s / len(seeds):.3f}")]
    if model is not None:
        out += [(f"model_{k}", f"{v:.6g}") for k, v in model.items()]
    for k, v in out:
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
