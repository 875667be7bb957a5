# Column layout picture for the docs, from the GDS that layout/column.tcl writes
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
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
view.zoom_fit()

# The column is tall and narrow, so the picture keeps its aspect ratio.
box = view.active_cellview().cell.dbbox()
height = 1000
width = int(height * box.width() / box.height()) + 20
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(png, width, height)
