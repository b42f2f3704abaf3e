"""gm/ID tables of the kit's low-voltage NMOS, swept in ngspice at one corner per file."""

import argparse
import contextlib
import fcntl
import math
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from . import ngspice
from . import spec as spec_reader
from .kits import ihp_sg13g2 as kit

# grid, lengths in um and voltages in V
LENGTHS = (0.13, 0.18, 0.26, 0.5)
VGS = np.round(0.20 + 0.025 * np.arange(33), 6)
VDS = np.round(0.05 + 0.025 * np.arange(53), 6)
VSB = np.array([0.0, 0.1, 0.2, 0.3])

# gamma at V_SB = 0 only. Its V_DS steps are 50 mV because gamma bends sharply
# near triode, and with 300 mV steps it missed a direct .noise run by 40% at 0.25 V.
NOISE_VDS = np.round(0.1 + 0.05 * np.arange(25), 6)

# drawn device
FINGER_WIDTH = 5.0   # um
FINGERS = 4

# gamma is read at NOISE_FREQUENCY and again at CHECK_FREQUENCY, where flicker
# noise would show as a higher value
NOISE_FREQUENCY = 2.44e9
CHECK_FREQUENCY = 1.22e9

BOLTZMANN = 1.380649e-23
MAX_RUNS = 3

# PSP operating-point variables read in the sweeps
PSP_VARIABLES = ("ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cdb", "cjd", "csb", "cjs", "cgg")

# Every capacitance is affine in the finger count, because the kit's model gives the
# outer fringe and the end diffusion once per device. Each is kept as a slope per metre
# of width (<name>_w) and a part per device (<name>_fixed), read from a device of
# FINGERS fingers and one of twice as many.
CAPACITANCES = ("cgs", "cgd", "cdb", "csb")

QUANTITIES = ("id_w", "gm_id", "gmb_id", "gds_id", "cgs_w", "cgd_w", "cdb_w", "csb_w",
              "cgs_fixed", "cgd_fixed", "cdb_fixed", "csb_fixed", "ft")
NOISE_QUANTITIES = ("gamma", "gamma_check")
LOGARITHMIC = ("id_w", "gds_id", "ft")
MONOTONIC = ("gm_id", "id_w")
AXES = ("l", "vgs", "vds", "vsb", "noise_vds")
SCALARS = ("finger_width", "fingers", "temperature", "noise_frequency", "check_frequency", "corner", "process")
TOLERANCE = 1e-9

_CACHE = {}


class TableError(Exception):
    pass


def probe(instance, variable):
    # the kit's subcircuit names its PSP instance N followed by the cell name
    return f"@n.{instance}.n{kit.NMOS}[{variable}]"


def width():
    """Drawn width in m."""
    return FINGERS * FINGER_WIDTH * 1e-6


def device(instance, drain, gate, source, body, length, fingers=FINGERS):
    return (f"{instance} {drain} {gate} {source} {body} {kit.NMOS} "
            f"w={fingers * FINGER_WIDTH:g}u l={length:g}u ng={fingers}")


def sweep(axis):
    return f"{axis[0]:g} {axis[-1]:g} {axis[1] - axis[0]:.6g}"


def dc_deck(lengths):
    # every length has x<n> at FINGERS fingers and xd<n> at twice as many
    instances = [f"{kind}{index}" for index in range(len(lengths)) for kind in ("x", "xd")]
    vectors = ["v(g)"] + [probe(instance, name) for instance in instances for name in PSP_VARIABLES]
    lines = ["vd d 0 dc 0", "vg g 0 dc 0", "vb b 0 dc 0"]
    for index, length in enumerate(lengths):
        lines += [device(f"x{index}", "d", "g", "0", "b", length),
                  device(f"xd{index}", "d", "g", "0", "b", length, 2 * FINGERS)]
    lines += [".control", f"save {' '.join(vectors)}", "set wr_singlescale", "set wr_vecnames"]
    for step, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {-vsb:g}",
                  f"dc vd {sweep(VDS)} vg {sweep(VGS)}",
                  f"wrdata sweep{step}.txt {' '.join(vectors)}"]
    lines.append(".endc")
    return "\n".join(lines)


