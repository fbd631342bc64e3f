import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Picture of a GDS with the kit's layer colours.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1000)
parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(args.layers)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))
