"""Hand equations of the trimmed OTA (docs/ota.md sections 2 and 3; architecture plan section 2.3).

The pair M1/M2 and the degeneration M3 work in weak inversion with a common bulk, so
each is a conductance a = I_s exp(V_G/(n U_T)) between the x = exp(-V/U_T) of its ends.
With a tail of I_tail/2 into each source and M3 between the sources (gate on the input
common mode) the pair's differential current is

    i1 - i2 = I_tail * 2 rho sinh(u) / (1 + 2 rho cosh(u)),   u = v_id / (2 n U_T),

where rho = (W/L)_deg / (W/L)_pair is the degeneration ratio of docs/ota.md eq. (1).
Small signal: Gm = (I_tail/2) / (N n U_T) with N = 1 + 1/(2 rho)  (eq. 2). The tail is
I_tail = 2 (tail_each/ref) I_u (k0 + code)  (eq. 3). All quantities in SI units.
"""
import numpy as np

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C


def ut_v(temp_c):
    """Thermal voltage kT/q at temp_c."""
    return K_B * (np.asarray(temp_c, dtype=float) + 273.15) / Q_E


def slope_factor(vg1_v, id1_a, vg2_v, id2_a, temp_c):
    """Weak-inversion slope factor n from two operating points of one device."""
    ratio = np.asarray(id2_a, dtype=float) / np.asarray(id1_a, dtype=float)
    if np.any(ratio <= 0) or np.any(ratio == 1):
        raise ValueError("two distinct currents of one sign are needed")
    return np.abs(np.asarray(vg2_v) - np.asarray(vg1_v)) / (ut_v(temp_c) * np.abs(np.log(ratio)))


def degeneration_ratio(w_deg_m, l_deg_m, w_pair_m, l_pair_m):
    """rho of eq. (1): the one degeneration device between the sources against one pair device."""
    return (w_deg_m / l_deg_m) / (w_pair_m / l_pair_m)


def degeneration_factor(rho):
    """N = 1 + 1/(2 rho)  (eq. 2)."""
    rho = np.asarray(rho, dtype=float)
    if np.any(rho <= 0):
        raise ValueError("rho must be positive")
    return 1.0 + 1.0 / (2.0 * rho)


def tail_current_a(iu_a, k0, code, tail_each_over_ref):
    """I_tail = 2 (tail_each/ref) I_u (k0 + code), both sides together  (eq. 3)."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 31)):
        raise ValueError("the trim code is 0..31")
    return 2.0 * tail_each_over_ref * iu_a * (k0 + code)


def gm_s(itail_a, n, ut, rho):
    """Differential transconductance (i_outp - i_outn)/v_id = (I_tail/2)/(N n U_T)  (eq. 2)."""
    return (np.asarray(itail_a) / 2.0) / (degeneration_factor(rho) * n * ut)


def supply_current_a(iu_a, k0, code, tail_each_over_ref, cmfb_tail_over_ref):
    """I_DD = I_dac (1 + 2 tail_each/ref + 2 cmfb/ref), I_dac = I_u (k0 + code)  (eq. 4)."""
    idac_a = iu_a * (k0 + np.asarray(code))
    return idac_a * (1.0 + 2.0 * tail_each_over_ref + 2.0 * cmfb_tail_over_ref)


def transfer(u, rho):
    """(i1 - i2)/I_tail of the weak-inversion degenerated pair against u = v_id/(2 n U_T)."""
    u = np.asarray(u, dtype=float)
    return 2.0 * rho * np.sinh(u) / (1.0 + 2.0 * rho * np.cosh(u))


def thd_db(rho, vpk_v, n, ut, harmonics=(2, 3, 4, 5), points=1024):
    """THD of the output current for a sine of vpk_v peak differential (eq. 5), harmonics 2..5."""
    t = np.arange(points) / points
    i = transfer(vpk_v * np.sin(2 * np.pi * t) / (2 * n * ut), rho)
    spec = np.abs(np.fft.rfft(i))
    return 20 * np.log10(np.sqrt(np.sum(spec[list(harmonics)] ** 2)) / spec[1])


def gm_from_gmid_s(itail_a, gm_id_per_v, rho):
    """Gm = (I_tail/2)(gm/I_D)/N, with gm/I_D of one pair device at I_tail/2 (eq. 2)."""
    return (np.asarray(itail_a) / 2.0) * gm_id_per_v / degeneration_factor(rho)


def agrees(measured, hand, tol):
    """True when measured/hand - 1 lies within +-tol; a non-finite value, a hand figure that is
    not positive, or a measured figure of the other sign is never agreement."""
    measured, hand = float(measured), float(hand)
    if not (np.isfinite(measured) and np.isfinite(hand)) or hand <= 0 or measured <= 0:
        return False
    return abs(measured / hand - 1.0) <= tol
