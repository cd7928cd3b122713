"""The look-up as it stood at c096c03, kept as the test's reference (tests/test_speed.py).

The look-up's tables reading before the speed change, copied from jelly_gm/lookup.py and
jelly_gm/ota.py of c096c03 and not to be edited to follow later changes:
  Table.curve   the cubic across L (on log L), VDS and VSB by scipy's RegularGridInterpolator
                (method "cubic") on the 4 x 4 x 4 grid points around the query, on the logarithm
                where the block is positive at all its points, on the value (scaled to order
                one) elsewhere; scipy builds that spline anew at every call;
  Table.slope   n and I_spec per um the same way across L and VSB;
  Table.vgs_at, Table.value   along VGS by scipy's CubicSpline (and brentq), as then;
  _Dev.curve    the 4 x 4 x 4 Lagrange cubic at every VGS of the grid;
  _Dev.at       the four VGS points it uses taken from _Dev.curve over all 331 VGS.

install(exact=False) puts these functions in place of jelly_gm.lookup.Table's and
jelly_gm.ota._Dev's (for this process; the models that call them are the current ones).
With exact=False scipy solves its spline as it did then, iteratively (its default solver,
gcrotmk, within about 3e-4 of the exact spline); with exact=True it solves it directly
(scipy.sparse.linalg.spsolve): the exact spline, which a cubic through four points equals.
"""
import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.optimize import brentq
from scipy.sparse.linalg import spsolve

from jelly_gm import lookup, ota, tables

QueryError = lookup.QueryError
SOLVER = {"solver": None}          # None: scipy's default (iterative); spsolve with exact=True


def _rgi(axes, values):
    if SOLVER["solver"] is None:
        return RegularGridInterpolator(axes, values, method="cubic")
    return RegularGridInterpolator(axes, values, method="cubic", solver=SOLVER["solver"])


# ---- jelly_gm/lookup.py, class Table, at c096c03 ----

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


def _block(grid, value):
    i = int(np.searchsorted(grid, value)) - 2
    return slice(min(max(i, 0), len(grid) - 4), min(max(i, 0), len(grid) - 4) + 4)


def curve(self, quantity, l_m, vds_v, vsb_v=0.0):
    key, scale = self._key(quantity)
    l_m = _check(self, "l", l_m, self.l_m, "m")
    vds_v = _check(self, "vds", vds_v, self.vds_v, "V")
    vsb_v = _check(self, "vsb", vsb_v, self.vsb_v, "V")
    sl, sd, ss = _block(self.l_m, l_m), _block(self.vds_v, vds_v), _block(self.vsb_v, vsb_v)
    return self.vgs_v, _interp3(self.arrays[key][sl, sd, ss],
                                (np.log(self.l_m[sl]), self.vds_v[sd], self.vsb_v[ss]),
                                (np.log(l_m), vds_v, vsb_v)) / scale


def _interp3(block, axes, point):
    positive = np.all(block > 0, axis=(0, 1, 2))
    pt = np.array([point])
    scale = np.max(np.abs(block), axis=(0, 1, 2))
    scale = np.where(scale > 0, scale, 1.0)
    lin = _rgi(axes, block / scale)(pt)[0] * scale
    logv = _rgi(axes, np.log(np.where(block > 0, block, 1.0)))(pt)[0]
    return np.where(positive, np.exp(logv), lin)


def vgs_at(self, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None, id_curve=None):
    given = [x is not None for x in (vgs_v, ic, gm_id, id_w)]
    if sum(given) != 1:
        raise QueryError("give exactly one of vgs, ic, gm_id and id_w")
    if vgs_v is not None:
        return _check(self, "vgs", vgs_v, self.vgs_v, "V")
    vgs_all, id_a = id_curve or curve(self, "id_a_per_um", l_m, vds_v, vsb_v)
    on = (id_a * self.w_um >= tables.ID_FLOOR_A) & (curve(self, "gm_s_per_um", l_m, vds_v, vsb_v)[1] > 0)
    if id_w is not None:
        vgs, y = vgs_all[on], np.log(id_a[on])
        if len(y) < 4 or np.any(np.diff(y) <= 0):
            raise QueryError(f"ID does not rise with VGS at this L, VDS, VSB ({self._where()})")
        return _solve(vgs, y, np.log(_check(self, "id_w", id_w, np.exp(y[[0, -1]]), "A/um")))
    if ic is not None:
        vgs, y = curve(self, "ic", l_m, vds_v, vsb_v)
        vgs, y = vgs[on], np.log(y[on])
        if len(y) < 4 or np.any(np.diff(y) <= 0):
            raise QueryError(f"IC does not rise with VGS at this L, VDS, VSB ({self._where()})")
        return _solve(vgs, y, np.log(_check(self, "ic", ic, np.exp(y[[0, -1]]), "")))
    vgs, y = curve(self, "gm_id_per_v", l_m, vds_v, vsb_v)
    vgs, y = vgs[on], y[on]
    if len(y) < 4:
        raise QueryError(f"no current above the floor at this L, VDS, VSB ({self._where()})")
    p = int(np.argmax(y))
    vgs, y = vgs[p:], np.minimum.accumulate(y[p:])
    keep = np.concatenate(([True], np.diff(y) < 0))
    vgs, y = vgs[keep], y[keep]
    if len(y) < 4:
        raise QueryError(f"gm/ID does not fall with VGS above its maximum ({self._where()})")
    target = _check(self, "gm_id", gm_id, y[[-1, 0]], "1/V")
    return _solve(vgs, -y, -target)


