"""Small raw-layer layouts for the latch-up rule tests (layout/rules/latchup.py).

Each function writes one GDS file and returns its path. A substrate tie is Activ under pSD
outside NWell, an NMOS-like device Activ without pSD outside NWell. Layers are IHP SG13G2 ones
(Activ 1/0, pSD 14/0, NWell 31/0). All sizes are in micrometres; the tie strip is 1 um wide at
x = 0 ... 1 um, 40 um tall, so a device's distance to it is its far edge's x minus 1 um.
"""

import klayout.db as db

DBU_UM = 0.001
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_UM = (0.0, 0.0, 1.0, 40.0)


def box(layout, cell, layer, coords_um):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*coords_um))


def tie(layout, cell, coords_um=TIE_UM):
    box(layout, cell, ACTIV, coords_um)
    x1, y1, x2, y2 = coords_um
    box(layout, cell, PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))


def nmos(layout, cell, x0_um, x1_um, y_um=19.0):
    """An N+Activ 2 um tall from x0_um to x1_um."""
    box(layout, cell, ACTIV, (x0_um, y_um, x1_um, y_um + 2.0))


def write(path, draw, layers=(ACTIV, PSD, NWELL), tops=1):
    """A layout of `tops` top cells; draw(layout, cell) fills the first. The NWell layer holds
    a 2 um well far from the rest (so the layer is present) when it is asked for."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell("ota")
    draw(layout, cell)
    if NWELL in layers:
        box(layout, cell, NWELL, (-40.0, 60.0, -38.0, 62.0))
    for k in range(1, tops):
        other = layout.create_cell(f"other{k}")
        tie(layout, other)
    for info in list(layout.layer_infos()):
        if (info.layer, info.datatype) not in layers:
            layout.clear_layer(layout.find_layer(info))
            layout.delete_layer(layout.find_layer(info))
    layout.write(str(path))
    return path


def one_device(path, far_um):
    """One device whose far edge lies far_um from the tie (its near edge 5 um from it)."""
    return write(path, lambda ly, c: (tie(ly, c), nmos(ly, c, 6.0, 1.0 + far_um)))


def long_device(path):
    """One device from 5 um to 25 um from the tie: a part of it is within 20 um, a part is not
    (the kit's deck, which judges whole polygons, passes it)."""
    return write(path, lambda ly, c: (tie(ly, c), nmos(ly, c, 6.0, 26.0)))


def two_devices(path, far_a_um, far_b_um):
    """Two devices, drawn a first, with their far edges far_a_um and far_b_um from the tie
    (4 um apart in y)."""
    def draw(ly, c):
        tie(ly, c)
        nmos(ly, c, 3.0, 1.0 + far_a_um, 10.0)
        nmos(ly, c, 3.0, 1.0 + far_b_um, 14.0)
    return write(path, draw)


def two_ties(path, first):
    """One device 4 um wide at x = 10 ... 14 um between the tie at x = 0 ... 1 um and a second
    tie at x = 30 ... 31 um, drawn in the order `first` ("left" or "right"): the nearer tie
    (the left one, 13 um from the far edge against 20 um from the right tie to the near edge)
    sets the distance, 13 um."""
    right = (30.0, 0.0, 31.0, 40.0)

    def draw(ly, c):
        for coords in ((TIE_UM, right) if first == "left" else (right, TIE_UM)):
            tie(ly, c, coords)
        nmos(ly, c, 10.0, 14.0)
    return write(path, draw)


def in_nwell(path):
    """A device 5 um from the tie and, 30 um from it inside an NWell, N+Activ (an ntap) and
    a P+Activ under pSD (a PMOS, no substrate tie): neither counts."""
    def draw(ly, c):
        tie(ly, c)
        nmos(ly, c, 6.0, 8.0)
        box(ly, c, NWELL, (28.0, 15.0, 40.0, 25.0))
        box(ly, c, ACTIV, (30.0, 17.0, 32.0, 19.0))
        box(ly, c, ACTIV, (34.0, 17.0, 36.0, 19.0))
        box(ly, c, PSD, (33.8, 16.8, 36.2, 19.2))
    return write(path, draw)


def no_tie(path):
    """A device and, in an NWell, a P+Activ under pSD (so the pSD layer is there), no tie."""
    def draw(ly, c):
        nmos(ly, c, 6.0, 8.0)
        box(ly, c, NWELL, (28.0, 15.0, 40.0, 25.0))
        box(ly, c, ACTIV, (34.0, 17.0, 36.0, 19.0))
        box(ly, c, PSD, (33.8, 16.8, 36.2, 19.2))
    return write(path, draw)


def no_device(path):
    return write(path, lambda ly, c: tie(ly, c))


def no_nwell_layer(path):
    return write(path, lambda ly, c: (tie(ly, c), nmos(ly, c, 6.0, 8.0)), layers=(ACTIV, PSD))


def two_tops(path):
    return write(path, lambda ly, c: (tie(ly, c), nmos(ly, c, 6.0, 8.0)), tops=2)
