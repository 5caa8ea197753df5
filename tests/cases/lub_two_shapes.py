"""Two shapes: an N+ strip (60 um long unless given) with a substrate tie beside one end only.

Run with the klayout module:  lub_two_shapes.py OUT.gds [LENGTH_UM]
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lub_two_shapes")
activ = layout.layer(1, 0)
psd = layout.layer(14, 0)


def box_um(left, bottom, right, top_edge):
    return db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top_edge * 1000))


# N+ STRIP
length = float(sys.argv[2]) if len(sys.argv) > 2 else 60.0
top.shapes(activ).insert(box_um(0, 0, length, 1))

# TIE AT THE LEFT END
top.shapes(activ).insert(box_um(-3, 0, -2, 1))
top.shapes(psd).insert(box_um(-3.5, -0.5, -1.5, 1.5))

layout.write(sys.argv[1])
