"""Layout generator of the trimmed OTA `ota` (architecture plan section 4, Layout).

Run by `make build/gds/ota.gds`:
    klayout -zz -t -r layout/ota.py -rd params=cells/ota.json -rd out=build/gds/ota.gds
with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (technology sg13g2, SG13_dev PCells).

What it draws. The device list and sizes come from jelly_gm/netlist.py (ota_subckt of the
same parameters), so the layout follows the schematic; cells/ota.json's "layout" entry holds
the layout-only values (metres): pair_instances, dac_fingers_per_instance, device_gap_m,
row_gap_m, pmos_tap_after, nmos_rows_per_tap.
* PMOS part, in one NWell inside a closed ntap ring (ntap1 PCells, 1 um wide for NBL.a):
  - the input pair M1 (A) / M2 (B) split into `pair_instances` parallel pmosHV each (same
    finger width and L as the schematic), in two crossed common-centroid rows,
    A B B A over B A A B, with a dummy at each end of every row (gate, source, drain on VDD);
  - the degeneration M3 in two mirrored halves centred on the pair's axis, in the row above;
  - the reference MR and the CMFB tails and pairs to the right of the pair block;
  - the tails MT1/MT2 in two halves each, crossed over two rows.
* NMOS part below: the loads ML1/ML2 interleaved finger by finger, ML3 with the trim
  switches MS1..MS5, and the DAC groups MD0..MD5 (parallel nmosHV of at most
  `dac_fingers_per_instance` fingers, first-fit into rows no wider than the PMOS part).
* Rows route themselves on Metal2 tracks with Metal1 verticals (layout/rows.py); a channel
  on the left holds one Metal1 trunk for every net with tracks in more than one row.
* A closed ptap ring (ptap1 PCells) around everything, Metal1 = VSS; VDD on the ntap ring.
  Latch-up (LU.a, LU.b: every Activ within 20 um of a tie) is met by tap strips between
  bands of rows, apart from the rings so that each ring stays one closed ring.
  Taps are 0.6 um from ThickGateOx (TGO.b 0.27 um); one ThickGateOx per band (TGO.e).
* Every port labelled in the top cell on Metal1 or Metal2, pin (x/2) and text (x/25).
"""
import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rows as R  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

TAP_W_UM = 1.0          # tap ring width: ntap1 at least 1 um wide (NBL.a, nBuLay 1.00 um)
TAP_GAP_UM = 0.4        # gap between side PCells of a ring, filled with drawn Activ and Metal1
                        # (keeps the two PCells' Cont arrays 0.54 um apart, Cnt.b 0.18)
TGO_TAP_UM = 0.6        # tap Activ to ThickGateOx (TGO.b 0.27) and to the rows' Metal1
NWELL_OVER_TAP_UM = 0.4 # NWell beyond the ntap Activ (NW.e 0.24)
NWELL_PTAP_UM = 0.6     # NWell to the ptap ring (NW.f 0.24)
NWELL_NMOS_UM = 1.2     # NWell to the NMOS rows' ThickGateOx (NW.d1 0.62 to N+Activ in TGO)
TRUNK_W_UM = 0.30       # channel trunk (Metal1), 0.30 um of space (M1.b 0.18)
TRUNK_PITCH_UM = 0.60


def split(fingers, most):
    """Finger counts of the parallel instances that make `fingers`, none above `most`."""
    out = []
    while fingers > 0:
        n = min(most, fingers)
        out.append(n)
        fingers -= n
    return out


def schematic_devices(p):
    """The schematic's transistors {name: (d, g, s, b, model, w_m, l_m, ng)} as
    jelly_gm/netlist.py writes them from the same parameters (the layout follows it)."""
    from jelly_gm.netlist import ota_subckt
    out = {}
    for line in ota_subckt(p).splitlines():
        if not line.startswith("X"):
            continue
        f = line.split()
        kv = dict(x.split("=") for x in f[6:])
        to_m = lambda t: float(t.rstrip("u")) * 1e-6
        out[f[0][1:]] = (f[1], f[2], f[3], f[4], f[5], to_m(kv["w"]), to_m(kv["l"]), int(kv["ng"]))
    return out


