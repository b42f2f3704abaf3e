"""rules/guard_check.py on the built ccc_lna layout and on copies of it with the guard ring broken."""

import importlib.util
import os
import random
import shlex
import shutil
import subprocess
import sys
import tomllib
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


def fault_words():
    """The says words of every signoff fault that runs the guard check."""
    words = []
    for limits in sorted((ROOT / "signoff").glob("*.limits.toml")):
        for fault in tomllib.loads(limits.read_text()).get("fault", []):
            if "guard-check" in fault.get("command", "") or "guard_check" in fault.get("command", ""):
                words.append(fault["says"])
    assert words, "no signoff fault runs the guard check"
    return words


SAYS = fault_words()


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
    # The kit's PCell library loads its code through fixed file names in the temporary folder,
    # so every klayout run gets a folder of its own, or a run beside it can remove its files.
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit.klayout_path()), KLAYOUT_PYTHONPATH=str(ROOT),
                       TMPDIR=str(tmp_path_factory.mktemp("klayout_tmp")))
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


def pair_instances(layout):
    """The two placements of the input pair's device cell in the top cell."""
    placed = {}
    for instance in top(layout).each_inst():
        placed.setdefault(instance.cell.name, []).append(instance)
    pairs = [found for name, found in placed.items() if name.startswith("nmos_") and len(found) == 2]
    assert len(pairs) == 1
    return pairs[0]


def pair_boxes(layout):
    """Left and right device of the input pair."""
    return sorted((instance.dbbox() for instance in pair_instances(layout)), key=lambda placed: placed.left)


def without_pair(layout):
    layout.delete_cell(pair_instances(layout)[0].cell_index)
    return layout


