"""The violet-match command."""

import argparse
import json
import sys
from pathlib import Path

from . import extract, gmid, ngspice, spec as spec_reader
from .benches import BenchDataError
from .topologies import get as topology

ROOT = Path(__file__).resolve().parents[1]


def size(argv):
    parser = argparse.ArgumentParser(prog="violet-match size", description="Size a block from its spec file.")
    parser.add_argument("spec", help="specs/BLOCK.toml")
    parser.add_argument("--out", help="design file to write (default designs/BLOCK.json)")
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables, built when missing")
    parser.add_argument("--benches", help="folder of the netlisted benches (default build/BLOCK/benches)")
    parser.add_argument("--runs", help="folder for the ngspice runs (default build/BLOCK/size)")
    parser.add_argument("--start", help="a design file whose recorded parasitics and offsets the sizing starts from "
                                        "(default: none, the floorplan's route inductance alone)")
    parser.add_argument("--move", nargs=2, type=float, metavar=("FINGERS", "CURRENT"),
                        help="start from the equations' first design with its finger count and its pair current "
                             "per finger scaled by these factors, for studying the loop's convergence")
    args = parser.parse_args(argv)

    try:
        spec = spec_reader.load(args.spec)
    except spec_reader.SpecError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    benches = Path(args.benches or f"build/{spec.block}/benches")
    missing = [bench for bench in ("op", "sp", "noise") if not (benches / f"{bench}.spice").is_file()]
    if missing:
        print(f"size: no {', '.join(missing)} bench in {benches}; run make {spec.block} first", file=sys.stderr)
        return 2

    try:
        module = topology(spec.topology)
    except ValueError as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    start = None
    if args.start:
        try:
            start = module.recorded_start(json.loads(Path(args.start).read_text()), spec)
        except (OSError, ValueError) as error:
            print(f"size: {args.start}: {error}", file=sys.stderr)
            return 2
    runner = module.Runner(Path(args.runs or f"build/{spec.block}/size"), benches, [ROOT / "models" / "inductor2.lib"])
    try:
        tables = {corner.name: gmid.table(corner, args.tables) for corner in spec.corners}
        first = module.moved_start(spec, tables, *args.move) if args.move else None
        design = module.size(spec, tables, runner, start=start, first=first,
                             log=lambda line: print(line, flush=True))
    except module.Unmeetable as error:
        print(f"size: {spec.block} cannot be met, {error}; no design file written", file=sys.stderr)
        return 1
    except (ValueError, ngspice.NgspiceError, gmid.TableError, BenchDataError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    if args.start:
        design["origin"] += f", starting from the parasitics and offsets recorded in {args.start}"
    out = Path(args.out or f"designs/{spec.block}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(design, indent=2) + "\n")
    passes = design["passes"]
    state = "converged" if design["converged"] else f"not converged, {len(design['misses'])} misses"
    print(f"{out}: {state} after {passes['layout']} layout passes of at most {passes['layout_cap']}, "
          f"schematic loops of {', '.join(str(count) for count in passes['schematic'])} iterations "
          f"of at most {passes['schematic_cap']}")
    return 0


COMMANDS = {
    "size": size,
    "tables": gmid.main,
    "check-spec": spec_reader.main,
    "extract": extract.main,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: violet-match {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
