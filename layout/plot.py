# layout plot for the docs: klayout -zz -r layout/plot.py
import os

import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
SOURCE = os.environ.get("LAYOUT_GDS", "build/gds/pea_core.gds")
IMAGE = os.environ.get("LAYOUT_PNG", "doc/pea_core_layout.png")
WIDTH = 1200

view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
for key, value in (("text-visible", "false"), ("grid-visible", "false"), ("background-color", "#ffffff")):
    view.set_config(key, value)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(IMAGE, WIDTH, int(WIDTH * box.height() / box.width()) + 40)
