"""Greenhouse inductance and DC resistance of an inductor2 spiral, read from the PCell's drawn GDS."""

import argparse
import json
import math
import os
import random
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import passives
from .kits import ihp_sg13g2 as kit

MU0 = 4e-7 * math.pi
UM = 1e-6

# filaments across the width of each segment, for the mutual terms
FILAMENTS = 4
# quadrature nodes on each half of a filament, graded towards its ends
NODES = 24

# a mitred 45 degree bend is 1/cos(22.5 deg) = 1.082 times the width across its corner
MITRE_MOST = 1.1


class ReferenceError(Exception):
    """The drawn spiral cannot be read as one path from pin to pin."""


# drawing the PCell

DRAW_SCRIPT = """
import json
import pya
for name, (w, s, d, turns) in json.loads(GEOMETRIES).items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    spiral = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": turns})
    top = layout.create_cell("spiral")
    top.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
    top.flatten(-1, True)
    layout.write(f"{FOLDER}/{name}.gds")
"""


def draw(geometries, folder):
    """Write each {name: (w, s, d, turns) in um} as FOLDER/NAME.gds through the kit's PCell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        script = Path(scratch) / "draw.py"
        script.write_text(f"GEOMETRIES = {json.dumps(json.dumps(geometries))}\nFOLDER = {str(folder.resolve())!r}\n"
                          + DRAW_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), PDK="ihp-sg13g2", TMPDIR=scratch)
        try:
            result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=scratch, env=env,
                                    capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ReferenceError(f"cannot run klayout: {error}") from None
    paths = {name: folder / f"{name}.gds" for name in geometries}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise ReferenceError(f"klayout drew no spiral ({', '.join(missing) or 'exit ' + str(result.returncode)}): "
                             + (result.stderr or result.stdout).strip()[-500:])
    return paths


# strips: a constant-width track as its centre line

@dataclass
class Strip:
    layer: str
    points: np.ndarray   # centre line in m, shape (n, 2)
    width: float   # m
    shape: object   # klayout polygon, in database units


def _as_strip(layer, polygon, dbu):
    """The centre line of a polygon drawn as a mitred track of constant width.

    The boundary of such a track is two chains of equal length joined by two end caps, and
    the centre line runs through the midpoints of facing vertices. Of the ways to split the
    boundary, the one with the closest facing vertices is the track."""
    points = np.array([[point.x, point.y] for point in polygon.each_point_hull()], dtype=float) * dbu
    count = len(points)
    if count < 4 or count % 2:
        raise ReferenceError(f"{layer} polygon with {count} corners is no track of constant width")
    half = count // 2
    best = None
    for start in range(half):
        first = points[[(start + 1 + k) % count for k in range(half)]]
        second = points[[(start - k) % count for k in range(half)]]
        spread = np.linalg.norm(first - second, axis=1)
        if best is None or spread.max() < best[0].max():
            best = (spread, first, second)
    spread, first, second = best
    width = spread[0]
    if abs(spread[-1] - width) > 1e-3 * width or spread.max() > MITRE_MOST * width or spread.min() < width * (1 - 1e-3):
        corner = points[0] / UM
        raise ReferenceError(f"{layer} polygon at ({corner[0]:.2f}, {corner[1]:.2f}) um is no track of constant width")
    return Strip(layer, (first + second) / 2, width, polygon)


def _path_strip(layer, path, dbu):
    if path.bgn_ext != 0 or path.end_ext != 0 or path.round:
        raise ReferenceError(f"{layer} path with end extensions or round ends")
    points = np.array([[point.x, point.y] for point in path.each_point()], dtype=float) * dbu
    return Strip(layer, points, path.width * dbu, path.polygon())


def read_strips(gds):
    """Strips of TopMetal2 and TopMetal1, the TopVia2 boxes and the pin boxes of a flat spiral GDS."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise ReferenceError(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ReferenceError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReferenceError(f"{gds} has {len(tops)} top cells, one was expected")
    top = tops[0]
    dbu = layout.dbu * UM

    def shapes(name, datatype=None):
        """Paths, polygons and boxes of one layer, in the top cell's frame."""
        number, drawing = kit.LAYERS[name]
        index = layout.find_layer(number, drawing if datatype is None else datatype)
        found = []
        if index is None:
            return found
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape, trans = iterator.shape(), iterator.trans()
            if shape.is_path():
                found.append(shape.path.transformed(trans))
            elif shape.is_box():
                found.append(shape.box.transformed(trans))
            elif shape.is_polygon():
                found.append(shape.polygon.transformed(trans))
            iterator.next()
        return found

    strips = []
    for name in ("TopMetal2", "TopMetal1"):
        for shape in shapes(name):
            if isinstance(shape, db.Path):
                strips.append(_path_strip(name, shape, dbu))
            else:
                strips.append(_as_strip(name, db.Polygon(shape) if isinstance(shape, db.Box) else shape, dbu))
    vias = [shape.bbox() for shape in shapes("TopVia2")]
    pins = [shape.bbox() for name in ("TopMetal2", "TopMetal1") for shape in shapes(name, kit.PIN_DATATYPE)]
    if not strips:
        raise ReferenceError(f"{gds} has no TopMetal2 or TopMetal1 track")
    if len(pins) != 2:
        raise ReferenceError(f"{gds} has {len(pins)} pin boxes on TopMetal2 and TopMetal1, two were expected")
    return strips, vias, pins, layout.dbu


