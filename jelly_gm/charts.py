"""PNG design charts from the gm/ID tables (architecture plan section 3, stage `tables`, and
docs/tables.md section 6, the charts).

For each of the kit's two 3.3 V devices (tables.DEVICES) the module draws five charts from
its five corner tables, the corner tt in solid lines and ss_hot, ff_cold, sf and fs overlaid
in thinner dashed and dotted lines of the same colour per channel length:

    gmid_ic      gm/ID (1/V) against the inversion level IC (log x)
    ft_gmid      fT (Hz, log y) against gm/ID (1/V)
    gain_gmid    intrinsic gain gm/gds (log y) against gm/ID (1/V)
    gamma_ic     thermal noise factor gamma against IC (log x)
    flicker_ic   flicker corner f_k (Hz, log y) against IC (log x)

each for three channel lengths: the device's shortest, 1 um and 4 um, at the fixed bias
VDS = 1.65 V, VSB = 0 V (magnitudes, as the tables store them: for the PMOS VSD and VBS).
L, VDS and VSB are found in each table's own grid (its metadata), never assumed by
position. A curve keeps only the points whose drain current is at or above tables.ID_FLOOR_A
(the floor of the tables' W = 10 um device, below which PSP's gm is not the channel's), whose
gm is positive and whose values are finite (and positive on a log axis); on the charts
against gm/ID, only from the gm/ID maximum up in VGS. A point above the
floor with gm <= 0 would be a current that falls as the gate opens, leakage rather than
channel current (the PMOS tables hold such points up to 5.2e-13 A, under the floor); such
points are left out, but counted, printed and listed in README.md.

Every chart carries as a footer the run that made it: the ngspice version and the sha256 of
the kit's hv MOS model files (which must be the same in all ten tables) and the build time
of the device's tt table (meta['built_utc']); docs/charts/README.md, written with the
charts, lists each PNG with the same caption. No wall-clock time of the chart run goes into
any file, and the PNGs carry no software stamp, so that a rerun on the same tables writes
the same bytes.

Nothing is written unless every table reads, every L and bias is on its grid and every
curve (device, chart, corner, L) has points to plot: a missing one raises ChartError (or
tables.TableError for an unreadable table), and main exits 1 with a one-line message.

    python3 -m jelly_gm.charts build/tables docs/charts        (make charts)
"""
import io
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402  (after the backend is chosen)
from matplotlib.lines import Line2D      # noqa: E402

from jelly_gm import kit, tables         # noqa: E402

VDS_V = 1.65                   # the charts' drain-source voltage (magnitude)
VSB_V = 0.0                    # the charts' source-bulk voltage (magnitude)
L_FIXED_M = (1.0e-6, 4.0e-6)   # channel lengths drawn besides each device's shortest
GRID_RTOL = 1e-6               # relative tolerance of a grid look-up (the grid is JSON floats)
GRID_ATOL_V = 1e-9             # absolute tolerance of a voltage look-up (for VSB = 0 V)
MIN_POINTS = 2                 # a curve with fewer points than this is no curve
FIG_SIZE_IN = (6.4, 4.4)
DPI = 100
COLOURS = ("tab:blue", "tab:red", "tab:green")          # one per L, shortest first
TT = "tt"
CORNER_STYLES = {"tt": ("-", 1.8), "ss_hot": ("--", 0.9), "ff_cold": (":", 1.1),
                 "sf": ("-.", 0.9), "fs": ((0, (6, 1.5, 1, 1.5, 1, 1.5)), 0.9)}
OTHER_STYLES = (((0, (2, 2)), 0.9), ((0, (8, 2)), 0.9))  # for a corner not named above

