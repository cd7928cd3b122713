"""Third-order Butterworth gm-C ladder of the channel filter: state space, cutoff, noise.

Follows *jelly-gm: architecture*, §2.2 (doubly terminated ladder), §2.6 (the ladder's
cutoff sensitivities), §3 (noise from the ladder's state-space integral, the AC divider)
and §7 (noise budget), and *Design review of the channel filter plan*, DR-5 (one side of
C2 halved), DR-8 (AC divider), DR-9 (noise at the corner's temperature and caps), DR-15
(an OTA pole moves the cutoff) and DR-18 (the ladder's sensitivities).

Prototype (doubly terminated, normalised): Rs = RL = 1, C1 = 1, L2 = 2, C3 = 1. Each
reactance becomes an integrator of gm cells; with every Gm equal to gm and the cutoff
omega_c = 2 pi fc,

    (1)  C1 = C3 = gm / omega_c,   C2 = 2 gm / omega_c,   Gin = 2 gm  (0 dB passband).

Every capacitance is per side to ground: a node's differential voltage v_d obeys
(i_outp - i_outn) = C dv_d/dt, and a floating capacitor between the two sides counts
twice. Gm is differential, Gm = (i_outp - i_outn)/v_id. State equations (v2 is the
inductor's current scaled):

    (2)  C1 v1' = Gin vin - Gt1 v1 - G12 v2
         C2 v2' = G21 v1 - G23 v3
         C3 v3' = G32 v2 - Gt3 v3,          output v3.

    (3)  H(0) = Gin / (Gt1 G23/G21 + G12 Gt3/G32)   (1 with the values of (1)).

An OTA whose Gm has a pole, Gm/(1 + j f/fp), adds one state, its output current i_k:
i_k' = 2 pi fp (Gm v_in(k) - i_k), and i_k drives its node in place of Gm v_in(k).

Noise: OTA k injects a differential output current of one-sided PSD

    (4)  S_i,k(f) = 4 k T xi_k Gm_k (1 + f_k,k / f)      [A^2/Hz]

into its output node; the output PSD at v3 is sum_k |Z_3,node(k)(jw)|^2 S_i,k(f), with
Z the transimpedance of the state space from that node's current to v3. The figure of
the specification's row input_noise is

    (5)  v_n,in = sqrt( integral_{1 kHz}^{20 MHz} S_v3 df ) / (g_ac |H(200 kHz)|),

g_ac <= 1 the AC-coupling divider C_ac/(C_ac + C_in) of architecture §3 (DR-8).
With equal gm and every xi equal the output noise over all frequencies is

    (6)  v3^2 = (17/6) xi k T / C1:  4 units on node 1 at kT/(6 C1) each, 2 on node 2 at
         kT/(4 C1), 2 on node 3 at 5 kT/(6 C1)   (xi = 1 per unit).

All quantities in SI units; Gm may be given as a dict over OTAS or an array of seven in
OTAS order, real or complex (a complex Gm is a fixed phase at every frequency).
"""
import numpy as np
from scipy.integrate import simpson
from scipy.optimize import brentq

K_B = 1.380649e-23      # J/K, Boltzmann constant (SI, exact)
T0_K = 273.15           # K at 0 degC

OTAS = ("Gin", "Gt1", "G12", "G21", "G23", "G32", "Gt3")
NODES = ("C1", "C2", "C3")
# (input node, output node): "in" is the filter's input, 1..3 the ladder nodes of (2).
OTA_NODES = {"Gin": ("in", 1), "Gt1": (1, 1), "G12": (2, 1), "G21": (1, 2),
             "G23": (3, 2), "G32": (2, 3), "Gt3": (3, 3)}
# Sign with which each OTA's current enters its output node's equation in (2).
OTA_SIGNS = {"Gin": 1, "Gt1": -1, "G12": -1, "G21": 1, "G23": -1, "G32": 1, "Gt3": -1}
# OTA units of each Gm: Gin = 2 gm is two units in parallel.
OTA_UNITS = {"Gin": 2, "Gt1": 1, "G12": 1, "G21": 1, "G23": 1, "G32": 1, "Gt3": 1}

