"""Calibration model of the channel filter: where the rounding SAR lands and how mismatch spreads the
calibrated cutoff (jelly-gm: architecture, §2.5 Bias and trim DAC and §2.6 Calibration; design review
DR-2, DR-18 to DR-22).

One shared 5-bit trim DAC sets the tail of every filter OTA and of the replica, I ∝ k0 + code. The
replica integrator is k copies of a filter OTA driving k·C1; the SAR FSM finds, MSB first, the code at
which the replica's Gm/C crosses the target, with v_th half a step high so that the result rounds.

Rounding (§2.6, DR-2). The SAR keeps a trial bit when the comparator does not cross, so with a
threshold factor h (v_th = h times the target's threshold) it ends on the largest code c with
Gm(c) ≤ h·Gm_needed. This model's rounding SAR makes that edge the geometric mean of the two codes:

    code c is chosen  ⇔  E(c−1) ≤ Gm_needed < E(c),   E(c) = √(Gm(c)·Gm(c+1))             (1)

i.e. the code nearest the target in ln Gm (h = √(Gm(c+1)/Gm(c)), half a step in ln Gm at every
code). That default is the ideal rounding: a comparator's one v_th is half a step only at its design
code, and threshold_factor = half_step_threshold_factor(g, 16) models that one v_th; at code 8 (near
ff_cold's landing) the residual then spans −1.83 … +1.24 % against the default's −1.53 … +1.60 %, and
at code 0 the low side reaches −2.81 % against −2.02 % (k0 = 24). Callers that predict a corner's
landing away from code 16 should pass it. A target exactly on an edge goes to the upper code (the comparator did not cross). A fixed
v_th is the option threshold_factor = h: E(c) = Gm(c+1)/h, equal to (1) where h is the local half
step. The targets the SAR can round to lie between the lower end Gm(0)²/E(0) and the upper end
Gm(31)²/E(30) (each end code's edge mirrored about it in ln Gm); a target outside is reported as out
of range with the clipped code 0 or 31, never clipped silently.

Landing. 'mid' puts the target on a code's own Gm, the middle of its rounding interval; 'edge' puts it
on E(c); a fraction f of a step puts it at ln Gm(c) + f·ln(Gm(c+1)/Gm(c)) (f = 0: mid, f = 0.5: edge).

Mismatch draw of one calibrated filter (numpy default_rng(seed), standard normals scaled):
- each filter OTA unit's Gm error ~ N(0, σ_OTA); an OTA of several units (Gin = 2) takes their mean;
- the replica's error is the mean of its k units, drawn as one normal of σ_OTA/√k (the same
  distribution, and a random stream that does not depend on k);
- each filter OTA unit's CMFB leaves an output common-mode offset ~ N(0, σ_cm); a node's CM error is
  the mean over the units that drive it (node 1: Gin's two units, Gt1, G12; node 2: G21, G23; node 3:
  G32, Gt3); an OTA reading a node gets slope·V_CM(node) more Gm error (DR-19: 18.9 /V, 1.89 %/mV);
  the input node 'in' and the replica's input v_ref have exact CM;
- the comparator's offset is a relative error e_c ~ N(0, σ_comp) on the replica's decision (DR-21):
  the SAR rounds Gm(code)·(1 + e_rep) against Gm_needed·(1 + e_c);
- the cutoff error is the exact product

      fc/fc_target − 1 = Π_i (1 + e_i)^{s_i} · (Gm(c)/Gm_needed)^{Σs} − 1                    (2)

  with s_i = d ln fc / d ln Gm_i of the ladder (§2.6): 0 (Gin), −1/6 (Gt1, Gt3), +1/3 (the four
  coupling OTAs), Σs = 1; with an OTA pole Σs exceeds 1 (the ladder model gives 1.044 for a pole
  at 41 MHz), and the common Gm the code sets moves fc by its Σs-th power. Without rounding the
  loop sets Gm(c)/Gm_needed = (1 + e_c)/(1 + e_rep) exactly.

DAC mismatch (§2.5, DR-33), where the DAC's structure is given (k0 always-on units and the groups
w_0…w_4 switched by the code's bits 0…4, dac_code_units) with its unit's σ(I)/I: each sample draws
the k0 group's and each group's current, a group of w units with σ/I = σ_u/√w (one normal a group,
from a stream of its own, so the draw without DAC mismatch is unchanged). The group currents are
common to the replica and the filter (one DAC feeds every tail), so they only move the codes' Gm
table: Gm_s(c) = Gm(c)·(I_s(c)/I(c))^a(c), a(c) = d ln Gm/d ln I of the nominal table. The SAR then
runs bit by bit on that table (MSB first, a trial bit kept when the target lies at or above the
trial code's lower rounding edge), which equals eq. (1)'s search on a monotonic table and lands where
a real SAR lands on a non-monotonic one. Step c → c+1 switches on the group of the code's carry j and
off the groups below it: σ(step) = σ_u·√(w_j + Σ_{i<j} w_i) units (dac_step_sigma_units); the MSB
carry 15 → 16 switches every group and is the worst matched.

Closed form without rounding (first order of (2)):

    σ_fc² = σ_OTA²·((Σs)²/k + Σ_i s_i²/u_i) + (slope·σ_cm)²·Σ_n S_n²/d_n + (Σs)²·σ_comp²      (3)

u_i the units of OTA i, S_n the sum of s over the OTAs reading node n, d_n the units driving it. With
the hand sensitivities Σ s²/u = 0.5 and Σ S²/d = (1/6)²/4 + (2/3)²/2 + (1/6)²/2 = 35/144.

Row statistic (specification row cutoff_error_mismatch, "mean plus and minus three sigma" of 10
samples): mean ± 3σ with σ the sample standard deviation (ddof = 1, as the sign-off's spec check takes
statistics.stdev); the figure is the side of larger magnitude, |mean| + 3σ.

All quantities are SI or relative (σ/mean as a fraction); percent only in printed tables.
"""
import math
from functools import lru_cache
from numbers import Integral

