"""The sp rows at every corner on the extracted netlist that keeps its route inductors."""

import argparse
import fnmatch
import sys
from pathlib import Path

from .. import ngspice
from .. import spec as spec_reader
from . import BenchDataError, gain_peak, sp_post

ROOT = Path(__file__).resolve().parents[2]

# rows of the sp bench, by the figure that judges them
ROWS = {"s11": "s11_max_db", "gain": "av_min_db", "s12": "s12_max_db"}


# Signoff's pex check refuses L and K elements, so the netlist it judges has the route
# inductors shorted, and this runs the same bench on the one that keeps them.
def simulate(netlist, spec, benches, folder):
    """Figures of the sp bench and the gain peak (GHz) at every corner of the spec, one run folder each."""
    body = ngspice.bench_body((Path(benches) / "sp.spice").read_text())
    jobs = [dict(body=body, folder=Path(folder) / corner.name, corner=corner, title=f"{spec.block} sp with routes",
                 includes=[ROOT / "models" / "inductor2.lib", Path(netlist)]) for corner in spec.corners]
    figures = {}
    for corner, result in zip(spec.corners, ngspice.run_all(jobs)):
        input_two_port, single_ended, frequency, pins = sp_post.read_run(result.folder)
        figures[corner.name] = sp_post.figures(input_two_port, single_ended, frequency, pins)
        figures[corner.name]["peak_ghz"] = gain_peak.run(result.folder)[0] / 1e9
    return figures


def judge(figures, spec, pending=()):
    """(row, corner, value, limit, pending) of every row that the figures miss, worst corner first per row."""
    found = []
    for row_name, figure in ROWS.items():
        row = spec.rows[row_name]
        misses = []
        for corner in row.corners:
            if corner not in figures or figure not in figures[corner]:
                raise BenchDataError(f"no {figure} at {corner}")
            value = figures[corner][figure]
            if row.max is not None and value > row.max:
                misses.append((value - row.max, corner, value, row.max))
            if row.min is not None and value < row.min:
                misses.append((row.min - value, corner, value, row.min))
        held = any(fnmatch.fnmatchcase(f"{spec.block}:spec:{row_name}", key) for key in pending)
        for _, corner, value, limit in sorted(misses, reverse=True):
            found.append((row_name, corner, value, limit, held))
    return found


def pending_keys(path):
    """The keys of a pending list, one row a line."""
    keys = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="specs/BLOCK.toml")
    parser.add_argument("netlist", help="the extracted netlist with its route inductors")
    parser.add_argument("--benches", help="folder of the netlisted benches (default build/BLOCK/benches)")
    parser.add_argument("--runs", help="folder for the runs (default build/BLOCK/routed)")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        spec = spec_reader.load(args.spec)
        if not Path(args.netlist).is_file():
            raise BenchDataError(f"no netlist {args.netlist}")
        pending = pending_keys(args.pending)
        figures = simulate(args.netlist, spec, args.benches or f"build/{spec.block}/benches",
                           args.runs or f"build/{spec.block}/routed")
        found = judge(figures, spec, pending)
    except (spec_reader.SpecError, BenchDataError, ngspice.NgspiceError, OSError) as error:
        print(f"routed: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':<12}{'gain dB':>9}{'S11 dB':>9}{'S12 dB':>9}{'K':>7}{'peak GHz':>10}")
    for corner, values in figures.items():
        print(f"{corner:<12}{values['av_min_db']:>9.2f}{values['s11_max_db']:>9.2f}{values['s12_max_db']:>9.2f}"
              f"{values['k_min']:>7.2f}{values['peak_ghz']:>10.4f}")
    for row, corner, value, limit, held in found:
        state = "pending" if held else "missed"
        print(f"routed: {row} {state} at {corner}, {value:.2f} against {limit:g}")
    failed = [miss for miss in found if not miss[4]]
    print(f"routed: {'FAIL' if failed else 'PASS'} {args.netlist}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
