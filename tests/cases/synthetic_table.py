"""Synthetic gm/ID tables for the look-up's tests (docs/tables.md section 7).

A made-up device whose every quantity is known in closed form, so that an interpolated
value can be held against the exact one: log ID = 20 VGS - 2 VSB + 0.1 VDS - ln(L/1 um)
(+ ln 1e-9 A), linear in each axis (in log L for L), which the look-up's cubic on the
logarithm reproduces exactly; gm/ID falls as 30/(1 + (VGS/0.5)^2) V^-1, so its maximum,
30 V^-1, is at VGS = 0. Written by tests; not a model of any kit's device.
"""
import json

import numpy as np

from jelly_gm import tables

L_M = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)
VDS_V = (0.2, 0.6, 1.0, 1.65, 3.0)
VSB_V = (0.0, 0.5, 1.0, 1.5)
VGS_V = tuple(np.round(np.arange(0.0, 1.5001, 0.01), 6))
W_M = 10e-6


def exact(quantity, l_m, vds_v, vsb_v, vgs_v):
    """The synthetic device's quantity in closed form (per device of W_M)."""
    log_id = 20 * vgs_v - 2 * vsb_v + 0.1 * vds_v - np.log(l_m / 1e-6) + np.log(1e-9)
    gm_id = 30.0 / (1.0 + (vgs_v / 0.5) ** 2)
    id_a = np.exp(log_id)
    values = {"id_a": id_a, "gm_id_per_v": gm_id, "gm_s": gm_id * id_a, "gds_s": id_a * 0.05,
              "gmb_s": 0.3 * gm_id * id_a, "cgg_f": 1e-14 * (1 + vgs_v), "cgs_f": 7e-15 * (1 + vgs_v),
              "cgd_f": 1e-16 * (vgs_v - 0.7), "vth_v": 0.6 + 0.1 * vsb_v + 0 * vgs_v,
              "sid_a2_hz": 4 * 1.38e-23 * 300 * 0.7 * gm_id * id_a,
              "sfl_a2_hz": 1e-10 * id_a ** 2 / (l_m * 1e6), "gamma": 0.7 + 0 * vgs_v,
              "gm_gds": gm_id / 0.05, "ft_hz": gm_id * id_a / (2 * np.pi * 1e-14 * (1 + vgs_v)),
              "fk_hz": 1e-10 * id_a / (l_m * 1e6) / (4 * 1.38e-23 * 300 * 0.7 * gm_id),
              "ic": id_a / (1e-7 * 1e-6 / l_m)}
    return values[quantity]


def meta(device="sg13_hv_nmos", corner="tt", kit_name="ihp-sg13g2"):
    return {"device": device, "corner": corner, "process": corner, "temp_c": 27.0, "vdd_v": 3.3,
            "w_m": W_M, "ng": 1, "l_m": list(L_M), "vds_v": list(VDS_V), "vsb_v": list(VSB_V),
            "vgs_v": list(VGS_V), "vds_fit_v": 1.65, "ef": 1.0, "kit": kit_name,
            "ngspice": "ngspice-45", "changelog": "synthetic", "mos_models_sha256": "0" * 64,
            "built_utc": "2026-12-21 00:00:00", "made_by": "tests/cases/synthetic_table.py"}


def write(path, device="sg13_hv_nmos", corner="tt", kit_name="ihp-sg13g2", m=None):
    """Write a synthetic table; returns its path."""
    m = m or meta(device, corner, kit_name)
    grids = np.meshgrid(np.array(m["l_m"]), np.array(m["vds_v"]), np.array(m["vsb_v"]),
                        np.array(m["vgs_v"]), indexing="ij")
    arrays = {k: exact(k, *grids) for k in tables.ARRAYS}
    n = np.full((len(m["l_m"]), len(m["vsb_v"])), 1.3)
    ispec = np.outer(1e-7 * 1e-6 / np.array(m["l_m"]), np.ones(len(m["vsb_v"])))
    tables.save_table(path, m, arrays, n, ispec)
    return path