def cut(layout, names, area):
    cell = ring_cell(layout)
    for name in names:
        shapes = cell.shapes(layer(layout, name))
        remaining = db.Region(shapes) - db.Region(area.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(remaining)


def run(capsys, *argv):
    code = guard_check.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def check(layout, tmp_path, capsys, *options):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    code, out, err = run(capsys, path, *options)
    return code, out + err


def caught(code, message):
    return code == 1 and all(words in message for words in SAYS)


def not_checked(code, out, err, reason):
    """A run that could not check: exit 2, one line on stderr, and nothing a fault run takes for a catch."""
    assert code == 2 and out == "", out + err
    assert len(err.splitlines()) == 1 and err.startswith("guard-check: layout not checked: "), err
    assert reason in err
    for words in SAYS:
        assert words.lower() not in (out + err).lower(), err


# the real layout

def test_built_layout_passes(built):
    run = subprocess.run([sys.executable, str(SCRIPT), str(built)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith("guard-check: PASS") and len(run.stdout.splitlines()) == 1
    # the fault run treats these words as a failure
    assert not any(words.lower() in (run.stdout + run.stderr).lower() for words in SAYS)


# broken rings

def test_ring_removed_fails(layout, tmp_path, capsys):
    layout.delete_cell(ring_cell(layout).cell_index())
    assert caught(*check(layout, tmp_path, capsys))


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
        assert caught(code, message) and "open" in message


def test_gap_in_ring_metal1_fails(layout, tmp_path, capsys):
    ring = ring_box(layout)
    y = round(ring.center().y / GRID) * GRID
    cut(layout, ["Metal1"], db.DBox(ring.left - 1.0, y, ring.left + 3.0, y + GRID))
    code, message = check(layout, tmp_path, capsys)
    assert caught(code, message) and "guard ring Metal1 is open" in message


def test_ring_off_vss_fails(layout, tmp_path, capsys):
    # Via1 over the ring is the only way from its Metal1 up to the vss bar
    ring = db.Region(ring_cell(layout).begin_shapes_rec(layer(layout, "Activ")))
    shapes = top(layout).shapes(layer(layout, "Via1"))
    kept = db.Region(shapes).not_interacting(ring)
    shapes.clear()
    shapes.insert(kept)
    code, message = check(layout, tmp_path, capsys)
    assert caught(code, message) and "guard ring Metal1 is on an unlabelled net, not on vss" in message


def test_ring_without_contacts_fails(layout, tmp_path, capsys):
    # The Activ would also read as off vss, so the line must name the missing contacts as such.
    ring_cell(layout).shapes(layer(layout, "Cont")).clear()
    code, message = check(layout, tmp_path, capsys)
    assert caught(code, message)
    assert message.rstrip().endswith(": guard ring has no contacts"), message


@pytest.mark.parametrize("inside, outside", [(0, 1), (1, 0)])
def test_ring_around_one_device_fails(layout, tmp_path, capsys, inside, outside):
    sides = ["inp/outp", "inn/outn"]
    device = pair_boxes(layout)[inside]
    layout.delete_cell(ring_cell(layout).cell_index())
    ring = prim.guard(layout, device.enlarged(1.0, 1.0), 2.0)
    top(layout).insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    code, message = check(layout, tmp_path, capsys)
    assert caught(code, message)
    assert f"encloses the {sides[inside]} device but not the {sides[outside]} device" in message


# layouts that cannot be checked

@pytest.mark.parametrize("name", ["none.gds", *(f"{words}.gds" for words in SAYS)])
def test_missing_file(tmp_path, capsys, name):
    not_checked(*run(capsys, tmp_path / name), "no GDS file")


def test_folder_for_file(tmp_path, capsys):
    not_checked(*run(capsys, tmp_path), "no GDS file")


GARBLED = {
    "empty": lambda gds: b"",
    "text": lambda gds: b"not a layout\n",
    "header only": lambda gds: b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02",
    "noise": lambda gds: random.Random(1).randbytes(4096),
    "oasis magic": lambda gds: b"%SEMI-OASIS\r\n\x01 not oasis",
    "cut in half": lambda gds: gds[: len(gds) // 2],
    "last record cut": lambda gds: gds[:-4],
    "records scrambled": lambda gds: gds[:1000] + bytes(byte ^ 0x5A for byte in gds[1000:-1000]) + gds[-1000:],
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_file(built, tmp_path, capsys, kind):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GARBLED[kind](built.read_bytes()))
    not_checked(*run(capsys, path), "cannot read")


def test_no_top_cell(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    not_checked(*run(capsys, path), "no top cell")


def test_two_top_cells(layout, tmp_path, capsys):
    layout.create_cell("spare")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    not_checked(*run(capsys, path), "name one with --top")
    assert run(capsys, path, "--top", "ccc_lna")[0] == 0


@pytest.mark.parametrize("name", ["nowhere", *SAYS])
def test_top_cell_missing(built, capsys, name):
    not_checked(*run(capsys, built, "--top", name), "has no cell")


def test_bad_arguments(capsys):
    not_checked(*run(capsys), "bad arguments")


@pytest.mark.parametrize("labels, reason", [({"vss"}, "labelled vss"), ({"inp", "outp"}, "no input pair")])
def test_labels_missing(layout, tmp_path, capsys, labels, reason):
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == kit.LABEL_DATATYPE:
            shapes = top(layout).shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string in labels]:
                shapes.erase(shape)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    not_checked(*run(capsys, path), reason)


def test_pair_deleted(layout, tmp_path, capsys):
    path = tmp_path / "case.gds"
    without_pair(layout).write(str(path))
    not_checked(*run(capsys, path), "no input pair")


def test_other_cell(tmp_path, capsys):
    # a lone ring on vss with nothing inside
    other = db.Layout()
    other.dbu = 0.001
    cell = other.create_cell("bias")
    ring = prim.guard(other, db.DBox(0, 0, 10, 10), 2.0)
    cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    number, _ = kit.LAYERS["Metal1"]
    cell.shapes(other.layer(number, kit.LABEL_DATATYPE)).insert(db.DText("vss", db.DTrans(ring.terminals["tie"].box.center())))
    path = tmp_path / "bias.gds"
    other.write(str(path))
    not_checked(*run(capsys, path), "no input pair")


# faults of the check itself

def test_extraction_error(built, capsys, monkeypatch):
    def broken(layout, top):
        raise RuntimeError("Layer not registered in LayoutToNetlist::connect")

    monkeypatch.setattr(guard_check, "Extraction", broken)
    not_checked(*run(capsys, built), "extraction of ccc_lna failed")


@pytest.mark.parametrize("step", ["load", "pair_gates", "ring_faults"])
def test_unexpected_exception(built, capsys, monkeypatch, step):
    def broken(*args):
        raise ValueError(f"{step} broke near the {SAYS[0]}")

    monkeypatch.setattr(guard_check, step, broken)
    not_checked(*run(capsys, built), f"ValueError: {step} broke near the")


# The probe: the command line that make runs, on a layout without the pair. The
# line is taken from make itself, with the file swapped, so build/ is left alone.
def test_make_command_without_pair(layout, tmp_path):
    path = tmp_path / "case.gds"
    without_pair(layout).write(str(path))
    dry = subprocess.run(["make", "-n", "-s", "guard-check", "BLOCK=ccc_lna"], capture_output=True, text=True,
                         timeout=60, cwd=ROOT)
    lines = [line for line in dry.stdout.splitlines() if "rules/guard_check.py" in line]
    assert dry.returncode == 0 and len(lines) == 1, dry.stdout + dry.stderr
    command = shlex.split(lines[0])
    assert command[-1] == "build/ccc_lna/ccc_lna.gds"
    result = subprocess.run(command[:-1] + [str(path)], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0
    not_checked(result.returncode, result.stdout, result.stderr, "no input pair")
