#!/usr/bin/env python3
"""Every NWell tied to a supply through an ntap: run as `rules/nwell_tie.py GDS [--supply NET ...] [--top CELL]`."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from guard_check import Extraction, Parser, Unchecked, load, names  # noqa: E402

from violet_match.kits import ihp_sg13g2 as kit  # noqa: E402

SUPPLIES = ("vdd", "vss")


class Failed(Exception):
    """A well holds no ntap that metal joins to a supply."""


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def um_box(box, dbu):
    dbox = box.to_dtype(dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f})-({dbox.right:.3f}, {dbox.top:.3f}) um"


def drawn(layout, top, name):
    number, datatype = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def nactiv(layout, top):
    """N+ Activ off the gate poly, which inside a well is its ntap, as the kit's LVS deck derives it."""
    return drawn(layout, top, "Activ") - drawn(layout, top, "pSD") - drawn(layout, top, "GatPoly")


def tap_nets(extraction, tap):
    """The nets on the Metal1 over the tap's contacts; None when it has no contact, [] when none carries Metal1."""
    contacts = extraction.cont.inside(db.Region(tap))
    if contacts.is_empty():
        return None
    covered = contacts.interacting(extraction.metals["Metal1"])
    nets = {}
    for polygon in covered.each():
        net = extraction.net_at(extraction.cont, polygon)
        if net is not None:
            nets[net.cluster_id] = net
    return list(nets.values())


def describe(nets, supplies):
    """Why a tap ties its well to no supply, or None when it does."""
    if nets is None:
        return "has no contact"
    if not nets:
        return "has no Metal1 on its contacts"
    found = set()
    for net in nets:
        found |= names(net)
    if found & supplies:
        return None
    if not found:
        return "is on an unlabelled net"
    return f"is on {', '.join(sorted(found))}, not on {' or '.join(sorted(supplies))}"


def check(layout, top, supplies):
    """Report lines, then the summary; raises Failed with them when a well floats."""
    dbu = layout.dbu
    shapes = list(drawn(layout, top, "NWell").merged().each())
    supply_text = " or ".join(sorted(supplies))
    if not shapes:
        return "nwell_tie: 0 NWell shapes measured, 0 ntaps on 0 nets, 0 floating wells"

    try:
        extraction = Extraction(layout, top)
    except RuntimeError as error:
        raise Unchecked(f"extraction of {top.name} failed: {error}") from None
    if not extraction.net_names() & supplies:
        raise Unchecked(f"no net in {top.name} is labelled {supply_text}, so no tap can be told to be on a supply")

    diffusion = nactiv(layout, top)
    lines, floating, tap_count, seen, supplied = [], 0, 0, set(), set()
    for well in shapes:
        where = um_box(well.bbox(), dbu)
        taps = list((diffusion & db.Region(well)).merged().each())
        tap_count += len(taps)
        tied = 0
        for tap in taps:
            nets = tap_nets(extraction, tap)
            seen |= {net.cluster_id for net in nets or []}
            reason = describe(nets, supplies)
            if reason is None:
                tied += 1
                for net in nets:
                    supplied |= names(net) & supplies
            else:
                lines.append(f"nwell_tie: ntap at {um_box(tap.bbox(), dbu)} in the NWell at {where} {reason}")
        if not taps:
            floating += 1
            lines.append(f"nwell_tie: NWell at {where} floats, it holds no ntap")
        elif not tied:
            floating += 1
            lines.append(f"nwell_tie: NWell at {where} floats, no ntap in it is joined to {supply_text}")

    on = f", {', '.join(sorted(supplied))} among them" if supplied else ""
    lines.append(f"nwell_tie: {plural(len(shapes), 'NWell shape')} measured, {plural(tap_count, 'ntap')} "
                 f"on {plural(len(seen), 'net')}{on}, {plural(floating, 'floating well')}")
    if floating:
        raise Failed("\n".join(lines))
    return "\n".join(lines)


def main(argv=None):
    parser = Parser(description="Check that every NWell holds an ntap that metal joins to a supply.")
    parser.add_argument("gds")
    parser.add_argument("--supply", action="append",
                        help=f"a supply net's label, repeated for each (default: {', '.join(SUPPLIES)})")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    try:
        args = parser.parse_args(argv)
        supplies = {name.lower() for name in args.supply or SUPPLIES}
        if any(not name or any(ch.isspace() or ch == "," for ch in name) for name in supplies):
            raise Unchecked(f"a supply must be one net label, got {sorted(supplies)}")
        layout, top = load(args.gds, args.top)
        report = check(layout, top, supplies)
    except Unchecked as error:
        print("nwell_tie: layout not checked: " + " ".join(str(error).split()), file=sys.stderr)
        return 2
    except Failed as error:
        print(error)
        print(f"nwell_tie: FAIL {args.gds}")
        return 1
    # anything else is a fault of the script or of klayout, never a pass
    except Exception as error:
        print(f"nwell_tie: layout not checked: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print(report)
    print(f"nwell_tie: PASS {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
