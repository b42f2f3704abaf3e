"""rules/latchup.py and rules/wide_space.py on the built ccc_lna layout and on broken copies of its generator."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
LATCHUP = ROOT / "rules" / "latchup.py"
WIDE_SPACE = ROOT / "rules" / "wide_space.py"
MUTATIONS = ROOT / "tests" / "cases" / "mutations"

sys.path.insert(0, str(ROOT / "rules"))
spec = importlib.util.spec_from_file_location("latchup", LATCHUP)
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)


def build(package_root, out, design=ROOT / "designs" / "ccc_lna.json"):
    """The ccc_lna layout from the generator under package_root, built with `klayout -zz` as `make ccc_lna` does."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    # The kit's PCell library loads its code through fixed file names in the temporary folder,
    # so every klayout run gets a folder of its own, or a run beside it can remove its files.
    scratch = out.parent / "klayout_tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit.klayout_path()),
                       KLAYOUT_PYTHONPATH=str(package_root), TMPDIR=str(scratch))
    run = subprocess.run([klayout, "-zz", "-rd", f"design={design}", "-rd", f"out={out}",
                          "-r", str(package_root / "violet_match" / "layout" / "ccc_lna.py")],
                         capture_output=True, text=True, timeout=120, env=environment, cwd=package_root)
    assert run.returncode == 0 and out.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return out


def run(script, gds, *options):
    return subprocess.run([sys.executable, str(script), str(gds), *options], capture_output=True, text=True, timeout=300,
                          cwd=ROOT)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(ROOT, tmp_path_factory.mktemp("rules") / "ccc_lna.gds")


@pytest.fixture(scope="module")
def measured(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cells()[0]
    extraction = latchup.Extraction(layout, top)
    ties, loose = latchup.vss_ties(extraction)
    return layout, top, ties, loose


# 42.895 um is an odd number of 5 nm steps, so the plate's centre falls between two grid points
@pytest.mark.parametrize("side", [42.895, 42.9])
def test_odd_plate_stays_on_grid(tmp_path, side):
    design = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())
    design["devices"]["c_c"] = {"w": side, "l": side}
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    layout = db.Layout()
    layout.read(str(build(ROOT, tmp_path / "ccc_lna.gds", path)))
    top = layout.top_cells()[0]
    step = round(kit.RULES["grid"] / layout.dbu)
    placed = [(instance.cell.name, instance.trans.disp) for instance in top.each_inst()]
    plate = f"cmim_w{side:g}".replace(".", "p")
    assert any(name.startswith(plate) for name, _ in placed), [name for name, _ in placed]
    assert [(name, disp) for name, disp in placed if disp.x % step or disp.y % step] == []
    drawn = [shape.bbox() for index in layout.layer_indexes() for shape in top.shapes(index).each()]
    assert [box for box in drawn if any(value % step for value in (box.left, box.bottom, box.right, box.top))] == []


def test_latchup_passes(built):
    result = run(LATCHUP, built)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"latchup: PASS {built}"


def test_wide_space_passes(built):
    result = run(WIDE_SPACE, built)
    assert result.returncode == 0, result.stdout + result.stderr
    summaries = [line for line in result.stdout.splitlines() if re.match(r"wide_space: \S+: \d+ ", line)]
    assert len(summaries) == len(kit.WIDE_SPACE)


# By hand from coordinates read from the built layout of the committed design (um): the left pair
# device's N+ Activ is x -19.22 to -5.58, y 175.18 to 180.18. Its ties are the guard ring, whose
# inner edges are at x -22.42 and y 172.83, and the device's own tie strip starting at x -5.33.
N_PLUS = (-19.22, 175.18, -5.58, 180.18)
RING_INNER_LEFT, RING_INNER_BOTTOM, DEVICE_TIE_LEFT = -22.42, 172.83, -5.33


def shape_box(layout, coordinates):
    return db.DBox(*coordinates).to_itype(layout.dbu)


def test_layout_has_the_hand_coordinates(measured):
    layout, top, ties, _ = measured
    boxes = [polygon.bbox() for polygon in latchup.nplus(layout, top).each()]
    assert shape_box(layout, N_PLUS) in boxes
    holes = [db.Polygon(list(polygon.each_point_hole(0))).bbox() for polygon in ties.each() if polygon.holes()]
    assert [(hole.left, hole.bottom) for hole in holes] == [(round(RING_INNER_LEFT * 1000), round(RING_INNER_BOTTOM * 1000))]
    assert any(polygon.bbox().left == round(DEVICE_TIE_LEFT * 1000) for polygon in ties.each())


def test_corner_distance_by_hand(measured):
    layout, _, ties, _ = measured
    # lower left corner: 2.35 um up to the ring's lower inner edge, 3.20 um across to its left one
    corner = db.Point(round(N_PLUS[0] / layout.dbu), round(N_PLUS[1] / layout.dbu))
    hand = min(N_PLUS[1] - RING_INNER_BOTTOM, N_PLUS[0] - RING_INNER_LEFT)
    # a 1 nm square in the corner, since a shape without area has nothing to cover
    square = db.Polygon(db.Box(corner, corner + db.Vector(1, 1)))
    distance, _ = latchup.farthest(square, ties, round(latchup.LIMIT / layout.dbu))
    assert hand == pytest.approx(2.35)
    assert distance * layout.dbu == pytest.approx(hand, abs=0.003)


