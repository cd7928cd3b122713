"""The kit as ngspice sees it (architecture plan section 3, stage `kit`).

* corners(): the specification's five corners, read with tomllib from
  signoff/channel_filter.limits.toml, so the tool and signoff use the same corners (parsed
  once per version of the file, by its path, modification time and size; copies handed out).
* model_lines(): the `.lib` lines of a corner: cornerMOShv.lib mos_<process>, and
  cornerRES.lib / cornerCAP.lib sections res_<x> / cap_<x> (typ where the corner names none).
* mos_lines(): the MOS section alone, for the gm/ID tables (jelly_gm/tables.py).
* prepare_run_dir(), run_env(), log_run(): what every ngspice run here gets: its own
  folder with the kit's libs.tech/ngspice/.spiceinit copied beside the deck, PDK=ihp-sg13g2,
  one thread, and a line in the file NGSPICE_RUN_LOG names, if any, so that CI can count
  its runs (DR-12).
* run_deck(): one ngspice batch run in such a folder; it returns the figures the deck
  prints as `name = value`. A run that fails, or a deck that leaves a name asked for
  unprinted, raises: a check that can't run never reads as a pass or a zero.
* ngspice_version(), kit_version(): what a table records of the tools that made it.
"""
import hashlib
import os
import re
import shutil
import subprocess
import tomllib
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
SPEC = Path("signoff") / "channel_filter.limits.toml"


def project_root():
    """The project's root: the source tree this module sits in, or, where the package was
    installed elsewhere (pip install .), the current folder, from which `jelly-gm` runs."""
    here = Path(__file__).resolve().parent.parent
    return here if (here / SPEC).is_file() else Path.cwd()


LIMITS = project_root() / SPEC
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class KitError(RuntimeError):
    """The kit, a corner or an ngspice run can't serve the request."""


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise KitError(f"no kit {KIT} under PDK_ROOT={root}")
    return root


def corners(limits_path=LIMITS):
    """The corners of the specification, each a dict with name, process, vdd_v, temp_c, res, cap.

    The file is parsed once while its modification time and size stay the same (_parse_corners);
    each call gets its own copies of the dicts."""
    path = Path(limits_path)
    if not path.is_file():
        raise KitError(f"no specification at {path}")
    st = path.stat()
    return [dict(c) for c in _parse_corners(str(path), st.st_mtime_ns, st.st_size)]


@lru_cache(maxsize=8)
def _parse_corners(path_text, mtime_ns, size):
    """corners() of one version of the file (a tuple, never handed out itself)."""
    path = Path(path_text)
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise KitError(f"{path}: not TOML ({err})") from None
    if spec.get("kit") != KIT:
        raise KitError(f"{path}: kit is {spec.get('kit')!r}, this tool knows {KIT}")
    out = []
    for c in spec.get("corner", []):
        out.append({"name": c["name"], "process": c["process"], "vdd_v": float(c["vdd"]),
                    "temp_c": float(c["temp"]), "res": c.get("res", "typ"),
                    "cap": c.get("cap", "typ")})
    if not out:
        raise KitError(f"{path}: no [[corner]] entries")
    return tuple(out)


def corner(name, limits_path=LIMITS):
    for c in corners(limits_path):
        if c["name"] == name:
            return c
    raise KitError(f"no corner {name!r} in the specification")


def model_lines(c):
    """The model-section lines of a corner for an ngspice deck."""
    return [f".lib cornerMOShv.lib mos_{c['process']}",
            f".lib cornerRES.lib res_{c['res']}",
            f".lib cornerCAP.lib cap_{c['cap']}"]


def mos_lines(c):
    """The hv MOS model section of a corner alone (cornerMOShv.lib mos_<process>)."""
    return [f".lib cornerMOShv.lib mos_{c['process']}"]


def ngspice_exe():
    exe = shutil.which("ngspice")
    if exe is None:
        raise KitError("ngspice is not on PATH")
    return exe


def ngspice_version():
    """The version ngspice prints of itself, e.g. 'ngspice-45'."""
    out = subprocess.run([ngspice_exe(), "-v"], capture_output=True, text=True).stdout
    m = re.search(r"\b(ngspice-\S+)", out)
    if m is None:
        raise KitError(f"ngspice -v printed no version: {out[:200]!r}")
    return m.group(1)


MOS_MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")


def kit_version():
    """The kit as far as it names itself: the first dated heading of its CHANGELOG and a
    sha256 over the hv MOS model files the tables load (the kit carries no version file)."""
    base = pdk_root() / KIT
    heading = next((l.strip("# ").strip() for l in (base / "CHANGELOG.md").read_text().splitlines()
                    if l.startswith("## [")), "no dated heading")
    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        digest.update((base / "libs.tech" / "ngspice" / "models" / name).read_bytes())
    return {"kit": KIT, "changelog": heading, "mos_models_sha256": digest.hexdigest()}


ONE_THREAD_LINE = "set num_threads=1"


def prepare_run_dir(workdir):
    """Make the run's folder and copy the kit's .spiceinit beside the deck, with one line added: `set
    num_threads=1`. ngspice 45 here is built with OpenMP and runs its device loads on 2 threads unless
    num_threads says otherwise; OMP_NUM_THREADS=1 in the environment does not change that (a transient of
    the THD bench: 2 threads with it, 1 with the line, read from /proc/PID/task)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = (pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (workdir / ".spiceinit").write_text(text.rstrip("\n") + "\n* one thread a run (jelly_gm/kit.py)\n"
                                        + ONE_THREAD_LINE + "\n")
    return workdir


def run_env():
    """The environment of every ngspice run: the kit named, one thread."""
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")


def log_run(workdir):
    """Add the run's folder to the file NGSPICE_RUN_LOG names, if any (DR-12)."""
    if os.environ.get("NGSPICE_RUN_LOG"):
        with open(os.environ["NGSPICE_RUN_LOG"], "a") as runs:
            runs.write(f"{workdir}\n")


def log_has_error(log):
    """True when ngspice's output carries an error line."""
    return re.search(r"^\s*Error", log, re.M | re.I) is not None


def parse_figures(text):
    """Every `name = number` line of ngspice's output, as a dict of floats (last one wins)."""
    figures = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def run_deck(deck_text, workdir, names, timeout_s=600):
    """Run one deck in workdir; return {name: value} for every name asked for.

    Raises KitError when ngspice is missing, exits non-zero, reports an error, or leaves a
    name unprinted."""
    workdir = prepare_run_dir(workdir)
    (workdir / "deck.sp").write_text(deck_text)
    proc = subprocess.run([ngspice_exe(), "-b", "deck.sp"], cwd=workdir, env=run_env(),
                          capture_output=True, text=True, timeout=timeout_s)
    log = proc.stdout + proc.stderr
    (workdir / "ngspice.out").write_text(log)
    log_run(workdir)
    if proc.returncode != 0 or log_has_error(log):
        raise KitError(f"ngspice failed in {workdir} (exit {proc.returncode}); see ngspice.out")
    figures = parse_figures(proc.stdout)
    missing = [n for n in names if n.lower() not in figures]
    if missing:
        raise KitError(f"ngspice printed no {', '.join(missing)} in {workdir}")
    return {n: figures[n.lower()] for n in names}
