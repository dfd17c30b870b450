#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# RULES
LU_B_LIMIT = 20.0  # um

# Figure name, metal, space, width and parallel run in um. The width and the
# run must be exceeded for the space to apply. TopMetal1 has no such rule in
# the kit, only its flat TM1.b space.
WIDE_RULES = [("metal1_wide_space", "metal1", 0.22, 0.3, 1.0),
              ("metal1_very_wide_space", "metal1", 0.6, 10.0, 10.0)]
for metal in ("metal2", "metal3", "metal4", "metal5"):
    WIDE_RULES += [(f"{metal}_wide_space", metal, 0.24, 0.39, 1.0),
                   (f"{metal}_very_wide_space", metal, 0.6, 10.0, 10.0)]
WIDE_RULES.append(("topmetal2_wide_space", "topmetal2", 5.0, 5.0, 50.0))

SEARCH = 10  # space search window, in multiples of the rule's space
CIRCLE_SIDES = 512
FINE_GRID = 1e-4  # um, grid of the LU.b search

NOT_APPLICABLE = "none"


class LayoutError(Exception):
    pass


# INPUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: layout has {len(tops)} top cells ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LATCH-UP LU.b

def circle(radius):
    """Circumscribed polygon of a circle, so a growth by it never falls short."""
    corner = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for index in range(CIRCLE_SIDES):
        angle = (2 * index + 1) * math.pi / CIRCLE_SIDES
        x, y = corner * math.cos(angle), corner * math.sin(angle)
        points.append(db.Point(outward(x), outward(y)))
    return db.Polygon(points)


def outward(value):
    # The tolerance keeps a tangent at exactly the radius from gaining a unit.
    return int(math.copysign(math.ceil(abs(value) - 1e-6), value))


def uncovered(nplus, ties, distance):
    if distance == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(distance))


def lu_b(layout, top):
    """Return the largest distance from N+ to a tie in um, or None, and the N+ areas missed."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    substrate = db.Region(top.bbox()) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)

    # N+ and P+ are derived as in the kit's deck, with N+ as Activ outside
    # pSD and nSD:block and P+ as Activ under pSD, and ThickGateOx plays no
    # part. The deck takes any P+ in the substrate as a tie, but here a tie
    # must also carry a contact, because an open P+ area ties nothing.
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & substrate
    pplus = (activ & psd) & substrate
    ties = pplus.overlapping(shapes(layout, top, CONT))
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # The deck passes an N+ area when any part of it is in reach of a grown
    # tie. The rule covers every part, so the farthest point is searched for.
    # The search runs on a grid finer than the layout's to place the
    # circle's corners to well under a nanometre.
    scale = max(1, round(layout.dbu / FINE_GRID))
    grid = layout.dbu / scale
    magnify = db.ICplxTrans(scale)
    nplus_fine = nplus.transformed(magnify)
    ties_fine = ties.transformed(magnify)

    limit = round(LU_B_LIMIT / grid)
    misses = nplus_fine.interacting(uncovered(nplus_fine, ties_fine, limit)).count()

    low = -1
    box = (nplus_fine + ties_fine).bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus_fine, ties_fine, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * grid, misses


# WIDE-LINE SPACE

def projected_run(piece, edge):
    """Length of piece projected onto edge, within the extent of edge."""
    direction = edge.d()
    length = direction.abs()
    start = ((piece.p1 - edge.p1).sprod(direction)) / length
    stop = ((piece.p2 - edge.p1).sprod(direction)) / length
    low, high = sorted((start, stop))
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_space(layout, top, metal, space, width, run):
    """Return the smallest space beside a wide line in um, or None, and the spaces missed."""
    lines = shapes(layout, top, METALS[metal])
    wide = lines - shapes(layout, top, IND) if metal == "topmetal2" else lines
    half = to_dbu(layout, width / 2)
    wide_edges = wide.sized(-half).sized(half).edges()
    run_dbu = to_dbu(layout, run)
    space_dbu = to_dbu(layout, space)

    # Measure every space of the layer and keep those with a wide-line
    # edge on one side. The kit's deck checks the layer against its own wide
    # part, which shields the space between two wide lines, so it is not
    # followed here.
    pairs = lines.space_check(SEARCH * space_dbu, False, db.Metrics.Projection, None, run_dbu + 1, None)
    smallest = None
    markers = db.Region()
    for pair in pairs.each():
        if not (beside_wide(pair.first, pair.second, wide_edges, run_dbu)
                or beside_wide(pair.second, pair.first, wide_edges, run_dbu)):
            continue
        distance = pair.distance()
        smallest = distance if smallest is None else min(smallest, distance)
        if distance < space_dbu:
            markers.insert(pair.polygon(0))

    markers.merge()
    return (None if smallest is None else smallest * layout.dbu), markers.count()


def beside_wide(edge, other, wide_edges, run_dbu):
    for piece in (db.Edges(edge) & wide_edges).each():
        if projected_run(piece, other) > run_dbu:
            return True
    return False


# REPORT

def number(value):
    if value is None:
        return NOT_APPLICABLE
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def measure(path):
    layout, top = load(path)
    name = top.name
    lines = []
    missed = []

    distance, misses = lu_b(layout, top)
    lines.append(f"{name}.lu_b_max_um = {number(distance)}")
    lines.append(f"{name}.lu_b_misses = {misses}")
    if misses:
        missed.append("LU.b")

    for figure, metal, space, width, run in WIDE_RULES:
        smallest, misses = wide_space(layout, top, metal, space, width, run)
        lines.append(f"{name}.{figure}_min_um = {number(smallest)}")
        lines.append(f"{name}.{figure}_misses = {misses}")
        if misses:
            missed.append(figure)
    return name, lines, missed


def main():
    parser = argparse.ArgumentParser(
        description="Measure the kit's rule LU.b and the wide-line metal spaces on drawn layouts. "
                    f"A figure of '{NOT_APPLICABLE}' means that the rule does not apply. Wide-line "
                    f"spaces are searched up to {SEARCH} times the rule's space.")
    parser.add_argument("layouts", nargs="+", metavar="LAYOUT")
    arguments = parser.parse_args()

    failed = False
    unmeasured = False
    for path in arguments.layouts:
        try:
            name, lines, missed = measure(path)
        except LayoutError as error:
            print(f"kit_rules: cannot measure {error}", file=sys.stderr)
            unmeasured = True
            continue
        except RuntimeError as error:
            print(f"kit_rules: cannot measure {path}: {str(error).splitlines()[0]}", file=sys.stderr)
            unmeasured = True
            continue
        print("\n".join(lines), flush=True)
        if missed:
            print(f"kit_rules: {name} misses {', '.join(missed)}", file=sys.stderr)
            failed = True

    if unmeasured:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
