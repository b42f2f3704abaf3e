"""violet_match/extract.py against hand calculations from the kit's layer stack."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from violet_match import extract, ngspice
from violet_match.extract import ExtractionError
from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
EPS0 = 8.8541878128e-12
UM = 1e-6

# sg13g2_typ.itf from the substrate up, (THICKNESS, ER): Trench, fox, nitride and
# dummyOx lie under Metal1, whose bottom is then 1.48 um high
UNDER_METAL1 = [(0.400, 8.85), (0.4, 3.95), (0.04, 6.5), (0.64, 4.1)]
# ox1 {THICKNESS=0.920 ER=4.1} holds Metal1 {THICKNESS=0.420}, and Metal2 sits on it
OX1 = (0.920, 4.1)
METAL1_THICKNESS = 0.420
# TopMetal2 {RPSQ=0.011}, and its temperature coefficient from the process specification
TOPMETAL2_SHEET = 0.011
TOPMETAL2_TC = 3.8e-3


def per_um2(dielectrics):
    """Parallel-plate capacitance in F/um2 through dielectrics in series."""
    return EPS0 * UM / sum(t / er for t, er in dielectrics)


def near(value, rel):
    # pytest.approx on its own also allows 1e-12 absolute, which every capacitance here meets
    return pytest.approx(value, rel=rel, abs=0)


def gds(tmp_path, boxes, labels=()):
    """Boxes (layer, x1, y1, x2, y2) and labels (layer, text, x, y) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, *corners in boxes:
        top.shapes(layout.layer(*kit.LAYERS[name])).insert(db.DBox(*corners))
    for name, text, x, y in labels:
        top.shapes(layout.layer(kit.LAYERS[name][0], kit.LABEL_DATATYPE)).insert(db.DText(text, x, y))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def between(extraction, kind, first, second):
    """Total capacitance of one kind between two nets, by name."""
    def net(node):
        return extraction.net_names[extraction.nodes.net[node]]
    return sum(farad for a, b, farad, found in extraction.capacitors
               if found == kind and {net(a), net(b)} == {first, second})


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", kit.NAME)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


# plates

def test_metal1_plate_to_substrate(tmp_path):
    extraction = extract.extract(gds(tmp_path, [("Metal1", 0, 0, 100, 100)], [("Metal1", "a", 50, 50)]))

    # 10000 um2 over 1.48 um of oxide and nitride: 286.8 fF
    area = 10000 * per_um2(UNDER_METAL1)
    # Sakurai and Tamaru's edge term, 1.40 (t/h)^0.222 of the permittivity below per edge
    # (2.80 for a line's two edges): 44.9 aF/um, 18.0 fF around 400 um
    height = sum(t for t, _ in UNDER_METAL1)
    permittivity = height / sum(t / er for t, er in UNDER_METAL1)
    fringe = 400 * EPS0 * permittivity * 1.40 * (METAL1_THICKNESS / height) ** 0.222 * UM

    assert between(extraction, "area", "a", "sub") == near(area, 0.01)
    assert between(extraction, "fringe", "a", "sub") == near(fringe, 0.10)
    total = sum(between(extraction, kind, "a", "sub") for kind in ("area", "fringe"))
    assert total == near(area + fringe, 0.10)


def test_crossing_wires_and_shielding(tmp_path):
    boxes = [("Metal1", 0, 40, 100, 60), ("Metal2", 40, 0, 60, 100)]
    extraction = extract.extract(gds(tmp_path, boxes, [("Metal1", "a", 5, 50), ("Metal2", "b", 50, 5)]))

    # 400 um2 across the 0.92 - 0.42 = 0.50 um of ox1 above Metal1: 29.0 fF
    crossing = EPS0 * OX1[1] * 400 * UM * UM / ((OX1[0] - METAL1_THICKNESS) * UM)
    assert between(extraction, "crossing", "a", "b") == near(crossing, 0.10)

    # Metal2 sees the substrate only outside the crossing: 1600 um2 at 16.6 aF/um2
    assert between(extraction, "area", "b", "sub") == near(1600 * per_um2(UNDER_METAL1 + [OX1]), 0.02)
    assert between(extraction, "area", "a", "sub") == near(2000 * per_um2(UNDER_METAL1), 0.02)


