"""Layout generator of the trimmed OTA `ota` (architecture plan section 4, Layout).

Run by `make build/gds/ota.gds`:
    klayout -zz -t -r layout/ota.py -rd params=cells/ota.json -rd out=build/gds/ota.gds
with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (technology sg13g2, SG13_dev PCells).

What it draws. The device list and sizes come from jelly_gm/netlist.py (ota_subckt of the
same parameters), so the layout follows the schematic; cells/ota.json's "layout" entry holds
the layout-only values (metres and counts): pair_instances, dac_fingers_per_instance,
device_gap_m, row_gap_m.
* PMOS part, in one NWell inside a closed ntap ring (ntap1 PCells, 1 um wide for NBL.a),
  in two columns with a vertical ntap strip between them (LU.a):
  - pair column: the input pair M1 (A) / M2 (B) split into `pair_instances` parallel pmosHV
    each (same finger width and L as the schematic), in two crossed common-centroid rows,
    A B B A over B A A B, with a dummy at each end of every row (gate, source, drain on VDD).
    Each pair instance is drawn D S D (source on the inner strip), so no source strip of one
    side faces the other side's. The degeneration M3 is two one-finger halves at the two
    ends of row 1 (mirrored, both strips routed up to the source tracks), each with a dummy
    of its own width outside it. Source tracks: S1 nearest the row, a VDD shield with an
    empty slot on each side, S2; drain and gate tracks below with VCM / VDD between them.
  - side column: the tails MT1, MT2 in two halves each over four sub-rows (MT1, MT2, MT2,
    MT1), each drain track an empty slot away from the PREF gate track; then MR, the CMFB
    tails MC1, MC2 and the CMFB pairs.
* NMOS part below, after a ptap strip: the loads in three rows of three one-finger
  instances in common centroid (ML1 ML2 ML1 / ML2 ML3 ML2 / ML1 ML2 ML1); the DAC groups
  MD0..MD5 (parallel nmosHV of at most `dac_fingers_per_instance` fingers), each group's
  trim switch MS1..MS5 beside its last instance, packed widest first into rows no wider
  than the NWell (their ThickGateOx ends where the NWell does, so the ptap ring grows no
  wider). Every second row is flipped (mirrored about its Activ's centre line), so that
  neighbouring rows face each other with the same side and share that side's Metal2
  tracks: down sides share drain and gate tracks (PREF, VBN; the loads' OUTP, NCM, OUTN),
  up sides share source tracks (VSS, G4, G5). Each row is shifted in x against the one
  above it until no source/drain strip of one is within 0.45 um of the other's (their
  Metal1 verticals and 0.26 um Via1 pads cross the shared channel; M1.b 0.18 um). The row
  order and the first row's flip are chosen for the least track height of all 11 rows as
  one band: the load rows as one block at the top or bottom, the DAC rows in any order.
  The rows in that order are then cut into bands with a ptap strip between two bands
  (nmos_bands): of all the cuts that keep every part of every NMOS Activ within 19.5 um,
  in y, of a tie edge (the strip under the NWell, a strip between bands, the ptap ring's
  bottom side), the one of the least height (LU.b: 20 um; the ring's left and right sides
  are not counted). For cells/ota.json that is one strip, after the ninth row.
* Rows route themselves on Metal2 tracks with Metal1 verticals (layout/rows.py). A net with
  tracks in more than one row gets a Metal3 trunk with Via2s: the PMOS part's nets in slots
  between the two columns (pair-only nets left, shared nets in the middle with S1 and S2
  1.2 um from their neighbours and VCM between them, side-column nets right), NMOS-only
  nets right of those. The side column is moved down in 0.05 um steps until no Metal2
  track of one column comes within 0.22 um of another's (M2.b 0.21 um).
* A closed ptap ring (ptap1 PCells) around everything, Metal1 = VSS; VDD on the ntap ring:
  the pair column's VDD tracks end on its left side, the side column's on its right side;
  VSS tracks run right to the ptap ring. Tap strips are apart from the rings (each ring
  stays one closed ring) and joined to them in Metal1. Taps are 0.6 um from ThickGateOx
  (TGO.b 0.27 um); one ThickGateOx per band or column (TGO.e 0.86 um between them).
* Every port labelled in the top cell on Metal1 (VDD, VSS) or Metal2, pin (x/2) and
  text (x/25).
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
TRUNK_W_UM = 0.30       # Metal3 trunk, 0.30 um wide (M3.a 0.20), 0.30 um apart at least (M3.b 0.21)
M2_SPACE_UM = 0.22      # Metal2 space checked between the columns' tracks (M2.b 0.21)
STRAP_SPACE_UM = 0.45   # x apart of two facing rows' Metal1 verticals: 0.26 um pads + 0.18 um (M1.b) + 0.01
LU_B_PLAN_UM = 19.5     # every part of an NMOS Activ within this of a ptap tie in y (LU.b 20 um, 0.5 um kept)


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
    """The rows of the OTA: pair column rows and side column rows of the PMOS part, NMOS rows,
    and the DAC instances left to pack. Each row is (name, devices, track order or None).
    Every schematic device must be placed exactly once."""
    lay = p.get("layout", {})
    sch = schematic_devices(p)
    used = set()

    def inst(name, ng=None, suffix="", up=None, mirror=False, all_up=False, swap=False):
        """One layout instance of schematic device `name` with ng of its fingers."""
        d, g, s, b, model, w_m, l_m, ng_all = sch[name]
        used.add(name)
        kind = "pmos" if "pmos" in model else "nmos"
        return R.device(name + suffix, kind, w_m / ng_all, l_m, ng or ng_all,
                        up or s, d if (up is None or up == s) else s, g, mirror, all_up, swap)

    def parts(name, most):
        return [inst(name, n, f"_{i}") for i, n in enumerate(split(sch[name][7], most))]

    # input pair: `pair_instances` instances per device, A = M1, B = M2, two crossed rows
    n_inst = int(lay.get("pair_instances", 4))
    ng_pair = sch["M1"][7]
    if ng_pair % n_inst or n_inst % 4:
        raise ValueError("pair_instances must be a multiple of 4 (ABBA in two rows) dividing the pair's fingers")
    # each instance D S D (swap): the source on the inner strip, so that no source strip of
    # A faces one of B across the device gap, and the sources' diffusion is halved
    a_list = [inst("M1", ng_pair // n_inst, f"_{i}", swap=True) for i in range(n_inst)]
    b_list = [inst("M2", ng_pair // n_inst, f"_{i}", swap=True) for i in range(n_inst)]
    pw, pl = sch["M1"][5] / ng_pair, sch["M1"][6]

    def dummy(name, w_m=pw):
        return R.device(name, "pmos", w_m, pl, 1, "VDD", "VDD", "VDD")

    # row 1: A B B A, row 2: B A A B (per group of four), a dummy at each end of each row;
    # the degeneration M3 in two mirrored halves at the ends of row 1, both strips routed up
    # to the source tracks, each half with a dummy of its own width outside it
    h = n_inst // 2
    row1, row2 = [dummy("MDUM0")], [dummy("MDUM2")]
    for k in range(0, h, 2):
        row1 += [a_list[k], b_list[k], b_list[k + 1], a_list[k + 1]]
        row2 += [b_list[h + k], a_list[h + k], a_list[h + k + 1], b_list[h + k + 1]]
    row1.append(dummy("MDUM1"))
    row2.append(dummy("MDUM3"))
    ng3 = sch["M3"][7]
    if ng3 != 2:
        raise ValueError("the layout draws M3 as two one-finger halves")
    w3 = sch["M3"][5] / ng3
    row1 = ([dummy("MDUM4", w3), inst("M3", 1, "_0", all_up=True)] + row1
            + [inst("M3", 1, "_1", mirror=True, all_up=True), dummy("MDUM5", w3)])
    # source tracks above the pair: S1 nearest, VDD (shield) with an empty slot each side,
    # S2; below: drains, VCM or VDD (quiet, between drains and gates), gates, and in row 1
    # VDD outermost (row 2's S2 track faces it)
    pair_rows = [
        ("pair1", row1, {"up": ["S1", None, "VDD", None, "S2"],
                         "down": ["OUTN", "OUTP", "VCM", "INP", "INN", "VDD"]}),
        ("pair2", row2, {"up": ["S1", None, "VDD", None, "S2"],
                         "down": ["OUTN", "OUTP", "VDD", "INP", "INN"]}),
    ]
    # side column: the tails crossed over four sub-rows (MT1, MT2, MT2, MT1), each drain
    # track one empty slot from the PREF gate track; then MR, the CMFB tails, the CMFB pairs
    t1 = parts("MT1", -(-sch["MT1"][7] // 2))
    t2 = parts("MT2", -(-sch["MT2"][7] // 2))
    side_rows = []
    for i, t in enumerate([t1[0], t2[0], t2[-1], t1[-1]]):
        side_rows.append((f"tail{i}", [t], {"up": ["VDD"], "down": [t["down"], None, "PREF"]}))
    side_rows.append(("ref", [inst("MR")], None))
    side_rows.append(("cmfb_tail", [inst("MC1"), inst("MC2")], None))
    side_rows.append(("cmfb", [inst("MCA1"), inst("MCA2"), inst("MCB2"), inst("MCB1")], None))

    # NMOS: loads one finger per instance, three rows of three in common centroid:
    # ML1 ML2 ML1 / ML2 ML3 ML2 / ML1 ML2 ML1
    l1, l2 = parts("ML1", 1), parts("ML2", 1)
    if len(l1) != 4 or len(l2) != 4 or sch["ML3"][7] != 1:
        raise ValueError("the load rows are drawn for 4 + 4 + 1 fingers")
    nmos = [("load0", [l1[0], l2[0], l1[1]], None),
            ("load1", [l2[1], inst("ML3"), l2[2]], None),
            ("load2", [l1[2], l2[3], l1[3]], None)]
    # DAC groups, each followed by its switch (drain G_i on the up side, as the group's sources)
    most = int(lay.get("dac_fingers_per_instance", 5))
    dac_devs = []
    for n in sorted(k for k in sch if k.startswith("MD")):
        dac_devs += parts(n, most)
        sw = "MS" + n[2:]
        if sw in sch:
            dac_devs.append(inst(sw, up=sch[sw][0]))
    missing = set(sch) - used
    if missing:
        raise ValueError(f"devices with no place in the layout: {sorted(missing)}")
    return pair_rows, side_rows, nmos, dac_devs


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


def m2_conflicts(rects):
    """Pairs of Metal2 rectangles (net, x0, y0, x1, y1) closer than M2.b (0.21 um, taken as
    0.22 um) in both x and y, unless they are tracks of one net on one line: each would be a
    short, a notch or two overlapping Via2s."""
    out = []
    rs = sorted(rects, key=lambda r: r[2])
    for i, a in enumerate(rs):
        for b in rs[i + 1:]:
            if b[2] > a[4] + M2_SPACE_UM:
                break
            near = b[1] < a[3] + M2_SPACE_UM and a[1] < b[3] + M2_SPACE_UM
            same_line = a[0] == b[0] and abs(a[2] - b[2]) < 0.001
            if near and not same_line:
                out.append((a, b))
    return out


def channel_plan(nets, flips):
    """Track orders of a band of rows of which those with flips[j] are mirrored, where
    facing rows share a channel: nets[j] is row j's (up, down) nets, nearest first. The
    channel from row j (above) to row j + 1 holds j's own nets nearest j, the shared nets,
    then j + 1's own nets nearest j + 1. Returns the orders, the Activ-to-Activ gap of
    each channel (um) and the band's track height (gaps plus the outer sides' tracks)."""
    orders = [{"up": list(u), "down": list(d)} for u, d in nets]
    gaps = []
    for j in range(len(nets) - 1):
        side = "up" if flips[j] else "down"
        if flips[j + 1] == flips[j]:
            raise ValueError("facing rows must be one flipped, one not")
        a, b = orders[j][side], orders[j + 1][side]
        chan = [n for n in a if n not in b] + [n for n in a if n in b] + [n for n in reversed(b) if n not in a]
        orders[j][side] = [n if n in a else None for n in chan]
        orders[j + 1][side] = [n if n in b else None for n in reversed(chan)]
        first_um = -R.DOWN_TRACK0_UM if side == "down" else R.UP_TRACK0_OFFSET_UM
        gaps.append(2 * first_um + R.TRACK_PITCH_UM * (len(chan) - 1))
    outer = len(orders[0]["down" if flips[0] else "up"]) + len(orders[-1]["up" if flips[-1] else "down"])
    return orders, gaps, sum(gaps) + R.TRACK_PITCH_UM * outer


def strap_shifts(placed, width_max_um):
    """x shift of each row against the one above it (0 for the first), so that no
    source/drain strip (Metal1 vertical with its 0.26 um Via1 pad) of one comes within
    STRAP_SPACE_UM of the other's; None if a row has no such shift within the width."""
    shifts = [0.0]
    for j in range(1, len(placed)):
        xa = [x + shifts[-1] for x in R.strip_x_um(placed[j - 1])]
        xb0 = R.strip_x_um(placed[j])
        room = width_max_um - R.row_width_um(placed[j])
        for step in range(int(room / 0.05) + 1):
            s_um = round(0.05 * step, 2)
            if all(abs(xb + s_um - x) >= STRAP_SPACE_UM for xb in xb0 for x in xa):
                shifts.append(s_um)
                break
        else:
            return None
    return shifts


