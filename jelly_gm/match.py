"""sigma(Gm) of one written OTA device by device: each MOS instance's one-sigma mismatch shift of its
threshold, mobility factor, W and L, applied one at a time by ngspice (design review DR-36; docs/models.md,
"sigma(Gm) device by device").

The kit's shifts are read, not retyped: the corner's mismatch section of cornerMOShv.lib
(mos_<process>_mismatch) names the files it includes; their `.param` lines give the one-sigma values
(sg13g2_hv_pmos_delvto_mm ...) and their model subcircuits give, per device kind, the agauss(nom, avar, sig)
of each instance parameter (delvto, factuo, w, l). ngspice's agauss has the standard deviation avar/sig, so
a shift is sigma = avar/sig evaluated with the instance's own w, l, m (and the subcircuit's defaults); sig = 0
(mm_ok = 0) puts the device out of the draw. A kind, or one of the four parameters, without such a formula
fails (kit.KitError).

The run (benches/schematic/ota_match.sp, one ngspice process on the corner's nominal MOS section): Gm at
nominal, then for each instance and parameter `alter` to nominal + k sigma (k = +1, then -1), AC, Gm,
`alter` back; Gm at nominal again at the end. A second run takes the largest term to +-3 sigma. Per term

    t_i = (Gm(+sigma_i) - Gm(-sigma_i)) / (2 Gm_0),      sigma/mean = sqrt(sum_i t_i^2),
    share_i = t_i^2 / sum_j t_j^2,

a group's (the netlist role's: pair, degen, tail, ...) t^2 is the sum over its terms. Checks, each a
kit.KitError: a failed run, a figure unprinted or garbled, an operating point found only by the transient op
(mcspread.run_deck_checked); an instance parameter read before the alter that is not the formula's nominal,
or read after it that is not the value asked for; an alter that did not take: the device's own op (ids,
vgs, vds after the AC) unchanged against its nominal within WITNESS_FLOOR, or Gm identical (to the 13 digits
printed) at one sign of a shift while it moves at the other; Gm at the end, or in the second run's nominal,
off the first nominal by more than RESTORE_REL (a restore or an operating point that moved). A term can be
zero: with the outputs held, the output loads ML1, ML2 move only the current into the holding sources.

Outputs held (the project's bench: both outputs at VCM, CMFB loop open) or shorted (the CMFB sets their
common mode; Gm = 2 i(short)), mcspread.OUTPUTS; every printed figure's name starts with the condition.
"""
import argparse
import ast
import json
import math
import operator
import re
import sys
from pathlib import Path

from jelly_gm import kit, mcspread, netlist, otasim

TEMPLATE = "ota_match.sp"
PARAMS = ("delvto", "factuo", "w", "l")
UNIT = {"delvto": "v", "factuo": "1", "w": "m", "l": "m"}
ONE_SIGMA = (1, -1)
NONLINEAR_K = 3                 # the largest term is also run at +-3 sigma
RESTORE_REL = 1e-6              # |Gm(end)/Gm(nominal) - 1| at most this: the bench's reltol (an op depends on
                                # the ones before it: zero terms' moves read up to 2.7e-8, run MA3)
WITNESS = ("ids", "vgs", "vds")  # the altered device's own op, read after its AC
WITNESS_FLOOR = 1e-8            # an alter took if ids moved by more than this (relative) or vgs, vds (V); the
                                # least move at J3's candidate is 1.5e-7 (XMX1's W, runs MA3, MA4)
GM_NOISE_REL = 1e-7             # a Gm move at most this is no move (zero terms read up to 2.7e-8, run MA3; a CMFB
                                # tail's threshold read 6.8e-11 at one sign and 0 at the other in a judged pass)
ONE_SIDED_REL = 1e-6            # ... and a move past this at the other sign, where one sign reads none: no take
READBACK_REL = 1e-9             # an instance parameter read back against the value set
READBACK_ABS = 1e-15            # ... and against a zero (delvto's nominal)
SETS = {"all": None, "loads_cmfb": ("load", "cmfb_tail", "cmfb_pair"),
        "not_loads_cmfb": ("pair", "degen", "tail", "feed", "shifter", "sink", "hold_switch"),
        "degen": ("degen",), "sense": ("feed", "shifter", "sink", "hold_switch"), "pair": ("pair",)}
_SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
           ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


# ---- the kit's formulas ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with an optional scale suffix (0.35u, 3e-9, 1meg); anything else raises ValueError."""
    m = _NUMBER.match(text.strip())
    if m is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, tail = float(m.group(1)), m.group(2).lower()
    if not tail:
        return value
    for suffix, scale in _SUFFIX:
        if tail == suffix:
            return value * scale
    raise ValueError(f"{text!r}: unknown scale {tail!r}")


_BIN = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow}
_CMP = {ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt, ast.LtE: operator.le,
        ast.Gt: operator.gt, ast.GtE: operator.ge}
_TERNARY = re.compile(r"\(([^?():]+)\?([^?():]+):([^?():]+)\)")


def evaluate(expr, names):
    """A kit expression's value: numbers, names (from `names`), + - * / **, sqrt(), comparisons and
    (c ? a : b); an unknown name or construct raises kit.KitError."""
    text = expr.strip()
    while _TERNARY.search(text):
        text = _TERNARY.sub(r"((\2) if (\1) else (\3))", text)
    try:
        tree = ast.parse(text, mode="eval").body
        return _node(tree, {k.lower(): v for k, v in names.items()})
    except (SyntaxError, ZeroDivisionError) as err:
        raise kit.KitError(f"kit expression {expr!r}: {err}") from None


def _node(n, names):
    if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
        return float(n.value)
    if isinstance(n, ast.Name):
        if n.id.lower() not in names:
            raise kit.KitError(f"the kit names {n.id!r}, which no .param or instance parameter defines")
        return names[n.id.lower()]
    if isinstance(n, ast.BinOp) and type(n.op) in _BIN:
        return _BIN[type(n.op)](_node(n.left, names), _node(n.right, names))
    if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
        v = _node(n.operand, names)
        return -v if isinstance(n.op, ast.USub) else v
    if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id == "sqrt" and len(n.args) == 1:
        return math.sqrt(_node(n.args[0], names))
    if isinstance(n, ast.Compare) and len(n.ops) == 1 and type(n.ops[0]) in _CMP:
        return float(_CMP[type(n.ops[0])](_node(n.left, names), _node(n.comparators[0], names)))
    if isinstance(n, ast.IfExp):
        return _node(n.body, names) if _node(n.test, names) else _node(n.orelse, names)
    raise kit.KitError(f"kit expression construct {ast.dump(n)[:60]} is not read here")


def _joined(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def section_texts(process):
    """The texts of the files the kit's MOS mismatch section mos_<process>_mismatch includes, and the
    section's own lines; a missing section or file fails."""
    models = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models"
    name = mcspread.mismatch_section(process)
    lines = (models / "cornerMOShv.lib").read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(rf"^\s*\.lib\s+{re.escape(name)}\s*$", l, re.I))
    body = []
    for line in lines[start + 1:]:
        if re.match(r"^\s*\.endl", line, re.I):
            break
        body.append(line)
    texts = ["\n".join(body)]
    for line in body:
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            path = models / m.group(1).strip("'\"")
            if not path.is_file():
                raise kit.KitError(f"the kit's section {name} includes {path}, which is not there")
            texts.append(path.read_text())
    return texts


def kit_params(texts):
    """{name: value} of every `.param name = expr` line of the texts (later lines may use earlier names)."""
    out = {}
    for text in texts:
        for line in _joined(text):
            m = re.match(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(.+)$", line, re.I)
            if m:
                out[m.group(1).lower()] = evaluate(m.group(2), out)
    return out


def _agauss_args(text):
    """The three arguments of agauss(a, b, c), split at the top-level commas."""
    depth, parts, cur = 0, [], ""
    for ch in text:
        if ch == "," and depth == 0:
            parts.append(cur.strip())
            cur = ""
            continue
        depth += {"(": 1, ")": -1}.get(ch, 0)
        cur += ch
    parts.append(cur.strip())
    if len(parts) != 3:
        raise kit.KitError(f"agauss({text}) has {len(parts)} arguments, not 3")
    return tuple(parts)


def kit_formulas(texts):
    """Per device kind (a model subcircuit of the texts whose instance lines draw by agauss): {"inner": the
    set of instance names inside it, "defaults": its parameter defaults, "agauss": {param: set of (nom, avar,
    sig)}} over its variant lines (.if branches); shifts() asks for one of each."""
    kinds, cur = {}, None
    for line in (l for t in texts for l in _joined(t)):
        head = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, re.I)
        if head:
            cur = {"inner": set(), "defaults": _defaults(head.group(2)), "agauss": {}}
            kinds[head.group(1).lower()] = cur
        elif re.match(r"^\.ends", line, re.I):
            cur = None
        elif cur is not None and "agauss" in line.lower():
            cur["inner"].add(line.split()[0].lower())
            for par, body in re.findall(r"\b(\w+)\s*=\s*'agauss\((.*?)\)'", line, re.I):
                cur["agauss"].setdefault(par.lower(), set()).add(tuple(re.sub(r"\s+", "", a)
                                                                       for a in _agauss_args(body)))
    return {kind: k for kind, k in kinds.items() if k["agauss"]}


