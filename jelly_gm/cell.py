"""The OTA cell the tool writes from a design record: its parameter file, schema v2 (jelly-gm:
architecture §2.3 and §2.5; design review DR-25, DR-26, DR-30; docs/ota.md §11).

cell_v2() turns the optimiser's design variables (the record's design.variables), the tail
current at tt code 16 and the shared DAC's table into the v2 dict: the first OTA's topology
without its DAC (the tails' gate line PBIAS is a port, fed from the shared reference), with
M3 drawn as m series units, the input-CM sense (feed MF, shifter MX, sink MK) for the gate
options that have it, the hold switch and cap for "sense_held" and the S1-S2 capacitor c12.

Sizing rules (those of optimize.cell_params, whose constants are read from jelly_gm.optimize,
plus the sense's of DR-25):
  pair      W_pair, L_pair from the variables, fingers of at most MAX_FINGER_M;
  M3        m units of W3 = rho m W_pair at L_pair in series S1 -> ... -> S2; the file's "degen"
            holds the equivalent device W3/m at L_pair (the tables' reading) and the units;
  tails     W from their gm/ID at L (the tables at tt, |VDS| 0.7 V) for I_tail/2 each; MR (not in
            the cell) has TAIL_OVER_REF times fewer fingers; CMFB tails CMFB_OVER_TAIL of a tail;
  CMFB pair W = L = sqrt(a_cmfb_m2);  loads at LOAD_GM_ID and LOAD_L_M for I_tail/2 (1 + 1/4);
  MF        the feed, I_tail/16: s series units of f of the tails' fingers, f/s = tail_fingers_each/8;
  MX        n series units at L_pair, (W/L)_MX,eq = (W/L)_pair/8 (the pair's current density at
            I_tail/16), total gate area a_sense_m2: W_unit = sqrt(a_sense (W/L)_pair/8),
            n = max(1, round(a_sense/(W_unit L_pair))), then W_unit = (W/L)_pair/8 n L_pair;
  MK        the sink, I_tail/16: q series units (sink_units, made even) of q ref_fingers/2 of ML3's
            fingers at the loads' L, so (W/L)_eq = (W/L)_ML3/2; feed and sink use their mirror's finger
            width, since the tables (W = 10 um) do not hold a narrow finger's current density;
  NBIAS     (DR-35, DR-38, DR-39) the sink's gate line, a port of the cell, made once for every OTA by
            the generator nbias_gen: NBIAS_OVER_SINK copies of the feed stack in parallel (the tails'
            fingers, gate PBIAS) drain into a copy of the pair at the pair's current density whose gate is
            on VCM, so that their drain sits at the tails' drain potential V_S = VCM + V_SG,pair; that
            copy drains into NBIAS_OVER_SINK copies of the sink stack in parallel, gates and top drain on
            NBIAS (a diode). Each sink then carries the generator's current / NBIAS_OVER_SINK = I_tail/16
            at every code and corner, and the loads' and CMFB's mismatch no longer reach M3's gate;
  c12       a square cap_cmim whose nominal C (1.5 fF/um2 and 40 aF/um of edge, the kit's
            cap_cmim model) is c12_f, at least the kit's least MIM (MIM.a 1.14 um, MIM.f 1.30 um2);
  hold      (sense_held) a kit NMOS switch of 1 um / 0.45 um and a cap_cmim of about 1 pF: both
            placeholders until the hold is sized.

optimize.cell_params() may call cell_v2() later: this module reads optimize's constants at call
time only (import jelly_gm.optimize, never `from ... import` of a name), so the two may import
each other.
"""
import json
import math
from pathlib import Path

from jelly_gm import lookup, optimize

SCHEMA = 2
GATES = ("sense", "vcm", "kj", "sense_held")
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "PBIAS"]
VCM_V = 1.4                       # the benches' input and output common mode (docs/ota.md §4)
REFERENCE_SCALE = 100             # the bench's PBIAS diode: ref_fingers x 100 fingers at 100 I_ref (DR-24)
MX_OVER_PAIR = 1.0 / 8            # MX carries I_tail/16, a pair device I_tail/2 (DR-25)
FEED_OVER_TAIL_EACH = 1.0 / 8     # MF: I_tail/16 = I_tail,each/8
SINK_OVER_ML3 = 0.5               # MK: ML3 carries I_tail/8 (the CMFB pairs' VCM sides)

