# Cascode core: M1 under M2

import math

import klayout.db as db

from common import (METAL1_DENSITY, VIA1_CUT, Box, Canvas, LayoutError, check_drawn, fail, finger_count, guard_ring,
                    nm, param_names, say, snap, span)
from devices import MosRow, Resistor, finger_width, row_length, split

CELL = "bocamp_cascode"

# drawn kind, model and nets
DRAWN = {
    "XM1": ("mos", "sg13_lv_nmos", ["X", "RFIN", "VSS", "VSS"]),
    "XRG": ("rppd", "rppd", ["VCG", "G2", "VSS"]),
    "XM2": ("fingers", "sg13_hv_nmos", ["RFOUT", "G2", "X", "VSS"]),
}
PINS = ["RFIN", "RFOUT", "VCG", "VSS"]

ROW_GAP = 1.2
STACK_GAP = 2.0
TRUNK = 1.5
TRUNK_SPACE = 0.4
SIDE = 2.0
BUS = 3.0
MARGIN = 1.0
SPINE = 1.0
X_BUS = 3.0
OUT_BUS = 4.0
BUS_SPACE = 1.0
BAND = 4.0

# most XM1 strap bands
MOST_BANDS = 8

# M2 strap gap over the channel
M2_STRAP_GAP = 1.0

# reach of a substrate tie, 1 um inside the 20 um of LU.b
TIE_REACH = 19.0

# tie strip pSD margin
TIE_IMPLANT = 0.08


# check the topology
def devices(table):
    listed = check_drawn(table, CELL, DRAWN, PINS)
    return listed


# list the params
def names(table):
    listed = devices(table)
    return param_names(listed.values()) + [listed["XM1"].prefix + "_id"]


# find the worst column load
# The contacts feed a column evenly along the active, and the current leaves the column only
# through the Via1 cuts onto the straps of its net. Between two cut groups it drains half each way.
def column_load(rows, finger_current):
    column, rating, cut = 0.0, 1.0, 0.0
    for row in rows:
        fingers = len(row.polys)
        low, high = row.active.y1, row.active.y2
        for index, groups in enumerate(row.cuts):
            if not groups:
                fail("%s: XM1 column %d has no Via1 cut to carry its current" % (CELL, index))
            per_um = finger_current * ((index > 0) + (index < fingers)) / (high - low)
            groups = sorted(groups)

            # share out the column
            loads = [max(0.0, min(y2, high) - max(y1, low)) for y1, y2, count in groups]
            runs = [max(0.0, groups[0][0] - low), max(0.0, high - groups[-1][1])]
            loads[0] += runs[0]
            loads[-1] += runs[1]
            for number in range(len(groups) - 1):
                half = max(0.0, min(groups[number + 1][0], high) - max(groups[number][1], low)) / 2
                runs.append(half)
                loads[number] += half
                loads[number + 1] += half

            # keep the worst column
            width = row.stripes[index].width
            if max(runs) * per_um / (width * METAL1_DENSITY) >= column / rating:
                column, rating = max(runs) * per_um, width * METAL1_DENSITY
            cut = max([cut] + [load * per_um / group[2] for load, group in zip(loads, groups)])
    return column, rating, cut


# name an exceeded rating
def overload(load):
    column, rating, cut = load
    if column > rating:
        return "an XM1 Metal1 column carries %.4f mA, over its %.4f mA rating" % (column * 1e3, rating * 1e3)
    if cut > VIA1_CUT:
        return "an XM1 Via1 cut carries %.4f mA, over its %.4f mA rating" % (cut * 1e3, VIA1_CUT * 1e3)
    return None


# find the N+Activ beyond reach
def beyond_reach(actives, ties):
    radius = nm(TIE_REACH)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    covered = db.Region()
    for tie in ties:
        covered.insert(db.Polygon(db.Box(nm(tie.x1), nm(tie.y1), nm(tie.x2), nm(tie.y2))).minkowski_sum(circle, False))
    return db.Region([db.Box(nm(box.x1), nm(box.y1), nm(box.x2), nm(box.y2)) for box in actives]) - covered.merged()