# Prototype element values of the doubly terminated third-order Butterworth ladder.
PROTOTYPE = {"rs_ohm": 1.0, "rl_ohm": 1.0, "c1_f": 1.0, "l2_h": 2.0, "c3_f": 1.0}

F_REF_HZ = 200e3                 # passband reference of input_noise (specification)
NOISE_BAND_HZ = (1e3, 20e6)      # band of input_noise (specification)
SENS_STEP = 1e-4                 # relative step (in ln x) of the central differences


# ---------------------------------------------------------------- input checks

def _per_ota(values, what, allow_complex=False, positive=True, allow_inf=False,
             allow_scalar=True):
    """Seven values in OTAS order from a dict over OTAS, an array of seven or a scalar."""
    if isinstance(values, dict):
        unknown = sorted(set(values) - set(OTAS))
        missing = [k for k in OTAS if k not in values]
        if unknown or missing:
            raise ValueError(f"{what}: keys must be exactly {OTAS}; "
                             f"missing {missing}, unknown {unknown}")
        arr = np.array([values[k] for k in OTAS])
    else:
        arr = np.asarray(values)
        if arr.ndim == 0:
            if not allow_scalar:
                raise ValueError(f"{what}: need a dict over {OTAS} or 7 values, got one "
                                 "scalar (Gin is 2 gm: use equal_gm_s)")
            arr = np.full(7, arr[()])
    if arr.shape != (7,):
        raise ValueError(f"{what}: need 7 values in the order {OTAS}, got shape {arr.shape}")
    if arr.dtype == bool or not np.issubdtype(arr.dtype, np.number):
        raise ValueError(f"{what}: values must be numbers, got dtype {arr.dtype}")
    if np.iscomplexobj(arr) and not allow_complex:
        raise ValueError(f"{what}: complex values are not accepted here")
    arr = arr.astype(complex if np.iscomplexobj(arr) else float)
    for name, v in zip(OTAS, arr):
        if np.isnan(v) or (np.isinf(v) and not (allow_inf and np.isreal(v))):
            raise ValueError(f"{what}: {name} = {v} is not finite")
        if positive and not np.real(v) > 0:
            raise ValueError(f"{what}: {name} = {v} must have a positive (real part of the) "
                             "value; a swapped sign is refused, it would not make a "
                             "Butterworth ladder (and may be unstable)")
    return arr


def gm_vector_s(gm_by_ota):
    """Gm of the seven OTAs in OTAS order [S], checked: finite, real part > 0, and a complex Gm
    only with a lag (arg Gm <= 0): a phase lead is not modelled."""
    g = _per_ota(gm_by_ota, "Gm [S]", allow_complex=True, allow_scalar=False)
    lead = [name for name, v in zip(OTAS, g) if np.angle(v) > 0]
    if lead:
        raise ValueError(f"Gm [S]: {', '.join(lead)} has a phase lead (arg Gm > 0), which this model "
                         "does not take")
    return g


def _caps(c_f, what="C [F]"):
    c = np.asarray(c_f)
    if c.shape != (3,):
        raise ValueError(f"{what}: need 3 node capacitances (C1, C2, C3), got shape {c.shape}")
    if not np.issubdtype(c.dtype, np.number) or np.iscomplexobj(c):
        raise ValueError(f"{what}: values must be real numbers")
    c = c.astype(float)
    for name, v in zip(NODES, c):
        if not np.isfinite(v):
            raise ValueError(f"{what}: {name} = {v} is not finite")
        if v <= 0:
            raise ValueError(f"{what}: {name} = {v} must be > 0")
    return c


def _fp(fp_hz):
    """Pole frequency per OTA [Hz]; None or inf means no pole."""
    if fp_hz is None:
        return np.full(7, np.inf)
    return _per_ota(fp_hz, "fp [Hz]", allow_inf=True)