class Band(list):
    """A band's rows in order, with the flip of each row."""
    flips = None


def nmos_order(ly, nrows, n_load, gap_um, width_max_um):
    """The NMOS rows of one band in the order, and with the flips, of the least track
    height: the load rows as one block (in their centroid order) at the top or the bottom,
    the DAC rows in any order, the first row flipped or not; among equal heights the first
    found whose facing rows' straps can be kept apart."""
    import itertools
    loads, dacs = nrows[:n_load], nrows[n_load:]
    nets = {name: R.row_tracks(R.place_row(ly, main, gap_um)) for name, main in nrows}
    sig = lambda name: (tuple(nets[name][0]), tuple(nets[name][1]))
    cands, seen = [], set()
    for perm in itertools.permutations(range(len(dacs))):
        key = tuple(sig(dacs[i][0]) for i in perm)
        if key in seen:
            continue
        seen.add(key)
        order_d = [dacs[i] for i in perm]
        for seq in (loads + order_d, order_d + loads):
            for first in (False, True):
                flips = [(j % 2 == 1) != first for j in range(len(seq))]
                _, _, h = channel_plan([nets[nm] for nm, _ in seq], flips)
                cands.append((round(h, 3), [nm for nm, _ in seq], flips, seq))
    cands.sort(key=lambda c: (c[0], c[1]))
    for h, names, flips, seq in cands:
        placed = [R.place_row(ly, main, gap_um) for nm, main in seq]
        if strap_shifts(placed, width_max_um) is not None:
            band = Band(seq)
            band.flips = flips
            return band
    raise ValueError("no NMOS row order keeps the straps of facing rows apart")