# place a tie strip
# Its pSD keeps 0.45 um from the lower row's gates (pSD.j1, 0.40 um in thick oxide) and 0.1 um from
# their poly ends, and its active keeps 0.2 um from the upper row's gate strap.
def strip_box(below, above):
    base = max(below.active.y2 + 0.45, max(poly.y2 for poly in below.polys) + 0.1) + TIE_IMPLANT
    active = Box(max(below.active.x1, above.active.x1), snap(base), min(below.active.x2, above.active.x2),
                 snap(base) + 0.30)
    if active.y2 + 0.2 > above.active.y1 - 0.53 or active.y2 + TIE_IMPLANT + 0.45 > above.active.y1:
        fail("bocamp_cascode: no room for a substrate tie between XM2 rows at y = %.2f um" % below.active.y2)
    return active


# draw a tie strip
def tie_strip(canvas, active, ring_x):
    canvas.rect("Activ", active)
    canvas.rect("pSD", active.grown(TIE_IMPLANT))
    canvas.cuts("Cont", Box(active.x1 + 0.1, active.y1 + 0.07, active.x2 - 0.1, active.y2 - 0.07), 0.16, 0.2)
    canvas.rect("Metal1", Box(active.x1, active.y1, ring_x, active.y2))


# draw a side bus
def side_bus(canvas, bus, reaches):
    for reach in reaches:
        canvas.rect("Metal2", reach)
        canvas.rect("Metal3", reach)
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.rect(metal, bus)
    canvas.via("Metal2", bus)
    canvas.via("Metal3", bus)


