import json
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from violet_match import extract, ngspice
from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "ccc_lna"


def built(name):
    path = BUILT / name
    if not path.is_file():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing: run `make ccc_lna` first")
    return path


@pytest.fixture(scope="module")
def block():
    return extract.extract(built("ccc_lna.gds"), built("ccc_lna.spice"))


def test_ports_keep_the_schematic_order(block):
    assert block.ports == ["inp", "inn", "outp", "outn", "ibias", "vdd", "vss"]
    assert set(block.ports) <= set(block.node_names.values())


def test_every_finger_of_the_pair_is_its_share_of_the_drawn_device(block):
    fingers = defaultdict(list)
    for name, model, pins, params in block.devices:
        if model == "sg13_lv_nmos":
            fingers[name.rsplit("_", 1)[0] if name != "xmref" else name].append((pins, params))
    # the two dummies beside the reference are one device to the comparer, written finger by finger
    assert sorted(fingers) == ["xm1", "xm2", "xmdum1", "xmref"]
    count = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())["devices"]["input_pair"]["fingers"]
    for pair in ("xm1", "xm2"):
        assert len(fingers[pair]) == count
        # the model sees the drawn finger count, and each finger carries 1/count of the device
        assert all(params["ng"] == count and params["m"] == pytest.approx(1 / count) and
                   params["w"] == pytest.approx(5.0 * count) for _, params in fingers[pair])
        # count + 1 diffusions of 5 um by 0.38 um, each written once in all
        area = sum((params["as"] + params["ad"]) * params["m"] for _, params in fingers[pair])
        assert area == pytest.approx(1.9 * (count + 1), rel=1e-6)
        assert len({pins[1] for pins, _ in fingers[pair]}) == count
        gates = {block.node_names[pins[1]].split("__")[0] for pins, _ in fingers[pair]}
        assert gates == {"g1" if pair == "xm1" else "g2"}
    assert len(fingers["xmdum1"]) == 2
    assert all(params["ng"] == 1 and params["w"] == pytest.approx(5.0) for _, params in fingers["xmdum1"] + fingers["xmref"])
    assert all({block.node_names[pin].split("__")[0] for pin in pins} == {"vss"} for pins, _ in fingers["xmdum1"])
    reference = fingers["xmref"][0]
    assert [block.node_names[pin].split("__")[0] for pin in reference[0]] == ["ibias", "ibias", "vss", "vss"]


def test_spirals_measure_as_the_design_file_draws_them(block):
    design = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())["devices"]
    spirals = {name: params for name, model, _, params in block.devices if model == "inductor2"}
    assert sorted(spirals) == ["xld1", "xld2", "xls1", "xls2"]
    for name, params in spirals.items():
        drawn = design["l_s" if name.startswith("xls") else "l_d"]
        assert (params["w"], params["s"], params["d"], params["nr_r"]) == \
            pytest.approx((drawn["w"], drawn["s"], drawn["d"], drawn["turns"]), abs=1e-3)


def test_spiral_capacitances_are_written_once(block):
    # the model instance has caps=0 and its capacitances stand beside it
    spiral = sum(c for _, _, c, kind in block.capacitors if kind == "spiral")
    design = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())["devices"]
    expected = 0.0
    for key in ("l_s", "l_s", "l_d", "l_d"):
        drawn = design[key]
        caps = extract.spiral_parasitics({"w": drawn["w"], "s": drawn["s"], "d": drawn["d"], "nr_r": drawn["turns"]})
        expected += caps.winding + 2 * caps.oxide + 2 * caps.substrate_c
    assert spiral == pytest.approx(expected, rel=1e-9, abs=0)


def test_written_netlist_has_no_unnamed_node(block, tmp_path):
    out = tmp_path / "ccc_lna.extracted.spice"
    extract.write(block, out, source="test")
    text = out.read_text()
    assert text.splitlines()[3] == ".subckt ccc_lna inp inn outp outn ibias vdd vss"
    assert "scale={rsh_tm2/0.011} tc1=0.0038" in text and "scale={rsh_tm1/0.018} tc1=0.0037" in text
    assert " caps=0" in text and "None" not in text


def test_a_layout_that_does_not_match_writes_nothing(tmp_path):
    schematic = tmp_path / "ccc_lna.spice"
    lines = built("ccc_lna.spice").read_text().splitlines()
    schematic.write_text("\n".join(line for line in lines if not line.startswith("XCt ")) + "\n")
    with pytest.raises(extract.ExtractionError, match="does not match"):
        extract.extract(built("ccc_lna.gds"), schematic)

    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, "-m", "violet_match.extract", str(built("ccc_lna.gds")), str(schematic), str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0 and not out.exists()
    assert run.stderr.strip().startswith("extract: ") and len(run.stderr.strip().splitlines()) == 1


