"""rules/guard_check.py on the built ccc_lna layout and on copies of it with the guard ring broken."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from violet_match.kits import ihp_sg13g2 as kit
from violet_match.layout import primitives as prim

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "guard_check.py"
GRID = kit.RULES["grid"]

spec = importlib.util.spec_from_file_location("guard_check", SCRIPT)
guard_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_check)


def layer(layout, name, datatype=None):
    number, default = kit.LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


# The spirals are the kit's PCells, which load only inside the KLayout
# application, so the layout is built with `klayout -zz` as `make ccc_lna` does.
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    out = tmp_path_factory.mktemp("guard") / "ccc_lna.gds"
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit.klayout_path()), KLAYOUT_PYTHONPATH=str(ROOT))
    run = subprocess.run([klayout, "-zz", "-rd", f"design={ROOT / 'designs' / 'ccc_lna.json'}", "-rd", f"out={out}",
                          "-r", str(ROOT / "violet_match" / "layout" / "ccc_lna.py")],
                         capture_output=True, text=True, timeout=120, env=environment, cwd=ROOT)
    assert run.returncode == 0 and out.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    return out


@pytest.fixture
def layout(built):
    loaded = db.Layout()
    loaded.read(str(built))
    return loaded


def top(layout):
    return layout.top_cells()[0]


def ring_cell(layout):
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("guard_w")]
    assert len(cells) == 1
    return cells[0]


def ring_box(layout):
    return db.Region(ring_cell(layout).begin_shapes_rec(layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)


def pair_boxes(layout):
    """Left and right device of the input pair, as placed in the top cell."""
    counts = {}
    for instance in top(layout).each_inst():
        counts.setdefault(instance.cell.name, []).append(instance.dbbox())
    boxes = [placed for name, placed in counts.items() if name.startswith("nmos_") and len(placed) == 2]
    assert len(boxes) == 1
    return sorted(boxes[0], key=lambda placed: placed.left)


def cut(layout, names, area):
    cell = ring_cell(layout)
    for name in names:
        shapes = cell.shapes(layer(layout, name))
        remaining = db.Region(shapes) - db.Region(area.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(remaining)


def check(layout, tmp_path, capsys):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    code = guard_check.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


# the real layout

def test_built_layout_passes(built):
    run = subprocess.run([sys.executable, str(SCRIPT), str(built)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith("guard-check: PASS") and len(run.stdout.splitlines()) == 1
    # the fault run treats these words as a failure
    assert "guard ring" not in run.stdout + run.stderr


# broken rings

def test_ring_removed_fails(layout, tmp_path, capsys):
    layout.delete_cell(ring_cell(layout).cell_index())
    code, message = check(layout, tmp_path, capsys)
    assert code == 1 and "guard ring" in message


@pytest.mark.parametrize("through, passes", [(True, False), (False, True)])
def test_gap_in_ring(layout, tmp_path, capsys, through, passes):
    # one grid step tall across the left side, either through or stopping one step short of the hole
    ring = ring_box(layout)
    y = round(ring.center().y / GRID) * GRID
    right = ring.left + 3.0 if through else ring.left + 2.0 - GRID
    cut(layout, ["Activ", "pSD", "Metal1"], db.DBox(ring.left - 1.0, y, right, y + GRID))
    code, message = check(layout, tmp_path, capsys)
    if passes:
        assert code == 0, message
    else:
        assert code == 1 and "guard ring" in message and "open" in message


def test_gap_in_ring_metal1_fails(layout, tmp_path, capsys):
    ring = ring_box(layout)
    y = round(ring.center().y / GRID) * GRID
    cut(layout, ["Metal1"], db.DBox(ring.left - 1.0, y, ring.left + 3.0, y + GRID))
    code, message = check(layout, tmp_path, capsys)
    assert code == 1 and "guard ring Metal1 is open" in message


def test_ring_off_vss_fails(layout, tmp_path, capsys):
    # Via1 over the ring is the only way from its Metal1 up to the vss bar
    ring = db.Region(ring_cell(layout).begin_shapes_rec(layer(layout, "Activ")))
    shapes = top(layout).shapes(layer(layout, "Via1"))
    kept = db.Region(shapes).not_interacting(ring)
    shapes.clear()
    shapes.insert(kept)
    code, message = check(layout, tmp_path, capsys)
    assert code == 1 and "guard ring Metal1 is on an unlabelled net, not on vss" in message


@pytest.mark.parametrize("inside, outside", [(0, 1), (1, 0)])
def test_ring_around_one_device_fails(layout, tmp_path, capsys, inside, outside):
    sides = ["inp/outp", "inn/outn"]
    device = pair_boxes(layout)[inside]
    layout.delete_cell(ring_cell(layout).cell_index())
    ring = prim.guard(layout, device.enlarged(1.0, 1.0), 2.0)
    top(layout).insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    code, message = check(layout, tmp_path, capsys)
    assert code == 1 and "guard ring" in message
    assert f"encloses the {sides[inside]} device but not the {sides[outside]} device" in message


# layouts that cannot be checked

def test_missing_file(tmp_path, capsys):
    assert guard_check.main([str(tmp_path / "none.gds")]) == 2
    assert "no GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert guard_check.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_top_cell_named(layout, tmp_path, capsys):
    layout.create_cell("spare")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert guard_check.main([str(path)]) == 2
    assert "name one with --top" in capsys.readouterr().err
    assert guard_check.main([str(path), "--top", "ccc_lna"]) == 0


def test_no_top_cell(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert guard_check.main([str(path)]) == 2
    assert "no top cell" in capsys.readouterr().err


@pytest.mark.parametrize("labels, words", [({"vss"}, "labelled vss"), ({"inp", "outp"}, "no input pair")])
def test_labels_missing(layout, tmp_path, capsys, labels, words):
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.LABEL_DATATYPE:
            shapes = top(layout).shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string in labels]:
                shapes.erase(shape)
    code, message = check(layout, tmp_path, capsys)
    assert code == 2 and words in message
