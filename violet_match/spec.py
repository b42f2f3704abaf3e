"""Read a block's spec file and the locked limits file it names into one checked Spec."""

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from decimal import Decimal
from numbers import Integral, Real
from pathlib import Path

from . import kits
from .ngspice import ROOT, Corner

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
SI_UNITS = ("Hz", "ohm", "V", "A", "F")
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")

NAMES = ("block", "topology", "kit", "limits")
CONDITIONS = {
    "band_low": "Hz",
    "band_high": "Hz",
    "centre": "Hz",
    "r_source": "ohm",
    "vdd": "V",
    "idd_max": "A",
    "r_mixer": "ohm",
    "c_mixer": "F",
    "c_pad": "F",
    "ibias": "A",
}
MARGINS = ("s11", "gain", "nf", "s12", "idd")
TOPOLOGIES = ("ccc_cg", "cascode_cg")
BENCHES = ("op", "sp", "noise", "twotone", "p1db")

LIMITS_KEYS = ("kind", "kit", "corner", "spec", "fault")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "samples", "stretch", "corners", "about", "reason")
MISSING = object()


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    samples: int | None
    stretch: bool
    corners: tuple


@dataclass(frozen=True)
class Spec:
    path: Path
    block: str
    topology: str
    kit: str
    limits_path: Path
    band_low: float
    band_high: float
    centre: float
    r_source: float
    vdd: float
    idd_max: float
    r_mixer: float
    c_mixer: float
    c_pad: float
    ibias: float
    margins: dict
    corners: tuple
    rows: dict


# units

