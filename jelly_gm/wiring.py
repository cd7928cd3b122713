"""The S1/S2 wiring of the OTA annotated from the first OTA's extracted cell (design review DR-34;
docs/models.md, the section "S1/S2 wiring annotated from the first OTA's extracted cell").

The first OTA gave -1.29 deg of Gm phase on the schematic and -0.16 deg extracted (docs/ota.md §7):
the wiring at the sources S1 and S2 (22.5 and 24.5 fF in all, 1.9 fF between them) leads, chiefly by
its coupling from the inputs to the sources. DR-34 asks the sizing loop to simulate each candidate
with that wiring annotated. The method:

  1. s_caps_of_extracted() reads every wiring capacitor of the extracted `.subckt ota` (Magic,
     parasitics "c") with s1 or s2 on one side and sums them per (S-node, other net), the other net
     given its schema-2 name: pref (the tails' gate line) -> PBIAS; a port of the schema-2 cell
     (VDD VSS INP INN OUTP OUTN VCM) kept; any other net -> VSS. Those others are internal nets
     of the first OTA (ncm, cs1, cs2, g1...) and its DAC's ports (VBN, TRIM0...4), none of which
     carries the differential signal: they are AC ground for it. S1-S2 is an entry of its own.
  2. The table (cells/ota_s_wiring.json, written by `python3 -m jelly_gm.wiring`) holds those
     sums in farads and the first OTA's scaling length L_ref = W_pair + W_M3 (one side's pair,
     8 x 15 um, plus M3, 2 x 11.25 um: 142.5 um), read from the first OTA's parameter file.
  3. annotation_f() scales each entry to a candidate by (W_pair + W_M3)/L_ref. The scaling
     law: the S1/S2 wiring runs along the devices' widths (the source straps of the pair's fingers
     and of M3's drawn units), so its capacitance grows in proportion to the width it spans.
     W_pair = w_finger_m x fingers (one side); W_M3 = the composite's drawn units' total width,
     degen unit_w_m x series (cell.py's schema 2 stores one unit's width in unit_w_m and the
     number of series units in series), or w_finger_m x fingers for the first OTA's file.
  4. annotate_subckt() writes one C line a capacitor before `.ends ota` of a netlist for the
     judge's schematic runs; model_caps_f() groups the capacitors for ota.excess_phase().

These are estimates carried from one drawn cell to another; they are not drawn parts and the
extracted cell of the final design remains the signoff figure (DR-34's second half).
"""
import hashlib
import json
import re
import sys
from pathlib import Path

S_NODES = ("S1", "S2")
V2_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "PBIAS")
RENAME = {"pref": "PBIAS"}             # the first OTA's internal net -> its schema-2 name
AC_GROUND = "VSS"                      # where every other net goes
GROUND_NETS = ("VDD", "VSS", "VCM", "PBIAS", "OUTP", "OUTN")   # AC ground on the Gm bench (outputs held at VCM)
DEVICE_LETTERS = ("X", "M", "D")       # element lines read past (devices of the extracted cell)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?f?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number (1.9e-15, 1.9f, 1.9fF) in SI units; anything else raises ValueError."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _subckt_lines(text, name="ota"):
    """The .subckt line's ports and the body lines of `.subckt name`; raises without exactly one."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{name}(\s|$)", ln, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} '.subckt {name}' lines, not one")
    ends = [i for i, ln in enumerate(lines) if i > starts[0] and re.match(r"^\s*\.ends(\s|$)", ln, re.IGNORECASE)]
    if not ends:
        raise ValueError(f"'.subckt {name}' has no .ends")
    ports = lines[starts[0]].split()[2:]
    return ports, lines[starts[0] + 1:ends[0]]


def _v2_name(net, ports):
    """The schema-2 name of one of the first OTA's nets (module docstring, step 1)."""
    low = net.lower()
    if low in ("s1", "s2"):
        return low.upper()
    if low in RENAME:
        return RENAME[low]
    if net in ports and net.upper() in V2_PORTS:
        return net.upper()
    return AC_GROUND


