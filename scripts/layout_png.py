"""Generates doc/iqcore_layout.png, a picture of the drawn core, from build/layout/iqcore.gds."""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "iqcore.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "iqcore_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Keep the picture small: a fixed height, width from the aspect ratio
box = view.active_cellview().cell.dbbox()
height = 1400
width = int(height * box.width() / box.height()) + 1
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes, {width} x {height})")
