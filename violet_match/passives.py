"""The inductor2 spiral model of models/inductor2.lib, in metres as the PCell is written."""

import argparse
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from numbers import Integral, Real
from pathlib import Path

from scipy.optimize import brentq

from .kits import ihp_sg13g2 as kit

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
MODEL_FREQUENCY = 2.44e9
TNOM = 27.0
RSH_TM2_TYP = 0.011

UM = 1e-6
OCTAGON_PERIMETER = 8 * (math.sqrt(2) - 1)   # perimeter over the width across flats
OCTAGON_AREA = 2 * (math.sqrt(2) - 1)   # area over the square of that width

# current-sheet coefficients for octagons (Mohan et al., 1999, table 1)
MOHAN = (1.07, 2.29, 0.00, 0.19)

# Grover's geometric mean distance of a rectangular section, over its width plus thickness
GMD_RECTANGLE = 0.2235

# Terms fitted to the Greenhouse reference by `python -m violet_match.spiral_reference --fit`
# (248 drawn spirals over FITTED): the lead region as gap (a + b (n - 1) + c ln(d_mean / gap))
# and the corners of a track of finite width as n (w + t), each times mu0 / 2 pi
LEAD_FIT = (0.363, 3.488, -2.490)
CORNER_FIT = 5.969

# the geometries that the fit covers, in um, and whole turns
FITTED = {"w": (2.0, 20.0), "s": (2.1, 4.0), "turns": (1, 10), "outer": 300.0}

# Sakurai and Tamaru (1983), a line of width w and thickness t at height h over a plane:
# C / eps = 1.15 w/h + 2.80 (t/h)^0.222, the second term shared by its two edges
PLATE_FACTOR = 1.15
EDGE_FACTOR = 1.40
EDGE_EXPONENT = 0.222


# layer stack

@dataclass(frozen=True)
class StackLayer:
    kind: str
    name: str
    values: dict


def read_stack(path=None):
    """The layers of an ITF file, top to bottom, each line checked."""
    path = Path(path) if path is not None else kit.layer_stack()
    layers = []
    pattern = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("$") or re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", text):
            continue
        match = pattern.fullmatch(text)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read '{text}'")
        values = {}
        for item in match.group(3).split():
            key, sign, value = item.partition("=")
            if not sign or not value:
                raise ValueError(f"{path}:{number}: cannot read '{item}'")
            if key in ("LAYER_TYPE", "FROM", "TO"):
                values[key] = value
                continue
            try:
                values[key] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{key}' is not a number: '{value}'") from None
            if not math.isfinite(values[key]) or values[key] <= 0:
                raise ValueError(f"{path}:{number}: '{key}' must be positive: '{value}'")
        kind, name = match.group(1), match.group(2)
        required = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ"),
                    "VIA": ("FROM", "TO", "RPV")}[kind]
        missing = [key for key in required if key not in values]
        if missing:
            raise ValueError(f"{path}:{number}: {kind} {name} has no {', '.join(missing)}")
        layers.append(StackLayer(kind, name, values))
    if not layers:
        raise ValueError(f"{path}: no layers")
    return layers


@dataclass(frozen=True)
class Metal:
    thickness: float   # m
    sheet: float   # ohm/sq, typical
    height: float   # bottom above the substrate, m
    permittivity_below: float   # series permittivity of the dielectrics below
    permittivity_around: float   # dielectric that holds the metal


@dataclass(frozen=True)
class Stack:
    tm2: Metal
    tm1: Metal
    via_resistance: float   # ohm per TopVia2
    via_area: float   # m2
    via_height: float   # TopMetal1 top to TopMetal2 bottom, m
    via_permittivity: float


def _metal(layers, name):
    index = next((i for i, layer in enumerate(layers) if layer.kind == "CONDUCTOR" and layer.name == name), None)
    if index is None:
        raise ValueError(f"layer stack has no conductor {name}")

    # an ITF conductor sits on the layers listed after it and inside the dielectric listed before it
    below = [layer for layer in layers[index + 1:] if layer.kind == "DIELECTRIC"]
    if not below:
        raise ValueError(f"layer stack has no dielectric below {name}")
    height = sum(layer.values["THICKNESS"] for layer in below)
    series = sum(layer.values["THICKNESS"] / layer.values["ER"] for layer in below)
    around = next((layer for layer in reversed(layers[:index]) if layer.kind == "DIELECTRIC"), None)
    if around is None:
        raise ValueError(f"layer stack has no dielectric around {name}")
    values = layers[index].values
    return Metal(values["THICKNESS"] * UM, values["RPSQ"], height * UM, height / series, around.values["ER"])


