"""The sizing's layout pass: what it reads back from an extraction, where its loops hand over,
and how it ends when the specification is out of reach."""

import json
import math
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from violet_match import cli, extract, gmid
from violet_match.kits import ihp_sg13g2 as kit
from violet_match.topologies import ccc_cg

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ccc_lna.toml"
CASES = ROOT / "tests" / "cases" / "sizing"
BENCHES = ROOT / "build" / "ccc_lna" / "benches"
TABLES = ROOT / "build" / "gmid"
EPS0 = 8.8541878128e-12
UM = 1e-6

# sg13g2_typ.itf from the substrate up, (THICKNESS, ER): Trench, fox, nitride and dummyOx under
# Metal1 (bottom 1.48 um), then ox1 to ox5, on which TopMetal1 sits at 6.83 um, and
# oxTopMetal1, on which TopMetal2 sits at 11.63 um
UNDER_TOPMETAL1 = [(0.400, 8.85), (0.4, 3.95), (0.04, 6.5), (0.64, 4.1), (0.920, 4.1), (1.03, 4.1), (1.03, 4.1),
                   (1.03, 4.1), (1.34, 4.1)]
UNDER_TOPMETAL2 = UNDER_TOPMETAL1 + [(4.8, 4.1)]
THICKNESS = {"TopMetal1": 2.0, "TopMetal2": 3.0}


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", kit.NAME)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def to_substrate(layer, area, edges):
    """Plate and fringe capacitance (F) of a line over the substrate, by hand: eps A / h through the
    dielectrics in series, and Sakurai and Tamaru's edge term 1.40 (t/h)^0.222 per um of edge."""
    dielectrics = UNDER_TOPMETAL1 if layer == "TopMetal1" else UNDER_TOPMETAL2
    height = sum(t for t, _ in dielectrics)
    series = sum(t / er for t, er in dielectrics)
    plate = EPS0 * UM / series * area
    fringe = EPS0 * (height / series) * 1.40 * (THICKNESS[layer] / height) ** 0.222 * UM * edges
    return plate + fringe


# what the read-back holds

def test_one_spiral_reads_back_its_lead_stubs_and_none_of_its_own_capacitors(tmp_path):
    """A layout of one spiral and no wiring. The issue asks for zero on the spiral's nets; it reads
    0.85 fF, which is the 9 um by 1 um TopMetal1 lead stub that the kit's PCell draws outside its
    IND marker on each pin. That stub is drawn wire, which the spiral model does not hold, so the
    read-back keeps it. The spiral's own capacitors (84 fF per pin to the substrate here) stay out."""
    gds = tmp_path / "one.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(tmp_path))
    done = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"out={gds}", "-r",
                           str(CASES / "one_spiral.py")], capture_output=True, text=True, env=env, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic = tmp_path / "one.spice"
    schematic.write_text(".subckt one_spiral outp outn vss\n"
                         "XL1 outp outn vss inductor2 w=9e-06 s=2.1e-06 d=0.00014134 nr_r=5\n.ends\n")
    extraction = extract.extract(gds, schematic)
    found = extraction.wiring({"outp": "outn", "outn": "outp"})

    stub = to_substrate("TopMetal1", 9.0 * 1.0, 2 * 9.0 + 2 * 1.0)
    own = sum(farad for _, _, farad, kind in extraction.capacitors if kind == "spiral")
    assert own > 150e-15
    for net in ("outp", "outn"):
        assert found[net]["c_ground"] == pytest.approx(stub, rel=0.05), net
        assert found[net]["c_ground"] < 1e-15
        assert found[net]["c_to"] == {} and found[net]["r_layers"] == {} and found[net]["l"] == 0.0


