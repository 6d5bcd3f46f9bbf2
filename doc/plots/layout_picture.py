"""Flecal layout picture"""

import os
import sys

import klayout.lay as lay

# gds png width height, and "metals" to show the drawn metals only
gds, png = sys.argv[1:3]
width, height = int(sys.argv[3]), int(sys.argv[4])
metals_only = sys.argv[5:] == ["metals"]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the layout with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Hide the text layers, whose names cover the picture at this size. A routed block shows its
# drawn metals only, since its devices blur too.
metals = {8, 10, 30, 50, 67, 126, 134}
for layer in view.each_layer():
    if metals_only:
        layer.visible = layer.source_layer in metals and layer.source_datatype == 0
    elif layer.source_datatype == 25:
        layer.visible = False

# Keep the picture small enough to commit
view.save_image(png, width, height)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
