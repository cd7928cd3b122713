"""The timing of run V1 (docs/sizing.md section 6): a benchmark, not a test.

    cd TREE && python3 PATH/TO/speed_timing.py

Runs in the source tree of the current folder (so that the same script times another checkout,
e.g. c096c03 in a second work tree): optimize.full_figures of run S1's design
(docs/sizing_S1.json) in this fresh process, split into the sizing at tt, each corner and tt's
spread (marks where full_figures asks kit.corner for a corner and where it calls ota.gm_spread),
then the reduced model about it (optimize.Anchor) at 200 designs within +-5 % of each variable's
range (seed 1): three passes of reduced_figures with constraints, one without. Prints wall times.
"""
import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from jelly_gm import kit, optimize, ota  # noqa: E402  (the tree of the current folder)


def main():
    d = json.load(open("docs/sizing_S1.json"))
    v, k, fc = d["design"]["variables"], d["design"]["k"], d["cutoff"]["fc_hz"]
    spec = optimize.read_spec()
    base = json.loads(optimize.BASE_CELL.read_text())
    marks = []
    orig_corner, orig_spread = kit.corner, ota.gm_spread

    def corner(name, *a, **kw):
        if sys._getframe(1).f_code.co_name == "full_figures":
            marks.append((name, time.perf_counter()))
        return orig_corner(name, *a, **kw)

    def spread(*a, **kw):
        marks.append(("end", time.perf_counter()))
        return orig_spread(*a, **kw)
    optimize.kit.corner, optimize.ota.gm_spread = corner, spread
    t0 = time.perf_counter()
    full = optimize.full_figures(v, k, fc, spec, base)
    t1 = time.perf_counter()
    optimize.kit.corner, optimize.ota.gm_spread = orig_corner, orig_spread
    parts = [("sizing at tt", marks[0][1] - t0)] + \
        [(marks[i][0], marks[i + 1][1] - marks[i][1]) for i in range(len(marks) - 1)] + [("tt spread", t1 - marks[-1][1])]
    print(f"full_figures {t1 - t0:.2f} s: " + ", ".join(f"{n} {s:.2f} s" for n, s in parts))
    anchor = optimize.Anchor(v, k, fc, full, spec)
    x0 = optimize.to_vector(v)
    b = np.array(optimize.bounds())
    rng = np.random.default_rng(1)
    xs = [np.clip(x0 + rng.uniform(-0.05, 0.05, len(x0)) * (b[:, 1] - b[:, 0]), b[:, 0], b[:, 1]) for _ in range(200)]
    res = []
    for _ in range(3):
        t0 = time.perf_counter()
        for x in xs:
            optimize.constraints(optimize.reduced_figures(x, k, anchor), spec)
        res.append((time.perf_counter() - t0) / len(xs) * 1e3)
    t0 = time.perf_counter()
    for x in xs:
        optimize.reduced_figures(x, k, anchor)
    alone = (time.perf_counter() - t0) / len(xs) * 1e3
    print("reduced_figures with constraints: " + ", ".join(f"{r:.2f}" for r in res) + f" ms; alone {alone:.2f} ms")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
