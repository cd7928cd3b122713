"""gm/ID tables of the kit's 3.3 V devices at the specification's corners (architecture plan
section 3, stage `tables`; docs/tables.md sections 1-3).

One ngspice batch run per device and corner, driven by spicelib (NGspiceSimulator runs the
deck, RawRead reads what it writes), loads that corner's hv MOS section once. Its deck
holds one device of width W_M for every channel length of the grid, all on the same four
nodes (source at 0 V), and its control section loops over the grid's VDS and VSB (alter of
the drain and bulk sources) and sweeps VGS from 0 to 3.3 V in 10 mV at each, writing one
raw file a sweep. The run is at its corner's temperature (.temp). Voltages are stored as
magnitudes (for the PMOS: VSG, VSD, VBS), as PSP reports its currents and conductances.

Per point the table keeps PSP's operating-point outputs ids, gm, gds, gmb, vth, sid (white
drain-current noise density, A^2/Hz) and sfl (flicker density at 1 Hz, A^2/Hz; the flicker
falls as 1/f^EF with the model's EFO), and the gate capacitances with their overlaps:
PSP's cgg, cgs and cgd are the intrinsic ones, so the table's are

    C_gg = cgg + cgsol + cgdol,  C_gs = cgs + cgsol,  C_gd = cgd + cgdol

(with the intrinsic cgg alone, fT came out 1.67x an AC run's unity-current-gain frequency
in weak inversion; docs/tables.md section 5). It derives:

    gm/ID,  fT = gm / (2 pi C_gg),  gm/gds,  gamma = sid / (4 k T gm)  (T of the corner),
    flicker corner f_k = (sfl / sid)^(1/EF)  (where sfl/f^EF = sid),
    inversion level IC = ID / I_spec,  I_spec = 2 n muCox U_T^2 W/L.

I_spec and n are fitted per channel length and VSB on the curve at VDS_FIT_V (saturation):
n = 1 / (U_T * max gm/ID), the weak-inversion slope; then with g = gm n U_T / ID, the EKV
long-channel interpolation g = (sqrt(1 + 4 IC) - 1) / (2 IC) inverts to IC = (1 - g)/g^2,
and I_spec is the median of ID g^2 / (1 - g) over the points with 0.3 <= g <= 0.8 (moderate
inversion, where that interpolation holds and velocity saturation is small). Source of the
interpolation: C. Enz and E. Vittoz, *Charge-based MOS transistor modeling* (Wiley, 2006),
the chapter on the long-channel model; the same I_spec then serves every VDS of that curve.

`make tables` writes build/tables/{device}_{corner}.npz (arrays in SI units, the names
carrying the unit, stored as float32 uncompressed, shape (L, VDS, VSB, VGS)) with its metadata as JSON: device, corner, temperature, grid, EF, the
ngspice and kit versions, the run's folder and wall time. A run that fails, prints an
error, leaves a sweep unwritten or a value non-finite raises TableError: never an empty or
partial table.

    python3 -m jelly_gm.tables build/tables          all ten tables, in parallel
    python3 -m jelly_gm.tables build/tables sg13_hv_nmos tt
"""
import json
import os
import re
import sys
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from jelly_gm import kit

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C

DEVICES = {
    "sg13_hv_nmos": {"l_m": (0.45e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 1.0e-6, 1.3e-6, 1.6e-6,
                             2.0e-6, 2.5e-6, 3.2e-6, 4.0e-6, 5.0e-6, 6.3e-6, 8.0e-6, 10e-6),
                     "sign": 1, "model": "sg13g2_hv_nmos_psp"},
    "sg13_hv_pmos": {"l_m": (0.40e-6, 0.45e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 1.0e-6, 1.3e-6,
                             1.6e-6, 2.0e-6, 2.5e-6, 3.2e-6, 4.0e-6, 5.0e-6, 6.3e-6, 8.0e-6, 10e-6),
                     "sign": -1, "model": "sg13g2_hv_pmos_psp"},
}
W_M = 10e-6                       # one finger at the model's widest (W 0.3-10 um)
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.45, 0.7, 1.0, 1.65, 2.4, 3.3)
VSB_V = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)   # the PMOS current falls ~27x per 0.3 V
VGS_STEP_V = 0.01
VGS_MAX_V = 3.3
VDS_FIT_V = 1.65                  # the curve I_spec and n are fitted on
G_FIT = (0.3, 0.8)                # moderate-inversion window of g = gm n U_T / ID
ID_FLOOR_A = 1e-11                # W = 10 um; below it PSP's gm is not the channel's: the PMOS tables
                                  # hold gm <= 0 up to 5.2e-13 A (sf, VDS 3.3 V, VGS 0), 20x under it