# the kit's cap_cmim (capacitors_mod.lib: CJ = cap_carea = 1.5e-15 F/um2 at cap_typ, CJSW = 40e-18 F/um;
# the KLayout tech file: MIM.a least width 1.14 um, MIM.f least area 1.30 um2; 5 nm grid)
MIM_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MIM_MIN_W_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
GRID_UM = 0.005
HOLD_C_F = 1e-12                  # placeholder of the hold cap (about 1 pF)
HOLD_SWITCH = {"kind": "nmos", "w_m": 1e-6, "l_m": 0.45e-6}   # placeholder: the first OTA's trim switch

VARIABLE_KEYS = ("w_pair_m", "l_pair_m", "rho", "m3_series", "l_tail_m", "gm_id_tail_per_v", "a_cmfb_m2",
                 "a_sense_m2", "sink_units", "c12_f")
# the gate option of a record's variables: "gate", an index of GATE_ORDER (the optimiser's), or run S1's
# "gate_sense" (1: sense, 0: VCM)
GATE_ORDER = ("vcm", "sense", "kj", "sense_held")
# the DAC's entry: a record of the drawn DAC (optimize.design_record: k0 and five groups) or of the
# first sizing's thermometer (run S1: half units, k0_half and fine_half)
DAC_KEYS = ("tail_over_reference",)
DAC_FORMS = {"groups": ("k0_units", "units_by_code", "i_unit_tt_a"),
             "thermometer": ("k0_half_units", "units_half_by_code", "i_half_unit_tt_a")}


class CellError(ValueError):
    """A record or option the cell writer can't use."""


def _fingers(w_m):
    """(fingers, finger width) with every finger at most optimize.MAX_FINGER_M (optimize._fingers)."""
    return optimize._fingers(w_m)


def _grid_m(x_um):
    """A length in um on the 5 nm grid, in metres (whole nanometres, so the JSON prints 2.41e-06)."""
    return round(round(x_um / GRID_UM) * GRID_UM * 1000) / 1e9


def mim_c_f(w_m, l_m):
    """Nominal C of a cap_cmim of w x l (typical corner): area and edge terms of the kit's model."""
    w_um, l_um = w_m * 1e6, l_m * 1e6
    return MIM_F_PER_UM2 * w_um * l_um + MIM_EDGE_F_PER_UM * 2 * (w_um + l_um)


def mim_min_side_m():
    """The side of the least square cap_cmim the kit's rules allow (MIM.a and MIM.f), on the 5 nm grid."""
    side = max(MIM_MIN_W_UM, math.sqrt(MIM_MIN_AREA_UM2))
    return round(math.ceil(side / GRID_UM - 1e-9) * GRID_UM * 1000) / 1e9


def mim_square(c_f):
    """A square cap_cmim {w_m, l_m, c_f} whose nominal C is c_f (side on the 5 nm grid), or the least one
    the kit allows with an "about" note where c_f lies below it; None for c_f = 0. Negative fails."""
    if not math.isfinite(c_f) or c_f < 0:
        raise CellError(f"a capacitance of {c_f!r} F can't be drawn")
    if c_f == 0:
        return None
    a, b = MIM_F_PER_UM2, 4 * MIM_EDGE_F_PER_UM          # a s^2 + b s = C, s in um
    side_m = _grid_m((-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a))
    smin = mim_min_side_m()
    out = {}
    if side_m < smin - 1e-12:
        side_m = smin
        out["about"] = (f"{c_f:.4g} F lies below the kit's least cap_cmim (MIM.a 1.14 um, MIM.f 1.30 um2): "
                        f"the least one, {mim_c_f(smin, smin):.4g} F, is drawn")
    out.update({"w_m": side_m, "l_m": side_m, "c_f": mim_c_f(side_m, side_m)})
    return out


def gate_of(v, gate=None):
    """The gate option: the one asked for, else the design's: GATE_ORDER[gate], or "sense" where run S1's
    gate_sense is 1 and "vcm" where it is 0; a design with neither fails."""
    if gate is None:
        if "gate" in v:
            g = v["gate"]
            if isinstance(g, bool) or int(g) != g or not 0 <= int(g) < len(GATE_ORDER):
                raise CellError(f"the design's gate {g!r} is not an index of {', '.join(GATE_ORDER)}")
            return GATE_ORDER[int(g)]
        if "gate_sense" not in v:
            raise CellError("the design's variables lack gate (or gate_sense)")
        return "sense" if int(v["gate_sense"]) else "vcm"
    if gate not in GATES:
        raise CellError(f"gate {gate!r} is none of {', '.join(GATES)}")
    return gate


