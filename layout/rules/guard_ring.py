"""Guard-ring rule: every OTA instance sits inside closed rings of its taps.

The project's own layout rule, following architecture plan section 4
(Layout: "each OTA inside its own closed guard ring (ptap ring around NMOS,
ntap ring in NWell around PMOS)"; `layout/rules/` holds the rule deck).
It is not part of the sign-off DRC/LVS; it only checks this one property.

What is checked, for every OTA instance of a GDS file:
1. ptap ring: the substrate tap region (Activ with pSD, outside NWell, as the
   kit's ptap1 PCell draws it) merged over the whole layout has a polygon
   with a hole, and the holes of that one polygon hold every transistor gate
   (GatPoly over Activ) of the instance.
2. ntap ring: for every NWell polygon holding PMOS gates (gates inside
   NWell) of the instance, the n+ tap region in that NWell (Activ without
   pSD, as the kit's ntap1 PCell draws it) has a polygon with a hole whose
   holes hold those PMOS gates.
3. Own ring: the holes of a ring that passes 1 or 2 overlap no gate of
   another OTA instance (one ring around two OTAs is a failure).
Several holes in one ring polygon (a tap strap across the ring) are fine: a
gate in any hole of the ring polygon is enclosed. Tap shapes that only
touch at a corner are not joined (merged with minimum coherence).

OTA instances: a top cell named `ota` is one instance (the OTA layout on its
own), and every placement (array members included) of a cell named `ota` in
any other top cell is one instance each, so the whole-block layout is checked
too. Cells named `ota$N` or `ota_N` (N digits; KLayout names a second cell
`ota` so when layouts are merged) count as OTA cells as well. A cell named
`ota` inside an OTA cell is not searched again. Rings are looked for in the
flattened whole layout, so a ring drawn by the parent around an instance
counts. A GDS without any OTA cell is an error, not a pass.

Layers (IHP SG13G2, from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
sg13g2.lyp; tap derivations as in tech/lvs/rule_decks/general_derivations.lvs
and tap_derivations.lvs; shapes per python/sg13g2_pycell_lib/ihp/ptap1_code.py
and ntap1_code.py):
    Activ.drawing    1/0
    GatPoly.drawing  5/0
    pSD.drawing     14/0
    NWell.drawing   31/0
All four must be present in the file; a missing one is an error.

Run: `python3 -m layout.rules.guard_ring FILE.gds` from the repository root.
It needs the klayout Python module (klayout.db): on this machine both
`python3` and `$PYTHON_EXE` (/opt/eda/bin/python3) import it, the project's
Makefile uses `python3`. Output is one `name = value` line per instance and
per ring, then `guard_ring = pass|fail|error`. Exit status: 0 only when every
ring is closed, encloses what it must and is the instance's own; 1 when a
ring fails; 2 when the check cannot run (missing or unreadable file, missing
layer, no OTA cell, no gates, any crash).
"""

import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
LAYERS = {"Activ": ACTIV, "GatPoly": GATPOLY, "pSD": PSD, "NWell": NWELL}

OTA_NAME = re.compile(r"^ota(\$\d+|_\d+)?$")


class CheckError(Exception):
    """The check cannot run on this input."""


def is_ota_cell(name):
    return OTA_NAME.match(name) is not None


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:
        raise CheckError(f"cannot read {path}: {err}") from err
    return layout


def layer_indices(layout):
    indices = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        if index is None:
            raise CheckError(f"layer {name} {layer}/{datatype} missing from the GDS")
        indices[name] = index
    return indices


def flat_region(cell, index):
    region = db.Region(cell.begin_shapes_rec(index))
    region.min_coherence = True
    return region.merged()


def find_ota_instances(layout):
    """List each OTA instance as a dict: name, top, cell, trans (database units)."""
    found = []

    def walk(cell, trans, top):
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            for member in inst.cell_inst.each_cplx_trans():
                full = trans * member
                if is_ota_cell(child.name):
                    found.append((top, child, full))
                else:
                    walk(child, full, top)

    for top in layout.top_cells():
        if is_ota_cell(top.name):
            found.append((top, top, db.ICplxTrans()))
        else:
            walk(top, db.ICplxTrans(), top)
    if not found:
        raise CheckError("no OTA cell (named ota) in the GDS")
    return name_instances(found, layout.dbu)


def name_instances(found, dbu_um):
    """Name instances by top cell, cell and position, so file order doesn't matter."""
    def key(item):
        top, cell, trans = item
        return (top.name, cell.name, trans.disp.x, trans.disp.y, str(trans))

    named = []
    counts = {}
    for top, cell, trans in sorted(found, key=key):
        if top.cell_index() == cell.cell_index():
            name = cell.name
        else:
            base = f"{top.name}/{cell.name}"
            counts[base] = counts.get(base, 0) + 1
            name = f"{base}[{counts[base]}]"
        at_um = (trans.disp.x * dbu_um, trans.disp.y * dbu_um)
        named.append({"name": name, "top": top, "cell": cell, "trans": trans,
                      "at_um": at_um})
    return named


