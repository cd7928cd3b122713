"""Netlist writer of the trimmed OTA (docs/ota.md section 2, architecture plan section 2.3 and 2.5).

Reads the cell's parameter file (cells/ota.json, SI units) and writes the SPICE subcircuit
`ota` that signoff holds the layout to. The circuit, device by device:

* M1, M2   PMOS input pair in weak inversion (gates INP, INN), drains OUTN, OUTP.
* M3       PMOS degeneration between the pair's sources S1 and S2, gate on VCM (the input
           common mode of the ladder); in weak inversion every conductance scales with the
           tail current, so Gm follows the trim code at a fixed linear range. One device
           between the sources carries no offset of its own (docs/ota.md section 2).
* MT1, MT2 PMOS tails of the two sides, mirrors of the reference diode MR (ratio
           tail_fingers_each/ref_fingers each), long for matching: their mismatch is the
           offset's second term.
* MR       PMOS diode that carries the trim DAC's current, I_dac = I_u (k0 + code).
* MD0..MD5 NMOS DAC groups of k0, 1, 2, 4, 8, 16 units on VBN; MS1..MS5 switch groups 1..5
           to VSS from TRIM0..TRIM4 (3.3 V logic, high = on).
* MC1, MC2 PMOS tails of the two CMFB pairs, mirrors of MR.
* MCA1/MCA2, MCB1/MCB2  CMFB pairs comparing OUTP and OUTN with VCM; the VCM sides feed
           the NMOS diode ML3 (net NCM), whose mirrors ML1, ML2 are the output loads.
           So the loads carry (cmfb_tail/ref)(k0 + code) units: biased from the same code.

The same module writes the cell the tool makes from a design record (parameter file schema v2,
jelly_gm/cell.py, docs/ota.md section 11): no DAC; the tails' gate line PBIAS is a port fed from
the shared reference (architecture plan section 2.5); M3 is m unit devices in series S1 -> ... ->
S2 with the middle node named X; the input-CM sense (feed MF, shifter units MX1..MXn, sink units
MK1..MKq), the hold switch MH and cap CH, the S1-S2 capacitor C12: kit devices only
(sg13_hv_nmos, sg13_hv_pmos, cap_cmim). v2_devices() is the device list both the netlist and
the benches of jelly_gm/otasim.py read. The v1 file (cells/ota.json) is written as before.
"""
import json
import math
import sys
from pathlib import Path


