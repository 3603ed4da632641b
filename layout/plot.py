"""Render the core layout to a small PNG: plot.py GDS PNG [LYP]."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = sys.argv[3] if len(sys.argv) > 3 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
# via3 and metal4 hidden, mim outlined, so that the devices under the capacitors show
for node in view.each_layer():
    src = (node.source_layer, node.source_datatype)
    if src in ((70, 44), (71, 20), (71, 44)):
        node.visible = False
    elif src == (89, 44):
        node.dither_pattern = 1
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 460)
