# Layout helpers for the bocamp cells

import collections
import math
import os
import re

import klayout.db as db


class LayoutError(Exception):
    pass


def say(message):
    print(message, flush=True)


def fail(message):
    raise LayoutError(message)


# GDS layers of the kit
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut above each metal: size, space, space in large arrays, enclosures below and above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 1.06, 0.50, 0.50),
}

# least width of each metal
WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
         "TopMetal1": 1.64, "TopMetal2": 2.0}

# DC ratings from the technology LEF
METAL1_DENSITY = 1.0e-3
METAL_DENSITY = 2.0e-3
VIA1_CUT = 0.4e-3

GRID = 0.005
DBU = 0.001


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def nm(value):
    return int(round(snap(value) / DBU))


def microns(value):
    return "%gu" % round(value, 4)


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def overlap(self, other):
        x1, y1 = max(self.x1, other.x1), max(self.y1, other.y1)
        x2, y2 = min(self.x2, other.x2), min(self.y2, other.y2)
        if x2 <= x1 or y2 <= y1:
            return None
        return Box(x1, y1, x2, y2)

    def __repr__(self):
        return "Box(%.3f, %.3f, %.3f, %.3f)" % (self.x1, self.y1, self.x2, self.y2)


def span(boxes):
    result = boxes[0]
    for box in boxes[1:]:
        result = result.joined(box)
    return result


# read a params file of "set name number" lines
def read_params(path, names):
    if not os.path.isfile(path):
        fail("params file %s is missing" % path)
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = re.fullmatch(r"set\s+(\w+)\s+\{?\s*([-+0-9.eE]+)\s*\}?", text)
            if not match:
                fail("params file %s line %d is not 'set name number': %s" % (path, number, text))
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail("params file %s line %d has no number: %s" % (path, number, text))
    for name in names:
        if name not in values:
            fail("params file %s has no '%s'" % (path, name))
        if not values[name] > 0:
            fail("params file %s: '%s' must be positive, got %g" % (path, name, values[name]))

    # A finger or unit count is whole, so that no device is dropped or cut short.
    for name, value in values.items():
        if re.search(r"_(ng|count)$", name) and (value < 1 or value != math.floor(value)):
            fail("params file %s: '%s' must be a whole number of at least 1, got %g" % (path, name, value))
    return values


# topology line shapes
NET_COUNTS = {"mos": 4, "fingers": 4, "rppd": 3, "mim": 2}
SUFFIXES = {"mos": ("_w", "_l", "_ng"), "fingers": ("_w", "_l", "_ng"), "rppd": ("_w", "_l"),
            "mim": ("_w", "_l", "_count"), "cell": ()}
DIRECTIONS = ("in", "out", "inout")
SIDES = ("left", "right")

Port = collections.namedtuple("Port", "name direction side")
Device = collections.namedtuple("Device", "kind name model prefix nets")


# read the cell topology
def read_topology(path):
    if not os.path.isfile(path):
        fail("topology file %s is missing" % path)
    cells = {}
    cell = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            where = "topology %s line %d" % (path, number)
            keyword = words[0]

            # start a cell
            if keyword == "cell" and len(words) == 2:
                if words[1] in cells:
                    fail("%s: cell %s is given twice" % (where, words[1]))
                cell = cells[words[1]] = {"ports": [], "devices": []}
                continue
            if cell is None:
                fail("%s: '%s' comes before any cell line" % (where, keyword))

            # take ports and skip notes
            if keyword == "note":
                continue
            if keyword == "port":
                if len(words) != 4 or words[2] not in DIRECTIONS or words[3] not in SIDES:
                    fail("%s: a port line reads 'port NAME in|out|inout left|right'" % where)
                if words[1] in [port.name for port in cell["ports"]]:
                    fail("%s: port %s is given twice" % (where, words[1]))
                cell["ports"].append(Port(*words[1:]))
                continue

            # take a device
            if keyword not in NET_COUNTS and keyword != "cell":
                fail("%s: unknown line kind '%s'" % (where, keyword))
            if len(words) < 4:
                fail("%s: a device line reads 'KIND INSTANCE MODEL PREFIX NETS'" % where)
            kind, name, model, prefix = words[:4]
            nets = words[4:]
            if kind == "cell":
                if model not in cells:
                    fail("%s: subcell %s is not defined above" % (where, model))
                if prefix != "-":
                    fail("%s: subcell %s takes '-' for its prefix, got '%s'" % (where, name, prefix))
                wanted = len(cells[model]["ports"])
            else:
                wanted = NET_COUNTS[kind]
            if len(nets) != wanted:
                fail("%s: %s %s needs %d nets, got %d" % (where, kind, name, wanted, len(nets)))
            if name in [device.name for device in cell["devices"]]:
                fail("%s: instance %s is given twice" % (where, name))
            cell["devices"].append(Device(kind, name, model, prefix, nets))
    if not cells:
        fail("topology %s defines no cell" % path)
    return cells


