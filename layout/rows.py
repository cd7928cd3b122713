"""Row-and-track placer for KLayout PCell transistors (architecture plan section 4, Layout).

Plain helpers used by layout/ota.py; run inside `klayout -zz -r` (the SG13_dev PCell library
of the IHP kit is loaded there). Geometry is in micrometres (names end in _um), the unit of
KLayout's layout database; cells/ota.json holds metres and ota.py converts.

A *device* is one PCell instance (pmosHV or nmosHV) with `ng` fingers of width `wf_um`.
Its source/drain strips alternate: strips 0, 2, 4 ... (net "up") are extended upward in
Metal1, strips 1, 3 ... (net "down") downward (with `swap` the other way round: the up net
on the inner odd strips; with `all_up` both nets upward); the gates are joined by a GatPoly
bar below the Activ, contacted under every "up" strip, and that Metal1 also runs downward.
A row may give its track order explicitly, with shield nets and empty slots.
A *row* is a line of devices; each net of the row has one horizontal Metal2 track, above
the row for "up" nets and below it for "down" and gate nets, and every vertical Metal1
line ends on its own net's track with one Via1. Metal1 vertical / Metal2 horizontal
never short, so any mix of devices in a row is routed by construction.

Rule values (IHP SG13G2 KLayout deck, rule names as the deck prints them):
  Cont 0.16 um (Cnt.a), GatPoly enclosure of Cont 0.07 um (Cnt.d), Cont on Activ to
  GatPoly 0.11 um (Cnt.f); Via1 0.19 um (V1.a), Metal1 endcap of Via1 0.05 um (V1.c1),
  Metal2 endcap 0.05 um (M2.c1); Metal1 space 0.18 um (M1.b); Metal2 width 0.20 um and
  space 0.21 um (M2.a, M2.b); GatPoly end cap 0.18 um (Gat.c), GatPoly to Activ 0.07 um.
"""
import klayout.db as db

DBU_UM = 0.001                      # database unit, 1 nm (kit's grid, sg13g2.lyt)

# GDS layer/datatype of the IHP SG13G2 kit (libs.tech/klayout/tech/sg13g2.map)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
}

CONT_UM = 0.16          # Cnt.a
VIA1_UM = 0.19          # V1.a
PAD_X_UM = 0.26         # Metal1 pad around a Via1 on a vertical line: 0.035 um each side (V1.c 0.01)
PAD_Y_UM = 0.29         # and 0.05 um endcap (V1.c1)
TRACK_W_UM = 0.30       # Metal2 track: 0.055 um over a Via1 (M2.c 0.005), >= 0.20 (M2.a)
TRACK_PITCH_UM = 0.60   # 0.30 um of space between tracks (M2.b 0.21)
STRIP_W_UM = 0.16       # the PCell's source/drain Metal1 strip (one Cont wide)
BAR_TOP_UM = -0.15      # GatPoly bar: overlaps the PCell's gate end (-0.18 um, Gat.c) ...
BAR_BOT_UM = -0.60      # ... and holds a Cont 0.12 um inside it (Cnt.d 0.07)
GCONT_Y_UM = -0.40      # centre of the gate Cont: its Metal1 ends 0.27 um below the strip (M1.b 0.18)
DOWN_TRACK0_UM = -1.00  # first track under the Activ (below the bar and its Metal1)
UP_TRACK0_OFFSET_UM = 0.55   # first track above the Activ's top edge
ROW_MARGIN_UM = 0.45    # from a row's outermost track centre to its boundary
MIN_TRACK_UM = 0.60     # a track of one Via1 still holds 0.18 um2 of Metal2 (M2.d 0.144 um2)


def um(v_um):
    """Micrometres to database units (1 nm)."""
    return int(round(v_um / DBU_UM))


def layer(ly, name):
    return ly.layer(*LAYER[name])


def box(cell, name, x1_um, y1_um, x2_um, y2_um):
    """One rectangle on a named layer, corners in any order."""
    ly = cell.layout()
    cell.shapes(layer(ly, name)).insert(db.Box(um(min(x1_um, x2_um)), um(min(y1_um, y2_um)),
                                               um(max(x1_um, x2_um)), um(max(y1_um, y2_um))))