def cell_v2(v, itail16_a, units_by_code, iu_tt_a, base, gate=None, source="a design record",
            tables_dir=lookup.TABLES_DIR):
    """The v2 cell (SCHEMA.md) from the design variables v, the tail current at tt code 16 (both sides),
    the DAC's table (half units at codes 0...31) and its unit current at tt; base: the first OTA's
    parameter file (kinds and layout values are taken from it). Fails on a missing variable, an odd m
    with a gate that needs M3's middle node, or a table that is not 32 integers."""
    miss = [k for k in VARIABLE_KEYS if k not in v]
    if miss:
        raise CellError(f"the design's variables lack {', '.join(miss)}")
    gate = gate_of(v, gate)
    units = [int(u) for u in units_by_code]
    if len(units) != optimize.N_CODES or any(u != x for u, x in zip(units, units_by_code)):
        raise CellError(f"the DAC table holds {len(units_by_code)} entries, not {optimize.N_CODES} integers")
    if not (itail16_a > 0 and iu_tt_a > 0):
        raise CellError("the tail and unit currents must be positive")
    m = int(v["m3_series"])
    if m != v["m3_series"] or m < 1:
        raise CellError(f"m3_series = {v['m3_series']!r} is not a positive integer")
    if gate != "vcm" and m % 2:
        raise CellError(f"gate {gate!r} needs an even m3_series (M3's middle node), not {m}")
    # pair, M3, tails, CMFB pair and loads: optimize.cell_params' rules
    wp, lp = float(v["w_pair_m"]), float(v["l_pair_m"])
    nf, wf = _fingers(wp)
    pair = {"kind": base["pair"]["kind"], "w_finger_m": wf, "l_m": lp, "fingers": nf}
    w3 = v["rho"] * m * wp
    nf3, wf3 = _fingers(w3 / m)
    degen = {"kind": base["degen"]["kind"], "w_finger_m": wf3, "l_m": lp, "fingers": nf3, "series": m,
             "unit_w_m": w3, "unit_l_m": lp}
    i_each = itail16_a / 2.0
    kind_t = base["mirror"]["kind"]
    wt = i_each / optimize._id_per_w(kind_t, "tt", v["gm_id_tail_per_v"], v["l_tail_m"], 0.7, tables_dir)
    mr_units = int(v.get("mr_units", 1))             # tail : MR = TAIL_UNITS : mr_units (run S1: 4 : 1)
    nft, wft = _fingers(wt / optimize.TAIL_UNITS)
    mirror = {"kind": kind_t, "w_finger_m": wft, "l_m": v["l_tail_m"], "ref_fingers": mr_units * nft,
              "tail_fingers_each": optimize.TAIL_UNITS * nft,
              "cmfb_tail_fingers": int(round(optimize.TAIL_UNITS * nft * optimize.CMFB_OVER_TAIL))}
    side = math.sqrt(v["a_cmfb_m2"])
    nfc, wfc = _fingers(side)
    cmfb = {"kind": base["cmfb_pair"]["kind"], "w_finger_m": wfc, "l_m": side, "fingers": nfc}
    kind_l = base["load"]["kind"]
    i_load = i_each * (1 + optimize.CMFB_OVER_TAIL)
    wl = i_load / optimize._id_per_w(kind_l, "tt", optimize.LOAD_GM_ID, optimize.LOAD_L_M, 1.4, tables_dir)
    nfl, wfl = _fingers(wl / 4.0)
    load = {"kind": kind_l, "w_finger_m": wfl, "l_m": optimize.LOAD_L_M, "out_fingers": 4 * nfl, "ref_fingers": nfl}
    cell = {
        "cell": "ota", "schema": SCHEMA,
        "made_by": f"jelly-gm cell (jelly_gm/cell.py) from {source}; generated, do not edit",
        "gate": gate,
        "ports": PORTS + (["TRACK"] if gate == "sense_held" else []),
        "pair": pair, "degen": degen, "mirror": mirror, "cmfb_pair": cmfb, "load": load,
        "c12": mim_square(float(v["c12_f"])),
        "bench": {"vcm_v": VCM_V, "iu_tt_a": float(iu_tt_a), "units_by_code": units,
                  "reference_scale": REFERENCE_SCALE},
        "layout": base.get("layout", {}),
    }
    if gate in ("sense", "sense_held"):
        cell["sense"] = sense_devices(v, mirror, load)
        cell["ports"] = PORTS + ["NBIAS"] + (["TRACK"] if gate == "sense_held" else [])
        cell["nbias_gen"] = nbias_generator(pair, cell["sense"])
    if gate == "sense_held":
        hold_cap = mim_square(HOLD_C_F)
        hold_cap["about"] = "placeholder of about 1 pF until the hold is sized (DR-30); so is the switch"
        cell["hold"] = {"switch": dict(HOLD_SWITCH), "cap": hold_cap}
    return cell


