# deliberate test bug: cuts hvtp (78/44) away over the output inverter's pfet of ux_dff_tg_1,
# so that Magic extracts a pfet_01v8 where the schematic has a pfet_01v8_hvt.
# The cut is made in the built GDS because Magic regrows hvtp across small holes in a .mag.
import sys

import klayout.db as kdb
from built import open_cell, region

CELL = "ux_dff_tg_1"
MARGIN_UM = 0.18

path, layout, cell = open_cell(CELL)


def layer(number, datatype):
    return region(layout, cell, (number, datatype))


# pfet gates under hvtp
hvtp = layer(78, 44)
gates = (layer(66, 20) & layer(65, 20) & layer(64, 20) & hvtp).merged()
if gates.is_empty():
    sys.exit(f"{path}: no pfet gate under hvtp in {CELL}")

# The output inverter's pfet (XMP11) is the rightmost hvt gate.
gate = max(gates.each(), key=lambda polygon: polygon.bbox().right).bbox()
margin = round(MARGIN_UM / layout.dbu)
height = hvtp.interacting(kdb.Region(gate)).bbox()
cut = kdb.Box(gate.left - margin, height.bottom, gate.right + margin, height.top)

shapes = cell.shapes(layout.layer(78, 44))
shapes.clear()
shapes.insert(hvtp - kdb.Region(cut))
layout.write(path)
print(f"{path}: hvtp removed over x = {cut.left * layout.dbu:.3f} to {cut.right * layout.dbu:.3f} um")
