#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  tap_space.py   P+ tap to n-well space of a drawn cell (diff/tap.11)
# ------------------------------------------------------------------------------
"""tap_space.py GDS CELL: places where a P+ tap lies closer than 0.13 um to an
n-well (SkyWater SKY130 periphery rules, diff/tap.11), a rule that the sign-off
command's KLayout deck does not hold. Exit 1 on any place, 2 when the file or
cell can't be read or holds no P+ tap."""

import pathlib
import sys

import klayout.db as db

RULE = "diff/tap.11"
SPACE_UM = 0.13

TAP = (65, 44)
PSDM = (94, 20)
UHVI = (74, 21)
NWELL = (64, 20)


def merged(layout, cell, layer):
    """The layer of the cell and everything below it, as one merged region."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# As the kit's deck measures it: shapes merged, Euclidean, and a tap that
# touches or overlaps an n-well is not measured.
def places(layout, cell):
    ptap = (merged(layout, cell, TAP) - merged(layout, cell, UHVI)) & merged(layout, cell, PSDM)
    if ptap.is_empty():
        raise ValueError("no P+ tap in the cell, nothing to judge")
    limit = int(round(SPACE_UM / layout.dbu))
    pairs = ptap.separation_check(merged(layout, cell, NWELL), limit, False, db.Metrics.Euclidian)
    found = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        found.append((centre.x * layout.dbu, centre.y * layout.dbu, pair.distance() * layout.dbu))
    return sorted(found, key=lambda place: (place[2], place[0], place[1]))


def main(arguments):
    if len(arguments) != 2:
        print("usage: tap_space.py GDS CELL", file=sys.stderr)
        return 2
    gds, name = arguments
    if not pathlib.Path(gds).is_file():
        print(f"tap_space.py: missing {gds}", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        print(f"tap_space.py: can't read {gds}: {error}", file=sys.stderr)
        return 2
    cell = layout.cell(name)
    if cell is None:
        print(f"tap_space.py: {gds} has no cell {name}", file=sys.stderr)
        return 2
    try:
        found = places(layout, cell)
    except ValueError as error:
        print(f"tap_space.py: {name}: {error}", file=sys.stderr)
        return 2

    for x, y, space in found:
        print(f"{name}:{RULE}: {space:.3f} um at ({x:.3f}, {y:.3f})")
    if found:
        print(f"{name}:{RULE}: FAIL, {len(found)} places under {SPACE_UM} um, least {found[0][2]:.3f} um")
        return 1
    print(f"{name}:{RULE}: pass, no P+ tap within {SPACE_UM} um of an n-well")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
