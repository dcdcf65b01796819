# Adds EXTBlock (111/0) over each whole rppd body, which Magic does not write:
# poly merged with PolyRes, the pieces that touch PolyRes, grown 0.18 um.
# Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
flat = top.dup()
flat.flatten(True)

poly = db.Region(flat.begin_shapes_rec(layout.layer(*GATPOLY)))
polyres = db.Region(flat.begin_shapes_rec(layout.layer(*POLYRES)))
bodies = (poly + polyres).merged().interacting(polyres)
if bodies.is_empty():
    sys.exit("no rppd body found in " + source)
block = bodies.sized(int(round(GROW_UM / layout.dbu)))
flat.delete()

top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
layout.write(target)
print(f"EXTBlock over {bodies.count()} rppd bodies written to {target}")
