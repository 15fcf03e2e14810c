# ============================================================================
# npn_cell.py   npn13G2 of one emitter count from the kit's PCell
# ============================================================================
# Run as: NX=10 OUT=build/layout/npn13G2_nx10.gds klayout -zz -r layout/npn_cell.py
# with KLAYOUT_PATH set to the kit's klayout folder. IHP's PCells are made one
# a process, because a second PCell in the same session can come out broken.
import os

import pya

nx = int(os.environ["NX"])
out = os.environ["OUT"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if pcell is None:
    raise SystemExit("the kit's SG13_dev library has no npn13G2 PCell")

# renamed, because Magic already knows a cell called npn13G2
cell = layout.create_cell(f"npn13G2_nx{nx}")
cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
cell.flatten(True)
layout.cleanup()
cell.write(out)