# name: (x array, y array, x label, y label, x log, y log, title)
CHARTS = {
    "gmid_ic": ("ic", "gm_id_per_v", "inversion level IC = ID / I_spec (1)", "gm/ID (1/V)",
                True, False, "gm/ID against inversion level"),
    "ft_gmid": ("gm_id_per_v", "ft_hz", "gm/ID (1/V)", "fT = gm / (2 pi C_gg) (Hz)",
                False, True, "transit frequency against gm/ID"),
    "gain_gmid": ("gm_id_per_v", "gm_gds", "gm/ID (1/V)", "intrinsic gain gm/gds (V/V)",
                  False, True, "intrinsic gain against gm/ID"),
    "gamma_ic": ("ic", "gamma", "inversion level IC = ID / I_spec (1)",
                 "thermal noise factor gamma = S_id / (4 k T gm) (1)",
                 True, False, "thermal noise factor against inversion level"),
    "flicker_ic": ("ic", "fk_hz", "inversion level IC = ID / I_spec (1)",
                   "flicker corner f_k (Hz)", True, True, "flicker corner against inversion level"),
}
README = "README.md"
META_KEYS = ("device", "corner", "w_m", "l_m", "vds_v", "vsb_v", "ngspice", "mos_models_sha256",
             "kit", "built_utc")


class ChartError(RuntimeError):
    """A chart can't be drawn from the tables: a table, grid point or curve is missing."""


def grid_index(values, want, what, where, atol=0.0):
    """Index of `want` in the grid `values` (a list from a table's metadata); raises ChartError
    naming the axis `what` and the table `where` when it is not on the grid."""
    values = np.asarray(values, dtype=float)
    hit = np.flatnonzero(np.isclose(values, want, rtol=GRID_RTOL, atol=atol))
    if hit.size != 1:
        raise ChartError(f"{where}: {what} not on the table's grid "
                         f"({', '.join(f'{v:g}' for v in values)})")
    return int(hit[0])


def chart_lengths_m(device):
    """The channel lengths drawn for a device: its shortest on the tables' grid, 1 um, 4 um."""
    return (min(tables.DEVICES[device]["l_m"]),) + L_FIXED_M


def corner_names():
    names = [c["name"] for c in kit.corners()]
    if not names or names[0] != TT:
        raise ChartError(f"the specification's first corner is {names[:1]}, the charts want {TT}")
    return names


def corner_style(name, i):
    return CORNER_STYLES.get(name, OTHER_STYLES[i % len(OTHER_STYLES)])


def curve(x, y, id_a, gm_s, x_log, y_log, floor_a, from_peak=False):
    """(x, y) of one VGS sweep where ID >= floor_a, gm > 0 and both values are finite (and
    positive on a log axis), in VGS order; with from_peak (x is gm/ID) only from the VGS of
    x's maximum up, the part of the sweep that design reads (below it gm/ID falls back
    towards the floor and would fold the curve)."""
    ok = (id_a >= floor_a) & (gm_s > 0) & np.isfinite(x) & np.isfinite(y)
    if x_log:
        ok &= x > 0
    if y_log:
        ok &= y > 0
    if from_peak and ok.any():
        ok &= np.arange(x.size) >= int(np.argmax(np.where(ok, x, -np.inf)))
    return x[ok], y[ok]


def um(l_m):
    return f"{l_m * 1e6:g}"


def load_device(tables_dir, device, corners):
    """{corner: (meta, arrays)} of one device, every table read and checked to be that
    device's, of the tables' width, and with the charts' L, VDS and VSB on its grid; the
    grid indices go into each meta as '_chart_index' (l list, vds, vsb)."""
    out = {}
    for name in corners:
        path = tables.table_path(tables_dir, device, name)
        meta, arrays, _, _ = tables.read_table(path)
        missing = [key for key in META_KEYS if key not in meta]
        if missing:
            raise ChartError(f"{path}: the table's metadata has no {', '.join(missing)}")
        if meta.get("device") != device or meta.get("corner") != name:
            raise ChartError(f"{path}: a table of {meta.get('device')} at {meta.get('corner')}, "
                             f"not of {device} at {name}")
        if not np.isclose(float(meta["w_m"]), tables.W_M, rtol=GRID_RTOL):
            raise ChartError(f"{path}: W = {float(meta['w_m']) * 1e6:g} um; the current floor "
                             f"{tables.ID_FLOOR_A:g} A holds for W = {tables.W_M * 1e6:g} um")
        i_l = [grid_index(meta["l_m"], l_m, f"L = {um(l_m)} um", path)
               for l_m in chart_lengths_m(device)]
        j = grid_index(meta["vds_v"], VDS_V, f"VDS = {VDS_V:g} V", path, GRID_ATOL_V)
        k = grid_index(meta["vsb_v"], VSB_V, f"VSB = {VSB_V:g} V", path, GRID_ATOL_V)
        meta["_chart_index"] = (i_l, j, k)
        meta["_path"] = str(path)
        out[name] = (meta, arrays)
    return out