def _temp_k(temp_c):
    t = float(temp_c)
    if not np.isfinite(t) or t + T0_K <= 0:
        raise ValueError(f"temperature {temp_c} degC is not a physical temperature")
    return t + T0_K


# ---------------------------------------------------------------- synthesis

def omega_c(fc_hz):
    fc = float(fc_hz)
    if not np.isfinite(fc) or fc <= 0:
        raise ValueError(f"fc = {fc_hz} Hz must be finite and > 0")
    return 2 * np.pi * fc


def caps_f(gm_s, fc_hz):
    """Node capacitances per side of eq. (1): C1 = C3 = gm/omega_c, C2 = 2 gm/omega_c [F]."""
    gm = float(gm_s)
    if not np.isfinite(gm) or gm <= 0:
        raise ValueError(f"gm = {gm_s} S must be finite and > 0")
    wc = omega_c(fc_hz)
    return np.array([PROTOTYPE["c1_f"], PROTOTYPE["l2_h"], PROTOTYPE["c3_f"]]) * gm / wc


def equal_gm_s(gm_s):
    """The seven Gm of eq. (1): every integrator gm, Gin = 2 gm (OTA_UNITS) [S]."""
    gm = float(gm_s)
    if not np.isfinite(gm) or gm <= 0:
        raise ValueError(f"gm = {gm_s} S must be finite and > 0")
    return {k: OTA_UNITS[k] * gm for k in OTAS}


def node_ota_cap_f(c_in_unit_f, c_out_unit_f):
    """OTA capacitance on each ladder node (3,) [F] from one unit's input and output
    capacitance (per side, the convention above), counted through OTA_NODES and OTA_UNITS.
    Node 1 carries 2 inputs (Gt1, G21) and 4 output units (Gin x2, Gt1, G12); nodes 2
    and 3 carry 2 inputs and 2 outputs each. Gin's input sits on the filter's input."""
    cin, cout = float(c_in_unit_f), float(c_out_unit_f)
    if not (np.isfinite(cin) and np.isfinite(cout)) or cin < 0 or cout < 0:
        raise ValueError(f"OTA capacitances must be finite and >= 0: {c_in_unit_f}, "
                         f"{c_out_unit_f}")
    c = np.zeros(3)
    for k, (n_in, n_out) in OTA_NODES.items():
        if n_in != "in":
            c[n_in - 1] += OTA_UNITS[k] * cin
        c[n_out - 1] += OTA_UNITS[k] * cout
    return c


def mim_caps_f(c_node_f, c_ota_f, c_wire_f):
    """MIM capacitance a node needs (3,) [F]: the node's capacitance less its OTAs' and its
    wiring's (each per side, scalars broadcast). Fails, naming the node, where that
    leaves <= 0."""
    c_node = _caps(c_node_f, "node C [F]")
    parts = []
    for what, v in (("OTA C [F]", c_ota_f), ("wiring C [F]", c_wire_f)):
        a = np.broadcast_to(np.asarray(v, dtype=float), (3,))
        if not np.all(np.isfinite(a)) or np.any(a < 0):
            raise ValueError(f"{what}: {a} must be finite and >= 0")
        parts.append(a)
    mim = c_node - parts[0] - parts[1]
    for name, m, cn, co, cw in zip(NODES, mim, c_node, *parts):
        if m <= 0:
            raise ValueError(f"{name}: node capacitance {cn:.4g} F less OTA {co:.4g} F and "
                             f"wiring {cw:.4g} F leaves {m:.4g} F of MIM (must be > 0)")
    return mim


