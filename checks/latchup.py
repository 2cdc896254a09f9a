# Latch-up reach check

import sys
import time
import traceback

import klayout.db as db

from gds import CheckFailed, find_cell, flat, read_layout

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b of the kit's layout rules, section 7.2, in um
LIMIT = 20.0

# A reach is the Minkowski sum with a 128-gon inside the circle, so it falls short by at most
# r (1 - cos(pi / 128)), 6 nm at 20 um. Distances are found to 2 nm by halving.
CIRCLE_POINTS = 128
RESOLUTION = 2


def say(message):
    print(message, flush=True)


def point(box, dbu):
    return "(%.2f, %.2f) um" % (box.center().x * dbu, box.center().y * dbu)


# grow the ties by a radius
def reach(ties, radius):
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    grown = db.Region()
    for tie in ties.each():
        grown.insert(tie.minkowski_sum(circle, False))
    return grown.merged()


# find the furthest N+Activ
def furthest(nactive, ties, limit):
    low, high, where = 0, max(limit, 1), nactive.bbox()
    beyond = nactive - reach(ties, high)
    while not beyond.is_empty():
        low, high, where = high, high * 2, beyond.bbox()
        beyond = nactive - reach(ties, high)
    while high - low > RESOLUTION:
        middle = (low + high) // 2
        beyond = nactive - reach(ties, middle)
        if beyond.is_empty():
            high = middle
        else:
            low, where = middle, beyond.bbox()
    return high, where


def check_cell(layout, path, name):
    cell = find_cell(layout, path, name, "latch-up")
    dbu = layout.dbu

    # gather the layers from the cell down
    active = flat(layout, cell, ACTIV)
    outside = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    implant = flat(layout, cell, PSD)
    nactive = ((active - implant - flat(layout, cell, NSD_BLOCK)) - outside).merged()
    ptap = ((active & implant) - outside).merged()
    ties = ptap.interacting(flat(layout, cell, CONT))
    say("latch-up: %s: %d N+Activ areas outside NWell, %d contacted substrate ties, %d ptap areas without contacts"
        % (name, nactive.count(), ties.count(), ptap.count() - ties.count()))
    if nactive.is_empty():
        raise CheckFailed("latch-up: %s: no N+Activ outside NWell, so there is nothing to check" % name)
    if ties.is_empty():
        raise CheckFailed("latch-up: %s: no contacted substrate tie for its %d N+Activ areas" % (name, nactive.count()))

    # measure and judge
    limit = int(round(LIMIT / dbu))
    distance, where = furthest(nactive, ties, limit)
    beyond = sorted((polygon.bbox() for polygon in (nactive - reach(ties, limit)).each()),
                    key=lambda box: (box.left, box.bottom))
    if beyond:
        raise CheckFailed("latch-up: %s: the furthest N+Activ lies %.2f um from a contacted substrate tie, past the "
                          "%.1f um of LU.b, at %s, and %s beyond the limit, the first from (%.2f, %.2f) to (%.2f, %.2f) um"
                          % (name, distance * dbu, LIMIT, point(where, dbu),
                             "1 part lies" if len(beyond) == 1 else "%d parts lie" % len(beyond), beyond[0].left * dbu,
                             beyond[0].bottom * dbu, beyond[0].right * dbu, beyond[0].top * dbu))
    say("latch-up: %s: the furthest N+Activ lies %.2f um from a contacted substrate tie, within the %.1f um of LU.b, at %s"
        % (name, distance * dbu, LIMIT, point(where, dbu)))


def main(arguments):
    if len(arguments) < 2:
        say("usage: latchup.py GDS CELL [CELL ...]")
        return 2
    path, names = arguments[0], arguments[1:]
    started = time.time()
    failed = 0
    try:
        layout = read_layout(path, "latch-up")
        say("latch-up: read %s in %.2f s" % (path, time.time() - started))
        for name in names:
            try:
                check_cell(layout, path, name)
            except CheckFailed as failure:
                say(str(failure))
                failed += 1
    except CheckFailed as failure:
        say(str(failure))
        return 1
    except Exception:
        traceback.print_exc()
        say("latch-up: the check stopped on an internal error")
        return 2
    say("latch-up: %d of %d cells within reach in %.1f s" % (len(names) - failed, len(names), time.time() - started))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