# check the topology against the drawing
def check_drawn(table, cell, drawn, pins):
    if cell not in table:
        fail("the topology has no cell %s" % cell)
    listed = {device.name: device for device in table[cell]["devices"]}
    for name, (kind, model, nets) in drawn.items():
        device = listed.get(name)
        if device is None:
            fail("%s: the topology has no %s, which the layout draws" % (cell, name))
        if (device.kind, device.model, device.nets) != (kind, model, nets):
            fail("%s: the topology gives %s as %s %s on %s, but the layout draws %s %s on %s"
                 % (cell, name, device.kind, device.model, " ".join(device.nets), kind, model, " ".join(nets)))
    for name, device in listed.items():
        if name not in drawn:
            fail("%s: the layout cannot place %s (%s %s) from the topology" % (cell, name, device.kind, device.model))
    ports = sorted(port.name for port in table[cell]["ports"])
    if ports != sorted(pins):
        fail("%s: the topology gives ports %s, but the layout pins %s" % (cell, " ".join(ports), " ".join(sorted(pins))))
    return listed


# list the params names
def param_names(devices):
    names = []
    for device in devices:
        for suffix in SUFFIXES[device.kind]:
            if device.prefix + suffix not in names:
                names.append(device.prefix + suffix)
    return names


def finger_count(values, name):
    count = values[name]
    if abs(count - round(count)) > 1e-9 or count < 1:
        fail("'%s' must be a whole number of at least 1, got %g" % (name, count))
    return int(round(count))


