# Layout picture for the docs from a GDS, in the kit's colours
# usage: layout_png.py GDS PNG HEIGHT_PIXELS
import os
import sys

import klayout.lay as lay

gds, png, height = sys.argv[1], sys.argv[2], int(sys.argv[3])
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
if os.path.exists(layers):
    view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The picture keeps the cell's aspect ratio, so the tall column stays narrow
box = view.active_cellview().cell.dbbox()
margin = 0.01 * max(box.width(), box.height())
width = int(height * box.width() / box.height()) + 20
view.zoom_box(box.enlarged(margin, margin))
view.save_image(png, width, height)
