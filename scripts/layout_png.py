"""Generates doc/iqcore_layout.png, the drawn core, and doc/blocks_layout.png, every drawn block
side by side, from the GDS files in build/layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
build = os.path.join(root, "build", "layout")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
blocks = ["qgen", "lobuf", "iqcore", "tank", "outbuf"]


def save(layout_path, png, height):
    """Draws one GDS at a fixed height, its width from the aspect ratio."""
    print(f"layout_png: reading {layout_path}")
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(height * box.width() / box.height()) + 1
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes, {width} x {height})")


# Drawn core alone
save(os.path.join(build, "iqcore.gds"), os.path.join(root, "doc", "iqcore_layout.png"), 1400)

# Every drawn block in one row, bottoms aligned, 10 um apart, in the order of the signal path
row = db.Layout()
row.dbu = 0.001
top = row.create_cell("drawn_blocks")
x = 0.0
for name in blocks:
    path = os.path.join(build, f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"layout_png: no {path}; run make layout")
    block = db.Layout()
    block.read(path)
    cell = block.top_cell()
    target = row.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
combined = os.path.join(build, "drawn_blocks.gds")
row.write(combined)
save(combined, os.path.join(root, "doc", "blocks_layout.png"), 700)