# the current path

@dataclass
class Junction:
    point: np.ndarray   # m
    vias: int   # 0 where the strips join on one layer


def _junctions(strips, vias, dbu):
    """Where two strips join: the middle of their overlap or shared edge, or of the vias between layers."""
    import klayout.db as db

    regions = [db.Region(strip.shape) for strip in strips]
    via_region = db.Region()
    for box in vias:
        via_region.insert(box)
    found = {}
    for i in range(len(strips)):
        for j in range(i + 1, len(strips)):
            if strips[i].layer == strips[j].layer:
                joint = regions[i] & regions[j]
                if joint.is_empty():
                    joint = regions[i].sized(1) & regions[j].sized(1)
                if joint.is_empty():
                    continue
                count = 0
            else:
                inside = via_region & regions[i] & regions[j]
                if inside.is_empty():
                    continue
                joint = inside
                count = len([box for box in vias if not (db.Region(box) & regions[i] & regions[j]).is_empty()])
            centre = joint.bbox().center()
            found[(i, j)] = Junction(np.array([centre.x, centre.y]) * dbu * UM, count)
    return found


def _trim(strip, end, point):
    """Move one end of a strip to the foot of `point` on its end segment."""
    points = strip.points
    near, far = (points[0], points[1]) if end == 0 else (points[-1], points[-2])
    direction = (near - far) / np.linalg.norm(near - far)
    along = np.dot(point - far, direction)
    offset = point - far
    across = abs(direction[0] * offset[1] - direction[1] * offset[0])
    if along <= 0 or across > strip.width / 2:
        raise ReferenceError(f"{strip.layer} joint at ({point[0] / UM:.2f}, {point[1] / UM:.2f}) um lies off the "
                             "end of its track")
    points[0 if end == 0 else -1] = far + along * direction


def _end_near(strip, point):
    return 0 if np.linalg.norm(strip.points[0] - point) <= np.linalg.norm(strip.points[-1] - point) else 1


@dataclass
class Segment:
    start: np.ndarray   # (x, y, z) in m
    end: np.ndarray
    width: float
    thickness: float
    layer: str


@dataclass
class Path3:
    segments: list
    squares: dict   # per layer
    via_arrays: list   # vias in each array