# neighbours on one layer, which couple below 5 x 0.42 = 2.1 um

@pytest.mark.parametrize("left", ["a", "b"])
@pytest.mark.parametrize("space, coupled", [(2.09, True), (2.11, False)])
def test_neighbour_spacing(tmp_path, left, space, coupled):
    widths = {"a": 1.0, "b": 3.0}
    right = "b" if left == "a" else "a"
    edge = widths[left] + space
    boxes = [("Metal1", 0, 0, widths[left], 50), ("Metal1", edge, 0, edge + widths[right], 50)]
    labels = [("Metal1", left, widths[left] / 2, 25), ("Metal1", right, edge + widths[right] / 2, 25)]
    extraction = extract.extract(gds(tmp_path, boxes, labels))

    # eps t L / s in ox1: 0.365 fF at 2.09 um
    expected = EPS0 * OX1[1] * METAL1_THICKNESS * UM * 50 / space if coupled else 0.0
    assert between(extraction, "neighbour", "a", "b") == near(expected, 0.10)


def test_neighbour_of_its_own_net(tmp_path):
    # two Metal1 lines 2.09 um apart, joined through Via1 and a Metal2 bridge at the top
    boxes = [("Metal1", 0, 0, 1, 50), ("Metal1", 3.09, 0, 6.09, 50),
             ("Via1", 0.2, 48.2, 0.8, 48.8), ("Via1", 4.2, 48.2, 4.8, 48.8), ("Metal2", 0, 48, 6.09, 49)]
    extraction = extract.extract(gds(tmp_path, boxes, [("Metal1", "a", 0.5, 25)]))

    assert set(extraction.net_names.values()) == {"a", "sub"}
    assert extraction.capacitance({"neighbour"}) == 0.0


# layer table and command line

def spoiled_stack(tmp_path, line_start, replacement):
    """The kit's layer stack with its line that starts so replaced, or dropped."""
    lines = kit.layer_stack().read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(line_start)]
    assert len(hits) == 1, f"the kit's layer stack has {len(hits)} lines starting '{line_start}'"
    if replacement is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = replacement
    path = tmp_path / "spoiled.itf"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line_start, replacement, message", [
    ("CONDUCTOR Metal3 ", None, "Metal3"),
    ("CONDUCTOR Metal2 ", "CONDUCTOR Metal2 {THICKNESS=abc WMIN=0.2 SMIN=0.21 RPSQ=0.088 }", "THICKNESS"),
    ("VIA TopVia2 ", None, "TopVia2"),
])
def test_bad_layer_table(tmp_path, line_start, replacement, message):
    with pytest.raises((ExtractionError, ValueError), match=message):
        extract.read_stack(spoiled_stack(tmp_path, line_start, replacement))


def test_missing_layer_table(tmp_path):
    with pytest.raises(ExtractionError, match="none.itf"):
        extract.read_stack(tmp_path / "none.itf")


@pytest.mark.parametrize("missing", ["gds", "schematic", "stack"])
def test_command_line_errors(tmp_path, missing):
    layout = gds(tmp_path, [("Metal1", 0, 0, 10, 10)], [("Metal1", "a", 5, 5)])
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt top a\n.ends\n")
    paths = {"gds": layout, "schematic": schematic, "stack": kit.layer_stack()}
    paths[missing] = tmp_path / f"none.{missing}"
    out = tmp_path / "out.spice"

    command = [sys.executable, "-m", "violet_match.extract", str(paths["gds"]), str(paths["schematic"]), str(out),
               "--stack", str(paths["stack"])]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))

    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("extract:") and f"none.{missing}" in lines[0]
    assert not out.exists()


# resistance of a TopMetal2 line in ngspice