import numpy as np

OTAS = ("Gin", "Gt1", "G12", "G21", "G23", "G32", "Gt3")
INPUT_NODE = "in"          # the filter's input: its CM is exact (set by the AC coupling's bias)
# d ln fc / d ln Gm of the doubly terminated third-order ladder (§2.6, DR-18): Σs = 1, Σs² = 0.5
HAND_SENSITIVITIES = {"Gin": 0.0, "Gt1": -1.0 / 6.0, "G12": 1.0 / 3.0, "G21": 1.0 / 3.0,
                      "G23": 1.0 / 3.0, "G32": 1.0 / 3.0, "Gt3": -1.0 / 6.0}
# OTA: (input node, output node); 'in' is the filter's input, whose common mode is exact
HAND_TOPOLOGY = {"Gin": ("in", "1"), "Gt1": ("1", "1"), "G12": ("2", "1"), "G21": ("1", "2"),
                 "G23": ("3", "2"), "G32": ("2", "3"), "Gt3": ("3", "3")}
# OTA units in parallel: Gin = 2 gm is two units (DR-22); every other OTA is one
HAND_UNITS = {"Gin": 2, "Gt1": 1, "G12": 1, "G21": 1, "G23": 1, "G32": 1, "Gt3": 1}
SLOPE_PER_V = 18.9        # relative Gm change per volt of input CM error, 1.89 %/mV (DR-19)
N_CODES = 32              # 5-bit trim DAC (§2.5)
K0_FIRST_OTA = 24         # always-on DAC units of the first OTA (§2.5, DR-16)
DEFAULT_SEED = 1
SAMPLES_PER_ROW = 10      # specification row cutoff_error_mismatch


class CalibrationError(ValueError):
    """A calibration model input that cannot be used (negative or non-finite σ, bad k or table)."""


# ---- input checks ---------------------------------------------------------------------------------

