"""Add EXTBlock over the rppd resistors of a GDS written by Magic"""
import sys

import klayout.db as db

# Read the layout and its resistor bodies
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
polyres = layout.layer(128, 0)
block = layout.layer(111, 0)
poly = layout.layer(5, 0)

# Cover each body with its heads, grown by 0.18 um
bodies = db.Region(top.begin_shapes_rec(polyres))
if bodies.is_empty():
    sys.exit(f"add_extblock: no resistor in {path}")
heads = db.Region(top.begin_shapes_rec(poly)).interacting(bodies)
grown = (heads + bodies).merged().sized(int(0.18 / layout.dbu))
top.shapes(block).insert(grown)
layout.write(path)
print(f"add_extblock: {bodies.count()} resistors in {path}")