@lru_cache(maxsize=None)
def _stack(path):
    layers = read_stack(path)
    tm2 = _metal(layers, "TopMetal2")
    tm1 = _metal(layers, "TopMetal1")
    via = next((layer for layer in layers if layer.kind == "VIA" and layer.name == "TopVia2"), None)
    if via is None or "AREA" not in via.values:
        raise ValueError("layer stack has no via TopVia2 with an AREA")
    return Stack(tm2, tm1, via.values["RPV"], via.values["AREA"] * UM * UM,
                 tm2.height - tm1.height - tm1.thickness, tm1.permittivity_around)


def stack(path=None):
    return _stack(str(Path(path) if path is not None else kit.layer_stack()))


# geometry

def min_inner_diameter(w, s, nr_r):
    """The smallest d that the PCell draws as asked. Below it the PCell quietly draws this one."""
    return kit.spiral_min_d(w / UM, s / UM, nr_r) * UM


def _on_grid(value_um, grid):
    return abs(value_um / grid - round(value_um / grid)) < 1e-4


@dataclass(frozen=True)
class Spiral:
    """One inductor2 instance: width, spacing and inner diameter in m, and the turns."""
    w: float
    s: float
    d: float
    nr_r: int

    def __post_init__(self):
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise TypeError(f"spiral {name} must be a finite number of metres, not {value!r}")
        if isinstance(self.nr_r, bool) or not isinstance(self.nr_r, Integral):
            raise TypeError(f"spiral nr_r must be a whole number of turns, not {self.nr_r!r}")
        if self.nr_r < 1:
            raise ValueError(f"spiral nr_r = {self.nr_r}: at least one turn")
        w, s, d = self.w / UM, self.s / UM, self.d / UM
        if w < kit.SPIRAL_MIN_W - 1e-6:
            raise ValueError(f"spiral w = {w:g} um is below the PCell minimum of {kit.SPIRAL_MIN_W} um")
        if s < kit.SPIRAL_MIN_S - 1e-6:
            raise ValueError(f"spiral s = {s:g} um is below the PCell minimum of {kit.SPIRAL_MIN_S} um")
        for name, value, grid in (("w", w, kit.SPIRAL_W_GRID), ("s", s, kit.SPIRAL_GRID), ("d", d, kit.SPIRAL_W_GRID)):
            if not _on_grid(value, grid):
                raise ValueError(f"spiral {name} = {value:g} um is off the PCell's {grid} um grid")
        least = kit.spiral_min_d(w, s, self.nr_r)
        if d < least - 1e-6:
            raise ValueError(f"spiral d = {d:g} um is below the PCell minimum of {least:.2f} um "
                             f"for w = {w:g} um, s = {s:g} um and {self.nr_r} turns")

    @property
    def pitch(self):
        return self.w + self.s + kit.SPIRAL_TURN_STEP * UM

    @property
    def outer_diameter(self):
        """Across the flats of the outer winding. The IND marker adds 30 um on every side."""
        return self.d + 2 * self.w + 2 * (self.nr_r - 1) * self.pitch

    def _crossing(self):
        w, s = self.w / UM, self.s / UM
        x_via = kit.spiral_crossing(w, s) + 2 * 0.01
        lead = (w + s) / 2 if self.nr_r <= 2 else x_via + 1.5 * w + s
        return x_via * UM, lead * UM

    @property
    def lead_offset(self):
        """Each lead's centre from the axis."""
        return self._crossing()[1]

    @property
    def lead_length(self):
        """One lead, from its pin to the centre of the inner turn."""
        return kit.SPIRAL_LEAD * UM + (self.nr_r - 1) * (self.w + self.s) + self.w / 2

    @property
    def winding_length(self):
        """Centre line of the turns, less the gap between the two leads."""
        n = self.nr_r
        return OCTAGON_PERIMETER * n * (self.d + self.w + (n - 1) * self.pitch) - 2 * self.lead_offset

    @property
    def crossing_length(self):
        """TopMetal1 in the crossings, between the centres of their via arrays."""
        x_via = self._crossing()[0]
        return (self.nr_r - 1) * (2 * x_via + self.w)

    @property
    def vias_per_array(self):
        # the PCell's count, which rounds half to even, from w in um as the PCell snaps it
        width = math.floor(self.w * 1e8 + 0.001) * kit.SPIRAL_W_GRID
        side = round((width + kit.SPIRAL_VIA_MARGIN) / kit.SPIRAL_VIA_PITCH - 0.5)
        return side * side

    @property
    def via_arrays(self):
        # one at each lead and two in every crossing, none for one turn
        return 0 if self.nr_r == 1 else 2 * self.nr_r


