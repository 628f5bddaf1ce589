# deliberate test bug: removes the upper of the two licon cuts of the first VPWR source
# column in the slave loop island of ux_dff_hard_1, from a built GDS. One cut still joins the
# column to its li1, so connectivity and the C-only extraction are unchanged and only the
# pfets' source resistance grows.
import sys

import klayout.db as kdb
from built import open_cell, region

CELL = "ux_dff_hard_1"
DIFF, LICON, LI, NWELL, HVTP = (65, 20), (66, 44), (67, 20), (64, 20), (78, 44)
TOP = 2.72

path, layout, cell = open_cell(CELL)


def layer(spec):
    return region(layout, cell, spec)


# svt pfet cuts: on diff in nwell, inside the hvtp hole
island = (layer(LICON) & layer(DIFF) & layer(NWELL)) - layer(HVTP)
columns = {}
for polygon in island.each():
    box = polygon.bbox()
    columns.setdefault(box.center().x, []).append(box)

# a VPWR column's li1 runs up to the rail
top = round(TOP / layout.dbu)
li = layer(LI).merged()
vpwr = []
for x, cuts in sorted(columns.items()):
    piece = li.interacting(kdb.Region(cuts[0]))
    if len(cuts) == 2 and piece.bbox().top >= top:
        vpwr.append(cuts)
if not vpwr:
    sys.exit(f"{path}: no VPWR column of two cuts in the loop island of {CELL}")
upper = max(vpwr[0], key=lambda box: box.top)

shapes = cell.shapes(layout.layer(*LICON))
found = [shape for shape in shapes.each() if shape.bbox() == upper]
if len(found) != 1:
    sys.exit(f"{path}: {len(found)} licons at {upper} in {CELL}, expected one")
shapes.erase(found[0])
layout.write(path)
