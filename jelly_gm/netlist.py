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
"""
import json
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


def load_params(path):
    """The parameter file as a dict; a missing key fails here, not in the netlist."""
    p = json.loads(Path(path).read_text())
    for key in ("pair", "degen", "mirror", "cmfb_pair", "load", "dac", "switch", "ports"):
        if key not in p:
            raise KeyError(f"{path}: no '{key}' entry")
    return p


def ota_subckt(p):
    """The subcircuit text of the OTA from the parameter dict."""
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
        print("usage: python3 -m jelly_gm.netlist cells/ota.json build/netlist/ota.spice", file=sys.stderr)
        return 2
    params = load_params(argv[0])
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(ota_subckt(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())