OPVARS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vth", "sid", "sfl")
UNITS = {"id_a": "A", "gm_s": "S", "gds_s": "S", "gmb_s": "S", "cgg_f": "F", "cgs_f": "F",
         "cgd_f": "F", "vth_v": "V", "sid_a2_hz": "A^2/Hz", "sfl_a2_hz": "A^2/Hz (at 1 Hz)",
         "gm_id_per_v": "1/V", "ft_hz": "Hz", "gm_gds": "1", "gamma": "1", "fk_hz": "Hz", "ic": "1"}
PER_WIDTH = ("id_a", "gm_s", "gds_s", "gmb_s", "cgg_f", "cgs_f", "cgd_f", "sid_a2_hz", "sfl_a2_hz")
STORED = {"ids": "id_a", "gm": "gm_s", "gds": "gds_s", "gmb": "gmb_s", "vth": "vth_v",
          "sid": "sid_a2_hz", "sfl": "sfl_a2_hz"}
ARRAYS = tuple(UNITS)
META_KEYS = ("device", "corner", "kit", "temp_c", "w_m", "l_m", "vds_v", "vsb_v", "vgs_v", "ef")


class TableError(RuntimeError):
    """A table can't be built or read."""


def vgs_grid_v():
    return np.round(np.arange(0.0, VGS_MAX_V + VGS_STEP_V / 2, VGS_STEP_V), 6)


def _inst(device, i):
    return f"n.xl{i}.n{device}"


