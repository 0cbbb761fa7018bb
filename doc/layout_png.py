# ==============================================================================
# layout_png.py    Routed controller drawn from the flow's GDS
# ==============================================================================
# Usage: $PYTHON_EXE doc/layout_png.py GDS PNG

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("layout_png: usage: layout_png.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} is missing")
layers = os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp")
if not os.path.isfile(layers):
    sys.exit(f"layout_png: {layers} is missing")

# ---- View --------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# ---- Image -------------------------------------------------------------------

# 800 px keep the PNG under 200 kB while the cell rows stay visible.
view.save_image_with_options(png, 800, 800, 0, 0, 0, None, False)
size = os.path.getsize(png)
if size == 0 or size > 200_000:
    sys.exit(f"layout_png: {png} has {size} bytes, outside 1 to 200,000")
print(f"layout_png: {png}, {size} bytes")