def one_side_scaled_c_f(c_node_f, c_mim_f, node, factor=0.5):
    """Node capacitances (3,) [F] with the MIM capacitor of one side of `node` (1, 2 or 3)
    scaled by `factor` (DR-5's fault: 0.5). With the common mode held by the CMFB the two
    sides move in opposite directions, so the node acts as the mean of its sides:
    C_eff = C_node - (1 - factor) C_mim / 2."""
    c = _caps(c_node_f, "node C [F]").copy()
    mim = np.broadcast_to(np.asarray(c_mim_f, dtype=float), (3,))
    if node not in (1, 2, 3):
        raise ValueError(f"node must be 1, 2 or 3, got {node!r}")
    if not np.isfinite(factor) or factor < 0:
        raise ValueError(f"factor = {factor} must be finite and >= 0")
    if not np.all(np.isfinite(mim)) or np.any(mim < 0) or np.any(mim > c):
        raise ValueError(f"MIM C [F] {mim} must be finite, >= 0 and within the node's C")
    c[node - 1] -= (1 - factor) * mim[node - 1] / 2
    return _caps(c, "node C [F]")


# ---------------------------------------------------------------- state space

def state_space(gm_by_ota, c_f, fp_hz=None):
    """State space (A, B, C, D) of eq. (2). States: v1, v2, v3, then the output current of
    every OTA whose Gm has a finite pole fp (OTAS order). Complex Gm gives complex A, B."""
    gm = gm_vector_s(gm_by_ota)
    c = _caps(c_f)
    fp = _fp(fp_hz)
    poled = [i for i in range(7) if np.isfinite(fp[i])]
    n = 3 + len(poled)
    dtype = complex if np.iscomplexobj(gm) else float
    a = np.zeros((n, n), dtype=dtype)
    b = np.zeros((n, 1), dtype=dtype)
    for i, k in enumerate(OTAS):
        n_in, n_out = OTA_NODES[k]
        row = n_out - 1
        sgn = OTA_SIGNS[k]
        if i in poled:
            s = 3 + poled.index(i)
            wp = 2 * np.pi * fp[i]
            a[s, s] = -wp
            if n_in == "in":
                b[s, 0] = wp * gm[i]
            else:
                a[s, n_in - 1] = wp * gm[i]
            a[row, s] += sgn / c[row]
        elif n_in == "in":
            b[row, 0] += sgn * gm[i] / c[row]
        else:
            a[row, n_in - 1] += sgn * gm[i] / c[row]
    cm = np.zeros((1, n))
    cm[0, 2] = 1.0
    d = np.zeros((1, 1))
    return a, b, cm, d


def poles_hz(gm_by_ota, c_f, fp_hz=None):
    """Eigenvalues of A divided by 2 pi [Hz] (complex)."""
    a = state_space(gm_by_ota, c_f, fp_hz)[0]
    return np.linalg.eigvals(a) / (2 * np.pi)


Q_MAX = 5.0       # the largest pole quality factor taken as a filter (the Butterworth's is 1)


def check_stable(gm_by_ota, c_f, fp_hz=None, q_max=Q_MAX):
    """Raise ValueError when a pole of the ladder has a real part >= 0 (unstable), or a quality
    factor |p|/(2|Re p|) above q_max: a ladder that rings so near oscillation is no filter, and
    its -3 dB point is no cutoff (with an OTA pole below about 1.5 fc the ladder oscillates)."""
    p = poles_hz(gm_by_ota, c_f, fp_hz)
    if np.any(p.real >= 0):
        raise ValueError(f"the ladder is unstable: poles {np.round(p, 1)} Hz")
    q = np.abs(p) / (2 * np.abs(p.real))
    if np.max(q) > q_max:
        raise ValueError(f"the ladder is near oscillation (unstable margin): a pole's Q is {np.max(q):.3g} "
                         f"> {q_max:g} (poles {np.round(p, 1)} Hz)")
    return p