# figures

def _skin(thickness, sheet, frequency):
    # Current entering through one face, as Yue and Wong (1998) assume, solved for a slab of
    # finite thickness. Their delta (1 - exp(-t / delta)) reads about 35% higher at TopMetal2.
    if frequency <= 0:
        return 1.0
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    ratio = 2 * thickness / depth
    return ratio / 2 * (math.sinh(ratio) + math.sin(ratio)) / (math.cosh(ratio) - math.cos(ratio))


def bar_self(length, width, thickness):
    """Grover's self inductance of a straight bar of rectangular section, uniform current."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.5
                                           + (width + thickness) / (3 * length))


def _lead_pair(length, width, thickness, spacing):
    # Grover: two parallel bars with opposite currents
    own = bar_self(length, width, thickness)
    ratio = length / spacing
    mutual = MU0 / (2 * math.pi) * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    return 2 * (own - mutual)


def strip_pair_log(k):
    """ln of k over the geometric mean distance, in pitches, of two coplanar strips one pitch
    wide whose centres are k pitches apart."""
    def term(x):
        return x * x * math.log(x) if x > 0 else 0.0
    return math.log(k) - ((term(k + 1) + term(k - 1) - 2 * term(k)) / 2 - 1.5)


def rosa_b(turns):
    """Rosa's mutual correction B for `turns` equal strips filling a sheet, as Grover tabulates it."""
    return 2 / turns * sum((turns - k) * strip_pair_log(k) for k in range(1, turns))


def check_fitted(spiral):
    """Refuse a geometry outside the range that LEAD_FIT and CORNER_FIT were fitted on."""
    w, s = spiral.w / UM, spiral.s / UM
    low, high = FITTED["w"]
    if not low - 1e-6 <= w <= high + 1e-6:
        raise ValueError(f"spiral w = {w:g} um is outside the fitted {low:g} to {high:g} um")
    low, high = FITTED["s"]
    if not low - 1e-6 <= s <= high + 1e-6:
        raise ValueError(f"spiral s = {s:g} um is outside the fitted {low:g} to {high:g} um")
    low, high = FITTED["turns"]
    if not low <= spiral.nr_r <= high:
        raise ValueError(f"spiral nr_r = {spiral.nr_r} is outside the fitted {low} to {high} turns")
    if spiral.outer_diameter / UM > FITTED["outer"] + 1e-6:
        raise ValueError(f"spiral outer diameter {spiral.outer_diameter / UM:.2f} um is above the fitted "
                         f"{FITTED['outer']:g} um")


def inductance_terms(spiral, stack_path=None):
    """The series L without its fitted terms, H, and the four fitted terms over mu0 / 2 pi, m."""
    layers = stack(stack_path)
    c1, c2, c3, c4 = MOHAN
    n, w = spiral.nr_r, spiral.w
    thickness = layers.tm2.thickness
    factor = MU0 / (2 * math.pi)

    # current sheet whose width is n whole pitches, each turn's own share of it
    share = spiral.pitch if n > 1 else w
    mean = spiral.d + w + (n - 1) * spiral.pitch
    fill = n * share / mean
    sheet = MU0 * n * n * mean * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill * fill)

    # Rosa's corrections from the sheet to n separate strips of width w and thickness t
    length = OCTAGON_PERIMETER * n * mean
    own = math.log(GMD_RECTANGLE * (w + thickness) / (math.exp(-1.5) * share))
    winding = sheet - factor * length * (own + rosa_b(n))

    # the inner turn is open where the leads join it
    gap = 2 * spiral.lead_offset
    opened = winding * (1 - 2 * gap / length) + bar_self(gap, w, thickness)

    lead_metal = layers.tm2 if n == 1 else layers.tm1
    leads = _lead_pair(spiral.lead_length, w, lead_metal.thickness, 2 * spiral.lead_offset)
    terms = (gap, gap * (n - 1), gap * math.log(mean / gap), n * (w + thickness))
    return opened + leads, terms