def _defaults(text):
    out = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
        try:
            out[key.lower()] = spice_number(value)
        except ValueError:
            pass
    return out


def mismatch_model(process):
    """The kit's mismatch formulas of a process: {"params": kit_params, "kinds": kit_formulas}."""
    texts = section_texts(process)
    return {"params": kit_params(texts), "kinds": kit_formulas(texts)}


def shifts(model, kind, inst):
    """{param: (nominal, sigma, inner)} of one instance of `kind` with parameters `inst` (w, l, ng, m ...
    in SI units) under the kit's formulas; a kind without a formula for every one of PARAMS fails."""
    k = model["kinds"].get(kind.lower())
    if k is None:
        raise kit.KitError(f"the kit's mismatch library has no formula for the device kind {kind!r}")
    missing = [p for p in PARAMS if p not in k["agauss"]]
    if missing:
        raise kit.KitError(f"the kit's mismatch library draws no {', '.join(missing)} for {kind!r}")
    if len(k["inner"]) != 1 or any(len(k["agauss"][p]) != 1 for p in PARAMS):
        raise kit.KitError(f"the kit's {kind} draws by more than one instance or formula: not read here")
    inner = next(iter(k["inner"]))
    names = {**model["params"], **k["defaults"], **{key.lower(): v for key, v in inst.items()}}
    out = {}
    for p in PARAMS:
        nom, avar, sig = (evaluate(e, names) for e in next(iter(k["agauss"][p])))
        sigma = 0.0 if sig == 0 else avar / sig
        if not (math.isfinite(nom) and math.isfinite(sigma)) or sigma < 0:
            raise kit.KitError(f"{kind} {p}: nominal {nom!r}, sigma {sigma!r} from the kit's formula")
        out[p] = (nom, sigma, inner)
    return out


# ---- the cell's instances ----------------------------------------------------------------------------

def instances(netlist_text):
    """{name: {"model", "params" (SI units), "texts" (each parameter as written)}} of the X instances
    inside `.subckt ota`."""
    out, inside = {}, False
    for line in _joined(netlist_text):
        low = line.lower()
        if low.startswith(".subckt ota "):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x"):
            toks = line.split()
            plain = [t for t in toks[1:] if "=" not in t]
            if len(plain) < 2:
                raise kit.KitError(f"netlist line {line!r}: no nodes and model")
            texts = dict(tok.lower().split("=", 1) for tok in toks[1:] if "=" in tok)
            out[toks[0].upper()] = {"model": plain[-1].lower(), "texts": texts,
                                    "params": {k: spice_number(v) for k, v in texts.items()}}
    return out


def devices(cell, netlist_path, model):
    """The cell's MOS devices (netlist.v2_devices: name, role) with the netlist's instance (its model and
    w, l, ng, m) and the kit's shifts; an instance in one list but not the other, or a model that is not
    the cell's kind, fails."""
    inst = instances(Path(netlist_path).read_text())
    mos = [d for d in netlist.v2_devices(cell) if d["kind"] != "cap"]
    names = {"X" + d["name"].upper() for d in mos}
    caps = {"X" + d["name"].upper() for d in netlist.v2_devices(cell) if d["kind"] == "cap"}
    extra = sorted(set(inst) - names - caps)
    lost = sorted(names - set(inst))
    if extra or lost:
        raise kit.KitError(f"netlist and cell differ: instances {extra} not in the cell, devices {lost} not in "
                           "the netlist")
    out = []
    for d in mos:
        x = inst["X" + d["name"].upper()]
        if x["model"] != otasim.MODEL_OF.get(d["kind"], d["kind"]):
            raise kit.KitError(f"X{d['name']} is a {x['model']}, the cell's {d['kind']} is not")
        sh = shifts(model, x["model"], x["params"])
        out.append({"name": "x" + d["name"].lower(), "role": d["role"], "model": x["model"], "texts": x["texts"],
                    "path": f"@n.xdut.x{d['name'].lower()}.{sh['w'][2]}", "shifts": sh})
    return out