def run_text(sets):
    """The footer's run text from the tables of all devices ({device: {corner: (meta, _)}}),
    with the build time of each device's tt table: {device: text}. The ngspice version and
    the model files' sha256 must agree across every table."""
    seen = {(m["ngspice"], m["mos_models_sha256"], m["kit"])
            for per in sets.values() for m, _ in per.values()}
    if len(seen) != 1:
        raise ChartError("the tables come from different runs (ngspice, kit or model sha256 "
                         f"differ: {sorted(seen)}); make tables again")
    ngspice, sha, kit_name = seen.pop()
    out = {}
    for device, per in sets.items():
        tt = per[TT][0]
        out[device] = (f"make charts from make tables, {ngspice}, kit {kit_name} models sha256 "
                       f"{sha[:12]}, built {tt['built_utc']} UTC; VDS = {VDS_V:g} V, "
                       f"VSB = {VSB_V:g} V, W = {float(tt['w_m']) * 1e6:g} um")
    return out


def chart_curves(per, device, chart):
    """[(corner, l_m, x, y)] of one chart, every curve with at least MIN_POINTS points."""
    x_key, y_key, _, _, x_log, y_log, _ = CHARTS[chart]
    out = []
    for name, (meta, arrays) in per.items():
        i_l, j, k = meta["_chart_index"]
        for l_m, i in zip(chart_lengths_m(device), i_l):
            x, y = curve(arrays[x_key][i, j, k], arrays[y_key][i, j, k], arrays["id_a"][i, j, k],
                         arrays["gm_s"][i, j, k], x_log, y_log, tables.ID_FLOOR_A,
                         from_peak=(x_key == "gm_id_per_v"))
            if x.size < MIN_POINTS:
                raise ChartError(f"{device} {chart}: nothing to plot at {name}, L = {um(l_m)} um "
                                 f"({x.size} points with ID >= {tables.ID_FLOOR_A:g} A, gm > 0 and "
                                 f"finite {x_key}, {y_key}) in {meta['_path']}")
            out.append((name, l_m, x, y))
    return out


def render(device, chart, curves, corners, caption):
    """PNG bytes of one chart."""
    _, _, x_label, y_label, x_log, y_log, title = CHARTS[chart]
    lengths = chart_lengths_m(device)
    colour = dict(zip(lengths, COLOURS))
    fig = plt.figure(figsize=FIG_SIZE_IN, dpi=DPI)
    try:
        ax = fig.add_axes((0.11, 0.17, 0.63, 0.74))
        for name, l_m, x, y in curves:
            ls, lw = corner_style(name, corners.index(name))
            ax.plot(x, y, color=colour[l_m], linestyle=ls, linewidth=lw,
                    zorder=2 if name == TT else 3)   # the thin corner lines over tt's
        ax.set_xscale("log" if x_log else "linear")
        ax.set_yscale("log" if y_log else "linear")
        ax.set_xlabel(x_label, fontsize=9)
        ax.set_ylabel(y_label, fontsize=9)
        ax.set_title(f"{device}: {title}", fontsize=10)
        ax.tick_params(labelsize=8)
        ax.grid(True, which="major", linewidth=0.4, alpha=0.5)
        if x_log or y_log:
            ax.grid(True, which="minor", linewidth=0.25, alpha=0.25)
        handles = [Line2D([], [], color=colour[l_m], linewidth=1.8, label=f"L = {um(l_m)} um")
                   for l_m in lengths]
        handles += [Line2D([], [], color="0.25", linestyle=corner_style(n, i)[0],
                           linewidth=corner_style(n, i)[1], label=f"{n}")
                    for i, n in enumerate(corners)]
        ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8,
                  title="colour: L\nline: corner", title_fontsize=8, frameon=False,
                  handlelength=3.2)
        head, tail = caption.split("; ", 1)
        fig.text(0.01, 0.012, f"{head};\n{tail}", fontsize=6, color="0.3", ha="left", va="bottom")
        buf = io.BytesIO()
        fig.savefig(buf, format="png", dpi=DPI, metadata={"Software": None})
    finally:
        plt.close(fig)
    return buf.getvalue()


