"""Tests of the cell writer (jelly_gm/cell.py), the netlist of schema 2 (jelly_gm/netlist.py) and the
command `jelly-gm cell` (docs/ota.md section 11). One ngspice run: the op of the S1 cell at tt."""
import copy
import json
import math
import re
from pathlib import Path

import pytest

from jelly_gm import cell, cli, kit, netlist, optimize, otasim

ROOT = Path(__file__).resolve().parent.parent
S1 = ROOT / "docs" / "sizing_S1.json"
KIT_CAP = kit.pdk_root() / kit.KIT / "libs.tech"


@pytest.fixture(scope="module")
def s1():
    return cell.from_record(S1)


@pytest.fixture(scope="module")
def rec():
    return json.loads(S1.read_text())


def _write(tmp_path, obj, name="rec.json"):
    f = tmp_path / name
    f.write_text(obj if isinstance(obj, str) else json.dumps(obj))
    return f


# ---- sizes ------------------------------------------------------------------------------------------

def test_s1_keeps_the_optimisers_sizes(s1, rec):
    d = rec["design"]
    # run S1's record predates the tail : MR variable; its ratio was 4 : 1 (mr_units = 1)
    # (and its gate_sense = 1 is the optimiser's gate option 1, the sense)
    p = optimize.cell_params(dict(d["variables"], mr_units=1, gate=1), cell.tail16_a(d["dac"]),
                             json.loads(optimize.BASE_CELL.read_text()))
    for part in ("pair", "degen", "mirror", "cmfb_pair", "load", "sense", "c12", "gate", "ports"):
        assert s1[part] == p[part], part
    assert cell.tail16_a(d["dac"]) == pytest.approx(2 * 4 * 3.16471e-9 * 58, rel=1e-12)
    assert cell.tail16_a_of_cell(s1) == pytest.approx(cell.tail16_a(d["dac"]), rel=1e-12)


def test_s1_sense_at_the_pairs_density(s1, rec):
    v = rec["design"]["variables"]
    sx = s1["sense"]["shifter"]
    assert sx["series"] == 7
    w_unit = sx["w_finger_m"] * sx["fingers"]
    assert w_unit == pytest.approx(170.28e-6, rel=1e-4)
    assert w_unit / (sx["series"] * sx["l_m"]) == pytest.approx(v["w_pair_m"] / v["l_pair_m"] / 8, rel=1e-12)
    assert sx["l_m"] == v["l_pair_m"] and sx["w_finger_m"] <= optimize.MAX_FINGER_M
    mi = s1["mirror"]
    fe = s1["sense"]["feed"]
    # the feed of the tails' own finger: fingers over series units = tail_fingers_each/8 (I_tail/16)
    assert fe["w_finger_m"] == mi["w_finger_m"] and fe["l_m"] == mi["l_m"]
    assert fe["fingers"] / fe["series"] == pytest.approx(mi["tail_fingers_each"] / 8, rel=1e-12)
    sk, ld = s1["sense"]["sink"], s1["load"]
    # the sink of ML3's own finger, its series count made even (7 -> 8), (W/L)_eq = (W/L)_ML3/2
    assert sk["series"] == v["sink_units"] + v["sink_units"] % 2 and sk["l_m"] == ld["l_m"]
    assert sk["w_finger_m"] == ld["w_finger_m"]
    wl_eq = sk["w_finger_m"] * sk["fingers"] / (sk["series"] * sk["l_m"])
    assert wl_eq == pytest.approx(ld["w_finger_m"] * ld["ref_fingers"] / ld["l_m"] / 2, rel=1e-12)


def test_s1_file_is_schema_2(s1):
    assert s1["schema"] == 2 and s1["cell"] == "ota" and s1["gate"] == "sense"
    assert s1["ports"] == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "PBIAS", "NBIAS"]
    assert "dac" not in s1 and "switch" not in s1 and "hold" not in s1
    assert s1["made_by"].startswith("jelly-gm cell (jelly_gm/cell.py) from docs/sizing_S1.json")
    b = s1["bench"]
    assert b["reference_scale"] == 100 and b["vcm_v"] == 1.4 and len(b["units_by_code"]) == 32
    assert s1["c12"]["w_m"] == s1["c12"]["l_m"]
    assert s1["c12"]["c_f"] == pytest.approx(9.11131e-15, rel=0.01)


