import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, which the kit's decks need to see a resistor.
# Blocks closer than EXTB.b are merged, as the kit's own PCells do.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
body = db.Region(top.begin_shapes_rec(polyres))
heads = db.Region(top.begin_shapes_rec(poly)).interacting(body)
block = (body + heads).merged().sized(180).sized(155).sized(-155)
top.shapes(extblock).insert(block)
layout.write(path)