def leakage_points(sets):
    """[(device, corner, l_m, count, highest ID in A)] of the curves with points at or above
    the current floor whose gm is not positive (drain leakage that falls as the gate opens,
    or the model's noise): the charts leave them out and README.md lists them."""
    out = []
    for device, per in sets.items():
        for name, (meta, arrays) in per.items():
            i_l, j, k = meta["_chart_index"]
            for l_m, i in zip(chart_lengths_m(device), i_l):
                id_a = arrays["id_a"][i, j, k]
                bad = (id_a >= tables.ID_FLOOR_A) & ~(arrays["gm_s"][i, j, k] > 0)
                if bad.any():
                    out.append((device, name, l_m, int(bad.sum()), float(id_a[bad].max())))
    return out


def chart_caption(device, chart, corners, run):
    _, _, _, _, _, _, title = CHARTS[chart]
    lengths = ", ".join(um(l_m) for l_m in chart_lengths_m(device))
    return (f"{device} {title}, L = {lengths} um; {TT} solid, {', '.join(corners[1:])} "
            f"overlaid; {run}")


def readme_text(entries, leaks):
    """docs/charts/README.md from [(file name, caption)] and leakage_points()."""
    lines = ["# gm/ID design charts", "",
             "Generated by jelly_gm/charts.py (`python3 -m jelly_gm.charts build/tables "
             "docs/charts`, `make charts`) from the gm/ID tables of `make tables`; not edited by "
             "hand. Voltages are magnitudes, as the tables store them (for the PMOS, VDS stands for "
             "VSD and VSB for VBS); only points with "
             f"ID >= {tables.ID_FLOOR_A:g} A (W = {tables.W_M * 1e6:g} um) and gm > 0 are drawn.", ""]
    if leaks:
        lines += ["Points at or above that current with gm <= 0 (the current falls as the gate "
                  "opens: leakage, not channel current), left out: "
                  + "; ".join(f"{d} at {c}, L = {um(l_m)} um: {n} (ID up to {id_a:.3g} A)"
                              for d, c, l_m, n, id_a in leaks) + ".", ""]
    lines += [f"- [`{name}`]({name}): {caption}" for name, caption in entries]
    return "\n".join(lines) + "\n"


def build_charts(tables_dir, out_dir):
    """Draw every chart of every device into out_dir and write its README.md; returns the
    paths written. Everything is read and drawn before the first file is written."""
    corners = corner_names()
    sets = {device: load_device(tables_dir, device, corners) for device in tables.DEVICES}
    runs = run_text(sets)
    todo = [(device, chart, chart_curves(per, device, chart))
            for device, per in sets.items() for chart in CHARTS]
    files, entries = [], []
    for device, chart, curves in todo:
        name = f"{device}_{chart}.png"
        files.append((name, render(device, chart, curves, corners, runs[device])))
        entries.append((name, chart_caption(device, chart, corners, runs[device])))
    leaks = leakage_points(sets)
    files.append((README, readme_text(entries, leaks).encode()))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in files:
        path = out_dir / name
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_bytes(data)
        tmp.replace(path)
        written.append(path)
    for d, c, l_m, n, id_a in leaks:
        print(f"charts: {d} at {c}, L = {um(l_m)} um: {n} points with ID >= "
              f"{tables.ID_FLOOR_A:g} A (up to {id_a:.3g} A) and gm <= 0 left out")
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jelly_gm.charts TABLES_DIR OUT_DIR", file=sys.stderr)
        return 2
    try:
        written = build_charts(argv[0], argv[1])
    except (ChartError, tables.TableError, kit.KitError) as err:
        print(f"charts: {err}", file=sys.stderr)
        return 1
    for path in written:
        print(f"chart {path}: {path.stat().st_size} bytes")
    print(f"charts_written = {len(written) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