def label(cell, metal, text, x_um, y_um):
    """A port label: the text on the metal's pin (x/2) and text (x/25) datatypes, which
    Magic (ihp-sg13g2-cifin: MET1PIN, MET1TXT) and KLayout's LVS read as the net name."""
    ly = cell.layout()
    for suffix in (".pin", ".text"):
        cell.shapes(layer(ly, metal + suffix)).insert(db.Text(text, um(x_um), um(y_um)))


def via1(cell, x_um, y_um, pad_m1=True, pad_m2=False):
    """A Via1 centred at (x, y) with a Metal1 pad for a vertical line (and a Metal2 pad)."""
    h = VIA1_UM / 2
    box(cell, "Via1", x_um - h, y_um - h, x_um + h, y_um + h)
    if pad_m1:
        box(cell, "Metal1", x_um - PAD_X_UM / 2, y_um - PAD_Y_UM / 2, x_um + PAD_X_UM / 2, y_um + PAD_Y_UM / 2)
    if pad_m2:
        box(cell, "Metal2", x_um - PAD_Y_UM / 2, y_um - PAD_Y_UM / 2, x_um + PAD_Y_UM / 2, y_um + PAD_Y_UM / 2)


_PCELLS = {}


def pcell(ly, name, params):
    """A cached SG13_dev PCell variant; params are the kit's strings, e.g. {'w': '30u'}."""
    key = (name, tuple(sorted(params.items())))
    if key not in _PCELLS:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise RuntimeError(f"PCell {name} not found: run under klayout with KLAYOUT_PATH of the kit")
        _PCELLS[key] = c
    return _PCELLS[key]


def fmt_um(v_um):
    """A length as the PCell's string in micrometres, e.g. 30.0 -> '30u' (10 nm grid)."""
    text = f"{v_um:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def mos_cell(ly, kind, wf_um, l_um, ng):
    """The pmosHV/nmosHV PCell of ng fingers of wf_um each (the kit's w is the total)."""
    if wf_um < 0.3 or abs(wf_um * 100 - round(wf_um * 100)) > 1e-6:
        raise ValueError(f"finger width {wf_um} um: the PCell needs >= 0.3 um on a 10 nm grid")
    name = {"pmos": "pmosHV", "nmos": "nmosHV"}[kind]
    return pcell(ly, name, {"w": fmt_um(wf_um * ng), "l": fmt_um(l_um), "ng": str(int(ng))})


def mos_geometry(c):
    """Strip x centres, gate x spans, and the extents of Activ and ThickGateOx, in the
    PCell's own frame (Activ from y = 0 to the finger width)."""
    ly = c.layout()
    act = db.Region(c.begin_shapes_rec(layer(ly, "Activ"))).bbox()
    wf = act.height()
    strips = sorted({(s.bbox().left + s.bbox().right) // 2
                     for s in c.shapes(layer(ly, "Metal1")).each()
                     if s.bbox().height() == wf and s.bbox().width() == um(STRIP_W_UM)})
    gates = sorted((s.bbox().left, s.bbox().right) for s in c.shapes(layer(ly, "GatPoly")).each())
    tgo = db.Region(c.begin_shapes_rec(layer(ly, "ThickGateOx"))).bbox()
    return {"strips_um": [x * DBU_UM for x in strips],
            "gates_um": [(a * DBU_UM, b * DBU_UM) for a, b in gates],
            "act_um": (act.left * DBU_UM, act.bottom * DBU_UM, act.right * DBU_UM, act.top * DBU_UM),
            "tgo_um": (tgo.left * DBU_UM, tgo.bottom * DBU_UM, tgo.right * DBU_UM, tgo.top * DBU_UM)}


def device(name, kind, wf_m, l_m, ng, up, down, gate, mirror=False, all_up=False, swap=False):
    """One transistor instance of a row: nets on the even strips (up), odd strips (down), gate.
    With all_up the odd strips are routed upward too (to the row's track of net `down`); with
    swap the up net sits on the odd strips and the down net on the even (outer) strips."""
    return {"name": name, "kind": kind, "wf_um": round(wf_m * 1e6, 3), "l_um": round(l_m * 1e6, 3),
            "ng": int(ng), "up": up, "down": down, "gate": gate, "mirror": mirror, "all_up": all_up,
            "swap": swap}


