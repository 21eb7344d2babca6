# Renders the drawn integrator core from its GDS to doc/integrator_core.png with KLayout

import argparse
import os

import klayout.db as kdb
import klayout.lay as klay

# Layer, colour and fill pattern (0 solid, 1 hollow, others hatched), drawn bottom up
STYLE = [((31, 0), 0x8fbc8f, 9), ((1, 0), 0x2e8b57, 0), ((5, 0), 0xd62728, 0), ((8, 0), 0x1f77b4, 5),
         ((10, 0), 0x9467bd, 9), ((30, 0), 0x17becf, 9), ((50, 0), 0xbcbd22, 9), ((67, 0), 0x8c564b, 9),
         ((36, 0), 0xff7f0e, 0), ((126, 0), 0xe377c2, 1), ((134, 0), 0x7f7f7f, 1)]

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/integrator_core.gds")
parser.add_argument("--png", default="doc/integrator_core.png")
parser.add_argument("--width", type=int, default=800)
arguments = parser.parse_args()

view = klay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(arguments.gds, True)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = klay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = 0xff000000 | colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

box = view.cellview(index).cell.dbbox()
height = int(arguments.width * box.height() / box.width())
os.makedirs(os.path.dirname(os.path.abspath(arguments.png)), exist_ok=True)
view.save_image_with_options(arguments.png, arguments.width, height, 0, 1, 0, box, False)
print(f"{arguments.png}: {box.width():.1f} x {box.height():.1f} um")
