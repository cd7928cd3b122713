"""Cutoff of the channel filter from the data rate (jelly-gm: architecture, §2.1).

Manchester coding (*An Energy Efficient RF Transceiver for Wireless Microsensor Networks*,
§2.2.4 Coding) sends every bit as two chips of opposite sign, so the baseband sits between
R/2 and R and a chip lasts T_c = 1/(2R). The channel filter is a third-order Butterworth
low-pass of cutoff f_c, normalised

    H(s) = 1 / ((s + 1)(s^2 + s + 1)),   s = p / (2 pi f_c).

The rule of this module: f_c is the lowest cutoff at which that filter keeps the worst-case
eye of a fixed Manchester sequence at >= 90 % of the chip swing.

The sequence: N_BITS bits from numpy's default_rng(SEED), each bit b sent as the chips
(-1, +1) for b = 1 and (+1, -1) for b = 0 (IEEE 802.3's convention; the eye does not depend
on it). The filter: scipy.signal's analog Butterworth (butter(3, 2 pi f_c, analog=True)) in
state space, made discrete with a zero-order hold (scipy.signal.cont2discrete) at
PHASES_PER_CHIP steps a chip; the chips are constant over a chip, so the hold is exact and
the response is the continuous one at every step. The filter starts at rest at t = 0.

The eye: the chip k is read at t = k T_c + d. The delay d is searched over one chip after the
filter's delay on the response's grid of step Delta = T_c / P (P = PHASES_PER_CHIP):
d_j = (round(tau_g / Delta) + j) Delta, j = 0 ... P - 1, where tau_g = 2 / (2 pi f_c) is the
group delay of H at DC (1 s for each of the two sections of the normalised H). At each d_j

    eye(d) = (min of y over the +1 chips - max of y over the -1 chips) / 2,

2 being the chip swing; chips read before the start-up transient has decayed (the first
max(SKIP_CHIPS, 20 / (2 pi f_c T_c)) chips, e^-10 of the slow pair's envelope) and chips
read after the sequence's end are left out. The eye at f_c is the largest eye(d): the eye at
the best sampling phase.

The cutoff: eye(f_c) is scanned on a geometric grid of SCAN_POINTS cutoffs from
SCAN_LO x R to SCAN_HI x R; the lowest grid step where the eye crosses eye_min from below
brackets the root, and scipy's brentq finds it there. The eye need not be monotonic in f_c
(the Butterworth overshoot rings), so the search is for the lowest crossing, not for any
crossing. The result says whether the eye rose at every scan step from the bracket up
(CutoffResult.monotonic) and whether it stayed >= eye_min at every scan point above the
crossing (CutoffResult.holds_above). A root between two scan points is the lowest one only
if the eye crosses once inside that step (3.33 % wide with the defaults). A scan that never
reaches eye_min, or starts above it, fails.

    jelly-gm cutoff --rate 1e6          the rule, the eye, the cutoff, build/eye_1e+06bps.png
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import brentq

SEED = 20261221
N_BITS = 400
PHASES_PER_CHIP = 128
SKIP_CHIPS = 20
ORDER = 3
EYE_MIN = 0.9
SCAN_LO = 0.3            # x R
SCAN_HI = 4.0            # x R
SCAN_POINTS = 80
CHIP_SWING = 2.0         # chips of +-1


class FilterError(ValueError):
    """A rate, cutoff or sequence the rule can't use."""


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FilterError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise FilterError(f"{name} = {value!r} must be a positive finite number")
    return value


def sequence_bits(n_bits=N_BITS, seed=SEED):
    """The fixed-seed bit sequence (0/1 integers) of the rule."""
    if int(n_bits) < 8:
        raise FilterError(f"n_bits = {n_bits} is too short for an eye (8 bits or more)")
    return np.random.default_rng(seed).integers(0, 2, int(n_bits))


