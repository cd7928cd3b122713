"""Look-up in the gm/ID tables (architecture plan section 3, stage `lookup`; docs/tables.md
section 4).

A query names a device, a corner, a quantity, the channel length L, VDS and VSB (default
0 V; voltages as magnitudes, as in the tables), and one of VGS, the inversion level IC,
gm/ID or the current density ID/W (A/um). The table is interpolated in two steps:

1. across L (on log L), VDS and VSB: the cubic through the 4 x 4 x 4 grid points around the
   query (on each axis the Lagrange cubic of its four nearest grid points, their product
   across the three), for every VGS of the grid at once; at each VGS where the quantity is
   positive on all those points it is interpolated as its logarithm (currents, gm/ID and fT
   vary exponentially), elsewhere (cgd, which changes sign, and the numerical noise of gm
   below 1e-18 A) as it is. A cubic spline through four points is that cubic: it is the
   spline scipy's RegularGridInterpolator (method "cubic") solves for on the same block
   (up to c096c03 the look-up called it, and its iterative solve came within about 3e-4 of
   the exact spline; tests/cases/scipy_lookup.py keeps that reading as the tests' reference);
2. along VGS: a cubic spline (scipy's CubicSpline) of that curve. For IC the VGS is found
   where the curve of IC (or of ID/W), increasing in VGS, takes the asked value; for gm/ID on the part
   of the curve above its weak-inversion maximum, taken as its running minimum (a point
   that does not fall below every point before it, a ripple of the float32 table in the
   flat weak-inversion part, is left out). Both
   use only the points whose current is above the tables' floor (ID_FLOOR_A at W = 10 um,
   below which PSP's gm is not the channel's) and whose gm is positive.

n and I_spec (per L and VSB) are read the same way across L and VSB on their logarithm.

A Table keeps what repeats: the Lagrange weights of each (L, VDS, VSB), the curve of each
(quantity, L, VDS, VSB) and its spline along VGS, in caches of at most CACHE_SIZE entries each
(256 for the splines)
(least recently used dropped first); a table file rebuilt is read anew (table()). value() and
vgs_at() take arrays: of VGS, IC, gm/ID or ID/W (one curve, the points along it), and of L,
VDS and VSB (broadcast together, one curve per distinct point); an array in gives an array out.

Quantities that scale with the width come out per micrometre of width (the table's device
is W = 10 um wide). A request outside the grid raises QueryError naming the axis and the
bound: L, VDS, VSB and VGS against the grid, IC and gm/ID against the range the curve at
that L, VDS and VSB reaches; a VGS whose current lies below the tables' floor fails too.
In an array the first value that fails is named.

    jelly-gm lookup sg13_hv_pmos tt gm_id_per_v --l 1e-6 --vds 0.9 --vsb 0.9 --ic 0.05
"""
import math
from collections import OrderedDict
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from jelly_gm import kit, tables

TABLES_DIR = kit.project_root() / "build" / "tables"
QUANTITIES = {**{f"{k}_per_um": f"{u}/um" for k, u in tables.UNITS.items() if k in tables.PER_WIDTH},
              **{k: u for k, u in tables.UNITS.items() if k not in tables.PER_WIDTH},
              "vgs_v": "V", "n": "1", "ispec_a_per_um": "A/um"}
CACHE_SIZE = 2048        # entries of each of a Table's caches (a curve is 331 floats, 2.6 kB)


class QueryError(ValueError):
    """A request the tables can't answer: outside the grid, an unknown name, no table."""


class _Cache:
    """A dict of at most `size` entries; the least recently used goes first."""

    def __init__(self, size=CACHE_SIZE):
        self.size, self.d = size, OrderedDict()

    def get(self, key, make):
        d = self.d
        try:
            d.move_to_end(key)
            return d[key]
        except KeyError:
            pass
        val = make()
        d[key] = val
        if len(d) > self.size:
            d.popitem(last=False)
        return val


def lagrange4(nodes, x):
    """Weights of the cubic through four nodes at x (what a cubic spline through four points
    is); at a node the weights are exactly one and zeros."""
    a, b, c, d = nodes.tolist() if isinstance(nodes, np.ndarray) else (float(v) for v in nodes)
    x = float(x)
    xa, xb, xc, xd = x - a, x - b, x - c, x - d
    return np.array([xb * xc * xd / ((a - b) * (a - c) * (a - d)),
                     xa * xc * xd / ((b - a) * (b - c) * (b - d)),
                     xa * xb * xd / ((c - a) * (c - b) * (c - d)),
                     xa * xb * xc / ((d - a) * (d - b) * (d - c))])