def place_row(ly, devices, gap_um, x0_um=0.0):
    """x positions of a row's devices, left to right with gap_um between Activ edges.
    Returns the devices with their cell, geometry and x (left Activ edge) filled in."""
    x = x0_um
    out = []
    for d in devices:
        c = mos_cell(ly, d["kind"], d["wf_um"], d["l_um"], d["ng"])
        g = mos_geometry(c)
        width = g["act_um"][2] - g["act_um"][0]
        out.append(dict(d, cell=c, geo=g, x_um=x, width_um=width))
        x += width + gap_um
    return out


def row_width_um(placed):
    return placed[-1]["x_um"] + placed[-1]["width_um"] - placed[0]["x_um"]


def row_tracks(placed, order=None):
    """Nets of the row above and below, each in first-seen order, or as `order` gives them
    ({"up": [...], "down": [...]}, nearest the Activ first; it may add shield nets that no
    device uses, such as VDD between two sensitive tracks, and None for an empty slot)."""
    up, down = [], []
    for d in placed:
        if d["up"] not in up:
            up.append(d["up"])
        if d.get("all_up"):
            if d["down"] not in up:
                up.append(d["down"])
        elif d["down"] not in down:
            down.append(d["down"])
        if d["gate"] not in down:
            down.append(d["gate"])
    if order:
        for side, nets in (("up", up), ("down", down)):
            missing = set(nets) - set(order[side])
            if missing:
                raise ValueError(f"row order {side} lacks {sorted(missing)}")
        return list(order["up"]), list(order["down"])
    return up, down


def row_extent_um(placed, order=None, flip=False):
    """(bottom, top) of a row relative to its Activ bottom (y = 0), from its tracks; a
    flipped row (mirrored about its Activ's centre line) has its up tracks below."""
    up, down = row_tracks(placed, order)
    wf = max(d["wf_um"] for d in placed)
    bottom = DOWN_TRACK0_UM - TRACK_PITCH_UM * (len(down) - 1) - ROW_MARGIN_UM
    top = wf + UP_TRACK0_OFFSET_UM + TRACK_PITCH_UM * (len(up) - 1) + ROW_MARGIN_UM
    if flip:
        return wf - top, wf - bottom
    return bottom, top


def strip_x_um(placed):
    """x of every source/drain strip of a placed row (where its Metal1 verticals run)."""
    xs = []
    for d in placed:
        g = d["geo"]
        ax0, _, ax1, _ = g["act_um"]
        for x in g["strips_um"]:
            xs.append(d["x_um"] + (ax1 - x) if d["mirror"] else d["x_um"] + (x - ax0))
    return xs


