"""Writes a GDS test case from a text description, one shape a line (um):

    BOX layer datatype x0 y0 x1 y1
    RING layer datatype x0 y0 x1 y1 width      four boxes, outer edge given
    CUTS layer datatype x0 y0 x1 y1 size pitch  a row or column of squares
    TEXT layer datatype x y string

    $PYTHON_EXE make_case.py CASE.txt OUT.gds CELL
"""

import sys

import klayout.db as db

source, output, name = sys.argv[1:4]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)


def box(layer, datatype, x0, y0, x1, y1):
    index = layout.layer(int(layer), int(datatype))
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


with open(source) as text:
    for number, line in enumerate(text, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind, values = words[0], words[1:]
        if kind == "BOX":
            box(values[0], values[1], *map(float, values[2:6]))
        elif kind == "RING":
            x0, y0, x1, y1, width = map(float, values[2:7])
            box(values[0], values[1], x0, y0, x1, y0 + width)
            box(values[0], values[1], x0, y1 - width, x1, y1)
            box(values[0], values[1], x0, y0, x0 + width, y1)
            box(values[0], values[1], x1 - width, y0, x1, y1)
        elif kind == "CUTS":
            x0, y0, x1, y1, size, pitch = map(float, values[2:8])
            x, y = x0, y0
            while x + size <= x1 + 1e-9 and y + size <= y1 + 1e-9:
                box(values[0], values[1], x, y, x + size, y + size)
                if x1 - x0 >= y1 - y0:
                    x += pitch
                else:
                    y += pitch
        elif kind == "TEXT":
            index = layout.layer(int(values[0]), int(values[1]))
            cell.shapes(index).insert(db.DText(values[4], db.DTrans(float(values[2]), float(values[3]))))
        else:
            sys.exit("%s:%d: unknown shape %s" % (source, number, kind))

layout.write(output)
