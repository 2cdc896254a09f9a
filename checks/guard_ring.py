# Substrate guard ring check

import sys
import time
import traceback

import klayout.db as db

from gds import CheckFailed, find_cell, flat, read_layout

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# closing radii tried when looking for a gap, in database units
# The radius must stay under half the ring's hole, or the closing fills the hole as well.
GAP_RADII = (5, 10, 20, 50, 100, 200, 500, 1000)


def say(message):
    print(message, flush=True)


def microns(box, dbu):
    return "(%.3f, %.3f)-(%.3f, %.3f) um" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# fill the holes of a polygon
def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


# locate a gap
# Active of the ring that lost its implant or sits in a well marks the gap, and otherwise
# the gap is the part that a closing of the shapes adds.
def locate_gap(shapes, outline):
    unimplanted = outline - shapes
    if not unimplanted.is_empty():
        return unimplanted.bbox()
    for radius in GAP_RADII:
        closed = shapes.sized(radius).sized(-radius)
        if any(polygon.holes() > 0 for polygon in closed.each()):
            return (closed - shapes).bbox()
    return None


def check_cell(layout, path, name):
    cell = find_cell(layout, path, name, "guard ring")
    dbu = layout.dbu

    # gather the layers from the cell down
    active = flat(layout, cell, ACTIV)
    contacts = flat(layout, cell, CONT)
    ptap = ((active & flat(layout, cell, PSD)) - flat(layout, cell, NWELL)).merged()
    say("guard ring: %s: %d active polygons, %d ptap polygons, %d contacts"
        % (name, active.count(), ptap.count(), contacts.count()))

    # keep contacted closed rings
    closed = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    tied = [polygon for polygon in closed if not contacts.interacting(db.Region(polygon)).is_empty()]
    if closed and not tied:
        largest = max(closed, key=lambda polygon: hull(polygon).area())
        raise CheckFailed("guard ring: %s: the closed ptap ring at %s carries no contacts"
                          % (name, microns(largest.bbox(), dbu)))

    # tell a gap from none
    # Ring shapes are the ptap polygons on the edge of the cell's active area, and they count
    # as an open ring when their active reaches around everything else.
    if not tied:
        if active.is_empty():
            raise CheckFailed("guard ring: %s: no closed ptap ring, the cell has no active area" % name)
        edge = active.bbox()
        frame = db.Region(edge) - db.Region(edge.enlarged(-1, -1))
        ring = ptap.interacting(frame)
        outline = active.interacting(ring)
        others = active - outline
        if ring.is_empty() or (not others.is_empty() and not others.bbox().inside(outline.bbox())):
            raise CheckFailed("guard ring: %s: no closed ptap ring in its own hierarchy" % name)
        gap = locate_gap(ring, outline)
        where = " at %s" % microns(gap, dbu) if gap is not None else ""
        raise CheckFailed("guard ring: %s: the ptap ring has a gap%s, its shapes span %s"
                          % (name, where, microns(outline.bbox(), dbu)))
    ring = max(tied, key=lambda polygon: hull(polygon).area())
    say("guard ring: %s: closed ptap ring at %s" % (name, microns(ring.bbox(), dbu)))

    # check the enclosed areas
    others = active - db.Region(ring)
    outside = sorted((polygon.bbox() for polygon in (others - hull(ring)).each()),
                     key=lambda box: (box.left, box.bottom))
    count = others.count()
    if outside:
        raise CheckFailed("guard ring: %s: %d of %d active areas lie outside the ring, the first at %s"
                          % (name, len(outside), count, microns(outside[0], dbu)))
    say("guard ring: %s: closed ptap ring encloses all %d active areas" % (name, count))


def main(arguments):
    if len(arguments) not in (1, 2):
        say("usage: guard_ring.py GDS [CELL]")
        return 2
    path = arguments[0]
    name = arguments[1] if len(arguments) > 1 else "bocamp_opamp"
    started = time.time()
    try:
        layout = read_layout(path, "guard ring")
        say("guard ring: read %s in %.2f s" % (path, time.time() - started))
        check_cell(layout, path, name)
    except CheckFailed as failure:
        say(str(failure))
        return 1
    except Exception:
        traceback.print_exc()
        say("guard ring: %s: the check stopped on an internal error" % name)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
