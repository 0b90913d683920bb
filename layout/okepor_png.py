import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("OKEPOR_GDS", "build/gds/okepor.gds")
PNG = os.environ.get("OKEPOR_PNG", "build/png/okepor_layout.png")
WIDTH = 1600

# layer, datatype, colour, dither pattern
LAYERS = [
    (31, 0, 0xc8a0e6, 2),
    (1, 0, 0x22aa22, 0),
    (5, 0, 0xd02020, 0),
    (128, 0, 0xff9900, 0),
    (8, 0, 0x2060e0, 5),
    (10, 0, 0xa0a0a0, 9),
    (19, 0, 0x000000, 0),
]

if not os.path.isfile(GDS):
    sys.exit(f"okepor_png: {GDS}: no such file, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS)
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
# line width, oversampling and resolution are fixed here rather than left to
# the view's settings, so that every checkout renders the same bytes
view.save_image_with_options(PNG, WIDTH, height, 1, 1, 1, db.DBox(), False)
print(f"okepor_png: {PNG} from {GDS}, core {box.width():.1f} x {box.height():.1f} um")
