import argparse
import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell", help="top cell, by default the layout's own")
parser.add_argument("--width", type=int, default=800)
parser.add_argument("--height", type=int, default=600)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(args.gds, True)
view.load_layer_props(LAYERS)
if args.cell:
    view.cellview(index).set_cell_name(args.cell)
view.max_hier()
view.zoom_fit()
view.save_image(args.png, args.width, args.height)