def _solve(vgs, y, target):
    spline = CubicSpline(vgs, y)
    i = int(np.clip(np.searchsorted(y, target), 1, len(y) - 1))
    lo, hi = vgs[i - 1], vgs[i]
    if spline(lo) - target > 0 or spline(hi) - target < 0:
        return float(np.interp(target, y, vgs))
    return float(brentq(lambda v: spline(v) - target, lo, hi, xtol=1e-9))


def value(self, quantity, l_m, vds_v, vsb_v=0.0, vgs_v=None, ic=None, gm_id=None, id_w=None):
    if quantity not in lookup.QUANTITIES:
        raise QueryError(f"no quantity {quantity!r}; the tables hold {', '.join(lookup.QUANTITIES)}")
    if quantity in ("n", "ispec_a_per_um"):
        return slope(self, quantity, l_m, vsb_v)
    grid, id_a = curve(self, "id_a_per_um", l_m, vds_v, vsb_v)
    vgs = vgs_at(self, l_m, vds_v, vsb_v, vgs_v, ic, gm_id, id_w, id_curve=(grid, id_a))
    floor = tables.ID_FLOOR_A / self.w_um
    if np.interp(vgs, grid, id_a) < floor:
        raise QueryError(f"vgs = {vgs:g} V is below the tables' current floor {floor:g} A/um "
                         f"at this L, VDS, VSB, where PSP's gm is not the channel's ({self._where()})")
    if quantity == "vgs_v":
        return vgs
    grid, y = curve(self, quantity, l_m, vds_v, vsb_v)
    return float(CubicSpline(grid, y)(vgs))


def slope(self, quantity, l_m, vsb_v=0.0):
    l_m = _check(self, "l", l_m, self.l_m, "m")
    vsb_v = _check(self, "vsb", vsb_v, self.vsb_v, "V")
    sl, ss = _block(self.l_m, l_m), _block(self.vsb_v, vsb_v)
    data = self.n if quantity == "n" else self.ispec / self.w_um
    f = _rgi((np.log(self.l_m[sl]), self.vsb_v[ss]), np.log(data[sl, ss]))
    return float(np.exp(f(np.array([[np.log(l_m), vsb_v]]))[0]))


# ---- jelly_gm/ota.py, class _Dev, at c096c03 ----

def _lagrange4(nodes, x):
    w = np.ones(4)
    for j in range(4):
        for m in range(4):
            if m != j:
                w[j] *= (x - nodes[m]) / (nodes[j] - nodes[m])
    return w


def dev_curve(self, key, vds_v, vsb_v):
    t = self.t
    vds_v = self._check("vds", vds_v, t.vds_v, "V")
    vsb_v = self._check("vsb", vsb_v, t.vsb_v, "V")
    sl, sd, ss = _block(t.l_m, self.l_tab), _block(t.vds_v, vds_v), _block(t.vsb_v, vsb_v)
    blk = t.arrays[key][sl, sd, ss]
    w = np.einsum("i,j,k->ijk", _lagrange4(np.log(t.l_m[sl]), np.log(self.l_tab)),
                  _lagrange4(t.vds_v[sd], vds_v), _lagrange4(t.vsb_v[ss], vsb_v))
    positive = np.all(blk > 0, axis=(0, 1, 2))
    lin = np.einsum("ijk,ijkv->v", w, blk)
    logv = np.exp(np.einsum("ijk,ijkv->v", w, np.log(np.where(blk > 0, blk, 1.0))))
    out = np.where(positive, logv, lin)
    if key in tables.PER_WIDTH:
        out = out / t.w_um
    return out * self._factor(key)


def dev_at(self, keys, vgs_v, vds_v, vsb_v):
    t = self.t
    vgs_v = self._check("vgs", vgs_v, t.vgs_v, "V")
    i = int(np.clip(np.searchsorted(t.vgs_v, vgs_v) - 2, 0, len(t.vgs_v) - 4))
    wv = _lagrange4(t.vgs_v[i:i + 4], vgs_v)
    out = {}
    for key in ("id_a",) + tuple(k for k in keys if k != "id_a"):
        c = dev_curve(self, key, vds_v, vsb_v)[i:i + 4]
        out[key] = float(np.exp(wv @ np.log(c))) if np.all(c > 0) else float(wv @ c)
    floor = tables.ID_FLOOR_A / t.w_um * self.scale["i"]
    if not out["id_a"] >= floor:
        raise QueryError(f"{self.role}: vgs = {vgs_v:.4g} V, vds = {vds_v:.4g} V, vsb = {vsb_v:.4g} V "
                         f"lies below the tables' current floor {floor:.3g} A/um ({ota.MODELS[self.kind]} "
                         f"at {self.corner})")
    return out


REPLACED = {(lookup.Table, "curve"): curve, (lookup.Table, "vgs_at"): vgs_at, (lookup.Table, "value"): value,
            (lookup.Table, "slope"): slope, (ota._Dev, "curve"): dev_curve, (ota._Dev, "at"): dev_at}


def install(exact=False, monkeypatch=None):
    """Put the c096c03 reading in place of the fast one (with pytest's monkeypatch where given, so
    that it is undone after the test); exact: scipy's direct spline solve instead of its iterative."""
    SOLVER["solver"] = spsolve if exact else None
    for (cls, name), fn in REPLACED.items():
        if monkeypatch is None:
            setattr(cls, name, fn)
        else:
            monkeypatch.setattr(cls, name, fn)
