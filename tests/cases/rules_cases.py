"""Small SG13G2 layouts drawn for the rule measurement tests (all sizes in um)."""

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


def write(path, shapes, top="TOP"):
    """Write (layer, box) pairs into one cell of a fresh GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_nested(path, inner, outer, offset, top="TOP"):
    """Write the inner shapes into a cell placed at offset in a top cell holding the outer shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    child = layout.create_cell("CHILD")
    for target, shapes in ((child, inner), (cell, outer)):
        for layer, box in shapes:
            target.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def tie(x, y, contact=True):
    """A 1 um square substrate tie with its lower left corner at (x, y)."""
    shapes = [("activ", (x, y, x + 1, y + 1)), ("psd", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        shapes.append(("cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2))]


def nplus_beside_tie(distance):
    """N+ whose far end is the given distance to the right of a tie at the origin."""
    return tie(0, 0) + nplus(10, 0, 1 + distance, 1)


def nplus_diagonal_to_tie(distance):
    """N+ whose far corner is the given distance diagonally off the tie's upper right corner."""
    step = distance / 2 ** 0.5
    return tie(0, 0) + nplus(1 + step - 2, 1 + step - 2, 1 + step, 1 + step)


def line_pair(layer, width, length, gap, neighbour_width, neighbour_length=None):
    """A line of the given width and a neighbour beside it, both starting at y = 0."""
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + gap, 0, width + gap + neighbour_width, neighbour_length)),
    ]


def notch(layer, width, length, gap):
    """A U of two arms joined at the bottom, the arms gap apart."""
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + gap, 0, 2 * width + gap, length)),
        (layer, (0, 0, 2 * width + gap, width)),
    ]