def series_inductance(spiral, stack_path=None):
    """Series L of the winding and its two leads, H, for a geometry inside FITTED."""
    check_fitted(spiral)
    base, terms = inductance_terms(spiral, stack_path)
    coefficients = (*LEAD_FIT, CORNER_FIT)
    return base + MU0 / (2 * math.pi) * sum(c * term for c, term in zip(coefficients, terms))


def series_resistance(spiral, rsh_tm2=RSH_TM2_TYP, temp=TNOM, frequency=MODEL_FREQUENCY, stack_path=None):
    """Series R, ohm, at a temperature (C) and frequency (Hz, 0 for DC) for a 27 C TopMetal2 sheet resistance."""
    if isinstance(rsh_tm2, bool) or not isinstance(rsh_tm2, Real) or not rsh_tm2 > 0:
        raise ValueError(f"rsh_tm2 must be a positive sheet resistance, not {rsh_tm2!r}")
    layers = stack(stack_path)

    # TopMetal1 follows the TopMetal2 corner at the typical ratio of the two sheets
    rsh_tm1 = rsh_tm2 * layers.tm1.sheet / layers.tm2.sheet
    on_tm1 = spiral.crossing_length + (0 if spiral.nr_r == 1 else 2 * spiral.lead_length)
    on_tm2 = spiral.winding_length - spiral.crossing_length + (2 * spiral.lead_length if spiral.nr_r == 1 else 0)
    resistance = (rsh_tm2 * on_tm2 / spiral.w * _skin(layers.tm2.thickness, rsh_tm2, frequency)
                  + rsh_tm1 * on_tm1 / spiral.w * _skin(layers.tm1.thickness, rsh_tm1, frequency))
    if spiral.via_arrays:
        resistance += spiral.via_arrays * layers.via_resistance / spiral.vias_per_array

    # the skin factor stays at its 27 C value, so the whole R follows the sheet's coefficient
    return resistance * (1 + kit.TC_TM2 * (temp - TNOM))


@dataclass(frozen=True)
class Capacitances:
    winding: float   # across the ends, F
    oxide: float   # each end to its substrate node, F
    substrate_r: float   # each substrate node to the substrate pin, ohm
    substrate_c: float   # in parallel with substrate_r, F


def voltage_weights(nr_r):
    """Sums of squared voltage shares, the voltage falling evenly along the winding.

    The winding runs outwards on alternate halves and back on the others, so turns i and
    i + 1 and the crossing between them differ by (n - 1 - i) / n of the end-to-end voltage.
    Returns the sum of those squares, the same sum weighted by i, and the sum for one
    TopMetal1 lead under the outer turns.
    """
    n = nr_r

    def sum_squares(m):
        return m * (m + 1) * (2 * m + 1) / 6
    adjacent = sum_squares(n - 1) / n ** 2
    positioned = ((n - 1) * sum_squares(n - 1) - ((n - 1) * n / 2) ** 2) / n ** 2
    even, odd = (n - 1) // 2, n // 2
    under = (sum_squares(even) + sum_squares(n - 1) - sum_squares(n - 1 - odd)) / n ** 2
    return adjacent, positioned, under


def _edge(metal):
    return EDGE_FACTOR * (metal.thickness / metal.height) ** EDGE_EXPONENT


