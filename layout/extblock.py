# ============================================================================
# extblock.py   EXTBlock over every rppd in Magic's GDS
# ============================================================================
# Magic writes rppd without EXTBlock (111/0), and the kit's LVS then finds no
# resistor while DRC still passes.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)

# 0.18 um around the poly of every rppd cell (rule Rppd.d)
margin = round(0.18 / layout.dbu)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(cell.bbox(poly).enlarged(db.Vector(margin, margin)))
    count += 1

if count == 0:
    raise SystemExit(f"{path}: no rppd cell found")
layout.write(path)
