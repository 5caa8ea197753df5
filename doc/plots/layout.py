"""Draws doc/plots/layout.png from the core's GDS with the kit's layer colours.

Run with the klayout module:  layout.py build/gds/isalna_core.gds doc/plots/layout.png
"""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 640)