def draw_row(top, placed, y0_um, order=None, flip=False):
    """Draw a placed row with its Activ bottom at y0_um. Returns the tracks:
    {(side, net): [y_um, x_min_um, x_max_um]} (x span of the Via1s on it; a shield track
    with no Via1 spans the row) and the device boxes. With flip the row is mirrored about
    its Activ's centre line: up tracks below, gate bar and down tracks above."""
    up, down = row_tracks(placed, order)
    wf_row = max(d["wf_um"] for d in placed)
    fy = (lambda v: 2 * y0_um + wf_row - v) if flip else (lambda v: v)

    def fbox(name, x1, y1, x2, y2):
        box(top, name, x1, fy(y1), x2, fy(y2))

    track_y = {}
    for i, n in enumerate(up):
        if n is not None:
            track_y[("up", n)] = y0_um + wf_row + UP_TRACK0_OFFSET_UM + TRACK_PITCH_UM * i
    for i, n in enumerate(down):
        if n is not None:
            track_y[("down", n)] = y0_um + DOWN_TRACK0_UM - TRACK_PITCH_UM * i
    spans = {}

    def hit(side, net, x_um):
        y = fy(track_y[(side, net)])
        via1(top, x_um, y)
        s = spans.setdefault((side, net), [y, x_um, x_um])
        s[1] = min(s[1], x_um)
        s[2] = max(s[2], x_um)

    tgo_boxes = []
    for d in placed:
        g = d["geo"]
        ax0, _, ax1, _ = g["act_um"]
        wf = d["wf_um"]
        if d["mirror"]:
            # mirror about the vertical axis, keeping the Activ's left edge at x_um
            fx = lambda x, d=d, ax0=ax0, ax1=ax1: d["x_um"] + (ax1 - x)
            if flip:
                trans = db.Trans(db.Trans.R180, um(d["x_um"] + ax1), um(y0_um + wf_row))
            else:
                trans = db.Trans(db.Trans.M90, um(d["x_um"] + ax1), um(y0_um))
        else:
            fx = lambda x, d=d, ax0=ax0: d["x_um"] + (x - ax0)
            if flip:
                trans = db.Trans(db.Trans.M0, um(d["x_um"] - ax0), um(y0_um + wf_row))
            else:
                trans = db.Trans(0, False, um(d["x_um"] - ax0), um(y0_um))
        top.insert(db.CellInstArray(d["cell"].cell_index(), trans))
        t = g["tgo_um"]
        ty0, ty1 = sorted((fy(y0_um + t[1]), fy(y0_um + t[3])))
        tgo_boxes.append((min(fx(t[0]), fx(t[2])), ty0, max(fx(t[0]), fx(t[2])), ty1))
        # gate bar under the Activ, over the PCell's gate ends
        gx = [fx(a) for a, b in g["gates_um"]] + [fx(b) for a, b in g["gates_um"]]
        sx = [fx(x) for x in g["strips_um"]]
        bar_x0 = min(gx + sx) - STRIP_W_UM / 2 - 0.07
        bar_x1 = max(gx + sx) + STRIP_W_UM / 2 + 0.07
        # the bar spans the Activ width; it is 0.15 um below the Activ (GatPoly to Activ 0.07 um)
        fbox("GatPoly", bar_x0, y0_um + BAR_BOT_UM, bar_x1, y0_um + BAR_TOP_UM)
        for i, x in enumerate(sx):
            if (i % 2 == 0) != bool(d.get("swap")):
                # source-side strip up to its track
                yt = track_y[("up", d["up"])]
                fbox("Metal1", x - STRIP_W_UM / 2, y0_um + wf - 0.1, x + STRIP_W_UM / 2, yt)
                hit("up", d["up"], x)
                # gate contact under it, its Metal1 down to the gate track
                yc = y0_um + GCONT_Y_UM
                fbox("Cont", x - CONT_UM / 2, yc - CONT_UM / 2, x + CONT_UM / 2, yc + CONT_UM / 2)
                yg = track_y[("down", d["gate"])]
                fbox("Metal1", x - STRIP_W_UM / 2, yc + CONT_UM / 2 + 0.05, x + STRIP_W_UM / 2, yg)
                hit("down", d["gate"], x)
            elif d.get("all_up"):
                yt = track_y[("up", d["down"])]
                fbox("Metal1", x - STRIP_W_UM / 2, y0_um + wf - 0.1, x + STRIP_W_UM / 2, yt)
                hit("up", d["down"], x)
            else:
                yt = track_y[("down", d["down"])]
                fbox("Metal1", x - STRIP_W_UM / 2, y0_um + 0.1, x + STRIP_W_UM / 2, yt)
                hit("down", d["down"], x)
    xs = [d["x_um"] for d in placed] + [d["x_um"] + d["width_um"] for d in placed]
    for key, y in track_y.items():
        if key not in spans:
            spans[key] = [fy(y), min(xs), max(xs)]
    return spans, tgo_boxes


def via2(cell, x_um, y_um):
    """A Via2 centred at (x, y) with Metal2 and Metal3 pads (V2.c1 / M3 endcaps 0.05 um)."""
    h = VIA1_UM / 2
    box(cell, "Via2", x_um - h, y_um - h, x_um + h, y_um + h)
    for name in ("Metal2", "Metal3"):
        box(cell, name, x_um - PAD_Y_UM / 2, y_um - PAD_Y_UM / 2, x_um + PAD_Y_UM / 2, y_um + PAD_Y_UM / 2)


def draw_track(top, y_um, x0_um, x1_um):
    """A horizontal Metal2 track whose ends reach 0.1 um past the outer Via1s (M2.c1 0.05)."""
    h = TRACK_W_UM / 2
    xa, xb = x0_um - 0.1 - VIA1_UM / 2, x1_um + 0.1 + VIA1_UM / 2
    if xb - xa < MIN_TRACK_UM:
        xb = xa + MIN_TRACK_UM
    box(top, "Metal2", xa, y_um - h, xb, y_um + h)
