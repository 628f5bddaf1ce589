# deliberate test bug: removes the mcon of site 3 on the VPWR rail of ux_clkbuf_4 from a
# built GDS. The li1 rail still reaches met1 through the other six, so connectivity and the
# C-only extraction are unchanged and only the rail's resistance grows.
import sys

import klayout.db as kdb
from built import open_cell

CELL = "ux_clkbuf_4"
SITE = 3
MCON = (67, 44)

path, layout, cell = open_cell(CELL)

# the kit's rail mcon of a site: 0.17 um square at x = 0.145 + 0.46 n, centred on y = 2.72
unit = round(1 / layout.dbu)
left = round((0.145 + 0.46 * SITE) * unit)
target = kdb.Box(left, round(2.635 * unit), left + round(0.17 * unit), round(2.805 * unit))

shapes = cell.shapes(layout.layer(*MCON))
found = [shape for shape in shapes.each() if shape.bbox() == target]
if len(found) != 1:
    sys.exit(f"{path}: {len(found)} mcons at {target} in {CELL}, expected one")
shapes.erase(found[0])
layout.write(path)