def _solve(a, rhs, f_hz):
    """x(f) = (j 2 pi f I - A)^-1 rhs for every f; rhs (n, m) -> (nf, n, m)."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if f.ndim != 1 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and >= 0 Hz")
    n = a.shape[0]
    m = (2j * np.pi * f)[:, None, None] * np.eye(n) - a[None, :, :]
    return np.linalg.solve(m, np.broadcast_to(rhs, (f.size,) + rhs.shape))


def transfer(f_hz, gm_by_ota, c_f, fp_hz=None):
    """Complex H(j 2 pi f) = v3/vin of eq. (2) at each f_hz (array like f_hz)."""
    a, b, cm, d = state_space(gm_by_ota, c_f, fp_hz)
    x = _solve(a, b.astype(complex), f_hz)
    h = (cm @ x)[:, 0, 0] + d[0, 0]
    return h.reshape(np.shape(f_hz)) if np.ndim(f_hz) else h[0]


def dc_gain(gm_by_ota, c_f, fp_hz=None):
    """H(0) = -C A^-1 B + D (eq. 3)."""
    a, b, cm, d = state_space(gm_by_ota, c_f, fp_hz)
    return (-(cm @ np.linalg.solve(a, b)) + d)[0, 0]


def butterworth_magnitude(f_hz, fc_hz):
    """|H| of the ideal third-order Butterworth: 1/sqrt(1 + (f/fc)^6)."""
    return 1.0 / np.sqrt(1.0 + (np.asarray(f_hz, dtype=float) / fc_hz) ** 6)


def fc_3db_hz(gm_by_ota, c_f, fp_hz=None, points_per_decade=40):
    """Lowest frequency where |H| = |H(0)|/sqrt(2) [Hz]: a log-spaced scan brackets the
    first crossing, brentq solves it on ln f to 1e-14. Fails on an unstable ladder or
    where no crossing exists."""
    check_stable(gm_by_ota, c_f, fp_hz)
    h0 = abs(dc_gain(gm_by_ota, c_f, fp_hz))
    if not np.isfinite(h0) or h0 == 0:
        raise ValueError(f"DC gain {h0} is not finite and non-zero")
    lam = np.abs(np.linalg.eigvals(state_space(gm_by_ota, c_f, fp_hz)[0])) / (2 * np.pi)
    f_lo, f_hi = lam.min() * 1e-3, lam.max() * 1e3
    grid = np.logspace(np.log10(f_lo), np.log10(f_hi),
                       int(points_per_decade * np.log10(f_hi / f_lo)) + 2)

    def excess(lnf):
        return np.abs(transfer(np.exp(lnf), gm_by_ota, c_f, fp_hz)) ** 2 / h0 ** 2 - 0.5

    e = excess(np.log(grid))
    idx = np.nonzero((e[:-1] > 0) & (e[1:] <= 0))[0]
    if idx.size == 0:
        raise ValueError("no -3 dB crossing between "
                         f"{f_lo:.3g} and {f_hi:.3g} Hz")
    i = idx[0]
    lnf = brentq(lambda x: float(excess(x)), np.log(grid[i]), np.log(grid[i + 1]),
                 xtol=1e-14, rtol=4 * np.finfo(float).eps, maxiter=200)
    return float(np.exp(lnf))


def gain_at(f_hz, gm_by_ota, c_f, fp_hz=None):
    """|H(f)|; the specification's passband reference is F_REF_HZ = 200 kHz."""
    return np.abs(transfer(f_hz, gm_by_ota, c_f, fp_hz))


def gain_200khz(gm_by_ota, c_f, fp_hz=None):
    """|H(200 kHz)|, the passband gain of the row input_noise."""
    return float(gain_at(F_REF_HZ, gm_by_ota, c_f, fp_hz))


# ---------------------------------------------------------------- sensitivities

def cutoff_sensitivities(gm_by_ota, c_f, fp_hz=None, rel_step=SENS_STEP):
    """{name: d ln fc / d ln x} for the seven Gm (OTAS) and C1, C2, C3, by central
    differences: x -> x exp(+-rel_step), fc from fc_3db_hz. Error O(rel_step^2)."""
    if not (np.isfinite(rel_step) and 0 < rel_step <= 0.05):
        raise ValueError(f"rel_step = {rel_step} must lie in (0, 0.05]")
    gm = gm_vector_s(gm_by_ota)
    c = _caps(c_f)
    out = {}
    up, dn = np.exp(rel_step), np.exp(-rel_step)
    for i, k in enumerate(OTAS):
        g1, g2 = gm.copy(), gm.copy()
        g1[i] *= up
        g2[i] *= dn
        out[k] = np.log(fc_3db_hz(g1, c, fp_hz) / fc_3db_hz(g2, c, fp_hz)) / (2 * rel_step)
    for j, name in enumerate(NODES):
        c1, c2 = c.copy(), c.copy()
        c1[j] *= up
        c2[j] *= dn
        out[name] = np.log(fc_3db_hz(gm, c1, fp_hz) / fc_3db_hz(gm, c2, fp_hz)) / (2 * rel_step)
    return out