def band_plan(placed, flips, width_max_um, y_top_um):
    """Where the rows of one NMOS band go (the drawing follows it): the track orders, the x
    shift of each row, each row's Activ bottom y0 and Activ span (um), and the band's bottom
    (the lowest of its rows' track extents and ThickGateOx, as close_band takes it); None if
    no x shifts keep the straps of facing rows apart."""
    orders, gaps, _ = channel_plan([R.row_tracks(pl) for pl in placed], flips)
    shifts = strap_shifts(placed, width_max_um)
    if shifts is None:
        return None
    y0s, act, lows = [], [], []
    for j, pl in enumerate(placed):
        wf_row = max(d["wf_um"] for d in pl)
        bottom, topo = R.row_extent_um(pl, orders[j], flips[j])
        y0 = y_top_um - topo if j == 0 else y0s[-1] - gaps[j - 1] - wf_row
        y0s.append(y0)
        act.append((y0, y0 + wf_row))
        lows.append(y0 + bottom)
        for d in pl:
            t = d["geo"]["tgo_um"]
            lows.append(y0 + wf_row - t[3] if flips[j] else y0 + t[1])
    return {"orders": orders, "shifts": shifts, "y0_um": y0s, "act_um": act, "bottom_um": min(lows)}


def tie_distance_um(lo_um, hi_um, tie_above_um, tie_below_um):
    """The largest vertical distance from a point of the Activ span lo..hi to the nearer of
    the tie edge above (tie_above_um) and the tie edge below (tie_below_um)."""
    y = min(max((tie_above_um + tie_below_um) / 2, lo_um), hi_um)
    return min(tie_above_um - y, y - tie_below_um)