def interp_block(block, w):
    """The cubic of a block (4, 4, 4, ...) with weights w (4, 4, 4) across its first three
    axes: on the logarithm where the block is positive at all 64 points, as it is elsewhere."""
    positive = np.all(block > 0, axis=(0, 1, 2)).ravel()
    flat = block.reshape(64, -1)
    wf = w.reshape(64)
    lin = wf @ flat
    logv = np.exp(wf @ np.log(np.where(flat > 0, flat, 1.0)))
    return np.where(positive, logv, lin).reshape(block.shape[3:])


def _is_scalar(*xs):
    return all(np.ndim(x) == 0 for x in xs if x is not None)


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
        self.log_l = np.log(self.l_m)
        self._weights = _Cache()
        self._axis = _Cache()
        self._curves = _Cache()
        self._splines = _Cache(256)
        self._inverses = _Cache(256)
        self._slopes = _Cache()

    # ---- the grid's bounds ----
    def _where(self):
        return f"{self.meta['device']} at {self.meta['corner']}"

    def _check(self, axis, value, grid, unit):
        """value (a number or an array) inside the grid's range, clipped onto it; past it
        QueryError names the axis, the (first) value and the bound."""
        lo, hi = float(grid[0]), float(grid[-1])
        lo_tol, hi_tol = lo - 1e-9 * max(abs(lo), 1e-12), hi + 1e-9 * max(abs(hi), 1e-12)
        if np.ndim(value) == 0:
            value = float(value)
            if not math.isfinite(value):
                raise QueryError(f"{axis} = {value} is not a number")
            if value < lo_tol:
                self._out_of_range(axis, value, unit, "below", "lower", lo)
            if value > hi_tol:
                self._out_of_range(axis, value, unit, "above", "upper", hi)
            return min(max(value, lo), hi)
        value = np.asarray(value, float)
        flat = value.ravel()
        for v in flat[~np.isfinite(flat)][:1]:
            raise QueryError(f"{axis} = {v} is not a number")
        for v in flat[flat < lo_tol][:1]:
            self._out_of_range(axis, float(v), unit, "below", "lower", lo)
        for v in flat[flat > hi_tol][:1]:
            self._out_of_range(axis, float(v), unit, "above", "upper", hi)
        return np.clip(value, lo, hi)

    def _out_of_range(self, axis, value, unit, side, end, bound):
        raise QueryError(f"{axis} = {value:g} {unit} is {side} the table's {end} bound {bound:g} {unit} ({self._where()})")

    @staticmethod
    def _block(grid, value):
        """The four grid indices around value (the nearest four where it lies near an end)."""
        i = int(np.searchsorted(grid, value)) - 2
        return slice(min(max(i, 0), len(grid) - 4), min(max(i, 0), len(grid) - 4) + 4)

    def weights(self, l_m, vds_v, vsb_v):
        """(L block, VDS block, VSB block, weights 4 x 4 x 4) of a point inside the grid (its
        values already checked), cached, and each axis's weights cached on their own."""
        def make():
            (sl, wl), (sd, wd), (ss, ws) = (self._axis_weights("l", l_m), self._axis_weights("vds", vds_v),
                                            self._axis_weights("vsb", vsb_v))
            return sl, sd, ss, wl[:, None, None] * wd[None, :, None] * ws[None, None, :]
        return self._weights.get((l_m, vds_v, vsb_v), make)

    def _axis_weights(self, axis, value):
        def make():
            grid = {"l": self.l_m, "vds": self.vds_v, "vsb": self.vsb_v}[axis]
            sl = self._block(grid, value)
            if axis == "l":
                return sl, lagrange4(self.log_l[sl], math.log(value))
            return sl, lagrange4(grid[sl], value)
        return self._axis.get((axis, value), make)

    def columns(self, key, l_m, vds_v, vsb_v, cols=slice(None)):
        """The table's array `key` (its own unit, W = 10 um) interpolated across L, VDS, VSB at
        a checked point, at the VGS columns cols only (all by default; not cached)."""
        sl, sd, ss, w = self.weights(l_m, vds_v, vsb_v)
        return interp_block(self.arrays[key][sl, sd, ss, cols], w)

    def _raw_curve(self, key, l_m, vds_v, vsb_v):
        """The array `key` at every VGS at a checked point, cached (read-only)."""
        def make():
            out = self.columns(key, l_m, vds_v, vsb_v)
            out.flags.writeable = False
            return out
        return self._curves.get((key, l_m, vds_v, vsb_v), make)

    # ---- step 1: the curve against VGS at the query's L, VDS, VSB ----
    def curve(self, quantity, l_m, vds_v, vsb_v=0.0):
        """(VGS grid, the quantity at every VGS of the grid) at L, VDS, VSB."""
        key, scale = self._key(quantity)
        l_m, vds_v, vsb_v = self._point(l_m, vds_v, vsb_v)
        return self.vgs_v, self._raw_curve(key, l_m, vds_v, vsb_v) / scale

    def _point(self, l_m, vds_v, vsb_v):
        return (self._check("l", l_m, self.l_m, "m"), self._check("vds", vds_v, self.vds_v, "V"),
                self._check("vsb", vsb_v, self.vsb_v, "V"))

    def _key(self, quantity):
        if quantity not in QUANTITIES or quantity in ("vgs_v", "n", "ispec_a_per_um"):
            raise QueryError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity.endswith("_per_um"):
            return quantity[: -len("_per_um")], self.w_um
        return quantity, 1.0

    # ---- step 2: along VGS ----
    def vgs_at(self, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None, id_curve=None):
        """The VGS of the query: given, or where the curve takes the asked IC, gm/ID or
        current density ID/W (A/um); id_curve, the ID/W curve at L, VDS, VSB, is taken for
        compatibility (the curve is cached). Any argument may be an array (broadcast)."""
        given = [x is not None for x in (vgs_v, ic, gm_id, id_w)]
        if sum(given) != 1:
            raise QueryError("give exactly one of vgs, ic, gm_id and id_w")
        name, target = next((n, x) for n, x in (("vgs", vgs_v), ("ic", ic), ("gm_id", gm_id), ("id_w", id_w))
                            if x is not None)
        return self._each(l_m, vds_v, vsb_v, target, lambda p, t: self._vgs_one(p, name, t))

    def _each(self, l_m, vds_v, vsb_v, target, fn):
        """fn(checked point, targets) over the broadcast arrays, one call per distinct point."""
        if _is_scalar(l_m, vds_v, vsb_v):
            return fn(self._point(l_m, vds_v, vsb_v), target)
        l_m, vds_v, vsb_v, target = np.broadcast_arrays(*(np.asarray(x, float) for x in (l_m, vds_v, vsb_v, target)))
        pts = self._point(l_m, vds_v, vsb_v)
        out = np.empty(l_m.shape)
        groups = {}
        for idx in np.ndindex(l_m.shape):
            groups.setdefault((float(pts[0][idx]), float(pts[1][idx]), float(pts[2][idx])), []).append(idx)
        for p, idxs in groups.items():
            sel = tuple(np.array(ix) for ix in zip(*idxs))
            out[sel] = fn(p, target[sel])
        return out

    def _vgs_one(self, p, name, target):
        """VGS at a checked point p for target (a number or an array) of the given kind."""
        if name == "vgs":
            return self._check("vgs", target, self.vgs_v, "V")
        vgs, y, spline = self._inverse(name, p)
        if name == "id_w":
            t = np.log(self._check("id_w", target, np.exp(y[[0, -1]]), "A/um"))
        elif name == "ic":
            t = np.log(self._check("ic", target, np.exp(y[[0, -1]]), ""))
        else:
            t = -self._check("gm_id", target, -y[[-1, 0]], "1/V")
        if np.ndim(t) == 0:
            return self._solve(vgs, y, t, spline)
        return np.array([self._solve(vgs, y, float(x), spline) for x in t.ravel()]).reshape(t.shape)

    def _inverse(self, name, p):
        """(VGS, rising y, y's spline) of the curve that is inverted for IC, gm/ID or ID/W at
        the checked point p: ln ID/W, ln IC, or -gm/ID above its maximum; cached."""
        return self._inverses.get((name, p), lambda: self._make_inverse(name, p))

    def _make_inverse(self, name, p):
        id_a = self._raw_curve("id_a", *p) / self.w_um
        on = (id_a * self.w_um >= tables.ID_FLOOR_A) & (self._raw_curve("gm_s", *p) > 0)
        vgs_all = self.vgs_v
        if name == "id_w":
            vgs, y = vgs_all[on], np.log(id_a[on])
            if len(y) < 4 or np.any(np.diff(y) <= 0):
                raise QueryError(f"ID does not rise with VGS at this L, VDS, VSB ({self._where()})")
        elif name == "ic":
            vgs, y = vgs_all[on], np.log(self._raw_curve("ic", *p)[on])
            if len(y) < 4 or np.any(np.diff(y) <= 0):
                raise QueryError(f"IC does not rise with VGS at this L, VDS, VSB ({self._where()})")
        else:
            vgs, y = vgs_all[on], self._raw_curve("gm_id_per_v", *p)[on]
            if len(y) < 4:
                raise QueryError(f"no current above the floor at this L, VDS, VSB ({self._where()})")
            k = int(np.argmax(y))
            vgs, y = vgs[k:], np.minimum.accumulate(y[k:])
            keep = np.concatenate(([True], np.diff(y) < 0))
            vgs, y = vgs[keep], -y[keep]
            if len(y) < 4:
                raise QueryError(f"gm/ID does not fall with VGS above its maximum ({self._where()})")
        return vgs, y, CubicSpline(vgs, y)

    @staticmethod
    def _solve(vgs, y, target, spline=None):
        """The VGS where the rising curve y(VGS) takes target (the cubic spline through it)."""
        spline = CubicSpline(vgs, y) if spline is None else spline
        i = int(np.clip(np.searchsorted(y, target), 1, len(y) - 1))
        lo, hi = vgs[i - 1], vgs[i]
        if spline(lo) - target > 0 or spline(hi) - target < 0:
            return float(np.interp(target, y, vgs))
        return float(brentq(lambda v: spline(v) - target, lo, hi, xtol=1e-9))

    def value(self, quantity, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None):
        """The quantity at L, VDS, VSB and one of VGS, IC, gm/ID or ID/W (SI units, per um
        of W for the width-scaled ones); any argument may be an array (broadcast), and then
        so is the answer."""
        if quantity not in QUANTITIES:
            raise QueryError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        if quantity in ("n", "ispec_a_per_um"):
            return self.slope(quantity, l_m, vsb_v)
        given = [x is not None for x in (vgs_v, ic, gm_id, id_w)]
        if sum(given) != 1:
            raise QueryError("give exactly one of vgs, ic, gm_id and id_w")
        name, target = next((n, x) for n, x in (("vgs", vgs_v), ("ic", ic), ("gm_id", gm_id), ("id_w", id_w))
                            if x is not None)
        return self._each(l_m, vds_v, vsb_v, target, lambda p, t: self._value_one(quantity, p, name, t))

    def _value_one(self, quantity, p, name, target):
        vgs = self._vgs_one(p, name, target)
        grid = self.vgs_v
        id_a = self._raw_curve("id_a", *p) / self.w_um
        floor = tables.ID_FLOOR_A / self.w_um
        low = np.atleast_1d(np.interp(vgs, grid, id_a) < floor)
        if low.any():
            bad = float(np.atleast_1d(vgs)[low][0])
            raise QueryError(f"vgs = {bad:g} V is below the tables' current floor {floor:g} A/um "
                             f"at this L, VDS, VSB, where PSP's gm is not the channel's ({self._where()})")
        if quantity == "vgs_v":
            return vgs
        key, scale = self._key(quantity)
        spline = self._splines.get((key, p), lambda: CubicSpline(grid, self._raw_curve(key, *p) / scale))
        out = spline(vgs)
        return float(out) if np.ndim(vgs) == 0 else out

    def slope(self, quantity, l_m, vsb_v=0.0):
        """n or I_spec per um of W at L and VSB (fitted on the VDS_FIT_V curve); L and VSB
        may be arrays (broadcast)."""
        which = "n" if quantity == "n" else "ispec"
        l_m = self._check("l", l_m, self.l_m, "m")
        vsb_v = self._check("vsb", vsb_v, self.vsb_v, "V")
        if _is_scalar(l_m, vsb_v):
            return self._slope_one(which, l_m, vsb_v)
        l_m, vsb_v = np.broadcast_arrays(np.asarray(l_m, float), np.asarray(vsb_v, float))
        return np.array([self._slope_one(which, float(a), float(b))
                         for a, b in zip(l_m.ravel(), vsb_v.ravel())]).reshape(l_m.shape)

    def _slope_one(self, which, l_m, vsb_v):
        def make():
            sl, ss = self._block(self.l_m, l_m), self._block(self.vsb_v, vsb_v)
            w = np.outer(lagrange4(self.log_l[sl], np.log(l_m)), lagrange4(self.vsb_v[ss], vsb_v))
            data = self.n if which == "n" else self.ispec / self.w_um
            return float(np.exp(np.sum(w * np.log(np.asarray(data[sl, ss], float)))))
        return self._slopes.get((which, l_m, vsb_v), make)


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
    """One quantity of one device at one corner (or an array of them); see the module docstring."""
    return table(device, corner, tables_dir).value(quantity, l_m, vds_v, vsb_v, vgs_v, ic, gm_id, id_w)
