"""Wires and via stacks between the metals of the kit's stack."""

import math

import klayout.db as db

from violet_match.kits import ihp_sg13g2 as kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# via: size, space inside an array, enclosure by the metal below and above
VIA_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
GRID = kit.RULES["grid"]


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, datatype=None):
    number, default = kit.LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def box(layout, cell, name, shape):
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def wire(layout, cell, name, points, width):
    """A Manhattan wire through points (um), square ends reaching width/2 past each point."""
    if width < MIN_WIDTH[name] - 1e-9:
        raise ValueError(f"{name} wire of {width:g} um is below its minimum width {MIN_WIDTH[name]:g} um")
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError(f"wire segment ({x1},{y1})-({x2},{y2}) is not Manhattan")
        box(layout, cell, name, db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


def _array(layout, cell, name, area, size, space):
    def row(start, stop):
        count = math.floor((stop - start + space) / (size + space) + 1e-9)
        first = start + snap((stop - start - (count * size + (count - 1) * space)) / 2)
        return [first + index * (size + space) for index in range(count)]

    xs, ys = row(area.left, area.right), row(area.bottom, area.top)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {area}")
    for x in xs:
        for y in ys:
            box(layout, cell, name, db.DBox(x, y, x + size, y + size))


def stack(layout, cell, area, bottom, top):
    """Via stack over area (a DBox in um) from metal bottom to metal top, each metal covering area."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"a stack goes up: {bottom} to {top}")
    for index in range(low, high + 1):
        box(layout, cell, METALS[index], area)
    for index in range(low, high):
        via = VIAS[index]
        size, space, below, above = VIA_RULES[via]
        margin = max(below, above)
        _array(layout, cell, via, area.enlarged(-margin, -margin), size, space)
    return area


def label(layout, cell, name, metal, where):
    """Port text on the metal's label datatype in the top cell."""
    text = db.DText(name, db.DTrans(where.x, where.y))
    cell.shapes(layer(layout, metal, kit.LABEL_DATATYPE)).insert(text)
    return text