@pytest.mark.parametrize("corner, temp, sheet", [("tt", 27, 0.011), ("ss_hot", 85, 0.0145)])
def test_topmetal2_line_resistance(tmp_path, corner, temp, sheet):
    path = gds(tmp_path, [("TopMetal2", 0, 0, 200, 2)], [("TopMetal2", "a", 1, 1)])
    extractor = extract._Extractor(path, None, extract.read_stack())
    extraction = extractor.run()
    netlist = tmp_path / "top.spice"
    extract.write(extraction, netlist, source=path.name)

    # the node of the piece at each end, with the label on the left one
    pieces = extractor.pieces["TopMetal2"]
    first = min(pieces, key=lambda piece: piece.box.left)
    last = max(pieces, key=lambda piece: piece.box.right)
    assert first.box.left == 0 and last.box.right == 200000
    names = [extraction.node_names[extraction.nodes.find(piece.node)] for piece in (first, last)]
    assert names[0] == "a" and names[1] != "a"

    # 2 um wide, so the centres lie (x_last - x_first) / 2 squares apart (95 for 10 um pieces)
    squares = (last.box.center().x - first.box.center().x) * 0.001 / 2
    resistors = [line for line in netlist.read_text().splitlines() if line.startswith("R")]
    assert sum(float(line.split()[3]) for line in resistors) == near(TOPMETAL2_SHEET * squares, 0.01)

    expected = sheet * squares * (1 + TOPMETAL2_TC * (temp - 27))
    body = "\n".join([f".param rsh_tm2={sheet}", f".temp {temp}", f"Vdrive a {names[1]} dc 1",
                      f"Vtie {names[1]} 0 dc 0", *resistors,
                      ".control", "op", "let ohms = -1 / i(vdrive)", "print ohms", ".endc"])
    result = ngspice.run(body, tmp_path / corner, expect=("ohms",))
    assert result.figures["ohms"] == near(expected, 0.01)


# series inductance of RF routes

def test_topmetal2_route_gets_its_self_inductance(tmp_path):
    path = gds(tmp_path, [("TopMetal2", 0, 0, 500, 4)], [("TopMetal2", "a", 1, 2)])
    extraction = extract.extract(path, rf_nets={"a"})

    # 500 um by 4 um, 3 um thick: 2e-7 * 500e-6 * (ln(1000 / 7) + 0.5 + 7 / 1500) = 546.7 pH
    assert len(extraction.inductors) == 1 and extraction.couplings == []
    assert extraction.inductors[0][2] == near(546.7e-12, 0.02)
    assert extraction.inductance() == {"a": near(extraction.inductors[0][2], 1e-9)}


def test_route_without_rf_nets_stays_rc(tmp_path):
    # no spiral, so no net is an RF net by the default rule
    path = gds(tmp_path, [("TopMetal2", 0, 0, 500, 4)], [("TopMetal2", "a", 1, 2)])
    assert extract.extract(path).inductors == []


@pytest.mark.parametrize("top, count", [(30, 0), (50, 2)])
def test_rf_length_limit(tmp_path, top, count):
    # a 64 um bar and a riser of top - 4 um: 90 um in all stays RC, 110 um gets an
    # inductor in each of its two rectangles, which are perpendicular and do not couple
    boxes = [("TopMetal2", 0, 0, 64, 4), ("TopMetal2", 60, 0, 64, top)]
    extraction = extract.extract(gds(tmp_path, boxes, [("TopMetal2", "a", 1, 2)]), rf_nets={"a"})
    assert len(extraction.inductors) == count
    assert extraction.couplings == []


def test_rf_net_that_is_not_drawn(tmp_path):
    path = gds(tmp_path, [("TopMetal2", 0, 0, 500, 4)], [("TopMetal2", "a", 1, 2)])
    with pytest.raises(ExtractionError, match="RF net b "):
        extract.extract(path, rf_nets={"a", "b"})