def capacitances(spiral, stack_path=None):
    layers = stack(stack_path)
    tm2 = layers.tm2
    n, w, s, d = spiral.nr_r, spiral.w, spiral.s, spiral.d
    outer = spiral.outer_diameter

    # oxide: the winding's footprint as one plate with fringe at its outer and inner edges,
    # and the leads from the pins to the outer turn as single lines
    footprint = OCTAGON_AREA * (outer ** 2 - d ** 2)
    plate = EPS0 * tm2.permittivity_below * (footprint / tm2.height + _edge(tm2) * OCTAGON_PERIMETER * (outer + d))
    lead_metal = tm2 if n == 1 else layers.tm1
    lead_out = kit.SPIRAL_LEAD * UM
    lead = EPS0 * lead_metal.permittivity_below * lead_out * (PLATE_FACTOR * w / lead_metal.height + 2 * _edge(lead_metal))
    oxide = plate + 2 * lead

    # substrate: spreading resistance of a disc of the footprint's area into a half space
    radius = outer * math.sqrt(OCTAGON_AREA / math.pi)
    spreading = 1 / (4 * kit.SUBSTRATE_CONDUCTIVITY * radius)
    relaxation = EPS0 * kit.SILICON_PERMITTIVITY / kit.SUBSTRATE_CONDUCTIVITY

    # winding: each capacitance weighted by the square of its share of the end-to-end voltage
    adjacent, positioned, under = voltage_weights(n)
    gaps = (d + 2 * w + s) * adjacent + 2 * spiral.pitch * positioned
    lateral = EPS0 * tm2.permittivity_around * tm2.thickness / s * OCTAGON_PERIMETER * gaps
    overlap = EPS0 * layers.via_permittivity * w * w / layers.via_height
    crossings = overlap * adjacent
    underpasses = 2 * overlap * under

    gap = 2 * spiral.lead_offset - w
    beside = EPS0 * lead_metal.permittivity_around * lead_metal.thickness / gap * lead_out

    return Capacitances(lateral + crossings + underpasses + beside, oxide / 2, 2 * spreading, relaxation / (2 * spreading))


# network

def admittance(spiral, frequency, rsh_tm2=RSH_TM2_TYP, temp=TNOM, caps=True, stack_path=None):
    """Two-port Y matrix between the ends, the substrate pin grounded."""
    omega = 2 * math.pi * frequency
    series = 1 / complex(series_resistance(spiral, rsh_tm2, temp, frequency, stack_path),
                         omega * series_inductance(spiral, stack_path))
    shunt = 0j
    if caps:
        parts = capacitances(spiral, stack_path)
        series += 1j * omega * parts.winding
        substrate = parts.substrate_r / (1 + 1j * omega * parts.substrate_r * parts.substrate_c)
        shunt = 1 / (1 / (1j * omega * parts.oxide) + substrate)
    return ((series + shunt, -series), (-series, series + shunt))


def input_impedance(spiral, frequency, **options):
    """One end driven, the other end and the substrate grounded."""
    return 1 / admittance(spiral, frequency, **options)[0][0]


def quality_factor(spiral, frequency=MODEL_FREQUENCY, **options):
    impedance = input_impedance(spiral, frequency, **options)
    return impedance.imag / impedance.real


def effective_inductance(spiral, frequency=MODEL_FREQUENCY, **options):
    return input_impedance(spiral, frequency, **options).imag / (2 * math.pi * frequency)


def self_resonance(spiral, **options):
    """Lowest frequency, Hz, at which the driven end stops looking inductive."""
    def reactance(frequency):
        return input_impedance(spiral, frequency, **options).imag
    low, high = 1e8, 2e8
    while reactance(high) > 0:
        low, high = high, high * 1.5
        if high > 1e12:
            raise ValueError(f"no self-resonance below 1 THz for {spiral}")
    return brentq(reactance, low, high, xtol=1e3)


# choosing a geometry

@dataclass(frozen=True)
class Choice:
    spiral: Spiral
    inductance: float   # effective, at the frequency chosen for
    q: float


def best_of(choices):
    """Highest Q. A tie goes to the smaller outer diameter, then to the first given."""
    choices = list(choices)
    if not choices:
        raise ValueError("no spiral to choose from")
    return max(choices, key=lambda choice: (choice.q, -choice.spiral.outer_diameter))


def inner_diameter_steps(w, s, nr_r, max_outer):
    """Least and greatest inner diameter, in steps of the PCell's grid, from the PCell's minimum
    to an outer diameter of `max_outer`; all in m. The greatest is below the least when none fits."""
    grid = kit.SPIRAL_W_GRID
    least = math.ceil(min_inner_diameter(w, s, nr_r) / UM / grid - 1e-6)
    most = math.floor((max_outer - 2 * w - 2 * (nr_r - 1) * (w + s + kit.SPIRAL_TURN_STEP * UM)) / UM / grid + 1e-6)
    return least, most