def route_alone(tmp_path, segments, net):
    """A layout of one net's floorplan segments alone, each a box with square ends, labelled at its start."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("route")
    drawn = [item for item in segments if item["net"] == net]
    for item in drawn:
        half = item["width"] / 2
        box = db.DBox(min(item["x1"], item["x2"]) - half, min(item["y1"], item["y2"]) - half,
                      max(item["x1"], item["x2"]) + half, max(item["y1"], item["y2"]) + half)
        top.shapes(layout.layer(*kit.LAYERS[item["layer"]])).insert(box)
    first = drawn[0]
    top.shapes(layout.layer(kit.LAYERS[first["layer"]][0], kit.LABEL_DATATYPE)).insert(
        db.DText(net, first["x1"], first["y1"]))
    path = tmp_path / "route.gds"
    layout.write(str(path))
    return path, layout, top, drawn


def test_route_capacitance_read_back_against_a_hand_sum_of_its_segments(spec, design, tmp_path):
    """The drain route of the committed design's floorplan, drawn alone: the capacitance that the
    sizing reads back from its extraction, against the area and fringe of its segments by hand.
    In the block the same net reads about twice this, the rest lying at the device end (the drain
    bus and its via stack), which this hand sum does not cover."""
    segments = ccc_cg.floorplan_routes(design["devices"], spec, tmp_path / "floorplan")
    gds, layout, top, drawn = route_alone(tmp_path, segments, "outp")
    assert {item["layer"] for item in drawn} == {"TopMetal2"}
    merged = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["TopMetal2"]))).merged()
    area = merged.area() * layout.dbu ** 2
    edges = merged.perimeter() * layout.dbu
    hand = to_substrate("TopMetal2", area, edges)
    read = extract.extract(gds).wiring({"outp": None})["outp"]
    print(f"outp route: {area:.0f} um2, {edges:.0f} um of edge, {hand * 1e15:.2f} fF by hand, "
          f"{read['c_ground'] * 1e15:.2f} fF read back")
    assert read["c_to"] == {}
    assert read["c_ground"] == pytest.approx(hand, rel=0.10)


def test_route_resistance_and_inductance_read_back_against_a_second_calculation(spec, design, tmp_path):
    """The same route alone: its TopMetal2 resistance against squares times the sheet by hand, and the
    block's read-back inductance of outp against the floorplan's half-circuit inductance of the
    same segments (routes.py, Grover's partial inductances), two routes to one figure."""
    segments = ccc_cg.floorplan_routes(design["devices"], spec, tmp_path / "floorplan")
    gds, _, _, drawn = route_alone(tmp_path, segments, "outp")
    read = extract.extract(gds).wiring({"outp": None})["outp"]
    squares = sum(math.hypot(item["x2"] - item["x1"], item["y2"] - item["y1"]) / item["width"] for item in drawn)
    assert read["r_layers"]["TopMetal2"] == pytest.approx(squares * 0.011, rel=0.10)

    floorplan = ccc_cg.route_inductance(segments)
    recorded = design["read_back"]["outp"]["l_nh"] * 1e-9
    assert recorded == pytest.approx(floorplan["outp"], rel=0.05)


def test_record_keeps_its_units_and_reads_back(design):
    parasitics = ccc_cg.from_record(design["read_back"])
    assert ccc_cg.record(parasitics) == design["read_back"]
    outp = parasitics["outp"]
    assert 20e-15 < outp["c_ground"] < 200e-15 and 0.1e-9 < outp["l"] < 1e-9
    assert set(design["read_back"]["outp"]) == {"c_ground_ff", "c_to_ff", "r_ohm", "l_nh"}


@pytest.mark.parametrize("change, words", [
    (lambda r: r.pop("inn"), "needs the nets"),
    (lambda r: r["outp"].pop("l_nh"), "outp needs"),
    (lambda r: r["outp"].update(c_ground_ff="77"), "not a number"),
    (lambda r: r["outp"].update(c_ground_ff=-1.0), "not a number of zero or more"),
    (lambda r: r["outp"]["c_to_ff"].update(vdd=1.0), "not routed"),
    (lambda r: r["inp"]["r_ohm"].update(Metal5=float("nan")), "not a number"),
])
def test_garbled_record_is_refused(design, change, words):
    recorded = json.loads(json.dumps(design["read_back"]))
    change(recorded)
    with pytest.raises(ValueError, match=words):
        ccc_cg.from_record(recorded)


def test_corner_resistance_by_hand(spec):
    # 1 ohm of TopMetal2 at ss_hot: the corner's sheet over the typical 0.011, and (1 + TC (85 - 27));
    # 1 ohm of Metal5 moves with temperature only
    hot = next(corner for corner in spec.corners if corner.name == "ss_hot")
    values = {"r": {"TopMetal2": 1.0, "Metal5": 1.0}}
    expected = (hot.params["rsh_tm2"] / 0.011 * (1 + kit.TC_TM2 * (hot.temp - 27))
                + (1 + 3500e-6 * (hot.temp - 27)))
    assert ccc_cg.corner_resistance(values, hot) == pytest.approx(expected, rel=1e-9)


def test_equation_route_counts_the_partner_coupling_twice(spec):
    tt = spec.corners[0]
    parasitics = {net: {"c_ground": 50e-15, "c_to": {}, "r": {}, "l": 0.3e-9} for net in ccc_cg.ROUTED}
    parasitics["outp"]["c_to"] = {"outn": 1e-15, "inp": 10e-15}
    route = ccc_cg.equation_route(parasitics, tt)
    assert route["c_out"] == pytest.approx(50e-15 + 2 * 1e-15 + 10e-15)
    assert route["c_in"] == pytest.approx(50e-15)
    assert route["drain"] == 0.3e-9 and route["drain_r"] == 0.0


def test_sizing_netlist_puts_the_read_back_wiring_between_device_and_far_end(spec, design):
    parasitics = ccc_cg.from_record(design["read_back"])
    text = ccc_cg.netlist(design["devices"], spec, parasitics)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}
    assert lines["XM1"][1:4] == ["outp_route", "g1", "inp_route"]
    assert lines["XCc1"][1:3] == ["g2", "inp_route"]
    assert lines["XLd1"][1] == "outp" and lines["XLs1"][1] == "inp"
    halves = [float(lines[name][3]) for name in ("Cwire_outp_device", "Cwire_outp_end")]
    assert halves == pytest.approx([parasitics["outp"]["c_ground"] / 2] * 2, rel=1e-5)
    assert lines["Lroute_outp"][3] == f"{parasitics['outp']['l']:.6g}"
    # without parasitics the netlist is the schematic's
    assert ccc_cg.netlist(design["devices"], spec) == ccc_cg.netlist(design["devices"], spec, {})


