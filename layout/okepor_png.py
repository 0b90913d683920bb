import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("OKEPOR_GDS", "build/gds/okepor.gds")
PNG = os.environ.get("OKEPOR_PNG", "doc/okepor_layout.png")
WIDTH = 1400

if not os.path.isfile(GDS):
    sys.exit(f"okepor_png: {GDS}: no such file, run make layout first")

view = lay.LayoutView()
view.load_layout(GDS)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), True)
print(f"okepor_png: {PNG} from {GDS}, core {box.width():.1f} x {box.height():.1f} um")
