#!/usr/bin/env python3
"""Spacing of wide metal lines in a built layout: run as `rules/wide_space.py GDS [--rule NAME ...] [--top CELL]`."""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from guard_check import Parser, Unchecked, load  # noqa: E402

from violet_match.kits import ihp_sg13g2 as kit  # noqa: E402

WINDOW = 5.0   # um beyond the rule's space, out to which pairs are looked for, for the nearest one


def drawn(layout, top, name):
    """The drawing datatype of a layer, merged, or None when the file has no such layer."""
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


def wide_part(region, width):
    """Parts of the region wider than width (dbu), so a line of exactly width is not wide: an opening by width / 2."""
    half = width // 2
    if width % 2:
        raise Unchecked(f"width threshold {width} dbu is odd, the opening needs it even")
    return region.sized(-half).sized(half) & region


# KLayout only finds the facing edges here, on the metal alone, so two wide lines and a notch in one
# wide shape are found as well as a narrow line beside a wide one. The gap and the run are taken from
# the coordinates, the run along the parts of either edge that lie on a wide line.
def overlap(edge, other):
    """Length (dbu) of edge that other covers when projected onto it."""
    length = math.hypot(edge.dx(), edge.dy())
    if length == 0:
        return 0.0
    ux, uy = edge.dx() / length, edge.dy() / length
    ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def gap_and_run(pair, wide_edges):
    """Perpendicular gap and wide parallel run (dbu) of two facing edges; run 0 when they are not parallel."""
    first, second = pair.first, pair.second
    length = math.hypot(first.dx(), first.dy())
    if length == 0 or first.dx() * second.dy() - first.dy() * second.dx() != 0:
        return pair.distance(), 0.0
    gap = abs((second.p1.x - first.p1.x) * first.dy() - (second.p1.y - first.p1.y) * first.dx()) / length
    run = 0.0
    for edge, other in ((first, second), (second, first)):
        for part in (db.Edges([edge]) & wide_edges).each():
            run = max(run, overlap(part, other))
    return gap, run


def measure(layout, top, rule):
    """Violations as (gap, run, box) and the summary line of one rule; raises Unchecked if its layer is missing."""
    name, width, run_limit, space = kit.WIDE_SPACE[rule]
    metal = drawn(layout, top, name)
    number, datatype = kit.LAYERS[name]
    if metal is None or metal.is_empty():
        raise Unchecked(f"{top.name} has no {name} ({number}/{datatype}), which {rule} needs")
    dbu = layout.dbu
    width_dbu, run_dbu, space_dbu = (round(value / dbu) for value in (width, run_limit, space))
    source = metal
    excluded = kit.WIDE_SPACE_EXCLUDED.get(rule)
    if excluded:
        marker = drawn(layout, top, excluded)
        if marker is not None:
            source = metal - marker
    wide = wide_part(source, width_dbu)
    # edges of the metal that bound a wide line, whichever way they run
    wide_edges = metal.edges() & wide.edges()
    # space_check covers notches inside one shape as well as pairs of shapes
    pairs = metal.space_check(round((space + WINDOW) / dbu), True, db.Metrics.Projection)
    seen = {}
    for pair in pairs.each():
        gap, run = gap_and_run(pair, wide_edges)
        if run <= run_dbu:
            continue
        key = (pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top)
        seen[key] = (gap, run, pair.bbox())
    found = sorted(seen.values(), key=lambda item: (item[0], item[2].left, item[2].bottom))
    violations = [item for item in found if item[0] < space_dbu - 1e-9]
    lines = []
    for gap, run, box in violations:
        centre = box.center()
        lines.append(f"wide_space: {rule} violated: {name} lines {gap * dbu:.3f} um apart over a run of "
                     f"{run * dbu:.3f} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), limit {space:g} um")
    where = f" outside {excluded}" if excluded else ""
    shapes = metal.count()
    head = (f"wide_space: {rule}: {shapes} {name} shape{'' if shapes == 1 else 's'} measured, "
            f"{wide.count()} wider than {width:g} um{where}, "
            f"{len(violations)} violation{'' if len(violations) == 1 else 's'}; ")
    if found:
        gap, run, box = found[0]
        centre = box.center()
        head += (f"nearest {gap * dbu:.3f} um over a run of {run * dbu:.3f} um at "
                 f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), margin {(gap - space_dbu) * dbu:.3f} um of {space:g} um")
    else:
        head += (f"no pair with a run over {run_limit:g} um within {space + WINDOW:g} um, "
                 f"margin over {WINDOW:g} um of {space:g} um")
    lines.append(head)
    return violations, lines


def main(argv=None):
    parser = Parser(description="Measure the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--rule", action="append", help=f"one of {', '.join(kit.WIDE_SPACE)} (default: all)")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    try:
        args = parser.parse_args(argv)
        rules = args.rule or list(kit.WIDE_SPACE)
        unknown = [rule for rule in rules if rule not in kit.WIDE_SPACE]
        if unknown:
            raise Unchecked(f"unknown rule {', '.join(unknown)} (known: {', '.join(kit.WIDE_SPACE)})")
        layout, top = load(args.gds, args.top)
        results = [measure(layout, top, rule) for rule in rules]
    except Unchecked as error:
        print("wide_space: layout not checked: " + " ".join(str(error).split()), file=sys.stderr)
        return 2
    # anything else is a fault of the script or of klayout, never a pass
    except Exception as error:
        print(f"wide_space: layout not checked: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    count = 0
    for violations, lines in results:
        count += len(violations)
        print("\n".join(lines))
    if count:
        print(f"wide_space: FAIL {args.gds}: {count} violation{'' if count == 1 else 's'}")
        return 1
    print(f"wide_space: PASS {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