# ---- the deck ----------------------------------------------------------------------------------------

def _restore_text(d, p, nom):
    """The text an alter restores a parameter with: the netlist's own where the nominal is that parameter
    as written (so ngspice parses the same number), else the nominal in 17 digits."""
    text = d["texts"].get(p)
    if text is not None and spice_number(text) == nom:
        return text
    return f"{nom:.17g}"


def plan(devs, ks=ONE_SIGMA, only=None):
    """The steps of a run: for each device and parameter (or the one `only` = (device, param)) with a
    non-zero sigma, each k: {tag, device, role, param, k, nominal, nominal_text, value, sigma, path}."""
    steps = []
    for d in devs:
        for p in PARAMS:
            nom, sigma, _ = d["shifts"][p]
            if sigma == 0 or (only is not None and only != (d["name"], p)):
                continue
            for k in ks:
                steps.append({"tag": f"s{len(steps) + 1:04d}", "device": d["name"], "role": d["role"], "param": p,
                              "k": k, "nominal": nom, "nominal_text": _restore_text(d, p, nom),
                              "value": nom + k * sigma, "sigma": sigma, "path": d["path"]})
    if not steps:
        raise kit.KitError("no step to run: no device with a non-zero shift")
    return steps


def _witness(path, prefix):
    return [f"let {prefix}{q} = {path}[{q}]" for q in WITNESS] + ["print " + " ".join(prefix + q for q in WITNESS)]


def step_lines(steps, gm_expr, f_hz):
    """The .control lines: each device's own op at nominal (o_<tag>_ids ... of its first step), then per
    step read, alter, read back, AC, Gm, the device's op (w_<tag>_ids ...), restore."""
    out, seen = [], set()
    for s in steps:
        if s["device"] not in seen:
            seen.add(s["device"])
            out += _witness(s["path"], f"o_{s['tag']}_")
    for s in steps:
        ref, t = f"{s['path']}[{s['param']}]", s["tag"]
        out += [f"let n_{t} = {ref}", f"alter {ref} = {s['value']:.17g}", f"let p_{t} = {ref}",
                f"print n_{t} p_{t}", f"ac lin 1 {f_hz:.6g} {f_hz:.6g}", f"let gm_{t} = real({gm_expr})",
                f"print gm_{t}", *_witness(s["path"], f"w_{t}_"), f"alter {ref} = {s['nominal_text']}"]
    return "\n".join(out)


def _first_tags(steps):
    """{device: the tag of its first step} (where its nominal op is printed)."""
    out = {}
    for s in steps:
        out.setdefault(s["device"], s["tag"])
    return out


def deck_match(cell, netlist_path, corner, iref_a, steps, outputs="held", f_hz=otasim.F_GM_HZ):
    """The text of one run: ota_match.sp at the corner's nominal models with the steps' lines."""
    ov = mcspread.output_values(outputs)
    values = dict(otasim.bench_values(cell, iref_a), f_hz=f"{f_hz:.6g}", steps=step_lines(steps, ov["gm_expr"], f_hz),
                  **ov)
    return otasim.deck(TEMPLATE, cell, netlist_path, corner, values)


def names_of(steps):
    """Every name a run of the steps prints."""
    out = ["gm_nom_s", "gm_end_s"] + [f"o_{t}_{q}" for t in _first_tags(steps).values() for q in WITNESS]
    for s in steps:
        out += [f"{x}_{s['tag']}" for x in ("n", "p", "gm")] + [f"w_{s['tag']}_{q}" for q in WITNESS]
    return out


# ---- the derivation ----------------------------------------------------------------------------------

def _close(a, b):
    return abs(a - b) <= max(READBACK_ABS, READBACK_REL * max(abs(a), abs(b)))


