import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from violet_match import schematic

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ccc_lna.json"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.M)


def netlist(tmp_path, design):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    schematic.main([str(path), str(tmp_path)])
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}; set top_is_subckt 1"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl, "-o", str(tmp_path),
                    "-N", "out.spice", str(tmp_path / f"{design['block']}.sch")],
                   check=True, capture_output=True, timeout=60, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"))
    return (tmp_path / "out.spice").read_text()


def test_symbol_pins_are_the_ports_in_order():
    design = json.loads(DESIGN.read_text())
    assert symbol_pins(schematic.symbol(design)) == design["ports"]
    assert symbol_pins((ROOT / "xschem" / "ccc_lna.sym").read_text()) == design["ports"]


def test_netlist_has_every_device_on_its_nets(tmp_path):
    design = json.loads(DESIGN.read_text())
    text = netlist(tmp_path, design)
    assert "IS MISSING" not in text
    assert re.search(r"^\.subckt ccc_lna inp inn outp outn ibias vdd vss$", text, re.M)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert len(lines) == 16
    assert lines["XM1"][1:5] == ["outp", "g1", "inp", "vss"]
    assert lines["XM2"][1:5] == ["outn", "g2", "inn", "vss"]
    assert lines["XMref"][1:5] == ["ibias", "ibias", "vss", "vss"]
    # the reference is one finger drawn as the pair's, with a dummy of the same size on each side
    assert "w=5u" in lines["XMref"] and "ng=1" in lines["XMref"] and "l=0.13u" in lines["XMref"]
    for dummy in ("XMdum1", "XMdum2"):
        assert lines[dummy][1:5] == ["vss"] * 4 and lines[dummy][5:] == lines["XMref"][5:]
    # cross-coupling: each input reaches the other device's gate
    assert lines["XCc1"][1:3] == ["g2", "inp"] and lines["XCc2"][1:3] == ["g1", "inn"]
    assert lines["XLd1"][1:4] == ["outp", "vdd", "vss"] and lines["XLs2"][1:4] == ["inn", "vss", "vss"]
    pair = design["devices"]["input_pair"]
    assert f"w={pair['w'] * pair['fingers']:g}u" in lines["XM1"] and f"ng={pair['fingers']}" in lines["XM1"]
    assert not any(word.startswith("m=") for word in lines["XLs1"])


def test_unknown_block_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"block": "nokit_lna", "ports": [], "devices": {}}))
    with pytest.raises(SystemExit, match="unknown block"):
        schematic.main([str(path), str(tmp_path)])


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"block": "ccc_lna", "devices": ')
    with pytest.raises(json.JSONDecodeError):
        schematic.main([str(path), str(tmp_path)])


def test_missing_device_fails(tmp_path):
    design = json.loads(DESIGN.read_text())
    del design["devices"]["c_c"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(KeyError, match="c_c"):
        schematic.main([str(path), str(tmp_path)])