def sense_devices(v, mirror, load):
    """The input-CM sense (DR-25): feed MF, shifter MX (n series units at the pair's density), sink MK
    (q series units at LOAD_L_M). Each entry's w_finger_m and fingers are one unit's."""
    wp, lp = float(v["w_pair_m"]), float(v["l_pair_m"])
    wl_mx = wp / lp * MX_OVER_PAIR
    a = float(v["a_sense_m2"])
    if not a > 0:
        raise CellError(f"a_sense_m2 = {a!r} is not a positive area")
    w_unit = math.sqrt(a * wl_mx)
    n = max(1, int(round(a / (w_unit * lp))))
    w_unit = wl_mx * n * lp
    nfx, wfx = _fingers(w_unit)
    # the feed and the sink are drawn of their mirror's own finger (the tails', ML3's), so that a
    # narrow finger's current density, which the tables (W = 10 um) do not hold, cancels in the ratio:
    # at 1 Mb/s's design a 1.72 um sink unit against ML3's 0.49 um fingers carried 14 % more than its
    # W/L (docs/models.md section 10); the ratio is set by fingers over series units
    t = int(mirror["tail_fingers_each"])
    s_f = 8 // math.gcd(t, 8)                       # I_tail/16 = (t fingers)/8: t s_f/8 fingers, s_f in series
    f_f = t * s_f // 8
    q = int(v["sink_units"])
    if q != v["sink_units"] or q < 1:
        raise CellError(f"sink_units = {v['sink_units']!r} is not a positive integer")
    q += q % 2                                      # (W/L)_ML3/2 = ref_fingers/2 fingers a unit: q even
    f_k = q * int(load["ref_fingers"]) // 2
    return {"feed": {"kind": mirror["kind"], "w_finger_m": mirror["w_finger_m"], "l_m": mirror["l_m"],
                     "fingers": f_f, "series": s_f},
            "shifter": {"kind": "pmos", "w_finger_m": wfx, "l_m": lp, "fingers": nfx, "series": n},
            "sink": {"kind": load["kind"], "w_finger_m": load["w_finger_m"], "l_m": load["l_m"], "fingers": f_k,
                     "series": q}}


def nbias_generator(pair, sense, ratio=None):
    """The shared NBIAS generator (DR-35, DR-38, DR-39; module docstring): ratio copies of the feed stack
    (tails' fingers, I_tail/16 each), a copy of the pair at its current density (ratio/8 of a pair device's
    fingers, at least one; gate on VCM), ratio copies of the sink stack as a diode. Each entry's w_finger_m
    and fingers are one series unit's. ratio: optimize.NBIAS_OVER_SINK unless given."""
    ratio = optimize.NBIAS_OVER_SINK if ratio is None else ratio
    if int(ratio) != ratio or ratio < 1:
        raise CellError(f"the generator's ratio {ratio!r} is not a positive integer")
    f, k = sense["feed"], sense["sink"]
    return {"ratio": int(ratio),
            "feed": dict(f, fingers=int(f["fingers"]) * int(ratio)),
            "pair_copy": dict(pair, fingers=max(1, int(round(pair["fingers"] * ratio / 8.0)))),
            "diode": dict(k, fingers=int(k["fingers"]) * int(ratio))}


def tail16_a(dac):
    """I_tail (both sides) at tt code 16: 2 tail_over_reference x the unit current x units[16], of either
    form of the record's DAC entry (DAC_FORMS)."""
    for form, (_, table_key, iu_key) in DAC_FORMS.items():
        if table_key in dac and iu_key in dac:
            return 2 * dac["tail_over_reference"] * dac[iu_key] * dac[table_key][16]
    raise CellError("the DAC entry holds no table and unit current")


def tail16_a_of_cell(cell):
    """I_tail (both sides) at tt code 16 of a v2 cell: 2 (tail_fingers_each/ref_fingers) iu_tt_a units[16]."""
    mi, b = cell["mirror"], cell["bench"]
    return 2 * mi["tail_fingers_each"] / mi["ref_fingers"] * b["iu_tt_a"] * b["units_by_code"][16]


