"""Spiral inductance sensitivity of a block, from signoff sim on scaled copies of its schematic."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spec

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "spiral_sensitivity.rst"
CORNERS = ("tt", "ss_hot")
BENCHES = ("op", "sp")
SCALES = (0.9, 1.1)
WORKERS = 3
TIMEOUT = 600

# spiral pairs of each block, by instance name
SPIRALS = {"ccc_lna": {"L_s": ("XLs1", "XLs2"), "L_d": ("XLd1", "XLd2")}}

# table columns: figure, heading, format
COLUMNS = (("op.idd_ma", "idd (mA)", "{:.3f}"), ("sp.s11_max_db", "S11 max (dB)", "{:.2f}"),
           ("sp.av_min_db", "gain min (dB)", "{:.2f}"), ("sp.s12_max_db", "S12 max (dB)", "{:.2f}"),
           ("sp.k_min", "K min", "{:.3f}"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})$")
VERDICT = re.compile(r"^(?:row \S+, |Not a sign-off\.|note: )")


class SensitivityError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    label: str
    spiral: str | None = None
    scale: float = 1.0


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str = ""
    stretch: bool = False
    corners: tuple | None = None

    def holds_at(self, corner):
        return self.corners is None or corner in self.corners

    def excess(self, value):
        """How far value lies past the row's limit, or 0 when it meets it."""
        if self.min is not None and value < self.min:
            return self.min - value
        if self.max is not None and value > self.max:
            return value - self.max

        # signoff fails a lone positive max met only by a negative value (a sign error)
        if self.min is None and self.max > 0 and value < 0:
            return -value
        return 0.0

    def limit(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        text = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        if self.corners is not None:
            text += f" at {', '.join(self.corners)}"
        return text


@dataclass(frozen=True)
class Miss:
    row: Row
    variant: str
    corner: str
    value: float
    excess: float


def variants(block):
    if block not in SPIRALS:
        raise SensitivityError(f"no spiral pairs are listed for block {block}")
    found = [Variant("nominal", "nominal")]
    for spiral in SPIRALS[block]:
        for scale in SCALES:
            name = f"{spiral.lower().replace('_', '')}_{round(scale * 100)}"
            found.append(Variant(name, f"{spiral} x{scale:g}", spiral, scale))
    return found


# netlist and config copies

def scale_instances(text, instances, scale):
    """The netlist with lscale on each named inductor2 instance, every one of which must appear once."""
    lines = text.splitlines()
    starts = {name.lower(): [] for name in instances}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in starts:
            starts[words[0].lower()].append(index)

    for name in instances:
        found = starts[name.lower()]
        if len(found) != 1:
            raise SensitivityError(f"instance {name} appears {len(found)} times in the netlist, not once")
        first = last = found[0]
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        statement = " ".join(line.lstrip("+ ") for line in lines[first:last + 1]).lower()
        if "inductor2" not in statement.split():
            raise SensitivityError(f"instance {name} is not an inductor2 spiral")
        if re.search(r"\blscale\s*=", statement):
            raise SensitivityError(f"instance {name} already sets lscale")
        lines[last] += f" lscale={scale:g}"
    return "\n".join(lines) + "\n"


def copy_config(text, block, schematic):
    """The signoff config text with the block's schematic path replaced, and nothing else changed."""
    config = tomllib.loads(text)
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == block]
    if len(cells) != 1 or not isinstance(cells[0].get("schematic"), str):
        raise SensitivityError(f"the config has no single [[cell]] {block} with a schematic path")
    old = cells[0]["schematic"]
    line = re.compile(rf'^(\s*schematic\s*=\s*)"{re.escape(old)}"', re.M)
    copy, count = line.subn(lambda match: f'{match.group(1)}"{schematic}"', text)
    if count != 1:
        raise SensitivityError(f'the config holds schematic = "{old}" {count} times, not once')

    cells[0]["schematic"] = schematic
    if tomllib.loads(copy) != config:
        raise SensitivityError("the config copy differs in more than the schematic path")
    return copy


def write_copies(block, folder):
    netlist = ROOT / "build" / block / f"{block}.spice"
    config = ROOT / "signoff" / f"{block}.toml"
    if not netlist.is_file():
        raise SensitivityError(f"{netlist.relative_to(ROOT)} is missing (make {block})")
    text, config_text = netlist.read_text(), config.read_text()
    folder.mkdir(parents=True, exist_ok=True)

    configs = {}
    for variant in variants(block):
        copy = text
        if variant.spiral is not None:
            copy = scale_instances(text, SPIRALS[block][variant.spiral], variant.scale)
        name = f"{block}_{variant.name}"
        (folder / f"{name}.spice").write_text(copy)
        schematic = (folder / f"{name}.spice").relative_to(ROOT).as_posix()
        configs[variant] = folder / f"{name}.toml"
        configs[variant].write_text(copy_config(config_text, block, schematic))
    return configs