def noise_deck(lengths):
    # Every length gets a circuit of its own, with its drain current read
    # through a 0 V source and a 1 ohm current-controlled voltage source.
    lines = ["vd d 0 dc 0", "vg g 0 dc 0 ac 1"]
    for index, length in enumerate(lengths):
        lines += [f"vm{index} d m{index} dc 0",
                  device(f"x{index}", f"m{index}", "g", "0", "0", length),
                  f"h{index} o{index} 0 vm{index} 1"]
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    for vds in NOISE_VDS:
        lines.append(f"alter vd dc = {vds:g}")
        for vgs in VGS:
            lines.append(f"alter vg dc = {vgs:g}")
            for index in range(len(lengths)):
                lines += [f"noise v(o{index}) vg lin 2 {CHECK_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                          "setplot noise1",
                          f"let gm = 0 * onoise_spectrum + {probe(f'x{index}', 'gm')}",
                          f"wrdata noise{index}.txt onoise_spectrum gm",
                          "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_rows(path, rows, columns, header):
    try:
        data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: cannot read ngspice output ({error})") from None
    if data.shape != (rows, columns):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: ngspice wrote NaN or inf")
    return data


def dc_quantities(folder, lengths):
    count = len(PSP_VARIABLES)
    shape = (len(lengths), len(VGS), len(VDS), len(VSB))
    raw = {name: np.empty(shape) for name in PSP_VARIABLES}
    double = {name: np.empty(shape) for name in PSP_VARIABLES}
    for step in range(len(VSB)):
        data = read_rows(folder / f"sweep{step}.txt", len(VGS) * len(VDS), 2 + 2 * count * len(lengths), header=True)
        vds = data[:, 0].reshape(len(VGS), len(VDS))
        vgs = data[:, 1].reshape(len(VGS), len(VDS))
        if np.abs(vds - VDS[None, :]).max() > 1e-6 or np.abs(vgs - VGS[:, None]).max() > 1e-6:
            raise TableError(f"{folder}: the sweep does not follow the V_GS and V_DS grid")
        for index in range(len(lengths)):
            for part, values in enumerate((raw, double)):
                for position, name in enumerate(PSP_VARIABLES):
                    column = 2 + (2 * index + part) * count + position
                    values[name][index, :, :, step] = data[:, column].reshape(len(VGS), len(VDS))

    area = width()
    ids = raw["ids"]
    if np.any(ids <= 0):
        raise TableError(f"{folder}: drain current not positive somewhere on the grid")
    arrays = {
        "id_w": ids / area,
        "gm_id": raw["gm"] / ids,
        "gmb_id": raw["gmb"] / ids,
        "gds_id": raw["gds"] / ids,
        "ft": raw["gm"] / (2 * math.pi * (raw["cgg"] + raw["cgsol"] + raw["cgdol"])),
    }

    # intrinsic part plus overlap or junction
    extras = {"cgs": "cgsol", "cgd": "cgdol", "cdb": "cjd", "csb": "cjs"}
    for name, extra in extras.items():
        single = raw[name] + raw[extra]
        twice = double[name] + double[extra]
        arrays[f"{name}_w"] = (twice - single) / area
        arrays[f"{name}_fixed"] = 2 * single - twice
    return arrays


def noise_quantities(folder, lengths, kelvin):
    shape = (len(lengths), len(VGS), len(NOISE_VDS))
    gamma, check = np.empty(shape), np.empty(shape)
    for index in range(len(lengths)):
        data = read_rows(folder / f"noise{index}.txt", 2 * len(NOISE_VDS) * len(VGS), 3, header=False)
        data = data.reshape(len(NOISE_VDS), len(VGS), 2, 3)
        frequency, density, gm = data[..., 0], data[..., 1], data[..., 2]
        if np.abs(frequency[..., 0] - CHECK_FREQUENCY).max() > 1 or np.abs(frequency[..., 1] - NOISE_FREQUENCY).max() > 1:
            raise TableError(f"{folder}: noise frequencies are not {CHECK_FREQUENCY:g} and {NOISE_FREQUENCY:g} Hz")
        # onoise_spectrum is a density in V/sqrt(Hz), here A/sqrt(Hz) through 1 ohm
        ratio = density ** 2 / (4 * BOLTZMANN * kelvin * gm)
        gamma[index] = ratio[..., 1].T
        check[index] = ratio[..., 0].T
    return {"gamma": gamma, "gamma_check": check}


@contextlib.contextmanager
def locked(folder, name):
    """Hold folder/<name>.lock, so one build of a corner's table runs at a time."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{name}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def build(corner, folder, lengths=LENGTHS, reuse=False):
    """Sweep the device at one corner and write folder/<corner.name>.npz; returns its path.

    With reuse, a table for this corner and grid that is already there is kept.
    """
    folder = Path(folder)
    lengths = tuple(float(length) for length in lengths)
    if not lengths or list(lengths) != sorted(set(lengths)):
        raise TableError(f"lengths must be increasing and distinct, not {lengths}")
    try:
        corner.lines()
    except (ValueError, FileNotFoundError) as error:
        raise TableError(f"corner {corner.name}: {error}") from None
    # A run started beside this one may be building the same table, so the
    # check is made under the corner's lock and a finished table used.
    with locked(folder, corner.name):
        path = folder / f"{corner.name}.npz"
        if reuse and path.exists() and up_to_date(path, corner, lengths):
            return path
        return _build(corner, folder, lengths)


def _build(corner, folder, lengths):
    # Runs and table are written in a private folder and moved into place whole,
    # so a build that fails or runs beside another leaves no half-written table.
    private = Path(tempfile.mkdtemp(prefix=f"{corner.name}.", suffix=".partial", dir=folder))
    try:
        ngspice.run(dc_deck(lengths), private / "dc", corner, title=f"gm/ID sweep of {kit.NMOS}, {corner.name}")
        ngspice.run(noise_deck(lengths), private / "noise", corner, title=f"drain noise of {kit.NMOS}, {corner.name}")

        arrays = dc_quantities(private / "dc", lengths)
        arrays.update(noise_quantities(private / "noise", lengths, corner.temp + 273.15))
        arrays.update(l=np.array(lengths), vgs=VGS, vds=VDS, vsb=VSB, noise_vds=NOISE_VDS,
                      finger_width=np.array(FINGER_WIDTH), fingers=np.array(FINGERS),
                      temperature=np.array(float(corner.temp)), noise_frequency=np.array(NOISE_FREQUENCY),
                      check_frequency=np.array(CHECK_FREQUENCY), corner=np.array(corner.name),
                      process=np.array(corner.process))
        Table(arrays, f"{corner.name} sweep")
        np.savez(private / "table.npz", **arrays)

        # the runs stay beside the table for reading
        runs = folder / corner.name
        shutil.rmtree(runs, ignore_errors=True)
        os.replace(private / "table.npz", folder / f"{corner.name}.npz")
        os.replace(private, runs)
    finally:
        shutil.rmtree(private, ignore_errors=True)
    return folder / f"{corner.name}.npz"


def spline(points, values):
    """Tensor-product cubic spline through every grid point (not-a-knot ends)."""
    knots, coefficients = [], values
    for axis, positions in enumerate(points):
        fitted = make_interp_spline(positions, coefficients, k=3, axis=axis)
        knots.append(fitted.t)
        coefficients = np.moveaxis(fitted.c, 0, axis)
    return NdBSpline(tuple(knots), coefficients, 3)


def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{what} must be finite, not {value}")
    return value


class Table:
    """gm/ID table of one corner; l in um and on the table's lengths, voltages in V, SI units per metre of width.

    The capacitances hold a slope per metre of width and a part per device in F, which capacitance() adds up.
    """

    def __init__(self, arrays, source):
        self.source = source
        missing = [key for key in AXES + SCALARS + QUANTITIES + NOISE_QUANTITIES if key not in arrays]
        if missing:
            raise TableError(f"{source}: no array {', '.join(missing)}")
        self.axes = {key: np.asarray(arrays[key], dtype=float) for key in AXES}
        for key, axis in self.axes.items():
            if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{source}: axis {key} is not an increasing list of numbers")
        for key in ("vgs", "vds", "vsb", "noise_vds"):
            if self.axes[key].size < 4:
                raise TableError(f"{source}: axis {key} has fewer than 4 points")

        grid = tuple(self.axes[key].size for key in ("l", "vgs", "vds", "vsb"))
        noise_grid = tuple(self.axes[key].size for key in ("l", "vgs", "noise_vds"))
        self.data = {}
        for name in QUANTITIES + NOISE_QUANTITIES:
            values = np.asarray(arrays[name], dtype=float)
            expected = noise_grid if name in NOISE_QUANTITIES else grid
            if values.shape != expected:
                raise TableError(f"{source}: {name} has shape {values.shape}, expected {expected}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {name} holds NaN or inf")
            if name in LOGARITHMIC:
                if np.any(values <= 0):
                    raise TableError(f"{source}: {name} is not positive everywhere")
                values = np.log(values)
            self.data[name] = values

        try:
            self.finger_width = float(arrays["finger_width"])
            self.fingers = int(arrays["fingers"])
            self.temperature = float(arrays["temperature"])
            self.noise_frequency = float(arrays["noise_frequency"])
            self.check_frequency = float(arrays["check_frequency"])
            self.corner = str(arrays["corner"])
            self.process = str(arrays["process"])
        except (TypeError, ValueError) as error:
            raise TableError(f"{source}: bad scalar ({error})") from None

        # Cubic along V_GS, V_DS and V_SB for every length, so I_D, g_m and C_gs
        # hold 1% between grid points. gamma goes through pchip because its
        # V_DS points are few and triode bends it sharply.
        self.interpolators = {}
        for name, values in self.data.items():
            if name in NOISE_QUANTITIES:
                points = (self.axes["vgs"], self.axes["noise_vds"])
                self.interpolators[name] = [RegularGridInterpolator(points, part, method="pchip") for part in values]
            else:
                points = (self.axes["vgs"], self.axes["vds"], self.axes["vsb"])
                self.interpolators[name] = [spline(points, part) for part in values]

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        try:
            with np.load(path, allow_pickle=False) as stored:
                arrays = {key: stored[key] for key in stored.files}
        except Exception as error:   # numpy and zipfile raise several kinds on a damaged file
            raise TableError(f"{path}: damaged table ({type(error).__name__}: {error})") from None
        return cls(arrays, str(path))

    @property
    def names(self):
        return QUANTITIES + NOISE_QUANTITIES

    def inside(self, key, value, what):
        axis = self.axes[key]
        if value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
            raise TableError(f"{self.source}: {what} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
        return min(max(value, axis[0]), axis[-1])

    def length(self, l):
        # Lengths are not interpolated, because a straight line between two of
        # them misses I_D by up to 20% in weak inversion. Add lengths instead.
        lengths = self.axes["l"]
        found = np.flatnonzero(np.abs(lengths - l) <= 1e-6)
        if found.size == 0:
            raise TableError(f"{self.source}: l = {l:g} um is not one of the table's lengths "
                             f"({', '.join(f'{value:g}' for value in lengths)} um)")
        return int(found[0])

    def evaluate(self, name, l, vgs, vds, vsb):
        """Values at one L, V_DS and V_SB for an array of V_GS."""
        if name not in self.interpolators:
            raise TableError(f"{self.source}: no quantity '{name}' (known: {', '.join(self.names)})")
        index = self.length(finite(l, "l"))
        vds, vsb = finite(vds, "vds"), finite(vsb, "vsb")
        vgs = np.array([self.inside("vgs", finite(value, "vgs"), "vgs") for value in np.atleast_1d(vgs)])
        if name in NOISE_QUANTITIES:
            if abs(vsb) > TOLERANCE:
                raise TableError(f"{self.source}: {name} is tabulated at vsb = 0 only, not {vsb:g}")
            points = np.column_stack([vgs, np.full(vgs.size, self.inside("noise_vds", vds, "vds"))])
        else:
            points = np.column_stack([vgs, np.full(vgs.size, self.inside("vds", vds, "vds")),
                                      np.full(vgs.size, self.inside("vsb", vsb, "vsb"))])

        values = self.interpolators[name][index](points)
        return np.exp(values) if name in LOGARITHMIC else values

    def lookup(self, name, l, vgs, vds, vsb=0.0):
        return float(self.evaluate(name, l, finite(vgs, "vgs"), vds, vsb)[0])

    def capacitance(self, name, width, l, vgs, vds, vsb=0.0):
        """C_gs, C_gd, C_db or C_sb in F of a device of `width` um, drawn in fingers of the table's finger width."""
        if name not in CAPACITANCES:
            raise TableError(f"{self.source}: capacitance works on {', '.join(CAPACITANCES)}, not '{name}'")
        width = finite(width, "width")
        if width <= 0:
            raise TableError(f"width must be positive, not {width:g}")
        slope = self.lookup(f"{name}_w", l, vgs, vds, vsb)
        return slope * width * 1e-6 + self.lookup(f"{name}_fixed", l, vgs, vds, vsb)

    def vgs_for(self, name, value, l, vds, vsb=0.0):
        """V_GS at which gm_id or id_w equals value."""
        if name not in MONOTONIC:
            raise TableError(f"{self.source}: vgs_for works on {' and '.join(MONOTONIC)}, not '{name}'")
        value = finite(value, name)
        axis = self.axes["vgs"]
        error = self.evaluate(name, l, axis, vds, vsb) - value
        crossings = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
        if crossings.size == 0:
            found = self.evaluate(name, l, axis, vds, vsb)
            raise TableError(f"{self.source}: {name} = {value:g} is outside {found.min():g} to {found.max():g} "
                             f"at l = {l:g}, vds = {vds:g}, vsb = {vsb:g}")
        if crossings.size > 1:
            raise TableError(f"{self.source}: {name} = {value:g} is reached at {crossings.size} values of vgs "
                             f"at l = {l:g}, vds = {vds:g}, vsb = {vsb:g}")
        low, high = axis[crossings[0]], axis[crossings[0] + 1]
        if error[crossings[0]] == 0:
            return float(low)
        return float(brentq(lambda vgs: self.lookup(name, l, vgs, vds, vsb) - value, low, high, xtol=1e-7))

    def matches(self, corner, lengths):
        return (self.process == corner.process and abs(self.temperature - corner.temp) < TOLERANCE
                and np.array_equal(self.axes["l"], np.array(lengths, dtype=float))
                and np.array_equal(self.axes["vgs"], VGS) and np.array_equal(self.axes["vds"], VDS)
                and np.array_equal(self.axes["vsb"], VSB) and np.array_equal(self.axes["noise_vds"], NOISE_VDS)
                and self.finger_width == FINGER_WIDTH and self.fingers == FINGERS)


def up_to_date(path, corner, lengths):
    # A table written before a change of the stored quantities does not load, and is
    # swept again like one of another corner or grid.
    try:
        return Table.load(path).matches(corner, lengths)
    except TableError:
        return False


def table(corner, folder, lengths=LENGTHS):
    """The corner's table from folder, built when it is missing, unreadable or was swept for another corner or grid."""
    path = Path(folder) / f"{corner.name}.npz"
    key = path.resolve()
    if key in _CACHE and _CACHE[key].matches(corner, lengths):
        return _CACHE[key]
    if not path.exists() or not up_to_date(path, corner, lengths):
        build(corner, folder, lengths, reuse=True)
    _CACHE[key] = Table.load(path)
    return _CACHE[key]


def spread(path):
    """Largest relative gap of gamma between the two noise frequencies where gm/ID is 20 or less."""
    stored = Table.load(path)
    vgs = stored.axes["vgs"]
    gap = 0.0
    for l in stored.axes["l"]:
        for vds in stored.axes["noise_vds"]:
            ratio = stored.evaluate("gamma", l, vgs, vds, 0.0) / stored.evaluate("gamma_check", l, vgs, vds, 0.0)
            chosen = stored.evaluate("gm_id", l, vgs, vds, 0.0) <= 20
            if chosen.any():
                gap = max(gap, float(np.abs(ratio[chosen] - 1).max()))
    return gap


def main(argv=None):
    parser = argparse.ArgumentParser(prog="violet-match tables", description=f"Build gm/ID tables of {kit.NMOS}.")
    parser.add_argument("spec", help="spec file, whose limits file gives the corners")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner of the limits file)")
    parser.add_argument("--out", default="build/gmid", help="folder of the tables and their runs")
    args = parser.parse_args(argv)

    try:
        corners = list(spec_reader.load(args.spec).corners)
        if args.corners:
            known = {corner.name: corner for corner in corners}
            names = [name.strip() for name in args.corners.split(",") if name.strip()]
            unknown = [name for name in names if name not in known]
            if unknown or not names:
                raise TableError(f"{args.spec}: no corner {', '.join(unknown) or args.corners!r} "
                                 f"(known: {', '.join(known)})")
            corners = [known[name] for name in names]

        def timed(corner):
            start = time.monotonic()
            path = build(corner, args.out)
            return path, time.monotonic() - start

        with ThreadPoolExecutor(max_workers=min(MAX_RUNS, len(corners))) as pool:
            results = list(pool.map(timed, corners))
        for corner, (path, seconds) in zip(corners, results):
            print(f"{corner.name}: {path} in {seconds:.1f} s, gamma {NOISE_FREQUENCY / 1e9:g} GHz against "
                  f"{CHECK_FREQUENCY / 1e9:g} GHz within {100 * spread(path):.1f}% where gm/ID <= 20")
    except (TableError, ngspice.NgspiceError, spec_reader.SpecError) as error:
        print(f"violet-match tables: {error}", file=sys.stderr)
        return 1
    return 0