def current_path(gds, stack_path=None):
    """The spiral's centre line from pin to pin, with every via array on the way."""
    strips, vias, pins, dbu = read_strips(gds)
    layers = passives.stack(stack_path)
    metal = {"TopMetal2": layers.tm2, "TopMetal1": layers.tm1}
    joints = _junctions(strips, vias, dbu)

    # each end of a strip meets at most one other strip
    ends = {}
    for (i, j), junction in joints.items():
        for strip, other in ((i, j), (j, i)):
            key = (strip, _end_near(strips[strip], junction.point))
            if key in ends:
                point = junction.point / UM
                raise ReferenceError(f"{strips[strip].layer} track end near ({point[0]:.2f}, {point[1]:.2f}) um "
                                     "joins more than one track")
            ends[key] = (other, junction)
    for (strip, end), (_, junction) in ends.items():
        _trim(strips[strip], end, junction.point)

    # the free ends are the two pins
    free = [(index, end) for index in range(len(strips)) for end in (0, 1) if (index, end) not in ends]
    if len(free) != 2:
        raise ReferenceError(f"the tracks form no single path: {len(free)} free ends")
    for index, end in free:
        strip = strips[index]
        pin = next((box for box in pins if box.contains(_dbu_point(strip.points[0 if end == 0 else -1], dbu))), None)
        if pin is None:
            point = strip.points[0 if end == 0 else -1] / UM
            raise ReferenceError(f"free track end at ({point[0]:.2f}, {point[1]:.2f}) um is at no pin")
        centre = pin.center()
        _trim(strip, end, np.array([centre.x, centre.y]) * dbu * UM)

    # walk from one pin to the other
    segments, squares, via_arrays = [], {"TopMetal2": 0.0, "TopMetal1": 0.0}, []
    index, end = free[0]
    visited = set()
    while True:
        visited.add(index)
        strip = strips[index]
        points = strip.points if end == 0 else strip.points[::-1]
        stack_metal = metal[strip.layer]
        z = stack_metal.height + stack_metal.thickness / 2
        for start, stop in zip(points[:-1], points[1:]):
            if np.linalg.norm(stop - start) > 0:
                segments.append(Segment(np.append(start, z), np.append(stop, z), strip.width,
                                        stack_metal.thickness, strip.layer))
        squares[strip.layer] += float(np.sum(np.linalg.norm(np.diff(points, axis=0), axis=1))) / strip.width
        out = (index, 1 - end)
        if out not in ends:
            break
        index, junction = ends[out]
        if index in visited:
            raise ReferenceError("the tracks form a loop")
        end = _end_near(strips[index], junction.point)
        if junction.vias:
            via_arrays.append(junction.vias)
            there = metal[strips[index].layer]
            top = np.append(junction.point, z)
            bottom = np.append(junction.point, there.height + there.thickness / 2)
            segments.append(Segment(top, bottom, strip.width, strip.width, "TopVia2"))
    if len(visited) != len(strips):
        raise ReferenceError(f"{len(strips) - len(visited)} of {len(strips)} tracks are off the path from pin to pin")
    return Path3(_merge_collinear(segments), squares, via_arrays)


def _dbu_point(point, dbu):
    import klayout.db as db
    return db.Point(round(point[0] / UM / dbu), round(point[1] / UM / dbu))


def _merge_collinear(segments):
    merged = [segments[0]]
    for segment in segments[1:]:
        last = merged[-1]
        a = last.end - last.start
        b = segment.end - segment.start
        # Widths read off two polygons differ in their last digits. A straight run left in
        # pieces shorter than w + t would read high, see test_cut_bar_reads_high.
        same = (last.layer == segment.layer and abs(last.width - segment.width) <= 1e-3 * last.width
                and np.linalg.norm(np.cross(a, b)) <= 1e-6 * np.linalg.norm(a) * np.linalg.norm(b)
                and np.dot(a, b) > 0)
        if same:
            merged[-1] = Segment(last.start, segment.end, last.width, last.thickness, last.layer)
        else:
            merged.append(segment)
    return merged


# partial inductances

def bar_self(length, width, thickness):
    """Grover's self inductance of a straight bar of rectangular section, uniform current."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049
                                           + (width + thickness) / (3 * length))


def _line_integral(points, start, end):
    """Integral of 1/|p - r| over r on the straight filament from start to end, for each row of points."""
    length = np.linalg.norm(end - start, axis=-1)
    unit = (end - start) / length[..., None]
    to_start = start - points
    to_end = end - points
    along_start = np.sum(to_start * unit, axis=-1)
    along_end = np.sum(to_end * unit, axis=-1)
    distance_start = np.linalg.norm(to_start, axis=-1)
    distance_end = np.linalg.norm(to_end, axis=-1)

    # behind the filament's start the usual form loses its digits, so take the mirrored one
    with np.errstate(divide="ignore", invalid="ignore"):
        ahead = np.log((along_end + distance_end) / (along_start + distance_start))
        behind = np.log((distance_start - along_start) / (distance_end - along_end))
    return np.where(along_start + along_end >= 0, ahead, behind)


def _nodes():
    """Nodes and weights on [0, 1], graded by t = u^2 towards both ends for the log singularity."""
    u, weight = np.polynomial.legendre.leggauss(NODES)
    u = (u + 1) / 2
    weight = weight / 2
    low = 0.5 * u * u
    low_weight = 0.5 * 2 * u * weight
    return np.concatenate([low, 1 - low[::-1]]), np.concatenate([low_weight, low_weight[::-1]])


def filament_mutual(start_a, end_a, start_b, end_b):
    """Neumann's mutual inductance of straight filaments a and b, rows broadcast, H."""
    t, weight = _nodes()
    direction_a = end_a - start_a
    direction_b = end_b - start_b
    length_a = np.linalg.norm(direction_a, axis=-1)
    length_b = np.linalg.norm(direction_b, axis=-1)
    cosine = np.sum(direction_a * direction_b, axis=-1) / (length_a * length_b)
    points = start_a[..., None, :] + t[:, None] * direction_a[..., None, :]
    inner = _line_integral(points, start_b[..., None, :], end_b[..., None, :])
    return MU0 / (4 * math.pi) * cosine * length_a * np.sum(inner * weight, axis=-1)