def quantity(text, unit):
    """The value in `unit` of a string such as "100 fF", "0.1 pF" or "1e-13 F".

    Prefixes and units are case-sensitive, because m and M differ, so "100 ff"
    is refused rather than guessed. dB takes no prefix. Raises ValueError."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise ValueError(f"is not a number followed by a unit in {unit}")
    number, written_unit = match.groups()
    if not written_unit:
        raise ValueError(f"has no unit, {unit} expected")
    prefixes = PREFIXES if unit in SI_UNITS else {"": 0}
    for prefix, exponent in prefixes.items():
        if written_unit == prefix + unit:
            # scale the decimal digits before rounding, so 100 fF and 0.1 pF are one float
            value = float(Decimal(number).scaleb(exponent))
            if not math.isfinite(value):
                raise ValueError("is out of range")
            return value
    raise ValueError(f"is not in {unit}")


def written(value, unit):
    """A value in `unit` with the SI prefix that leaves 1 to 999 in front of it."""
    if unit not in SI_UNITS or value == 0:
        return f"{value:g} {unit}"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    exponent = min(max(exponent, min(PREFIXES.values())), max(PREFIXES.values()))
    prefix = next(key for key, power in PREFIXES.items() if power == exponent)
    return f"{value / 10.0 ** exponent:.6g} {prefix}{unit}"


def margin_unit(row_unit):
    """The unit of a margin on a row: dB for dB and dBm rows, the SI unit for mA and the like."""
    if row_unit in ("dB", "dBm"):
        return "dB"
    for unit in SI_UNITS:
        if any(row_unit == prefix + unit for prefix in PREFIXES):
            return unit
    return None


# messages

def shown(value):
    return json.dumps(value, default=str)


def error(where, key, value, reason):
    if value is MISSING:
        return SpecError(f"{where}: {key} is missing" + (f" ({reason})" if reason else ""))
    return SpecError(f"{where}: {key} = {shown(value)} {reason}")


def display(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_toml(path):
    """The parsed file, or ValueError with the reason it cannot be read."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ValueError("does not exist") from None
    except OSError as failure:
        raise ValueError(f"cannot be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError("is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as failure:
        raise ValueError(f"is not TOML ({failure})") from None


def is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


# spec file

def load(path):
    """The Spec of a spec file and the limits file it names, or SpecError.

    A relative limits path is taken from the project root, so a spec file can be
    read from any folder. Row limits stay in the row's own unit (idd in mA), as
    the figures are printed, while every condition and margin is in SI units."""
    path = Path(path)
    where = display(path)
    try:
        data = read_toml(path)
    except ValueError as failure:
        raise SpecError(f"{where}: the spec file {failure}") from None

    for key in data:
        if key not in NAMES and key not in CONDITIONS and key != "margins":
            raise error(where, key, data[key], "is not a key of a spec file")

    # names
    names = {}
    for key in NAMES:
        value = data.get(key, MISSING)
        if value is MISSING:
            raise error(where, key, value, "")
        if not isinstance(value, str) or not value.strip():
            raise error(where, key, value, "must be a non-empty string")
        names[key] = value
    if not re.fullmatch(r"[A-Za-z_]\w*", names["block"]):
        raise error(where, "block", names["block"], "must be a plain identifier")
    if names["topology"] not in TOPOLOGIES:
        raise error(where, "topology", names["topology"], f"is not a topology ({', '.join(TOPOLOGIES)})")
    if names["kit"] not in kits.KITS:
        raise error(where, "kit", names["kit"], f"is not a kit ({', '.join(sorted(kits.KITS))})")

    # conditions
    conditions = {}
    for key, unit in CONDITIONS.items():
        value = data.get(key, MISSING)
        if value is MISSING:
            raise error(where, key, value, "")
        if not isinstance(value, str):
            raise error(where, key, value, f"must be a string with its unit, such as \"1 {unit}\"")
        try:
            conditions[key] = quantity(value, unit)
        except ValueError as failure:
            raise error(where, key, value, str(failure)) from None
        if conditions[key] <= 0:
            raise error(where, key, value, "must be positive")

    # band
    if conditions["band_high"] <= conditions["band_low"]:
        raise error(where, "band_high", data["band_high"], f"must lie above band_low = {shown(data['band_low'])}")
    if not conditions["band_low"] <= conditions["centre"] <= conditions["band_high"]:
        raise error(where, "centre", data["centre"],
                    f"lies outside the band {shown(data['band_low'])} to {shown(data['band_high'])}")

    # limits file
    limits_path = Path(names["limits"])
    if not limits_path.is_absolute():
        limits_path = ROOT / limits_path
    try:
        limits = read_toml(limits_path)
    except ValueError as failure:
        raise error(where, "limits", names["limits"], f"names a file that {failure}") from None
    if limits_path.name != f"{names['block']}.limits.toml":
        raise error(where, "block", names["block"], f"does not match limits = {shown(names['limits'])}")
    corners, rows = read_limits(limits, display(limits_path), names, where)
    locked = tuple(corner.name for corner in corners)
    corners += read_crossings(limits_path.with_name(f"{names['block']}.toml"), corners, kits.get(names["kit"]))
    every = tuple(corner.name for corner in corners)
    rows = {name: replace(row, corners=every) if row.corners == locked else row for name, row in rows.items()}

    # margins
    margins = read_margins(data.get("margins", MISSING), rows, where)

    # conditions against the corners and rows
    voltages = [corner.vdd for corner in corners]
    if not min(voltages) <= conditions["vdd"] <= max(voltages):
        raise error(where, "vdd", data["vdd"], f"lies outside the corners' {min(voltages):g} V to {max(voltages):g} V")
    # Corners that leave ibias out of their params have no range to hold it to.
    currents = [corner.params["ibias"] for corner in corners if "ibias" in corner.params]
    if currents and not min(currents) <= conditions["ibias"] <= max(currents):
        raise error(where, "ibias", data["ibias"],
                    f"lies outside the corners' {written(min(currents), 'A')} to {written(max(currents), 'A')}")
    budget = row_limit(rows["idd"], "max", "A", display(limits_path), "idd_max")
    if conditions["idd_max"] > budget:
        raise error(where, "idd_max", data["idd_max"], f"exceeds the idd row's {written(budget, 'A')}")

    return Spec(path=path, block=names["block"], topology=names["topology"], kit=names["kit"],
                limits_path=limits_path, margins=margins, corners=corners, rows=rows, **conditions)


def read_margins(table, rows, where):
    if table is MISSING:
        raise error(where, "margins", table, "")
    if not isinstance(table, dict):
        raise error(where, "margins", table, "must be a table")
    for key in table:
        if key not in MARGINS:
            raise error(where, f"margins.{key}", table[key], f"is not a margin ({', '.join(MARGINS)})")
    margins = {}
    for key in MARGINS:
        value = table.get(key, MISSING)
        if value is MISSING:
            raise error(where, f"margins.{key}", value, "")
        if key not in rows:
            raise error(where, f"margins.{key}", value, "has no row of that name in the limits file")
        unit = margin_unit(rows[key].unit)
        if unit is None:
            raise error(where, f"margins.{key}", value, f"belongs to a row in {shown(rows[key].unit)}, which takes no margin")
        if not isinstance(value, str):
            raise error(where, f"margins.{key}", value, f"must be a string with its unit, such as \"1 {unit}\"")
        try:
            margins[key] = quantity(value, unit)
        except ValueError as failure:
            raise error(where, f"margins.{key}", value, str(failure)) from None
        if margins[key] < 0:
            raise error(where, f"margins.{key}", value, "must not be negative")
    return margins


def row_limit(row, side, unit, where, use):
    value = getattr(row, side)
    if value is None:
        raise error(where, f"spec.{row.name}.{side}", MISSING, f"{use} is checked against it")
    if margin_unit(row.unit) != unit:
        raise error(where, f"spec.{row.name}.unit", row.unit, f"is not a unit of {unit}, which {use} needs")
    return quantity(f"{value!r} {row.unit}", unit)


# limits file

def read_limits(limits, where, names, spec_where):
    """The corners and rows of a parsed limits file."""
    for key in limits:
        if key not in LIMITS_KEYS:
            raise error(where, key, limits[key], "is not a key of a limits file")
    kit_name = limits.get("kit", MISSING)
    if kit_name != names["kit"]:
        raise error(where, "kit", kit_name, f"differs from kit = {shown(names['kit'])} of {spec_where}")
    kit = kits.get(kit_name)

    entries = limits.get("corner", MISSING)
    if entries is MISSING or not isinstance(entries, list) or not entries:
        raise error(where, "corner", entries, "must be a list of [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries, 1):
        corners.append(read_corner(entry, f"corner[{index}]", where, kit))
    names_seen = [corner.name for corner in corners]
    for name in names_seen:
        if names_seen.count(name) > 1:
            raise error(where, "corner.name", name, "is given twice")

    entries = limits.get("spec", MISSING)
    if entries is MISSING or not isinstance(entries, list) or not entries:
        raise error(where, "spec", entries, "must be a list of [[spec]] tables")
    rows = {}
    for index, entry in enumerate(entries, 1):
        row = read_row(entry, f"spec[{index}]", where, tuple(names_seen))
        if row.name in rows:
            raise error(where, "spec.name", row.name, "is given twice")
        bench = row.figure.split(".")[0]
        if bench not in BENCHES and bench != names["block"]:
            raise error(where, f"spec.{row.name}.figure", row.figure,
                        f"names neither a bench ({', '.join(BENCHES)}) nor block = {shown(names['block'])} of {spec_where}")
        rows[row.name] = row
    return tuple(corners), rows


def read_crossings(path, corners, kit):
    """Corners that the block's signoff configuration adds to the locked ones, so the sizing holds them too."""
    if not path.exists():
        return ()
    where = display(path)
    try:
        config = read_toml(path)
    except ValueError as failure:
        raise SpecError(f"{where}: the signoff configuration {failure}") from None
    entries = config.get("corner", [])
    if not isinstance(entries, list):
        raise error(where, "corner", entries, "must be a list of [[corner]] tables")
    known = {corner.name for corner in corners}
    added = []
    for index, entry in enumerate(entries, 1):
        corner = read_corner(entry, f"corner[{index}]", where, kit)
        if corner.name in known:
            raise error(where, "corner.name", corner.name, "is given twice")
        known.add(corner.name)
        added.append(corner)
    return tuple(added)


def read_corner(entry, label, where, kit):
    if not isinstance(entry, dict):
        raise error(where, label, entry, "must be a table")
    for key in entry:
        if key not in CORNER_KEYS:
            raise error(where, f"{label}.{key}", entry[key], "is not a key of a corner")
    name = entry.get("name", MISSING)
    if not isinstance(name, str) or not name:
        raise error(where, f"{label}.name", name, "must be a non-empty string")
    label = f"corner.{name}"

    sections = {}
    for key, kind, default in (("process", "mos", MISSING), ("res", "res", "typ"), ("cap", "cap", "typ")):
        value = entry.get(key, default)
        known = kit.MODEL_LIBS[kind][1]
        if value is MISSING:
            raise error(where, f"{label}.{key}", value, "")
        if value not in known:
            raise error(where, f"{label}.{key}", value, f"is not a {kind} corner of the kit ({', '.join(known)})")
        sections[key] = value

    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key, MISSING)
        if value is MISSING:
            raise error(where, f"{label}.{key}", value, "")
        if not is_number(value):
            raise error(where, f"{label}.{key}", value, "must be a number")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise error(where, f"{label}.vdd", entry["vdd"], "must be positive")

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise error(where, f"{label}.params", params, "must be a table")
    for key, value in params.items():
        if not is_number(value):
            raise error(where, f"{label}.params.{key}", value, "must be a number")
    params = {key: float(value) for key, value in params.items()}
    return Corner(name, sections["process"], values["vdd"], values["temp"], sections["res"], sections["cap"], params)


def read_row(entry, label, where, corner_names):
    if not isinstance(entry, dict):
        raise error(where, label, entry, "must be a table")
    name = entry.get("name", MISSING)
    if not isinstance(name, str) or not name:
        raise error(where, f"{label}.name", name, "must be a non-empty string")
    label = f"spec.{name}"
    for key in entry:
        if key not in ROW_KEYS:
            raise error(where, f"{label}.{key}", entry[key], "is not a key of a row")

    figure = entry.get("figure", MISSING)
    if figure is MISSING:
        raise error(where, f"{label}.figure", figure, "")
    if not isinstance(figure, str) or not re.fullmatch(r"[A-Za-z_]\w*\.[A-Za-z_]\w*", figure):
        raise error(where, f"{label}.figure", figure, "must be a string such as \"sp.s11_max_db\"")

    limits = {}
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and not is_number(value):
            raise error(where, f"{label}.{key}", value, "must be a number")
        limits[key] = None if value is None else float(value)
    if limits["min"] is None and limits["max"] is None:
        raise error(where, f"{label}.max", MISSING, "a row needs min, max or both")
    if limits["min"] is not None and limits["max"] is not None and limits["min"] > limits["max"]:
        raise error(where, f"{label}.min", entry["min"], f"lies above max = {shown(entry['max'])}")

    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise error(where, f"{label}.unit", unit, "must be a string")
    samples = entry.get("samples")
    if samples is not None and (not isinstance(samples, Integral) or isinstance(samples, bool) or samples < 1):
        raise error(where, f"{label}.samples", samples, "must be a positive integer")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise error(where, f"{label}.stretch", stretch, "must be true or false")
    corners = entry.get("corners", list(corner_names))
    if not isinstance(corners, list) or not corners or any(corner not in corner_names for corner in corners):
        raise error(where, f"{label}.corners", corners, f"must list corners of the limits file ({', '.join(corner_names)})")
    return Row(name, figure, limits["min"], limits["max"], unit, samples, stretch, tuple(corners))


# check-spec

def describe(spec):
    """The conditions, margins, corners and rows of a Spec, one per line."""
    lines = [f"{key:<18} {value}" for key, value in (
        ("block", spec.block), ("topology", spec.topology), ("kit", spec.kit), ("limits", display(spec.limits_path)))]
    lines += [f"{key:<18} {written(getattr(spec, key), unit)}" for key, unit in CONDITIONS.items()]
    lines += [f"{'margin ' + key:<18} {written(value, margin_unit(spec.rows[key].unit))}" for key, value in spec.margins.items()]
    for corner in spec.corners:
        params = " ".join(f"{key}={value:g}" for key, value in sorted(corner.params.items()))
        lines.append(f"{'corner ' + corner.name:<18} {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                     f"res {corner.res}, cap {corner.cap}, {params}".rstrip(", "))
    for row in spec.rows.values():
        bounds = []
        if row.min is not None:
            bounds.append(f"at least {row.min:g} {row.unit}".rstrip())
        if row.max is not None:
            bounds.append(f"at most {row.max:g} {row.unit}".rstrip())
        extras = [f"{row.samples} samples"] if row.samples else []
        extras += ["stretch"] if row.stretch else []
        extras.append("corners " + " ".join(row.corners))
        lines.append(f"{'row ' + row.name:<18} {row.figure} {' and '.join(bounds)}, {', '.join(extras)}")
    return lines


def main(argv=None):
    """`violet-match check-spec SPEC`: 0 with the Spec printed, or 2 with one error line."""
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 1:
        print("spec: usage: violet-match check-spec SPEC", file=sys.stderr)
        return 2
    try:
        spec = load(argv[0])
    except SpecError as failure:
        print(f"spec: {failure}", file=sys.stderr)
        return 2
    print("\n".join(describe(spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