# ---------------------------------------------------------------- OTA pole and phase

def cutoff_shift_from_pole(fp_hz, gm_by_ota, c_f, otas=OTAS):
    """(fc with a pole fp_hz in the Gm of every OTA named in `otas`) / (fc without) - 1."""
    fp = float(fp_hz)
    if not (np.isfinite(fp) and fp > 0):
        raise ValueError(f"fp = {fp_hz} Hz must be finite and > 0")
    bad = [k for k in otas if k not in OTAS]
    if bad or not otas:
        raise ValueError(f"otas must be a non-empty subset of {OTAS}, got {otas}")
    fps = {k: (fp if k in otas else np.inf) for k in OTAS}
    return fc_3db_hz(gm_by_ota, c_f, fps) / fc_3db_hz(gm_by_ota, c_f) - 1.0


def pole_from_phase_hz(phase_deg, f_hz):
    """Pole frequency whose phase at f_hz is phase_deg: fp = f / tan(-phase) [Hz]
    (a phase of 0 gives inf: no pole). Only a lag, -90 < phase <= 0, is a pole."""
    ph = np.asarray(phase_deg, dtype=float)
    if not np.all(np.isfinite(ph)):
        raise ValueError(f"phase {phase_deg} deg is not finite")
    if np.any(ph > 0) or np.any(ph <= -90):
        raise ValueError(f"phase {phase_deg} deg: only a lag in (-90, 0] deg is modelled "
                         "(a one-pole Gm); a phase lead is refused")
    with np.errstate(divide="ignore"):
        return np.where(ph == 0, np.inf, f_hz / np.tan(np.radians(-ph)))


def cutoff_shift_from_phase(phase_deg, gm_by_ota, c_f):
    """Cutoff shift (fraction) when each OTA's Gm lags by phase_deg at the ladder's own fc
    (scalar for every OTA, or 7 values / a dict over OTAS): each phase is turned into the
    one pole of pole_from_phase_hz at that fc."""
    fc0 = fc_3db_hz(gm_by_ota, c_f)
    if isinstance(phase_deg, dict):
        ph = _per_ota(phase_deg, "phase [deg]", positive=False)
    else:
        ph = np.broadcast_to(np.asarray(phase_deg, dtype=float), (7,)).copy()
    fp = pole_from_phase_hz(ph, fc0)
    return fc_3db_hz(gm_by_ota, c_f, fp) / fc0 - 1.0


# ---------------------------------------------------------------- noise

def _noise_psd(a, b_nodes, cm, f_hz, s_i):
    """sum_k |cm (jw - A)^-1 b_k|^2 S_k(f); b_nodes (n, m), s_i (m, nf) -> (nf,)."""
    x = _solve(a, b_nodes.astype(complex), f_hz)          # (nf, n, m)
    z = (cm.astype(complex) @ x)[:, 0, :]                  # (nf, m)
    return np.sum(np.abs(z) ** 2 * s_i.T, axis=1)


def ota_noise_current_psd(f_hz, gm_s, xi, fk_hz, temp_c):
    """Eq. (4): S_i = 4 k T xi Gm (1 + f_k/f) [A^2/Hz], with Gm its magnitude."""
    f = np.asarray(f_hz, dtype=float)
    if np.any(f <= 0):
        raise ValueError("noise frequencies must be > 0 Hz")
    return 4 * K_B * _temp_k(temp_c) * xi * np.abs(gm_s) * (1 + fk_hz / f)