# spec rows

def spec_rows(block):
    """The single-run spec rows on the op and sp benches, from the block's spec file and locked limits."""
    try:
        checked = spec.load(ROOT / "specs" / f"{block}.toml")
    except spec.SpecError as error:
        raise SensitivityError(str(error)) from None
    every = tuple(corner.name for corner in checked.corners)
    rows = [Row(row.name, row.figure, row.min, row.max, row.unit, row.stretch,
                None if row.corners == every else row.corners)
            for row in checked.rows.values() if row.samples is None and row.figure.split(".")[0] in BENCHES]
    if not rows:
        raise SensitivityError(f"{block} has no spec row on the op or sp bench")
    return rows


# signoff runs

def parse(stdout, bench, corner):
    """The figures of one `signoff sim` run; every line must be a figure line or one of its verdicts."""
    head = f"{bench} {corner}: "
    figures = None
    for line in stdout.splitlines():
        if not line.strip():
            continue
        if VERDICT.match(line):
            if ", not measured" in line:
                raise SensitivityError(f"{bench} at {corner}: {line}")
            continue
        if not line.startswith(head) or figures is not None:
            raise SensitivityError(f"{bench} at {corner}: cannot read the line {line!r}")
        figures = {}
        for item in line[len(head):].split(","):
            match = ITEM.match(item.strip())
            if not match or match.group(1) in figures:
                raise SensitivityError(f"{bench} at {corner}: cannot read {item.strip()!r} in {line!r}")
            figures[match.group(1)] = float(match.group(2))
    if figures is None:
        raise SensitivityError(f"{bench} at {corner}: signoff printed no figure line")
    return {f"{bench}.{name}": value for name, value in figures.items()}


