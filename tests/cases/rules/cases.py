"""Writes the small GDS layouts that the tests give rules/latchup.py, rules/wide_space.py and rules/nwell_tie.py."""

import sys
from pathlib import Path

import klayout.db as db

from violet_match.kits import ihp_sg13g2 as kit

DBU = 0.001
PSD_ENCLOSURE = kit.RULES["pSD.c1"]
CONT = kit.RULES["Cnt.a"]
CONT_ENCLOSURE = kit.RULES["Cnt.c"]

# least line widths, kit rule document sections 5.16, 5.17 and 5.25
MIN_WIDTH = {"Metal1": 0.16, **{f"Metal{n}": 0.20 for n in range(2, 6)}, "TopMetal2": 2.0}

# the wide line runs on past both ends of its neighbour by this much
OVERHANG = 1.0

WIDE_KINDS = ("close", "apart", "narrow", "short")
BOTH_KINDS = ("both_close", "both_apart", "both_short", "both_apart_short")
NOTCH_KINDS = ("notch_close", "notch_apart", "notch_short")


class Sketch:
    """One top cell drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("top")

    def box(self, name, left, bottom, right, top, datatype=None):
        number, drawing = kit.LAYERS[name]
        index = self.layout.layer(number, drawing if datatype is None else datatype)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, name, text, x, y):
        index = self.layout.layer(kit.LAYERS[name][0], kit.LABEL_DATATYPE)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


# latchup pieces

def nplus(sketch, left, bottom, right, top):
    sketch.box("Activ", left, bottom, right, top)


def tie(sketch, boxes, joined=True, label="vss"):
    """A ptap made of the boxes, contacted in the corner of the first; Metal1 and a label join it when asked."""
    for left, bottom, right, top in boxes:
        sketch.box("Activ", left, bottom, right, top)
        sketch.box("pSD", left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE, right + PSD_ENCLOSURE, top + PSD_ENCLOSURE)
    left, bottom, right, top = boxes[0]
    x, y = left + CONT_ENCLOSURE, bottom + CONT_ENCLOSURE
    sketch.box("Cont", x, y, x + CONT, y + CONT)
    if joined:
        sketch.box("Metal1", left, bottom, right, top)
        if label:
            sketch.label("Metal1", label, x + CONT / 2, y + CONT / 2)


def latchup_cases():
    sketches = {}

    # one square of N+, the tie's near edge 19.9 or 20.1 um from its far edge
    for name, gap in (("lu_near", 19.9), ("lu_far", 20.1)):
        sketch = Sketch()
        nplus(sketch, 0, 0, 1, 1)
        tie(sketch, [(gap, -1, gap + 1, 2)])
        sketches[name] = sketch

    # a tap with a contact but no metal, and vss on a Metal1 strip that touches nothing
    sketch = Sketch()
    nplus(sketch, 0, 0, 1, 1)
    tie(sketch, [(5, -1, 6, 2)], joined=False)
    sketch.box("Metal1", -10, 10, -5, 10.5)
    sketch.label("Metal1", "vss", -7.5, 10.25)
    sketches["lu_loose"] = sketch

    # two shapes 24 and 28 um from a tall tie, in either order
    for name, lower, upper in (("lu_worst_upper", 24, 28), ("lu_worst_lower", 28, 24)):
        sketch = Sketch()
        tie(sketch, [(0, -5, 1, 16)])
        nplus(sketch, -lower, 0, -lower + 1, 1)
        nplus(sketch, -upper, 10, -upper + 1, 11)
        sketches[name] = sketch

    # A strip inside a U of tap is nearest to the legs at its ends, so its
    # farthest points lie on the middle of the strip, at 19.5 um.
    sketch = Sketch()
    nplus(sketch, 0, 0, 38, 1)
    tie(sketch, [(-1, -25, -0.5, 2), (38.5, -25, 39, 2), (-1, -25, 39, -24.5)])
    sketches["lu_bend"] = sketch

    # layouts that cannot be checked
    sketch = Sketch()
    tie(sketch, [(0, 0, 1, 1)])
    sketches["lu_no_nplus"] = sketch

    sketch = Sketch()
    nplus(sketch, 0, 0, 1, 1)
    tie(sketch, [(5, -1, 6, 2)], label=None)
    sketches["lu_no_label"] = sketch

    return sketches


# wide-space pieces

def lines(sketch, name, width, space, run, narrow, y=0):
    """A line of the given width, and above it a line of width narrow and length run, space apart."""
    sketch.box(name, 0, y, run + 2 * OVERHANG, y + width)
    bottom = y + width + space
    sketch.box(name, OVERHANG, bottom, OVERHANG + run, bottom + narrow)


def staggered(sketch, name, width, space, run, y=0):
    """Two lines of one width, space apart, the upper one shifted right so that they face over run."""
    length = run + 2 * OVERHANG
    sketch.box(name, 0, y, length, y + width)
    bottom = y + width + space
    sketch.box(name, length - run, bottom, 2 * length - run, bottom + width)


def notched(sketch, name, width, space, depth):
    """A U of two legs of the given width, space apart, joined below by a base as tall as they are wide."""
    sketch.box(name, 0, 0, 2 * width + space, width)
    for left in (0, width + space):
        sketch.box(name, left, 0, left + width, width + depth)


def wide_geometry(rule, kind):
    """Width of the wide line or lines, space and run of one wide-space case."""
    _, width, run, space = kit.WIDE_SPACE[rule]
    step = 0.01
    # the two-wide-line and notch kinds take the geometry named after their prefix
    if kind.startswith(("both_", "notch_")):
        kind = kind.split("_", 1)[1]
    return {
        "close": (width + step, space - step, run + step),
        "apart": (width + step, space + step, run + step),
        "narrow": (width - step, space - step, run + step),
        "short": (width + step, space - step, run - step),
        "apart_short": (width + step, space + step, run - step),
    }[kind]


def wide_cases():
    sketches = {}
    for rule, (name, *_) in kit.WIDE_SPACE.items():
        for kind in WIDE_KINDS:
            sketch = Sketch()
            lines(sketch, name, *wide_geometry(rule, kind), MIN_WIDTH[name])
            sketches[f"{rule}_{kind}"] = sketch
        for kind in BOTH_KINDS:
            sketch = Sketch()
            staggered(sketch, name, *wide_geometry(rule, kind))
            sketches[f"{rule}_{kind}"] = sketch
        for kind in NOTCH_KINDS:
            sketch = Sketch()
            notched(sketch, name, *wide_geometry(rule, kind))
            sketches[f"{rule}_{kind}"] = sketch

    # the pair that a fault draw at review reduced to: two Metal2 lines 1.0 um wide and 10 um long, 0.23 um apart
    sketch = Sketch()
    sketch.box("Metal2", 0, 0, 10, 1)
    sketch.box("Metal2", 0, 1.23, 10, 2.23)
    sketches["M2.e_both_1um"] = sketch

    # two wide TopMetal2 lines too close, both inside a spiral's IND box
    name, width, run, space = kit.WIDE_SPACE["TM2.bR"]
    sketch = Sketch()
    lines(sketch, name, width + 0.01, space - 0.01, run + 0.01, width + 0.01)
    sketch.box("IND", -1, -1, run + 2 * OVERHANG + 1, 2 * width + space + 1)
    sketches["TM2.bR_ind"] = sketch

    # M1.e pairs 0.15 and 0.20 um apart, in either order
    for name, lower, upper in (("M1.e_worst_lower", 0.15, 0.20), ("M1.e_worst_upper", 0.20, 0.15)):
        sketch = Sketch()
        lines(sketch, "Metal1", 0.31, lower, 1.01, MIN_WIDTH["Metal1"])
        lines(sketch, "Metal1", 0.31, upper, 1.01, MIN_WIDTH["Metal1"], y=20)
        sketches[name] = sketch

    # M2.e pairs of two wide lines 0.21 and 0.23 um apart, in either order
    for name, lower, upper in (("M2.e_both_worst_lower", 0.21, 0.23), ("M2.e_both_worst_upper", 0.23, 0.21)):
        sketch = Sketch()
        staggered(sketch, "Metal2", 0.4, lower, 1.01)
        staggered(sketch, "Metal2", 0.4, upper, 1.01, y=20)
        sketches[name] = sketch
    return sketches


# NWell pieces

# NW.a, the least NWell width, as in the review's floating well under C_dec
NW_A = 0.62


def ntap(sketch, left, bottom, contact=True, metal=True, label="vdd"):
    """A 1 um square of N+ Activ with one contact in its corner, Metal1 over it and a label, as asked."""
    sketch.box("Activ", left, bottom, left + 1, bottom + 1)
    x, y = left + CONT_ENCLOSURE, bottom + CONT_ENCLOSURE
    if contact:
        sketch.box("Cont", x, y, x + CONT, y + CONT)
    if metal:
        sketch.box("Metal1", left, bottom, left + 1, bottom + 1)
        if label:
            sketch.label("Metal1", label, x + CONT / 2, y + CONT / 2)


def well(sketch, left, bottom, **tap):
    """A 3 um NWell square with an ntap in its middle."""
    sketch.box("NWell", left, bottom, left + 3, bottom + 3)
    ntap(sketch, left + 1, bottom + 1, **tap)


def supply_strip(sketch, name="vdd"):
    """A labelled Metal1 strip that touches nothing, so the layout has a supply net."""
    sketch.box("Metal1", -10, 10, -5, 10.5)
    sketch.label("Metal1", name, -7.5, 10.25)


def nwell_cases():
    sketches = {}

    for name in ("vdd", "vss"):
        sketch = Sketch()
        well(sketch, 0, 0, label=name)
        sketches[f"nw_tied_{name}"] = sketch

    # one well on each supply
    sketch = Sketch()
    well(sketch, 0, 0, label="vdd")
    well(sketch, 10, 0, label="vss")
    sketches["nw_tied_both"] = sketch

    # the tap's Metal1 goes up through Via1 to a Metal2 line that carries the label 20 um away
    sketch = Sketch()
    well(sketch, 0, 0, label=None)
    sketch.box("Via1", 1.4, 1.4, 1.59, 1.59)
    sketch.box("Metal2", 1.3, 1.3, 22, 1.7)
    sketch.label("Metal2", "vdd", 21.5, 1.5)
    sketches["nw_tied_up"] = sketch

    # a tied well and, 10 um aside, the review's bare NWell square
    sketch = Sketch()
    well(sketch, 0, 0)
    sketch.box("NWell", 10, 0, 10 + NW_A, NW_A)
    sketches["nw_floating"] = sketch

    # a tap on metal without a label, on ibias, without contact or without Metal1
    for name, tap in (("nw_unlabelled", {"label": None}), ("nw_signal", {"label": "ibias"}),
                      ("nw_no_contact", {"contact": False}), ("nw_no_metal", {"metal": False})):
        sketch = Sketch()
        well(sketch, 0, 0, **tap)
        supply_strip(sketch)
        sketches[name] = sketch

    # only p+ Activ in the well, contacted and on vdd, which makes no tie
    sketch = Sketch()
    well(sketch, 0, 0)
    sketch.box("pSD", 0.9, 0.9, 2.1, 2.1)
    sketches["nw_pplus_only"] = sketch

    # two taps in one well, one on vdd and one on an unlabelled net
    sketch = Sketch()
    sketch.box("NWell", 0, 0, 6, 3)
    ntap(sketch, 1, 1)
    ntap(sketch, 4, 1, label=None)
    sketches["nw_one_loose"] = sketch

    # a tap on ibias with no supply label anywhere
    sketch = Sketch()
    well(sketch, 0, 0, label="ibias")
    sketches["nw_no_supply"] = sketch
    return sketches


def write(folder):
    """Write every case into folder; returns the paths by case name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sketches = {**latchup_cases(), **wide_cases(), **nwell_cases()}

    sketch = Sketch()
    sketch.box("GatPoly", 0, 0, 1, 1)
    sketches["gatpoly_only"] = sketch

    paths = {name: sketch.write(folder / f"{name}.gds") for name, sketch in sketches.items()}
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_text("not a layout\n")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTDIR")
    for path in write(sys.argv[1]).values():
        print(path)