def _noise_params(xi, fk_hz):
    x = _per_ota(xi, "xi")
    fk = _per_ota(fk_hz, "flicker corner [Hz]", positive=False)
    if np.any(fk < 0):
        raise ValueError(f"flicker corner [Hz] {fk} must be >= 0")
    return x, fk


def output_noise_psd(f_hz, gm_by_ota, c_f, xi, fk_hz, temp_c, fp_hz=None):
    """Differential output noise PSD at v3 [V^2/Hz] from eq. (4) of the seven OTAs, each
    injected into its output node (after any Gm pole: the OTA's noise is white at its
    output). xi, fk_hz: scalar, 7 values or dict over OTAS."""
    gm = gm_vector_s(gm_by_ota)
    c = _caps(c_f)
    x, fk = _noise_params(xi, fk_hz)
    a, _, cm, _ = state_space(gm, c, fp_hz)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    bn = np.zeros((a.shape[0], 7))
    s = np.zeros((7, f.size))
    for i, k in enumerate(OTAS):
        node = OTA_NODES[k][1] - 1
        bn[node, i] = 1.0 / c[node]
        s[i] = ota_noise_current_psd(f, gm[i], x[i], fk[i], temp_c)
    return _noise_psd(a, bn, cm, f, s)


def network_noise_psd(f_hz, y_s, c_f, sources, temp_c, out_node):
    """Output noise PSD [V^2/Hz] of a general gm-C network C v' = -Y v + i_n (same
    conventions; n nodes): sources is a list of (node, gm_s, xi, fk_hz), each a current
    of eq. (4) into that node (0-based); out_node the node read. One node with Y = G and
    one source (0, G, 1, 0) is the RC of the noise test."""
    y = np.atleast_2d(np.asarray(y_s, dtype=float))
    c = np.atleast_1d(np.asarray(c_f, dtype=float))
    n = c.size
    if y.shape != (n, n) or not np.all(np.isfinite(y)):
        raise ValueError(f"Y must be a finite {n}x{n} matrix, got {y.shape}")
    if not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise ValueError(f"C {c} must be finite and > 0")
    if not sources:
        raise ValueError("no noise source given")
    nodes = [out_node] + [src[0] for src in sources]
    if any(not isinstance(k, (int, np.integer)) or not 0 <= k < n for k in nodes):
        raise ValueError(f"node indices {nodes} must be integers in 0..{n - 1}")
    a = -y / c[:, None]
    cm = np.zeros((1, n))
    cm[0, out_node] = 1.0
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    bn = np.zeros((n, len(sources)))
    s = np.zeros((len(sources), f.size))
    for j, (node, g, xi, fk) in enumerate(sources):
        if not (np.isfinite(g) and g > 0 and np.isfinite(xi) and xi > 0 and fk >= 0):
            raise ValueError(f"noise source {j}: gm {g}, xi {xi}, fk {fk} out of range")
        bn[node, j] = 1.0 / c[node]
        s[j] = ota_noise_current_psd(f, g, xi, fk, temp_c)
    return _noise_psd(a, bn, cm, f, s)


def integrate_psd(psd_of_f, f_lo_hz, f_hi_hz, points_per_decade=200):
    """integral_{f_lo}^{f_hi} S(f) df [V^2] on a log grid: Simpson's rule on S f d ln f."""
    if not (0 < f_lo_hz < f_hi_hz and np.isfinite(f_hi_hz)):
        raise ValueError(f"band {f_lo_hz}..{f_hi_hz} Hz is not 0 < f_lo < f_hi")
    npts = int(points_per_decade * np.log10(f_hi_hz / f_lo_hz)) | 1
    npts = max(npts, 201)
    lnf = np.linspace(np.log(f_lo_hz), np.log(f_hi_hz), npts)
    f = np.exp(lnf)
    psd = psd_of_f(f)
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("noise PSD not finite and >= 0 over the band")
    return float(simpson(psd * f, x=lnf))