def deck_text(device, c):
    """The sweep deck of one device at one corner (the corner a dict of kit.corners())."""
    d = DEVICES[device]
    s = d["sign"]
    lines = [f"* gm/ID table of {device} at {c['name']} (jelly_gm/tables.py; written, not edited)",
             f".temp {c['temp_c']}", *kit.mos_lines(c)]
    for i, l_m in enumerate(d["l_m"]):
        lines.append(f"XL{i} d g 0 b {device} w={W_M * 1e6:g}u l={l_m * 1e6:g}u ng=1")
    lines += [f"VD d 0 {s * VDS_V[0]:g}", "VG g 0 0", f"VB b 0 {-s * VSB_V[0]:g}", ".control",
              "set num_threads=1",
              "save " + " ".join(f"@{_inst(device, i)}[{v}]"
                                 for i in range(len(d["l_m"])) for v in OPVARS)]
    for j, vds in enumerate(VDS_V):
        for k, vsb in enumerate(VSB_V):
            lines += [f"alter VD dc = {s * vds:g}", f"alter VB dc = {-s * vsb:g}",
                      f"dc VG 0 {s * VGS_MAX_V:g} {s * VGS_STEP_V:g}",
                      f"write sweep_{j}_{k}.raw", "destroy all"]
    lines += [f"let ef = @xl0:{d['model']}[efo]", "print ef", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(raw_path, n_l):
    """{opvar: array (n_l, n_vgs)} and the sweep voltage magnitudes from one raw file."""
    from spicelib import RawRead
    if not raw_path.is_file():
        raise TableError(f"ngspice wrote no {raw_path}")
    raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
    names = {}
    for name in raw.get_trace_names():
        m = re.fullmatch(r"(?:[vi]\()?@n\.xl(\d+)\.n\w+\[(\w+)\]\)?", name.lower())
        if m:
            names[(int(m.group(1)), m.group(2))] = name
        elif "sweep" in name.lower():
            names["sweep"] = name
    if "sweep" not in names:
        raise TableError(f"{raw_path}: no sweep vector")
    vgs = np.abs(np.asarray(raw.get_trace(names["sweep"]).get_wave(), dtype=float))
    out = {}
    for v in OPVARS:
        rows = []
        for i in range(n_l):
            if (i, v) not in names:
                raise TableError(f"{raw_path}: no {v} of device {i}")
            rows.append(np.asarray(raw.get_trace(names[(i, v)]).get_wave(), dtype=float))
        out[v] = np.vstack(rows)
    return vgs, out


def fit_n_ispec(id_a, gm_s, temp_c):
    """Slope factor n and specific current I_spec of one ID-VGS curve (module docstring).

    Raises TableError when the curve has no weak-inversion slope or too few points in the
    moderate-inversion window."""
    ut = K_B * (temp_c + 273.15) / Q_E
    id_a, gm_s = np.asarray(id_a, float), np.asarray(gm_s, float)
    ok = id_a >= ID_FLOOR_A
    if ok.sum() < 10:
        raise TableError(f"fewer than 10 points of drain current above {ID_FLOOR_A:g} A")
    gm_id = np.where(ok, gm_s / np.where(ok, id_a, 1.0), 0.0)
    n = 1.0 / (ut * gm_id.max())
    if not 1.0 <= n <= 3.0:
        raise TableError(f"weak-inversion slope factor n = {n:.3f} outside 1...3")
    g = gm_id * n * ut
    win = ok & (g >= G_FIT[0]) & (g <= G_FIT[1])
    if win.sum() < 5:
        raise TableError(f"{win.sum()} points in the moderate-inversion window g = {G_FIT}")
    ispec = float(np.median(id_a[win] * g[win] ** 2 / (1.0 - g[win])))
    return float(n), ispec


def derive(raw, temp_c, ef, vds_v=VDS_V):
    """The table's arrays from the opvars, each (L, VDS, VSB, VGS), and n, I_spec (L, VSB)."""
    t_k = temp_c + 273.15
    idd, gm = raw["ids"], raw["gm"]
    if np.any(idd[..., -1] <= 0):
        raise TableError("drain current not positive at VGS = 3.3 V: a sign is swapped")
    j_fit = list(vds_v).index(VDS_FIT_V)
    n_l, _, n_sb, _ = idd.shape
    n = np.empty((n_l, n_sb))
    ispec = np.empty((n_l, n_sb))
    for i in range(n_l):
        for k in range(n_sb):
            n[i, k], ispec[i, k] = fit_n_ispec(idd[i, j_fit, k], gm[i, j_fit, k], temp_c)
    with np.errstate(divide="ignore", invalid="ignore"):
        cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
        out = {**{STORED[v]: raw[v] for v in STORED},
               "cgg_f": cgg, "cgs_f": raw["cgs"] + raw["cgsol"], "cgd_f": raw["cgd"] + raw["cgdol"],
               "gm_id_per_v": gm / idd, "ft_hz": gm / (2 * np.pi * cgg),
               "gm_gds": gm / raw["gds"], "gamma": raw["sid"] / (4 * K_B * t_k * gm),
               "fk_hz": (raw["sfl"] / raw["sid"]) ** (1.0 / ef),
               "ic": idd / ispec[:, None, :, None]}
    return out, n, ispec


def _check_finite(arrays, where):
    """Every array finite where the drain current is positive (the weak end of the sweep at
    VGS = 0 may carry no current; those points stay, and the look-up refuses a point below
    ID_FLOOR_A)."""
    on = arrays["id_a"] > 0
    for name, a in arrays.items():
        if not np.all(np.isfinite(a[on])):
            raise TableError(f"{where}: {name} not finite at {np.sum(~np.isfinite(a[on]))} points")


def build_table(device, corner_name, out_dir, runs_dir=None, limits_path=kit.LIMITS):
    """Run one device at one corner and write out_dir/{device}_{corner}.npz; returns its path."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    if device not in DEVICES:
        raise TableError(f"no device {device!r}; the tables know {', '.join(DEVICES)}")
    c = kit.corner(corner_name, limits_path)
    out_dir = Path(out_dir).resolve()
    run = kit.prepare_run_dir(Path(runs_dir or out_dir / "runs").resolve() / f"{device}_{corner_name}")
    for old in run.glob("sweep_*.raw"):
        old.unlink()
    deck = run / "deck.sp"
    deck.write_text(deck_text(device, c))
    NGspiceSimulator.set_compatibility_mode(None)
    saved = dict(os.environ)
    os.environ.update(kit.run_env())            # spicelib's run takes the process's environment
    try:
        t0 = time.perf_counter()
        rc = NGspiceSimulator.run(deck, cwd=run, exe_log=True)
        wall_s = time.perf_counter() - t0
    finally:
        os.environ.clear()
        os.environ.update(saved)
    kit.log_run(run)
    log = "".join((run / f).read_text() for f in ("deck.exe.log", "deck.log") if (run / f).is_file())
    if rc != 0 or kit.log_has_error(log):
        raise TableError(f"ngspice failed for {device} at {corner_name} (exit {rc}); see {run}/deck.log")
    figures = kit.parse_figures(log)
    if "ef" not in figures:
        raise TableError(f"{run}: the run printed no flicker exponent ef")
    d = DEVICES[device]
    n_l, vgs = len(d["l_m"]), vgs_grid_v()
    raw = {v: np.empty((n_l, len(VDS_V), len(VSB_V), len(vgs))) for v in OPVARS}
    for j in range(len(VDS_V)):
        for k in range(len(VSB_V)):
            sweep_v, data = _read_sweep(run / f"sweep_{j}_{k}.raw", n_l)
            if sweep_v.shape != vgs.shape or np.max(np.abs(sweep_v - vgs)) > 1e-6:
                raise TableError(f"{run}/sweep_{j}_{k}.raw: VGS points are not the grid's")
            for v in OPVARS:
                raw[v][:, j, k, :] = data[v]
    for old in run.glob("sweep_*.raw"):
        old.unlink()
    arrays, n, ispec = derive(raw, c["temp_c"], figures["ef"])
    _check_finite(arrays, f"{device} at {corner_name}")
    meta = {"device": device, "corner": c["name"], "process": c["process"], "temp_c": c["temp_c"],
            "vdd_v": c["vdd_v"], "w_m": W_M, "ng": 1, "l_m": list(d["l_m"]), "vds_v": list(VDS_V),
            "vsb_v": list(VSB_V), "vgs_v": vgs.tolist(), "vds_fit_v": VDS_FIT_V, "ef": figures["ef"],
            "voltages": "magnitudes (PMOS: VSG, VSD, VBS)", "units": UNITS,
            "ngspice": kit.ngspice_version(), **kit.kit_version(), "run_dir": str(run),
            "wall_s": round(wall_s, 3), "built_utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()),
            "made_by": "jelly_gm/tables.py"}
    path = out_dir / f"{device}_{corner_name}.npz"
    save_table(path, meta, arrays, n, ispec)
    return path


def save_table(path, meta, arrays, n, ispec):
    """Write one table: its arrays, n and I_spec per (L, VSB), and the metadata as JSON."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp.npz")
    np.savez(tmp, meta=np.array(json.dumps(meta)), n=n, ispec=ispec,
                        **{k: np.asarray(arrays[k], dtype=np.float32) for k in ARRAYS})
    tmp.replace(path)