def s_caps_of_extracted(text):
    """{(S-node, v2 net): c_f} summed over the wiring capacitors of the extracted `.subckt ota` with
    s1 or s2 (any case) on one side; S1-S2 is the entry ("S1", "S2"). Raises ValueError on no (or two)
    subckt, a body line it can't parse (a C line that is not `Cname a b value`, a non-positive value,
    an element other than X, M, D, C, a continuation of a C line) and on no S1/S2 capacitor."""
    ports, body = _subckt_lines(text)
    out = {}
    prev_c = False
    for ln in body:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if prev_c:
                raise ValueError(f"a continued capacitor line is not read: {ln!r}")
            continue
        head = s[0].upper()
        prev_c = head == "C"
        if head in DEVICE_LETTERS:
            continue
        if head != "C":
            raise ValueError(f"unparsed line in .subckt ota: {ln!r}")
        f = s.split()
        if len(f) != 4:
            raise ValueError(f"a capacitor line is not 'Cname a b value': {ln!r}")
        c = spice_number(f[3])
        if not c > 0:
            raise ValueError(f"a capacitor of {c!r} F: {ln!r}")
        a, b = _v2_name(f[1], ports), _v2_name(f[2], ports)
        if a not in S_NODES and b not in S_NODES:
            continue
        if a == b:
            raise ValueError(f"a capacitor from a node to itself: {ln!r}")
        key = tuple(sorted((a, b))) if a in S_NODES and b in S_NODES else ((a, b) if a in S_NODES else (b, a))
        out[key] = out.get(key, 0.0) + c
    if not out:
        raise ValueError("no capacitor at s1 or s2 in .subckt ota")
    return out


def reference_length_m(params):
    """(W_pair + W_M3, W_pair, W_M3) of a parameter file: one side's pair (w_finger_m x fingers) plus M3's
    drawn units in all (degen unit_w_m x series, or w_finger_m x fingers where the file has no units:
    the first OTA's)."""
    try:
        pr, dg = params["pair"], params["degen"]
        w_pair = float(pr["w_finger_m"]) * int(pr["fingers"])
        w3 = (float(dg["unit_w_m"]) * int(dg["series"]) if "unit_w_m" in dg
              else float(dg["w_finger_m"]) * int(dg["fingers"]))
    except (KeyError, TypeError) as err:
        raise ValueError(f"the cell lacks the pair's or M3's width: {err}") from None
    if not (w_pair > 0 and w3 > 0):
        raise ValueError(f"W_pair {w_pair!r} m and W_M3 {w3!r} m must be positive")
    return w_pair + w3, w_pair, w3


def s_totals_f(caps):
    """{S-node: all its capacitance} (S1-S2 counted at both)."""
    return {s: sum(c for k, c in caps.items() if s in k) for s in S_NODES}


def table_of(caps, params_ref, source, command, digest=""):
    """The table's dict (what cells/ota_s_wiring.json holds)."""
    l_ref, w_pair, w3 = reference_length_m(params_ref)
    return {
        "generated": "generated by jelly_gm/wiring.py; do not edit",
        "command": command,
        "source": source,
        "source_sha256": digest,
        "about": "S1/S2 wiring capacitors summed per (S-node, net), nets renamed to the schema-2 cell's "
                 "(pref -> PBIAS; other internal nets and the DAC's ports -> VSS, AC ground for the "
                 "differential signal); scaled to a candidate by (W_pair + W_M3)/l_ref_m, W_pair one side's pair, W_M3 M3's drawn units in all (DR-34)",
        "s_total_f": s_totals_f(caps),
        "l_ref_m": l_ref, "w_pair_ref_m": w_pair, "w_m3_ref_m": w3,
        "caps_f": [{"s": a, "net": b, "c_f": c} for (a, b), c in sorted(caps.items())],
    }


def caps_of_table(table):
    """{(S-node, net): c_f} of a table dict; raises on a garbled or empty one."""
    try:
        caps = {(e["s"], e["net"]): float(e["c_f"]) for e in table["caps_f"]}
        l_ref = float(table["l_ref_m"])
    except (KeyError, TypeError, ValueError) as err:
        raise ValueError(f"a garbled wiring table: {err}") from None
    if not caps or not l_ref > 0 or any(not c > 0 for c in caps.values()):
        raise ValueError("a wiring table without positive capacitors or length")
    return caps, l_ref


def annotation_f(cell_v2, table):
    """{(nodeA, nodeB): c_f} of a candidate: each table entry times (W_pair + W_M3)/L_ref."""
    caps, l_ref = caps_of_table(table)
    scale = reference_length_m(cell_v2)[0] / l_ref
    return {k: c * scale for k, c in caps.items()}


def annotate_subckt(subckt_text, caps):
    """The netlist text with one C line a capacitor before `.ends ota`, under a comment line; raises
    unless the text holds exactly one `.ends ota`, on a non-positive capacitor, or on a node that is
    not in the text (it would float)."""
    lines = subckt_text.splitlines()
    at = [i for i, ln in enumerate(lines) if re.match(r"^\s*\.ends\s+ota\s*$", ln, re.IGNORECASE)]
    if len(at) != 1:
        raise ValueError(f"{len(at)} '.ends ota' lines, not one")
    words = set(re.findall(r"[A-Za-z0-9_]+", "\n".join(lines[:at[0]])))
    add = ["* S1/S2 wiring annotated from the first OTA's extracted cell (jelly_gm/wiring.py, DR-34) for the "
           "judge's schematic runs; not a drawn part"]
    for (a, b), c in sorted(caps.items()):
        if not c > 0:
            raise ValueError(f"a wiring capacitor {a}-{b} of {c!r} F")
        for n in (a, b):
            if n not in words:
                raise ValueError(f"node {n} of the capacitor {a}-{b} is not in the netlist")
        add.append(f"CW_{a}_{b} {a} {b} {c:.6g}")
    out = lines[:at[0]] + add + lines[at[0]:]
    return "\n".join(out) + ("\n" if subckt_text.endswith("\n") else "")