def build(layout, values, table):
    listed = devices(table)
    m1, m2 = listed["XM1"], listed["XM2"]
    fingers1 = finger_count(values, m1.prefix + "_ng")
    fingers2 = finger_count(values, m2.prefix + "_ng")
    finger1 = finger_width("XM1", values[m1.prefix + "_w"], fingers1)
    finger2 = finger_width("XM2", values[m2.prefix + "_w"], fingers2)
    length1, length2 = values[m1.prefix + "_l"], values[m2.prefix + "_l"]
    canvas = Canvas(layout, CELL)
    canvas.current = values[m1.prefix + "_id"]

    # fold both devices into rows
    zone2 = max(finger2, 1.2)
    rows2 = max(1, round(math.sqrt(row_length(fingers2, length2) / (zone2 + ROW_GAP))))
    rows2 = min(rows2, fingers2)
    width2 = row_length(-(-fingers2 // rows2), length2)
    rows1 = max(1, math.ceil(row_length(fingers1, length1) / max(width2, 1.0)))
    rows1 = min(rows1, fingers1)
    width1 = row_length(-(-fingers1 // rows1), length1)
    zone1 = max(finger1, 1.2)

    # measure XRG
    xrg = Resistor(canvas, "XRG", values, listed["XRG"].prefix, True)
    spine_x = snap(xrg.size[0] + 0.6)

    # band the XM1 straps
    # Trial rows pick the fewest bands within every rating, else the least overloaded for the check.
    finger_current = canvas.current / fingers1
    bands1, least = 2, None
    for bands in range(2, MOST_BANDS + 1):
        trial = Canvas(layout, CELL + "_trial")
        try:
            row = MosRow(trial, "XM1", m1.model, split(fingers1, rows1)[0], finger1, length1, 0.0, 0.0, bands)
        except LayoutError:
            row = None
        layout.delete_cell(trial.cell.cell_index())
        if row is None:
            continue
        column, rating, cut = column_load([row], finger_current)
        ratio = max(column / rating, cut / VIA1_CUT)
        if least is None or ratio < least:
            bands1, least = bands, ratio
        if ratio <= 1.0:
            break

    # place M1 under M2
    left = spine_x + SPINE + BUS_SPACE + X_BUS + BUS_SPACE + 0.5
    width = max(width1, width2)
    x1 = snap(left + (width - width1) / 2)
    x2 = snap(left + (width - width2) / 2)
    y = 0.0
    lower = []
    for fingers in split(fingers1, rows1):
        lower.append(MosRow(canvas, "XM1", m1.model, fingers, finger1, length1, x1, y, bands1))
        y = snap(y + zone1 + ROW_GAP)
    y = snap(lower[-1].top + STACK_GAP + 0.6)
    upper = []
    for fingers in split(fingers2, rows2):
        upper.append(MosRow(canvas, "XM2", m2.model, fingers, finger2, length2, x2, y, 2, M2_STRAP_GAP))
        y = snap(y + zone2 + ROW_GAP + 0.6)
    oxide = span([row.oxide for row in upper])
    canvas.rect("ThickGateOx", oxide)
    say("  bocamp_cascode: XM1 in %d row(s), XM2 in %d row(s)" % (rows1, rows2))

    # check XM1's columns
    column, rating, cut = load = column_load(lower, finger_current)
    if overload(load):
        fail("%s: %s" % (CELL, overload(load)))
    say("  bocamp_cascode: XM1 straps in %d bands, Metal1 column %.4f mA of %.4f mA, Via1 cut %.4f mA of %.4f mA"
        % (bands1, column * 1e3, rating * 1e3, cut * 1e3, VIA1_CUT * 1e3))

    # double the XM2 straps
    for row in upper:
        for strap in row.sources + row.drains:
            canvas.rect("Metal3", strap)
            canvas.via("Metal2", strap)

    # lay trunks over XM1
    area1 = span([row.source for row in lower] + [row.drain for row in lower])
    pitch = TRUNK + TRUNK_SPACE
    count = int((area1.width + TRUNK_SPACE) / pitch)
    if count < 2:
        fail("bocamp_cascode: XM1 is too short for an X and a VSS trunk")
    offset = snap(area1.x1 + (area1.width - (count * pitch - TRUNK_SPACE)) / 2)
    gate1 = span([row.gate for row in lower])
    bus = Box(0, gate1.y1 - 0.5 - BUS, 0, gate1.y1 - 0.5)
    trunks = {"X": [], "VSS": []}
    for index in range(count):
        tx1 = snap(offset + index * pitch)
        tx2 = tx1 + TRUNK
        if index % 2 == 0:
            trunks["X"].append(canvas.rect("Metal3", Box(tx1, lower[0].drain.y1, tx2, upper[0].source.y2)))
        else:
            trunks["VSS"].append(canvas.rect("Metal3", Box(tx1, bus.y1, tx2, lower[-1].source.y2)))

    # double the trunks on Metal4
    for net in ("X", "VSS"):
        for trunk in trunks[net]:
            canvas.rect("Metal4", trunk)
            canvas.via("Metal3", trunk)

    # cut trunks to their straps
    straps = {"X": [box for row in lower for box in row.drains],
              "VSS": [box for row in lower for box in row.sources]}
    for net, boxes in trunks.items():
        for trunk in boxes:
            for strap in straps[net]:
                overlap = trunk.overlap(strap)
                if overlap:
                    canvas.via("Metal2", overlap.grown(-0.01), optional=True)

    # join XM2 sources on X
    # X leaves every row to the left and RFOUT to the right, and no X wire runs beside or under
    # RFOUT, because that coupling drives the non-inverting M2 unstable at high frequency.
    area2 = span([row.source for row in upper] + [row.drain for row in upper])
    x_bus = Box(spine_x + SPINE + BUS_SPACE, upper[0].source.y1, spine_x + SPINE + BUS_SPACE + X_BUS, upper[-1].source.y2)
    side_bus(canvas, x_bus, [Box(x_bus.x1, strap.y1, strap.x1 + 0.5, strap.y2)
                             for row in upper for strap in row.sources])

    # join XM2 drains on RFOUT
    out_x = snap(area2.x2 + BUS_SPACE)
    band_y = snap(max(row.bbox.y2 for row in upper) + BUS_SPACE)
    out_bus = Box(out_x, upper[0].drain.y1, out_x + OUT_BUS, band_y + BAND)
    side_bus(canvas, out_bus, [Box(strap.x2 - 0.5, strap.y1, out_bus.x2, strap.y2)
                               for row in upper for strap in row.drains])

    # lay the RFOUT band
    band = Box(0.0, band_y, out_bus.x2, band_y + BAND)
    canvas.stack("Metal4", "TopMetal2", Box(out_bus.x1, band.y1, out_bus.x2, band.y2))
    canvas.rect("TopMetal2", band)
    canvas.band = band

    # run the VSS bus
    frame = span([row.bbox for row in lower + upper] + [area1, area2, out_bus, band]).grown(MARGIN)
    frame = Box(0, frame.y1, frame.x2, frame.y2)
    bus = Box(frame.x1, bus.y1, frame.x2, bus.y2)
    for metal in ("Metal1", "Metal2", "Metal3"):
        canvas.rect(metal, bus)
    canvas.via("Metal1", bus)
    canvas.via("Metal2", bus)

    # gather the M2 gates
    spine = Box(spine_x, upper[0].gate.y1, spine_x + SPINE, upper[-1].gate.y2)
    canvas.rect("Metal1", spine)
    canvas.rect("Metal2", spine)
    canvas.via("Metal1", spine)
    for row in upper:
        row.gate_out(spine.x1)

    # feed the spine through XRG
    if xrg.size[1] > spine.height:
        fail("bocamp_cascode: XRG is %.1f um wide, taller than the %.1f um gate spine" % (xrg.size[1], spine.height))
    xrg.place(0.0, snap(spine.cy - xrg.size[1] / 2), "Metal2")
    near = xrg.pads[1][0]
    canvas.rect("Metal1", Box(near.x1, near.y1, spine.x1 + 0.5, near.y2))
    far = xrg.pads[0][-1]

    # stack the RFIN pad
    stack_right = min([area1.x1] + [trunk.x1 for trunk in trunks["X"] + trunks["VSS"]]) - 0.6
    stack = Box(stack_right - SIDE, gate1.y1, stack_right, gate1.y1 + SIDE)
    if stack.x1 < 0:
        fail("bocamp_cascode: no room left of XM1 for the RFIN stack")
    for row in lower:
        row.gate_out(stack.x1)
    if rows1 > 1:
        canvas.rect("Metal1", Box(stack.x1, gate1.y1, stack.x1 + 0.5, gate1.y2))
    pads = canvas.stack("Metal1", "TopMetal2", stack)

    # ring the cell
    inner = Box(frame.x1 - MARGIN, bus.y1 + 0.5, frame.x2 + MARGIN, frame.y2 + MARGIN)
    outer = guard_ring(canvas, inner)
    canvas.rect("Metal1", Box(inner.x1, bus.y1, inner.x2, inner.y1))

    # tie the substrate between XM2 rows
    # Each strip goes in the row gap that leaves the least N+Activ beyond reach, until none is left.
    actives = [row.active for row in lower + upper]
    ties = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
            Box(outer.x1, outer.y1, inner.x1, outer.y2), Box(inner.x2, outer.y1, outer.x2, outer.y2)]
    gaps = [strip_box(below, above) for below, above in zip(upper, upper[1:])]
    strips = []
    uncovered = beyond_reach(actives, ties)
    while not uncovered.is_empty():
        trials = [(beyond_reach(actives, ties + strips + [gap]).area(), index) for index, gap in enumerate(gaps)
                  if gap not in strips]
        if not trials or min(trials)[0] >= uncovered.area():
            rest = uncovered.bbox()
            fail("bocamp_cascode: N+Activ at (%.2f, %.2f)-(%.2f, %.2f) um lies beyond the %.1f um reach of every substrate tie"
                 % (rest.left * 1e-3, rest.bottom * 1e-3, rest.right * 1e-3, rest.top * 1e-3, TIE_REACH))
        strips.append(gaps[min(trials)[1]])
        uncovered = beyond_reach(actives, ties + strips)
    for strip in sorted(strips, key=lambda box: box.y1):
        tie_strip(canvas, strip, inner.x2)
    say("  bocamp_cascode: %d substrate tie strip(s) between XM2 rows" % len(strips))

    # bring VCG out on top
    riser = canvas.rect("Metal2", Box(far.x1, far.y1, far.x2, outer.y2))

    # label the ports
    canvas.ports = {
        "RFIN": Box(outer.x1, pads[-1].y1, pads[-1].x2, pads[-1].y2),
        "RFOUT": Box(band.x1, band.y2 - 2.0, band.x2, band.y2),
        "VCG": Box(riser.x1, outer.y2 - 1.0, riser.x2, outer.y2),
        "VSS": Box(bus.x1, bus.y1, bus.x2, bus.y2),
    }
    canvas.pin("TopMetal2", "RFIN", canvas.ports["RFIN"])
    canvas.pin("TopMetal2", "RFOUT", canvas.ports["RFOUT"])
    canvas.pin("Metal2", "VCG", canvas.ports["VCG"])
    canvas.pin("Metal2", "VSS", canvas.ports["VSS"])
    canvas.outline = outer

    say("  bocamp_cascode: %d devices placed, %.1f x %.1f um" % (canvas.devices, outer.width, outer.height))
    return canvas
