import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="draws a layout into a PNG")
parser.add_argument("gds", nargs="?", default="build/gds/core.gds")
parser.add_argument("png", nargs="?", default="doc/core-layout.png")
parser.add_argument("--width", type=int, default=1200, help="pixels across")
parser.add_argument("--window", help="x1,y1,x2,y2 in um, the part of the cell drawn; the whole cell by default")
arguments = parser.parse_args()

view = lay.LayoutView()
view.load_layout(arguments.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

if arguments.window:
    box = db.DBox(*map(float, arguments.window.split(",")))
else:
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(arguments.width * box.height() / box.width())
view.save_image_with_options(arguments.png, arguments.width, height, 0, 1, 0, box, False)