def nmos_bands(ly, nrows, n_load, gap_um, width_max_um, tie_top_um, y_top_um):
    """The NMOS rows in nmos_order's order, cut into bands with a ptap strip between bands,
    so that every part of every NMOS Activ lies within LU_B_PLAN_UM, in y alone, of a tie
    edge (the strip under the NWell above the first band, a strip between bands, the ptap
    ring's bottom side under the last). Of all the cuts that do, the one of the least height;
    among equal heights the fewest strips. Returns the bands (Band, with their flips)."""
    order = nmos_order(ly, nrows, n_load, gap_um, width_max_um)
    placed = [R.place_row(ly, main, gap_um) for name, main in order]
    n = len(order)
    best = None
    for mask in range(2 ** (n - 1)):
        cuts = [j + 1 for j in range(n - 1) if mask >> j & 1]
        bounds = [0] + cuts + [n]
        tie_above, y, worst = tie_top_um, y_top_um, 0.0
        for a, b in zip(bounds, bounds[1:]):
            plan = band_plan(placed[a:b], order.flips[a:b], width_max_um, y)
            if plan is None:
                worst = None
                break
            tie_below = plan["bottom_um"] - TGO_TAP_UM
            worst = max([worst] + [tie_distance_um(lo, hi, tie_above, tie_below) for lo, hi in plan["act_um"]])
            tie_above = tie_below - TAP_W_UM
            y = tie_above - TGO_TAP_UM
        if worst is None or worst > LU_B_PLAN_UM:
            continue
        key = (round(tie_top_um - tie_below, 3), len(cuts), cuts)
        if best is None or key < best:
            best = key
    if best is None:
        raise ValueError(f"no cut of the NMOS rows into bands keeps every Activ within {LU_B_PLAN_UM} um of a tie")
    bounds = [0] + best[2] + [n]
    bands = []
    for a, b in zip(bounds, bounds[1:]):
        band = Band(order[a:b])
        band.flips = order.flips[a:b]
        bands.append(band)
    return bands


