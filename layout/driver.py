# Driver: bias network, bypass and feedback around the cascode

import types

import cascode
import opamp
from common import (METAL_DENSITY, VIA1_CUT, Box, Canvas, fail, finger_count, guard_ring, pad_size, param_names, say,
                    snap, span)
from devices import MosBlock, Resistor, mim, nwell_island

CELL = "bocamp_driver"

# groups and bodies
GROUPS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "thick", "sg13_lv_nmos": "thin"}
BODIES = {"pmos": "VDD", "thick": "VSS", "thin": "VSS"}

# singly placed devices
PLACED = {
    "X1": ("cell", cascode.CELL),
    "X2": ("cell", opamp.CELL),
    "XRB": ("rppd", "rppd"),
    "XRF": ("rppd", "rppd"),
    "XCT": ("mim", "cap_cmim"),
    "XCCG": ("mim", "cap_cmim"),
    "XCBO": ("mim", "cap_cmim"),
    "XCF": ("mim", "cap_cmim"),
}

# channel buses, bottom up
# VCG runs lowest, so its drop to the core crosses no other drop. VDD is drawn twice as wide
# because MP1 sits further from the pin than MP0, and any drop between their sources scales the
# replica current.
BUSES = ["VCG", "VSS", "VDD", "IREF", "PB", "VREP", "VRB", "XR", "VTOP", "NC", "NK1", "NK2"]
BUS_WIDTH = {"VSS": 1.2, "VDD": 2.4}
BUS_PINS = ["VDD", "IREF"]
BUS_SPACE = 0.4
GAP = 3.0
MARGIN = 1.0
UNITS_PER_ROW = 3

# sources on the sense wire
SENSED = ["XM1R"]
SENSE_WIDTH = 3.0

# core VSS strap width
GROUND_WIDTH = 16.0

# op-amp taps and the devices it is placed over
# VDD joins near its pin and VSS as near the bias return as the op-amp reaches, so little of the
# op-amp's supply current runs past the mirror sources.
REPLICA = ["XM2R", "XM1R", "XMSF"]
TAP_WIDTH = {"VDD": 2.0, "VSS": 2.0, "PB": 1.0, "INP": 1.0}
TAP_SPACE = 0.6
ROUTE_SPACE = 5.0


