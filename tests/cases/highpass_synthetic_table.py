"""Synthetic gm/ID tables of a weak-inversion device for the high-pass tests (jelly_gm/highpass.py,
eq. 3-4). Made up, not a model of the kit's devices: per device of W_M = 10 um

    ID = I0 (1 um / L) e^(VGS / (n U_T)) (1 - e^(-VDS / U_T)) e^(-2 VSB),  n = N_SLOPE, 27 C,

with gm = ID / (n U_T), so the current at VGS = 0 that eq. (4) reads is known in closed form and
I_0 of a diode of width W and length L is I0 (W / W_M) (1 um / L). The other quantities are
those of tests/cases/synthetic_table.py. Written by tests into their own tmp folders.
"""
import importlib.util
from pathlib import Path

import numpy as np

from jelly_gm import tables

_spec = importlib.util.spec_from_file_location("synthetic_table", Path(__file__).with_name("synthetic_table.py"))
syn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syn)

N_SLOPE = 1.4
TEMP_C = 27.0
UT_V = tables.K_B * (TEMP_C + 273.15) / tables.Q_E
L_M = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)
VDS_V = (0.05, 0.1, 0.2, 0.45, 1.0, 1.65)
VSB_V = (0.0, 0.5, 1.0, 1.5)
VGS_V = tuple(np.round(np.arange(0.0, 1.5001, 0.01), 6))
W_M = 10e-6


def id_a(i0_a, l_m, vds_v, vsb_v, vgs_v):
    return (i0_a * (1e-6 / l_m) * np.exp(vgs_v / (N_SLOPE * UT_V)) * (1 - np.exp(-vds_v / UT_V))
            * np.exp(-2.0 * vsb_v))


def write(path, i0_a, device="sg13_hv_nmos", corner="tt"):
    """A table of the device above with I0 = i0_a (A at W_M, L = 1 um); returns its path."""
    m = syn.meta(device, corner)
    m.update({"l_m": list(L_M), "vds_v": list(VDS_V), "vsb_v": list(VSB_V), "vgs_v": list(VGS_V),
              "temp_c": TEMP_C, "w_m": W_M, "made_by": "tests/cases/highpass_synthetic_table.py"})
    grids = np.meshgrid(np.array(L_M), np.array(VDS_V), np.array(VSB_V), np.array(VGS_V), indexing="ij")
    arrays = {k: syn.exact(k, *grids) for k in tables.ARRAYS}
    arrays["id_a"] = id_a(i0_a, *grids)
    arrays["gm_s"] = arrays["id_a"] / (N_SLOPE * UT_V)
    arrays["gm_id_per_v"] = np.full_like(arrays["id_a"], 1.0 / (N_SLOPE * UT_V))
    n = np.full((len(L_M), len(VSB_V)), N_SLOPE)
    ispec = np.outer(1e-7 * 1e-6 / np.array(L_M), np.ones(len(VSB_V)))
    tables.save_table(path, m, arrays, n, ispec)
    return path
