"""Small raw-layer layouts for the guard-ring rule tests (layout/rules/guard_ring.py).

Each function writes one GDS file and returns its path. The OTA-like cell
has two NMOS-like gates inside a ptap ring and two PMOS-like gates in an
NWell inside an ntap ring. Layers are IHP SG13G2 ones (Activ 1/0,
GatPoly 5/0, pSD 14/0, NWell 31/0). All sizes are in micrometres.
"""

import klayout.db as db

DBU_UM = 0.001
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# ptap ring: outer box 0..30 x 0..20 um, 1 um wide, one box per side
PTAP_RING_UM = {
    "bottom": (0, 0, 30, 1),
    "top": (0, 19, 30, 20),
    "left": (0, 0, 1, 20),
    "right": (29, 0, 30, 20),
}
# ntap ring inside the NWell 16..28 x 2..18 um
NWELL_UM = (16, 2, 28, 18)
NTAP_RING_UM = {
    "bottom": (17, 3, 27, 4),
    "top": (17, 16, 27, 17),
    "left": (17, 3, 18, 17),
    "right": (26, 3, 27, 17),
}
NMOS_AT_UM = [(4, 4), (10, 4)]
PMOS_AT_UM = [(19, 6), (19, 11)]


def box(layout, cell, layer, coords_um):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(*coords_um))


def mos(layout, cell, x_um, y_um, p_type):
    """A 4 um x 2 um active with a 1 um gate across it."""
    box(layout, cell, ACTIV, (x_um, y_um, x_um + 4, y_um + 2))
    box(layout, cell, GATPOLY, (x_um + 1.5, y_um - 0.5, x_um + 2.5, y_um + 2.5))
    if p_type:
        box(layout, cell, PSD, (x_um - 0.2, y_um - 0.2, x_um + 4.2, y_um + 2.2))


def ptap_piece(layout, cell, coords_um):
    box(layout, cell, ACTIV, coords_um)
    x1, y1, x2, y2 = coords_um
    box(layout, cell, PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))


def ota_cell(layout, name="ota", ptap_sides=tuple(PTAP_RING_UM), ntap_sides=tuple(NTAP_RING_UM),
             extra_nmos_um=(), nwell=True):
    """Draw the OTA-like cell with the given ring sides present."""
    cell = layout.create_cell(name)
    for x_um, y_um in list(NMOS_AT_UM) + list(extra_nmos_um):
        mos(layout, cell, x_um, y_um, p_type=False)
    if nwell:
        box(layout, cell, NWELL, NWELL_UM)
    for x_um, y_um in PMOS_AT_UM:
        mos(layout, cell, x_um, y_um, p_type=True)
    for side in ptap_sides:
        ptap_piece(layout, cell, PTAP_RING_UM[side])
    for side in ntap_sides:
        box(layout, cell, ACTIV, NTAP_RING_UM[side])
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


def good(path, name="ota"):
    layout = new_layout()
    ota_cell(layout, name=name)
    return write(layout, path)


def ptap_gap(path):
    layout = new_layout()
    ota_cell(layout, ptap_sides=("bottom", "left", "right"))
    return write(layout, path)


def ntap_gap(path):
    layout = new_layout()
    ota_cell(layout, ntap_sides=("bottom", "top", "left"))
    return write(layout, path)


def no_ring(path):
    layout = new_layout()
    ota_cell(layout, ptap_sides=(), ntap_sides=())
    return write(layout, path)


def no_nwell(path):
    layout = new_layout()
    ota_cell(layout, nwell=False)
    return write(layout, path)


def gate_outside(path):
    layout = new_layout()
    ota_cell(layout, extra_nmos_um=[(33, 4)])
    return write(layout, path)


def two_instances(path, good_first, second_name="ota"):
    """Top cell with two OTA placements, one good and one with a ptap gap.

    With second_name "ota" both placements are of one cell whose top ptap
    side has a 2 um gap; the top cell closes the gap for the good placement
    only. The placements are inserted good one first or bad one first.
    With another second_name the bad placement is of a second cell of
    that name and the good one of a complete `ota`.
    """
    layout = new_layout()
    top = layout.create_cell("top")
    good_at_um, bad_at_um = (0, 0), (40, 0)
    if second_name == "ota":
        cell = ota_cell(layout, ptap_sides=("bottom", "left", "right"))
        ptap_piece(layout, cell, (0, 19, 10, 20))
        ptap_piece(layout, cell, (12, 19, 30, 20))
        ptap_piece(layout, top, (10 + good_at_um[0], 19, 12 + good_at_um[0], 20))
        placements = [(cell, good_at_um), (cell, bad_at_um)]
    else:
        good_cell = ota_cell(layout)
        bad_cell = ota_cell(layout, name=second_name, ptap_sides=("bottom", "left", "right"))
        placements = [(good_cell, good_at_um), (bad_cell, bad_at_um)]
    if not good_first:
        placements.reverse()
    for cell, (x_um, y_um) in placements:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x_um, y_um))))
    return write(layout, path)


def shared_ring(path):
    """Two OTA placements without their own ptap ring, inside one big ring."""
    layout = new_layout()
    top = layout.create_cell("top")
    cell = ota_cell(layout, ptap_sides=())
    for x_um in (2, 40):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x_um, 2))))
    for coords_um in [(0, 0, 74, 1), (0, 23, 74, 24), (0, 0, 1, 24), (73, 0, 74, 24)]:
        ptap_piece(layout, top, coords_um)
    return write(layout, path)


def garbled(path, size_bytes=4096, seed=7):
    import random
    path.write_bytes(random.Random(seed).randbytes(size_bytes))
    return path


def truncated(path):
    """The good layout cut off in the middle of its stream."""
    good(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def delete_ptap_piece(source, path):
    """Copy a real OTA GDS with the largest Activ shape of its ptap ring deleted.

    The copy is flattened first so that one piece means one shape, not
    every placement of a tap sub-cell. Returns (path, area of the piece in um^2).
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("ota")
    top.flatten(True)
    activ = layout.layer(*ACTIV)
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    ring = (db.Region(top.begin_shapes_rec(activ)) & psd) - nwell
    ring_polygons = [p for p in ring.merged().each() if p.holes() > 0]
    assert ring_polygons, "the real OTA has no closed ptap polygon to cut"
    ring_region = db.Region(max(ring_polygons, key=lambda p: p.area()))
    pieces = [s for s in top.shapes(activ).each()
              if not (db.Region(s.polygon) & ring_region).is_empty()]
    assert pieces, "no Activ shape found on the ptap ring"
    piece = max(pieces, key=lambda s: s.polygon.area())
    area_um2 = piece.polygon.area() * layout.dbu ** 2
    top.shapes(activ).erase(piece)
    layout.write(str(path))
    return path, area_um2