def test_hairpin_sees_the_coupling_of_its_antiparallel_legs(tmp_path):
    # two 304 um legs 20 um apart (centres at y = 2 and 22) joined by a 16 um riser at x = 300
    boxes = [("TopMetal2", 0, 0, 300, 4), ("TopMetal2", 0, 20, 300, 24), ("TopMetal2", 300, 0, 304, 24)]
    path = gds(tmp_path, boxes, [("TopMetal2", "a", 1, 2)])
    extractor = extract._Extractor(path, None, extract.read_stack(), rf_nets={"a"})
    extraction = extractor.run()
    nodes = extraction.nodes

    # both legs point toward +x, so their k is positive and each inductor's first node
    # is on its left: the current that runs back along the upper leg then subtracts 2 M
    assert len(extraction.inductors) == 3 and len(extraction.couplings) == 1
    first, second, k = extraction.couplings[0]
    assert k > 0
    centre = {nodes.find(piece.node): piece.box.center() for piece in extractor.pieces["TopMetal2"]}
    for index in (first, second):
        a, b, _ = extraction.inductors[index]
        left = [other for x, y, *_ in extraction.resistors for node, other in ((x, y), (y, x)) if node == a]
        assert len(left) == 1 and centre[left[0]].x < centre[b].x and centre[left[0]].y == centre[b].y

    # L(304, 4, 3) = 2e-7 * 304e-6 * (ln(608 / 7) + 0.5 + 7 / 912) = 302.3 pH per leg,
    # L(16, 4, 3) = 6.9 pH for the riser, and M = 2e-7 * 304e-6 * (asinh(15.2)
    # - sqrt(1 + 1 / 231.04) + 1 / 15.2) = 150.7 pH: 2 x 302.3 + 6.9 - 2 x 150.7 = 310.1 pH
    # around the loop, against 913 pH with the wrong sign
    far = next(piece for piece in extractor.pieces["TopMetal2"] if piece.box.left == 0 and piece.box.bottom == 20000)
    far_name = extraction.node_names[nodes.find(far.node)]
    extraction.ports.insert(1, far_name)
    netlist = tmp_path / "top.spice"
    extract.write(extraction, netlist, source=path.name)
    text = netlist.read_text()
    assert text.count("\nL") == 3 and text.count("\nK") == 1

    body = "\n".join([".param rsh_tm2=0.011", f"xroute a {far_name} sub top", "Iin 0 a dc 0 ac 1", f"Vfar {far_name} 0 dc 0", "Vsub sub 0 dc 0",
                      ".control", "ac lin 1 10meg 10meg", "let henry = imag(v(a)) / (2 * pi * 10e6)", "print henry",
                      ".endc"])
    result = ngspice.run(body, tmp_path / "loop", includes=[netlist], expect=("henry",))
    assert result.figures["henry"] == near(310.1e-12, 0.02)

    # the printed figure runs from the label to the far end of the upper leg, as ngspice does
    assert extraction.inductance()["a"] == near(result.figures["henry"], 0.002)


def test_a_jog_makes_the_route_print_more(tmp_path):
    # 500 um straight against a route that jogs up by 32 um at x = 248. The jog is cut
    # into a 246 um leg, a 32 um riser that takes the lower corner and a 254 um leg:
    # L(246) = 234.3 pH, L(32) = 17.8 pH and L(254) = 243.5 pH, 495.6 pH of self terms
    # against L(500) = 546.7 pH. Both legs carry the current toward +x, with
    # M = 1e-13 (F(500) - F(246) - F(254) + F(0)), F(x) = |x| asinh(|x| / 32) - sqrt(x^2 + 32^2),
    # = 1e-13 (1220.50 - 425.22 - 447.24 - 32.00) = 31.60 pH, so 495.6 + 2 x 31.60 = 558.9 pH
    label = [("TopMetal2", "a", 1, 2)]
    straight = extract.extract(gds(tmp_path, [("TopMetal2", 0, 0, 500, 4)], label), rf_nets={"a"})
    boxes = [("TopMetal2", 0, 0, 250, 4), ("TopMetal2", 246, 0, 250, 36), ("TopMetal2", 246, 32, 500, 36)]
    jogged = extract.extract(gds(tmp_path, boxes, label), rf_nets={"a"})

    assert len(jogged.inductors) == 3 and len(jogged.couplings) == 1
    assert sum(henry for *_, henry in jogged.inductors) == near(495.6e-12, 0.002)
    assert straight.inductance()["a"] == near(546.7e-12, 0.002)
    assert jogged.inductance()["a"] == near(558.9e-12, 0.002)


# the figure of a net from its network