def test_spiral_capacitances_hang_on_its_own_ends(block):
    caps = [(a, b, c) for a, b, c, kind in block.capacitors if kind == "spiral"]
    ground = [(a, b, r) for a, b, r, layer, _ in block.resistors if layer == "substrate"]
    for name, model, pins, params in block.devices:
        if model != "inductor2":
            continue
        first, second, substrate = pins
        sizes = extract.spiral_parasitics(params)
        assert substrate == block.substrate
        assert [c for a, b, c in caps if {a, b} == {first, second}] == pytest.approx([sizes.winding], rel=1e-9, abs=0)
        for end in (first, second):
            under = [b if a == end else a for a, b, c in caps
                     if end in (a, b) and {a, b} != {first, second} and c == pytest.approx(sizes.oxide, rel=1e-9, abs=0)]
            assert len(under) == 1, f"{name}: oxide capacitors at one end: {under}"
            assert [r for a, b, r in ground if {a, b} == {under[0], substrate}] == pytest.approx([sizes.substrate_r])
            assert [c for a, b, c in caps if {a, b} == {under[0], substrate}] == pytest.approx([sizes.substrate_c], rel=1e-9, abs=0)


def test_route_inductors_sit_on_the_signal_nets_only(block, tmp_path):
    # the nets that reach a spiral, less vdd and vss
    nets = {block.net_names[block.nodes.net[a]] for a, _, _ in block.inductors}
    assert nets == {"inp", "inn", "outp", "outn"}
    assert all(0 < abs(k) < 1 for _, _, k in block.couplings)

    # signoff takes no L element, so the netlist that make writes has them shorted
    shorted, full = tmp_path / "shorted.spice", tmp_path / "full.spice"
    extract.write(block, shorted, source="test", inductors=False)
    extract.write(block, full, source="test")
    assert not any(line.startswith(("L", "K")) for line in shorted.read_text().splitlines())
    lines = full.read_text().splitlines()
    assert sum(line.startswith("L") for line in lines) == len(block.inductors)
    assert sum(line.startswith("K") for line in lines) == len(block.couplings)


def test_route_figures_match_ngspice_on_the_routed_netlist(block, tmp_path):
    # each net's resistors, inductors and couplings alone, driven at 10 MHz from its
    # spiral pin into its transistor pins held at ground
    full = tmp_path / "full.spice"
    extract.write(block, full, source="test")
    lines = full.read_text().splitlines()
    figures = block.inductance()
    for net in ("outp", "inp"):
        members = {name for name in block.node_names.values() if name == net or name.startswith(net + "__")}
        pins = defaultdict(set)
        for _, model, nodes, _ in block.devices:
            pins[model].update(block.node_names[node] for node in nodes if block.node_names[node] in members)
        (start,) = pins[kit.SPIRAL]
        wiring = [line for line in lines if line.startswith(("R", "L")) and set(line.split()[1:3]) <= members]
        names = {line.split()[0] for line in wiring}
        wiring += [line for line in lines if line.startswith("K") and set(line.split()[1:3]) <= names]
        body = "\n".join([f".param rsh_tm1={block.sheets['TopMetal1']:g} rsh_tm2={block.sheets['TopMetal2']:g}",
                          *wiring, f"Iin 0 {start} dc 0 ac 1",
                          *(f"Vend{index} {node} 0 dc 0" for index, node in enumerate(sorted(pins[kit.NMOS]))),
                          ".control", "ac lin 1 10meg 10meg", f"let henry = imag(v({start})) / (2 * pi * 10e6)",
                          "print henry", ".endc"])
        result = ngspice.run(body, tmp_path / net, expect=("henry",))
        assert figures[net] == pytest.approx(result.figures["henry"], rel=0.002)


def test_one_extraction_writes_both_netlists(block, tmp_path, capsys):
    # the judged netlist with its inductors shorted, and with --routed the one that keeps them
    shorted, routed = tmp_path / "ccc_lna.extracted.spice", tmp_path / "ccc_lna.routed.spice"
    assert extract.main([str(built("ccc_lna.gds")), str(built("ccc_lna.spice")), str(shorted),
                         "--routed", str(routed)]) == 0
    printed = capsys.readouterr().out
    assert f"kept in {routed}" in printed
    assert all(f"{net} {henry * 1e9:.3f} nH" in printed for net, henry in block.inductance().items())
    assert not any(line.startswith(("L", "K")) for line in shorted.read_text().splitlines())
    assert any(line.startswith("K") for line in routed.read_text().splitlines())

    # without --routed the shorted one alone, the same size
    alone = tmp_path / "alone.spice"
    assert extract.main([str(built("ccc_lna.gds")), str(built("ccc_lna.spice")), str(alone)]) == 0
    assert len(alone.read_text().splitlines()) == len(shorted.read_text().splitlines())


# the pair's device form

def edited_schematic(tmp_path, old, new):
    text = built("ccc_lna.spice").read_text()
    assert old in text
    schematic = tmp_path / "ccc_lna.spice"
    schematic.write_text(text.replace(old, new, 1))
    return schematic


def one_line_failure(tmp_path, schematic):
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, "-m", "violet_match.extract", str(built("ccc_lna.gds")), str(schematic), str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1 and not out.exists()
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("extract: ")
    return lines[0]


# the pair as the schematic writes it for the committed design: one device of COUNT fingers of 5 um
COUNT = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())["devices"]["input_pair"]["fingers"]
HALF = COUNT // 2
PAIR = f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u ng={COUNT} m=1"


