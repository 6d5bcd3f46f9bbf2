"""Flecal sequencer layout picture"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the routed block with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Show the drawn metals only, since the devices and texts blur at this size
metals = {8, 10, 30, 50, 67, 126, 134}
for layer in view.each_layer():
    layer.visible = layer.source_layer in metals and layer.source_datatype == 0

# Keep the picture small enough to commit
view.save_image(png, 640, 640)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
