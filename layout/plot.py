# Generates doc/vcdl_layout.png from build/layout/vcdl.gds; run by make layout-png.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the first stages and tap buffers at a readable scale
box = view.cellview(0).layout().top_cell().dbbox()
window = box.width() * 0.3
view.zoom_box(db.DBox(box.left, box.bottom - 0.5, box.left + window, box.top + 0.5))
width = 1800
view.save_image(png, width, int(width * (box.height() + 1) / window))
