"""Look-up in the gm/ID tables (architecture plan section 3, stage `lookup`; docs/tables.md
section 4).

A query names a device, a corner, a quantity, the channel length L, VDS and VSB (default
0 V; voltages as magnitudes, as in the tables), and one of VGS, the inversion level IC,
gm/ID or the current density ID/W (A/um). The table is interpolated with scipy in two steps:

1. across L (on log L), VDS and VSB: scipy's RegularGridInterpolator, cubic, on the 4 x 4 x 4
   grid points around the query, for every VGS of the grid at once; at each VGS where the
   quantity is positive on all those points it is interpolated as its logarithm (currents,
   gm/ID and fT vary exponentially), elsewhere (cgd, which changes sign, and the numerical
   noise of gm below 1e-18 A) as it is;
2. along VGS: a cubic spline (scipy's CubicSpline) of that curve. For IC the VGS is found
   where the curve of IC (or of ID/W), increasing in VGS, takes the asked value; for gm/ID on the part
   of the curve above its weak-inversion maximum, taken as its running minimum (a point
   that does not fall below every point before it, a ripple of the float32 table in the
   flat weak-inversion part, is left out). Both
   use only the points whose current is above the tables' floor (ID_FLOOR_A at W = 10 um,
   below which PSP's gm is not the channel's) and whose gm is positive.

Quantities that scale with the width come out per micrometre of width (the table's device
is W = 10 um wide). A request outside the grid raises QueryError naming the axis and the
bound: L, VDS, VSB and VGS against the grid, IC and gm/ID against the range the curve at
that L, VDS and VSB reaches; a VGS whose current lies below the tables' floor fails too.

    jelly-gm lookup sg13_hv_pmos tt gm_id_per_v --l 1e-6 --vds 0.9 --vsb 0.9 --ic 0.05
"""
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.optimize import brentq

from jelly_gm import kit, tables

TABLES_DIR = kit.project_root() / "build" / "tables"
QUANTITIES = {**{f"{k}_per_um": f"{u}/um" for k, u in tables.UNITS.items() if k in tables.PER_WIDTH},
              **{k: u for k, u in tables.UNITS.items() if k not in tables.PER_WIDTH},
              "vgs_v": "V", "n": "1", "ispec_a_per_um": "A/um"}


class QueryError(ValueError):
    """A request the tables can't answer: outside the grid, an unknown name, no table."""