# one cell of a layout, drawn in microns
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.devices = 0

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose == "pin":
            datatype = 2
        elif purpose == "text":
            datatype = 25
        return self.layout.layer(number, datatype)

    def rect(self, layer, box, purpose=None):
        if box.width <= 0 or box.height <= 0:
            fail("%s: empty %s shape %r" % (self.name, layer, box))
        self.cell.shapes(self.layer(layer, purpose)).insert(
            db.Box(nm(box.x1), nm(box.y1), nm(box.x2), nm(box.y2)))
        return box

    def polygon(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

    def text(self, layer, purpose, name, x, y):
        text = db.Text(name, db.Trans(nm(x), nm(y)))
        self.cell.shapes(self.layer(layer, purpose)).insert(text)

    # draw a pin with its port and net labels
    # Magic reads ports from texts on the pin purpose and KLayout from the text purpose, so both get one.
    def pin(self, metal, name, box):
        self.rect(metal, box)
        self.rect(metal, box, "pin")
        self.text(metal, "pin", name, box.cx, box.cy)
        self.text(metal, "text", name, box.cx, box.cy)

    # make a kit PCell
    def pcell(self, kind, params, x, y, keep=False):
        lib = db.Library.library_by_name("SG13_dev")
        if lib is None:
            fail("PCell library SG13_dev is not loaded; run under klayout with KLAYOUT_PATH set to the kit")
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail("PCell %s could not be made from %r" % (kind, params))
        if not keep:
            self.insert(cell, 0, x, y)
        return cell

    def insert(self, cell, turns, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(turns, False, nm(x), nm(y))))
        self.devices += 1

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(x), nm(y))))
        self.devices += 1

    def shapes_of(self, cell, layer):
        boxes = []
        for shape in cell.shapes(self.layer(layer)).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                bound = shape.bbox()
                boxes.append(Box(bound.left * DBU, bound.bottom * DBU, bound.right * DBU, bound.top * DBU))
        return boxes

    # fill a box with cuts
    def cuts(self, layer, box, size, space, big_space=None, optional=False):
        big_space = space if big_space is None else big_space
        columns = int(math.floor((box.width + space) / (size + space) + 1e-6))
        rows = int(math.floor((box.height + space) / (size + space) + 1e-6))
        if columns > 3 and rows > 3 and big_space > space:
            return self.cuts(layer, box, size, big_space, big_space, optional)
        if columns < 1 or rows < 1:
            if optional:
                return 0
            fail("%s: no room for %s in %r" % (self.name, layer, box))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = snap_down(box.cx - width / 2)
        y0 = snap_down(box.cy - height / 2)
        self.last_cuts = Box(x0, y0, x0 + width, y0 + height)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.rect(layer, Box(x, y, x + size, y + size))
        return columns * rows

    # cut to the next metal
    def via(self, lower, box, optional=False):
        layer, size, space, big_space, below, above = CUTS[lower]
        margin = max(below, above)
        return self.cuts(layer, box.grown(-margin), size, space, big_space, optional)

    # stack pads and cuts
    def stack(self, lower, upper, box):
        first, last = METALS.index(lower), METALS.index(upper)
        pads = []
        for index in range(first, last + 1):
            metal = METALS[index]
            size = pad_size(metal)
            pad = Box(box.cx - max(box.width, size) / 2, box.cy - max(box.height, size) / 2,
                      box.cx + max(box.width, size) / 2, box.cy + max(box.height, size) / 2)
            pads.append(self.rect(metal, Box(snap(pad.x1), snap(pad.y1), snap(pad.x2), snap(pad.y2))))
        for index in range(first, last):
            self.via(METALS[index], pads[index - first].overlap(pads[index - first + 1]))
        return pads


# size the least pad
def pad_size(metal):
    size = WIDTH[metal]
    index = METALS.index(metal)
    if index > 0:
        layer, cut, space, big_space, below, above = CUTS[METALS[index - 1]]
        size = max(size, cut + 2 * max(below, above))
    if metal in CUTS:
        layer, cut, space, big_space, below, above = CUTS[metal]
        size = max(size, cut + 2 * max(below, above))
    return snap_up(size)


# draw a substrate ring
# The ring is drawn, not built from ptap1 cells: abutted ptap1 cells put contacts 0.16 um apart
# at their joins, under Cnt.b.
def guard_ring(canvas, inner, width=1.0):
    outer = inner.grown(width)
    ring = db.Region(db.Box(nm(outer.x1), nm(outer.y1), nm(outer.x2), nm(outer.y2)))
    ring -= db.Region(db.Box(nm(inner.x1), nm(inner.y1), nm(inner.x2), nm(inner.y2)))
    canvas.polygon("Activ", ring)
    canvas.polygon("Metal1", ring)
    implant = db.Region(db.Box(nm(outer.x1 - 0.1), nm(outer.y1 - 0.1), nm(outer.x2 + 0.1), nm(outer.y2 + 0.1)))
    implant -= db.Region(db.Box(nm(inner.x1 + 0.1), nm(inner.y1 + 0.1), nm(inner.x2 - 0.1), nm(inner.y2 - 0.1)))
    canvas.polygon("pSD", implant)

    # cut the ring's contacts
    for y in (outer.y1, inner.y2):
        canvas.cuts("Cont", Box(outer.x1 + 0.1, y + 0.1, outer.x2 - 0.1, y + width - 0.1), 0.16, 0.2)
    for x in (outer.x1, inner.x2):
        canvas.cuts("Cont", Box(x + 0.1, inner.y1 + 0.1, x + width - 0.1, inner.y2 - 0.1), 0.16, 0.2)
    return outer


def write_gds(layout, cell, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
    say("wrote %s" % path)
