"""The Greenhouse reference of violet_match/spiral_reference.py, by hand and against the lumped model."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from violet_match import passives
from violet_match import spiral_reference as reference
from violet_match.kits import ihp_sg13g2 as kit
from violet_match.spiral_reference import ReferenceError, Segment

ROOT = Path(__file__).resolve().parents[1]
MUTATION = ROOT / "tests" / "cases" / "mutations" / "spiral_coefficient_raised.patch"
UM = 1e-6
MU0 = 4e-7 * math.pi

# the lumped model's DC R is held to the reference within this
R_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return reference.draw(reference.GEOMETRIES, tmp_path_factory.mktemp("spirals"))


@pytest.fixture(scope="module")
def rows(drawn):
    return {row.name: row for row in reference.compare(drawn)}


@pytest.fixture(scope="module")
def grid_rows(tmp_path_factory):
    return reference.compare(reference.draw(reference.GRID, tmp_path_factory.mktemp("grid")), reference.GRID)


def bar(start, end, width=2 * UM, thickness=3 * UM):
    return Segment(np.array([*start, 0.0]) * UM, np.array([*end, 0.0]) * UM, width, thickness, "TopMetal2")


# the partial inductances by hand (Grover)

def test_one_bar_by_hand():
    # l = 100 um, w + t = 5 um: 2e-7 * 100e-6 * (ln 40 + 0.50049 + 5/300) = 2e-8 * 4.206036
    assert reference.inductance([bar((0, 0), (100, 0))]) == pytest.approx(84.1207e-12, rel=0.01)


def test_two_parallel_bars_by_hand():
    # opposite currents 20 um apart: M = 2e-8 (ln(5 + sqrt 26) - sqrt 1.04 + 0.2) = 29.8527 pH,
    # so the loop is 2 (84.1207 - 29.8527) pH
    loop = reference.inductance([bar((0, 0), (100, 0)), bar((100, 20), (0, 20))])
    assert loop == pytest.approx(108.536e-12, rel=0.01)


def test_same_sense_bars_add_their_mutual():
    pair = reference.inductance([bar((0, 0), (100, 0)), bar((0, 20), (100, 20))])
    assert pair == pytest.approx(2 * (84.1207 + 29.8527) * 1e-12, rel=0.01)


def line(start, end):
    return np.array([[*start, 0.0]]) * UM, np.array([[*end, 0.0]]) * UM


def test_collinear_filaments_end_to_end():
    # (mu0 / 4 pi) ((l + m) ln(l + m) - l ln l - m ln m) = 1e-7 * 100e-6 * ln 2 for l = m = 50 um
    mutual = reference.filament_mutual(*line((0, 0), (50, 0)), *line((50, 0), (100, 0)))[0]
    assert mutual == pytest.approx(6.93147e-12, rel=0.01)


def test_filaments_meeting_at_45_degrees():
    # (mu0 / 2 pi) cos(t) (l atanh(m / (l + R)) + m atanh(l / (m + R))), R the distance of the far ends
    l, m, angle = 40.0, 25.0, math.radians(45)
    far = math.sqrt(l * l + m * m - 2 * l * m * math.cos(angle))
    by_hand = 2e-7 * UM * math.cos(angle) * (l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))
    mutual = reference.filament_mutual(*line((0, 0), (l, 0)),
                                       *line((0, 0), (m * math.cos(angle), m * math.sin(angle))))[0]
    assert mutual == pytest.approx(by_hand, rel=0.01)


def test_crossed_filaments_have_no_mutual():
    mutual = reference.filament_mutual(*line((0, 0), (50, 0)), *line((60, -20), (60, 20)))[0]
    assert abs(mutual) < 1e-20


def test_skin_factors_by_hand():
    # TopMetal2, 3 um at 0.011 ohm/sq: delta = sqrt(3.3e-8 / (pi 2.44e9 mu0)) = 1.851 um,
    # x = 2t/delta = 3.242 for one face and 1.621 for both
    assert reference.skin_factor(3 * UM, 0.011, 2.44e9, 1) == pytest.approx(1.488, abs=0.005)
    assert reference.skin_factor(3 * UM, 0.011, 2.44e9, 2) == pytest.approx(1.038, abs=0.005)
    with pytest.raises(ValueError):
        reference.skin_factor(3 * UM, 0.011, 2.44e9, 3)


# the drawn path

def test_path_runs_from_pin_to_pin(drawn):
    for name, (w, s, d, turns) in reference.GEOMETRIES.items():
        path = reference.current_path(drawn[name])
        first, last = path.segments[0].start, path.segments[-1].end
        assert first[1] == pytest.approx(0, abs=1e-9) and last[1] == pytest.approx(0, abs=1e-9), name
        assert first[0] == pytest.approx(-last[0], abs=1e-9), name

        # 2n arrays of round((w + 0.06) / 1.96 - 0.5) squared vias, none for one turn
        side = round((w + 0.06) / 1.96 - 0.5)
        assert path.via_arrays == ([] if turns == 1 else [side * side] * (2 * turns)), name


def test_one_turn_squares_by_hand(drawn):
    # two 31 um leads from the pins to the turn's bottom, and the octagon's centre line
    path = reference.current_path(drawn["pcell_default"])
    assert path.squares["TopMetal1"] == 0
    assert path.squares["TopMetal2"] == pytest.approx(57.9, abs=0.5)


# the lumped model against the reference

@pytest.mark.parametrize("name", list(reference.GEOMETRIES))
def test_model_inductance(rows, name):
    row = rows[name]
    print(f"{name}: L {row.model_l * 1e9:.4f} nH against {row.reference_l * 1e9:.4f} nH ({row.l_difference:+.1%})")
    assert not reference.inductance_misses([row])


def test_grid_inductance(grid_rows):
    assert len(grid_rows) >= 12
    for row in grid_rows:
        print(f"{row.name}: L {row.model_l * 1e9:.4f} nH against {row.reference_l * 1e9:.4f} nH "
              f"({row.l_difference:+.2%})")
    worst = reference.worst_inductance(grid_rows)
    print(f"worst: {worst.l_difference:+.2%} at {worst.name}, w,s,d,turns {worst.geometry}")
    assert [row.name for row in reference.inductance_misses(grid_rows)] == []


def test_grid_spans_the_fitted_range():
    w = [geometry[0] for geometry in reference.GRID.values()]
    turns = [geometry[3] for geometry in reference.GRID.values()]
    outer = [reference._spiral(name, geometry).outer_diameter / UM for name, geometry in reference.GRID.items()]
    assert (min(w), max(w)) == passives.FITTED["w"]
    assert (min(turns), max(turns)) == passives.FITTED["turns"]
    assert max(outer) == pytest.approx(passives.FITTED["outer"], abs=0.01)
    assert {4.0, 6.0, 8.0, 10.0, 12.0} <= set(w) and set(range(1, 7)) <= set(turns)


def test_grid_ac_resistance_bounds(grid_rows):
    outside = [(row.name, row.both_faces_r, row.model_ac_r, row.one_face_r)
               for row in grid_rows if not row.ac_r_within_bounds]
    assert outside == []


@pytest.mark.parametrize("name", list(reference.GEOMETRIES))
def test_model_dc_resistance(rows, name):
    row = rows[name]
    assert abs(row.r_difference) <= R_TOLERANCE


@pytest.mark.parametrize("name", list(reference.GEOMETRIES))
def test_ac_resistance_bounds(rows, name):
    row = rows[name]
    assert row.reference_r < row.both_faces_r < row.one_face_r
    assert row.ac_r_within_bounds


# the checks themselves

def comparison(l_difference=0.0, model_ac_r=1.0, name="case"):
    return reference.Comparison(name, (8.0, 2.1, 124.32, 5), 1.0, 1.0 + l_difference, 1.0, 1.0,
                                1.0, 0.75, model_ac_r)


@pytest.mark.parametrize("difference, missed", [(0.0201, True), (-0.0201, True), (0.0199, False), (-0.0199, False)])
def test_inductance_limit_just_past(difference, missed):
    assert bool(reference.inductance_misses([comparison(difference)])) is missed


def test_worst_inductance_in_either_order():
    small, large = comparison(0.01, name="small"), comparison(-0.015, name="large")
    assert reference.worst_inductance([small, large]).name == "large"
    assert reference.worst_inductance([large, small]).name == "large"
    with pytest.raises(ReferenceError):
        reference.worst_inductance([])


@pytest.mark.parametrize("model_ac_r, within", [(0.7499, False), (0.75, True), (1.0, True), (1.0002, False)])
def test_ac_resistance_bounds_just_past(model_ac_r, within):
    assert comparison(model_ac_r=model_ac_r).ac_r_within_bounds is within


def test_missing_geometry_fails(drawn):
    with pytest.raises(ReferenceError, match="no drawn spiral"):
        reference.compare(drawn, {"l_d": (8.0, 2.1, 124.32, 5)})


@pytest.mark.parametrize("geometry", [(8.0, 2.1, "wide", 5), (8.0, 2.1, 124.32), (8.0, 2.1, 124.32, 5.5),
                                      (8.0, 2.1, 12.0, 5)],
                         ids=["text", "three numbers", "half a turn", "below the PCell minimum"])
def test_garbled_geometry_fails(drawn, geometry):
    with pytest.raises(ReferenceError, match="geometry first_cut_ls"):
        reference.compare(drawn, {"first_cut_ls": geometry})


# the reference by hand: one loop against Grover

def polygon(diameter, sides, width=8 * UM, thickness=3 * UM):
    """A closed regular polygon whose centre line is `diameter` across flats."""
    corner = diameter / 2 / math.cos(math.pi / sides)
    points = [np.array([corner * math.cos(2 * math.pi * (k + 0.5) / sides),
                        corner * math.sin(2 * math.pi * (k + 0.5) / sides), 0.0]) for k in range(sides)]
    return [Segment(points[k], points[(k + 1) % sides], width, thickness, "TopMetal2") for k in range(sides)]


# Grover's circular ring, L = mu0 a (ln(8a/g) - 2) with g = 0.2235 (w + t): for a = 100 um,
# w = 8 um and t = 3 um, g = 2.4585 um, ln(325.40) = 5.7851 and L = 1.25664e-10 * 3.7851 = 0.47566 nH
GROVER_RING = 0.47566e-9


def test_octagonal_loop_by_hand():
    # the octagon's mean of flats and corners is 200 um, so the flats are 200 / 1.04120 um apart
    flats = 200 * UM / ((1 + 1 / math.cos(math.pi / 8)) / 2)
    loop = reference.inductance(polygon(flats, 8))
    print(f"octagon {loop * 1e9:.4f} nH against Grover's ring {GROVER_RING * 1e9:.4f} nH")
    assert loop == pytest.approx(GROVER_RING, rel=0.03)


# A run cut into pieces shorter than about w + t reads high, because neighbouring pieces couple
# as thin filaments. The PCell's tracks are joined into straight runs first, and the corners
# stay as they are drawn.
@pytest.mark.xfail(strict=True, reason="a 20 um bar (w 8 um, t 3 um) in four pieces reads 8.94 pH against 7.90 pH "
                   "as one piece (+13.2%)")
def test_cut_bar_reads_high():
    pieces = [bar((5 * k, 0), (5 * (k + 1), 0), width=8 * UM) for k in range(4)]
    assert reference.inductance(pieces) == pytest.approx(reference.inductance([bar((0, 0), (20, 0), width=8 * UM)]),
                                                         rel=0.01)


@pytest.mark.xfail(strict=True, reason="a 128-sided loop of 4.9 um sides reads 0.5209 nH against Grover's 0.4757 nH "
                   "(+9.5%)")
def test_many_sided_loop_by_hand():
    assert reference.inductance(polygon(200 * UM, 128)) == pytest.approx(GROVER_RING, rel=0.03)


# Rosa's B for n equal turns, as Grover tabulates it for single-layer coils
@pytest.mark.parametrize("turns, rosa_b", [(1, 0.0), (2, 0.1137), (3, 0.1663), (5, 0.2180), (10, 0.2664)])
def test_rosa_b_against_grover(turns, rosa_b):
    assert passives.rosa_b(turns) == pytest.approx(rosa_b, abs=1e-4)


# the fitted range

def test_fit_geometries_inside_the_range():
    first, again = reference.fit_geometries(40), reference.fit_geometries(40)
    assert len(first) > 40
    assert first == again
    for name, geometry in first.items():
        passives.check_fitted(reference._spiral(name, geometry))


@pytest.mark.parametrize("geometry", [(20.0, 4.0, 260.0, 1), (2.0, 2.1, 45.53, 10), (4.0, 4.0, 147.82, 10)])
def test_fitted_range_edges_are_accepted(geometry):
    assert passives.series_inductance(reference._spiral("edge", geometry)) > 0


@pytest.mark.parametrize("geometry, words", [((20.5, 2.1, 150.0, 1), "w = 20.5"),
                                             ((8.0, 4.005, 150.0, 2), "s = 4.005"),
                                             ((2.0, 2.1, 60.0, 11), "nr_r = 11"),
                                             ((20.0, 4.0, 260.01, 1), "outer diameter 300.01")])
def test_outside_the_fitted_range_fails(geometry, words):
    with pytest.raises(ValueError, match=words):
        passives.series_inductance(reference._spiral("outside", geometry))


def test_raised_coefficient_is_caught(tmp_path, drawn):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("violet_match", "models"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(MUTATION)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    script = f"""
import sys
sys.path.insert(0, {str(copy)!r})
from violet_match import spiral_reference
assert spiral_reference.__file__.startswith({str(copy)!r}), spiral_reference.__file__
row = spiral_reference.compare({{"first_cut_ls": {str(drawn["first_cut_ls"])!r}}},
                               {{"first_cut_ls": spiral_reference.GEOMETRIES["first_cut_ls"]}})[0]