def instance_gates(cell, trans, indices):
    gatpoly = db.Region(cell.begin_shapes_rec(indices["GatPoly"]))
    activ = db.Region(cell.begin_shapes_rec(indices["Activ"]))
    return (gatpoly & activ).merged().transformed(trans)


def hole_region(polygon):
    holes = db.Region()
    for i in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(i))))
    return holes


def judge_ring(taps, gates, other_gates, area_box):
    """Judge one ring requirement.

    taps: merged tap polygons that may form the ring; gates: what the ring
    must enclose; other_gates: gates of other OTA instances; area_box: the
    instance's bounding box, to tell an open ring from no ring at all.
    Returns a dict with status (closed/open/missing), enclosed, total, shared.
    """
    total = gates.count()
    best = {"status": "missing", "enclosed": 0, "total": total, "shared": False}
    area = db.Region(area_box)
    near = taps.interacting(area)
    if not near.is_empty():
        best["status"] = "open"
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        holes = hole_region(polygon)
        enclosed = gates.inside(holes).count()
        if enclosed == 0 and not polygon.bbox().overlaps(area_box):
            continue
        shared = not other_gates.overlapping(holes).is_empty() if enclosed else False
        candidate = {"status": "closed", "enclosed": enclosed, "total": total,
                     "shared": shared}
        if ring_rank(candidate) > ring_rank(best):
            best = candidate
    return best


def ring_rank(ring):
    full = ring["enclosed"] == ring["total"]
    return (ring["status"] == "closed", full and not ring["shared"], full,
            ring["enclosed"])


def ring_passes(ring):
    return (ring["status"] == "closed" and ring["enclosed"] == ring["total"]
            and not ring["shared"])


def ring_lines(prefix, ring):
    shared = "yes" if ring["shared"] else "no"
    return [
        f"{prefix} = {ring['status']}",
        f"{prefix}_encloses = {ring['enclosed']}/{ring['total']}",
        f"{prefix}_shared = {shared}",
    ]


def check_layout(layout):
    """Return (lines, passed) for every OTA instance of a read layout."""
    indices = layer_indices(layout)
    instances = find_ota_instances(layout)
    for inst in instances:
        inst["gates"] = instance_gates(inst["cell"], inst["trans"], indices)
        if inst["gates"].is_empty():
            raise CheckError(f"{inst['name']}: no transistor gate (GatPoly over Activ)")

    lines = [f"ota_instances = {len(instances)}"]
    passed = True
    for top in layout.top_cells():
        mine = [i for i in instances if i["top"].cell_index() == top.cell_index()]
        if mine:
            passed = check_top(top, indices, mine, lines) and passed
    return lines, passed


def check_top(top, indices, mine, lines):
    """Check the OTA instances of one top cell; append lines, return pass."""
    activ = flat_region(top, indices["Activ"])
    psd = flat_region(top, indices["pSD"])
    nwell = flat_region(top, indices["NWell"])
    ptap = ((activ & psd) - nwell)
    ptap.min_coherence = True
    ptap = ptap.merged()
    ntap = ((activ & nwell) - psd)
    ntap.min_coherence = True
    ntap = ntap.merged()

    passed = True
    for inst in mine:
        others = db.Region()
        for other in mine:
            if other is not inst:
                others += other["gates"]
        name = inst["name"]
        gates = inst["gates"]
        area_box = inst["cell"].bbox().transformed(inst["trans"])
        lines.append(f"{name}.at_um = {inst['at_um'][0]:.3f} {inst['at_um'][1]:.3f}")
        lines.append(f"{name}.gates = {gates.count()}")
        ring = judge_ring(ptap, gates, others, area_box)
        lines.extend(ring_lines(f"{name}.ptap_ring", ring))
        passed = passed and ring_passes(ring)

        wells = nwell.interacting(gates)
        lines.append(f"{name}.pmos_nwells = {wells.count()}")
        for number, well in enumerate(sorted(wells.each(), key=well_key), start=1):
            well_region = db.Region(well)
            pmos = gates.inside(well_region)
            partly = gates.interacting(well_region).count() - pmos.count()
            taps = ntap.inside(well_region)
            ring = judge_ring(taps, pmos, others, area_box)
            prefix = f"{name}.nwell[{number}]"
            lines.append(f"{prefix}.pmos_gates = {pmos.count()}")
            if partly:
                lines.append(f"{prefix}.gates_crossing_nwell_edge = {partly}")
                passed = False
            lines.extend(ring_lines(f"{prefix}.ntap_ring", ring))
            passed = passed and ring_passes(ring)
    return passed


def well_key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom)


def run(path):
    """Check one GDS file; return (lines, exit status)."""
    try:
        layout = read_layout(path)
        lines, passed = check_layout(layout)
    except CheckError as err:
        return [f"error = {err}", "guard_ring = error"], 2
    except Exception as err:  # a crash is never a pass
        return [f"error = check crashed: {type(err).__name__}: {err}",
                "guard_ring = error"], 2
    lines.append(f"guard_ring = {'pass' if passed else 'fail'}")
    return lines, 0 if passed else 1


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m layout.rules.guard_ring FILE.gds", file=sys.stderr)
        return 2
    lines, status = run(argv[0])
    print(f"file = {argv[0]}")
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