# the loops

class HandedOver(Exception):
    pass


class StubRunner:
    """A runner whose every figure misses the gain goal, and whose layout pass stops the test."""

    def __init__(self):
        self.loops = 0

    def parasitics(self, devices, spec, fixed=None):
        return ccc_cg.floorplan_parasitics({net: 0.3e-9 if net.startswith("out") else 0.03e-9 for net in ccc_cg.ROUTED})

    def cell(self, devices, spec, parasitics=None):
        return "cell"

    def figures(self, cell, spec, offsets=None):
        self.loops += 1
        values = {"idd_ma": 1.2, "s11_max_db": -15.0, "av_min_db": 12.5, "nf_max_db": 3.5, "s12_max_db": -35.0,
                  "peak_ghz": 2.44, "_y_side": complex(0.02, 0.0)}
        simulated = {corner.name: dict(values) for corner in spec.corners}
        simulated[spec.corners[0].name]["peak_offset_mhz"] = 0.0
        return simulated

    def layout(self, devices, spec):
        raise HandedOver(self.loops)


def test_unconverged_schematic_loop_still_hands_over_to_the_layout_pass(spec, design, monkeypatch):
    monkeypatch.setattr(ccc_cg, "MAX_ITERATIONS", 2)
    runner = StubRunner()
    with pytest.raises(HandedOver) as stopped:
        ccc_cg.size(spec, None, runner, first=design["devices"], log=lambda line: None)
    assert stopped.value.args == (2,)


def test_unmet_row_names_the_worst_miss_in_either_order(spec):
    first = {"ss_hot": {"av_min_db": 11.0}, "tt": {"av_min_db": 11.8}}
    second = dict(reversed(list(first.items())))
    for extracted in (first, second):
        line = ccc_cg.unmet_row(extracted, spec)
        assert line == "gain: 11.000 dB at ss_hot after extraction, against at least 12 dB"
    assert ccc_cg.unmet_row({"tt": {"av_min_db": 12.001}}, spec) is None
    assert ccc_cg.unmet_row({"tt": {"av_min_db": 11.999}}, spec).startswith("gain: 11.999 dB at tt")
    # 0.1 mA over the supply row weighs as 1 dB
    line = ccc_cg.unmet_row({"tt": {"av_min_db": 11.5, "idd_ma": 1.6}}, spec)
    assert line.startswith("idd: 1.600 mA at tt")


