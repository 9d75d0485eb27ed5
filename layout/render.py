import os

import pya

# klayout -zz -r layout/render.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png
width = 1400
tallest = 700
lyp = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(width * box.height() / box.width())
if height > tallest:
    width, height = int(tallest * box.width() / box.height()), tallest
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