def _filaments(segment, count):
    """Filaments spread evenly across the width, parallel to the segment, at its mid height."""
    direction = segment.end - segment.start
    across = np.array([-direction[1], direction[0], 0.0])
    norm = np.linalg.norm(across)
    if norm == 0 or count == 1:
        return [(segment.start, segment.end)]
    across /= norm
    offsets = ((np.arange(count) + 0.5) / count - 0.5) * segment.width
    return [(segment.start + offset * across, segment.end + offset * across) for offset in offsets]


def inductance(segments, filaments=FILAMENTS):
    """Sum of the self partial inductances and of every signed mutual, H."""
    total = sum(bar_self(float(np.linalg.norm(segment.end - segment.start)), segment.width, segment.thickness)
                for segment in segments)
    strands = [_filaments(segment, filaments) for segment in segments]
    starts, ends, owners, shares = [], [], [], []
    for index, strand in enumerate(strands):
        for start, end in strand:
            starts.append(start)
            ends.append(end)
            owners.append(index)
            shares.append(1 / len(strand))
    starts, ends = np.array(starts), np.array(ends)
    owners, shares = np.array(owners), np.array(shares)
    first, second = np.triu_indices(len(owners), k=1)
    keep = owners[first] != owners[second]
    first, second = first[keep], second[keep]
    mutual = filament_mutual(starts[first], ends[first], starts[second], ends[second])
    if not np.all(np.isfinite(mutual)):
        raise ReferenceError("a mutual inductance is not finite: two filaments touch or overlap")
    return total + 2 * float(np.sum(mutual * shares[first] * shares[second]))


# resistance

def dc_resistance(path, stack_path=None):
    """Squares of each metal at its typical sheet resistance, and each via array's vias in parallel, at 27 C."""
    layers = passives.stack(stack_path)
    sheets = {"TopMetal2": layers.tm2.sheet, "TopMetal1": layers.tm1.sheet}
    metal = sum(sheets[name] * count for name, count in path.squares.items())
    return metal + sum(layers.via_resistance / count for count in path.via_arrays)


def skin_factor(thickness, sheet, frequency, faces):
    """AC over DC resistance of a slab whose current enters through one face, or both faces evenly."""
    if faces not in (1, 2):
        raise ValueError(f"faces must be 1 or 2, not {faces!r}")
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    x = 2 * (thickness / faces) / depth
    return x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))


def ac_resistance(path, faces, frequency=passives.MODEL_FREQUENCY, stack_path=None):
    """The DC figure with each metal's squares raised by its skin factor for one or both faces."""
    layers = passives.stack(stack_path)
    metals = {"TopMetal2": layers.tm2, "TopMetal1": layers.tm1}
    resistance = sum(metals[name].sheet * count * skin_factor(metals[name].thickness, metals[name].sheet,
                                                                frequency, faces)
                     for name, count in path.squares.items())
    return resistance + sum(layers.via_resistance / count for count in path.via_arrays)


# comparison with the lumped model

GEOMETRIES = {
    "pcell_default": (2.0, 2.1, 15.48, 1),
    "first_cut_ls": (9.0, 2.1, 138.0, 5),
    "wide_two_turn": (10.0, 4.0, 150.0, 2),
}

