import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Picture of the whole cell with a 2 % margin, at the cell's own aspect ratio
box = view.active_cellview().cell.dbbox().enlarged(0.02 * view.active_cellview().cell.dbbox().width())
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