@pytest.mark.parametrize("new, words", [
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u m=1", "gives no ng"),
    (f"XM1 outp g1 inp vss sg13_lv_nmos l=0.13u ng={COUNT} m=1", "gives no w"),
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u ng=abc m=1", "ng=ABC is not a number"),
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u ng=2.5 m=1", "ng=2.5 is not a whole number"),
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u ng= m=1", "line 4: a parameter has no value"),
], ids=["no ng", "no w", "ng not a number", "half a finger", "ng empty"])
def test_garbled_pair_line_fails_in_one_line(tmp_path, new, words):
    line = one_line_failure(tmp_path, edited_schematic(tmp_path, PAIR, new))
    assert words in line


@pytest.mark.parametrize("new, words", [
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * COUNT}u l=0.13u ng={HALF} m=1",
     f"gives ng={HALF} and the layout draws {COUNT}"),
    (f"XM1 outp g1 inp vss sg13_lv_nmos w={5 * HALF}u l=0.13u ng={HALF} m=1\n"
     f"XM1b outp g1 inp vss sg13_lv_nmos w={5 * (COUNT - HALF)}u l=0.13u ng={COUNT - HALF} m=1",
     f"gives ng={HALF}+{COUNT - HALF} and the layout draws {COUNT}"),
], ids=["fewer fingers", "two devices"])
def test_schematic_form_must_be_the_drawn_one(tmp_path, new, words):
    assert words in one_line_failure(tmp_path, edited_schematic(tmp_path, PAIR, new))


def test_without_wiring_keeps_devices_and_spiral_parasitics(block):
    bare = extract.without_wiring(block)
    assert bare.devices and [d[:2] for d in bare.devices] == [d[:2] for d in block.devices]
    assert {kind for *_, kind in bare.capacitors} == {"spiral"}
    assert {layer for _, _, _, layer, _ in bare.resistors} == {"substrate"} and not bare.inductors
    assert len(bare.capacitors) == sum(kind == "spiral" for *_, kind in block.capacitors)
    # one node a net, and a node of its own under each spiral end
    names = list(bare.node_names.values())
    assert len(set(names)) == len(names)
    assert sum("__" not in name for name in names) == len(block.ports) + 2
    assert sum("__" in name for name in names) == 2 * sum(model == kit.SPIRAL for _, model, _, _ in block.devices)


def one_finger_form(text):
    """The netlist with every share of a many-finger transistor written as a lone finger, the form before issue 32."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == kit.NMOS and any(word.startswith("m=") for word in words):
            params = dict(word.split("=", 1) for word in words[6:])
            count = int(params["ng"])
            share = {key: float(params[key][:-1]) / count for key in ("w", "as", "ad", "ps", "pd")}
            line = (f"{' '.join(words[:6])} w={share['w']:g}u l={params['l']} ng=1 as={share['as']:g}p "
                    f"ad={share['ad']:g}p ps={share['ps']:g}u pd={share['pd']:g}u")
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def wiring_gap(block, tmp_path_factory):
    """Gain and peak at tt and ss_hot of the schematic, the netlist without wiring, and that netlist
    with the pair in the one-finger form."""
    from types import SimpleNamespace
    from violet_match import spec as spec_reader
    from violet_match.benches import routed
    folder = tmp_path_factory.mktemp("wiring")
    bare = folder / "bare.spice"
    extract.write(extract.without_wiring(block), bare, source="test", inductors=False)
    lone = folder / "lone.spice"
    lone.write_text(one_finger_form(bare.read_text()))
    spec = spec_reader.load(ROOT / "specs" / "ccc_lna.toml")
    view = SimpleNamespace(block=spec.block, corners=[c for c in spec.corners if c.name in ("tt", "ss_hot")])
    return {name: routed.simulate(netlist, view, BUILT / "benches", folder / name)
            for name, netlist in (("schematic", built("ccc_lna.spice")), ("bare", bare), ("lone", lone))}


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_without_wiring_the_extraction_is_the_schematic(wiring_gap, corner):
    schematic, bare = wiring_gap["schematic"][corner], wiring_gap["bare"][corner]
    print(f"{corner}: gain {schematic['av_min_db']:.3f} / {bare['av_min_db']:.3f} dB, "
          f"peak {schematic['peak_ghz']:.4f} / {bare['peak_ghz']:.4f} GHz")
    assert bare["av_min_db"] == pytest.approx(schematic["av_min_db"], abs=0.1)
    assert bare["peak_ghz"] == pytest.approx(schematic["peak_ghz"], abs=0.005)


def test_one_finger_form_shows_past_the_bounds(wiring_gap):
    schematic, lone = wiring_gap["schematic"]["tt"], wiring_gap["lone"]["tt"]
    print(f"one-finger form at tt: gain {lone['av_min_db'] - schematic['av_min_db']:+.3f} dB, "
          f"peak {1000 * (lone['peak_ghz'] - schematic['peak_ghz']):+.1f} MHz")
    assert abs(lone["av_min_db"] - schematic["av_min_db"]) > 0.3
    assert abs(lone["peak_ghz"] - schematic["peak_ghz"]) > 0.02
