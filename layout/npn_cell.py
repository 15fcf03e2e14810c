# ============================================================================
# npn_cell.py   npn13G2 of one emitter count from the kit's PCell
# ============================================================================
# Run as: NX=10 OUT=build/layout/npn13G2_nx10.gds klayout -zz -r layout/npn_cell.py
# with KLAYOUT_PATH set to the kit's klayout folder. IHP's PCells are made one
# a process, because a second PCell in the same session can come out broken.
# NX=dummy writes the row-end dummy, an Nx=1 device without its emitter window.
import os

import pya

dummy = os.environ["NX"] == "dummy"
nx = 1 if dummy else int(os.environ["NX"])
out = os.environ["OUT"]
name = "npn13G2_dummy" if dummy else f"npn13G2_nx{nx}"

layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if pcell is None:
    raise SystemExit("the kit's SG13_dev library has no npn13G2 PCell")

# renamed, because Magic already knows a cell called npn13G2
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
cell.flatten(True)
layout.cleanup()

# Dummy: no emitter window, so the structure keeps the row's surroundings but
# is no device. A dummy HBT at zero current leaves the kit's self-heating
# model near singular in the extracted operating point. Without EmWind the
# contact bars lose the device's exemption from CntB.h1, so their Metal1 grows
# to the 0.05 um enclosure.
if dummy:
    cell.clear(layout.layer(33, 0))
    for layer in (layout.layer(8, 0), layout.layer(8, 2)):
        shapes = cell.shapes(layer)
        for shape in list(shapes.each()):
            box = shape.box
            if box.height() == 240:
                shapes.replace(shape, box.enlarged(pya.Vector(0, 10)))

cell.write(out)