def _finite(name, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(x):
        raise CalibrationError(f"{name} must be finite, got {value!r}")
    return x


def _sigma(name, value):
    x = _finite(name, value)
    if x < 0:
        raise CalibrationError(f"{name} must be ≥ 0, got {value!r}")
    return x


def _k(k):
    if isinstance(k, bool) or not isinstance(k, (Integral, float)):
        raise CalibrationError(f"k (replica copies) must be an integer ≥ 1, got {k!r}")
    if isinstance(k, float) and not (math.isfinite(k) and k.is_integer()):
        raise CalibrationError(f"k (replica copies) must be an integer ≥ 1, got {k!r}")
    if k < 1:
        raise CalibrationError(f"k (replica copies) must be an integer ≥ 1, got {k!r}")
    return int(k)


def check_gm_code(gm_code_s):
    """The 32 Gm values of the trim codes 0…31 as an array; finite, positive and strictly rising
    (the SAR needs a monotonic DAC, §2.5), else CalibrationError."""
    try:
        g = np.asarray(gm_code_s, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError("Gm(code) must be 32 numbers") from None
    if g.shape != (N_CODES,):
        raise CalibrationError(f"Gm(code) must hold {N_CODES} values (codes 0…31), got shape {g.shape}")
    if g[0] > 0 and np.isfinite(g).all() and (g[1:] > g[:-1]).all():   # finite, positive, rising
        return g
    if not np.all(np.isfinite(g)):
        raise CalibrationError("Gm(code) holds a non-finite value at code "
                               f"{int(np.flatnonzero(~np.isfinite(g))[0])}")
    if np.any(g <= 0):
        raise CalibrationError(f"Gm(code) must be positive; code {int(np.flatnonzero(g <= 0)[0])} is not")
    bad = np.flatnonzero(np.diff(g) <= 0)
    if bad.size:
        raise CalibrationError(f"Gm(code) must rise with the code (monotonic DAC); code {int(bad[0]) + 1} "
                               f"is not above code {int(bad[0])}")
    return g


def check_model(sensitivities=None, topology=None, units=None):
    """(sensitivities, topology, units) filled with the hand values and checked: the same OTAs in all
    three, finite sensitivities, (input node, output node) pairs, integer units ≥ 1. Units left out
    are HAND_UNITS's for the OTAs it names (Gin = 2) and 1 for any other."""
    sens = HAND_SENSITIVITIES if sensitivities is None else sensitivities
    topo = HAND_TOPOLOGY if topology is None else topology
    if units is None:
        if topology is not None:
            raise CalibrationError("a topology needs its units (OTA units in parallel, Gin = 2) given too")
        units = dict(HAND_UNITS)
    if not isinstance(sens, dict) or not isinstance(topo, dict) or not isinstance(units, dict):
        raise CalibrationError("sensitivities, topology and units must be dicts keyed by OTA name")
    missing = [n for n in topo if n not in sens]
    extra = [n for n in sens if n not in topo]
    if missing:
        raise CalibrationError(f"sensitivities miss OTA(s) {missing} of the topology")
    if extra:
        raise CalibrationError(f"sensitivities name OTA(s) {extra} that the topology lacks")
    if [n for n in topo if n not in units] or [n for n in units if n not in topo]:
        raise CalibrationError(f"units must name the topology's OTAs {list(topo)}, got {list(units)}")
    s = {n: _finite(f"sensitivity of {n}", sens[n]) for n in topo}
    t = {}
    for n, pair in topo.items():
        if not (isinstance(pair, (tuple, list)) and len(pair) == 2 and all(isinstance(p, str) for p in pair)):
            raise CalibrationError(f"topology of {n} must be (input node, output node), got {pair!r}")
        t[n] = tuple(pair)
    driven = {out for _, out in t.values()}
    if INPUT_NODE in driven:
        raise CalibrationError(f"no OTA may drive the input node {INPUT_NODE!r}")
    for n, (inp, _) in t.items():
        if inp != INPUT_NODE and inp not in driven:
            raise CalibrationError(f"{n} reads node {inp!r}, which no OTA drives and is not the input "
                                   f"{INPUT_NODE!r}")
    u = {}
    for n in topo:
        v = units[n]
        if isinstance(v, bool) or not isinstance(v, Integral) or v < 1:
            raise CalibrationError(f"units of {n} must be an integer ≥ 1, got {v!r}")
        u[n] = int(v)
    return s, t, u


# ---- Gm(code), rounding edges and landing -----------------------------------------------------------

def gm_code_ideal_s(gm16_s, k0=K0_FIRST_OTA):
    """Gm at codes 0…31 of a tail I ∝ k0 + code, scaled to gm16_s at code 16 (§2.5); step 1/(k0 + c)."""
    g16 = _finite("gm16_s", gm16_s)
    if g16 <= 0:
        raise CalibrationError(f"gm16_s must be positive, got {gm16_s!r}")
    k0 = _finite("k0", k0)
    if k0 <= 0:
        raise CalibrationError(f"k0 must be positive, got {k0!r}")
    return g16 * (k0 + np.arange(N_CODES)) / (k0 + 16.0)


N_GROUPS = 5              # TRIM0…TRIM4 (§2.5)
DAC_STREAM = 0xDAC        # the DAC groups' normals: default_rng((seed, DAC_STREAM)), a stream of their own


def _bits():
    """The 32 × 5 matrix of the codes' bits (bit i of code c switches group i)."""
    c = np.arange(N_CODES)
    return np.array([(c >> i) & 1 for i in range(N_GROUPS)], dtype=float).T


def dac_code_units(k0_units, weights_units):
    """Current of the trim DAC at codes 0…31 in its unit currents: k0 + Σ_i bit_i(c)·w_i, with k0
    always-on units and the groups w_0…w_4 switched by TRIM0…TRIM4 (§2.5). k0 ≥ 0 and five positive
    finite weights, else CalibrationError."""
    k0 = _finite("k0_units", k0_units)
    if k0 < 0:
        raise CalibrationError(f"k0_units must be ≥ 0, got {k0_units!r}")
    w = _weights(weights_units)
    return k0 + _bits() @ w


def _weights(weights_units):
    try:
        w = np.asarray(weights_units, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError(f"the DAC's weights must be {N_GROUPS} numbers, got {weights_units!r}") from None
    if w.shape != (N_GROUPS,):
        raise CalibrationError(f"the DAC's weights must be {N_GROUPS} numbers (TRIM0…TRIM4), got shape {w.shape}")
    if not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise CalibrationError(f"the DAC's weights must be positive and finite, got {w.tolist()}")
    return w


def dac_step_sigma_units(weights_units, sigma_unit_rel):
    """σ of each step c → c+1 (c = 0…30) in units: the step switches on group j (the carry, the lowest
    zero bit of c) and off the groups below it, each group of w units with σ = σ_u·√w units, so
    σ(step) = σ_u·√(w_j + Σ_{i<j} w_i). The k0 group never switches and is not in a step."""
    w = _weights(weights_units)
    su = _sigma("sigma_unit_rel", sigma_unit_rel)
    out = np.empty(N_CODES - 1)
    for c in range(N_CODES - 1):
        j = 0
        while (c >> j) & 1:
            j += 1
        out[c] = su * math.sqrt(w[j] + w[:j].sum())
    return out


def dac_dnl_3sigma(k0_units, weights_units, sigma_unit_rel):
    """Differential non-linearity of each step at 3σ, in steps: 3·σ(step)/step (dac_step_sigma_units over
    the nominal step of dac_code_units). A step's DNL below 1/2 keeps it between half and one and a half
    of its size, and the DAC monotonic, in all but 0.13 % of samples a step (§2.5, DR-33). A nominal step
    that is not positive fails (the DAC is not monotonic)."""
    u = dac_code_units(k0_units, weights_units)
    step = np.diff(u)
    if np.any(step <= 0):
        c = int(np.flatnonzero(step <= 0)[0])
        raise CalibrationError(f"the DAC is not monotonic: code {c + 1} carries {u[c + 1]:g} units against "
                               f"{u[c]:g} at code {c}")
    return 3 * dac_step_sigma_units(weights_units, sigma_unit_rel) / step


def rounding_edges_s(gm_code_s, threshold_factor=None):
    """The 31 edges E(c) between codes c and c+1 (eq. 1): √(Gm(c)·Gm(c+1)), or Gm(c+1)/h for a fixed
    v_th threshold_factor h ≥ 1."""
    g = check_gm_code(gm_code_s)
    if threshold_factor is None:
        return np.sqrt(g[:-1] * g[1:])
    h = _finite("threshold_factor", threshold_factor)
    if h < 1:
        raise CalibrationError(f"threshold_factor must be ≥ 1 (v_th raised), got {threshold_factor!r}")
    return g[1:] / h


def half_step_threshold_factor(gm_code_s, code=16):
    """The fixed v_th factor h = √(Gm(c+1)/Gm(c)) that is half a step in ln Gm at code c."""
    g = check_gm_code(gm_code_s)
    if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < N_CODES - 1:
        raise CalibrationError(f"code must be an integer 0…30, got {code!r}")
    return math.sqrt(g[code + 1] / g[code])


def range_ends_s(gm_code_s, threshold_factor=None):
    """(lower, upper) end of the targets the SAR rounds to: Gm(0)²/E(0) and Gm(31)²/E(30)."""
    g = check_gm_code(gm_code_s)
    e = rounding_edges_s(g, threshold_factor)
    return g[0] ** 2 / e[0], g[-1] ** 2 / e[-1]


def step_at(gm_code_s, code):
    """Gm(c+1)/Gm(c) − 1 at code c; at code 31, the step below it, Gm(31)/Gm(30) − 1."""
    g = check_gm_code(gm_code_s)
    c = np.asarray(code)
    up = np.minimum(c, N_CODES - 2)
    return g[up + 1] / g[up] - 1.0


def land(gm_code_s, gm_needed_s, threshold_factor=None):
    """Where the rounding SAR lands for a target Gm_needed (no mismatch): dict with code (clipped to
    0…31), step there, residual Gm(code)/Gm_needed − 1, in_range (False when the target is past an end
    of range_ends_s), ratio Gm_needed/Gm(16), and the edges below and above the code."""
    g = check_gm_code(gm_code_s)
    t = _finite("gm_needed_s", gm_needed_s)
    if t <= 0:
        raise CalibrationError(f"gm_needed_s must be positive, got {gm_needed_s!r}")
    e = rounding_edges_s(g, threshold_factor)
    lo, hi = range_ends_s(g, threshold_factor)
    c = int(np.searchsorted(e, t, side="right"))
    return {"code": c, "step": float(step_at(g, c)), "residual": float(g[c] / t - 1.0),
            "in_range": bool(lo <= t <= hi), "ratio": float(t / g[16]),
            "edge_low_s": float(e[c - 1]) if c > 0 else float(lo),
            "edge_high_s": float(e[c]) if c < N_CODES - 1 else float(hi)}


def landing_target_s(gm_code_s, landing="mid", code=16):
    """Gm_needed that lands at a chosen place of code c: 'mid' = Gm(c), 'edge' = E(c) of eq. (1), or a
    fraction f in [0, 1) of the ln step above c: Gm(c)·(Gm(c+1)/Gm(c))^f."""
    g = check_gm_code(gm_code_s)
    if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < N_CODES - 1:
        raise CalibrationError(f"landing code must be an integer 0…30, got {code!r}")
    if isinstance(landing, str):
        if landing not in ("mid", "edge"):
            raise CalibrationError(f"landing must be 'mid', 'edge' or a fraction of a step, got {landing!r}")
        f = 0.0 if landing == "mid" else 0.5
    else:
        f = _finite("landing fraction", landing)
        if not 0 <= f < 1:
            raise CalibrationError(f"landing fraction must be in [0, 1), got {landing!r}")
    if f == 0.5:
        return float(np.sqrt(g[code] * g[code + 1]))
    return float(g[code] * (g[code + 1] / g[code]) ** f)


# ---- closed form ------------------------------------------------------------------------------------

def node_cm_weights(sensitivities=None, topology=None, units=None):
    """{node: (S_n, d_n)}: the sum of s over the OTAs reading node n and the units driving it (eq. 3).
    Nodes no OTA drives (the input) have exact CM and are left out."""
    s, t, u = check_model(sensitivities, topology, units)
    driven = {}
    for n, (_, out) in t.items():
        driven[out] = driven.get(out, 0) + u[n]
    weights = {node: [0.0, d] for node, d in driven.items()}
    for n, (inp, _) in t.items():
        if inp in weights:
            weights[inp][0] += s[n]
    return {node: (w[0], w[1]) for node, w in weights.items()}


def closed_form_sigma(sigma_ota_rel, k, sigma_cm_v=0.0, slope_per_v=SLOPE_PER_V, sigma_comp_rel=0.0,
                      sensitivities=None, topology=None, units=None):
    """Terms of eq. (3), each a σ of fc/fc_target (relative): filter, replica, node_cm, comparator and
    their root-sum-square total. No rounding."""
    so = _sigma("sigma_ota_rel", sigma_ota_rel)
    k = _k(k)
    scm = _sigma("sigma_cm_v", sigma_cm_v)
    slope = _finite("slope_per_v", slope_per_v)
    sc = _sigma("sigma_comp_rel", sigma_comp_rel)
    s, t, u = check_model(sensitivities, topology, units)
    sum_s2 = sum(s[n] ** 2 / u[n] for n in t)
    w = node_cm_weights(s, t, u)
    sum_node = sum(sn ** 2 / d for sn, d in w.values())
    sum_s = abs(sum(s.values()))           # 1 without excess phase (eq. 2)
    terms = {"filter": so * math.sqrt(sum_s2), "replica": sum_s * so / math.sqrt(k),
             "node_cm": abs(slope) * scm * math.sqrt(sum_node), "comparator": sum_s * sc}
    terms["total"] = math.sqrt(sum(v ** 2 for v in terms.values()))
    terms["sum_s2"] = sum_s2
    terms["sum_node"] = sum_node
    return terms


# ---- mismatch draw ----------------------------------------------------------------------------------

def _columns(t, u):
    """Column layout of one sample's standard normals: filter unit Gm, replica, filter unit CM, comparator."""
    unit_ota = [n for n in t for _ in range(u[n])]
    nu = len(unit_ota)
    return unit_ota, {"gm": slice(0, nu), "replica": nu, "cm": slice(nu + 1, 2 * nu + 1),
                      "comp": 2 * nu + 1, "width": 2 * nu + 2}


@lru_cache(maxsize=8)
def _normals(seed, n_samples, width):
    """default_rng(seed).standard_normal((n_samples, width)), drawn once per (seed, shape) and
    handed out read-only (the optimiser's reduced model asks for the same draw at every design)."""
    z = np.random.default_rng(seed).standard_normal((n_samples, width))
    z.flags.writeable = False
    return z


@lru_cache(maxsize=8)
def _draw_parts(seed, n_samples, topology, units):
    """What mismatch_draw takes of the seed's standard normals for a topology and its units (tuples of
    their items): per OTA the mean of its units' Gm columns, per driven node the mean of its drivers'
    CM columns, the replica's and the comparator's column; drawn once (read-only arrays). mismatch_draw
    scales them by the sigmas (sigma x mean of the normals: the mean of the scaled ones up to rounding)."""
    t, u = dict(topology), dict(units)
    unit_ota, col = _columns(t, u)
    z = _normals(seed, n_samples, col["width"])
    names = np.array(unit_ota)
    gm, cm = z[:, col["gm"]], z[:, col["cm"]]
    out = {"replica": z[:, col["replica"]], "comp": z[:, col["comp"]],
           "gm_ota": {n: gm[:, names == n].mean(axis=1) for n in t},
           "cm_node": {}}
    for node in dict.fromkeys(out_node for _, out_node in t.values()):
        drivers = np.isin(names, [n for n, (_, o) in t.items() if o == node])
        out["cm_node"][node] = cm[:, drivers].mean(axis=1)
    for a in [out["replica"], out["comp"], *out["gm_ota"].values(), *out["cm_node"].values()]:
        a.flags.writeable = False
    return out


def mismatch_draw(gm_code_s, gm_needed_s, n_samples, sigma_ota_rel, k, seed=DEFAULT_SEED,
                  sigma_cm_v=0.0, slope_per_v=SLOPE_PER_V, sigma_comp_rel=0.0, rounding=True,
                  threshold_factor=None, sensitivities=None, topology=None, units=None,
                  dac_k0_units=None, dac_weights_units=None, dac_sigma_unit_rel=0.0):
    """n_samples calibrated filters under mismatch (module docstring; eq. 2). One call
    default_rng(seed).standard_normal((n_samples, width)) draws every sample's row, so the first m
    samples are the same for any n_samples ≥ m and for any σ. With the DAC's structure (dac_k0_units,
    dac_weights_units: the table gm_code_s was made on) and its unit σ dac_sigma_unit_rel, each sample
    also draws the DAC's group currents (default_rng((seed, DAC_STREAM)), six normals a sample) and the
    SAR runs bit by bit on that sample's Gm table (rounding only); without them the draw is as before.
    Returns a dict of arrays: fc_error (fc/fc_target − 1), code (integer with rounding, a real code
    interpolated in ln Gm without), in_range, e_replica, e_comp, e_ota {name: error incl. node CM},
    v_cm_node_v {node: CM error}, and with the DAC's structure dac_units (n_samples × 32)."""
    g = check_gm_code(gm_code_s)
    t_s = _finite("gm_needed_s", gm_needed_s)
    if t_s <= 0:
        raise CalibrationError(f"gm_needed_s must be positive, got {gm_needed_s!r}")
    if isinstance(n_samples, bool) or not isinstance(n_samples, Integral) or n_samples < 1:
        raise CalibrationError(f"n_samples must be an integer ≥ 1, got {n_samples!r}")
    so = _sigma("sigma_ota_rel", sigma_ota_rel)
    k = _k(k)
    scm = _sigma("sigma_cm_v", sigma_cm_v)
    slope = _finite("slope_per_v", slope_per_v)
    sc = _sigma("sigma_comp_rel", sigma_comp_rel)
    if isinstance(seed, bool) or not isinstance(seed, Integral):
        raise CalibrationError(f"seed must be an integer, got {seed!r}")
    s, t, u = check_model(sensitivities, topology, units)
    dac = None
    if (dac_k0_units is None) != (dac_weights_units is None):
        raise CalibrationError("the DAC's mismatch needs both dac_k0_units and dac_weights_units")
    sdac = _sigma("dac_sigma_unit_rel", dac_sigma_unit_rel)
    if dac_weights_units is not None:
        if not rounding:
            raise CalibrationError("the DAC's mismatch moves the rounding SAR's table; it needs rounding=True")
        dac = (dac_code_units(dac_k0_units, dac_weights_units), float(dac_k0_units), _weights(dac_weights_units))
        if np.any(np.diff(dac[0]) <= 0):
            raise CalibrationError("the DAC's nominal table is not monotonic")
    elif sdac > 0:
        raise CalibrationError("dac_sigma_unit_rel needs the DAC's structure (dac_k0_units, dac_weights_units)")

    parts = _draw_parts(int(seed), int(n_samples), tuple(t.items()), tuple(u.items()))
    e_rep = so * parts["replica"] / math.sqrt(k)
    e_comp = sc * parts["comp"]
    v_node = {node: scm * z_cm for node, z_cm in parts["cm_node"].items()}
    e_ota = {}
    log_fc = np.zeros(n_samples)
    for n, (inp, _) in t.items():
        e = so * parts["gm_ota"][n]
        if inp in v_node:
            e = e + slope * v_node[inp]
        if np.any(e <= -1):
            raise CalibrationError(f"a Gm error of {n} reached −100 %; σ_OTA or σ_cm is far too large")
        e_ota[n] = e
        log_fc += s[n] * np.log1p(e)
    if np.any(e_rep <= -1) or np.any(e_comp <= -1):
        raise CalibrationError("the replica's or comparator's error reached −100 %; σ is far too large")

    target_eff = t_s * (1.0 + e_comp) / (1.0 + e_rep)     # what the replica's decision aims Gm(code) at
    extra = {}
    if dac is not None:
        gs, extra["dac_units"] = _dac_tables(g, dac, sdac, n_samples, seed)
        code, in_range = _sar(gs, target_eff, threshold_factor)
        gm_ratio = gs[np.arange(n_samples), code] / t_s
    elif rounding:
        e = rounding_edges_s(g, threshold_factor)
        lo, hi = range_ends_s(g, threshold_factor)
        code = np.searchsorted(e, target_eff, side="right")
        gm_ratio = g[code] / t_s
        in_range = (target_eff >= lo) & (target_eff <= hi)
    else:
        lg = np.log(g)
        code = np.interp(np.log(target_eff), lg, np.arange(N_CODES, dtype=float))
        in_range = (target_eff >= g[0]) & (target_eff <= g[-1])
        gm_ratio = np.where(in_range, target_eff, np.clip(target_eff, g[0], g[-1])) / t_s
    sum_s = sum(s.values())                # 1 without excess phase; every Gm scaled by r moves fc by r^Σs
    fc_error = np.exp(log_fc) * gm_ratio ** sum_s - 1.0
    return {"fc_error": fc_error, "code": code, "in_range": in_range, "e_replica": e_rep,
            "e_comp": e_comp, "e_ota": e_ota, "v_cm_node_v": v_node, **extra}


def _dac_exponent(g, units):
    """a(c) = d ln Gm / d ln I of the nominal table (numpy's gradient on the codes' ln I)."""
    return np.gradient(np.log(g), np.log(units))


def _dac_tables(g, dac, sigma_unit, n_samples, seed):
    """Each sample's Gm table (n_samples × 32) with the DAC's group currents drawn: the k0 group and
    each group of w units at σ/I = σ_unit/√w, Gm scaled by (I_s/I)^a; and the currents (units)."""
    units, k0, w = dac
    z = np.random.default_rng((int(seed), DAC_STREAM)).standard_normal((n_samples, N_GROUPS + 1))
    i_k0 = k0 * (1.0 + sigma_unit / math.sqrt(k0) * z[:, 0]) if k0 > 0 else np.zeros(n_samples)
    i_grp = w * (1.0 + sigma_unit / np.sqrt(w) * z[:, 1:])
    i_s = i_k0[:, None] + i_grp @ _bits().T
    if np.any(i_s <= 0):
        raise CalibrationError("a sample's DAC current reached zero; the DAC's unit σ is far too large")
    return g * (i_s / units) ** _dac_exponent(g, units), i_s


def _sar(gs, target, threshold_factor):
    """The rounding SAR bit by bit on each sample's table gs (n × 32): MSB first, a trial code t kept
    when the target lies at or above its lower edge E(t − 1) (eq. 1, or Gm(t)/h for a fixed v_th), so on
    a monotonic table it ends where eq. (1)'s search does. Returns (code, in_range)."""
    if threshold_factor is None:
        e = np.sqrt(gs[:, :-1] * gs[:, 1:])
    else:
        h = _finite("threshold_factor", threshold_factor)
        if h < 1:
            raise CalibrationError(f"threshold_factor must be ≥ 1 (v_th raised), got {threshold_factor!r}")
        e = gs[:, 1:] / h
    rows = np.arange(gs.shape[0])
    code = np.zeros(gs.shape[0], dtype=int)
    for b in (16, 8, 4, 2, 1):
        trial = code + b
        code = np.where(target >= e[rows, trial - 1], trial, code)
    lo, hi = gs[:, 0] ** 2 / e[:, 0], gs[:, -1] ** 2 / e[:, -1]
    return code, (target >= lo) & (target <= hi)


# ---- row statistic ----------------------------------------------------------------------------------

def mean_pm_3sigma(errors):
    """mean − 3σ and mean + 3σ of a set of samples (σ with ddof = 1) and the side of larger magnitude:
    dict mean, sigma, low, high, worst (signed), worst_abs, side ('low' or 'high'; 'high' on a tie)."""
    try:
        x = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError("mean ± 3σ needs numbers") from None
    if x.ndim != 1 or x.size < 2:
        raise CalibrationError(f"mean ± 3σ needs a flat set of at least two samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise CalibrationError("mean ± 3σ: a sample is not finite")
    m = float(x.mean())
    sd = float(x.std(ddof=1))
    low, high = m - 3 * sd, m + 3 * sd
    side = "low" if abs(low) > abs(high) else "high"
    worst = low if side == "low" else high
    return {"mean": m, "sigma": sd, "low": low, "high": high, "worst": worst, "worst_abs": abs(worst),
            "side": side}


def row_figure(gm_code_s, gm_needed_s, sigma_ota_rel, k, n_sets=1000, samples=SAMPLES_PER_ROW,
               seed=DEFAULT_SEED, **draw_kw):
    """The predicted cutoff_error_mismatch: the fixed-seed set (the first `samples` samples of the
    seed) and the distribution of |mean| + 3σ over n_sets sets of `samples` (median, 90th percentile,
    numpy's linear percentile), with the σ over all n_sets·samples draws and the count out of range."""
    if isinstance(n_sets, bool) or not isinstance(n_sets, Integral) or n_sets < 1:
        raise CalibrationError(f"n_sets must be an integer ≥ 1, got {n_sets!r}")
    if isinstance(samples, bool) or not isinstance(samples, Integral) or samples < 2:
        raise CalibrationError(f"samples must be an integer ≥ 2, got {samples!r}")
    d = mismatch_draw(gm_code_s, gm_needed_s, n_sets * samples, sigma_ota_rel, k, seed=seed, **draw_kw)
    sets = d["fc_error"].reshape(n_sets, samples)
    m = sets.mean(axis=1)
    sd = sets.std(axis=1, ddof=1)
    worst_abs = np.abs(m) + 3 * sd
    first = mean_pm_3sigma(sets[0])
    return {"fixed_set": first, "median": float(np.median(worst_abs)),
            "p90": float(np.percentile(worst_abs, 90)), "sigma_all": float(d["fc_error"].std(ddof=1)),
            "mean_all": float(d["fc_error"].mean()), "n_out_of_range": int(np.sum(~d["in_range"])),
            "worst_abs_sets": worst_abs}


def budget_rows(sigmas_ota_rel=(0.0284, 0.0232, 0.0069, 0.0080), ks=(1, 2, 4), landings=("mid", "edge"),
                sigma_cm_v=2.3e-3, slope_per_v=SLOPE_PER_V, sigma_comp_rel=0.002, k0=K0_FIRST_OTA,
                code=16, n_sets=1000, seed=DEFAULT_SEED):
    """Rows of the budget table: every σ_OTA, k, landing, without and with the node-CM and comparator
    terms, on the ideal Gm(code) of k0 (step 1/(k0 + code) at the landing code)."""
    g = gm_code_ideal_s(1.0, k0)
    rows = []
    for so in sigmas_ota_rel:
        for k in ks:
            for landing in landings:
                target = landing_target_s(g, landing, code)
                for extra in (False, True):
                    kw = {"sigma_cm_v": sigma_cm_v if extra else 0.0, "slope_per_v": slope_per_v,
                          "sigma_comp_rel": sigma_comp_rel if extra else 0.0}
                    fig = row_figure(g, target, so, k, n_sets=n_sets, seed=seed, **kw)
                    cf = closed_form_sigma(so, k, **kw)
                    rows.append({"sigma_ota_rel": so, "k": k, "landing": landing, "cm_and_comp": extra,
                                 "fixed_set_pct": 100 * fig["fixed_set"]["worst_abs"],
                                 "median_pct": 100 * fig["median"], "p90_pct": 100 * fig["p90"],
                                 "three_sigma_all_pct": 300 * fig["sigma_all"],
                                 "mean_all_pct": 100 * fig["mean_all"],
                                 "closed_sigma_pct": 100 * cf["total"],
                                 "n_out_of_range": fig["n_out_of_range"]})
    return rows


def budget_markdown(rows):
    """The budget rows as a Markdown table (percent; 'of sets' = |mean| + 3σ over the sets of 10, 'all
    draws' = every sample of the sets together)."""
    lines = ["| σ_OTA | k | landing | node CM + comp. | fixed set, larger of mean ± 3σ | median of sets "
             "| 90th pct. of sets | 3σ of all draws | closed-form σ_fc | closed-form 3σ |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {100 * r['sigma_ota_rel']:.2f} % | {r['k']} | {r['landing']} | "
                     f"{'yes' if r['cm_and_comp'] else 'no'} | {r['fixed_set_pct']:.2f} % | "
                     f"{r['median_pct']:.2f} % | {r['p90_pct']:.2f} % | {r['three_sigma_all_pct']:.2f} % | "
                     f"{r['closed_sigma_pct']:.2f} % | {3 * r['closed_sigma_pct']:.2f} % |")
    return "\n".join(lines)


def main(argv=None):
    """Print the budget table of the calibrated cutoff under mismatch (budget_rows, default figures)."""
    print("# cutoff_error_mismatch predicted by jelly_gm.calibration.budget_rows (seed "
          f"{DEFAULT_SEED}, 1000 sets of {SAMPLES_PER_ROW}, step 2.5 % at code 16, k0 = {K0_FIRST_OTA})")
    print(budget_markdown(budget_rows()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
