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

from violet_match import spiral_reference as reference
from violet_match.kits import ihp_sg13g2 as kit
from violet_match.spiral_reference import ReferenceError, Segment

ROOT = Path(__file__).resolve().parents[1]
MUTATION = ROOT / "tests" / "cases" / "mutations" / "spiral_coefficient_raised.patch"
UM = 1e-6
MU0 = 4e-7 * math.pi

# the lumped model is held to the reference within these
L_TOLERANCE = 0.05
R_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return reference.draw(reference.GEOMETRIES, tmp_path_factory.mktemp("spirals"))


@pytest.fixture(scope="module")
def rows(drawn):
    return {row.name: row for row in reference.compare(drawn)}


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

MISSES = {
    "pcell_default": "the model reads 50.5 pH against 40.7 pH (+23.9%) for the one-turn 2 um spiral",
    "wide_two_turn": "the model reads 1.345 nH against 1.261 nH (+6.7%) for w = 10 um, s = 4 um, d = 150 um",
}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
                                  if name in MISSES else name for name in reference.GEOMETRIES])
def test_model_inductance(rows, name):
    row = rows[name]
    print(f"{name}: L {row.model_l * 1e9:.4f} nH against {row.reference_l * 1e9:.4f} nH ({row.l_difference:+.1%})")
    assert abs(row.l_difference) <= L_TOLERANCE


@pytest.mark.parametrize("name", list(reference.GEOMETRIES))
def test_model_dc_resistance(rows, name):
    row = rows[name]
    assert abs(row.r_difference) <= R_TOLERANCE


@pytest.mark.parametrize("name", list(reference.GEOMETRIES))
def test_ac_resistance_bounds(rows, name):
    row = rows[name]
    assert row.reference_r < row.both_faces_r < row.one_face_r
    assert row.one_face_r == pytest.approx(row.model_ac_r, rel=R_TOLERANCE)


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
    assert abs(float(result.stdout.split()[-1])) > L_TOLERANCE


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
