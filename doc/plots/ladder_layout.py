"""Flecal ladder layout picture"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the layout with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Hide the text layers, whose names cover the picture at this size
for layer in view.each_layer():
    if layer.source_datatype == 25:
        layer.visible = False

# Keep the picture small enough to commit
view.save_image(png, 1200, 540)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