def took(figs, tag, first):
    """The largest move of the device's own op after step `tag` against its nominal (o_<first>_...):
    |ids/ids0 - 1|, |vgs - vgs0| / 1 V, |vds - vds0| / 1 V."""
    i0, i1 = figs[f"o_{first}_ids"], figs[f"w_{tag}_ids"]
    di = abs(i1 / i0 - 1) if i0 != 0 else abs(i1)
    return max(di, *(abs(figs[f"w_{tag}_{q}"] - figs[f"o_{first}_{q}"]) for q in WITNESS[1:]))


def moves(figs, steps):
    """{(device, param, k): (Gm(k)/Gm0 - 1)} of a run's figures, and Gm0; every check of the module
    docstring, each failing with kit.KitError."""
    for n, v in figs.items():
        if not math.isfinite(v):
            raise kit.KitError(f"{n} is {v!r}")
    g0, g_end = figs["gm_nom_s"], figs["gm_end_s"]
    if not g0 > 0:
        raise kit.KitError(f"nominal Gm {g0!r} S is not positive")
    if abs(g_end / g0 - 1) > RESTORE_REL:
        raise kit.KitError(f"Gm after the restores {g_end:.12e} S is not the nominal {g0:.12e} S")
    out, first = {}, _first_tags(steps)
    for s in steps:
        t, what = s["tag"], f"{s['device']} {s['param']} at {s['k']:+d} sigma"
        if not _close(figs[f"n_{t}"], s["nominal"]):
            raise kit.KitError(f"{what}: the instance reads {figs[f'n_{t}']!r} before the alter, the kit's "
                               f"nominal is {s['nominal']!r}")
        if not _close(figs[f"p_{t}"], s["value"]):
            raise kit.KitError(f"{what}: the instance reads {figs[f'p_{t}']!r} after the alter to {s['value']!r}")
        if not took(figs, t, first[s["device"]]) > WITNESS_FLOOR:
            raise kit.KitError(f"{what}: the device's own ids, vgs and vds are unchanged: the alter did not take")
        out[(s["device"], s["param"], s["k"])] = figs[f"gm_{t}"] / g0 - 1
    for (dev, par, k), m in out.items():
        other = out.get((dev, par, -k))
        if abs(m) <= GM_NOISE_REL and other is not None and abs(other) > ONE_SIDED_REL:
            raise kit.KitError(f"{dev} {par}: Gm is unchanged at {k:+d} sigma but moves at {-k:+d} sigma: the "
                               "alter did not take")
    return out, g0


def terms(mv, devs):
    """The terms t = (move(+1) - move(-1))/2 of each device and parameter with a non-zero sigma."""
    out = []
    for d in devs:
        for p in PARAMS:
            if d["shifts"][p][1] == 0:
                continue
            up, down = mv[(d["name"], p, 1)], mv[(d["name"], p, -1)]
            out.append({"device": d["name"], "role": d["role"], "param": p, "sigma": d["shifts"][p][1],
                        "plus1_rel": up, "minus1_rel": down, "term_rel": (up - down) / 2})
    return out


def shares(items, key="term_rel"):
    """The items with share = t^2 / sum t^2, sorted by share, greatest first (ties by name); the RSS."""
    total = sum(x[key] ** 2 for x in items)
    if not total > 0:
        raise kit.KitError("every term is zero: no sigma")
    out = [dict(x, share=x[key] ** 2 / total) for x in items]
    out.sort(key=lambda x: (-x["share"], x.get("device", ""), x.get("param", ""), x.get("group", "")))
    return out, math.sqrt(total)


def groups(term_list, by="role", name="group"):
    """Per role (or per `by`): {name: the role, sigma_rel = sqrt(sum t^2), n}, sorted by share (shares())."""
    sums = {}
    for t in term_list:
        sums.setdefault(t[by], []).append(t["term_rel"])
    items = [{name: g, "sigma_rel": math.sqrt(sum(x * x for x in v)), "n": len(v)} for g, v in sums.items()]
    return shares(items, key="sigma_rel")[0]


def sets(term_list):
    """The review's sets of groups (SETS): {name: sqrt(sum t^2 over the set's roles)}."""
    return {name: math.sqrt(sum(t["term_rel"] ** 2 for t in term_list if roles is None or t["role"] in roles))
            for name, roles in SETS.items()}


# ---- the measurement ---------------------------------------------------------------------------------