def ota_rows(p):
    """The rows of the OTA: PMOS rows (name, main devices, side devices), NMOS rows, and
    the DAC instances left to pack. Every schematic device must be placed exactly once."""
    lay = p.get("layout", {})
    sch = schematic_devices(p)
    used = set()

    def inst(name, ng=None, suffix="", up=None, mirror=False):
        """One layout instance of schematic device `name` with ng of its fingers."""
        d, g, s, b, model, w_m, l_m, ng_all = sch[name]
        used.add(name)
        kind = "pmos" if "pmos" in model else "nmos"
        return R.device(name + suffix, kind, w_m / ng_all, l_m, ng or ng_all,
                        up or s, d if (up is None or up == s) else s, g, mirror)

    def parts(name, most):
        return [inst(name, n, f"_{i}") for i, n in enumerate(split(sch[name][7], most))]

    # input pair: `pair_instances` instances per device, A = M1, B = M2, two crossed rows
    n_inst = int(lay.get("pair_instances", 4))
    ng_pair = sch["M1"][7]
    if ng_pair % n_inst or n_inst % 4:
        raise ValueError("pair_instances must be a multiple of 4 (ABBA in two rows) dividing the pair's fingers")
    a_list, b_list = parts("M1", ng_pair // n_inst), parts("M2", ng_pair // n_inst)
    pw, pl = sch["M1"][5] / ng_pair, sch["M1"][6]

    def dummy(i):
        return R.device(f"MDUM{i}", "pmos", pw, pl, 1, "VDD", "VDD", "VDD")

    # row 1: A B B A, row 2: B A A B (per group of four), a dummy at each end of each row
    h = n_inst // 2
    row1, row2 = [dummy(0)], [dummy(2)]
    for k in range(0, h, 2):
        row1 += [a_list[k], b_list[k], b_list[k + 1], a_list[k + 1]]
        row2 += [b_list[h + k], a_list[h + k], a_list[h + k + 1], b_list[h + k + 1]]
    row1.append(dummy(1))
    row2.append(dummy(3))

    # degeneration M3 (S1-S2): two mirrored halves centred on the pair's axis
    ng3 = sch["M3"][7]
    if ng3 % 2 == 0:
        degen = [inst("M3", ng3 // 2, "_0"), inst("M3", ng3 // 2, "_1", mirror=True)]
    else:
        degen = [inst("M3")]
    side_degen = [inst("MR")]
    side1 = [inst("MC1"), inst("MCA1"), inst("MCA2")]
    side2 = [inst("MC2"), inst("MCB2"), inst("MCB1")]
    # tails MT1, MT2 in two halves each, crossed over two rows
    t1 = parts("MT1", -(-sch["MT1"][7] // 2))
    t2 = parts("MT2", -(-sch["MT2"][7] // 2))
    pmos = [("degen", degen, side_degen), ("pair1", row1, side1), ("pair2", row2, side2),
            ("tail1", [t1[0], t2[0]], []), ("tail2", [t2[-1], t1[-1]], [])]

    # NMOS: loads one finger per instance, ML1/ML2 alternating per row
    l1, l2 = parts("ML1", 1), parts("ML2", 1)
    nmos = []
    for i, (a, b) in enumerate(zip(l1, l2)):
        nmos.append((f"load{i}", [a, b] if i % 2 == 0 else [b, a], []))
    switches = [inst(n) for n in sorted(k for k in sch if k.startswith("MS"))]
    nmos.append(("diode", [inst("ML3")] + switches, []))
    most = int(lay.get("dac_fingers_per_instance", 5))
    dac_devs = []
    for n in sorted(k for k in sch if k.startswith("MD")):
        dac_devs += parts(n, most)
    missing = set(sch) - used
    if missing:
        raise ValueError(f"devices with no place in the layout: {sorted(missing)}")
    return pmos, nmos, dac_devs


def tap_ring(top, kind, x0, y0, x1, y1):
    """A closed tap ring of width TAP_W_UM whose Activ hole is (x0, y0)-(x1, y1).
    Sides are ptap1/ntap1 PCells; the gaps at the corners get drawn Activ, Metal1 and the
    implant/buried layer. Returns the Metal1 boxes of the four sides (for vias)."""
    ly = top.layout()
    name = {"p": "ptap1", "n": "ntap1"}[kind]
    t = TAP_W_UM
    g = TAP_GAP_UM
    r = lambda v: round(v, 2)
    x0, y0, x1, y1 = r(x0), r(y0), r(x1), r(y1)
    sides = {
        "bottom": (x0 - t, y0 - t, x1 + t, y0),
        "top": (x0 - t, y1, x1 + t, y1 + t),
        "left": (x0 - t, y0 + g, x0, y1 - g),
        "right": (x1, y0 + g, x1 + t, y1 - g),
    }
    m1 = {}
    for side, (a, b, c, d) in sides.items():
        cell = R.pcell(ly, name, {"w": R.fmt_um(c - a), "l": R.fmt_um(d - b)})
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(R.um(a), R.um(b))))
        mb = db.Region(cell.begin_shapes_rec(R.layer(ly, "Metal1"))).bbox()
        m1[side] = (a + mb.left * R.DBU_UM, b + mb.bottom * R.DBU_UM, a + mb.right * R.DBU_UM, b + mb.top * R.DBU_UM)
    # corner gaps: Activ (and pSD / nBuLay) and Metal1 joining the side to the bars
    for side in ("left", "right"):
        xa = x0 - t if side == "left" else x1
        for (ya, yb) in ((y0, y0 + g), (y1 - g, y1)):
            R.box(top, "Activ", xa, ya, xa + t, yb)
            if kind == "p":
                R.box(top, "pSD", xa - 0.03, ya, xa + t + 0.03, yb)
            else:
                R.box(top, "nBuLay", xa - 0.24, ya, xa + t + 0.24, yb)
        sx0, _, sx1, _ = m1[side]
        R.box(top, "Metal1", sx0, m1["bottom"][3] - 0.01, sx1, m1[side][1] + 0.01)
        R.box(top, "Metal1", sx0, m1[side][3] - 0.01, sx1, m1["top"][1] + 0.01)
    return m1


def bbox_union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def build(p):
    lay = p.get("layout", {})
    gap_um = lay.get("device_gap_m", 0.6e-6) * 1e6
    row_gap_um = lay.get("row_gap_m", 0.3e-6) * 1e6
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    ly.technology_name = "sg13g2"
    top = ly.create_cell(p["cell"])

    pmos, nmos, dac_devs = ota_rows(p)
    tracks = []          # (net, y_um, x_min_um, x_max_um, block)

    def put_row(main, side, y_top_um, block, center_um=None):
        """Place one row (main devices from x = 0 or centred on center_um, side devices to
        the right of x_side) with its top at y_top_um; returns the row's bottom."""
        placed = R.place_row(ly, main, gap_um, 0.0)
        if center_um is not None:
            shift = center_um - R.row_width_um(placed) / 2
            for d in placed:
                d["x_um"] += shift
        if side:
            placed += R.place_row(ly, side, gap_um, put_row.x_side)
        bottom, topo = R.row_extent_um(placed)
        y0 = y_top_um - topo
        spans, tgob = R.draw_row(top, placed, y0)
        for (sd, net), (y, xa, xb) in spans.items():
            tracks.append([net, y, xa, xb, block])
        band_tgo.extend(tgob)
        xs = [d["x_um"] for d in placed] + [d["x_um"] + d["width_um"] for d in placed]
        band_ext.append((min(xs), y0 + bottom, max(xs), y0 + topo))
        if block == "pmos":
            # one pSD over the row's devices (the PCells' pSD: 0.18 um beside, 0.40 um
            # over and under the Activ, pSD.c / pSD.i1), so no pSD notch between devices
            wf = max(d["wf_um"] for d in placed)
            R.box(top, "pSD", min(xs) - 0.18, y0 - 0.40, max(xs) + 0.18, y0 + wf + 0.40)
        return y0 + bottom

    band_tgo, band_ext = [], []
    bands = {"pmos": [], "nmos": []}
    strips = {"pmos": [], "nmos": []}

    def close_band(block, with_strip):
        """End a band of rows: one ThickGateOx over its devices; then, if asked, a tap strip
        under it (latch-up: every Activ within 20 um of a tie, LU.a / LU.b); returns the y
        where the next row's top goes."""
        R.box(top, "ThickGateOx", *bbox_union(band_tgo))
        devs = bbox_union(band_tgo + band_ext)
        bands[block].append(devs)
        band_tgo.clear()
        band_ext.clear()
        y_next = devs[1] - TGO_TAP_UM
        if with_strip:
            strips[block].append((y_next - TAP_W_UM, y_next))
            y_next -= TAP_W_UM + TGO_TAP_UM
        return y_next

    # pair block width (row 1) sets the degeneration's axis and where the side devices start
    pair_w = R.row_width_um(R.place_row(ly, pmos[1][1], gap_um))
    put_row.x_side = pair_w + gap_um * 2
    tap_after = lay.get("pmos_tap_after", ["pair1"])
    y = 0.0
    for i, (name, main, side) in enumerate(pmos):
        center = pair_w / 2 if name == "degen" else None
        y = put_row(main, side, y, "pmos", center) - row_gap_um
        if name in tap_after or i == len(pmos) - 1:
            y = close_band("pmos", i < len(pmos) - 1)
    pmos_box = bbox_union(bands["pmos"])
    # ntap ring and NWell around the PMOS part
    nx0, ny0 = pmos_box[0] - TGO_TAP_UM, pmos_box[1] - TGO_TAP_UM
    nx1, ny1 = pmos_box[2] + TGO_TAP_UM, pmos_box[3] + TGO_TAP_UM
    nring = tap_ring(top, "n", nx0, ny0, nx1, ny1)
    nwell = (nx0 - TAP_W_UM - NWELL_OVER_TAP_UM, ny0 - TAP_W_UM - NWELL_OVER_TAP_UM,
             nx1 + TAP_W_UM + NWELL_OVER_TAP_UM, ny1 + TAP_W_UM + NWELL_OVER_TAP_UM)
    R.box(top, "NWell", *nwell)

    # NMOS rows, a ptap strip after every `nmos_rows_per_tap` rows
    y = nwell[1] - NWELL_NMOS_UM - 0.6
    put_row.x_side = 0.0
    width_max = pmos_box[2] - pmos_box[0] - 2 * 0.62
    rows_dac = []
    for d in dac_devs:
        for rr in rows_dac:
            if R.row_width_um(R.place_row(ly, rr + [d], gap_um)) <= width_max:
                rr.append(d)
                break
        else:
            rows_dac.append([d])
    nrows = [(name, main) for name, main, side in nmos] + [(f"dac{i}", rr) for i, rr in enumerate(rows_dac)]
    per_tap = int(lay.get("nmos_rows_per_tap", 6))
    for i, (name, main) in enumerate(nrows):
        y = put_row(main, [], y, "nmos") - row_gap_um
        last = i == len(nrows) - 1
        if (i + 1) % per_tap == 0 or last:
            y = close_band("nmos", not last)
    nmos_box = bbox_union(bands["nmos"])

    # routing channel: a Metal1 trunk per net with tracks in more than one row
    supplies = ("VDD", "VSS")
    count = {}
    for t in tracks:
        count[t[0]] = count.get(t[0], 0) + 1
    trunk_nets = sorted(n for n, c in count.items() if c > 1 and n not in supplies)
    x_ch_right = min(nwell[0], nmos_box[0]) - 0.8
    trunk_x = {n: x_ch_right - TRUNK_PITCH_UM * i for i, n in enumerate(trunk_nets)}
    ring_x1 = max(nwell[2], nmos_box[2]) + NWELL_PTAP_UM
    # ptap ring: around everything
    x_ch_left = (min(trunk_x.values()) if trunk_x else x_ch_right) - 0.6
    px0 = min(x_ch_left, nmos_box[0] - TGO_TAP_UM)
    py0 = nmos_box[1] - TGO_TAP_UM
    px1 = ring_x1
    py1 = nwell[3] + NWELL_PTAP_UM
    pring = tap_ring(top, "p", px0, py0, px1, py1)
    # tap strips between bands, their Metal1 joined to the ring's right side
    for block, kind, ring, box_b in (("pmos", "n", nring, pmos_box), ("nmos", "p", pring, nmos_box)):
        name = {"p": "ptap1", "n": "ntap1"}[kind]
        for (ya, yb) in strips[block]:
            xa, xb = round(box_b[0], 2), round(box_b[2], 2)
            cell = R.pcell(ly, name, {"w": R.fmt_um(xb - xa), "l": R.fmt_um(round(yb - ya, 2))})
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(R.um(xa), R.um(round(ya, 2)))))
            mb = db.Region(cell.begin_shapes_rec(R.layer(ly, "Metal1"))).bbox()
            m_y0, m_y1 = round(ya, 2) + mb.bottom * R.DBU_UM, round(ya, 2) + mb.top * R.DBU_UM
            R.box(top, "Metal1", xa + mb.right * R.DBU_UM - 0.1, m_y0, ring["right"][0] + 0.1, m_y1)
    vdd_x = (nring["right"][0] + nring["right"][2]) / 2
    vss_x = (pring["right"][0] + pring["right"][2]) / 2
    spans = {}
    for net, ty, xa, xb, block in tracks:
        if net == "VDD":
            xb = vdd_x
            R.via1(top, vdd_x, ty, pad_m1=False)
        elif net == "VSS":
            xb = vss_x
            R.via1(top, vss_x, ty, pad_m1=False)
        elif net in trunk_x:
            xa = trunk_x[net]
            R.via1(top, xa, ty, pad_m1=False)
            s = spans.setdefault(net, [ty, ty])
            s[0], s[1] = min(s[0], ty), max(s[1], ty)
        R.draw_track(top, ty, xa, xb)
    for net, (ya, yb) in spans.items():
        x = trunk_x[net]
        R.box(top, "Metal1", x - TRUNK_W_UM / 2, ya - 0.2, x + TRUNK_W_UM / 2, yb + 0.2)

    # port labels
    for port in p["ports"]:
        if port == "VDD":
            b = nring["right"]
            R.label(top, "Metal1", "VDD", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        elif port == "VSS":
            b = pring["left"]
            R.label(top, "Metal1", "VSS", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        elif port in spans:
            ya, yb = spans[port]
            R.label(top, "Metal1", port, trunk_x[port], (ya + yb) / 2)
        else:
            t = [t for t in tracks if t[0] == port]
            if not t:
                raise ValueError(f"port {port} is on no device")
            R.label(top, "Metal2", port, (t[0][2] + t[0][3]) / 2, t[0][1])
    return ly


def main(params_path, out_path):
    p = json.loads(Path(params_path).read_text())
    ly = build(p)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(out_path)
    bb = ly.top_cell().dbbox()
    print(f"ota: {bb.width():.2f} um x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 -> {out_path}")


if __name__ == "__main__" or "params" in globals():
    main(globals().get("params", "cells/ota.json"), globals().get("out", "build/gds/ota.gds"))