def output_noise_v2(gm_by_ota, c_f, xi, fk_hz, temp_c, fp_hz=None, band_hz=NOISE_BAND_HZ):
    """Differential output noise at v3 integrated over band_hz (1 kHz-20 MHz) [V^2]."""
    return integrate_psd(lambda f: output_noise_psd(f, gm_by_ota, c_f, xi, fk_hz, temp_c,
                                                    fp_hz), *band_hz)


def input_noise_vrms(gm_by_ota, c_f, xi, fk_hz, temp_c, g_ac=1.0, fp_hz=None,
                     band_hz=NOISE_BAND_HZ, f_ref_hz=F_REF_HZ):
    """Eq. (5): output rms over 1 kHz-20 MHz divided by g_ac |H(200 kHz)| [Vrms]."""
    g = float(g_ac)
    if not (np.isfinite(g) and 0 < g <= 1):
        raise ValueError(f"g_ac = {g_ac} must lie in (0, 1]")
    vout = np.sqrt(output_noise_v2(gm_by_ota, c_f, xi, fk_hz, temp_c, fp_hz, band_hz))
    return vout / (g * float(gain_at(f_ref_hz, gm_by_ota, c_f, fp_hz)))


def rule_noise_v2(xi, temp_c, c1_f):
    """The plan's rule of thumb (architecture §7): output noise ~ 5.5 xi k T / C1 [V^2]."""
    return 5.5 * xi * K_B * _temp_k(temp_c) / c1_f


# ---------------------------------------------------------------- report

def report_lines(gm_s=6.9e-6, fc_hz=1.1e6, xi=2.0, temp_k=358.0, cap_factor=1.1):
    """The figures of docs/models.md (ladder section), one `name = value` a line."""
    g = equal_gm_s(gm_s)
    c = caps_f(gm_s, fc_hz)
    temp_c = temp_k - T0_K
    lines = [f"c1_pf = {c[0] * 1e12:.4f}", f"c2_pf = {c[1] * 1e12:.4f}",
             f"fc_model_hz = {fc_3db_hz(g, c):.6e}"]
    for k, v in cutoff_sensitivities(g, c).items():
        lines.append(f"s_{k} = {v:+.6f}")
    for r in (10, 20, 90):
        lines.append(f"shift_pole_{r}fc_pct = {100 * cutoff_shift_from_pole(r * fc_hz, g, c):+.3f}")
        lines.append(f"shift_pole_{r}fc_no_gin_pct = "
                     f"{100 * cutoff_shift_from_pole(r * fc_hz, g, c, OTAS[1:]):+.3f}")
        lines.append(f"rule_1p7_{r}fc_pct = {100 * 1.7 / r:+.3f}")
    lines.append(f"shift_phase_m0p16deg_pct = {100 * cutoff_shift_from_phase(-0.16, g, c):+.4f}")
    cn = c * cap_factor
    v2 = output_noise_v2(g, cn, xi, 0.0, temp_c)
    lines += [f"noise_c1_pf = {cn[0] * 1e12:.4f}",
              f"noise_gain_200khz = {gain_200khz(g, cn):.6f}",
              f"noise_out_uvrms = {np.sqrt(v2) * 1e6:.2f}",
              f"noise_in_uvrms = {input_noise_vrms(g, cn, xi, 0.0, temp_c) * 1e6:.2f}",
              f"noise_out_over_xi_kt_c1 = {v2 / (xi * K_B * temp_k / cn[0]):.4f}",
              f"rule_5p5_uvrms = {np.sqrt(rule_noise_v2(xi, temp_c, cn[0])) * 1e6:.2f}"]
    for node in (1, 2, 3):
        cs = one_side_scaled_c_f(c, c, node)
        lines.append(f"shift_half_side_C{node}_pct = {100 * (fc_3db_hz(g, cs) / fc_hz - 1):+.2f}")
    return lines


def main():
    print("\n".join(report_lines()))


if __name__ == "__main__":
    main()
