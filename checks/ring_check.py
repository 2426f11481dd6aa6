"""Checks that a cell holds one closed p+ substrate ring tied to a net.

    $PYTHON_EXE checks/ring_check.py LAYOUT.gds CELL [NET] [--within UM]

The ring is where Activ and pSD overlap. It must be one piece with a hole,
carry contacts and Metal1 all the way round, and the net's label (Metal1
label or pin layer) must sit on that Metal1. Bars of p+ across the ring
that join it make one piece with several holes; the sides are those of the
box round all the holes. With --within, every npn13G2 emitter window
(EmWind) of the cell must lie inside one of the holes and no further than
UM from the ring or a bar joined to it; the farthest figure is the
emitter's distance to the nearest edge of its own hole's box. Prints one
line and exits 0 only when every condition holds.
"""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
LABELS = ((8, 25), (8, 2), (8, 0))
EMITTER = (33, 0)


def fail(cell, reason):
    print("ring %s: FAIL (%s)" % (cell, reason))
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def main(arguments):
    parser = argparse.ArgumentParser(prog="ring_check.py")
    parser.add_argument("layout")
    parser.add_argument("cell")
    parser.add_argument("net", nargs="?", default="VSS")
    parser.add_argument("--within", type=float, metavar="UM")
    options = parser.parse_args(arguments)
    path, name, net = options.layout, options.cell, options.net
    if options.within is not None and not options.within > 0:
        parser.error("--within must be a positive distance in um")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(name, "cannot read %s: %s" % (path, str(error).splitlines()[0]))
    cell = layout.cell(name)
    if cell is None:
        fail(name, "no cell %s in %s" % (name, path))

    # one closed ring
    ring = region(layout, cell, ACTIV) & region(layout, cell, PSD)
    # loops without contacts belong to devices (an npn13G2 has its own)
    cuts = region(layout, cell, CONT)
    loops = [polygon for polygon in ring.each() if polygon.holes() > 0]
    rings = [polygon for polygon in loops if not (cuts & db.Region(polygon)).is_empty()]
    if not loops:
        fail(name, "no closed p+ ring (Activ and pSD form no loop)")
    if not rings:
        fail(name, "the ring has no contacts")
    if len(rings) > 1:
        fail(name, "%d closed p+ rings with contacts" % len(rings))
    loop = db.Region(rings[0])

    # contacts and Metal1 all the way round: every side of the hole sees them
    contacts = cuts & loop
    metal = region(layout, cell, METAL1)
    tied = metal.interacting(contacts)
    holes = [db.Polygon(list(rings[0].each_point_hole(k))) for k in range(rings[0].holes())]
    box = db.Box()
    for hole in holes:
        box += hole.bbox()
    outer = loop.bbox()
    sides = {
        "left": db.Box(outer.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, outer.right, box.top),
        "bottom": db.Box(box.left, outer.bottom, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, outer.top),
    }
    for side, area in sides.items():
        window = db.Region(area)
        if (contacts & window).is_empty():
            fail(name, "no contacts on the %s side" % side)
        if (tied & window).is_empty():
            fail(name, "no Metal1 on the %s side" % side)

    # the net's label on that Metal1
    found = False
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                if not (tied & probe).is_empty():
                    found = True
    if not found:
        fail(name, "no %s label on the ring's Metal1" % net)

    width = min(box.left - outer.left, outer.right - box.right,
                box.bottom - outer.bottom, outer.top - box.top) * layout.dbu
    line = "ring %s: closed, %d contacts, tied to %s, inner %.3f x %.3f um, narrowest side %.3f um" % (
        name, contacts.count(), net, box.width() * layout.dbu, box.height() * layout.dbu, width)
    if len(holes) > 1:
        line += ", %d holes" % len(holes)

    # every emitter inside the hole and near the ring
    if options.within is not None:
        emitters = region(layout, cell, EMITTER)
        if emitters.is_empty():
            fail(name, "no npn13G2 emitter (EmWind) to enclose")
        reach = int(round(options.within / layout.dbu))
        farthest = 0.0
        for emitter in emitters.each():
            piece = db.Region(emitter)
            centre = emitter.bbox().center()
            where = "(%.3f, %.3f)" % (centre.x * layout.dbu, centre.y * layout.dbu)
            inside = [hole.bbox() for hole in holes if (piece - db.Region(hole)).is_empty()]
            if not inside:
                fail(name, "the emitter at %s is not inside the ring" % where)
            own = inside[0]
            if piece.sized(reach).interacting(loop).is_empty():
                fail(name, "the emitter at %s is more than %g um from the ring" % (where, options.within))
            box = emitter.bbox()
            gap = min(box.left - own.left, own.right - box.right,
                      box.bottom - own.bottom, own.top - box.top) * layout.dbu
            farthest = max(farthest, gap)
        line += ", %d emitters within %g um (farthest %.3f um)" % (emitters.count(), options.within, farthest)
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