# Spread over passives.FITTED: widths of 4 to 12 um at the least inner diameter that the PCell
# draws or the greatest that a 250 um floorplan allows, the block's two spirals, and the edges
# of the fit at 300 um
GRID = {
    "w4_n1_least": (4.0, 2.1, 24.42, 1),
    "w4_n6_greatest": (4.0, 2.1, 180.9, 6),
    "w6_n3_least": (6.0, 2.5, 101.52, 3),
    "w6_n5_greatest": (6.0, 3.0, 165.92, 5),
    "w8_n2_greatest": (8.0, 2.1, 213.78, 2),
    "l_s_ccc_lna": (8.5, 2.1, 131.48, 5),
    "l_d_ccc_lna": (8.5, 2.1, 132.23, 5),
    "w8_n6_least": (8.0, 2.1, 123.97, 6),
    "w10_n1_greatest": (10.0, 2.1, 230.0, 1),
    "w10_n4_least": (10.0, 2.1, 150.12, 4),
    "w12_n2_least": (12.0, 2.1, 108.29, 2),
    "w12_n2_greatest": (12.0, 2.1, 197.78, 2),
    "w2_n10_least": (2.0, 2.1, 45.53, 10),
    "w20_n1_outer300": (20.0, 4.0, 260.0, 1),
    "w16_n2_outer300": (16.0, 2.1, 231.78, 2),
    "w4_n10_outer300": (4.0, 4.0, 147.82, 10),
}

# the model's series L against the reference, either sign
L_LIMIT = 0.02

# drawn and modelled squares of one spiral agree to about 1e-5
R_BOUND_ROUNDING = 1e-4

# the fit of passives.LEAD_FIT and passives.CORNER_FIT: spirals drawn at random, and the least
# inner diameter at each of these widths and every turn count, where small loops are hardest
FIT_SEED = 7
FIT_COUNT = 200
FIT_LEAST_WIDTHS = (3.0, 5.0, 7.0, 9.0, 11.0, 14.0, 17.0, 20.0)
FIT_LEAST_SPACING = 2.5


@dataclass
class Comparison:
    name: str
    geometry: tuple
    reference_l: float
    model_l: float
    reference_r: float
    model_r: float
    one_face_r: float
    both_faces_r: float
    model_ac_r: float

    @property
    def l_difference(self):
        return self.model_l / self.reference_l - 1

    @property
    def r_difference(self):
        return self.model_r / self.reference_r - 1

    @property
    def ac_r_within_bounds(self):
        """Model R at 2.44 GHz from the both-face to the one-face figure. The model takes the
        one-face factor itself, so it may sit on that bound to the rounding of the squares."""
        return self.both_faces_r <= self.model_ac_r <= self.one_face_r * (1 + R_BOUND_ROUNDING)


def _spiral(name, geometry):
    try:
        w, s, d, turns = geometry
        return passives.Spiral(w * UM, s * UM, d * UM, turns)
    except (TypeError, ValueError) as error:
        raise ReferenceError(f"geometry {name} {geometry!r} is no (w, s, d in um, turns): {error}") from None


def _gds(gds_paths, name):
    if name not in gds_paths:
        raise ReferenceError(f"no drawn spiral for geometry {name}")
    return gds_paths[name]


def compare(gds_paths, geometries=None):
    geometries = GEOMETRIES if geometries is None else geometries
    rows = []
    for name, geometry in geometries.items():
        spiral = _spiral(name, geometry)
        path = current_path(_gds(gds_paths, name))
        rows.append(Comparison(name, tuple(geometry), inductance(path.segments), passives.series_inductance(spiral),
                               dc_resistance(path), passives.series_resistance(spiral, frequency=0),
                               ac_resistance(path, 1), ac_resistance(path, 2), passives.series_resistance(spiral)))
    return rows


def worst_inductance(rows):
    """The row whose series L is furthest from the reference, either sign; the first of a tie."""
    if not rows:
        raise ReferenceError("no spiral was compared")
    return max(rows, key=lambda row: abs(row.l_difference))


def inductance_misses(rows, limit=L_LIMIT):
    """Rows whose series L differs from the reference by more than `limit`, either sign."""
    return [row for row in rows if abs(row.l_difference) > limit]


# the fitted terms