TABLE_PATH = Path(__file__).resolve().parent.parent / "cells" / "ota_s_wiring.json"
_TABLE = {}


def table(path=None):
    """The committed table (cells/ota_s_wiring.json), read once a path; a missing or garbled file raises."""
    p = Path(TABLE_PATH if path is None else path)
    if p not in _TABLE:
        try:
            t = json.loads(p.read_text())
        except (OSError, json.JSONDecodeError) as err:
            raise ValueError(f"the wiring table {p}: {err}") from None
        caps_of_table(t)
        _TABLE[p] = t
    return _TABLE[p]


def annotate_cell(cell, text, table_path=None):
    """The judge's annotation (jelly_gm.judge.write_netlist): the cell's netlist text with its S1/S2
    wiring, annotate_subckt(text, annotation_f(cell, the committed table))."""
    return annotate_subckt(text, annotation_f(cell, table(table_path)))


def model_caps_f(caps):
    """What ota.excess_phase() takes: c_s_gnd_f (S1, S2) to AC ground (VDD, VSS, VCM, PBIAS and the
    outputs, held at VCM on the Gm bench, and any other net but the inputs and the other source),
    c_12_f (S1-S2), c_in_same_f (the mean of INP-S1 and INN-S2: a source's own gate), c_in_cross_f
    (the mean of INN-S1 and INP-S2: the opposite input); c_out_same_f (S1-OUTN, S2-OUTP) and
    c_out_cross_f (S1-OUTP, S2-OUTN), per side: the part of c_s_gnd_f on the outputs, whose current
    the Gm bench measures."""
    gnd = {"S1": 0.0, "S2": 0.0}
    same, cross = [0.0, 0.0], [0.0, 0.0]
    o_same, o_cross = [0.0, 0.0], [0.0, 0.0]
    c12 = 0.0
    for (a, b), c in caps.items():
        if a not in S_NODES:
            raise ValueError(f"a capacitor {a}-{b} not at S1 or S2")
        if b in S_NODES:
            c12 += c
        elif b in ("INP", "INN"):
            own = (a, b) in (("S1", "INP"), ("S2", "INN"))
            (same if own else cross)[S_NODES.index(a)] += c
        else:
            gnd[a] += c
            if b in ("OUTP", "OUTN"):
                own = (a, b) in (("S1", "OUTN"), ("S2", "OUTP"))
                (o_same if own else o_cross)[S_NODES.index(a)] += c
    return {"c_s_gnd_f": (gnd["S1"], gnd["S2"]), "c_12_f": c12,
            "c_in_same_f": 0.5 * (same[0] + same[1]), "c_in_cross_f": 0.5 * (cross[0] + cross[1]),
            "c_out_same_f": tuple(o_same), "c_out_cross_f": tuple(o_cross)}


DEFAULT_SOURCE = ("the first OTA's extracted cell (Magic, parasitics c), signoff run of 2026-12-22 "
                  "(signoff run signoff/channel_filter.toml) on commit c2bdceb")


def main(argv=None):
    """python3 -m jelly_gm.wiring EXTRACTED.spice FIRST_OTA.json OUT.json [--source TEXT]"""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) == 3:
        argv += ["--source", DEFAULT_SOURCE]
    if len(argv) != 5 or argv[3] != "--source":
        print("usage: python3 -m jelly_gm.wiring EXTRACTED.spice cells/ota.json OUT.json --source TEXT",
              file=sys.stderr)
        return 2
    ext, ref, out, _, source = argv
    text = Path(ext).read_text()
    caps = s_caps_of_extracted(text)
    params = json.loads(Path(ref).read_text())
    if params.get("schema", 1) != 1:
        raise ValueError(f"{ref} is not the first OTA's (schema 1) parameter file")
    cmd = f"python3 -m jelly_gm.wiring {ext} {ref} {out}" + ("" if source == DEFAULT_SOURCE else f" --source '{source}'")
    table = table_of(caps, params, source, cmd, hashlib.sha256(text.encode()).hexdigest())
    Path(out).write_text(json.dumps(table, indent=2) + "\n")
    tot = s_totals_f(caps)
    print(f"s1_total_f = {tot['S1']:.4g}\ns2_total_f = {tot['S2']:.4g}\nl_ref_m = {table['l_ref_m']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
