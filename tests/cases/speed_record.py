"""A small sizing record for tests/test_speed.py, in a process of its own (no cache shared between
the fast look-up and its reference).

    python3 tests/cases/speed_record.py fast|reference OUT.json

The design is the optimiser's second start (optimize.plan_start: the gate on the input CM sense,
M3 as 4 units in series, half-size DAC steps about mid-scale) at k = 1 and FC_HZ (run S1's
cutoff, docs/sizing.md). The record holds optimize.full_figures at all five corners (each
corner's code, current, THD, noise, offset, phase, headroom, spread and the mismatch row), its
constraints, binding row and status, and the reduced model (optimize.Anchor about it,
optimize.reduced_figures) at a design moved off it, with that design's constraints and binding
row. `reference` runs it with tests/cases/scipy_lookup.py installed: the look-up as it stood at
c096c03.
"""
import importlib.util
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FC_HZ = 988808.0            # run S1's cutoff at 1 Mb/s (docs/sizing.md section 4)
K = 1
STEP = {"c1_f": 0.04, "rho": -0.03, "w_pair_m": 0.05, "l_pair_m": -0.02, "l_tail_m": -0.05,
        "gm_id_tail_per_v": 0.4, "a_cmfb_m2": 0.1, "c_ac_f": -0.05, "c12_f": 5e-15}    # log10 or linear


def record(optimize):
    spec = optimize.read_spec()
    base = json.loads(optimize.BASE_CELL.read_text())
    v = optimize.plan_start(base, FC_HZ)
    full = optimize.full_figures(v, K, FC_HZ, spec, base)
    cons = optimize.constraints(full, spec)
    anchor = optimize.Anchor(v, K, FC_HZ, full, spec)
    x = optimize.to_vector(v)
    for i, (name, *_rest) in enumerate(optimize.VARIABLES):
        x[i] += STEP.get(name, 0.0)
    red = optimize.reduced_figures(x, K, anchor)
    red_cons = optimize.constraints(red, spec)

    def judged(figs, c):
        b = optimize.binding(c)
        worst = optimize.worst_corner_current(figs)
        return {"status": "feasible" if optimize.feasible(c) else "infeasible", "binding": b[0],
                "binding_g": b[3], "codes": {n: figs["corners"][n]["code"] for n in figs["corners"]},
                "current_corner": worst[0], "current_a": worst[1],
                "constraints": {k: list(val) for k, val in c.items()}}
    full = dict(full)
    full.pop("wall_s", None)
    return {"full": {**judged(full, cons), "figures": full},
            "reduced": {**judged(red, red_cons), "figures": red}}


def _plain(x):
    """JSON-able copy: dicts, lists, floats, ints, strings; numpy scalars and arrays unpacked."""
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if hasattr(x, "tolist"):
        return _plain(x.tolist())
    return x


def main(argv):
    mode, out = argv
    if mode not in ("fast", "reference"):
        raise SystemExit(f"mode is fast or reference, not {mode!r}")
    sys.path.insert(0, str(ROOT))
    from jelly_gm import optimize
    if mode == "reference":
        spec = importlib.util.spec_from_file_location("scipy_lookup", Path(__file__).with_name("scipy_lookup.py"))
        ref = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(ref)
        ref.install(exact=False)
    Path(out).write_text(json.dumps(_plain(record(optimize)), allow_nan=True))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
