"""The OTA's tables model held against ngspice on the cell the tool writes (architecture §3 "Simulation
in the loop"; design review DR-25, DR-26, DR-30; docs/models.md section 10).

For one schema-2 cell (jelly_gm.cell writes it from a design record) at one corner, model_figures()
gives the tables model's figures (jelly_gm.ota) and sim_figures() the same figures measured by
ngspice on the schematic netlist (jelly_gm.otasim); compare() holds each pair against its tolerance
in TOLERANCES, which were fixed before the first comparison was run:

    figure                         kind        tolerance
    Gm at codes 0, 16, 31          ratio       |model/sim - 1| <= 0.05
    supply current of the cell     ratio       |model/sim - 1| <= 0.05
    phase of Gm at fc              difference  |model - sim| <= 0.3 deg
    THD at the node swing          difference  |model - sim| <= 3 dB
    node-CM slope (up and down)    difference  |model - sim| <= 1.0 1/V
    replica Gm error at v_ref      difference  |model - sim| <= max(0.5, 0.2 |sim|) percentage points

A ratio of 2 or 1/2 and a swapped sign of the phase or of the replica error fail every one of them.
A figure missing on either side, or one that is not a finite number, fails."""
import math

import numpy as np

from jelly_gm import ota

GM_CODES = (0, 16, 31)
VREF_V = (0.02, 0.05, 0.1)
TOLERANCES = {"gm": ("ratio", 0.05), "idd": ("ratio", 0.05), "phase": ("diff", 0.3),
              "thd": ("diff", 3.0), "cm_slope": ("diff", 1.0), "replica": ("diff_rel", (0.5, 0.2))}


class CheckError(ValueError):
    """A figure the comparison can't use: missing, not finite, of an unknown kind."""


def _kind(name):
    for key in TOLERANCES:
        if name.startswith(key):
            return key
    raise CheckError(f"figure {name!r}: no tolerance is stated for it")


def _finite(name, side, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{name}: the {side} figure {value!r} is not a number") from None
    if not math.isfinite(x):
        raise CheckError(f"{name}: the {side} figure is {x}")
    return x


def judge(name, model, sim):
    """(met, measure) of one figure: measure is model/sim - 1 for a ratio, model - sim otherwise."""
    kind, tol = TOLERANCES[_kind(name)]
    m, s = _finite(name, "model", model), _finite(name, "simulated", sim)
    if kind == "ratio":
        if s <= 0 or m <= 0:
            return False, float("nan")
        r = m / s - 1.0
        return abs(r) <= tol, r
    d = m - s
    if kind == "diff":
        return abs(d) <= tol, d
    floor, rel = tol
    return abs(d) <= max(floor, rel * abs(s)), d


def compare(model, sim):
    """Every figure of the model against the simulated one: {name: {model, sim, measure, met}} and the
    worst by its share of the tolerance under 'worst'. A figure on one side only fails."""
    names = set(model) | set(sim)
    if not names:
        raise CheckError("no figures to compare")
    rows = {}
    for name in sorted(names):
        if name not in model or name not in sim:
            raise CheckError(f"{name}: given by the {'model' if name in model else 'simulation'} only")
        met, meas = judge(name, model[name], sim[name])
        kind, tol = TOLERANCES[_kind(name)]
        if kind == "diff_rel":
            tol = max(tol[0], tol[1] * abs(float(sim[name])))
        share = abs(meas) / tol if math.isfinite(meas) else float("inf")
        rows[name] = {"model": float(model[name]), "sim": float(sim[name]), "measure": meas, "kind": kind,
                      "tolerance": tol, "share": share, "met": bool(met)}
    worst = max(rows, key=lambda n: (rows[n]["share"], n))
    return {"rows": rows, "worst": worst, "all_met": all(r["met"] for r in rows.values())}


# ---- the model's side ----------------------------------------------------------------------------------

def model_figures(params, corner, code, fc_hz, v_pk_v, c12_f=0.0):
    """The tables model's figures of the cell at a corner: Gm at GM_CODES, and at `code` the cell's
    supply current, the phase of Gm at fc_hz (with the S1-S2 capacitor c12_f), THD at v_pk_v and
    500 kHz (the sense through its gate pole), the node-CM slope above and below, and the replica's Gm
    error at each VREF_V. SI units but degrees, dB, per cent and 1/V as named."""
    out = {}
    for c in GM_CODES:
        out[f"gm_code{c}_s"] = ota.gm_model_s(params, corner, c)
    out["idd_a"] = ota.supply_current_model_a(params, corner, code)
    out["phase_deg"] = ota.excess_phase(params, corner, code, f_hz=fc_hz, c_wire_12_f=c12_f)["phase_deg"]
    # (the S1-S2 capacitor is the kit's cap_cmim in the netlist; here its nominal c12_f)
    pm = ota.PairModel(params, corner, code=code)
    h = pm.harmonics(v_pk_v, sense_mean=True)
    out["thd_db"] = float(10 * np.log10(np.sum(h[1:5] ** 2) / h[0] ** 2))
    h_v = 1e-3
    g0 = pm.solve(np.array([h_v, -h_v]), 0.0)[0]
    gp = pm.solve(np.array([h_v, -h_v]), 2e-3)[0]
    gn = pm.solve(np.array([h_v, -h_v]), -2e-3)[0]
    gm0 = g0[0] - g0[1]
    out["cm_slope_up_per_v"] = float(((gp[0] - gp[1]) / gm0 - 1) / 2e-3)
    out["cm_slope_down_per_v"] = float((1 - (gn[0] - gn[1]) / gm0) / 2e-3)
    gss = pm.gm_s()
    for v in VREF_V:
        out[f"replica_err_{round(v * 1e3)}mv_pct"] = 100 * (pm.replica_gm_s(v) / gss - 1)
    return out


# ---- the simulated side --------------------------------------------------------------------------------

def sim_figures(m):
    """The figures of one corner's otasim.measure() under model_figures()' names; a missing entry fails."""
    try:
        out = {f"gm_code{c}_s": m["gm"]["gm_s"][c] for c in GM_CODES}
        out["idd_a"] = m["op"]["idd_a"]
        out["phase_deg"] = m["phase_fc_deg"]
        out["thd_db"] = m["thd"]["thd_db"]
        out["cm_slope_up_per_v"] = m["node_cm"]["slope_up_per_v"]
        out["cm_slope_down_per_v"] = m["node_cm"]["slope_down_per_v"]
        for v in VREF_V:
            out[f"replica_err_{round(v * 1e3)}mv_pct"] = m["replica"][v]["error_pct"]
    except (KeyError, TypeError) as err:
        raise CheckError(f"the simulated figures lack {err}") from None
    return {k: _finite(k, "simulated", x) for k, x in out.items()}


def run_case(cell, netlist_path, corner, code, fc_hz, v_pk_v, workdir, run=None):
    """Model and ngspice figures of the cell at one corner and code, and their comparison."""
    from jelly_gm import otasim
    kw = {} if run is None else {"run": run}
    b = float(cell["bench"].get("bias_factor", {}).get(corner, 1.0))
    m = otasim.measure(cell, netlist_path, corner, b, v_pk_v, fc_hz, workdir, code=code, log=lambda *a: None, **kw)
    c12 = float((cell.get("c12") or {}).get("c_f", 0.0))
    model = model_figures(cell, corner, code, fc_hz, v_pk_v, c12_f=c12)
    return {"model": model, "sim": sim_figures(m), "runs": m["runs"], "comparison": compare(model, sim_figures(m))}
