# ===========================================================================
# plot_layout.py  PNG of each drawn core cell
# ===========================================================================
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="+")
parser.add_argument("--out", default="doc/layout")
parser.add_argument("--size", type=int, default=1000, help="pixels along the longer side")
args = parser.parse_args()

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
os.makedirs(args.out, exist_ok=True)

for path in args.gds:
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # image in the cell's proportions, with at least 200 pixels across
    box = view.active_cellview().cell.dbbox()
    scale = args.size / max(box.width(), box.height())
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_fit()
    name = os.path.splitext(os.path.basename(path))[0]
    view.save_image(os.path.join(args.out, name + ".png"), width, height)
    print("wrote", os.path.join(args.out, name + ".png"), width, "x", height)