def simulate(config, bench, corner):
    command = ["signoff", "sim", config.relative_to(ROOT).as_posix(), bench, "--schematic",
               "--corner", corner, "--samples", "0"]

    # Hold the post scripts' numpy to one thread, because its BLAS takes every core by default
    # and three runs go at a time.
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SensitivityError(f"cannot start signoff: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SensitivityError(f"{' '.join(command)} took more than {TIMEOUT} s") from error

    # exit 1 is a missed row, which is judged here again
    if result.returncode not in (0, 1):
        raise SensitivityError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return parse(result.stdout, bench, corner)


def run_variant(config, bench):
    return {corner: simulate(config, bench, corner) for corner in CORNERS}


def run_all(configs):
    """Figures by (variant, corner). A run folder is per config and bench, so corners run in turn."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(variant, bench): pool.submit(run_variant, config, bench)
                   for variant, config in configs.items() for bench in BENCHES}
        points = {}
        for (variant, bench), future in futures.items():
            for corner, figures in future.result().items():
                points.setdefault((variant, corner), {}).update(figures)
    return [(variant.label, corner, points[(variant, corner)]) for variant in configs for corner in CORNERS]


# judgement

def judge(rows, points):
    """Every row missed at any (variant, corner, figures) point, by row and then worst first."""
    misses = []
    for variant, corner, figures in points:
        for row in rows:
            if not row.holds_at(corner):
                continue
            if row.figure not in figures:
                raise SensitivityError(f"{variant} at {corner}: no figure {row.figure}")
            excess = row.excess(figures[row.figure])
            if excess > 0:
                misses.append(Miss(row, variant, corner, figures[row.figure], excess))
    order = {row.name: index for index, row in enumerate(rows)}
    return sorted(misses, key=lambda miss: (order[miss.row.name], -miss.excess, miss.variant, miss.corner))


def closing(misses):
    binding = [miss for miss in misses if not miss.row.stretch]
    text = "" if binding else "No binding row is missed by any variant at either corner."
    for group in by_row(misses):
        text += sentence(group)
    return text.strip()


def by_row(misses):
    groups = {}
    for miss in misses:
        groups.setdefault(miss.row.name, []).append(miss)
    return groups.values()


def sentence(misses):
    row = misses[0].row
    unit = f" {row.unit}" if row.unit else ""
    points = [f"{miss.variant} at {miss.corner} ({format_value(row.figure, miss.value)}{unit})" for miss in misses]
    listed = points[0] if len(points) == 1 else ", ".join(points[:-1]) + " and " + points[-1]
    order = ", worst first" if len(points) > 1 else ""
    if row.stretch:
        return f" The stretch row {row.name} ({row.figure}, {row.limit()}), which gates nothing, is missed by {listed}{order}."
    return f" The binding row {row.name} ({row.figure}, {row.limit()}) is missed by {listed}{order}."


def format_value(figure, value):
    for column, _, template in COLUMNS:
        if column == figure:
            return template.format(value)
    return f"{value:g}"


# document

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SensitivityError(f"cannot name the commit: {error}") from error
    return head + ("-dirty" if status.strip() else "")


def cell(corner, figure, value, misses):
    text = format_value(figure, value)
    missed = [miss.row for miss in misses if miss.corner == corner and miss.row.figure == figure]
    if any(not row.stretch for row in missed):
        text += " (missed)"
    elif missed:
        text += " (missed, stretch)"
    return text


def document(block, rows, points, misses, stamp):
    spirals = SPIRALS[block]
    names = " and ".join(f"{spiral} ({' and '.join(instances)})" for spiral, instances in spirals.items())
    title = f"Spiral sensitivity of {block}"
    scales = " and ".join(f"{scale:g}" for scale in SCALES)
    paragraphs = [
        f"The spirals of {block} use our own lumped model (doc/inductor_model.rst), which no field solver "
        "backs. To see how far the design moves if their inductance is off, the series inductance of one "
        f"spiral pair at a time is scaled by {scales} through the model's ``lscale`` parameter, on both "
        f"instances of {names}. The design itself is unchanged. The {' and '.join(BENCHES)} benches run on "
        f"the schematic netlist at {' and '.join(CORNERS)} through ``signoff sim``, without mismatch samples.",
        f"This file is generated by ``violet_match/sensitivity.py`` (``python -m violet_match.sensitivity "
        f"{block}``) from ``make figures``, and the figures below come from its run at commit {stamp}. The "
        f"netlist copies and their signoff configs are placed in build/{block}/sensitivity/.",
        f"A value marked missed lies outside a row of signoff/{block}.limits.toml, without mismatch, that holds "
        "at its corner. The first line of the table gives the limits, and stretch rows gate nothing. The "
        "supply current does not move with the spirals, because their series inductance plays no part at DC.",
    ]
    lines = [title, "=" * len(title), ""]
    for paragraph in paragraphs:
        lines += [*wrap(paragraph), ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Variant", "     - Corner"]
    lines += [f"     - {heading}" for _, heading, _ in COLUMNS]

    limits = []
    for figure, _, _ in COLUMNS:
        held = [row.limit() + (" (stretch)" if row.stretch else "") for row in rows if row.figure == figure]
        limits.append(", ".join(held) if held else "none")
    lines += ["   * - limit", "     -"] + [f"     - {limit}" for limit in limits]

    for variant, corner, figures in points:
        point_misses = [miss for miss in misses if miss.variant == variant]
        lines += [f"   * - {variant}", f"     - {corner}"]
        lines += [f"     - {cell(corner, figure, figures[figure], point_misses)}" for figure, _, _ in COLUMNS]

    lines += ["", *wrap(closing(misses)), ""]
    return "\n".join(lines)


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def check_figures(points):
    for variant, corner, figures in points:
        for figure, _, _ in COLUMNS:
            if figure not in figures:
                raise SensitivityError(f"{variant} at {corner}: no figure {figure}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="violet-match sensitivity", description=__doc__.splitlines()[0])
    parser.add_argument("block")
    args = parser.parse_args(argv)
    try:
        stamp = commit()
        rows = spec_rows(args.block)
        configs = write_copies(args.block, ROOT / "build" / args.block / "sensitivity")
        points = run_all(configs)
        check_figures(points)
        misses = judge(rows, points)
        DOC.write_text(document(args.block, rows, points, misses, stamp))
    except (SensitivityError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 2

    for variant, corner, figures in points:
        values = ", ".join(f"{figure}={figures[figure]:g}" for figure, _, _ in COLUMNS)
        print(f"sensitivity {args.block} {variant} {corner}: {values}")
    print(f"sensitivity: {closing(misses)}")
    print(f"sensitivity: wrote {DOC}")
    return 1 if any(not miss.row.stretch for miss in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
