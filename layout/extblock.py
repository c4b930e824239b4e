import sys

import klayout.db as db

# magic writes rppd without its EXTBlock (111/0); draw it as the kit's own
# generator would: the resistor poly grown by 0.18 um, gaps under 0.31 um closed
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
nm = round(0.001 / layout.dbu)


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


body = region(128, 0)
poly = (region(5, 0) + body).merged().interacting(body)
block = poly.sized(180 * nm).sized(155 * nm).sized(-155 * nm)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