def read_table(path):
    """(meta, arrays, n, ispec) of one table file; anything missing or unreadable raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path} (make tables)")
    try:
        with np.load(path, allow_pickle=False) as z:
            meta = json.loads(str(z["meta"]))
            arrays = {k: np.asarray(z[k], dtype=float) for k in ARRAYS}
            n, ispec = np.asarray(z["n"]), np.asarray(z["ispec"])
    except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError) as err:
        raise TableError(f"{path}: not a readable table ({type(err).__name__}: {err})") from None
    missing = [k for k in META_KEYS if k not in meta]
    if missing:
        raise TableError(f"{path}: the metadata has no {', '.join(missing)}")
    if meta.get("kit") != kit.KIT:
        raise TableError(f"{path}: a table of the kit {meta.get('kit')!r}; this tool knows {kit.KIT}")
    shape = tuple(len(meta[a]) for a in ("l_m", "vds_v", "vsb_v", "vgs_v"))
    for k, a in arrays.items():
        if a.shape != shape:
            raise TableError(f"{path}: {k} has shape {a.shape}, the grid {shape}")
    if n.shape != (shape[0], shape[2]) or ispec.shape != n.shape:
        raise TableError(f"{path}: n or I_spec does not match the grid")
    return meta, arrays, n, ispec


def table_path(out_dir, device, corner_name):
    return Path(out_dir) / f"{device}_{corner_name}.npz"


def _one(job):
    device, corner_name, out_dir = job
    t0 = time.perf_counter()
    path = build_table(device, corner_name, out_dir)
    return device, corner_name, str(path), time.perf_counter() - t0


def build_all(out_dir, jobs=None, workers=None):
    """Build every (device, corner) table in parallel, one worker a run; print the counts."""
    jobs = jobs or [(d, c["name"]) for d in DEVICES for c in kit.corners()]
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))   # the cores this process may use
    t0 = time.perf_counter()
    done = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for device, corner_name, path, s in pool.map(_one, [(d, c, out_dir) for d, c in jobs]):
            print(f"table {path}: one ngspice run, {s:.1f} s", flush=True)
            done.append(path)
    print(f"tables_built = {len(done)}\ntables_ngspice_runs = {len(done)}\n"
          f"tables_workers = {workers}\ntables_wall_s = {time.perf_counter() - t0:.1f}")
    return done


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3):
        print("usage: python3 -m jelly_gm.tables OUT_DIR [DEVICE CORNER]", file=sys.stderr)
        return 2
    try:
        build_all(argv[0], jobs=[(argv[1], argv[2])] if len(argv) == 3 else None)
    except (TableError, kit.KitError) as err:
        print(f"tables: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