def test_written_file_is_sorted_two_space_json(s1, tmp_path):
    f = cell.write_cell(s1, tmp_path / "c.json")
    assert f.read_text() == json.dumps(s1, sort_keys=True, indent=2) + "\n"


# ---- c12 and the kit's least MIM ----------------------------------------------------------------------

def test_mim_constants_are_the_kits():
    ng = (KIT_CAP / "ngspice" / "models" / "capacitors_mod.lib").read_text()
    m = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", ng)
    assert m and "CJSW=40E-18" in m.group(1).replace(" ", "")
    typ = (KIT_CAP / "ngspice" / "models" / "cornerCAP.lib").read_text()
    assert re.search(r"^\.lib cap_typ\s*\n\.param cap_carea = 1\.5E-15\s*$", typ, re.I | re.M)
    tech = json.loads((KIT_CAP / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
    rules = tech["techParams"] if "techParams" in tech else tech
    flat = json.dumps(rules)
    assert '"Mim_a": 1.14' in flat and '"Mim_f": 1.3' in flat
    assert netlist.MAX_FINGER_M == optimize.MAX_FINGER_M


def test_c12_zero_is_null_and_negative_fails():
    assert cell.mim_square(0.0) is None
    with pytest.raises(cell.CellError):
        cell.mim_square(-1e-15)
    with pytest.raises(cell.CellError):
        cell.mim_square(float("nan"))


def test_c12_below_the_least_mim_draws_the_least_and_says_so():
    smin = cell.mim_min_side_m()
    assert smin == pytest.approx(1.145e-6)                  # sqrt(1.30 um2) on the 5 nm grid, above 1.14 um
    c_min = cell.mim_c_f(smin, smin)
    below = cell.mim_square(c_min * 0.97)
    assert below["w_m"] == smin and "least" in below["about"]
    above = cell.mim_square(c_min * 1.03)
    assert above["w_m"] > smin and "about" not in above
    assert above["c_f"] == pytest.approx(c_min * 1.03, rel=0.01)


# ---- gate options -------------------------------------------------------------------------------------

def _gate_devices(c):
    return {d["name"]: d for d in netlist.v2_devices(c)}


@pytest.mark.parametrize("gate", cell.GATES)
def test_every_gate_writes_kit_devices_only(gate):
    c = cell.from_record(S1, gate=gate)
    text = netlist.ota_subckt(c)
    body = [l for l in text.splitlines() if l and not l.startswith("*") and not l.startswith(".")]
    for line in body:
        tok = line.split()
        assert tok[0][0] == "X", line                      # no R, C, L, V, I, E, F, G, H, B element
        assert tok[5] in ("sg13_hv_nmos", "sg13_hv_pmos") or tok[3] == "cap_cmim", line
    names = [l.split()[0] for l in body]
    assert len(names) == len(set(names))
    ports = text.splitlines()[2].split()[2:]
    assert ports == c["ports"]
    dev = _gate_devices(c)
    gates3 = [dev[f"M3_{j}"]["nodes"][1] for j in (1, 2)]
    assert gates3 == {"sense": ["G3", "G3"], "vcm": ["VCM", "VCM"], "kj": ["INP", "INN"],
                      "sense_held": ["G3H", "G3H"]}[gate]
    assert any(n.startswith("MF") for n in dev) == (gate in ("sense", "sense_held"))
    assert ("MH" in dev and "CH" in dev) == (gate == "sense_held")
    assert (c["ports"][-1] == "TRACK") == (gate == "sense_held")


def test_sense_held_states_its_placeholder():
    c = cell.from_record(S1, gate="sense_held")
    assert "placeholder" in c["hold"]["cap"]["about"]
    assert c["hold"]["cap"]["c_f"] == pytest.approx(1e-12, rel=0.01)
    assert _gate_devices(c)["MH"]["nodes"] == ("G3", "TRACK", "G3H", "VSS")


def test_m3_units_chain_through_x(s1):
    dev = _gate_devices(s1)
    assert dev["M3_1"]["nodes"][0] == "S1" and dev["M3_1"]["nodes"][2] == "X"
    assert dev["M3_2"]["nodes"][0] == "X" and dev["M3_2"]["nodes"][2] == "S2"
    assert dev["M3_1"]["w_finger_m"] * dev["M3_1"]["fingers"] == pytest.approx(s1["degen"]["unit_w_m"])
    assert dev["MX1"]["nodes"] == ("NX1", "G3", "X", "VDD") and dev["MX7"]["nodes"] == ("G3", "G3", "NX6", "VDD")
    # the sink's gate on the shared NBIAS line, not on the loads' diode NCM (DR-35)
    assert dev["MK1"]["nodes"] == ("G3", "NBIAS", "NK1", "VSS") and dev["MK8"]["nodes"] == ("NK7", "NBIAS", "VSS", "VSS")


def _variant(rec, tmp_path, **changes):
    r = copy.deepcopy(rec)
    r["design"]["variables"].update(changes)
    return _write(tmp_path, r)


def test_odd_m_fails_with_a_sense_and_not_with_vcm(rec, tmp_path):
    f = _variant(rec, tmp_path, m3_series=3)
    with pytest.raises(cell.CellError, match="even"):
        cell.from_record(f, gate="sense")
    with pytest.raises(cell.CellError, match="even"):
        cell.from_record(f, gate="kj")
    c = cell.from_record(f, gate="vcm")
    dev = _gate_devices(c)
    assert [dev[f"M3_{j}"]["nodes"][0] for j in (1, 2, 3)] == ["S1", "N3_1", "N3_2"]


def test_unknown_gate_fails(rec):
    with pytest.raises(cell.CellError):
        cell.cell_v2(rec["design"]["variables"], 1e-6, list(range(32)), 1e-9, json.loads(optimize.BASE_CELL.read_text()),
                     gate="vbn")


# ---- bad records --------------------------------------------------------------------------------------

def test_infeasible_record_needs_candidate(rec, tmp_path):
    r = copy.deepcopy(rec)
    r["closest_candidate"] = r.pop("design")
    r["status"] = "infeasible"
    f = _write(tmp_path, r)
    with pytest.raises(cell.CellError, match="candidate"):
        cell.from_record(f)
    assert cell.from_record(f, candidate=True)["sense"]["shifter"]["series"] == 7


def test_missing_key_fails(rec, tmp_path):
    for part, key in (("variables", "a_sense_m2"), ("dac", "i_half_unit_tt_a")):
        r = copy.deepcopy(rec)
        del r["design"][part][key]
        with pytest.raises(cell.CellError, match=key):
            cell.from_record(_write(tmp_path, r))


def test_garbled_json_and_missing_file_fail(tmp_path):
    with pytest.raises(cell.CellError, match="not JSON"):
        cell.from_record(_write(tmp_path, '{"design": {"variables": '))
    with pytest.raises(cell.CellError):
        cell.from_record(tmp_path / "none.json")
    with pytest.raises(cell.CellError):
        cell.from_record(_write(tmp_path, "[1, 2]"))


def test_dac_table_unlike_its_variables_fails(rec, tmp_path):
    r = copy.deepcopy(rec)
    r["design"]["dac"]["units_half_by_code"][20] = r["design"]["dac"]["units_half_by_code"][19]   # not rising
    with pytest.raises(cell.CellError, match="DAC table"):
        cell.from_record(_write(tmp_path, r))


def test_cli_writes_both_files_and_fails_with_exit_1(rec, tmp_path, capsys):
    out, net = tmp_path / "c" / "ota.json", tmp_path / "c" / "ota.spice"
    assert cli.main(["cell", "--record", str(S1), "--out", str(out), "--netlist", str(net)]) == 0
    assert net.read_text() == netlist.ota_subckt(netlist.load_params(out))
    assert "gate = sense" in capsys.readouterr().out
    r = copy.deepcopy(rec)
    r["closest_candidate"] = r.pop("design")
    f = _write(tmp_path, r)
    assert cli.main(["cell", "--record", str(f), "--out", str(out), "--netlist", str(net)]) == 1
    assert "candidate" in capsys.readouterr().err
    assert cli.main(["cell", "--record", str(_write(tmp_path, "{", "g.json")), "--out", str(out),
                     "--netlist", str(net)]) == 1
    assert "not JSON" in capsys.readouterr().err


# ---- the v1 file --------------------------------------------------------------------------------------

def test_v1_netlist_is_byte_for_byte_the_earlier_writers():
    fixture = (ROOT / "tests" / "cases" / "ota_v1_netlist.spice").read_text()
    earlier = fixture.split("\n", 1)[1]                    # the first line names the fixture's source
    assert netlist.ota_subckt(netlist.load_params(ROOT / "cells" / "ota.json")) == earlier


def test_v2_file_without_its_sense_fails(s1, tmp_path):
    c = copy.deepcopy(s1)
    del c["sense"]
    with pytest.raises(KeyError):
        netlist.load_params(_write(tmp_path, c, "c.json"))
    c = copy.deepcopy(s1)
    del c["c12"]
    with pytest.raises(KeyError):
        netlist.load_params(_write(tmp_path, c, "c.json"))


# ---- ngspice: 1 run -----------------------------------------------------------------------------------

def test_s1_op_at_tt_every_device_in_its_region(s1, tmp_path):
    """ngspice runs: 1 (op at tt, code 16, bias factor 1)."""
    net = tmp_path / "ota.spice"
    net.write_text(netlist.ota_subckt(s1))
    o = otasim.op(s1, net, "tt", otasim.i_ref_a(s1, 16, 1.0), tmp_path / "op")
    print(f"idd_a = {o['idd_a']:.4e}  v_x_v = {o['v_x_v']:.4f}  v_g3_v = {o['v_g3_v']:.4f}")
    assert o["all_saturated"], o["not_saturated"]
    judged = {n for n, r in o["devices"].items() if r["region"] == "saturated"}
    assert {"M1", "M2", "MT1", "MT2", "MC1", "MC2", "MCA1", "MCA2", "MCB1", "MCB2", "ML1", "ML2", "ML3", "MF2",
            "MX7", "MK1"} <= judged
    assert o["devices"]["M3_1"]["region"] == "exempt"
    # tails, CMFB tails and feed from the mirror (2 x 4 I_ref + 2 x I_ref + I_ref/2): within 10 %
    i_ref = otasim.i_ref_a(s1, 16, 1.0)
    assert o["idd_a"] == pytest.approx(10.5 * i_ref, rel=0.10)
    assert abs(o["v_g3_v"] - 1.4) < 0.05 and math.isfinite(o["v_x_v"])


def test_the_records_bias_factors_reach_the_bench(rec, tmp_path):
    r = copy.deepcopy(rec)
    r["design"]["ota"]["bench"]["bias_factor"] = {"tt": 1.0, "ff_cold": 0.85}
    c = cell.from_record(_write(tmp_path, r))
    assert c["bench"]["bias_factor"] == {"ff_cold": 0.85, "tt": 1.0}
    assert "bias_factor" not in cell.from_record(S1)["bench"]      # run S1's record carries none
    for bad in (-0.85, 0.0, float("nan"), "0.85"):
        r["design"]["ota"]["bench"]["bias_factor"] = {"tt": 1.0, "ff_cold": bad}
        with pytest.raises(cell.CellError):
            cell.from_record(_write(tmp_path, r))


def test_a_records_rounded_mirror_ratio_is_read(rec, tmp_path):
    """tail : MR = 4 : 3 stands as 1.33333 in a record (6 digits); a ratio off by more than that fails."""
    r = copy.deepcopy(rec)
    r["design"]["variables"]["mr_units"] = 3
    r["design"]["dac"]["tail_over_reference"] = 1.33333
    c = cell.from_record(_write(tmp_path, r))
    assert c["mirror"]["ref_fingers"] == 3 * c["mirror"]["tail_fingers_each"] // 4
    r["design"]["dac"]["tail_over_reference"] = 1.3334
    with pytest.raises(cell.CellError, match="tail_over_reference"):
        cell.from_record(_write(tmp_path, r))


# ---- the sinks' NBIAS generator (DR-35, DR-38, DR-39) ---------------------------------------------------

def test_nbias_generator_copies_feed_pair_and_sink(s1):
    """ratio copies of the feed and of the sink (same units, series and L), a pair copy at the pair's
    current density: ratio I_tail/16 against a pair device's I_tail/2, so ratio/8 of its fingers."""
    g, se, pr = s1["nbias_gen"], s1["sense"], s1["pair"]
    r = g["ratio"]
    assert r == optimize.NBIAS_OVER_SINK >= 10
    for part, src in (("feed", se["feed"]), ("diode", se["sink"])):
        assert g[part]["fingers"] == r * src["fingers"]
        for key in ("series", "w_finger_m", "l_m", "kind"):
            assert g[part][key] == src[key]
    assert g["pair_copy"]["fingers"] == max(1, round(pr["fingers"] * r / 8))
    assert g["pair_copy"]["w_finger_m"] == pr["w_finger_m"] and g["pair_copy"]["l_m"] == pr["l_m"]


def test_nbias_generator_netlist(s1):
    """The generator's subcircuit: the feed copies from VDD to NGS on PBIAS, the pair copy NGS -> NBIAS with
    its gate on VCM, the sink copies as a diode on NBIAS; every device takes mm_ok from the subcircuit."""
    text = netlist.ota_subckt(s1)
    assert text.count(".subckt ") == 2 and ".subckt nbias_gen VDD VSS VCM PBIAS NBIAS mm_ok=1" in text
    dev = {d["name"]: d for d in netlist.nbias_gen_devices(s1)}
    n_f, n_k = s1["sense"]["feed"]["series"], s1["sense"]["sink"]["series"]
    assert dev["MGF1"]["nodes"][1:] == ("PBIAS", "VDD", "VDD") and dev[f"MGF{n_f}"]["nodes"][0] == "NGS"
    assert dev["MGP"]["nodes"] == ("NBIAS", "VCM", "NGS", "VDD")
    assert dev["MGK1"]["nodes"][:2] == ("NBIAS", "NBIAS") and dev[f"MGK{n_k}"]["nodes"][2:] == ("VSS", "VSS")
    gen = text.split(".subckt nbias_gen", 1)[1]
    assert gen.count("mm_ok={mm_ok}") == len(dev)


def test_a_file_of_the_earlier_writer_keeps_its_sink_on_ncm():
    """tests/cases/j3_candidate_ota.json (written at ea7685b, before the generator): no NBIAS port, the sink's
    gate on NCM and no nbias_gen subcircuit, the circuit as it was judged."""
    p = netlist.load_params(ROOT / "tests" / "cases" / "j3_candidate_ota.json")
    assert "nbias_gen" not in p and "NBIAS" not in p["ports"]
    mk = [d for d in netlist.v2_devices(p) if d["role"] == "sink"]
    assert mk and all(d["nodes"][1] == "NCM" for d in mk)
    text = netlist.ota_subckt(p)
    assert ".subckt nbias_gen" not in text
    assert text == (ROOT / "tests" / "cases" / "j3_candidate_ota.spice").read_text()


def test_a_vcm_cell_has_no_nbias_port():
    c = cell.from_record(S1, gate="vcm")
    assert "NBIAS" not in c["ports"] and "nbias_gen" not in c
    assert ".subckt nbias_gen" not in netlist.ota_subckt(c)