def read_record(path, candidate=False):
    """(design part, path) of a sizing record: its "design", or with candidate=True an infeasible
    record's "closest_candidate". Garbled JSON, a missing part or key fails with CellError."""
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
    except OSError as err:
        raise CellError(f"{path}: {err}") from None
    except json.JSONDecodeError as err:
        raise CellError(f"{path}: not JSON ({err})") from None
    if not isinstance(rec, dict):
        raise CellError(f"{path}: not a sizing record")
    if "design" in rec:
        d = rec["design"]
    elif "closest_candidate" in rec:
        if not candidate:
            raise CellError(f"{path}: the record is {rec.get('status', 'not feasible')} (no design, a closest "
                            "candidate only); --candidate writes the candidate")
        d = rec["closest_candidate"]
    else:
        raise CellError(f"{path}: neither 'design' nor 'closest_candidate'")
    for part in ("variables", "dac"):
        if not isinstance(d.get(part), dict):
            raise CellError(f"{path}: the design has no '{part}'")
    miss = [k for k in VARIABLE_KEYS if k not in d["variables"]] + [f"dac.{k}" for k in DAC_KEYS if k not in d["dac"]]
    if miss:
        raise CellError(f"{path}: the design lacks {', '.join(miss)}")
    return d


def dac_table(d, path="the record"):
    """(units by code, unit current at tt, form) of a record's DAC: the drawn DAC's table must be the one its
    k0 and coarse step give (optimize.dac_units); the first sizing's thermometer (run S1, no longer a DAC
    the optimiser models) must be 32 rising positive integers starting at its k0_half_units."""
    v, dac = d["variables"], d["dac"]
    for form, keys in DAC_FORMS.items():
        if all(k in dac for k in keys):
            break
    else:
        raise CellError(f"{path}: the DAC entry holds neither {', '.join(DAC_FORMS['groups'])} nor "
                        f"{', '.join(DAC_FORMS['thermometer'])}")
    k0_key, table_key, iu_key = DAC_FORMS[form]
    table = dac[table_key]
    if (not isinstance(table, list) or len(table) != optimize.N_CODES
            or any(isinstance(u, bool) or not isinstance(u, int) or u < 1 for u in table)
            or any(b <= a for a, b in zip(table, table[1:])) or table[0] != dac[k0_key]):
        raise CellError(f"{path}: the DAC table is not {optimize.N_CODES} rising positive integers from {k0_key}")
    if form == "groups":
        try:
            ref = optimize.dac_units(v["dac_k0"], v["dac_coarse"]).tolist()
        except (KeyError, optimize.OptimiseError) as err:
            raise CellError(f"{path}: {err}") from None
        if table != ref:
            raise CellError(f"{path}: the DAC table is not the one dac_k0 = {v['dac_k0']} and dac_coarse = "
                            f"{v['dac_coarse']} give")
    iu = float(dac[iu_key])
    if not (math.isfinite(iu) and iu > 0):
        raise CellError(f"{path}: the DAC's unit current {dac[iu_key]!r} is not a positive current")
    return table, iu, form


def from_record(path, gate=None, candidate=False, base=None, tables_dir=lookup.TABLES_DIR):
    """The v2 cell of a sizing record (read_record) with the gate option; the DAC table (dac_table) and
    the mirror's ratio must be the ones its variables give."""
    d = read_record(path, candidate)
    v, dac = d["variables"], d["dac"]
    ratio = optimize.TAIL_UNITS / int(v.get("mr_units", 1))
    # the record holds its numbers to 6 significant digits (optimize._plain): 4/3 is 1.33333 there
    if not abs(float(dac["tail_over_reference"]) / ratio - 1) <= 1e-5:
        raise CellError(f"{path}: tail_over_reference {dac['tail_over_reference']} is not the variables' {ratio:g}")
    table, iu, _ = dac_table(d, path)
    base = json.loads(optimize.BASE_CELL.read_text()) if base is None else base
    c = cell_v2(v, 2 * ratio * iu * table[16], table, iu, base, gate=gate, source=optimize._relative(path),
                tables_dir=tables_dir)
    # a record of the optimiser that sized the written cell carries each corner's bias factor on its bench
    bias = ((d.get("ota") or {}).get("bench") or {}).get("bias_factor")
    if bias:
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in bias.values()):
            raise CellError(f"{path}: the design's bias factors {bias!r} are not positive numbers")
        c["bench"]["bias_factor"] = {k: float(x) for k, x in sorted(bias.items())}
    return c


def write_cell(cell, path):
    """Write the cell as sorted, 2-space indented JSON."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(cell, sort_keys=True, indent=2) + "\n")
    return path
