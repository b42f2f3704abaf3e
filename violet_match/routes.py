"""Partial inductance of straight, axis-parallel route segments after Grover."""

import math
from collections import defaultdict
from dataclasses import dataclass

from . import passives

MU0 = passives.MU0
UM = 1e-6

# a net whose segments add up to more than this many um gets inductors
RF_MIN_LENGTH = 100.0

# geometric mean distance of a rectangle from itself, over w + t
GMD_RATIO = 0.2235


@dataclass(frozen=True)
class Segment:
    """A straight bar along its centre line from (x1, y1) to (x2, y2), all in um.

    The elevation is the height of the centre line above the substrate. It only
    separates bars on different layers, so it can stay 0 for bars on one layer.
    """
    net: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    width: float
    thickness: float
    elevation: float = 0.0

    def __post_init__(self):
        values = (self.x1, self.y1, self.x2, self.y2, self.width, self.thickness, self.elevation)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{self.net} on {self.layer}: a coordinate or size is not a number")
        if self.x1 != self.x2 and self.y1 != self.y2:
            raise ValueError(f"{self.net} on {self.layer}: ({self.x1:g}, {self.y1:g}) to ({self.x2:g}, {self.y2:g}) "
                             "is not parallel to an axis")
        if self.x1 == self.x2 and self.y1 == self.y2:
            raise ValueError(f"{self.net} on {self.layer}: zero length at ({self.x1:g}, {self.y1:g})")
        if self.width <= 0 or self.thickness <= 0:
            raise ValueError(f"{self.net} on {self.layer}: width {self.width:g} um and thickness "
                             f"{self.thickness:g} um must be positive")

    @property
    def length(self):
        return abs(self.x2 - self.x1) + abs(self.y2 - self.y1)

    @property
    def horizontal(self):
        return self.y1 == self.y2

    def _axis(self):
        """Start and end along the segment's own axis, its place across it, and its direction."""
        if self.horizontal:
            start, end, across = self.x1, self.x2, self.y1
        else:
            start, end, across = self.y1, self.y2, self.x1
        return min(start, end), max(start, end), across, 1 if end > start else -1


def self_inductance(segment):
    """Partial self-inductance of the bar, H."""
    return passives.bar_self(segment.length * UM, segment.width * UM, segment.thickness * UM)


def _filament_term(x, d):
    x = abs(x)
    return x * math.asinh(x / d) - math.hypot(x, d)


def mutual_inductance(a, b):
    """Partial mutual inductance of two bars, H.

    Parallel bars couple as two filaments on their centre lines. The sign is
    positive when both point the same way. Perpendicular bars give 0.
    """
    if a.horizontal != b.horizontal:
        return 0.0
    a1, a2, a_across, a_direction = a._axis()
    b1, b2, b_across, b_direction = b._axis()
    d = math.hypot(a_across - b_across, a.elevation - b.elevation)

    # Bars closer than the GMD of their sections, collinear ones on the same line
    # (d = 0) among them, are taken at that GMD whether they overlap or not.
    # For a bar with itself this gives back Grover's self term.
    gmd = GMD_RATIO * (a.width + a.thickness + b.width + b.thickness) / 2
    d = max(d, gmd)

    # fsum and the even filament term keep M(a, b) == M(b, a) to the last digit
    total = math.fsum((_filament_term(b2 - a1, d), -_filament_term(b1 - a1, d),
                       -_filament_term(b2 - a2, d), _filament_term(b1 - a2, d)))
    return a_direction * b_direction * MU0 / (4 * math.pi) * total * UM


def inductances(segments, min_length=RF_MIN_LENGTH):
    """Self terms (index, L) and mutual terms (i, j, M) of the segments of every net longer than min_length um."""
    totals = defaultdict(float)
    for segment in segments:
        totals[segment.net] += segment.length
    kept = [index for index, segment in enumerate(segments) if totals[segment.net] > min_length]

    selfs = [(index, self_inductance(segments[index])) for index in kept]
    mutuals = []
    for place, first in enumerate(kept):
        for second in kept[place + 1:]:
            value = mutual_inductance(segments[first], segments[second])
            if value != 0.0:
                mutuals.append((first, second, value))
    return selfs, mutuals


def half_circuit_inductance(segments, net, partner):
    """Series inductance of one side of a differential pair, H.

    Every segment must point the way its route runs from the device to the far
    end, on both sides, so where a route doubles back its segment points back
    in space. The net's own segments then carry one current along their
    direction and the partner's the opposite one, so the own mutuals count
    twice and the mutuals to the partner subtract.
    """
    own = [segment for segment in segments if segment.net == net]
    other = [segment for segment in segments if segment.net == partner]
    for name, found in ((net, own), (partner, other)):
        if not found:
            raise ValueError(f"no segment of net {name}")

    total = sum(self_inductance(segment) for segment in own)
    for place, first in enumerate(own):
        for second in own[place + 1:]:
            total += 2 * mutual_inductance(first, second)
    for first in own:
        for second in other:
            total -= mutual_inductance(first, second)
    return total