def build(p, side_shift_um=0.0):
    lay = p.get("layout", {})
    gap_um = lay.get("device_gap_m", 0.6e-6) * 1e6
    row_gap_um = lay.get("row_gap_m", 0.3e-6) * 1e6
    R._PCELLS.clear()     # the PCell cache belongs to one layout
    ly = db.Layout()
    ly.dbu = R.DBU_UM
    ly.technology_name = "sg13g2"
    top = ly.create_cell(p["cell"])

    pair_rows, side_rows, nmos, dac_devs = ota_rows(p)
    tracks = []          # [net, y_um, x_min_um, x_max_um, column]
    band_tgo, band_ext = [], []

    def put_row(main, order, y_top_um, column, x0_um=0.0, center_um=None, flip=False, y0_um=None):
        """Place one row from x0_um (or centred on center_um) with its top at y_top_um
        (or its Activ bottom at y0_um), mirrored if flip; returns the row's bottom and its
        x extent."""
        placed = R.place_row(ly, main, gap_um, x0_um)
        if center_um is not None:
            shift = center_um - R.row_width_um(placed) / 2 - placed[0]["x_um"]
            for d in placed:
                d["x_um"] += shift
        bottom, topo = R.row_extent_um(placed, order, flip)
        y0 = y_top_um - topo if y0_um is None else y0_um
        spans, tgob = R.draw_row(top, placed, y0, order, flip)
        for (sd, net), (y, xa, xb) in spans.items():
            tracks.append([net, y, xa, xb, column])
        band_tgo.extend(tgob)
        xs = [d["x_um"] for d in placed] + [d["x_um"] + d["width_um"] for d in placed]
        band_ext.append((min(xs), y0 + bottom, max(xs), y0 + topo))
        if main[0]["kind"] == "pmos":
            # one pSD over the row's devices (the PCells' pSD: 0.18 um beside, 0.40 um
            # over and under the Activ, pSD.c / pSD.i1), so no pSD notch between devices
            wf = max(d["wf_um"] for d in placed)
            R.box(top, "pSD", min(xs) - 0.18, y0 - 0.40, max(xs) + 0.18, y0 + wf + 0.40)
        return y0 + bottom, (min(xs), max(xs))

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

    # PMOS pair column from x = 0 (row 2 centred under row 1)
    pair_w = R.row_width_um(R.place_row(ly, pair_rows[0][1], gap_um))
    y = 0.0
    for name, main, order in pair_rows:
        y, _ = put_row(main, order, y, "pair", center_um=pair_w / 2)
        y -= row_gap_um
    close_band("pmos", False)
    # trunk slots (Metal3) between the pair column and the side column, left to right:
    # nets of the pair column only, nets of both, nets of the side column; S1 and S2 get
    # wide slots with a quiet net (VCM) between them
    slots = [("INP", 0.6), ("INN", 1.0), ("OUTN", 1.2), ("S1", 1.2), ("VCM", 1.2), ("S2", 1.2),
             ("OUTP", 1.0), ("NCM", 0.6), ("PREF", 0.6), ("CS1", 0.6), ("CS2", 0.6)]
    trunk_x = {}
    x = pair_w + 0.8
    for net, step in slots:
        trunk_x[net] = x
        x += step
    x_side = x + 0.4 - 0.6
    y = -side_shift_um
    for name, main, order in side_rows:
        y, _ = put_row(main, order, y, "side", x0_um=x_side)
        y -= row_gap_um
    close_band("pmos", False)
    pmos_box = bbox_union(bands["pmos"])
    # ntap ring and NWell around the PMOS part
    nx0, ny0 = pmos_box[0] - TGO_TAP_UM, pmos_box[1] - TGO_TAP_UM
    nx1, ny1 = pmos_box[2] + TGO_TAP_UM, pmos_box[3] + TGO_TAP_UM
    nring = tap_ring(top, "n", nx0, ny0, nx1, ny1)
    nwell = (nx0 - TAP_W_UM - NWELL_OVER_TAP_UM, ny0 - TAP_W_UM - NWELL_OVER_TAP_UM,
             nx1 + TAP_W_UM + NWELL_OVER_TAP_UM, ny1 + TAP_W_UM + NWELL_OVER_TAP_UM)
    R.box(top, "NWell", *nwell)
    # a vertical ntap strip between the pair column and the side column (LU.a: every P+Activ
    # within 20 um of a tie), apart from the ring's Activ by 0.4 um and joined to the ring's
    # top and bottom sides in Metal1
    sx0 = round(bands["pmos"][0][2] + TGO_TAP_UM, 2)
    if sx0 + TAP_W_UM > bands["pmos"][1][0] - TGO_TAP_UM:
        raise ValueError("no room for the ntap strip between the PMOS columns")
    sy0, sy1 = round(ny0 + 0.4, 2), round(ny1 - 0.4, 2)
    cell = R.pcell(ly, "ntap1", {"w": R.fmt_um(TAP_W_UM), "l": R.fmt_um(round(sy1 - sy0, 2))})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(R.um(sx0), R.um(sy0))))
    mb = db.Region(cell.begin_shapes_rec(R.layer(ly, "Metal1"))).bbox()
    mx0, mx1 = sx0 + mb.left * R.DBU_UM, sx0 + mb.right * R.DBU_UM
    R.box(top, "Metal1", mx0, nring["bottom"][3] - 0.01, mx1, sy0 + mb.bottom * R.DBU_UM + 0.01)
    R.box(top, "Metal1", mx0, sy0 + mb.top * R.DBU_UM - 0.01, mx1, nring["top"][1] + 0.01)

    # NMOS rows in bands, a ptap strip between two bands (nmos_bands: LU.b)
    y = nwell[1] - NWELL_PTAP_UM - TAP_W_UM - TGO_TAP_UM - 0.6
    # NMOS rows as wide as the NWell: their ThickGateOx (beyond the Activ by the PCell's
    # enclosure) ends where the NWell does, so the ptap ring grows no wider for them
    g0 = R.place_row(ly, nmos[0][1][:1], gap_um)[0]["geo"]
    tgo_over_um = g0["act_um"][0] - g0["tgo_um"][0]
    x_n0 = round(nwell[0] + tgo_over_um, 2)
    width_max = round(nwell[2] - nwell[0] - 2 * tgo_over_um, 2)
    # DAC chunks (an instance, or a group's last instance with its switch), widest first,
    # first-fit into rows no wider than the PMOS part
    chunks = []
    for d in dac_devs:
        if d["name"].startswith("MS"):
            chunks[-1].append(d)
        else:
            chunks.append([d])
    chunks.sort(key=lambda c: -R.row_width_um(R.place_row(ly, c, gap_um)))
    rows_dac = []
    for c in chunks:
        for rr in rows_dac:
            if R.row_width_um(R.place_row(ly, rr + c, gap_um)) <= width_max:
                rr.extend(c)
                break
        else:
            rows_dac.append(list(c))
    nrows = [(name, main) for name, main, order in nmos] + [(f"dac{i}", rr) for i, rr in enumerate(rows_dac)]
    # a ptap strip between the NWell and the first NMOS row (LU.b)
    y_strip = nwell[1] - NWELL_PTAP_UM
    strips["nmos"].append((y_strip - TAP_W_UM, y_strip))
    if "nmos_rows_per_tap" in lay:
        raise ValueError("nmos_rows_per_tap is no layout value: layout/ota.py places the ptap strips "
                         "between NMOS rows for LU.b (nmos_bands)")
    y_tie_um = y_strip - TAP_W_UM
    bands_n = nmos_bands(ly, nrows, len(nmos), gap_um, width_max, y_tie_um, y)
    for k, band in enumerate(bands_n):
        # every second row is flipped, so that neighbouring rows face each other with the
        # same side and share that side's tracks (a channel): their down sides (drain and
        # gate tracks) or their up sides (source tracks)
        placed = [R.place_row(ly, main, gap_um, x_n0) for name, main in band]
        plan = band_plan(placed, band.flips, width_max, y)
        if plan is None:
            raise ValueError("no x shifts keep the straps of facing NMOS rows apart")
        for j, (name, main) in enumerate(band):
            put_row(main, plan["orders"][j], y, "nmos", x0_um=x_n0 + plan["shifts"][j], flip=band.flips[j],
                    y0_um=plan["y0_um"][j])
        y = close_band("nmos", k < len(bands_n) - 1)
    nmos_box = bbox_union(bands["nmos"])

    # Metal3 trunks for every net with tracks in more than one row; NMOS-only nets get
    # slots right of the gap (over the NMOS rows)
    supplies = ("VDD", "VSS")
    count = {}
    for t in tracks:
        count[t[0]] = count.get(t[0], 0) + 1
    trunk_nets = sorted(n for n, c in count.items() if c > 1 and n not in supplies)
    xn = x + 0.6
    for n in trunk_nets:
        if n not in trunk_x:
            if any(t[0] == n and t[4] != "nmos" for t in tracks):
                raise ValueError(f"net {n} of the PMOS part has no trunk slot")
            trunk_x[n] = xn
            xn += 0.6
    # ptap ring: around everything
    px0 = min(nwell[0] - NWELL_PTAP_UM, nmos_box[0] - TGO_TAP_UM)
    py0 = nmos_box[1] - TGO_TAP_UM
    px1 = max(nwell[2] + NWELL_PTAP_UM, nmos_box[2] + TGO_TAP_UM)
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
    vdd_l = (nring["left"][0] + nring["left"][2]) / 2
    vdd_r = (nring["right"][0] + nring["right"][2]) / 2
    vss_x = (pring["right"][0] + pring["right"][2]) / 2
    # tracks of one net on one line (two facing NMOS rows sharing a channel) become one
    merged = {}
    for net, ty, xa, xb, column in tracks:
        key = (net, round(ty, 3), column)
        if key in merged:
            merged[key][2] = min(merged[key][2], xa)
            merged[key][3] = max(merged[key][3], xb)
        else:
            merged[key] = [net, ty, xa, xb, column]
    tracks[:] = list(merged.values())
    spans = {}
    m2 = []
    for net, ty, xa, xb, column in tracks:
        if net == "VDD":
            if column == "pair":
                xa = vdd_l
                R.via1(top, vdd_l, ty, pad_m1=False)
            else:
                xb = vdd_r
                R.via1(top, vdd_r, ty, pad_m1=False)
        elif net == "VSS":
            xb = vss_x
            R.via1(top, vss_x, ty, pad_m1=False)
        elif net in trunk_x:
            xt = trunk_x[net]
            xa, xb = min(xa, xt), max(xb, xt)
            R.via2(top, xt, ty)
            s = spans.setdefault(net, [ty, ty])
            s[0], s[1] = min(s[0], ty), max(s[1], ty)
        R.draw_track(top, ty, xa, xb)
        ext = 0.1 + R.VIA1_UM / 2
        m2.append((net, xa - ext, ty - R.TRACK_W_UM / 2, max(xb + ext, xa - ext + R.MIN_TRACK_UM), ty + R.TRACK_W_UM / 2))
    for net, (ya, yb) in spans.items():
        xt = trunk_x[net]
        R.box(top, "Metal3", xt - TRUNK_W_UM / 2, ya - 0.2, xt + TRUNK_W_UM / 2, yb + 0.2)
    build.conflicts = m2_conflicts(m2)

    # port labels: supplies on the rings' Metal1, the others on their first Metal2 track
    for port in p["ports"]:
        if port == "VDD":
            b = nring["right"]
            R.label(top, "Metal1", "VDD", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        elif port == "VSS":
            b = pring["left"]
            R.label(top, "Metal1", "VSS", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        else:
            t = [t for t in tracks if t[0] == port]
            if not t:
                raise ValueError(f"port {port} is on no device")
            xl = trunk_x.get(port, (t[0][2] + t[0][3]) / 2)
            R.label(top, "Metal2", port, xl, t[0][1])
    return ly


def build_clean(p):
    """The layout with the side column shifted down, in 0.05 um steps, until no Metal2 track
    of one column comes near another net's track of the other column."""
    for k in range(60):
        ly = build(p, 0.05 * k)
        if not build.conflicts:
            return ly
    raise RuntimeError(f"Metal2 conflicts remain: {build.conflicts[:3]}")


def main(params_path, out_path):
    p = json.loads(Path(params_path).read_text())
    ly = build_clean(p)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    ly.write(out_path)
    bb = ly.top_cell().dbbox()
    print(f"ota: {bb.width():.2f} um x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 -> {out_path}")


if __name__ == "__main__" or "params" in globals():
    main(globals().get("params", "cells/ota.json"), globals().get("out", "build/gds/ota.gds"))
