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


# By hand from coordinates read from the built layout (um): the left pair device's N+ Activ is
# x -15.66 to -5.08, y 170.965 to 175.965. Its ties are the guard ring, whose inner edges are at
# x -18.86 and y 168.615, and the device's own tie strip starting at x -4.83.
N_PLUS = (-15.66, 170.965, -5.08, 175.965)
RING_INNER_LEFT, RING_INNER_BOTTOM, DEVICE_TIE_LEFT = -18.86, 168.615, -4.83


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
    # the farthest point of the shape lies halfway between the ring's left inner edge and the device's
    # tie, since the ring's lower edge is nearer than that only below y = 168.615 + 7.015
    hand = (DEVICE_TIE_LEFT - RING_INNER_LEFT) / 2
    distance, point = latchup.farthest(db.Polygon(shape_box(layout, N_PLUS)), ties, round(latchup.LIMIT / layout.dbu))
    assert distance * layout.dbu == pytest.approx(hand, abs=0.002)
    assert point.x * layout.dbu == pytest.approx((DEVICE_TIE_LEFT + RING_INNER_LEFT) / 2, abs=0.01)
    assert point.y * layout.dbu >= RING_INNER_BOTTOM + hand - 0.01


def patched_build(tmp_path, patch):
    """The ccc_lna layout from a copy of the generator with one patch of tests/cases/mutations applied."""
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "violet_match", copy / "violet_match", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(MUTATIONS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return build(copy, tmp_path / "ccc_lna.gds")


@pytest.mark.parametrize("patch, expected", [
    ("reference_tie_pad_removed.patch", "joined to no vss metal"),
    ("reference_tie_moved.patch", "LU.b violated"),
])
def test_broken_reference_tie_is_caught(tmp_path, patch, expected):
    result = run(LATCHUP, patched_build(tmp_path, patch))
    assert result.returncode == 1, result.stdout + result.stderr
    assert expected in result.stdout
    # the moved tie stays joined to vss, so only its distance can fail it
    assert ("joined to no vss metal" in result.stdout) == (patch == "reference_tie_pad_removed.patch")
    violations = [line for line in result.stdout.splitlines() if "LU.b violated" in line]
    assert len(violations) == 1, result.stdout
    # the reference device, above the bias resistors and 45 um clear of the guard ring, is the one too far
    found = re.search(r"N\+ Activ at \((\S+), (\S+)\)-.* reaches ([\d.]+) um", violations[0])
    assert float(found.group(2)) > 220.0, violations[0]
    assert float(found.group(3)) > latchup.LIMIT


# By hand from coordinates read from the built layout (um): the ibias bar on Metal2 has its upper
# edge at y 229.775. Above it the reference's gate and drain join on Metal2 from y 231.505, between the
# gate pad's left edge at x -1.915 and the 0.4 um drain wire's left edge at x -0.055. Both lines are
# wider than 0.39 um, so M2.e judges them: 1.730 um apart over a run of 1.860 um.
BIAS_BAR_TOP, REFERENCE_BOTTOM, REFERENCE_LEFT, DRAIN_WIRE_LEFT = 229.775, 231.505, -1.915, -0.055


def test_wide_space_nearest_by_hand(built):
    layout = db.Layout()
    layout.read(str(built))
    metal = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.find_layer(*kit.LAYERS["Metal2"]))).merged()
    bottom, bar, left, right = (round(value / layout.dbu) for value in
                                (REFERENCE_BOTTOM, BIAS_BAR_TOP, REFERENCE_LEFT, DRAIN_WIRE_LEFT))
    edges = list(metal.edges().each())
    assert any(edge.y1 == edge.y2 == bottom and sorted((edge.x1, edge.x2)) == [left, right] for edge in edges)
    assert any(edge.y1 == edge.y2 == bar and min(edge.x1, edge.x2) < left and max(edge.x1, edge.x2) >= right
               for edge in edges)

    result = run(WIDE_SPACE, built)
    assert result.returncode == 0, result.stdout + result.stderr
    summary = next(line for line in result.stdout.splitlines() if line.startswith("wide_space: M2.e: "))
    found = re.search(r"nearest (\S+) um over a run of (\S+) um", summary)
    assert found, summary
    assert float(found.group(1)) == pytest.approx(REFERENCE_BOTTOM - BIAS_BAR_TOP, abs=0.002)
    assert float(found.group(2)) == pytest.approx(DRAIN_WIRE_LEFT - REFERENCE_LEFT, abs=0.002)


def test_drain_pad_strip_is_caught(tmp_path):
    result = run(WIDE_SPACE, patched_build(tmp_path, "drain_pad_strip.patch"), "--rule", "M2.e")
    assert result.returncode == 1, result.stdout + result.stderr
    violations = [line for line in result.stdout.splitlines() if "M2.e violated" in line]
    assert len(violations) == 1, result.stdout
    assert "Metal2 lines 0.230 um apart over a run of 8.380 um" in violations[0]
