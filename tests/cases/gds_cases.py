# Shared drawing for the layout check cases

import os

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSDBlock": (7, 21), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "PWellBlock": (46, 21)}


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def draw(layout, cell, layer, shape):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)


# write unreadable files
def write_unreadable(folder, source):
    with open(os.path.join(folder, "junk.gds"), "wb") as handle:
        handle.write(b"\x00\x06\x00\x02junk\xff\xfe")
    with open(source, "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(data[:len(data) // 2])
    print("wrote junk.gds and truncated.gds", flush=True)
