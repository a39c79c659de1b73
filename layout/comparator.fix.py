import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock. It is drawn here as the kit's cifout
# rule would draw it: the resistor body (PolyRes) and its heads grown by
# 0.18 um, with gaps under 0.31 um closed.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
flat = db.Layout()
flat.dbu = layout.dbu
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
grow = round(0.18 / layout.dbu)
close = round(0.155 / layout.dbu)
block = (body + poly.interacting(body)).merged().sized(grow).sized(close).sized(-close)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