class Table:
    """One device at one corner, read from its .npz (jelly_gm/tables.py)."""

    def __init__(self, path):
        try:
            self.meta, self.arrays, self.n, self.ispec = tables.read_table(path)
        except tables.TableError as err:
            raise QueryError(str(err)) from None
        self.path = Path(path)
        m = self.meta
        self.l_m = np.asarray(m["l_m"], float)
        self.vds_v = np.asarray(m["vds_v"], float)
        self.vsb_v = np.asarray(m["vsb_v"], float)
        self.vgs_v = np.asarray(m["vgs_v"], float)
        self.w_um = m["w_m"] * 1e6
        for name, axis in (("l", self.l_m), ("vds", self.vds_v), ("vsb", self.vsb_v), ("vgs", self.vgs_v)):
            if len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise QueryError(f"{path}: the {name} axis is not rising with four points or more")

    # ---- the grid's bounds ----
    def _where(self):
        return f"{self.meta['device']} at {self.meta['corner']}"

    def _check(self, axis, value, grid, unit):
        value = float(value)
        if not np.isfinite(value):
            raise QueryError(f"{axis} = {value} is not a number")
        lo, hi = float(grid[0]), float(grid[-1])
        if value < lo - 1e-9 * max(abs(lo), 1e-12):
            raise QueryError(f"{axis} = {value:g} {unit} is below the table's lower bound {lo:g} {unit} ({self._where()})")
        if value > hi + 1e-9 * max(abs(hi), 1e-12):
            raise QueryError(f"{axis} = {value:g} {unit} is above the table's upper bound {hi:g} {unit} ({self._where()})")
        return min(max(value, lo), hi)

    @staticmethod
    def _block(grid, value):
        """The four grid indices around value (the nearest four where it lies near an end)."""
        i = int(np.searchsorted(grid, value)) - 2
        return slice(min(max(i, 0), len(grid) - 4), min(max(i, 0), len(grid) - 4) + 4)

    # ---- step 1: the curve against VGS at the query's L, VDS, VSB ----
    def curve(self, quantity, l_m, vds_v, vsb_v=0.0):
        """(VGS grid, the quantity at every VGS of the grid) at L, VDS, VSB."""
        key, scale = self._key(quantity)
        l_m = self._check("l", l_m, self.l_m, "m")
        vds_v = self._check("vds", vds_v, self.vds_v, "V")
        vsb_v = self._check("vsb", vsb_v, self.vsb_v, "V")
        sl, sd, ss = self._block(self.l_m, l_m), self._block(self.vds_v, vds_v), self._block(self.vsb_v, vsb_v)
        return self.vgs_v, self._interp3(self.arrays[key][sl, sd, ss],
                                         (np.log(self.l_m[sl]), self.vds_v[sd], self.vsb_v[ss]),
                                         (np.log(l_m), vds_v, vsb_v)) / scale

    @staticmethod
    def _interp3(block, axes, point):
        """Cubic across the block at every VGS: on the logarithm at the VGS where the block is
        positive at all its points, on the value itself elsewhere."""
        positive = np.all(block > 0, axis=(0, 1, 2))
        pt = np.array([point])
        # scipy's cubic solves its spline iteratively to an absolute tolerance (1e-6), so a
        # block of femtofarads would come out 0: interpolate it scaled to order one
        scale = np.max(np.abs(block), axis=(0, 1, 2))
        scale = np.where(scale > 0, scale, 1.0)
        lin = RegularGridInterpolator(axes, block / scale, method="cubic")(pt)[0] * scale
        logv = RegularGridInterpolator(axes, np.log(np.where(block > 0, block, 1.0)), method="cubic")(pt)[0]
        return np.where(positive, np.exp(logv), lin)

    def _key(self, quantity):
        if quantity not in QUANTITIES or quantity in ("vgs_v", "n", "ispec_a_per_um"):
            raise QueryError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity.endswith("_per_um"):
            return quantity[: -len("_per_um")], self.w_um
        return quantity, 1.0

    # ---- step 2: along VGS ----
    def vgs_at(self, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None, id_curve=None):
        """The VGS of the query: given, or where the curve takes the asked IC, gm/ID or
        current density ID/W (A/um); id_curve is the ID/W curve at L, VDS, VSB where the
        caller has it already."""
        given = [x is not None for x in (vgs_v, ic, gm_id, id_w)]
        if sum(given) != 1:
            raise QueryError("give exactly one of vgs, ic, gm_id and id_w")
        if vgs_v is not None:
            return self._check("vgs", vgs_v, self.vgs_v, "V")
        vgs_all, id_a = id_curve or self.curve("id_a_per_um", l_m, vds_v, vsb_v)
        on = (id_a * self.w_um >= tables.ID_FLOOR_A) & (self.curve("gm_s_per_um", l_m, vds_v, vsb_v)[1] > 0)
        if id_w is not None:
            vgs, y = vgs_all[on], np.log(id_a[on])
            if len(y) < 4 or np.any(np.diff(y) <= 0):
                raise QueryError(f"ID does not rise with VGS at this L, VDS, VSB ({self._where()})")
            return self._solve(vgs, y, np.log(self._check("id_w", id_w, np.exp(y[[0, -1]]), "A/um")))
        if ic is not None:
            vgs, y = self.curve("ic", l_m, vds_v, vsb_v)
            vgs, y = vgs[on], np.log(y[on])
            if len(y) < 4 or np.any(np.diff(y) <= 0):
                raise QueryError(f"IC does not rise with VGS at this L, VDS, VSB ({self._where()})")
            return self._solve(vgs, y, np.log(self._check("ic", ic, np.exp(y[[0, -1]]), "")))
        vgs, y = self.curve("gm_id_per_v", l_m, vds_v, vsb_v)
        vgs, y = vgs[on], y[on]
        if len(y) < 4:
            raise QueryError(f"no current above the floor at this L, VDS, VSB ({self._where()})")
        p = int(np.argmax(y))
        vgs, y = vgs[p:], np.minimum.accumulate(y[p:])
        keep = np.concatenate(([True], np.diff(y) < 0))
        vgs, y = vgs[keep], y[keep]
        if len(y) < 4:
            raise QueryError(f"gm/ID does not fall with VGS above its maximum ({self._where()})")
        target = self._check("gm_id", gm_id, y[[-1, 0]], "1/V")
        return self._solve(vgs, -y, -target)

    @staticmethod
    def _solve(vgs, y, target):
        """The VGS where the rising curve y(VGS) takes target (the cubic spline through it)."""
        spline = CubicSpline(vgs, y)
        i = int(np.clip(np.searchsorted(y, target), 1, len(y) - 1))
        lo, hi = vgs[i - 1], vgs[i]
        if spline(lo) - target > 0 or spline(hi) - target < 0:
            return float(np.interp(target, y, vgs))
        return float(brentq(lambda v: spline(v) - target, lo, hi, xtol=1e-9))

    def value(self, quantity, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None):
        """The quantity at L, VDS, VSB and one of VGS, IC, gm/ID or ID/W (SI units, per um
        of W for the width-scaled ones)."""
        if quantity not in QUANTITIES:
            raise QueryError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity in ("n", "ispec_a_per_um"):
            return self.slope(quantity, l_m, vsb_v)
        grid, id_a = self.curve("id_a_per_um", l_m, vds_v, vsb_v)
        vgs = self.vgs_at(l_m, vds_v, vsb_v, vgs_v, ic, gm_id, id_w, id_curve=(grid, id_a))
        floor = tables.ID_FLOOR_A / self.w_um
        if np.interp(vgs, grid, id_a) < floor:
            raise QueryError(f"vgs = {vgs:g} V is below the tables' current floor {floor:g} A/um "
                             f"at this L, VDS, VSB, where PSP's gm is not the channel's ({self._where()})")
        if quantity == "vgs_v":
            return vgs
        grid, y = self.curve(quantity, l_m, vds_v, vsb_v)
        return float(CubicSpline(grid, y)(vgs))

    def slope(self, quantity, l_m, vsb_v=0.0):
        """n or I_spec per um of W at L and VSB (fitted on the VDS_FIT_V curve)."""
        l_m = self._check("l", l_m, self.l_m, "m")
        vsb_v = self._check("vsb", vsb_v, self.vsb_v, "V")
        sl, ss = self._block(self.l_m, l_m), self._block(self.vsb_v, vsb_v)
        data = self.n if quantity == "n" else self.ispec / self.w_um
        f = RegularGridInterpolator((np.log(self.l_m[sl]), self.vsb_v[ss]), np.log(data[sl, ss]),
                                    method="cubic")
        return float(np.exp(f(np.array([[np.log(l_m), vsb_v]]))[0]))


@lru_cache(maxsize=16)
def _cached(path_text, mtime_ns):
    return Table(path_text)


def table(device, corner, tables_dir=TABLES_DIR):
    """The Table of one device and corner from tables_dir (read once while unchanged)."""
    if device not in tables.DEVICES:
        raise QueryError(f"no device {device!r}; the tables hold {', '.join(tables.DEVICES)}")
    names = [c["name"] for c in kit.corners()]
    if corner not in names:
        raise QueryError(f"no corner {corner!r} in the specification; it has {', '.join(names)}")
    path = tables.table_path(tables_dir, device, corner)
    if not path.is_file():
        raise QueryError(f"no table {path} (make tables)")
    t = _cached(str(path), path.stat().st_mtime_ns)
    if t.meta.get("device") != device or t.meta.get("corner") != corner:
        raise QueryError(f"{path} holds {t.meta.get('device')} at {t.meta.get('corner')}")
    return t


def lookup(device, corner, quantity, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None,
           id_w=None, tables_dir=TABLES_DIR):
    """One quantity of one device at one corner; see the module docstring."""
    return table(device, corner, tables_dir).value(quantity, l_m, vds_v, vsb_v, vgs_v, ic, gm_id, id_w)