def manchester_chips(bits):
    """Manchester chips of +-1, two a bit: 1 -> (-1, +1), 0 -> (+1, -1)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise FilterError("bits must be a non-empty one-dimensional sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise FilterError("bits must be 0 or 1")
    first = np.where(bits == 1, -1.0, 1.0)
    return np.column_stack((first, -first)).ravel()


def butterworth_ss(fc_hz):
    """State space (A, B, C, D) of the analog third-order Butterworth low-pass of cutoff fc_hz."""
    fc_hz = _positive("fc_hz", fc_hz)
    b, a = signal.butter(ORDER, 2 * np.pi * fc_hz, btype="low", analog=True)
    return signal.tf2ss(b, a)


def filtered_chips(chips, rate_bps, fc_hz, phases=PHASES_PER_CHIP):
    """(t_s, y): the filter's output on a grid of `phases` steps a chip, from t = 0 (at rest)
    to the end of the sequence, for chips held over T_c = 1/(2 rate_bps) each."""
    rate_bps = _positive("rate_bps", rate_bps)
    chips = np.asarray(chips, dtype=float)
    if int(phases) != phases or phases < 8:
        raise FilterError(f"phases = {phases!r} must be a whole number of steps a chip, 8 or more")
    tc_s = 1.0 / (2.0 * rate_bps)
    dt_s = tc_s / int(phases)
    a, b, c, d, _ = signal.cont2discrete(butterworth_ss(fc_hz), dt_s, method="zoh")
    p = int(phases)
    n = a.shape[0]
    # within a chip of value u from the state x0 at its start: x(j) = a^j x0 + sum_{m<j} a^m b u
    powers = [a]
    for _ in range(p - 1):
        powers.append(a @ powers[-1])
    powers = np.array(powers)                                       # a^1 ... a^P
    gain = np.cumsum(np.concatenate(([b], powers[:-1] @ b)), axis=0)  # sum_{m<j} a^m b, j = 1 ... P
    out_free = (c @ powers)[:, 0, :]                                # c a^j
    out_forced = (c @ gain)[:, 0, 0] + d.item()                     # c sum a^m b (+ d, zero here)
    starts = np.zeros((chips.size, n))                              # the state at each chip's start
    x = np.zeros(n)
    for k, chip in enumerate(chips[:-1]):
        x = powers[-1] @ x + gain[-1][:, 0] * chip
        starts[k + 1] = x
    y = np.concatenate(([0.0], (starts @ out_free.T + np.outer(chips, out_forced)).ravel()))
    return np.arange(y.size) * dt_s, y


def group_delay_s(fc_hz):
    """Group delay at DC of the Butterworth of cutoff fc_hz: sum over its normalised poles p_k
    of Re(-1/p_k), over 2 pi fc; 2 / (2 pi fc) for the third order."""
    _, poles, _ = signal.buttap(ORDER)
    return float(np.sum(np.real(-1.0 / poles))) / (2 * np.pi * _positive("fc_hz", fc_hz))


def skip_chips(rate_bps, fc_hz):
    """Chips read before the start-up transient has decayed (module docstring)."""
    tc_s = 1.0 / (2.0 * _positive("rate_bps", rate_bps))
    return int(max(SKIP_CHIPS, np.ceil(20.0 / (2 * np.pi * _positive("fc_hz", fc_hz) * tc_s))))


def eye_from_response(y, chips, phases, delay_steps, skip):
    """(best eye fraction, best delay step, eye at every delay step) of a response y on a grid
    of `phases` steps a chip (y[0] at t = 0), chip k read at step k*phases + delay, for delay
    = delay_steps ... delay_steps + phases - 1; chips before `skip` and chips whose last delay
    falls past the response's end left out."""
    chips = np.asarray(chips, dtype=float)
    y = np.asarray(y, dtype=float)
    p = int(phases)
    delays = int(delay_steps) + np.arange(p)
    # chips read inside the response at every delay of the search
    k = np.arange(int(skip), chips.size)
    k = k[k * p + delays[-1] < y.size]
    ones, zeros = chips[k] > 0, chips[k] < 0
    if not ones.any() or not zeros.any():
        raise FilterError("the sequence leaves no +1 or no -1 chip to read: make it longer")
    read = y[k[None, :] * p + delays[:, None]]                      # (delay, chip)
    eyes = (read[:, ones].min(axis=1) - read[:, zeros].max(axis=1)) / CHIP_SWING
    best = int(np.argmax(eyes))
    return float(eyes[best]), int(delay_steps) + best, eyes


def eye_fraction(rate_bps, fc_hz, bits=None, phases=PHASES_PER_CHIP, detail=False):
    """Worst-case vertical eye opening over the chip swing at the best sampling phase, for the
    Manchester sequence of `bits` (default: sequence_bits()) at rate_bps through the Butterworth
    low-pass of cutoff fc_hz. With detail=True: a dict with the eye, the best sampling delay
    (s after the chip's start), the response and the grid."""
    rate_bps = _positive("rate_bps", rate_bps)
    fc_hz = _positive("fc_hz", fc_hz)
    chips = manchester_chips(sequence_bits() if bits is None else bits)
    t_s, y = filtered_chips(chips, rate_bps, fc_hz, phases)
    dt_s = t_s[1]
    skip = skip_chips(rate_bps, fc_hz)
    if skip >= chips.size - 4:
        raise FilterError(f"{chips.size} chips leave nothing after the {skip}-chip start-up at "
                          f"fc = {fc_hz:g} Hz, rate = {rate_bps:g} b/s")
    delay_steps = int(round(group_delay_s(fc_hz) / dt_s))
    eye, best, eyes = eye_from_response(y, chips, phases, delay_steps, skip)
    if not detail:
        return eye
    return {"eye_fraction": eye, "sample_delay_s": best * dt_s, "t_s": t_s, "y": y,
            "chips": chips, "chip_s": 1.0 / (2.0 * rate_bps), "skip_chips": skip,
            "eye_by_delay": eyes, "delay_s": (delay_steps + np.arange(int(phases))) * dt_s}


@dataclass
class CutoffResult:
    rate_bps: float
    fc_hz: float
    eye_fraction: float
    eye_min: float
    monotonic: bool          # the eye never falls on the scan grid from the step below the crossing up
    holds_above: bool        # the eye stays >= eye_min at every scan point above the crossing
    scan_fc_hz: np.ndarray
    scan_eye: np.ndarray


