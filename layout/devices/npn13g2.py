# npn13G2 units drawn by the kit's PCell, one plain-named static cell per
# emitter count, for Magic to read read-only.
#
#   klayout -zz -rd output=build/devices/npn13g2.gds -rd nx="1 2" -rd kit=ihp-sg13g2 \
#           -r layout/devices/npn13g2.py

import os
import sys

import pya

kit = globals().get("kit", "ihp-sg13g2")
output = globals().get("output", "build/devices/npn13g2.gds")
counts = globals().get("nx", "1 2")

if kit != "ihp-sg13g2":
    sys.stderr.write("npn13g2.py: kit %s has no npn13G2 PCell here\n" % kit)
    sys.exit(1)

try:
    counts = [int(value) for value in counts.split()]
except ValueError:
    sys.stderr.write("npn13g2.py: bad emitter counts '%s'\n" % counts)
    sys.exit(1)
if not counts or any(count < 1 or count > 10 for count in counts):
    sys.stderr.write("npn13g2.py: emitter counts must lie in 1..10, got %s\n" % counts)
    sys.exit(1)

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.stderr.write("npn13g2.py: no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder\n")
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
for count in sorted(set(counts)):
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if variant is None:
        sys.stderr.write("npn13g2.py: the PCell refused Nx=%d\n" % count)
        sys.exit(1)

    # KLayout calls the second variant npn13G2$1, so each gets its own name
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = "npn13g2_nx%d" % count

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