def test_farthest_point_by_hand(measured):
    layout, _, ties, _ = measured
    # Halfway between the ring's left inner edge and the device's tie is 8.545 um, more than the
    # Activ's upper edge lies above the ring's lower inner edge, so the farthest points are on that
    # upper edge, 7.35 um from the ring, wherever both side ties are at least as far.
    hand = N_PLUS[3] - RING_INNER_BOTTOM
    assert (DEVICE_TIE_LEFT - RING_INNER_LEFT) / 2 > hand
    distance, point = latchup.farthest(db.Polygon(shape_box(layout, N_PLUS)), ties, round(latchup.LIMIT / layout.dbu))
    assert distance * layout.dbu == pytest.approx(hand, abs=0.002)
    assert point.y * layout.dbu == pytest.approx(N_PLUS[3], abs=0.002)
    assert RING_INNER_LEFT + hand - 0.01 <= point.x * layout.dbu <= DEVICE_TIE_LEFT - hand + 0.01


def patched_build(tmp_path, patch):
    """The ccc_lna layout from a copy of the generator with one patch of tests/cases/mutations applied."""
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "violet_match", copy / "violet_match", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(MUTATIONS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return build(copy, tmp_path / "ccc_lna.gds")


def test_floating_reference_row_ties_are_named(tmp_path):
    # The three ties are named and left out of the count. The pair's own ties stand 1.6 um from the
    # dummies, so every Activ is still within reach and LU.b holds.
    result = run(LATCHUP, patched_build(tmp_path, "reference_row_ties_floating.patch"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("joined to no vss metal") == 3, result.stdout
    assert "measured against 3 vss ties, 0 violations" in result.stdout


def test_lifted_reference_row_is_caught(tmp_path):
    result = run(LATCHUP, patched_build(tmp_path, "reference_row_lifted.patch"))
    assert result.returncode == 1, result.stdout + result.stderr
    violations = [line for line in result.stdout.splitlines() if "LU.b violated" in line]
    assert violations, result.stdout
    # only the lifted row, 45 um above the ring with its ties 25 um aside, is too far
    for line in violations:
        found = re.search(r"N\+ Activ at \((\S+), (\S+)\)-.* reaches ([\d.]+) um", line)
        assert float(found.group(2)) > 230.0, line
        assert float(found.group(3)) > latchup.LIMIT


# By hand from coordinates read from the built layout of the committed design (um): the via stack
# that joins the guard ring to the vss bar has its Metal2 upper edge at y 172.83, from x -3.0 to
# 3.0. Above it the reference's source strip, from its source strap across to its tie, starts at
# y 174.2 between x -0.465 and 0.885. Both are wider than 0.39 um, so M2.e judges them: 1.370 um
# apart over a run of 1.350 um.
STACK_TOP, STRIP_BOTTOM, STRIP_LEFT, STRIP_RIGHT = 172.83, 174.2, -0.465, 0.885


def test_wide_space_nearest_by_hand(built):
    layout = db.Layout()
    layout.read(str(built))
    metal = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.find_layer(*kit.LAYERS["Metal2"]))).merged()
    bottom, stack_top, left, right = (round(value / layout.dbu) for value in
                                      (STRIP_BOTTOM, STACK_TOP, STRIP_LEFT, STRIP_RIGHT))
    edges = list(metal.edges().each())
    assert any(edge.y1 == edge.y2 == bottom and sorted((edge.x1, edge.x2)) == [left, right] for edge in edges)
    assert any(edge.y1 == edge.y2 == stack_top and min(edge.x1, edge.x2) < left and max(edge.x1, edge.x2) >= right
               for edge in edges)

    result = run(WIDE_SPACE, built)
    assert result.returncode == 0, result.stdout + result.stderr
    summary = next(line for line in result.stdout.splitlines() if line.startswith("wide_space: M2.e: "))
    found = re.search(r"nearest (\S+) um over a run of (\S+) um", summary)
    assert found, summary
    assert float(found.group(1)) == pytest.approx(STRIP_BOTTOM - STACK_TOP, abs=0.002)
    assert float(found.group(2)) == pytest.approx(STRIP_RIGHT - STRIP_LEFT, abs=0.002)


def test_drain_pad_strip_is_caught(tmp_path):
    result = run(WIDE_SPACE, patched_build(tmp_path, "drain_pad_strip.patch"), "--rule", "M2.e")
    assert result.returncode == 1, result.stdout + result.stderr
    violations = [line for line in result.stdout.splitlines() if "M2.e violated" in line]
    assert len(violations) == 1, result.stdout
    # the pad's width less the 1 um joint: 11.44 um for the 13 fingers a side of the committed design
    assert "Metal2 lines 0.230 um apart over a run of 11.440 um" in violations[0]
