# EXTBlock (111/0) over every rppd of a GDS that Magic wrote, as the kit's
# rppd PCell draws it: over the SalBlock of the body and the pSD of each head.
#
#   klayout -zz -rd gds=build/gds/NAME.gds -rd cell=NAME -r layout/devices/extblock.py

import sys

import pya

path = globals().get("gds", "")
name = globals().get("cell", "")


def fail(message):
    sys.stderr.write("extblock.py: %s\n" % message)
    sys.exit(1)


if not path:
    fail("no GDS given (-rd gds=PATH)")

layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))

top = layout.cell(name) if name else None
if top is None:
    fail("no cell '%s' in %s" % (name, path))


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


# PolyRes marks the resistor bodies
body = region(128, 0)
if body.is_empty():
    fail("no rppd body (128/0) in %s" % name)

psd = region(14, 0).merged()
salblock = region(28, 0).merged()
extblock = (psd.interacting(body) + salblock.interacting(body)).merged()

bare = body - extblock
if not bare.is_empty():
    box = next(bare.each()).bbox().to_dtype(layout.dbu)
    fail("the resistor body at %s has no pSD or SalBlock to cover" % box)

top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(path)