# check the topology
def plan(table):
    cascode.devices(table)
    opamp.devices(table)
    if CELL not in table:
        fail("the topology has no cell %s" % CELL)
    listed = {device.name: device for device in table[CELL]["devices"]}
    for name, (kind, model) in PLACED.items():
        device = listed.get(name)
        if device is None:
            fail("%s: the topology has no %s, which the layout draws" % (CELL, name))
        if (device.kind, device.model) != (kind, model):
            fail("%s: the topology gives %s as %s %s, but the layout draws %s %s"
                 % (CELL, name, device.kind, device.model, kind, model))

    # group the transistors
    groups = {"pmos": [], "thick": [], "thin": []}
    for device in table[CELL]["devices"]:
        if device.name in PLACED:
            continue
        if device.kind != "mos" or device.model not in GROUPS:
            fail("%s: the layout cannot place %s (%s %s) from the topology" % (CELL, device.name, device.kind, device.model))
        group = GROUPS[device.model]
        if device.nets[3] != BODIES[group]:
            fail("%s: the topology puts %s's body on %s, but the layout draws every %s body on %s"
                 % (CELL, device.name, device.nets[3], device.model, BODIES[group]))
        for net in device.nets[:3]:
            if net not in BUSES:
                fail("%s: %s's net %s is not among the drawn buses %s" % (CELL, device.name, net, " ".join(BUSES)))
        groups[group].append(device)
    if not groups["pmos"] or not groups["thick"] + groups["thin"]:
        fail("%s: the layout needs both a pmos and an nmos in the topology" % CELL)
    sensed = [device for device in groups["thin"] + groups["thick"] if device.name in SENSED]
    if len(sensed) != len(SENSED):
        fail("%s: the topology lacks %s, whose source the sense wire ties to the core" % (CELL, " ".join(SENSED)))

    # map the core ports
    core = dict(zip([port.name for port in table[cascode.CELL]["ports"]], listed["X1"].nets))
    amp = dict(zip([port.name for port in table[opamp.CELL]["ports"]], listed["X2"].nets))
    resistor, feed = listed["XRF"].nets, listed["XCF"].nets
    replica = [device for device in groups["thin"] + groups["thick"] if device.name in REPLICA]
    if len(replica) != len(REPLICA):
        fail("%s: the topology lacks part of the replica stack %s, beside which the op-amp is placed" % (CELL, " ".join(REPLICA)))
    if amp["INP"] not in sum([device.nets[:3] for device in replica], []):
        fail("%s: the layout taps X2's INP beside the replica stack, but no replica device is on %s" % (CELL, amp["INP"]))

    # check the direct joins
    if sorted(resistor[:2]) != sorted([feed[0], core["RFOUT"]]):
        fail("%s: the layout joins XRF's heads to XCF's top plate and X1's RFOUT, but the topology puts them on %s"
             % (CELL, " and ".join(resistor[:2])))
    joins = [("XCF's bottom plate", feed[1], "X1's RFIN", core["RFIN"])]
    joins += [("%s's source" % device.name, device.nets[2], "X1's VSS", core["VSS"]) for device in sensed]
    joins += [("X1's VSS", core["VSS"], "the ring", "VSS")]
    joins += [("X2's INN", amp["INN"], "XCBO's top plate", listed["XCBO"].nets[0])]
    joins += [("%s's body" % name, listed[name].nets[2], "the ring", "VSS") for name in ("XRB", "XRF")]
    joins += [("%s's bottom plate" % name, listed[name].nets[1], "the ring", "VSS") for name in ("XCT", "XCCG", "XCBO")]
    for first, first_net, second, second_net in joins:
        if first_net != second_net:
            fail("%s: the layout joins %s to %s, but the topology puts them on %s and %s"
                 % (CELL, first, second, first_net, second_net))

    # check the buses and pins
    needed = {net for device in sum(groups.values(), []) for net in device.nets[:3]}
    needed |= set(listed["XRB"].nets[:2]) | {listed["XCT"].nets[0], listed["XCCG"].nets[0], core["VCG"], "VSS"}
    needed |= set(BUS_PINS) | {amp[port] for port in TAP_WIDTH}
    for net in sorted(needed - set(BUSES)):
        fail("%s: net %s of the topology is not among the drawn buses %s" % (CELL, net, " ".join(BUSES)))
    pins = {core["RFIN"], core["RFOUT"], core["VSS"], listed["XCBO"].nets[0], amp["OUT"]} | set(BUS_PINS)
    ports = {port.name for port in table[CELL]["ports"]}
    if ports != pins:
        fail("%s: the topology gives ports %s, but the layout pins %s" % (CELL, " ".join(sorted(ports)), " ".join(sorted(pins))))
    if amp["OUT"] in needed:
        fail("%s: the layout pins X2's OUT apart, but the topology puts it on the bus %s" % (CELL, amp["OUT"]))
    return types.SimpleNamespace(groups=groups, devices=listed, core=core, amp=amp,
                                 buses=[net for net in BUSES if net in needed])


# list the params
def names(table):
    plan(table)
    return param_names(table[CELL]["devices"])


# drop TopMetal2 to Metal4
def riser(canvas, x, bus):
    centre = Box(x, bus.cy - 1.0, x + 2.0, bus.cy + 1.0)
    top = canvas.rect("TopMetal2", centre)
    middle = canvas.rect("TopMetal1", centre.grown(-0.05))
    low = pad_size("Metal5") / 2
    plate = canvas.rect("Metal5", Box(centre.cx - low, bus.cy - low, centre.cx + low, bus.cy + low))
    canvas.via("TopMetal1", top.overlap(middle))
    canvas.via("Metal5", middle.overlap(plate))
    canvas.via("Metal4", plate.overlap(bus))
    return top


# find the clear column nearest a target
def clear(target, width, bottom, top, span_x, blocked):
    def free(x):
        return not any(box.x1 < x + width + TAP_SPACE and box.x2 + TAP_SPACE > x
                       and box.y1 < top + TAP_SPACE and box.y2 + TAP_SPACE > bottom for box in blocked)
    low, high = span_x[0], span_x[1] - width
    target = snap(min(max(target, low), high))
    columns = [target] + [snap(box.x2 + TAP_SPACE) for box in blocked] + [snap(box.x1 - TAP_SPACE - width) for box in blocked]
    columns = [x for x in columns if low <= x <= high and free(x)]
    return min(columns, key=lambda x: abs(x - target)) if columns else None