def network(resistors, inductors, couplings=()):
    """One net "a" on nodes 1 and up, its labelled node 1, beside the substrate at node 0."""
    nodes = extract.Nodes()
    for net in [0] + [1] * max(node for a, b, *_ in resistors + inductors for node in (a, b)):
        nodes.new(net)
    extraction = extract.Extraction("top", ["a"], {0: "sub", 1: "a"}, 0, nodes,
                                    resistors=[(a, b, ohms, "TopMetal2", 1.0) for a, b, ohms in resistors],
                                    inductors=list(inductors), couplings=list(couplings))
    extraction.node_names = {node: "sub" if node == 0 else "a" if node == 1 else f"a__{node}"
                             for node in range(len(nodes.net))}
    return extraction


@pytest.mark.parametrize("second, k", [((3, 5), 0.5), ((5, 3), -0.5)])
def test_parallel_inductors_share_the_current(second, k):
    # two 1 ohm, 100 pH branches from node 1 to node 5, then 1 ohm on to node 6, the far
    # end: 0.5 A in each, so L = 0.25 (100 + 100 + 2 x 50) = 75 pH. The second branch
    # written the other way round carries -0.5 A and has k of the other sign.
    extraction = network([(1, 2, 1.0), (1, 3, 1.0), (5, 6, 1.0)], [(2, 5, 1e-10), (*second, 1e-10)],
                         [(0, 1, k)])
    assert extraction.inductance() == {"a": near(75e-12, 1e-9)}


@pytest.mark.parametrize("resistors, inductors, message", [
    ([(1, 2, 1.0)], [(3, 4, 1e-10)], "no route inductor"),
    ([], [(1, 2, 1e-10)], "one end only"),
    ([(1, 2, float("nan")), (2, 3, 1.0)], [(3, 4, 1e-10)], "resistor of nan"),
    ([(1, 2, 1.0), (3, 4, 1.0)], [(2, 3, 1e-10), (2, 3, 2e-10)], "loop"),
])
def test_degenerate_route_is_refused(resistors, inductors, message):
    with pytest.raises(ExtractionError, match=message):
        network(resistors, inductors).inductance()


def test_shorted_inductors_leave_an_rc_netlist(tmp_path):
    path = gds(tmp_path, [("TopMetal2", 0, 0, 500, 4)], [("TopMetal2", "a", 1, 2)])
    extraction = extract.extract(path, rf_nets={"a"})
    netlist = tmp_path / "top.spice"
    extract.write(extraction, netlist, source=path.name, inductors=False)

    # 500 um in 26 pieces (25 of at most 20 um, made even for the middle) of 19.23 um, so
    # the end centres lie 480.8 um apart and the ladder holds 0.011 x 480.8 / 4 = 1.322 ohm
    lines = netlist.read_text().splitlines()
    assert not any(line.startswith(("L", "K")) for line in lines)
    resistors = [line.split() for line in lines if line.startswith("R")]
    assert sum(float(words[3]) for words in resistors) == near(TOPMETAL2_SHEET * (500 - 500 / 26) / 4, 0.001)
    assert all(words[1] != words[2] for words in resistors)


def test_merge_keeps_inductors():
    nodes = extract.Nodes()
    substrate, low, middle, high = (nodes.new(net) for net in (0, 1, 1, 1))
    extraction = extract.Extraction("top", ["a"], {0: "sub", 1: "a"}, substrate, nodes,
                                    resistors=[(low, middle, 1e-6, "TopMetal2", 1e-4)],
                                    inductors=[(middle, high, 1e-10)])
    extract._Extractor.__new__(extract._Extractor)._merge(extraction)
    assert extraction.resistors == [] and extraction.inductors == [(low, high, 1e-10)]


def test_merge_refuses_a_shorted_inductor():
    nodes = extract.Nodes()
    substrate, low, high = (nodes.new(net) for net in (0, 1, 1))
    extraction = extract.Extraction("top", ["a"], {0: "sub", 1: "a"}, substrate, nodes,
                                    resistors=[(low, high, 1e-6, "TopMetal2", 1e-4)], inductors=[(low, high, 1e-10)])
    with pytest.raises(ExtractionError, match="shorted"):
        extract._Extractor.__new__(extract._Extractor)._merge(extraction)
