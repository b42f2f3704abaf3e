#!/usr/bin/env python3
"""LU.b (N+ Activ to the nearest vss tie) in a built layout: run as `rules/latchup.py GDS [--top CELL]`."""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from guard_check import Extraction, Parser, Unchecked, load, names  # noqa: E402

from violet_match.kits import ihp_sg13g2 as kit  # noqa: E402

RULE = "LU.b"
LIMIT = kit.RULES[RULE]   # um, kit rule document section 7.2
SUPPLY = "vss"
DISK_POINTS = 256
# layers without which no shape or tie can be found
NEEDED = ("Activ", "pSD", "Cont", "Metal1")


class Failed(Exception):
    """A shape lies too far from every vss tie."""


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def um(value, dbu):
    return f"{value * dbu:.3f}"


def um_box(box, dbu):
    dbox = box.to_dtype(dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f})-({dbox.right:.3f}, {dbox.top:.3f}) um"


# The ties are grown by a 256-gon inscribed in the circle, so a grown tie falls short of the true
# radius by at most 1.5 nm at 20 um. A shape can then read 1.5 nm too far, never too near.
def disk(radius):
    """A 256-gon inside the circle of this radius (dbu) about the origin, its corners rounded towards the centre."""
    points = []
    for index in range(DISK_POINTS):
        angle = 2 * math.pi * index / DISK_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    """Every point within radius (dbu) of a tie, short by at most 1.5 nm per 20 um."""
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def uncovered(shape, ties, radius):
    """The part of the shape farther than radius from every tie."""
    return db.Region(shape) - reach(ties, radius)


def farthest(shape, ties, limit):
    """The least radius (dbu) at which the grown ties cover the shape, by bisection to 1 nm, and a point that needs it.

    Ties farther from the shape's box than the upper bound of the bisection cannot be the nearest
    to any point of the shape, so they are cut away first.
    """
    box = shape.bbox()
    low, high = 0, limit
    if not uncovered(shape, ties, high).is_empty():
        span = ties.bbox() + box
        high = max(limit, int(math.hypot(span.width(), span.height())) + 1)
    local = ties & db.Region(box.enlarged(high + 1, high + 1))
    if local.is_empty():
        local = ties
    if not uncovered(shape, local, high).is_empty():
        raise Unchecked(f"bisection did not start: the shape at {box} (dbu) is not covered at the layout's diagonal")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(shape, local, middle).is_empty():
            high = middle
        else:
            low = middle
    rest = uncovered(shape, local, low)
    point = rest.bbox().center() if not rest.is_empty() else box.center()
    return high, point


def nplus(extraction_layout, top):
    """N+ Activ inside PWell: Activ without pSD, outside NWell and PWellBlock, merged."""

    def drawn(name):
        number, datatype = kit.LAYERS[name]
        index = extraction_layout.find_layer(number, datatype)
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    return (drawn("Activ") - drawn("pSD") - drawn("NWell") - drawn("PWellBlock")).merged()


# A p+ tap that no metal joins to vss holds the substrate at no potential, so it is no tie.
def vss_ties(extraction):
    """The merged ptap shapes that metal joins to vss, and those it does not."""
    joined, loose = db.Region(), []
    for polygon in extraction.ptap.merged().each():
        if SUPPLY in names(extraction.net_at(extraction.ptap, polygon)):
            joined.insert(polygon)
        else:
            loose.append(polygon)
    return joined, loose


def check(layout, top):
    """Report lines, then the summary; raises Failed with them when a shape is too far."""
    for name in NEEDED:
        number, datatype = kit.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None or top.bbox_per_layer(index).empty():
            raise Unchecked(f"{top.name} has no {name} ({number}/{datatype}), which {RULE} needs")
    shapes = list(nplus(layout, top).each())
    if not shapes:
        raise Unchecked(f"{top.name} has no N+ Activ inside PWell, so {RULE} has nothing to measure")
    try:
        extraction = Extraction(layout, top)
    except RuntimeError as error:
        raise Unchecked(f"extraction of {top.name} failed: {error}") from None
    if SUPPLY not in extraction.net_names():
        raise Unchecked(f"no net in {top.name} is labelled {SUPPLY}, so no tie can be told to be on it")
    ties, loose = vss_ties(extraction)
    dbu = layout.dbu
    limit = round(LIMIT / dbu)
    lines = [f"latchup: ptap at {um_box(polygon.bbox(), dbu)} is joined to no {SUPPLY} metal, not counted as a tie"
             for polygon in loose]
    if ties.is_empty():
        lines += [f"latchup: {RULE} N+ Activ at {um_box(shape.bbox(), dbu)}: no ptap in {top.name} is joined to {SUPPLY}"
                  for shape in shapes]
        lines.append(f"latchup: {len(shapes)} N+ Activ shapes measured, {len(loose)} ptap shapes, none on {SUPPLY}: "
                     f"{plural(len(shapes), 'violation')} of {RULE}")
        raise Failed("\n".join(lines))

    measured = [(farthest(shape, ties, limit), shape) for shape in shapes]
    violations = 0
    for (distance, point), shape in measured:
        if distance > limit:
            violations += 1
            lines.append(f"latchup: {RULE} violated: N+ Activ at {um_box(shape.bbox(), dbu)} reaches "
                         f"{um(distance, dbu)} um from the nearest {SUPPLY} tie, at its point ({um(point.x, dbu)}, {um(point.y, dbu)}), "
                         f"limit {LIMIT:g} um")
    (worst, point), shape = max(measured, key=lambda item: item[0][0])
    lines.append(f"latchup: {len(shapes)} N+ Activ shapes measured against {ties.count()} {SUPPLY} ties, "
                 f"{plural(violations, 'violation')}; worst {um(worst, dbu)} um at ({um(point.x, dbu)}, {um(point.y, dbu)}) "
                 f"in {um_box(shape.bbox(), dbu)}, margin {um(limit - worst, dbu)} um of {LIMIT:g} um")
    if violations:
        raise Failed("\n".join(lines))
    return "\n".join(lines)


def main(argv=None):
    parser = Parser(description=f"Measure {RULE}: N+ Activ to the nearest vss-joined ptap.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    try:
        args = parser.parse_args(argv)
        layout, top = load(args.gds, args.top)
        report = check(layout, top)
    except Unchecked as error:
        print("latchup: layout not checked: " + " ".join(str(error).split()), file=sys.stderr)
        return 2
    except Failed as error:
        print(error)
        print(f"latchup: FAIL {args.gds}")
        return 1
    # anything else is a fault of the script or of klayout, never a pass
    except Exception as error:
        print(f"latchup: layout not checked: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print(report)
    print(f"latchup: PASS {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
