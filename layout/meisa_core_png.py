"""Draw a GDS top cell as a small PNG in the kit's layer colours: meisa_core_png.py GDS PNG."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 900, round(900 * box.height() / box.width()))
