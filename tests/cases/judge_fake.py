"""A test double of ngspice for the judge (tests/test_judge.py): it answers each schematic bench of
jelly_gm/judge.py from a table of figures in place of a simulation. Own test input, not a model of the OTA.

The deck's corner is read from its MOS model section (`.lib cornerMOShv.lib mos_<process>`, one process a
corner of the specification) and its code from I_ref (`.param ... iref=...`) against the cell's
i_ref_a(cell, code, b) at that corner. Gm at a code is gm_s[corner][code] (the table's codes; others by
linear interpolation in the code), the phase at fc phase_deg for every code, THD thd_db, the replica's
error replica_err_pct, the cell's supply current idd_a, every device saturated. `fail_on` names a bench
(ota_thd, ota_op, ...) whose run raises kit.KitError as a failed ngspice run would; `garble` names one
whose output lacks a figure (the runner's parse then raises)."""
import math
import re

import numpy as np

from jelly_gm import kit, otasim

_LIB = re.compile(r"^\.lib cornerMOShv\.lib mos_([a-z]+)", re.M)
_IREF = re.compile(r"iref=([0-9.eE+-]+)")
_VID = re.compile(r"vid=([0-9.eE+-]+)")
_VA = re.compile(r" va=([0-9.eE+-]+)")
_DCM = re.compile(r"dcm=([0-9.eE+-]+)")


class FakeNgspice:
    def __init__(self, cell, gm_s, phase_deg=-0.2, thd_db=-60.0, replica_err_pct=0.0, idd_a=2e-6, fail_on=None,
                 garble=None, cm_slope_per_v=0.0):
        self.cell, self.gm_s, self.phase_deg, self.thd_db = cell, gm_s, phase_deg, thd_db
        self.replica_err_pct, self.idd_a, self.fail_on, self.garble = replica_err_pct, idd_a, fail_on, garble
        self.idd_gen_a = 10 * idd_a / 20       # the NBIAS generator: 10 sinks of I_tail/16 against ~1.25 I_tail
        self.cm_slope_per_v = cm_slope_per_v
        self.runs = []
        self.process_of = {c["process"]: c["name"] for c in kit.corners()}

    def _corner_code(self, text):
        proc = _LIB.search(text).group(1)
        corner = self.process_of[proc]
        iref = float(_IREF.search(text).group(1))
        b = self.cell["bench"]["bias_factor"][corner]
        units = self.cell["bench"]["units_by_code"]
        code = min(range(len(units)), key=lambda c: abs(otasim.i_ref_a(self.cell, c, b) / iref - 1))
        return corner, code

    def _gm(self, corner, code):
        table = self.gm_s[corner]
        codes = sorted(table)
        return float(np.interp(code, codes, [table[c] for c in codes]))

    def __call__(self, text, workdir, names):
        bench = text.splitlines()[0].split(":")[0].lstrip("* ").strip()
        self.runs.append(bench)
        if self.fail_on == bench:
            raise kit.KitError(f"ngspice failed in {workdir} (a test double's failed run)")
        corner, code = self._corner_code(text)
        g = self._gm(corner, code)
        ph = self.phase_deg if not isinstance(self.phase_deg, dict) else self.phase_deg[corner]
        out = {}
        if bench == "ota_ac2":
            f_lo = float(re.search(r"ac lin 3 (\S+) (\S+)", text).group(1))
            f_hi = float(re.search(r"ac lin 3 (\S+) (\S+)", text).group(2))
            out = {"f_lo_hz": f_lo, "f_hi_hz": f_hi, "gm_re_s": g, "gm_im_s": 0.0,
                   "gfc_re_s": g * math.cos(math.radians(ph)), "gfc_im_s": g * math.sin(math.radians(ph))}
        elif bench == "ota_ac":
            dcm = float(_DCM.search(text).group(1))
            out = {"gm_re_s": g * (1 + self.cm_slope_per_v * dcm), "gm_im_s": 0.0}
        elif bench in ("ota_dc", "ota_held"):
            vid = float(_VID.search(text).group(1))
            out = {"idiff_a": g * vid * (1 + self.replica_err_pct / 100), "v_s1_v": 1.9, "v_x_v": 1.9,
                   "v_g3_v": 1.4, "v_g3h_track_v": 1.4, "v_g3h_held_v": 1.4}
        elif bench == "ota_thd":
            va = float(_VA.search(text).group(1))
            h1 = 2 * g * va
            out = {"h1a_a": h1, "h1_a": h1, "h2_a": 0.0, "h3_a": h1 * 10 ** (self.thd_db / 20), "h4_a": 0.0,
                   "h5_a": 0.0}
        elif bench == "ota_op":
            out = {"idd_a": self.idd_a, "v_s1_v": 1.9, "v_x_v": 1.9, "v_g3_v": 1.4, "idd_gen_a": self.idd_gen_a,
                   "v_nbias_v": 0.86}
            for n in names:
                q = n.rsplit("_", 1)[1]
                if q in ("ids", "vds", "vdss", "vgt", "vgs"):
                    out[n] = {"ids": 1e-7, "vds": 0.6, "vdss": 0.1, "vgt": -0.05, "vgs": 0.7}[q]
        else:
            raise kit.KitError(f"the test double has no answer for the bench {bench!r}")
        if self.garble == bench:
            out.pop(names[0], None)
        missing = [n for n in names if n not in out]
        if missing:
            raise kit.KitError(f"ngspice printed no {', '.join(missing)} in {workdir} (test double)")
        return {n: out[n] for n in names}


def line_from_model(full):
    """A line test double: the model's own tau (settling ln(10 jump/step) tau), no simulation."""
    def line_sim(cell, netlist_path, corner, k, code_from, code_to, step_rel, workdir, run=None):
        tau = full["line"]["tau_s"]
        return {"t_settle_s": tau * math.log(10 * full["line"]["sar_jump_rel"] / step_rel), "tau_s": tau,
                "i_end_a": 1e-6, "runs": 1}
    return line_sim


def gm_table(full):
    """{corner: {code: Gm}} of the full model's Gm(code) at every code."""
    return {n: dict(enumerate(c["gm_code_s"])) for n, c in full["corners"].items()}


def spread_from_model(full, factor=1.0, sigma=None):
    """A stand-in of jelly_gm.match.contributions: the model's sigma/mean times factor (or sigma where given;
    "missing": no sigma in the answer), split into two groups, no simulation."""
    def spread_sim(cell, netlist_path, corner, iref_a, workdir, outputs="held", run=None):
        if sigma == "missing":
            return {"groups": [], "outputs": outputs, "runs": 1}
        s = full["spread"]["per_ota"] * factor if sigma is None else sigma
        g = [{"group": "degen", "sigma_rel": s * 0.8}, {"group": "shifter", "sigma_rel": s * 0.6}] \
            if isinstance(s, float) and s == s and s > 0 else []
        return {"sigma_over_mean": s, "groups": g, "outputs": outputs, "corner": corner, "runs": 1}
    return spread_sim