def contributions(cell, netlist_path, corner_name, iref_a, workdir, outputs="held", run=mcspread.run_deck_checked):
    """Gm's moves under each term, sorted shares, device and group sums, the review's sets, sigma_over_mean
    (the RSS) and the largest term at +-3 sigma: two ngspice runs (workdir/ones, workdir/threes). run is
    kit.run_deck's signature (mcspread.run_deck_checked by default: an operating point found only by the
    transient op fails). Any failure raises kit.KitError (a bad cell, netlist or argument too)."""
    try:
        return _contributions(cell, netlist_path, corner_name, iref_a, workdir, outputs, run)
    except (ValueError, KeyError, IndexError, OSError) as err:
        raise kit.KitError(f"match: {type(err).__name__}: {err}") from err


def _contributions(cell, netlist_path, corner_name, iref_a, workdir, outputs, run):
    cell = otasim.load_cell(cell)
    c = kit.corner(corner_name)
    mcspread.output_values(outputs)
    devs = devices(cell, netlist_path, mismatch_model(c["process"]))

    def one_run(steps, folder):
        text = deck_match(cell, netlist_path, c, iref_a, steps, outputs)
        return moves(run(text, Path(workdir) / folder, names_of(steps)), steps)
    steps = plan(devs)
    mv, g0 = one_run(steps, "ones")
    tl, rss = shares(terms(mv, devs))
    big = (tl[0]["device"], tl[0]["param"])
    steps3 = plan(devs, ks=(NONLINEAR_K, -NONLINEAR_K), only=big)
    mv3, g03 = one_run(steps3, "threes")
    if abs(g03 / g0 - 1) > RESTORE_REL:
        raise kit.KitError(f"the second run's nominal Gm {g03:.12e} S is not the first's {g0:.12e} S")
    largest = {"device": big[0], "param": big[1], "plus1_rel": tl[0]["plus1_rel"], "minus1_rel": tl[0]["minus1_rel"],
               "plus3_rel": mv3[(*big, NONLINEAR_K)], "minus3_rel": mv3[(*big, -NONLINEAR_K)]}
    return {"outputs": outputs, "corner": corner_name, "iref_a": iref_a, "gm_s": g0, "terms": tl,
            "devices": groups(tl, by="device", name="device"), "groups": groups(tl), "sets": sets(tl),
            "sigma_over_mean": rss, "largest": largest, "ngspice_runs": 2, "ac_runs": len(steps) + len(steps3) + 4}


def against_seeds(sigma_over_mean, seeds):
    """The contributions' RSS against the seeds' 95 % interval (mcspread.sigma_over_mean's ci95): {inside,
    low, high, ratio = RSS / the seeds' sigma/mean}; inside where low <= RSS <= high."""
    low, high = seeds["ci95"]
    if not (math.isfinite(sigma_over_mean) and sigma_over_mean > 0):
        raise ValueError(f"sigma/mean {sigma_over_mean!r} is not a positive number")
    return {"inside": bool(low <= sigma_over_mean <= high), "low": low, "high": high,
            "ratio": sigma_over_mean / seeds["sigma_over_mean"]}


# ---- printing, chart, command ------------------------------------------------------------------------

def figure_lines(r):
    """The result as `name = value` lines, every name starting with the output condition."""
    o = r["outputs"]
    out = [f"outputs = {o}", f"{o}_corner = {r['corner']}", f"{o}_iref_a = {r['iref_a']:.6e}",
           f"{o}_gm_nominal_s = {r['gm_s']:.6e}"]
    for t in r["terms"]:
        n = f"{o}_{t['device']}_{t['param']}"
        out += [f"{n}_sigma_{UNIT[t['param']]} = {t['sigma']:.4e}", f"{n}_term_pct = {100 * t['term_rel']:.5f}",
                f"{n}_share_pct = {100 * t['share']:.3f}"]
    for d in r["devices"]:
        out += [f"{o}_device_{d['device']}_pct = {100 * d['sigma_rel']:.5f}",
                f"{o}_device_{d['device']}_share_pct = {100 * d['share']:.3f}"]
    for g in r["groups"]:
        out += [f"{o}_group_{g['group']}_pct = {100 * g['sigma_rel']:.5f}",
                f"{o}_group_{g['group']}_share_pct = {100 * g['share']:.3f}"]
    out += [f"{o}_set_{k}_pct = {100 * v:.5f}" for k, v in r["sets"].items()]
    b = r["largest"]
    out += [f"{o}_largest = {b['device']}_{b['param']}",
            f"{o}_largest_plus3_pct = {100 * b['plus3_rel']:.5f}",
            f"{o}_largest_3x_plus1_pct = {300 * b['plus1_rel']:.5f}",
            f"{o}_largest_minus3_pct = {100 * b['minus3_rel']:.5f}",
            f"{o}_largest_3x_minus1_pct = {300 * b['minus1_rel']:.5f}",
            f"{o}_sigma_over_mean_pct = {100 * r['sigma_over_mean']:.5f}",
            f"{o}_ngspice_runs = {r['ngspice_runs']}", f"{o}_ac_runs = {r['ac_runs']}"]
    return out


