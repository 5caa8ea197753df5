"""Draws doc/plots/layout.png from the core's GDS with the kit's layer colours.

Run with the klayout module:  layout.py build/gds/isalna_core.gds doc/plots/layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1000, 640
SPACING_UM = 12.0  # between neighbouring names, which alternate between two rows
ROWS_UM = (7.0, 15.0)  # depths below the core of the two rows of names

view = lay.LayoutView(True)
view.load_layout(sys.argv[1], True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# BOTTOM EDGE PINS
# The logic pins sit a micrometre apart, so their texts are taken out of the drawing and
# their names are drawn below the core on leader lines, spread far enough apart to be read.
# The cells' own copies of those texts go too.
layout = view.cellview(0).layout()
top = layout.top_cell()
core = top.dbbox()
pins = []
edge = []
for index in layout.layer_indexes():
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            position = shapes.dtrans() * shape.text_dpos
            if position.y < core.bottom + 1.0:
                edge.append(shape)
                if shapes.cell_index() == top.cell_index():
                    pins.append((position.x, shape.text_string))
        shapes.next()
for shape in edge:
    shape.delete()
pins.sort()

placed = []
for number, (x, name) in enumerate(pins):
    label_x = x if not placed else max(x, placed[-1] + SPACING_UM)
    placed.append(label_x)
    depth = ROWS_UM[number % 2]
    leader = lay.Annotation()
    leader.p1 = db.DPoint(x, core.bottom)
    leader.p2 = db.DPoint(label_x, core.bottom - depth)
    leader.style = lay.Annotation.StyleLine
    leader.outline = lay.Annotation.OutlineDiag
    leader.fmt = ""
    leader.fmt_x = ""
    leader.fmt_y = ""
    view.insert_annotation(leader)
    text = lay.Annotation()
    text.p1 = text.p2 = db.DPoint(label_x, core.bottom - depth)
    text.style = lay.Annotation.StyleLine
    text.fmt = name
    text.main_position = lay.Annotation.PositionP2
    text.main_xalign = lay.Annotation.AlignCenter
    text.main_yalign = lay.Annotation.AlignTop
    view.insert_annotation(text)

margin = ROWS_UM[-1] + 8.0
view.zoom_box(db.DBox(core.left - 5.0, core.bottom - margin, core.right + 5.0, core.top + 5.0))
view.save_image(sys.argv[2], WIDTH, HEIGHT)
