# Cascode core: M1 under M2

import math

from common import Box, Canvas, fail, finger_count, guard_ring, pad_size, say, slit_bands, snap, span
from devices import MosRow, finger_width, row_length, split

NAMES = ["m1_w", "m1_l", "m1_ng", "m2_w", "m2_l", "m2_ng"]

ROW_GAP = 1.2
STACK_GAP = 2.0
TRUNK = 1.5
TRUNK_SPACE = 0.4
SIDE = 2.0
BUS = 3.0
MARGIN = 1.0


def build(layout, values):
    fingers1 = finger_count(values, "m1_ng")
    fingers2 = finger_count(values, "m2_ng")
    finger1 = finger_width("XM1", values["m1_w"], fingers1)
    finger2 = finger_width("XM2", values["m2_w"], fingers2)
    length1, length2 = values["m1_l"], values["m2_l"]
    canvas = Canvas(layout, "bocamp_cascode")

    # fold M2 into rows that make a roughly square block, M1 into rows no longer
    zone2 = max(finger2, 1.2)
    rows2 = max(1, round(math.sqrt(row_length(fingers2, length2) / (zone2 + ROW_GAP))))
    rows2 = min(rows2, fingers2)
    width2 = row_length(-(-fingers2 // rows2), length2)
    rows1 = max(1, math.ceil(row_length(fingers1, length1) / max(width2, 1.0)))
    rows1 = min(rows1, fingers1)
    width1 = row_length(-(-fingers1 // rows1), length1)
    zone1 = max(finger1, 1.2)

    # band the XM1 straps in two pairs where the fingers are tall enough
    # With 40 fingers each XM1 finger carries 0.45 mA of the 18 mA, and a 0.26 um Metal1 column is good for 0.36 mA.
    pairs1 = 2 if zone1 >= 3.0 else 1

    # place the rows: M1 at the bottom, M2 above
    left = SIDE + 1.5
    width = max(width1, width2)
    x1 = snap(left + (width - width1) / 2)
    x2 = snap(left + (width - width2) / 2)
    y = 0.0
    lower = []
    for fingers in split(fingers1, rows1):
        lower.append(MosRow(canvas, "XM1", "sg13_lv_nmos", fingers, finger1, length1, x1, y, pairs1))
        y = snap(y + zone1 + ROW_GAP)
    y = snap(lower[-1].top + STACK_GAP + 0.6)
    upper = []
    for fingers in split(fingers2, rows2):
        upper.append(MosRow(canvas, "XM2", "sg13_hv_nmos", fingers, finger2, length2, x2, y))
        y = snap(y + zone2 + ROW_GAP)
    oxide = span([row.oxide for row in upper])
    canvas.rect("ThickGateOx", oxide)
    say("  bocamp_cascode: XM1 in %d row(s), XM2 in %d row(s)" % (rows1, rows2))

    # lay Metal3 trunks across the rows: even ones carry X, odd ones VSS below and RFOUT above
    area1 = span([row.source for row in lower] + [row.drain for row in lower])
    area2 = span([row.source for row in upper] + [row.drain for row in upper])
    start = min(area1.x1, area2.x1)
    stop = max(area1.x2, area2.x2)
    pitch = TRUNK + TRUNK_SPACE
    count = int((stop - start + TRUNK_SPACE) / pitch)
    offset = snap(start + (stop - start - (count * pitch - TRUNK_SPACE)) / 2)
    gate1 = span([row.gate for row in lower])
    bus = Box(0, gate1.y1 - 0.5 - BUS, 0, gate1.y1 - 0.5)
    trunks = {"X": [], "VSS": [], "RFOUT": []}
    for index in range(count):
        tx1 = snap(offset + index * pitch)
        tx2 = tx1 + TRUNK
        reaches = tx2 > area1.x1 and tx1 < area1.x2
        if index % 2 == 0:
            bottom = lower[0].drain.y1 if reaches else upper[0].source.y1
            trunks["X"].append(canvas.rect("Metal3", Box(tx1, bottom, tx2, upper[-1].source.y2)))
        else:
            if reaches:
                trunks["VSS"].append(canvas.rect("Metal3", Box(tx1, bus.y1, tx2, lower[-1].source.y2)))
            trunks["RFOUT"].append(canvas.rect("Metal3", Box(tx1, upper[0].drain.y1, tx2, upper[-1].drain.y2)))

    # double the X and VSS trunks on Metal4 up to the first M2 row
    # There they carry the whole drain current, 18 mA, and Metal3 alone is good for 2 mA/um.
    # Past the first row the X current has split, and Metal4 would only couple X to the RFOUT stacks.
    for net in ("X", "VSS"):
        for trunk in trunks[net]:
            doubled = Box(trunk.x1, trunk.y1, trunk.x2, min(trunk.y2, upper[0].source.y2))
            canvas.rect("Metal4", doubled)
            canvas.via("Metal3", doubled)

    # cut down where a trunk crosses a strap of its own net
    straps = {"X": [box for row in lower for box in row.drains] + [box for row in upper for box in row.sources],
              "VSS": [box for row in lower for box in row.sources],
              "RFOUT": [box for row in upper for box in row.drains]}
    for net, boxes in trunks.items():
        for trunk in boxes:
            for strap in straps[net]:
                overlap = trunk.overlap(strap)
                if overlap:
                    canvas.via("Metal2", overlap.grown(-0.01), optional=True)

    # run the VSS bus on Metal1 to Metal3 along the ring's bottom side
    frame = span([row.bbox for row in lower + upper] + [area1, area2]).grown(MARGIN)
    frame = Box(0, frame.y1, frame.x2, frame.y2)
    bus = Box(frame.x1, bus.y1, frame.x2, bus.y2)
    for metal in ("Metal1", "Metal2", "Metal3"):
        canvas.rect(metal, bus)
    canvas.via("Metal1", bus)
    canvas.via("Metal2", bus)

    # stack each RFOUT trunk up to a TopMetal2 plane over M2
    plane = Box(start, upper[0].drain.y1, stop, upper[-1].drain.y2)
    size = pad_size("TopMetal1")
    bands = slit_bands(plane)
    canvas.bands = []
    for band in bands:
        covered = band
        for trunk in trunks["RFOUT"]:
            y = max(trunk.y1, band.y1 + 0.1)
            while y + size <= min(trunk.y2, band.y2 - 0.1) + 1e-6:
                pads = canvas.stack("Metal3", "TopMetal2", Box(trunk.x1, y, trunk.x2, y + size))
                covered = covered.joined(pads[-1])
                y = snap(y + size + 2.0)
        canvas.bands.append(canvas.rect("TopMetal2", covered))
    if len(bands) > 1:
        canvas.rect("TopMetal2", Box(plane.x2 - 5.0, plane.y1, plane.x2, plane.y2))

    # gather the M2 gates on a VCG spine at the left
    spine = Box(0.0, upper[0].gate.y1, 1.0, upper[-1].gate.y2)
    canvas.rect("Metal1", spine)
    canvas.rect("Metal2", spine)
    canvas.via("Metal1", spine)
    for row in upper:
        row.gate_out(spine.x1)

    # take the M1 gate up to TopMetal2 left of the row
    stack_right = min([area1.x1] + [trunk.x1 for trunk in trunks["X"] + trunks["VSS"]
                                     if trunk.y1 < lower[-1].top]) - 0.6
    stack = Box(stack_right - SIDE, gate1.y1, stack_right, gate1.y1 + SIDE)
    if stack.x1 < 0:
        fail("bocamp_cascode: no room left of XM1 for the RFIN stack")
    for row in lower:
        row.gate_out(stack.x1)
    if rows1 > 1:
        canvas.rect("Metal1", Box(stack.x1, gate1.y1, stack.x1 + 0.5, gate1.y2))
    pads = canvas.stack("Metal1", "TopMetal2", stack)

    # ring the cell, its bottom side under the bus
    inner = Box(frame.x1 - MARGIN, bus.y1 + 0.5, frame.x2 + MARGIN, frame.y2 + MARGIN)
    outer = guard_ring(canvas, inner)
    canvas.rect("Metal1", Box(inner.x1, bus.y1, inner.x2, inner.y1))

    # bring the VCG spine out over the ring's top side, where the driver picks it up
    canvas.rect("Metal2", Box(spine.x1, spine.y2 - 1.0, spine.x2, outer.y2))

    # label the ports
    canvas.ports = {
        "RFIN": Box(outer.x1, pads[-1].y1, pads[-1].x2, pads[-1].y2),
        "RFOUT": Box(bands[-1].x1, bands[-1].y2 - 2.0, bands[-1].x2, bands[-1].y2),
        "VCG": Box(spine.x1, outer.y2 - 1.0, spine.x2, outer.y2),
        "VSS": Box(bus.x1, bus.y1, bus.x2, bus.y2),
    }
    canvas.pin("TopMetal2", "RFIN", canvas.ports["RFIN"])
    canvas.pin("TopMetal2", "RFOUT", canvas.ports["RFOUT"])
    canvas.pin("Metal2", "VCG", canvas.ports["VCG"])
    canvas.pin("Metal2", "VSS", canvas.ports["VSS"])
    canvas.outline = outer

    say("  bocamp_cascode: %d devices placed, %.1f x %.1f um" % (canvas.devices, outer.width, outer.height))
    return canvas
