"""The inductor2 model: models/inductor2.lib in ngspice against violet_match/passives.py."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from violet_match import passives
from violet_match.kits import ihp_sg13g2 as kit
from violet_match.passives import Choice, Spiral

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "models" / "inductor2.lib"
CASES = ROOT / "tests" / "cases" / "spiral"
UM = 1e-6
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY

# the suggested L_s and L_d and a small three-turn spiral, as in doc/inductor_model.rst
TABLE = [(9.0, 2.1, 142.91, 5), (8.5, 2.1, 166.94, 4), (5.0, 2.1, 100.0, 3)]
DEFAULT = (2.0, 2.1, 15.48, 1)
# the PCell rounds its via count half to even, as at w = 5.82 um and 17.58 um
GEOMETRIES = TABLE + [DEFAULT, (10.0, 3.0, 96.0, 2), (5.82, 2.1, 100.0, 3), (17.58, 2.1, 190.0, 2),
                      (2.0, 2.1, 45.53, 10), (4.0, 4.0, 147.82, 10)]

# the PCell's own estimate for its default geometry
L_ESTIM = 33.303e-12
R_ESTIM = 577.7e-3


def spiral(geometry):
    w, s, d, turns = geometry
    return Spiral(w * UM, s * UM, d * UM, turns)


def spice(folder, entries, temp=27, rsh_tm2=0.011):
    """Impedance into LA of each (geometry, caps), LB and the substrate grounded.

    ngspice runs with -n: this model loads no OSDI, so the kit's .spiceinit is not read."""
    lines = ["* inductor2 against passives.py", f".include {LIB}", f".param rsh_tm2={rsh_tm2}", f".temp {temp}"]
    for index, (geometry, caps) in enumerate(entries):
        w, s, d, turns = geometry
        lines.append(f"x{index} a{index} 0 0 inductor2 w={w}e-6 s={s}e-6 d={d}e-6 nr_r={turns} caps={caps}")
        lines.append(f"i{index} 0 a{index} dc 0 ac 1")
    vectors = " ".join(f"v(a{index})" for index in range(len(entries)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"wrdata {folder / 'z.txt'} {vectors}", ".endc", ".end"]
    deck = folder / "spiral.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    values = [float(value) for value in (folder / "z.txt").read_text().split()]
    if len(values) != 1 + 2 * len(entries):
        raise RuntimeError(f"ngspice wrote {len(values)} numbers for {len(entries)} spirals")
    return [complex(values[1 + 2 * index], values[2 + 2 * index]) for index in range(len(entries))]


# SPICE against Python

def test_spice_matches_python(tmp_path):
    impedances = spice(tmp_path, [(geometry, 0) for geometry in GEOMETRIES])
    for geometry, impedance in zip(GEOMETRIES, impedances):
        model = spiral(geometry)
        inductance = passives.series_inductance(model)
        resistance = passives.series_resistance(model)
        print(f"{geometry}: L {impedance.imag / OMEGA * 1e9:.4f} / {inductance * 1e9:.4f} nH, "
              f"R {impedance.real:.4f} / {resistance:.4f} ohm (ngspice / passives.py)")
        assert impedance.imag / OMEGA == pytest.approx(inductance, rel=0.01)
        assert impedance.real == pytest.approx(resistance, rel=0.01)


def test_spice_matches_python_with_capacitances(tmp_path):
    impedances = spice(tmp_path, [(geometry, 1) for geometry in TABLE])
    for geometry, impedance in zip(TABLE, impedances):
        expected = passives.input_impedance(spiral(geometry), FREQUENCY)
        assert abs(impedance / expected - 1) < 0.01, f"{geometry}: {impedance} against {expected}"


def test_caps_off_leaves_the_series_branch(tmp_path):
    geometry = TABLE[0]
    model = spiral(geometry)
    without, with_caps = spice(tmp_path, [(geometry, 0), (geometry, 1)])
    series = complex(passives.series_resistance(model), OMEGA * passives.series_inductance(model))
    assert abs(without / series - 1) < 1e-6
    assert with_caps.imag > 1.05 * without.imag
    assert passives.input_impedance(model, FREQUENCY, caps=False) == pytest.approx(series, rel=1e-12)


@pytest.mark.parametrize("rsh_tm2", [0.011, 0.0145])
def test_resistance_at_85c(tmp_path, rsh_tm2):
    ratio = 1 + kit.TC_TM2 * (85 - 27)
    assert ratio == pytest.approx(1.2204)
    geometries = TABLE[:2]
    cold = spice(tmp_path, [(geometry, 0) for geometry in geometries], 27, rsh_tm2)
    hot_folder = tmp_path / "hot"
    hot_folder.mkdir()
    hot = spice(hot_folder, [(geometry, 0) for geometry in geometries], 85, rsh_tm2)
    for geometry, low, high in zip(geometries, cold, hot):
        assert high.real / low.real == pytest.approx(1.2204, rel=0.01)
        model = spiral(geometry)
        python = passives.series_resistance(model, rsh_tm2, 85) / passives.series_resistance(model, rsh_tm2, 27)
        assert python == pytest.approx(1.2204, rel=0.01)


def test_lib_constants_match_the_kit():
    text = LIB.read_text()
    values = {name: float(value) for name, value in re.findall(r"^\.param (\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    layers = passives.stack()
    expected = {
        "t_tm2": layers.tm2.thickness / UM, "t_tm1": layers.tm1.thickness / UM,
        "sheet_ratio": layers.tm1.sheet / layers.tm2.sheet, "r_via": layers.via_resistance,
        "h_tm2": layers.tm2.height / UM, "er_tm2": layers.tm2.permittivity_below,
        "h_tm1": layers.tm1.height / UM, "er_tm1": layers.tm1.permittivity_below,
        "er_side": layers.tm2.permittivity_around, "h_via": layers.via_height / UM, "er_via": layers.via_permittivity,
        "sigma_si": kit.SUBSTRATE_CONDUCTIVITY, "er_si": kit.SILICON_PERMITTIVITY, "lead_out": kit.SPIRAL_LEAD,
        "freq": passives.MODEL_FREQUENCY, "eps0": passives.EPS0, "mu0": passives.MU0,
    }
    for name, value in expected.items():
        assert name in values, f"{LIB.name} has no .param {name}"
        assert values[name] == pytest.approx(value, rel=1e-9), name
    for k in range(1, 10):
        assert values[f"e{k}"] == pytest.approx(passives.strip_pair_log(k), abs=1e-10), f"e{k}"
    fitted = re.search(r"^\.param l_fitted = \{2e-7\*1e-6\*\(gap\*\(([0-9.]+) \+ ([0-9.]+)\*\(n - 1\) - ([0-9.]+)"
                       r"\*ln\(mean_um/gap\)\) \+ ([0-9.]+)\*n\*\(wu \+ t_tm2\)\)\}$", text, re.M)
    assert fitted, f"{LIB.name} has no l_fitted in the expected form"
    a, b, c, k = (float(value) for value in fitted.groups())
    assert (a, b, -c) == passives.LEAD_FIT and k == passives.CORNER_FIT
    model = re.search(r"^\.model inductor2_metal r \(tc1=([0-9.eE+-]+) tnom=([0-9.]+)\)", text, re.M)
    assert model, f"{LIB.name} has no inductor2_metal model"
    assert float(model.group(1)) == pytest.approx(kit.TC_TM2)
    assert float(model.group(2)) == passives.TNOM


# the PCell's own estimate

def test_pcell_default_is_the_default():
    assert passives.min_inner_diameter(2 * UM, 2.1 * UM, 1) <= DEFAULT[2] * UM
    assert kit.SPIRAL_MIN_D == DEFAULT[2]


@pytest.mark.xfail(strict=True, reason="model reads 40.8 pH against lEstim 33.303 pH (+22.5%). The Greenhouse "
                   "reference of the drawn PCell gives 40.4 pH, so lEstim leaves out part of the path")
def test_pcell_estimate_inductance():
    inductance = passives.series_inductance(spiral(DEFAULT))
    difference = inductance / L_ESTIM - 1
    print(f"L {inductance * 1e12:.2f} pH against lEstim {L_ESTIM * 1e12:.3f} pH: {difference:+.1%}")
    assert abs(difference) <= 0.10


@pytest.mark.xfail(strict=True, reason="model reads 637.0 mOhm at DC against rEstim 577.7 mOhm (+10.3%). It "
                   "counts both 31 um leads (341 mOhm), and the PCell does not say what rEstim includes")
def test_pcell_estimate_resistance():
    resistance = passives.series_resistance(spiral(DEFAULT), frequency=0)
    difference = resistance / R_ESTIM - 1
    print(f"R {resistance * 1e3:.1f} mOhm at DC, {passives.series_resistance(spiral(DEFAULT)) * 1e3:.1f} mOhm "
          f"at 2.44 GHz, against rEstim {R_ESTIM * 1e3:.1f} mOhm: {difference:+.1%}")
    assert abs(difference) <= 0.10


# geometry against the PCell

PCELL_SCRIPT = """
import json
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
found = []
for w, s, d, turns in json.loads(GEOMETRIES):
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": turns})
    row = {}
    for name, layer in (("tm2", (134, 0)), ("tm1", (126, 0)), ("via", (133, 0))):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        region.merge()
        row[name] = [region.area() * layout.dbu ** 2, region.bbox().width() * layout.dbu]
    found.append(row)
open(OUT, "w").write(json.dumps(found))
"""


def test_geometry_matches_the_pcell(tmp_path):
    # the last two ask for less than the minimum d, which the PCell quietly raises
    geometries = GEOMETRIES + [(10.0, 3.0, 80.0, 2), (8.0, 2.1, 100.0, 5)]
    script = tmp_path / "draw.py"
    out = tmp_path / "drawn.json"
    script.write_text(f"GEOMETRIES = {json.dumps(json.dumps(geometries))}\nOUT = {str(out)!r}\n" + PCELL_SCRIPT)
    # a temporary folder of its own, because the kit's PCell library writes fixed file names there
    scratch = tmp_path / "klayout_tmp"
    scratch.mkdir()
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), PDK="ihp-sg13g2", TMPDIR=str(scratch))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn = json.loads(out.read_text())
    assert len(drawn) == len(geometries)
    for (w, s, d, turns), row in zip(geometries, drawn):
        least = passives.min_inner_diameter(w * UM, s * UM, turns) / UM
        inner = max(d, least)
        outer = inner + 2 * w + 2 * (turns - 1) * (w + s + kit.SPIRAL_TURN_STEP)
        assert row["tm2"][1] == pytest.approx(outer, abs=0.01), (w, s, d, turns)
        if d < least:
            continue
        model = spiral((w, s, d, turns))
        assert round(row["via"][0] * UM * UM / passives.stack().via_area) == model.via_arrays * model.vias_per_array, (w, s, d, turns)
        on_tm2 = model.winding_length - model.crossing_length + (2 * model.lead_length if turns == 1 else 0)
        assert row["tm2"][0] / w * UM == pytest.approx(on_tm2, rel=0.05), (w, s, d, turns)


# limits and bad input

def test_minimum_geometry_is_accepted():
    least = passives.min_inner_diameter(6 * UM, 2.1 * UM, 7)
    Spiral(6 * UM, 2.1 * UM, least, 7)
    Spiral(kit.SPIRAL_MIN_W * UM, kit.SPIRAL_MIN_S * UM, 20 * UM, 1)


@pytest.mark.parametrize("geometry", [(6.0, 2.1, 97.81, 7), (1.99, 2.1, 20.0, 1), (2.0, 2.095, 20.0, 1),
                                      (10.0, 3.0, 95.75, 2), (5.0, 2.1, 100.0, 0)])
def test_below_the_pcell_minimum_raises(geometry):
    with pytest.raises(ValueError):
        spiral(geometry)


@pytest.mark.parametrize("geometry, message", [((6.0, 2.1, 97.82, 7), None), ((6.0, 2.1, 97.81, 7), "below_pcell_minimum"),
                                               ((1.99, 2.1, 20.0, 1), "below_pcell_minimum"),
                                               ((2.0, 2.095, 20.0, 1), "below_pcell_minimum"),
                                               ((5.0, 2.1, 100.0, 2.5), "below_pcell_minimum")])
def test_spice_refuses_below_the_pcell_minimum(tmp_path, geometry, message):
    if message is None:
        spice(tmp_path, [(geometry, 1)])
        return
    with pytest.raises(RuntimeError, match=message):
        spice(tmp_path, [(geometry, 1)])


def test_spice_needs_rsh_tm2(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text(f"* no rsh_tm2\n.include {LIB}\nx1 a 0 0 inductor2 w=5e-6 s=2.1e-6 d=100e-6 nr_r=3\n"
                    "i1 0 a dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 2.44e9 2.44e9\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


@pytest.mark.parametrize("arguments, error", [
    (("5u", 2.1e-6, 100e-6, 3), TypeError),
    ((5e-6, 2.1e-6, float("nan"), 3), TypeError),
    ((5e-6, 2.1e-6, 100e-6, 2.5), TypeError),
    ((5e-6, 2.1e-6, 100e-6, True), TypeError),
    ((5.005e-6, 2.1e-6, 100e-6, 3), ValueError),
    ((5e-6, 2.1e-6, 100.005e-6, 3), ValueError),
])
def test_garbled_geometry_raises(arguments, error):
    with pytest.raises(error):
        Spiral(*arguments)


@pytest.mark.parametrize("rsh_tm2", [0, -0.011, "0.011", None])
def test_garbled_sheet_resistance_raises(rsh_tm2):
    with pytest.raises(ValueError):
        passives.series_resistance(spiral(TABLE[0]), rsh_tm2)


# layer stack

def test_stack_by_hand():
    layers = passives.stack(CASES / "simple.itf")
    assert layers.tm2.height == pytest.approx(9 * UM)
    assert layers.tm2.permittivity_below == pytest.approx(9 / (5 / 4 + 4 / 2))
    assert layers.tm2.permittivity_around == 4.0
    assert layers.tm1.height == pytest.approx(4 * UM)
    assert layers.tm1.permittivity_below == pytest.approx(2.0)
    assert layers.via_height == pytest.approx(4 * UM)
    assert layers.via_resistance == 0.5


@pytest.mark.parametrize("name", ["cut_line.itf", "decimal_comma.itf", "empty_value.itf", "zero_permittivity.itf",
                                  "no_topmetal2.itf", "empty.itf"])
def test_garbled_stack_raises(name):
    with pytest.raises(ValueError):
        passives.stack(CASES / name)


def test_missing_stack_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        passives.stack(tmp_path / "none.itf")


# winding capacitance

def explicit_weights(turns):
    """Walk the winding half-turn by half-turn: half-turn k runs from k / 2n to (k + 1) / 2n of
    the voltage, starts at the bottom when k is even, and lies on the left for outgoing even turns."""
    n = turns
    halves = {}
    for k in range(2 * n):
        turn = k if k < n else 2 * n - 1 - k
        left = (turn % 2 == 0) == (k < n)
        start, end = k / (2 * n), (k + 1) / (2 * n)
        bottom, top = (start, end) if k % 2 == 0 else (end, start)
        halves[(turn, left)] = (bottom, top)
    adjacent = positioned = under = 0.0
    for turn in range(n - 1):
        for left in (True, False):
            inner, outer = halves[(turn, left)], halves[(turn + 1, left)]
            assert inner[0] - outer[0] == pytest.approx(inner[1] - outer[1])
            share = (inner[0] - outer[0]) ** 2 / 2
            adjacent += share
            positioned += share * turn
    for turn in range(1, n):
        under += halves[(turn, True)][0] ** 2
        assert 1 - halves[(turn, False)][0] == pytest.approx(halves[(turn, True)][0])
    return adjacent, positioned, under


@pytest.mark.parametrize("turns", range(1, 9))
def test_voltage_weights_match_an_explicit_walk(turns):
    assert passives.voltage_weights(turns) == pytest.approx(explicit_weights(turns), abs=1e-12)


# figures and the choice of geometry

def test_self_resonance_is_where_q_changes_sign():
    model = spiral(TABLE[0])
    resonance = passives.self_resonance(model)
    assert passives.quality_factor(model, 0.99 * resonance) > 0 > passives.quality_factor(model, 1.01 * resonance)


def choice(q, outer_um):
    turns = 3
    d = outer_um - 2 * 5 - 2 * (turns - 1) * (5 + 2.1 + kit.SPIRAL_TURN_STEP)
    return Choice(spiral((5.0, 2.1, round(d, 2), turns)), 8e-9, q)


def test_best_of_takes_the_highest_q_in_either_order():
    low, high = choice(9.0, 200), choice(9.5, 240)
    assert passives.best_of([low, high]) is high
    assert passives.best_of([high, low]) is high


def test_best_of_breaks_a_tie_on_the_smaller_spiral():
    small, large = choice(9.5, 200), choice(9.5, 240)
    assert passives.best_of([small, large]) is small
    assert passives.best_of([large, small]) is small


def test_best_of_nothing_raises():
    with pytest.raises(ValueError):
        passives.best_of([])


def test_choose_spiral_meets_target_and_diameter():
    picked = passives.choose_spiral(8e-9, 250e-6)
    assert picked.spiral.outer_diameter <= 250e-6
    assert passives.effective_inductance(picked.spiral) == pytest.approx(8e-9, rel=0.005)
    assert picked.q == pytest.approx(passives.quality_factor(picked.spiral))

    # just inside the picked diameter, that spiral is out
    limit = picked.spiral.outer_diameter - 0.01e-6
    tighter = passives.choose_spiral(8e-9, limit)
    assert tighter.spiral.outer_diameter <= limit
    assert tighter.spiral != picked.spiral


@pytest.mark.parametrize("target, outer", [(8e-9, 100e-6), (-8e-9, 250e-6), ("8n", 250e-6), (8e-9, 0)])
def test_choose_spiral_refuses(target, outer):
    with pytest.raises(ValueError):
        passives.choose_spiral(target, outer)


@pytest.mark.parametrize("options, words", [(dict(widths=[2e-6, 20.5e-6]), "searches w"),
                                            (dict(spacings=[2.1e-6, 4.5e-6]), "searches s"),
                                            (dict(turns=range(1, 12)), "searches turns"),
                                            (dict(max_outer=300.5e-6), "max_outer 300.5")])
def test_choose_spiral_stays_in_the_fitted_range(options, words):
    options = dict(dict(max_outer=250e-6), **options)
    with pytest.raises(ValueError, match=words):
        passives.choose_spiral(8e-9, **options)


def test_spice_refuses_outside_the_fitted_range(tmp_path):
    with pytest.raises(RuntimeError, match="inductor2_geometry_outside_fitted_range"):
        spice(tmp_path, [((20.5, 2.1, 150.0, 1), 0)])
    assert spice(tmp_path, [((20.0, 4.0, 260.0, 1), 0)])[0].imag > 0
