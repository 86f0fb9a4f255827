"""Renders the drawn core to doc/layout.png from the GDS that signoff extract writes."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 700)
