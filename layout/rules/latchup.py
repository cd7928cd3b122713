"""Latch-up rule LU.b on a GDS file: every part of the N+Activ outside NWell within 20 um of a
substrate tie.

The project's own layout rule, following architecture plan section 4 (Layout) and the kit's
rule LU.b (the kit's KLayout DRC rule table, section 7.2, Latch-up): no portion of N+Activ in
PWell farther than 20 um from a pSD-PWell tie. The kit's KLayout deck judges LU.b per Activ
polygon (a polygon passes when any of it lies within 20 um of a tie); this rule measures each
part of every polygon, as the rule is worded. It is not part of the sign-off DRC; LU.a (P+Activ
in NWell to an ntap) is not checked here.

What is measured, on the flattened top cell (one top cell; more than one is an error):
    N+Activ outside NWell   Activ not pSD, not NWell (the NMOS devices' Activ, gates included)
    substrate tie           Activ and pSD, not NWell (the kit's ptap1 PCell: Activ under pSD)
    lu_b_worst_um           the largest distance from a point of N+Activ outside NWell to the
                            nearest tie, by bisection to 0.005 um
A part is within the limit when it lies inside the tie grown by the limit: the Minkowski sum of
the ties and a 256-sided polygon inscribed in a circle of 20 um, which is 20 um * (1 - cos(pi/256))
= 1.5 nm short of the circle at the most, so the rule can fail a part 1.5 nm inside the limit,
never pass one outside it.

Layers (IHP SG13G2, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp):
    Activ.drawing  1/0     pSD.drawing  14/0     NWell.drawing  31/0
All three must be in the file, and the top cell must hold N+Activ outside NWell; with no tie
at all every part fails (lu_b_worst_um = inf).

Run: `python3 -m layout.rules.latchup FILE.gds` from the repository root (klayout.db; both
python3 and $PYTHON_EXE import it here). Output: `name = value` lines, then
`latchup = pass|fail|error`. Exit status 0 only when every part is within the limit; 1 when a
part is not; 2 when the rule cannot run (missing or unreadable file, missing layer, no or
several top cells, no N+Activ outside NWell, any crash).
"""

import sys

import klayout.db as db

from layout.rules.guard_ring import ACTIV, NWELL, PSD, CheckError, read_layout

LU_B_UM = 20.0
LAYERS = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL}
DISK_POINTS = 256
STEP_UM = 0.005


def read_regions(path):
    """The merged N+Activ outside NWell and the substrate ties of the file's one top cell,
    and its database unit (um)."""
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{len(tops)} top cells in {path}, not one")
    region = {}
    for name, (ln, dt) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(ln, dt))
        if index is None:
            raise CheckError(f"layer {name} {ln}/{dt} missing from the GDS")
        region[name] = db.Region(tops[0].begin_shapes_rec(index)).merged()
    nact = ((region["Activ"] - region["pSD"]) - region["NWell"]).merged()
    ties = ((region["Activ"] & region["pSD"]) - region["NWell"]).merged()
    if nact.is_empty():
        raise CheckError("no N+Activ outside NWell in the top cell")
    return nact, ties, layout.dbu


def beyond(nact, ties, dist_um, dbu_um):
    """The parts of nact farther than dist_um from every tie (inscribed-polygon disk)."""
    r = int(round(dist_um / dbu_um))
    if r <= 0:
        return nact - ties
    disk = db.Polygon.ellipse(db.Box(-r, -r, r, r), DISK_POINTS)
    return nact - ties.minkowski_sum(disk).merged()


def worst_distance_um(nact, ties, dbu_um):
    """The largest distance from a point of nact to the nearest tie, to STEP_UM (bisection
    between 0 and the diagonal of both regions' bounding box)."""
    box = nact.bbox() + ties.bbox()
    lo, hi = 0.0, (box.width() ** 2 + box.height() ** 2) ** 0.5 * dbu_um + 1.0
    while hi - lo > STEP_UM:
        mid = (lo + hi) / 2
        if beyond(nact, ties, mid, dbu_um).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def judge(path, limit_um=LU_B_UM):
    """The rule's lines and its verdict for one file: (lines, 'pass' | 'fail')."""
    nact, ties, dbu_um = read_regions(path)
    if ties.is_empty():
        # no tie at all: every part of every N+Activ is beyond the limit
        over, worst = nact, float("inf")
    else:
        over = beyond(nact, ties, limit_um, dbu_um)
        worst = worst_distance_um(nact, ties, dbu_um)
    lines = [f"lu_b_limit_um = {limit_um:.3f}",
             f"lu_b_nact_polygons = {nact.count()}",
             f"lu_b_tie_polygons = {ties.count()}",
             f"lu_b_worst_um = {worst:.3f}",
             f"lu_b_parts_over = {over.count()}"]
    for k, poly in enumerate(sorted(over.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))):
        c = poly.bbox().center()
        lines.append(f"lu_b_over[{k + 1}] = at ({c.x * dbu_um:.2f}, {c.y * dbu_um:.2f}) um, "
                     f"{poly.area() * dbu_um ** 2:.3f} um2")
    return lines, ("pass" if over.is_empty() else "fail")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m layout.rules.latchup FILE.gds")
        print("latchup = error")
        return 2
    try:
        lines, verdict = judge(argv[1])
    except CheckError as err:
        print(f"latchup_error = {err}")
        print("latchup = error")
        return 2
    except Exception as err:  # a crash is never a pass
        print(f"latchup_error = crash: {type(err).__name__}: {err}")
        print("latchup = error")
        return 2
    for line in lines:
        print(line)
    print(f"latchup = {verdict}")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
