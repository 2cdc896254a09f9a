# GDS reading for the layout checks

import os

import klayout.db as db


class CheckFailed(Exception):
    pass


# read a GDS file
def read_layout(path, check):
    if not os.path.isfile(path):
        raise CheckFailed("%s: GDS file %s is missing" % (check, path))
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "unknown reader error"
        raise CheckFailed("%s: cannot read GDS file %s: %s" % (check, path, reason))
    if layout.cells() == 0:
        raise CheckFailed("%s: GDS file %s holds no cells" % (check, path))
    return layout


# flatten one layer
def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# find a named cell
def find_cell(layout, path, name, check):
    cell = layout.cell(name)
    if cell is None:
        raise CheckFailed("%s: GDS file %s has no cell %s" % (check, path, name))
    return cell
