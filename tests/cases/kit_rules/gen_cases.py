#!/usr/bin/env python3
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
HEADER = "# Written by tests/cases/kit_rules/gen_cases.py, do not edit.\n"

# Coordinates are in nm on a 1 nm database unit.
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

TIE = 1000  # side of a tie's Activ square


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(left, bottom, right, top))


# LATCH-UP SHAPES

def tie(cell, x, y, contact=True):
    box(cell, ACTIV, x, y, x + TIE, y + TIE)
    box(cell, PSD, x - 100, y - 100, x + TIE + 100, y + TIE + 100)
    if contact:
        box(cell, CONT, x + 420, y + 420, x + 580, y + 580)


def nplus(cell, left, bottom, right, top):
    box(cell, ACTIV, left, bottom, right, top)


def beside_tie(cell, near, far):
    """N+ strip right of a tie at the origin, within the tie's height."""
    nplus(cell, TIE + near, 0, TIE + far, TIE)


def lu_b_beside(far):
    def draw(cell):
        tie(cell, 0, 0)
        beside_tie(cell, 2000, far)
    return draw


def lu_b_diagonal(corner_x, corner_y):
    # The far corner sits at (corner_x, corner_y) from the tie's corner,
    # and every N+ point is nearest to that tie corner.
    def draw(cell):
        tie(cell, 0, 0)
        nplus(cell, TIE + corner_x // 2, TIE + corner_y // 2, TIE + corner_x, TIE + corner_y)
    return draw


def lu_b_two(near_first):
    # N+ strips on either side of the tie, reaching 5 um and 15 um from it.
    def draw(cell):
        tie(cell, 0, 0)
        if near_first:
            strips = [(TIE + 2000, TIE + 5000), (-15000, -2000)]
        else:
            strips = [(TIE + 2000, TIE + 15000), (-5000, -2000)]
        for left, right in strips:
            nplus(cell, left, 0, right, TIE)
    return draw


def lu_b_no_tie(cell):
    nplus(cell, 0, 0, 4000, 1000)
    tie(cell, 6000, 0, contact=False)


def lu_b_wells(cell):
    tie(cell, 0, 0)
    beside_tie(cell, 2000, 10000)

    # Inside the well, N+ is a well tie and contacted P+ is a PMOS, and
    # neither counts for LU.b.
    box(cell, NWELL, 11500, -2000, 40000, 3000)
    tie(cell, 12500, 0)
    nplus(cell, 30000, 0, 35000, TIE)


def lu_b_uncontacted(cell):
    tie(cell, 0, 0)
    tie(cell, 13500, 0, contact=False)
    beside_tie(cell, 2000, 12000)


# WIDE-LINE SHAPES

def line_pair(layer, width, space, neighbour_width=200, length=10000, run=None, offset=0):
    """A line of the given width with a neighbour above it."""
    run = length if run is None else run

    def draw(cell):
        box(cell, layer, 0, 0, length, width)
        box(cell, layer, offset, width + space, offset + run, width + space + neighbour_width)
    return draw


def metal1_two_sides(lower_space, upper_space, lower_first):
    def draw(cell):
        lines = [(-lower_space - 200, -lower_space), (400 + upper_space, 400 + upper_space + 200)]
        if not lower_first:
            lines.reverse()
        box(cell, METAL1, 0, 0, 10000, 400)
        for bottom, top in lines:
            box(cell, METAL1, 0, bottom, 10000, top)
    return draw


def metal1_notch(cell):
    # A U shape whose right arm is wide, with a narrow left arm across the notch.
    box(cell, METAL1, 0, 0, 10000, 400)
    box(cell, METAL1, 0, 400, 300, 2000)
    box(cell, METAL1, 500, 400, 10000, 2000)


# FAULTY FILES

def empty(cell):
    pass


CASES = {
    "lu_b_met": lu_b_beside(19990),
    "lu_b_at_limit": lu_b_beside(20000),
    "lu_b_missed": lu_b_beside(20050),
    "lu_b_diagonal_at_limit": lu_b_diagonal(12000, 16000),
    "lu_b_diagonal_missed": lu_b_diagonal(12030, 16040),
    "lu_b_two_near_first": lu_b_two(True),
    "lu_b_two_far_first": lu_b_two(False),
    "lu_b_no_tie": lu_b_no_tie,
    "lu_b_wells": lu_b_wells,
    "lu_b_uncontacted": lu_b_uncontacted,
    "metal1_met": line_pair(METAL1, 400, 220),
    "metal1_missed": line_pair(METAL1, 400, 215),
    "metal1_width_at_limit": line_pair(METAL1, 300, 200),
    "metal1_run_at_limit": line_pair(METAL1, 400, 200, run=1000, offset=4000),
    "metal1_run_over_limit": line_pair(METAL1, 400, 200, run=1005, offset=4000),
    "metal1_narrow": line_pair(METAL1, 200, 200),
    "metal1_both_wide": line_pair(METAL1, 400, 200, neighbour_width=400),
    "metal1_lower_first": metal1_two_sides(210, 250, True),
    "metal1_upper_first": metal1_two_sides(250, 210, False),
    "metal1_notch": metal1_notch,
    "metal1_very_wide_met": line_pair(METAL1, 12000, 600, length=20000, run=15000, offset=2000),
    "metal1_very_wide_missed": line_pair(METAL1, 12000, 500, length=20000, run=15000, offset=2000),
    "metal1_very_wide_run_at_limit": line_pair(METAL1, 12000, 500, length=20000, run=10000, offset=2000),
    "metal2_met": line_pair(METAL2, 500, 240),
    "metal2_missed": line_pair(METAL2, 500, 235),
    "topmetal2_met": line_pair(TOPMETAL2, 6000, 5000, neighbour_width=2000, length=100000, run=60000),
    "topmetal2_missed": line_pair(TOPMETAL2, 6000, 4900, neighbour_width=2000, length=100000, run=60000),
    "empty": empty,
}


def write(name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell(name))

    options = db.SaveLayoutOptions()
    options.format = "GDS2Text"
    options.gds2_write_timestamps = False
    options.gds2_libname = name
    path = HERE / f"{name}.gds.txt"
    layout.write(str(path), options)

    # The writer ends some lines in a space, which is dropped.
    lines = [line.rstrip() for line in path.read_text().splitlines()]
    path.write_text(HEADER + "\n".join(lines) + "\n")


def main():
    for name, draw in CASES.items():
        write(name, draw)

    # A file cut short inside a boundary.
    whole = (HERE / "metal1_met.gds.txt").read_text().splitlines(keepends=True)
    cut = next(index for index, line in enumerate(whole) if line.startswith("XY")) + 2
    (HERE / "garbled.gds.txt").write_text("".join(whole[:cut]))


if __name__ == "__main__":
    main()
