import os
import sys

import klayout.lay as lay

# TRANS, HeatTrans, TEXT, prBoundary, nSD.block and Activ.mask, then pin and text purposes
hidden_layers = {(26, 0), (51, 0), (63, 0), (189, 4), (7, 21), (1, 20)}
hidden_purposes = {2, 25}


def fail(message):
    sys.stderr.write("view: " + message + "\n")
    sys.exit(1)


def properties_file():
    places = []
    for root in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
        if root:
            places.append(os.path.join(root, "tech"))
    places.append("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech")
    for place in places:
        for folder, _, names in os.walk(place):
            if "sg13g2.lyp" in names:
                return os.path.join(folder, "sg13g2.lyp")
    return None


gds_path = globals().get("gds")
cell_name = globals().get("cell")
out_path = globals().get("out")
if not gds_path or not cell_name or not out_path:
    fail("usage: klayout -zz -rd gds=FILE -rd cell=NAME -rd out=PNG [-rd width=PIXELS] -r layout/view.py")

try:
    width = int(globals().get("width") or 1600)
except ValueError:
    fail("width must be a whole number of pixels, not " + globals().get("width"))
if width < 16:
    fail("width must be at least 16 pixels")

if not os.path.isfile(gds_path) or not os.access(gds_path, os.R_OK):
    fail("cannot read " + gds_path)
lyp = properties_file()
if lyp is None:
    fail("no sg13g2.lyp under KLAYOUT_PATH")

view = lay.LayoutView()
try:
    index = view.load_layout(gds_path, True)
except Exception as error:
    fail("cannot read " + gds_path + " (" + str(error).splitlines()[0] + ")")
layout = view.cellview(index).layout()
if not layout.has_cell(cell_name):
    fail("no cell " + cell_name + " in " + gds_path)

# view setup
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layer_props(lyp, True)
view.cellview(index).cell_name = cell_name
view.max_hier_levels = 1000
view.min_hier_levels = 0

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    source = (properties.source_layer, properties.source_datatype)
    if source in hidden_layers or properties.source_datatype in hidden_purposes:
        properties.visible = False
    layers.next()

# image size
box = layout.cell(cell_name).dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail("cell " + cell_name + " in " + gds_path + " is empty")
box = box.enlarged(0.02 * max(box.width(), box.height()))
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)

try:
    view.save_image_with_options(out_path, width, height, 0, 2, 0, box, False)
except Exception as error:
    fail("cannot write " + out_path + " (" + str(error).splitlines()[0] + ")")
if not os.path.isfile(out_path):
    fail("cannot write " + out_path)