def test_a_spec_whose_budget_is_too_small_for_the_match_ends_in_one_line(tmp_path, capsys):
    small = tmp_path / "ccc_lna.toml"
    text = SPEC.read_text()
    assert 'idd_max = "1.5 mA"' in text
    small.write_text(text.replace('idd_max = "1.5 mA"', 'idd_max = "0.5 mA"'))
    out = tmp_path / "design.json"
    code = cli.main(["size", str(small), "--out", str(out), "--benches", str(BENCHES), "--tables", str(TABLES),
                     "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr().err
    assert code == 1
    assert err.count("\n") == 1 and "Traceback" not in err
    assert err.startswith("size: ccc_lna cannot be met, idd: the match needs ")
    assert "mA at tt by the equations, against the budget of 0.500 mA" in err
    assert "no design file written" in err
    assert not out.exists()


@pytest.mark.parametrize("content, words", [
    ("{", "Expecting"),
    ('{"parasitics": null}', "records no parasitics and offsets"),
    ('{"parasitics": {}, "offsets": null}', "without offsets"),
])
def test_a_garbled_start_file_is_refused(tmp_path, capsys, content, words):
    start = tmp_path / "start.json"
    start.write_text(content)
    out = tmp_path / "design.json"
    code = cli.main(["size", str(SPEC), "--out", str(out), "--benches", str(BENCHES), "--tables", str(TABLES),
                     "--start", str(start)])
    assert code == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_recorded_start_reads_the_committed_design(spec, design):
    start = ccc_cg.recorded_start(design, spec)
    assert start["parasitics"] == ccc_cg.from_record(design["parasitics"])
    assert set(start["offsets"]) == {corner.name for corner in spec.corners}
    with pytest.raises(ValueError, match="corners"):
        ccc_cg.recorded_start({**design, "offsets": {"tt": {}}}, spec)
    with pytest.raises(ValueError, match="not a number"):
        ccc_cg.recorded_start({**design, "offsets": {**design["offsets"], "tt": {"av_min_db": "1"}}}, spec)


# steps stay inside what the PCell and the floorplan draw

def test_resized_stops_where_c_c_outgrows_its_slot():
    devices = {"input_pair": {"w": 5.0, "l": 0.13, "fingers": 24}, "c_c": {"w": 45.05, "l": 45.05}}
    per_finger = ccc_cg.mim(devices["c_c"]) / 24
    largest = math.floor(ccc_cg.mim_capacitance(ccc_cg.C_C_MAX_SIDE, ccc_cg.C_C_MAX_SIDE) / per_finger)
    assert 24 < largest < ccc_cg.MAX_FINGERS
    ccc_cg.resized(devices, ccc_cg.MAX_FINGERS)
    assert devices["input_pair"]["fingers"] == largest
    assert devices["c_c"]["w"] <= ccc_cg.C_C_MAX_SIDE + 0.005


def test_a_tank_step_past_the_pcell_keeps_the_spiral(spec, design):
    # a gain shortfall of 24 dB asks for 16 times L_d, which no inductor2 within 250 um gives
    assert ccc_cg.buildable_spiral(60e-9, 2.44e9, 0.011) is None
    assert ccc_cg.buildable_spiral(3e-9, 2.44e9, 0.011) is not None
    values = {"idd_ma": 1.0, "s11_max_db": -15.0, "av_min_db": -10.0, "nf_max_db": 3.0, "s12_max_db": -35.0,
              "peak_ghz": 2.44, "_y_side": complex(0.02, 0.0)}
    simulated = {corner.name: dict(values) for corner in spec.corners}
    parasitics = ccc_cg.from_record(design["read_back"])
    devices = ccc_cg.corrected(design["devices"], simulated, spec, ccc_cg.targets(spec), parasitics)
    assert devices["l_d"] == design["devices"]["l_d"]
    assert ccc_cg.C_T_MIN_SIDE <= devices["c_t"]["w"] <= ccc_cg.C_C_MAX_SIDE


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_pass_kept_is_the_one_with_the_least_shortfall_in_either_order(order):
    gain = [("ss_hot", "av_min_db", 13.0, 14.0, 1.0)]
    small = [("tt", "peak_offset_mhz", 25.0, 20.0, 5.0)]   # 5 MHz weighs 0.5
    supply = [("ff_hot", "idd_mc_ma", 1.52, 1.5, 0.02)]    # 0.02 mA weighs 0.2
    passes = [ccc_cg.Pass(number, None, None, None, None, found, None)
              for number, found in enumerate((gain, small, supply), 1)]
    assert ccc_cg.kept([passes[index] for index in order]).number == 3
    tie = [ccc_cg.Pass(number, None, None, None, None, small, None) for number in (2, 1)]
    assert ccc_cg.kept(tie).number == 1