def chart(r, path, title, top=20):
    """A PNG of the shares of sigma^2: the groups, and the `top` largest terms."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(1, 2, figsize=(9.6, 4.8), dpi=80, gridspec_kw={"width_ratios": [1, 1.4]})
    gs = r["groups"][::-1]
    a.barh([g["group"] for g in gs], [100 * g["share"] for g in gs], color="tab:blue")
    a.set_xlabel("share of σ²(Gm), %")
    a.set_title("by group (netlist role)", fontsize=9)
    ts = r["terms"][:top][::-1]
    b.barh([f"{t['device']} {t['param']}" for t in ts], [100 * t["share"] for t in ts], color="tab:red")
    b.set_xlabel("share of σ²(Gm), %")
    b.set_title(f"largest {len(ts)} terms", fontsize=9)
    for ax in (a, b):
        ax.tick_params(labelsize=7)
        ax.grid(axis="x", alpha=0.3)
    fig.suptitle(f"{title}: outputs {r['outputs']}, σ/mean {100 * r['sigma_over_mean']:.3f} %", fontsize=10)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return Path(path)


def add_arguments(a):
    """The command's arguments (jelly-gm match and python3 -m jelly_gm.match)."""
    a.add_argument("cell", help="the cell's parameter file (schema 2)")
    a.add_argument("netlist", help="its schematic netlist")
    a.add_argument("--corner", default="tt")
    a.add_argument("--code", type=int, required=True)
    a.add_argument("--bias-factor", dest="bias_factor", type=float, default=None,
                   help="the constant-gm bias's factor (default: the cell's at the corner)")
    a.add_argument("--outputs", choices=tuple(mcspread.OUTPUTS), default="held",
                   help="outputs held at VCM (CMFB loop open; default) or shorted, their CM left to the CMFB")
    a.add_argument("--workdir", default="build/match", help="the runs' folder (default build/match)")
    a.add_argument("--chart", default=None, help="the bar chart's PNG (default WORKDIR/match_<outputs>.png)")
    a.add_argument("--json", default=None, help="the result as JSON")


def command(args):
    """Run the command on parsed arguments: prints `name = value` lines, 0; on a failure the reason, 1."""
    try:
        cell = otasim.load_cell(args.cell)
        b = args.bias_factor if args.bias_factor is not None else float(cell["bench"]["bias_factor"][args.corner])
        r = contributions(cell, args.netlist, args.corner, otasim.i_ref_a(cell, args.code, b),
                          Path(args.workdir) / args.outputs, outputs=args.outputs)
        png = chart(r, args.chart or Path(args.workdir) / f"match_{args.outputs}.png",
                    f"{Path(args.cell).name}, {args.corner}, code {args.code}, b {b:g}")
    except (kit.KitError, ValueError, KeyError, OSError) as err:
        print(f"jelly-gm match: {err}", file=sys.stderr)
        return 1
    lines = figure_lines(r)
    lines[1:1] = [f"{args.outputs}_code = {args.code}", f"{args.outputs}_bias_factor = {b:g}"]
    print("\n".join(lines))
    print(f"{args.outputs}_chart = {png}")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(r, indent=1, sort_keys=True) + "\n")
    return 0


def main(argv=None):
    """python3 -m jelly_gm.match CELL NETLIST --code N [...]: as `jelly-gm match`."""
    a = argparse.ArgumentParser(prog="python3 -m jelly_gm.match")
    add_arguments(a)
    return command(a.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
