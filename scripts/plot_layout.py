# ------------------------------------------------------------------------------
# plot_layout.py    top view of the drawn splitter core
# ------------------------------------------------------------------------------
# This script generates doc/qie_split_layout.png (run by make plot-layout).

import os
import sys

import pya

SOURCE = os.path.join("build", "gds", "qie_split.gds")
IMAGE = os.path.join("doc", "qie_split_layout.png")
HEIGHT = 1000            # pixels; the width follows the cell's aspect

# Implants, markers and text layers hide the devices, so only these are shown.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (128, 0), (33, 0)}

if not os.path.exists(SOURCE):
    sys.exit("plot_layout: %s is missing, run make layout first" % SOURCE)

view = pya.LayoutView()
view.load_layout(SOURCE, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()

layout = view.active_cellview().layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    shown = info is not None and (info.layer, info.datatype) in SHOWN
    node.visible = shown
    view.set_layer_properties(iterator, node)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
width = int(HEIGHT * box.width() / box.height()) + 1
os.makedirs(os.path.dirname(IMAGE), exist_ok=True)
view.save_image(IMAGE, width, HEIGHT)
print("plot_layout: wrote %s (%d x %d)" % (IMAGE, width, HEIGHT))
