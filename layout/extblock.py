"""Add EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves that layer out."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if marker.is_empty():
    sys.exit("no rppd marker (128/0) in " + source)
resistors = (poly.interacting(marker) + marker).merged()
block = resistors.sized(int(round(ENCLOSURE_UM / layout.dbu))).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
print("EXTBlock over %d resistors" % resistors.count())