def choose_spiral(target, max_outer=250e-6, frequency=MODEL_FREQUENCY, rsh_tm2=RSH_TM2_TYP, temp=TNOM,
                  widths=None, spacings=(2.1e-6, 2.5e-6, 3e-6, 4e-6), turns=range(1, 11), tolerance=0.005):
    """The PCell geometry with the best Q for an effective inductance at `frequency`, no wider
    than `max_outer` across the flats of its outer winding.

    Each width, spacing and turn count gets the d on the PCell's grid nearest the target, and
    counts if that is within `tolerance`."""
    if isinstance(target, bool) or not isinstance(target, Real) or not target > 0:
        raise ValueError(f"target inductance must be positive, not {target!r}")
    if isinstance(max_outer, bool) or not isinstance(max_outer, Real) or not max_outer > 0:
        raise ValueError(f"max_outer must be positive, not {max_outer!r}")
    if widths is None:
        widths = [value * 0.5e-6 for value in range(4, 41)]
    for name, values in (("w", [value / UM for value in widths]), ("s", [value / UM for value in spacings]),
                         ("turns", list(turns))):
        low, high = FITTED[name]
        if not values or min(values) < low - 1e-6 or max(values) > high + 1e-6:
            raise ValueError(f"choose_spiral searches {name} from {low:g} to {high:g} only, not {values!r}")
    if max_outer / UM > FITTED["outer"] + 1e-6:
        raise ValueError(f"max_outer {max_outer / UM:g} um is above the fitted {FITTED['outer']:g} um")
    options = dict(rsh_tm2=rsh_tm2, temp=temp)
    grid = kit.SPIRAL_W_GRID

    def inductance(spiral):
        return effective_inductance(spiral, frequency, **options)

    choices = []
    for nr_r in turns:
        for w in widths:
            for s in spacings:
                least, most = inner_diameter_steps(w, s, nr_r, max_outer)
                if most < least:
                    continue

                def make(steps):
                    return Spiral(w, s, steps * grid * UM, nr_r)
                if inductance(make(least)) > target * (1 + tolerance) or inductance(make(most)) < target * (1 - tolerance):
                    continue

                # effective L grows with d, so bisect on the grid
                low, high = least, most
                while high - low > 1:
                    middle = (low + high) // 2
                    if inductance(make(middle)) < target:
                        low = middle
                    else:
                        high = middle
                spiral = min((make(low), make(high)), key=lambda candidate: abs(inductance(candidate) - target))
                value = inductance(spiral)
                q = quality_factor(spiral, frequency, **options)
                if abs(value / target - 1) <= tolerance and q > 0:
                    choices.append(Choice(spiral, value, q))
    if not choices:
        raise ValueError(f"no inductor2 geometry gives {target * 1e9:g} nH within {max_outer / UM:g} um")
    return best_of(choices)


# figures for the datasheet

def _parse_geometry(text):
    try:
        w, s, d, nr_r = text.split(",")
        return Spiral(float(w), float(s), float(d), int(nr_r))
    except (TypeError, ValueError) as error:
        raise SystemExit(f"cannot use geometry '{text}' (w,s,d,nr_r in m): {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the inductor2 model as rows of an RST table.")
    parser.add_argument("geometry", nargs="*", help="w,s,d,nr_r in m, e.g. 9e-6,2.1e-6,142.9e-6,5")
    parser.add_argument("--choose", type=float, action="append", default=[], metavar="H",
                        help="also pick the best-Q geometry for this effective inductance at 2.44 GHz")
    parser.add_argument("--max-outer", type=float, default=250e-6, metavar="M")
    parser.add_argument("--rsh-tm2", type=float, default=RSH_TM2_TYP)
    parser.add_argument("--temp", type=float, default=TNOM)
    args = parser.parse_args(argv)
    spirals = [_parse_geometry(text) for text in args.geometry]
    spirals += [choose_spiral(target, args.max_outer, rsh_tm2=args.rsh_tm2, temp=args.temp).spiral for target in args.choose]
    options = dict(rsh_tm2=args.rsh_tm2, temp=args.temp)
    for spiral in spirals:
        cells = [f"{spiral.w / UM:g}", f"{spiral.s / UM:g}", f"{spiral.d / UM:.2f}", f"{spiral.nr_r}",
                 f"{spiral.outer_diameter / UM:.1f}",
                 f"{series_inductance(spiral) * 1e9:.3f}",
                 f"{effective_inductance(spiral, **options) * 1e9:.3f}",
                 f"{series_resistance(spiral, **options):.2f}",
                 f"{quality_factor(spiral, **options):.2f}",
                 f"{self_resonance(spiral, **options) / 1e9:.2f}"]
        print("   * - " + "\n     - ".join(cells))


if __name__ == "__main__":
    main()
