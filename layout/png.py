# tagref_core layout picture

import os
import sys

import klayout.lay as lay

GDS = "build/layout/tagref_core.gds"
PNG = "doc/tagref_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 900

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Hide the drawing-only text and heat layers, which clutter a small picture
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63) or layer.source_datatype == 25:
        layer.visible = False

# Size the picture to the cell's shape
box = view.active_cellview().cell.dbbox()
width = max(200, int(HEIGHT * box.width() / box.height()))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, width, HEIGHT)
print(f"wrote {PNG}, {width} x {HEIGHT} px, {os.path.getsize(PNG) // 1024} kB", file=sys.stderr)