def fit_geometries(count=FIT_COUNT, seed=FIT_SEED):
    """Spirals over passives.FITTED, each as the PCell can draw it: `count` drawn at random,
    then the least inner diameter of every FIT_LEAST_WIDTHS width and turn count."""
    draw_from = random.Random(seed)
    w_low, w_high = passives.FITTED["w"]
    s_low, s_high = passives.FITTED["s"]
    least_turns, most_turns = passives.FITTED["turns"]
    grid = kit.SPIRAL_W_GRID

    def bounds(w, s, turns):
        return passives.inner_diameter_steps(w * UM, s * UM, turns, passives.FITTED["outer"] * UM)

    geometries = {}
    while len(geometries) < count:
        w = draw_from.randint(round(2 * w_low), round(2 * w_high)) / 2
        s = round(draw_from.randint(round(s_low / kit.SPIRAL_GRID), round(s_high / kit.SPIRAL_GRID)) * kit.SPIRAL_GRID, 3)
        turns = draw_from.randint(least_turns, most_turns)
        least, most = bounds(w, s, turns)
        if most >= least:
            geometries[f"fit{len(geometries)}"] = (w, s, round(draw_from.randint(least, most) * grid, 2), turns)
    for w in FIT_LEAST_WIDTHS:
        for turns in range(least_turns, most_turns + 1):
            least, most = bounds(w, FIT_LEAST_SPACING, turns)
            if most >= least:
                geometries[f"least_w{w:g}_n{turns}"] = (w, FIT_LEAST_SPACING, round(least * grid, 2), turns)
    return geometries


def fit(gds_paths, geometries):
    """Least-squares coefficients of the fitted terms on the relative error, and the worst relative error."""
    bases, terms, references = [], [], []
    for name, geometry in geometries.items():
        spiral = _spiral(name, geometry)
        base, row = passives.inductance_terms(spiral)
        bases.append(base)
        terms.append(row)
        references.append(inductance(current_path(_gds(gds_paths, name)).segments))
    bases, terms, references = np.array(bases), np.array(terms), np.array(references)
    factor = MU0 / (2 * math.pi)
    coefficients, *_ = np.linalg.lstsq(factor * terms / references[:, None], 1 - bases / references, rcond=None)
    errors = (bases + factor * terms @ coefficients) / references - 1
    worst = int(np.argmax(np.abs(errors)))
    return coefficients, errors[worst], list(geometries.values())[worst]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Greenhouse L and DC R of inductor2 spirals beside the lumped model.")
    parser.add_argument("--folder", help="where the drawn GDS files go (default: a temporary folder)")
    parser.add_argument("--grid", action="store_true", help="compare the grid of the tests, not the three examples")
    parser.add_argument("--fit", action="store_true", help="fit the model's terms on the spirals of fit_geometries")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            folder = args.folder or scratch
            if args.fit:
                geometries = fit_geometries()
                coefficients, worst, geometry = fit(draw(geometries, folder), geometries)
                print("LEAD_FIT = (" + ", ".join(f"{value:.3f}" for value in coefficients[:3]) + ")")
                print(f"CORNER_FIT = {coefficients[3]:.3f}")
                print(f"worst of {len(geometries)}: {worst:+.2%} at w,s,d,turns "
                      + ",".join(f"{value:g}" for value in geometry))
                return 0
            geometries = GRID if args.grid else GEOMETRIES
            rows = compare(draw(geometries, folder), geometries)
    except (ReferenceError, ValueError) as error:
        print(f"spiral_reference: {error}", file=sys.stderr)
        return 2
    print("geometry w,s,d,turns  L_ref(nH) L_model(nH) diff  R_ref(ohm) R_model(ohm) diff  "
          "R_2.44GHz one face / both faces / model (ohm)")
    for row in rows:
        print(f"{row.name:15s} {','.join(f'{value:g}' for value in row.geometry):18s} "
              f"{row.reference_l * 1e9:8.4f} {row.model_l * 1e9:8.4f} {row.l_difference:+6.1%}  "
              f"{row.reference_r:8.4f} {row.model_r:8.4f} {row.r_difference:+6.1%}  "
              f"{row.one_face_r:.3f} / {row.both_faces_r:.3f} / {row.model_ac_r:.3f}")
    worst = worst_inductance(rows)
    print(f"worst L: {worst.l_difference:+.2%} at {worst.name} (w,s,d,turns "
          + ",".join(f"{value:g}" for value in worst.geometry) + ")")
    misses = inductance_misses(rows)
    print(f"L beyond {L_LIMIT:.0%}: " + (", ".join(row.name for row in misses) if misses else "none"))
    outside = [row.name for row in rows if not row.ac_r_within_bounds]
    print("R at 2.44 GHz outside its bounds: " + (", ".join(outside) if outside else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