# strap capacitor top plates on TopMetal2
def top_strap(canvas, units, centre, height):
    plates = span([unit["top"] for unit in units])
    strap = canvas.rect("TopMetal2", Box(plates.x1, centre - height / 2, plates.x2, centre + height / 2))
    for unit in units:
        canvas.via("TopMetal1", unit["top"].overlap(strap))
    return strap


# place capacitor units in rows of three
# Neighbouring units abut on their Metal5 plates, which joins the bottom plates and keeps the
# MIM layers 1.2 um apart.
def cap_rows(canvas, values, prefix, x, y):
    count = finger_count(values, prefix + "_count")
    rows = []
    for first in range(0, count, UNITS_PER_ROW):
        row = []
        left = x
        for index in range(first, min(count, first + UNITS_PER_ROW)):
            unit = mim(canvas, values, prefix, left, y)
            row.append(unit)
            left = unit["plate"].x2
        rows.append(row)
        y = row[0]["plate"].y2
    return rows


def build(layout, core_values, amp_values, values, table):
    drawn = plan(table)
    placed, core_nets, amp_nets = drawn.devices, drawn.core, drawn.amp
    core = cascode.build(layout, core_values, table)
    amp = opamp.build(layout, amp_values, table)
    canvas = Canvas(layout, CELL)
    say("  bocamp_driver: cascode placed as subcell %s" % core.name)
    parts = []

    # place the feedback capacitors
    feed_rows = cap_rows(canvas, values, placed["XCF"].prefix, 0.0, 5.0)
    feed_units = [unit for row in feed_rows for unit in row]
    feed_area = span([unit["plate"] for unit in feed_units])
    feed = Box(feed_area.x1, 1.0, feed_area.x2, 5.0)
    canvas.rect("Metal5", Box(feed.x1, feed.y1, feed.x2, feed.y2 + 0.1))
    lid = min(unit["top"].y1 for unit in feed_units)
    landing = canvas.rect("TopMetal1", Box(feed.x1, feed.y1, feed.x2, min(feed.y2 - 0.6, lid - 1.7)))
    canvas.via("Metal5", landing)
    canvas.via("TopMetal1", landing)
    parts.append(feed_area)
    first_plate = span([unit["top"] for unit in feed_rows[0]])

    # place the core beside them
    xrf = Resistor(canvas, "XRF", values, placed["XRF"].prefix, False)
    column = feed_area.x2 + 2.5
    column_width = max(xrf.size[0], pad_size("TopMetal2"))
    outline = core.outline
    core_x = snap(column + column_width + 3.0 - outline.x1)
    core_y = snap(feed.cy - core.ports["RFIN"].cy)
    canvas.place(core.cell, core_x, core_y)
    core_box = outline.moved(core_x, core_y)
    band = core.band.moved(core_x, core_y)
    core_ports = {name: box.moved(core_x, core_y) for name, box in core.ports.items()}
    parts.append(core_box)

    # stand XRF between them
    # The NF strap keeps 5 um from the RFIN strip, as TM2.bR asks beside a long run of wide TopMetal2.
    length = xrf.heads[1].cy - xrf.heads[0].cy
    lowest = max(feed.y2 + 5.0, first_plate.y1 + 0.5)
    foot = max(lowest + 1.0, band.cy - length)
    if foot - 1.0 + 2.0 > first_plate.y2 - 0.5:
        lowest = first_plate.y2 - 2.5
    else:
        lowest = foot - 1.0
    xrf.place(snap(column + (column_width - xrf.size[0]) / 2), snap(foot - xrf.heads[0].cy), "TopMetal2")
    foot_pad, head_pad = xrf.pads[0][-1], xrf.pads[1][-1]
    highest = min(lowest + 6.0, first_plate.y2 - 0.5, head_pad.y1 - 2.0)
    if highest < lowest + 2.0:
        fail("bocamp_driver: XRF is too short to part its NF and RFOUT straps")
    strap = top_strap(canvas, feed_rows[0], (lowest + highest) / 2, highest - lowest)
    canvas.rect("TopMetal2", Box(strap.x1, strap.y1, foot_pad.x2, strap.y2))
    canvas.rect("TopMetal2", Box(foot_pad.x1, min(foot_pad.y1, strap.y1), foot_pad.x2, max(foot_pad.y2, strap.y2)))
    for row in feed_rows[1:]:
        extra = top_strap(canvas, row, span([unit["top"] for unit in row]).cy, 4.0)
        canvas.rect("TopMetal2", Box(strap.x1, strap.y1, strap.x1 + 3.0, extra.y2))
    parts.append(xrf.bbox)

    # join XRF to RFOUT
    link = band.x1 + 2.5
    canvas.rect("TopMetal2", Box(head_pad.x1, head_pad.y1, link, head_pad.y2))
    canvas.rect("TopMetal2", Box(link - 2.0, min(head_pad.y1, band.y1), link, max(head_pad.y2, band.y2)))
    say("  bocamp_driver: feedback XRF and %d XCF units placed" % len(feed_units))

    # stack the buses
    bottom_top = max(box.y2 for box in parts + [head_pad])
    y = bottom_top + GAP
    sense = Box(0.0, y, 0.0, y + SENSE_WIDTH)
    y = snap(y + SENSE_WIDTH + BUS_SPACE)
    buses = {}
    for net in drawn.buses:
        width = BUS_WIDTH.get(net, 0.8)
        buses[net] = Box(0.0, y, 0.0, y + width)
        y = snap(y + width + BUS_SPACE)
    base = snap(y + 0.6)

    # place the pmos island
    drops = []
    blocks = []
    x = 1.8
    for device in drawn.groups["pmos"]:
        drain, gate, source = device.nets[:3]
        block = MosBlock(canvas, device.name, device.model, values, device.prefix,
                         {"d": drain, "g": gate, "s": source}, x, base + 2.0)
        blocks.append(block)
        drops += block.drops
        x = snap(block.bbox.x2 + 1.2)
    tie, well = nwell_island(canvas, blocks, base)
    drops.append((BODIES["pmos"], tie))
    parts.append(well)

    # place the nmos row
    start = snap(well.x2 + 2.0)
    x = start + 1.6
    sensed = []
    replica = []
    for group, gap in (("thick", 1.2), ("thin", 1.6)):
        x = snap(x + gap - 1.2)
        for device in drawn.groups[group]:
            drain, gate, source = device.nets[:3]
            block = MosBlock(canvas, device.name, device.model, values, device.prefix,
                             {"d": drain, "g": gate, "s": source}, x, base + 2.0)
            blocks.append(block)
            if device.name in REPLICA:
                replica.append(block)
            if device.name in SENSED:
                sensed.append(block)
                drops += [(net, box) for net, box in block.drops if net != source]
            else:
                drops += block.drops
            x = snap(block.bbox.x2 + gap)
    tie_box = Box(start, base + 0.4, blocks[-1].bbox.x2, base + 1.4)
    canvas.pcell("ptap1", {"w": "%gu" % round(tie_box.width, 3), "l": "1u"}, tie_box.x1, tie_box.y1)
    tie = canvas.stack("Metal1", "Metal3", Box(start + 0.15, tie_box.y1 + 0.1, start + 0.75, tie_box.y2 - 0.1))[-1]
    drops.append((BODIES["thick"], tie))
    x = snap(x + 0.4)

    # lay XRB along the row
    xrb = Resistor(canvas, "XRB", values, placed["XRB"].prefix, True).place(x, base + 0.5, "Metal3")
    drops += [(placed["XRB"].nets[0], xrb.pads[0][-1]), (placed["XRB"].nets[1], xrb.pads[1][-1])]
    parts += [block.bbox for block in blocks] + [xrb.bbox]
    strip_right = xrb.bbox.x2
    say("  bocamp_driver: %d transistors and XRB placed" % len(blocks))

    # place XCT
    rise_x = snap(strip_right + 1.0)
    ct_rows = cap_rows(canvas, values, placed["XCT"].prefix, rise_x + 4.0, buses["VCG"].y1)
    ct_units = [unit for row in ct_rows for unit in row]
    ct_area = span([unit["plate"] for unit in ct_units])
    parts.append(ct_area)

    # place the sense wire
    # Only the VCG and VSS drops reach below the VSS bus, so the return steps past those.
    sense_x = snap(core_box.x2 + 1.0)
    return_x = snap(sense_x + SENSE_WIDTH + 1.0)
    for net, box in sorted(drops, key=lambda drop: drop[1].x1):
        if net in ("VCG", "VSS") and box.x2 + 0.5 > return_x and box.x1 - 0.5 < return_x + SENSE_WIDTH:
            return_x = snap(box.x2 + 0.5)

    # draw buses and drops
    right = max(rise_x + 2.5, core_ports["VCG"].x2 + 1.0, return_x + SENSE_WIDTH)
    for net in drawn.buses:
        buses[net] = canvas.rect("Metal4", Box(0.0, buses[net].y1, right, buses[net].y2))
    for net, box in drops:
        bus = buses[net]
        drop = canvas.rect("Metal3", Box(box.x1, bus.y1, box.x2, box.y2))
        canvas.via("Metal3", drop.overlap(bus))
    vcg = core_ports["VCG"]
    drop = canvas.rect("Metal3", Box(vcg.x1, vcg.y1, vcg.x2, buses[core_nets["VCG"]].y2))
    canvas.via("Metal3", drop.overlap(buses[core_nets["VCG"]]))
    canvas.via("Metal2", drop.overlap(vcg))

    # sense XM1R's source
    # The sense wire carries XM1R's current alone and lands where M1's sources return, so the bias
    # block's return drop stays out of VREP. It leaves on Metal2, because the 0.5 um source trunk
    # would add several millivolts.
    core_vss = core_ports["VSS"]
    descent = Box(sense_x, core_vss.y1, sense_x + SENSE_WIDTH, sense.y2)
    straps = [block.rows[0].sources[0] for block in sensed]
    track = canvas.rect("Metal4", Box(min([strap.x1 for strap in straps] + [descent.x1]), sense.y1,
                                       max([strap.x2 for strap in straps] + [descent.x2]), sense.y2))
    for strap in straps:
        canvas.rect("Metal2", Box(strap.x1, track.y1, strap.x2, strap.y2))
        pad = canvas.rect("Metal3", Box(strap.x1, track.y1, strap.x2, track.y2))
        canvas.via("Metal2", pad)
        canvas.via("Metal3", pad)
    canvas.rect("Metal3", descent)
    canvas.via("Metal3", descent.overlap(track))
    canvas.rect("Metal3", Box(core_vss.x2 - 2.0, core_vss.y1, descent.x2, core_vss.y2))

    # feed XCT from its bus
    pad = riser(canvas, rise_x, buses[placed["XCT"].nets[0]])
    for row in ct_rows:
        plates = span([unit["top"] for unit in row])
        height = min(10.0, plates.height - 1.0)
        centre = min(max(pad.cy, plates.y1 + height / 2 + 0.5), plates.y2 - height / 2 - 0.5)
        strap = top_strap(canvas, row, centre, height)
        canvas.rect("TopMetal2", span([pad, Box(pad.x1, strap.y1, strap.x2, strap.y2)]))

    # place the op-amp over the replica stack
    row_top = max(box.y2 for box in parts)
    amp_x, amp_y = snap(-amp.outline.x1), snap(row_top + GAP - amp.outline.y1)
    canvas.place(amp.cell, amp_x, amp_y)
    amp_box = amp.outline.moved(amp_x, amp_y)
    amp_ports = {name: box.moved(amp_x, amp_y) for name, box in amp.ports.items()}
    parts.append(amp_box)
    say("  bocamp_driver: op-amp placed as subcell %s" % amp.name)

    # drop the op-amp's taps onto the buses
    blocked = [box.moved(amp_x, amp_y) for box in amp.blocked] + canvas.shapes_of(canvas.cell, "Metal5")
    blocked += [unit["plate"] for unit in ct_units]
    vrep = [box for block in replica for net, box in block.drops if net == amp_nets["INP"]]
    centre = span([block.bbox for block in replica]).cx
    targets = {"VDD": amp_ports["VDD"].x1 + 3.5, "INP": min(vrep, key=lambda box: abs(box.cx - centre)).x1,
               "VSS": return_x}
    targets["PB"] = targets["VDD"] + TAP_WIDTH["VDD"] + TAP_SPACE
    for port, width in TAP_WIDTH.items():
        bus, port_bus = buses[amp_nets[port]], amp_ports[port]
        x = clear(targets[port], width, bus.y1, port_bus.y2, (port_bus.x1 + 1.0, port_bus.x2), blocked)
        if x is None:
            fail("%s: no clear column left under the op-amp's %s bus" % (CELL, port))
        tap = canvas.rect("Metal5", Box(x, bus.y1, x + width, port_bus.y2))
        cuts = min(canvas.via("Metal4", tap.overlap(bus)), canvas.via("Metal4", tap.overlap(port_bus)))
        blocked.append(tap)
        if port in ("VDD", "VSS"):
            load = max(amp.current / (width * METAL_DENSITY), amp.current / cuts / VIA1_CUT)
            if load > 1.0:
                fail("%s: the op-amp's %s tap carries %.2f mA, %.0f %% of its rating"
                     % (CELL, port, amp.current * 1e3, load * 100))
            say("  bocamp_driver: op-amp %s tap %.2f mA at %.0f %% of its rating" % (port, amp.current * 1e3, load * 100))

    # place the bypass capacitors
    row_top = max(box.y2 for box in parts)
    ccg_rows = cap_rows(canvas, values, placed["XCCG"].prefix, 0.0, snap(row_top + GAP))
    cbo_rows = cap_rows(canvas, values, placed["XCBO"].prefix, 0.0, ccg_rows[-1][0]["plate"].y2)
    ccg_straps = []
    for row in ccg_rows:
        plates = span([unit["top"] for unit in row])
        ccg_straps.append(top_strap(canvas, row, plates.cy, min(10.0, plates.height - 1.0)))
    canvas.rect("TopMetal2", Box(ccg_straps[0].x1, ccg_straps[0].y1, ccg_straps[0].x1 + 3.0, ccg_straps[-1].y2))
    pad = riser(canvas, 0.5, buses[placed["XCCG"].nets[0]])
    canvas.rect("TopMetal2", Box(pad.x1, pad.y1, pad.x2, ccg_straps[0].y2))
    cbo_straps = []
    for row in cbo_rows:
        plates = span([unit["top"] for unit in row])
        cbo_straps.append(top_strap(canvas, row, plates.cy, min(10.0, plates.height - 1.0)))
    canvas.rect("TopMetal2", Box(cbo_straps[0].x2 - 3.0, cbo_straps[0].y1, cbo_straps[0].x2, cbo_straps[-1].y2))
    bypass = [unit for row in ccg_rows + cbo_rows for unit in row]
    parts += [unit["plate"] for unit in bypass]
    say("  bocamp_driver: %d XCT, %d XCCG and %d XCBO units placed"
        % (len(ct_units), sum(len(row) for row in ccg_rows), sum(len(row) for row in cbo_rows)))

    # join INN to the XCBO plates
    # The rise keeps the 5 um of TM2.bR from the op-amp and the bypass straps, so a longer run
    # beside them after a sizing change stays legal.
    inn = amp_ports["INN"]
    inn_x = snap(max(amp_box.x2, max(unit["plate"].x2 for unit in bypass)) + ROUTE_SPACE)
    reach = canvas.rect("Metal4", Box(inn.x2 - 1.0, inn.y1, inn_x + 2.0, inn.y2))
    pads = canvas.stack("Metal5", "TopMetal2", Box(inn_x, inn.cy - 1.0, inn_x + 2.0, inn.cy + 1.0))
    canvas.via("Metal4", pads[0].overlap(reach))
    rise = canvas.rect("TopMetal2", Box(inn_x, pads[-1].y1, inn_x + 2.0, cbo_straps[0].y2))
    canvas.rect("TopMetal2", Box(cbo_straps[0].x2 - 3.0, cbo_straps[0].y1, rise.x2, cbo_straps[0].y2))
    parts.append(rise)

    # ring the cell
    frame = span(parts)
    inner = frame.grown(MARGIN)
    outer = guard_ring(canvas, inner)

    # tie bottom plates
    for row in ccg_rows + cbo_rows + ct_rows:
        plates = span([unit["plate"] for unit in row])
        sides = []
        if plates.x1 - inner.x1 < 5.0:
            sides.append(Box(inner.x1 - 1.0, plates.cy - 2.0, inner.x1, plates.cy + 2.0))
        if inner.x2 - plates.x2 < 5.0 or row in ct_rows:
            sides.append(Box(inner.x2, plates.cy - 2.0, inner.x2 + 1.0, plates.cy + 2.0))
        for side in sides:
            canvas.rect("Metal5", span([side, Box(plates.x1 + 0.5, side.y1, plates.x2 - 0.5, side.y2)]))
            canvas.stack("Metal1", "Metal5", side)

    # tie VSS to the ring
    vss = buses["VSS"]
    canvas.rect("Metal4", Box(inner.x1 - 1.0, vss.y1, vss.x2, vss.y2))
    canvas.stack("Metal1", "Metal4", Box(inner.x1 - 1.0, vss.y1, inner.x1, vss.y2))
    for x in (core_box.x1 + 2.0, core_box.x2 - 6.0):
        canvas.rect("Metal1", Box(x, inner.y1 - 0.5, x + 4.0, core_box.y1 + 0.5))

    # check the core's VSS strap
    rating = 2 * GROUND_WIDTH * METAL_DENSITY
    if core.current > rating:
        fail("%s: the core's VSS strap carries %.2f mA, over its %.2f mA rating on Metal2 and Metal3"
             % (CELL, core.current * 1e3, rating * 1e3))
    say("  bocamp_driver: core VSS strap %.2f mA of %.2f mA" % (core.current * 1e3, rating * 1e3))

    # run the VSS strap down
    ground = core_ports["VSS"]
    ground = Box(ground.cx - GROUND_WIDTH / 2, outer.y1, ground.cx + GROUND_WIDTH / 2, ground.y2)
    for metal in ("Metal2", "Metal3"):
        canvas.rect(metal, ground)
    canvas.via("Metal2", Box(ground.x1, outer.y1, ground.x2, core_box.y1))
    canvas.via("Metal1", Box(ground.x1, outer.y1, ground.x2, inner.y1))

    # return the bias VSS
    # The ring also carries part of the core's current, so the bias current gets a path of its own.
    back = canvas.rect("Metal3", Box(return_x, outer.y1, return_x + SENSE_WIDTH, vss.y2))
    foot = canvas.rect("Metal4", Box(ground.x1, outer.y1, back.x2, snap(core_box.y1 - 0.3)))
    canvas.via("Metal3", foot.overlap(ground))
    canvas.via("Metal3", foot.overlap(back))
    canvas.via("Metal3", back.overlap(vss))

    # label the ports
    canvas.rect("TopMetal2", Box(outer.x1, feed.y1, core_ports["RFIN"].x1 + 1.0, feed.y2))
    canvas.pin("TopMetal2", core_nets["RFIN"], Box(outer.x1, feed.y1, outer.x1 + 3.0, feed.y2))
    rfout = Box(band.x2 - 2.0, band.y2 - min(band.height, 6.0), outer.x2, band.y2)
    canvas.rect("TopMetal2", rfout)
    canvas.pin("TopMetal2", core_nets["RFOUT"], Box(outer.x2 - 3.0, rfout.y1, outer.x2, rfout.y2))
    canvas.pin("TopMetal2", placed["XCBO"].nets[0], cbo_straps[0])
    for net in BUS_PINS:
        bus = buses[net]
        canvas.rect("Metal4", Box(outer.x1, bus.y1, bus.x2, bus.y2))
        canvas.pin("Metal4", net, Box(outer.x1, bus.y1, outer.x1 + 3.0, bus.y2))
    canvas.pin("Metal3", core_nets["VSS"], Box(ground.x1, outer.y1, ground.x2, outer.y1 + 2.0))

    # bring the op-amp's output out
    out = amp_ports["OUT"]
    canvas.rect("Metal4", Box(out.x2 - 1.0, out.y1, outer.x2, out.y2))
    canvas.pin("Metal4", amp_nets["OUT"], Box(outer.x2 - 3.0, out.y1, outer.x2, out.y2))

    say("  bocamp_driver: %d devices placed, %.1f x %.1f um = %.0f um2"
        % (canvas.devices, outer.width, outer.height, outer.width * outer.height))
    return canvas
