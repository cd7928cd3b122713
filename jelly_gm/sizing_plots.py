"""The two trade-off plots of docs/sizing.md §5 (jelly-gm: architecture, §2.6 and §7; design review DR-18,
DR-22): the least supply current against the replica's copies k, and against the sigma/mean of one OTA's
Gm allowed.

Both come from the reduced model of jelly_gm/optimize.py about one anchor each, searched inside
optimize.trust_box(v, 0.4) about it, the anchor being the
variables a `jelly-gm size` record holds (its design or closest candidate) evaluated by the full model
at that k: for each k, the least worst-corner current meeting every row but cutoff_error_mismatch and
the cutoff_error_mismatch that design gives; for each sigma/mean s at the record's k, the least current
with cutoff_error_mismatch replaced by sigma/mean <= s. Reduced-model figures, not re-checked by the
full model; the plot titles say so. Writes two PNG files and prints a Markdown table of the points.

    python3 -m jelly_gm.sizing_plots build/design.json docs/
"""
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jelly_gm import filters, lookup, optimize  # noqa: E402

SIGMAS = (0.004, 0.007, 0.010, 0.015, 0.020)
BOX = 0.4           # the search box about the anchor, optimize.trust_box's widest (x2.5 in log10)
KS = (1, 2, 3, 4)
NO_ROW = 1e9


def _candidate(rec):
    part = rec.get("design") or rec.get("closest_candidate")
    if part is None:
        raise optimize.OptimiseError("the record holds neither a design nor a closest candidate")
    return part["variables"], part["k"]


def _anchor(v, k, rate):
    spec = optimize.read_spec()
    base = json.loads(optimize.BASE_CELL.read_text())
    fc = filters.cutoff(rate).fc_hz
    full = optimize.full_figures(v, k, fc, spec, base)
    return optimize.Anchor(v, k, fc, full, spec), spec


def _least_without_row(args):
    """(k, least current in A or None, its mismatch figure %, binding) with the mismatch row left out."""
    v, k, rate = args
    anchor, spec = _anchor(v, k, rate)
    s = json.loads(json.dumps(spec))
    s["rows"]["cutoff_error_mismatch"] = {"min": -NO_ROW, "max": NO_ROW}
    x, f = optimize.search_reduced(anchor, k, s, optimize.new_counter(), box=optimize.trust_box(v, BOX))
    if f is None:
        return k, None, None, "model failed"
    cons = optimize.constraints(f, s)
    b = optimize.binding(cons)
    return k, (optimize.worst_corner_current(f)[1] if b[3] <= 0 else None), f["mismatch"]["pct"], b[0]


def _least_at_sigma(args):
    v, k, rate, sigma = args
    anchor, spec = _anchor(v, k, rate)
    got = optimize.sweep_sigma(anchor, k, spec, [sigma], optimize.new_counter(), box=optimize.trust_box(v, BOX))
    i, b = got[sigma]
    return sigma, i, b


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jelly_gm.sizing_plots DESIGN_JSON OUT_DIR", file=sys.stderr)
        return 1
    rec = json.loads(Path(argv[0]).read_text())
    out = Path(argv[1])
    v, k = _candidate(rec)
    rate = rec["rate_bps"]
    with ProcessPoolExecutor(max_workers=3) as pool:
        by_k = list(pool.map(_least_without_row, [(v, kk, rate) for kk in KS]))
        by_s = list(pool.map(_least_at_sigma, [(v, k, rate, s) for s in SIGMAS]))
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ks = [r[0] for r in by_k if r[1] is not None]
    ax.plot(ks, [1e6 * r[1] for r in by_k if r[1] is not None], "o-", label="least I_DD (worst corner)")
    ax.set_xlabel("replica copies k")
    ax.set_ylabel("µA")
    ax2 = ax.twinx()
    ax2.plot([r[0] for r in by_k if r[2] is not None], [r[2] for r in by_k if r[2] is not None], "s--", color="C1",
             label="cutoff_error_mismatch of that design")
    ax2.set_ylabel("%")
    ax.set_title(f"{rate:g} b/s, every row but cutoff_error_mismatch (reduced model)", fontsize=8)
    fig.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out / "sizing_current_vs_k.png", dpi=110)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    pts = [(100 * s, 1e6 * i) for s, i, _ in by_s if i is not None]
    if pts:
        ax.plot(*zip(*pts), "o-")
    ax.set_xlabel("σ/mean of one OTA's Gm allowed, %")
    ax.set_ylabel("least I_DD (worst corner), µA")
    ax.set_title(f"{rate:g} b/s, k = {k}, cutoff_error_mismatch replaced by σ/mean (reduced model)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "sizing_current_vs_sigma.png", dpi=110)
    print("| k | least I_DD, µA | cutoff_error_mismatch of that design, % | binding |")
    print("|---|---|---|---|")
    for kk, i, m, b in by_k:
        print(f"| {kk} | {'none' if i is None else f'{1e6 * i:.2f}'} | {'—' if m is None else f'{m:.2f}'} | {b} |")
    print()
    print(f"| σ/mean allowed (k = {k}) | least I_DD, µA | binding |")
    print("|---|---|---|")
    for s, i, b in by_s:
        print(f"| {100 * s:.1f} % | {'none' if i is None else f'{1e6 * i:.2f}'} | {b} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