def lowest_crossing(eye_of_fc, fcs_hz, eye_min, xtol_hz):
    """(fc, eye at fc, index of the scan step above it, scan eyes): the lowest fc on the rising
    grid fcs_hz where eye_of_fc crosses eye_min from below, found by brentq inside the first
    grid step whose upper end holds eye >= eye_min; fc is moved up by xtol_hz where brentq's
    root sits a hair below. Fails when no point of the grid holds, or the first one does."""
    fcs_hz = np.asarray(fcs_hz, dtype=float)
    if fcs_hz.ndim != 1 or fcs_hz.size < 2 or np.any(np.diff(fcs_hz) <= 0):
        raise FilterError("the scan grid must rise with two points or more")
    eyes = np.array([eye_of_fc(f) for f in fcs_hz])
    above = np.flatnonzero(eyes >= eye_min)
    if above.size == 0:
        raise FilterError(f"the eye stays below {eye_min} up to {fcs_hz[-1]:g} Hz (best {eyes.max():.3f})")
    i = int(above[0])
    if i == 0:
        raise FilterError(f"the eye is {eyes[0]:.3f} >= {eye_min} already at the scan's lowest cutoff "
                          f"{fcs_hz[0]:g} Hz: start the scan lower")
    fc = brentq(lambda f: eye_of_fc(f) - eye_min, fcs_hz[i - 1], fcs_hz[i], xtol=xtol_hz, rtol=1e-12)
    eye = eye_of_fc(fc)
    if eye < eye_min:
        fc += xtol_hz
        eye = eye_of_fc(fc)
    if eye < eye_min:
        raise FilterError(f"brentq's root {fc:g} Hz gives an eye {eye:.6f} below {eye_min}")
    return float(fc), float(eye), i, eyes


def cutoff(rate_bps, eye_min=EYE_MIN, bits=None, phases=PHASES_PER_CHIP,
           scan_lo=SCAN_LO, scan_hi=SCAN_HI, scan_points=SCAN_POINTS, xtol_rel=1e-6):
    """The lowest cutoff whose worst-case eye is >= eye_min (module docstring), with the scan."""
    rate_bps = _positive("rate_bps", rate_bps)
    try:
        eye_min = float(eye_min)
    except (TypeError, ValueError):
        raise FilterError(f"eye_min = {eye_min!r} is not a number") from None
    if not 0 < eye_min < 1:
        raise FilterError(f"eye_min = {eye_min!r} must lie between 0 and 1 (a fraction of the swing)")
    fcs = rate_bps * np.geomspace(scan_lo, scan_hi, int(scan_points))
    fc, eye, i, eyes = lowest_crossing(lambda f: eye_fraction(rate_bps, f, bits, phases), fcs, eye_min,
                                       xtol_rel * fcs[-1] / scan_hi)
    monotonic = bool(np.all(np.diff(eyes[i - 1:]) >= 0.0))
    holds_above = bool(np.all(eyes[i:] >= eye_min))
    return CutoffResult(rate_bps, fc, eye, eye_min, monotonic, holds_above, fcs, eyes)


def cutoff_hz(rate_bps, eye_min=EYE_MIN, **kw):
    """The lowest Butterworth cutoff (Hz) whose worst-case eye is >= eye_min of the chip swing."""
    return cutoff(rate_bps, eye_min, **kw).fc_hz


def eye_plot(rate_bps, fc_hz, path, bits=None):
    """Eye diagram PNG (matplotlib, Agg) of the filtered sequence at fc_hz, two chips wide,
    the best sampling instant marked; returns the path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = eye_fraction(rate_bps, fc_hz, bits, detail=True)
    tc, t, y = d["chip_s"], d["t_s"], d["y"]
    p = PHASES_PER_CHIP
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    start = d["skip_chips"]
    # windows of two chips centred on each chip's sampling instant
    centre = int(round(d["sample_delay_s"] / t[1]))
    for k in range(start, d["chips"].size - 2):
        lo = k * p + centre - p
        if lo < 0 or lo + 2 * p + 1 > y.size:
            continue
        ax.plot((t[lo: lo + 2 * p + 1] - t[lo]) / tc - 1.0, y[lo: lo + 2 * p + 1],
                color="tab:blue", lw=0.4, alpha=0.3)
    ax.axvline(0.0, color="tab:red", lw=0.8)
    ax.axhline(0.0, color="grey", lw=0.5)
    ax.set_xlabel("time from the best sampling instant (chips)")
    ax.set_ylabel("filter output (chip = ±1)")
    ax.set_title(f"Manchester eye, {rate_bps:g} b/s, Butterworth order {ORDER}, fc = {fc_hz / 1e6:.4g} MHz: "
                 f"eye {d['eye_fraction']:.3f}", fontsize=8)
    fig.subplots_adjust(bottom=0.2)
    fig.text(0.01, 0.01, f"jelly_gm.filters.eye_fraction: {d['chips'].size // 2} bits, seed {SEED}, "
             f"{p} phases a chip", fontsize=6)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path