def _fmt_m(value_m):
    """A length in metres as a SPICE number in micrometres, e.g. 1.5e-05 -> '15u'."""
    um = value_m * 1e6
    text = f"{um:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _mos(name, d, g, s, b, kind, w_finger_m, l_m, fingers):
    model = {"pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}[kind]
    return (f"X{name} {d} {g} {s} {b} {model} w={_fmt_m(w_finger_m * fingers)} "
            f"l={_fmt_m(l_m)} ng={int(fingers)}")


V1_KEYS = ("pair", "degen", "mirror", "cmfb_pair", "load", "dac", "switch", "ports")
V2_KEYS = ("pair", "degen", "mirror", "cmfb_pair", "load", "ports", "gate", "c12", "bench")
MAX_FINGER_M = 10e-6      # optimize.MAX_FINGER_M (kept here: KLayout's Python imports this module alone)


def load_params(path):
    """The parameter file as a dict (schema 1, or 2 where it says so); a missing key fails here,
    not in the netlist."""
    p = json.loads(Path(path).read_text())
    keys = V2_KEYS if p.get("schema", 1) == 2 else V1_KEYS
    for key in keys:
        if key not in p:
            raise KeyError(f"{path}: no '{key}' entry")
    if p.get("schema", 1) == 2:
        if p["gate"] in ("sense", "sense_held") and "sense" not in p:
            raise KeyError(f"{path}: gate {p['gate']} and no 'sense' entry")
        if p["gate"] == "sense_held" and "hold" not in p:
            raise KeyError(f"{path}: gate sense_held and no 'hold' entry")
    return p


def _cap(name, plus, minus, c):
    return f"X{name} {plus} {minus} cap_cmim w={_fmt_m(c['w_m'])} l={_fmt_m(c['l_m'])}"


def _unit_fingers(w_m):
    """Fingers of a drawn unit of width w_m: each at most MAX_FINGER_M (optimize._fingers' rule)."""
    n = max(1, int(math.ceil(w_m / MAX_FINGER_M - 1e-9)))
    return n, w_m / n


def _chain(first, last, n, prefix, middle=None):
    """Nodes of n devices in series from `first` to `last`: n + 1 names, inner ones prefix1...; the
    node number `middle` (1...n-1) named X where given."""
    nodes = [first] + [f"{prefix}{j}" for j in range(1, n)] + [last]
    if middle is not None:
        nodes[middle] = "X"
    return nodes


def v2_devices(p):
    """The v2 cell's devices in netlist order, each a dict: name, role, kind ("pmos", "nmos" or "cap"),
    nodes (d, g, s, b) or (plus, minus), and w_finger_m, l_m, fingers (MOS) or w_m, l_m (cap).
    role: pair, degen, tail, cmfb_tail, cmfb_pair, load, feed, shifter, sink, hold_switch, hold_cap, c12."""
    pr, dg, mi, cp, ld = (p[k] for k in ("pair", "degen", "mirror", "cmfb_pair", "load"))
    gate = p["gate"]
    out = []

    def mos(name, role, d, g, s, b, part, fingers=None, w_finger_m=None):
        out.append({"name": name, "role": role, "kind": part["kind"], "nodes": (d, g, s, b),
                    "w_finger_m": part["w_finger_m"] if w_finger_m is None else w_finger_m, "l_m": part["l_m"],
                    "fingers": part["fingers"] if fingers is None else fingers})
    mos("M1", "pair", "OUTN", "INP", "S1", "VDD", pr)
    mos("M2", "pair", "OUTP", "INN", "S2", "VDD", pr)
    m = int(dg["series"])
    if gate != "vcm" and m % 2:
        raise ValueError(f"gate {gate} needs an even number of M3 units, not {m}")
    nodes = _chain("S1", "S2", m, "N3_", None if gate == "vcm" else m // 2)
    nfu, wfu = _unit_fingers(dg["unit_w_m"])
    unit = {"kind": dg["kind"], "w_finger_m": wfu, "l_m": dg["unit_l_m"], "fingers": nfu}
    for j in range(m):
        g = {"vcm": "VCM", "sense": "G3", "sense_held": "G3H"}.get(gate) or ("INP" if j < m // 2 else "INN")
        mos(f"M3_{j + 1}", "degen", nodes[j], g, nodes[j + 1], "VDD", unit)
    tail = dict(mi, fingers=mi["tail_fingers_each"])
    mos("MT1", "tail", "S1", "PBIAS", "VDD", "VDD", tail)
    mos("MT2", "tail", "S2", "PBIAS", "VDD", "VDD", tail)
    ctail = dict(mi, fingers=mi["cmfb_tail_fingers"])
    mos("MC1", "cmfb_tail", "CS1", "PBIAS", "VDD", "VDD", ctail)
    mos("MC2", "cmfb_tail", "CS2", "PBIAS", "VDD", "VDD", ctail)
    mos("MCA1", "cmfb_pair", "VSS", "OUTP", "CS1", "VDD", cp)
    mos("MCA2", "cmfb_pair", "NCM", "VCM", "CS1", "VDD", cp)
    mos("MCB1", "cmfb_pair", "VSS", "OUTN", "CS2", "VDD", cp)
    mos("MCB2", "cmfb_pair", "NCM", "VCM", "CS2", "VDD", cp)
    mos("ML1", "load", "OUTP", "NCM", "VSS", "VSS", ld, fingers=ld["out_fingers"])
    mos("ML2", "load", "OUTN", "NCM", "VSS", "VSS", ld, fingers=ld["out_fingers"])
    mos("ML3", "load", "NCM", "NCM", "VSS", "VSS", ld, fingers=ld["ref_fingers"])
    if gate in ("sense", "sense_held"):
        se = p["sense"]
        sf = se["feed"]
        nf = _chain("VDD", "X", int(sf.get("series", 1)), "NF")
        for j in range(int(sf.get("series", 1))):
            mos("MF" if int(sf.get("series", 1)) == 1 else f"MF{j + 1}", "feed", nf[j + 1], "PBIAS", nf[j], "VDD", sf)
        sx = se["shifter"]
        nx = _chain("X", "G3", int(sx["series"]), "NX")
        for j in range(int(sx["series"])):
            mos(f"MX{j + 1}", "shifter", nx[j + 1], "G3", nx[j], "VDD", sx)
        sk = se["sink"]
        # the sink's gate: the shared NBIAS line where the file holds its generator (the writer since DR-35);
        # a file of the earlier writer, without one, keeps its sink on the loads' diode NCM, as it was judged
        sink_gate = "NBIAS" if "nbias_gen" in p else "NCM"
        nk = _chain("G3", "VSS", int(sk["series"]), "NK")
        for j in range(int(sk["series"])):
            mos(f"MK{j + 1}", "sink", nk[j], sink_gate, nk[j + 1], "VSS", sk)
    if gate == "sense_held":
        sw = p["hold"]["switch"]
        mos("MH", "hold_switch", "G3", "TRACK", "G3H", "VSS", dict(sw, w_finger_m=sw["w_m"], fingers=1))
        c = p["hold"]["cap"]
        out.append({"name": "CH", "role": "hold_cap", "kind": "cap", "nodes": ("G3H", "VSS"),
                    "w_m": c["w_m"], "l_m": c["l_m"]})
    if p["c12"] is not None:
        c = p["c12"]
        out.append({"name": "C12", "role": "c12", "kind": "cap", "nodes": ("S1", "S2"), "w_m": c["w_m"], "l_m": c["l_m"]})
    return out


_V2_TITLES = {"pair": "input pair", "degen": "degeneration M3: units in series S1 -> S2",
              "tail": "tails and CMFB tails: mirrors of the shared reference on PBIAS", "cmfb_pair":
              "CMFB pairs: output against VCM; the VCM sides feed the load diode",
              "load": "NMOS output loads and their diode", "feed": "input-CM sense: feed, shifter units, sink units",
              "hold_switch": "hold of M3's gate: switch (TRACK high = track) and cap", "c12": "S1-S2 capacitor"}


def ota_subckt_v2(p):
    """The subcircuit text of a v2 cell (jelly_gm/cell.py)."""
    lines = [f"* ota: weak-inversion OTA with MOS degeneration (gate {p['gate']}) and CMFB; tails on PBIAS",
             "* written by jelly_gm/netlist.py from a schema 2 cell file (jelly_gm/cell.py); do not edit",
             ".subckt ota " + " ".join(p["ports"])]
    for d in v2_devices(p):
        if d["role"] in _V2_TITLES:
            lines.append("* " + _V2_TITLES[d["role"]])
        if d["kind"] == "cap":
            lines.append(_cap(d["name"], *d["nodes"], d))
        else:
            lines.append(_mos(d["name"], *d["nodes"], d["kind"], d["w_finger_m"], d["l_m"], d["fingers"]))
    # each title once
    seen, out = set(), []
    for line in lines:
        if line.startswith("* ") and line in seen:
            continue
        seen.add(line)
        out.append(line)
    out.append(".ends ota")
    return "\n".join(out) + "\n"


def nbias_gen_devices(p):
    """The NBIAS generator's devices (jelly_gm/cell.py nbias_generator) in netlist order, as v2_devices':
    the feed copies VDD -> NGS (gate PBIAS), the pair copy NGS -> NBIAS (gate VCM), the sink copies as a
    diode NBIAS -> VSS (gates on NBIAS). Roles gen_feed, gen_pair, gen_diode."""
    g = p["nbias_gen"]
    out = []

    def mos(name, role, d, gate, s, b, part):
        out.append({"name": name, "role": role, "kind": part["kind"], "nodes": (d, gate, s, b),
                    "w_finger_m": part["w_finger_m"], "l_m": part["l_m"], "fingers": int(part["fingers"])})
    n = int(g["feed"].get("series", 1))
    nf = _chain("VDD", "NGS", n, "NGF")
    for j in range(n):
        mos(f"MGF{j + 1}", "gen_feed", nf[j + 1], "PBIAS", nf[j], "VDD", g["feed"])
    mos("MGP", "gen_pair", "NBIAS", "VCM", "NGS", "VDD", g["pair_copy"])
    n = int(g["diode"].get("series", 1))
    nk = _chain("NBIAS", "VSS", n, "NGK")
    for j in range(n):
        mos(f"MGK{j + 1}", "gen_diode", nk[j], "NBIAS", nk[j + 1], "VSS", g["diode"])
    return out


def nbias_gen_subckt(p):
    """The subcircuit text of the NBIAS generator; its parameter mm_ok (default 1) goes to every device,
    so a bench can keep the shared generator out of one OTA's mismatch draw (mm_ok=0)."""
    lines = [f"* nbias_gen: the sinks' gate line NBIAS from the tail line PBIAS, {p['nbias_gen']['ratio']} sinks' "
             "current, drains at the tails' potential",
             "* written by jelly_gm/netlist.py from a schema 2 cell file (jelly_gm/cell.py); do not edit",
             ".subckt nbias_gen VDD VSS VCM PBIAS NBIAS mm_ok=1"]
    for d in nbias_gen_devices(p):
        lines.append(_mos(d["name"], *d["nodes"], d["kind"], d["w_finger_m"], d["l_m"], d["fingers"])
                     + " mm_ok={mm_ok}")
    lines.append(".ends nbias_gen")
    return "\n".join(lines) + "\n"


def ota_subckt(p):
    """The subcircuit text of the OTA from the parameter dict (schema 1: cells/ota.json; 2: cell.py's)."""
    if p.get("schema", 1) == 2:
        text = ota_subckt_v2(p)
        return text + nbias_gen_subckt(p) if "nbias_gen" in p else text
    pr, dg, mi, cp, ld, dac, sw = (p[k] for k in
                                   ("pair", "degen", "mirror", "cmfb_pair", "load", "dac", "switch"))
    lines = [
        "* ota: trimmed weak-inversion OTA with MOS degeneration, trim DAC and CMFB",
        "* written by jelly_gm/netlist.py from cells/ota.json; do not edit",
        ".subckt ota " + " ".join(p["ports"]),
        "* input pair and degeneration (gates of the degeneration on VCM)",
        _mos("M1", "OUTN", "INP", "S1", "VDD", pr["kind"], pr["w_finger_m"], pr["l_m"], pr["fingers"]),
        _mos("M2", "OUTP", "INN", "S2", "VDD", pr["kind"], pr["w_finger_m"], pr["l_m"], pr["fingers"]),
        _mos("M3", "S1", "VCM", "S2", "VDD", dg["kind"], dg["w_finger_m"], dg["l_m"], dg["fingers"]),
        "* PMOS mirror: reference diode, the two tails, CMFB tails",
        _mos("MR", "PREF", "PREF", "VDD", "VDD", mi["kind"], mi["w_finger_m"], mi["l_m"], mi["ref_fingers"]),
        _mos("MT1", "S1", "PREF", "VDD", "VDD", mi["kind"], mi["w_finger_m"], mi["l_m"], mi["tail_fingers_each"]),
        _mos("MT2", "S2", "PREF", "VDD", "VDD", mi["kind"], mi["w_finger_m"], mi["l_m"], mi["tail_fingers_each"]),
        _mos("MC1", "CS1", "PREF", "VDD", "VDD", mi["kind"], mi["w_finger_m"], mi["l_m"], mi["cmfb_tail_fingers"]),
        _mos("MC2", "CS2", "PREF", "VDD", "VDD", mi["kind"], mi["w_finger_m"], mi["l_m"], mi["cmfb_tail_fingers"]),
        "* CMFB pairs: output against VCM; the VCM sides feed the load diode",
        _mos("MCA1", "VSS", "OUTP", "CS1", "VDD", cp["kind"], cp["w_finger_m"], cp["l_m"], cp["fingers"]),
        _mos("MCA2", "NCM", "VCM", "CS1", "VDD", cp["kind"], cp["w_finger_m"], cp["l_m"], cp["fingers"]),
        _mos("MCB1", "VSS", "OUTN", "CS2", "VDD", cp["kind"], cp["w_finger_m"], cp["l_m"], cp["fingers"]),
        _mos("MCB2", "NCM", "VCM", "CS2", "VDD", cp["kind"], cp["w_finger_m"], cp["l_m"], cp["fingers"]),
        "* NMOS output loads and their diode",
        _mos("ML1", "OUTP", "NCM", "VSS", "VSS", ld["kind"], ld["w_finger_m"], ld["l_m"], ld["out_fingers"]),
        _mos("ML2", "OUTN", "NCM", "VSS", "VSS", ld["kind"], ld["w_finger_m"], ld["l_m"], ld["out_fingers"]),
        _mos("ML3", "NCM", "NCM", "VSS", "VSS", ld["kind"], ld["w_finger_m"], ld["l_m"], ld["ref_fingers"]),
        "* trim DAC: k0 units always on, groups switched by TRIM0..TRIM4",
        _mos("MD0", "PREF", "VBN", "VSS", "VSS", dac["kind"], dac["w_finger_m"], dac["l_m"], dac["k0"]),
    ]
    for i, units in enumerate(dac["groups"], start=1):
        lines.append(_mos(f"MD{i}", "PREF", "VBN", f"G{i}", "VSS", dac["kind"],
                          dac["w_finger_m"], dac["l_m"], units))
        lines.append(_mos(f"MS{i}", f"G{i}", f"TRIM{i - 1}", "VSS", "VSS", sw["kind"],
                          sw["w_m"], sw["l_m"], 1))
    lines.append(".ends ota")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jelly_gm.netlist CELL.json OUT.spice  (schema 1 or 2)", file=sys.stderr)
        return 2
    params = load_params(argv[0])
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(ota_subckt(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())
