# ----------------------------------------------------------------------------
# extblock.py    Adds EXTBlock over rppd bodies in a Magic GDS
# ----------------------------------------------------------------------------

# Magic writes rppd without the EXTBlock layer (111/0), so the kit's LVS
# deck finds no resistor. The body and both heads, grown by 0.18 um for
# Rppd.d, are drawn on 111/0 in each resistor's own cell.

import sys

import klayout.db as db

POLY      = (5, 0)
RPPD_BODY = (128, 0)
EXTBLOCK  = (111, 0)
HEAD_REACH_DBU = 2000
ENCLOSURE_DBU  = 180

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly     = layout.layer(*POLY)
body     = layout.layer(*RPPD_BODY)
extblock = layout.layer(*EXTBLOCK)

count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)) & bodies.sized(0, HEAD_REACH_DBU, 2)
    cell.shapes(extblock).insert((bodies + heads).merged().sized(ENCLOSURE_DBU))
    count += 1

if count == 0:
    sys.exit(f"extblock.py: no rppd body in {path}")
layout.write(path)
print(f"extblock.py: EXTBlock added in {count} cells of {path}")