print(f"{{row.l_difference:+.4f}}")
"""
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    print(f"first_cut_ls with the raised coefficient: {result.stdout.split()[-1]}")
    assert abs(float(result.stdout.split()[-1])) > reference.L_LIMIT


# layouts that are no spiral

def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def delete_largest(layer):
    def edit(layout, top):
        index = layout.find_layer(*kit.LAYERS[layer])
        shapes = list(top.shapes(index).each())
        top.shapes(index).erase(max(shapes, key=lambda shape: shape.bbox().area()))
    return edit


def add_triangle(layout, top):
    index = layout.find_layer(*kit.LAYERS["TopMetal2"])
    top.shapes(index).insert(db.Polygon([db.Point(0, 300000), db.Point(5000, 300000), db.Point(0, 305000)]))


def drop_vias(layout, top):
    top.shapes(layout.find_layer(*kit.LAYERS["TopVia2"])).clear()


@pytest.mark.parametrize("edit, words", [(delete_largest("TopMetal2"), "free ends"),
                                         (add_triangle, "no track of constant width"),
                                         (drop_vias, "free ends")],
                         ids=["turn removed", "triangle", "no vias"])
def test_broken_spiral_fails(drawn, tmp_path, edit, words):
    broken = edited(drawn["first_cut_ls"], tmp_path / "broken.gds", edit)
    with pytest.raises(ReferenceError, match=words):
        reference.current_path(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReferenceError, match="no GDS file"):
        reference.current_path(tmp_path / "none.gds")


@pytest.mark.parametrize("content", [b"", b"garbage\xff\xfe not a stream", b"\x00\x06\x00\x02\x02\x58" * 3])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(ReferenceError):
        reference.current_path(path)


def test_layout_without_pins_fails(drawn, tmp_path):
    def edit(layout, top):
        for name in ("TopMetal1", "TopMetal2"):
            index = layout.find_layer(kit.LAYERS[name][0], kit.PIN_DATATYPE)
            if index is not None:
                top.shapes(index).clear()
    with pytest.raises(ReferenceError, match="pin boxes"):
        reference.current_path(edited(drawn["wide_two_turn"], tmp_path / "pinless.gds", edit))


def test_nearer_end_in_either_order():
    strip = reference.Strip("TopMetal2", np.array([[0.0, 0.0], [10.0, 0.0], [10.0, 30.0]]) * UM, 2 * UM, None)
    assert reference._end_near(strip, np.array([1.0, 0.0]) * UM) == 0
    assert reference._end_near(strip, np.array([10.0, 29.0]) * UM) == 1
