# ==============================================================================
# layout_png.py    Routed controller: boundary, cells and metal 1 to 6
# ==============================================================================
# Usage: $PYTHON_EXE doc/layout_png.py GDS PNG

import os
import sys

import klayout.lay as lay

# ---- Layers drawn ------------------------------------------------------------

# GDS layer, datatype, fill colour and dither pattern (0 solid, 1 hollow)
layers = [
    (100, 0, 0x808080, 1, "boundary"),
    (98,  0, 0xe8e0c8, 0, "LVT cells"),
    (19,  0, 0x3060c0, 0, "M1"),
    (20,  0, 0x20a040, 0, "M2"),
    (30,  0, 0xd04040, 0, "M3"),
    (40,  0, 0xe0a000, 0, "M4"),
    (50,  0, 0x9040c0, 0, "M5"),
    (60,  0, 0x40b0c0, 0, "M6"),
]

if len(sys.argv) != 3:
    sys.exit("layout_png: usage: layout_png.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} is missing")

# ---- View --------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, dither, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# ---- Image -------------------------------------------------------------------

# 640 px keep the PNG under 200 kB while the routing stays visible.
view.save_image_with_options(png, 640, 640, 0, 0, 0, view.box(), False)
size = os.path.getsize(png)
if size == 0 or size > 200_000:
    sys.exit(f"layout_png: {png} has {size} bytes, outside 1 to 200,000")
print(f"layout_png: {png}, {size} bytes")
