"""Geometry of the layout primitives, measured on the drawn shapes."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from violet_match.kits import ihp_sg13g2 as kit
from violet_match.layout import primitives as p

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "primitives"
GRID = kit.RULES["grid"]


def region(layout, cell, name, datatype=None):
    number, default = kit.LAYERS[name]
    index = layout.find_layer(number, default if datatype is None else datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(value, layout):
    return value * layout.dbu


def um2(value, layout):
    return value * layout.dbu ** 2


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = 0.001
    return made


# cmim coefficients, read from the kit's model library

def model_coefficients():
    models = kit.model_dir()
    corner = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    area = re.search(r"\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)", typical.group(1))
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (models / "capacitors_mod.lib").read_text(), re.I)
    edge = re.search(r"CJSW\s*=\s*([0-9.eE+-]+)", core.group(1))
    return float(area.group(1)), float(edge.group(1))


def test_mim_coefficients_match_model_library():
    area, edge = model_coefficients()
    assert kit.CMIM_AREA_CAP == pytest.approx(area, rel=1e-12)
    assert kit.CMIM_EDGE_CAP == pytest.approx(edge, rel=1e-12)


@pytest.mark.parametrize("capacitance", [0.1e-12, 0.5e-12, 2e-12, 7.5e-12])
def test_mim_plate_gives_capacitance(layout, capacitance):
    side = p.mim_size_for(capacitance)
    drawn = p.mim(layout, side, side)
    plate = region(layout, drawn.cell, "MIM").merged()
    area, edge = model_coefficients()
    drawn_capacitance = area * um2(plate.area(), layout) + edge * um(plate.perimeter(), layout)
    assert drawn_capacitance == pytest.approx(capacitance, rel=0.01)


@pytest.mark.parametrize("w, l", [(3.0, 10.0), (10.0, 3.0), (1.14, 5.0), (5.0, 1.14)])
def test_mim_rectangle_in_both_orders(layout, w, l):
    drawn = p.mim(layout, w, l)
    plate = region(layout, drawn.cell, "MIM").bbox()
    assert (um(plate.width(), layout), um(plate.height(), layout)) == pytest.approx((w, l))
    top = region(layout, drawn.cell, "TopMetal1").bbox()
    assert um(top.width(), layout) >= kit.RULES["TM1.a"] - 1e-9
    assert um(top.height(), layout) >= kit.RULES["TM1.a"] - 1e-9
    vias = region(layout, drawn.cell, "Vmim")
    inner = region(layout, drawn.cell, "MIM").sized(-round(kit.RULES["MIM.d"] / layout.dbu))
    assert vias.count() >= 1
    assert (vias - inner).is_empty()
    bottom = region(layout, drawn.cell, "Metal5")
    assert (region(layout, drawn.cell, "MIM").sized(round(kit.RULES["MIM.c"] / layout.dbu)) - bottom).is_empty()


def test_mim_limits(layout):
    p.mim(layout, 1.145, 1.145)
    with pytest.raises(ValueError, match="below"):
        p.mim(layout, 1.14, 1.14)        # MIM.f area
    with pytest.raises(ValueError, match="below"):
        p.mim(layout, 1.135, 5.0)        # MIM.a side
    with pytest.raises(ValueError, match="below"):
        p.mim(layout, 5.0, 1.135)
    with pytest.raises(ValueError, match="above"):
        p.mim(layout, 75.0, 75.005)      # MIM.g area
    assert p.mim_size_for(p.mim_capacitance(1.145, 1.145)) == pytest.approx(1.145)
    with pytest.raises(ValueError, match="below"):
        p.mim_size_for(p.mim_capacitance(1.135, 1.135))
    with pytest.raises(ValueError, match="above"):
        p.mim_size_for(p.mim_capacitance(75.01, 75.01))


@pytest.mark.parametrize("value", [-1e-12, 0.0, float("nan"), "2p", None, True])
def test_mim_size_for_garbled(value):
    with pytest.raises((TypeError, ValueError)):
        p.mim_size_for(value)


# sg13_lv_nmos

@pytest.mark.parametrize("w, l, fingers", [(2.0, 0.13, 4), (1.235, 0.155, 3), (0.3, 0.5, 1), (5.0, 0.13, 10)])
def test_mos_fingers_and_width(layout, w, l, fingers):
    drawn = p.mos(layout, w, l, fingers)
    gates = (region(layout, drawn.cell, "GatPoly") & region(layout, drawn.cell, "Activ")).merged()
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert gate.is_box()
        assert um(box.height(), layout) == pytest.approx(w)
        assert um(box.width(), layout) == pytest.approx(l)
    ties = region(layout, drawn.cell, "Activ") & region(layout, drawn.cell, "pSD")
    assert ties.merged().count() == 1
    assert not (ties & region(layout, drawn.cell, "Cont")).is_empty()


@pytest.mark.parametrize("w", [0.3, 2.0])
def test_mos_short_fingers_keep_metal1_area(layout, w):
    drawn = p.mos(layout, w, 0.13, 2)
    metal = region(layout, drawn.cell, "Metal1").merged()
    assert min(um2(polygon.area(), layout) for polygon in metal.each()) >= kit.RULES["M1.d"] - 1e-9


def test_mos_terminals_sit_on_their_metal(layout):
    drawn = p.mos(layout, 2.0, 0.13, 4)
    assert set(drawn.terminals) == {"d", "g", "s", "b"}
    for terminal in drawn.terminals.values():
        shapes = region(layout, drawn.cell, terminal.layer)
        assert (db.Region(terminal.box.to_itype(layout.dbu)) - shapes).is_empty()
    source = drawn.terminals["s"].box
    drain = drawn.terminals["d"].box
    assert source.bottom > drain.top


def test_mos_limits(layout):
    p.mos(layout, 0.3, 0.13, 1)
    with pytest.raises(ValueError, match="below"):
        p.mos(layout, 0.295, 0.13, 1)
    with pytest.raises(ValueError, match="below"):
        p.mos(layout, 0.14, 0.13, 1)     # the kit's own 0.15 um
    with pytest.raises(ValueError, match="below"):
        p.mos(layout, 1.0, 0.125, 1)
    with pytest.raises(ValueError, match="above"):
        p.mos(layout, 10.005, 0.13, 1)
    with pytest.raises(ValueError, match="outside"):
        p.mos(layout, 1.0, 0.13, 0)
    with pytest.raises(ValueError, match="outside"):
        p.mos(layout, 1.0, 0.13, kit.NMOS_MAX_NG + 1)


@pytest.mark.parametrize("args", [
    (-1.0, 0.13, 2), (1.0, -0.13, 2), (1.0, 0.13, -2), ("1u", 0.13, 2), (1.0, None, 2),
    (1.0, 0.13, 2.0), (1.0, 0.13, "2"), (float("inf"), 0.13, 2), (1.0, 0.1234, 2), (True, 0.13, 2),
])
def test_mos_garbled(layout, args):
    with pytest.raises((TypeError, ValueError)):
        p.mos(layout, *args)


def test_mos_needs_a_layout():
    with pytest.raises(TypeError):
        p.mos("layout", 1.0, 0.13, 2)


# rppd

@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1.0, 10.0), (0.73, 3.21), (3.0, 0.8)])
def test_rppd_body(layout, w, l):
    drawn = p.rppd(layout, w, l)
    body = region(layout, drawn.cell, "PolyRes").merged()
    assert body.count() == 1
    box = body.bbox()
    assert (um(box.width(), layout), um(box.height(), layout)) == pytest.approx((w, l))
    salicide_block = region(layout, drawn.cell, "SalBlock").bbox()
    assert um(salicide_block.height(), layout) == pytest.approx(l)
    heads = region(layout, drawn.cell, "GatPoly").merged()
    assert heads.count() == 2
    assert (body - region(layout, drawn.cell, "pSD")).is_empty()
    assert (body - region(layout, drawn.cell, "EXTBlock")).is_empty()
    assert set(drawn.terminals) == {"plus", "minus"}


def test_rppd_limits(layout):
    p.rppd(layout, 0.5, 0.5)
    with pytest.raises(ValueError, match="below"):
        p.rppd(layout, 0.495, 2.0)
    with pytest.raises(ValueError, match="below"):
        p.rppd(layout, 2.0, 0.495)


@pytest.mark.parametrize("args", [(-0.5, 2.0), (0.5, "2"), (0.5, float("nan")), (0.5, 2.0001)])
def test_rppd_garbled(layout, args):
    with pytest.raises((TypeError, ValueError)):
        p.rppd(layout, *args)


# ptap guard ring

@pytest.mark.parametrize("box, width", [
    (db.DBox(0, 0, 10, 5), 1.0),
    (db.DBox(-3.3, 2.1, 0.7, 30.25), 2.5),
    (db.DBox(0.001, 0.002, 4.003, 4.004), 1.005),
])
def test_guard_is_one_closed_loop(layout, box, width):
    drawn = p.guard(layout, box, width)
    for name in ("Activ", "Metal1", "pSD"):
        ring = region(layout, drawn.cell, name).merged()
        assert ring.count() == 1, name
        polygon = next(iter(ring.each()))
        assert polygon.holes() == 1, name
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        assert (db.Region(box.to_itype(layout.dbu)) - hole).is_empty(), name
    inside = db.Region(box.to_itype(layout.dbu)).sized(round(p.GUARD_CLEARANCE / layout.dbu) - 1)
    for name in ("Activ", "Metal1", "pSD", "Cont"):
        assert (region(layout, drawn.cell, name) & inside).is_empty(), name
    assert not region(layout, drawn.cell, "Cont").is_empty()


@pytest.mark.parametrize("width", [1.0, 2.5])
def test_guard_width(layout, width):
    drawn = p.guard(layout, db.DBox(0, 0, 6, 6), width)
    activ = region(layout, drawn.cell, "Activ").merged()
    outer = activ.bbox()
    polygon = next(iter(activ.each()))
    inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert um(inner.left - outer.left, layout) == pytest.approx(width)
    assert um(outer.top - inner.top, layout) == pytest.approx(width)


def test_guard_limits(layout):
    p.guard(layout, db.DBox(0, 0, 5, 5), 1.0)
    with pytest.raises(ValueError, match="below"):
        p.guard(layout, db.DBox(0, 0, 5, 5), 0.995)


@pytest.mark.parametrize("box, width", [
    (db.DBox(0, 0, 5, 5), -1.0),
    (db.DBox(0, 0, 5, 5), "1u"),
    (db.DBox(), 1.0),
    (db.DBox(0, 0, 0, 5), 1.0),
    ((0, 0, 5, 5), 1.0),
    (None, 1.0),
])
def test_guard_garbled(layout, box, width):
    with pytest.raises((TypeError, ValueError)):
        p.guard(layout, box, width)


# port labels

def test_label_puts_text_on_label_datatype(layout):
    drawn = p.mos(layout, 1.0, 0.13, 2)
    top = layout.create_cell("top")
    text = p.label(layout, top, "vdd", drawn.terminals["s"], pin=True)
    number = kit.LAYERS["Metal2"][0]
    texts = [shape for shape in top.each_shape(layout.find_layer(number, kit.LABEL_DATATYPE)) if shape.is_text()]
    assert [shape.text_string for shape in texts] == ["vdd"]
    assert drawn.terminals["s"].box.contains(text.trans.disp.to_p())
    pins = list(top.each_shape(layout.find_layer(number, kit.PIN_DATATYPE)))
    assert [shape.dbbox() for shape in pins] == [drawn.terminals["s"].box]


@pytest.mark.parametrize("name", ["", "v dd", None, 3])
def test_label_garbled(layout, name):
    drawn = p.mim(layout, 5.0, 5.0)
    with pytest.raises((TypeError, ValueError)):
        p.label(layout, layout.create_cell("top"), name, drawn.terminals["plus"])


def test_label_needs_a_terminal(layout):
    with pytest.raises(TypeError):
        p.label(layout, layout.create_cell("top"), "inp", db.DBox(0, 0, 1, 1))


# inductor2

def test_spiral_refused_outside_klayout(layout):
    with pytest.raises(RuntimeError, match="klayout"):
        p.spiral(layout, 2.0, 2.1, 15.48, 1)


def test_off_grid_finder(layout):
    cell = layout.create_cell("faults")
    shapes = cell.shapes(layout.layer(134, 0))
    shapes.insert(db.Box(0, 0, 2000, 2000))
    assert p.off_grid(layout, cell) == 0
    shapes.insert(db.Box(0, 0, 2003, 2000))
    assert p.off_grid(layout, cell) == 2
    shapes.insert(db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(0, 600)]))
    assert p.off_grid(layout, cell) == 3


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    # a temporary folder of its own, because the kit's PCell library writes fixed file names there
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit.klayout_path()),
                       TMPDIR=str(tmp_path_factory.mktemp("klayout_tmp")))
    run = subprocess.run([klayout, "-zz", "-rd", f"root={ROOT}", "-r", str(CASES / "spiral_probe.py")],
                         capture_output=True, text=True, timeout=120, env=environment)
    lines = [line for line in run.stdout.splitlines() if line.startswith("PROBE ")]
    assert run.returncode == 0 and len(lines) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    return json.loads(lines[0][len("PROBE "):])


@pytest.mark.parametrize("name, params, metal", [
    ("single", {"w": "2u", "s": "2.1u", "d": "15.48u", "nr_r": "1"}, "TopMetal2"),
    ("triple", {"w": "6u", "s": "2.1u", "d": "120u", "nr_r": "3"}, "TopMetal1"),
])
def test_spiral_places_pcell_with_pins(probe, name, params, metal):
    cell = probe["cells"][name]
    assert (cell["pcell"], cell["library"]) == ("inductor2", "SG13_dev")
    assert cell["params"] == params
    assert set(cell["terminals"]) == {"la", "lb"}
    layer = kit.LAYERS[metal][0]
    assert sorted(cell["texts"]) == [[layer, kit.LABEL_DATATYPE, "LA"], [layer, kit.LABEL_DATATYPE, "LB"]]
    for terminal in cell["terminals"].values():
        assert terminal[0] == metal
    left, right = sorted(cell["terminals"].values(), key=lambda terminal: terminal[1][0])
    assert left[1][2] < right[1][0]


@pytest.mark.parametrize("name, kind, words", [
    ("below_min_d", "ValueError", "123.965"),
    ("w_off_step", "ValueError", "0.01 um step"),
    ("narrow", "ValueError", "below the minimum"),
    ("text_turns", "TypeError", "whole number"),
])
def test_spiral_refusals(probe, name, kind, words):
    refused = probe["refused"][name]
    assert refused is not None, f"{name} was drawn"
    assert refused[0] == kind and words in refused[1]
    assert refused[2] == 0


def test_spiral_min_d_matches_pcell(probe):
    for w, s, turns, ours, kits in probe["min_d"]:
        assert ours == pytest.approx(kits, abs=1e-9), (w, s, turns)
