"""violet_match/spec.py on the two spec files, on one-key changes of them and on the cases in tests/cases/spec."""

import json
import re
from pathlib import Path

import pytest

from violet_match import spec as spec_module
from violet_match.ngspice import Corner
from violet_match.spec import SpecError, load, quantity, written

ROOT = Path(__file__).resolve().parents[1]
CCC = ROOT / "specs" / "ccc_lna.toml"
CASCODE = ROOT / "specs" / "cascode_lna.toml"
LIMITS = ROOT / "signoff" / "ccc_lna.limits.toml"
CASES = "tests/cases/spec"
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_hot_bcs", "ff_hot_wcs", "ss_cold")


def variant(tmp_path, changes=None, top=(), margins=(), text=None):
    """The ccc_lna spec file with keys replaced (None drops the key), written into tmp_path.

    `top` adds lines ahead of the first key, `margins` adds lines to the [margins] table."""
    text = CCC.read_text() if text is None else text
    for key, value in (changes or {}).items():
        pattern = re.compile(rf"^{key} = .*\n", re.M)
        assert len(pattern.findall(text)) == 1, f"{key} is not one line of {CCC.name}"
        line = "" if value is None else f"{key} = {value}\n"
        text = pattern.sub(lambda match: line, text)
    lines = text.splitlines()
    lines[1:1] = list(top)
    lines += list(margins)
    path = tmp_path / "ccc_lna.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def limits_variant(tmp_path, text, changes=None):
    """The ccc_lna spec file pointing at `text` written as a limits file into tmp_path."""
    limits = tmp_path / "ccc_lna.limits.toml"
    limits.write_text(text)
    return variant(tmp_path, {"limits": json.dumps(str(limits)), **(changes or {})})


def refused(path, key, value=None):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert key in message
    if value is not None:
        assert value in message
    return message


# the real spec files

def test_ccc_lna_conditions():
    spec = load(CCC)
    assert (spec.block, spec.topology, spec.kit) == ("ccc_lna", "ccc_cg", "ihp-sg13g2")
    assert spec.limits_path == LIMITS
    assert spec.band_low == 2.40e9
    assert spec.band_high == 2.48e9
    assert spec.centre == 2.44e9
    assert spec.r_source == 50.0
    assert spec.vdd == 1.2
    assert spec.idd_max == 1.5e-3
    assert spec.r_mixer == 2000.0
    assert spec.c_mixer == 200e-15
    assert spec.c_pad == 100e-15
    assert spec.ibias == 10e-6
    assert spec.margins == {"s11": 3.0, "gain": 2.0, "nf": 1.0, "s12": 3.0, "idd": 0.15e-3}


def test_ccc_lna_corners():
    spec = load(CCC)
    assert tuple(corner.name for corner in spec.corners) == CORNERS
    assert all(isinstance(corner, Corner) for corner in spec.corners)
    tt, ss_hot, ff_cold, ff_hot, ss_hot_bcs, ff_hot_wcs, ss_cold = spec.corners
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 1.2, 27.0, "typ", "typ")
    assert tt.params == {"ibias": 10e-6, "rsh_tm1": 0.018, "rsh_tm2": 0.011}
    assert (ss_hot.process, ss_hot.vdd, ss_hot.temp, ss_hot.res, ss_hot.cap) == ("ss", 1.08, 85.0, "wcs", "wcs")
    assert ss_hot.params == {"ibias": 9e-6, "rsh_tm1": 0.021, "rsh_tm2": 0.0145}
    assert (ff_cold.vdd, ff_cold.temp) == (1.32, -40.0)
    assert (ff_hot.process, ff_hot.vdd, ff_hot.temp, ff_hot.res, ff_hot.cap) == ("ff", 1.32, 85.0, "bcs", "bcs")
    assert ff_hot.params == {"ibias": 11e-6, "rsh_tm1": 0.015, "rsh_tm2": 0.0075}
    assert (ss_hot_bcs.process, ss_hot_bcs.vdd, ss_hot_bcs.temp, ss_hot_bcs.cap) == ("ss", 1.08, 85.0, "bcs")
    assert ss_hot_bcs.params == {"ibias": 9e-6, "rsh_tm1": 0.021, "rsh_tm2": 0.0145}
    assert (ff_hot_wcs.process, ff_hot_wcs.vdd, ff_hot_wcs.res, ff_hot_wcs.cap) == ("ff", 1.32, "wcs", "wcs")
    assert (ss_cold.process, ss_cold.vdd, ss_cold.temp, ss_cold.res, ss_cold.cap) == ("ss", 1.08, -40.0, "wcs", "wcs")
    assert ss_cold.params == {"ibias": 9e-6, "rsh_tm1": 0.021, "rsh_tm2": 0.0145}


def crossing_variant(tmp_path, config):
    """The ccc_lna spec file with its limits in tmp_path/signoff and `config` as the signoff configuration beside them."""
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "ccc_lna.limits.toml").write_text(LIMITS.read_text())
    (folder / "ccc_lna.toml").write_text(config)
    return variant(tmp_path, {"limits": json.dumps(str(folder / "ccc_lna.limits.toml"))})


CROSSING = """[[corner]]
name = "{name}"
process = "ss"
vdd = 1.08
temp = 85
cap = "bcs"
params = {{ibias = 9e-6}}
"""


def test_crossing_corner_added(tmp_path):
    spec = load(crossing_variant(tmp_path, CROSSING.format(name="slow_bcs")))
    assert tuple(corner.name for corner in spec.corners) == CORNERS + ("slow_bcs",)
    assert spec.corners[-1].cap == "bcs"
    assert spec.rows["gain"].corners == CORNERS + ("slow_bcs",)


def test_no_crossings(tmp_path):
    assert tuple(corner.name for corner in load(crossing_variant(tmp_path, "kind = \"analog\"\n")).corners) == CORNERS


@pytest.mark.parametrize("config, key", [
    (CROSSING.format(name="ss_hot"), "corner.name"),
    (CROSSING.format(name="slow") + CROSSING.format(name="slow"), "corner.name"),
    (CROSSING.format(name="slow").replace('"ss"', '"nokit"'), "corner.slow.process"),
    ("corner = 3\n", "corner"),
    ("[[corner]\nname = \"x\"\n", "signoff configuration"),
])
def test_bad_crossing(config, key, tmp_path):
    refused(crossing_variant(tmp_path, config), key)


def test_ccc_lna_rows():
    rows = load(CCC).rows
    assert list(rows) == ["s11", "gain", "nf", "s12", "iip3", "idd", "s12_mc", "balance_amp", "balance_phase",
                          "p1db", "k", "area"]
    s11 = rows["s11"]
    assert (s11.figure, s11.min, s11.max, s11.unit) == ("sp.s11_max_db", None, -10.0, "dB")
    assert (s11.samples, s11.stretch, s11.corners) == (None, False, CORNERS)
    assert (rows["gain"].min, rows["gain"].max) == (12.0, None)
    assert (rows["idd"].figure, rows["idd"].max, rows["idd"].unit) == ("op.idd_ma", 1.5, "mA")
    assert (rows["s12_mc"].samples, rows["balance_phase"].unit) == (30, "deg")
    assert rows["s12_mc"].corners == rows["balance_amp"].corners == ("tt", "ss_hot", "ss_cold")
    assert rows["p1db"].stretch and rows["area"].stretch and not rows["iip3"].stretch
    assert (rows["k"].min, rows["k"].unit) == (1.0, "")
    assert (rows["area"].figure, rows["area"].max) == ("ccc_lna.area_um2", 200000.0)


def test_cascode_lna():
    spec = load(CASCODE)
    assert (spec.block, spec.topology) == ("cascode_lna", "cascode_cg")
    assert spec.limits_path == ROOT / "signoff" / "cascode_lna.limits.toml"
    assert spec.r_mixer == 1000.0
    assert spec.c_mixer == 300e-15
    assert (spec.r_source, spec.c_pad, spec.centre) == (50.0, 100e-15, 2.44e9)
    assert tuple(corner.name for corner in spec.corners) == CORNERS
    assert list(spec.rows) == ["s11", "gain", "nf", "s12", "iip3", "idd", "s12_mc", "balance_amp", "balance_phase",
                               "p1db", "k"]
    assert [spec.rows[name].samples for name in ("s12_mc", "balance_amp", "balance_phase")] == [30, 30, 30]


def test_frozen():
    spec = load(CCC)
    with pytest.raises(AttributeError):
        spec.vdd = 1.3
    with pytest.raises(AttributeError):
        spec.rows["s11"].max = 0.0


def test_nothing_written(tmp_path):
    path = variant(tmp_path)
    before = sorted(tmp_path.rglob("*")), sorted((ROOT / "signoff").rglob("*")), LIMITS.stat().st_mtime_ns
    load(path)
    load(CCC)
    assert (sorted(tmp_path.rglob("*")), sorted((ROOT / "signoff").rglob("*")), LIMITS.stat().st_mtime_ns) == before


# units

@pytest.mark.parametrize("text", ["100 fF", "0.1 pF", "1e-13 F", "100fF", "  0.0001 nF "])
def test_one_capacitance_many_ways(text, tmp_path):
    assert quantity(text, "F") == 100e-15
    assert load(variant(tmp_path, {"c_pad": json.dumps(text)})).c_pad == 100e-15


@pytest.mark.parametrize("text, unit, value", [
    ("2.44 GHz", "Hz", 2.44e9), ("2440 MHz", "Hz", 2.44e9), ("2 kohm", "ohm", 2000.0), ("1 Mohm", "ohm", 1e6),
    ("1 mohm", "ohm", 1e-3), ("10 uA", "A", 1e-5), ("1.5 mA", "A", 1.5e-3), ("3 nA", "A", 3e-9),
    ("+1.2 V", "V", 1.2), ("-40 mV", "V", -0.04), (".5 V", "V", 0.5), ("3 dB", "dB", 3.0), ("2.5E-1 dB", "dB", 0.25),
])
def test_quantity(text, unit, value):
    assert quantity(text, unit) == value


# Prefixes are case-sensitive, so a wrong case is refused everywhere, never guessed.
@pytest.mark.parametrize("text, unit", [
    ("100 ff", "F"), ("2.44 ghz", "Hz"), ("1.5 ma", "A"), ("50 Ohm", "ohm"), ("1 µF", "F"), ("1.5 mA", "V"),
    ("3 mdB", "dB"), ("3 db", "dB"), ("50", "ohm"), ("", "V"), ("GHz", "Hz"), ("1,5 mA", "A"), ("1 2 V", "V"),
    ("nan V", "V"), ("inf Hz", "Hz"), ("1e999 Hz", "Hz"), ("1.2.3 V", "V"), ("0x10 V", "V"),
])
def test_quantity_refused(text, unit):
    with pytest.raises(ValueError):
        quantity(text, unit)


def test_written():
    assert written(2.44e9, "Hz") == "2.44 GHz"
    assert written(100e-15, "F") == "100 fF"
    assert written(1.5e-3, "A") == "1.5 mA"
    assert written(2000.0, "ohm") == "2 kohm"
    assert written(50.0, "ohm") == "50 ohm"
    assert written(3.0, "dB") == "3 dB"
    spec = load(CCC)
    for key, unit in spec_module.CONDITIONS.items():
        assert quantity(written(getattr(spec, key), unit), unit) == getattr(spec, key)


# bad spec files

SPEC_CASES = {
    "missing key": ({"c_pad": None}, (), (), "c_pad", None),
    "unknown key": ({}, ('c_load = "1 pF"',), (), "c_load", "1 pF"),
    "number without string": ({"c_pad": "100"}, (), (), "c_pad", "100"),
    "boolean": ({"vdd": "true"}, (), (), "vdd", "true"),
    "block number": ({"block": "3"}, (), (), "block", "3"),
    "empty name": ({"topology": '""'}, (), (), "topology", None),
    "current for a voltage": ({"vdd": '"1.5 mA"'}, (), (), "vdd", "1.5 mA"),
    "frequency in ohm": ({"centre": '"2.44 Gohm"'}, (), (), "centre", "2.44 Gohm"),
    "no unit": ({"r_source": '"50"'}, (), (), "r_source", "50"),
    "wrong case": ({"c_pad": '"100 ff"'}, (), (), "c_pad", "100 ff"),
    "words": ({"r_source": '"fifty ohm"'}, (), (), "r_source", "fifty ohm"),
    "decimal comma": ({"idd_max": '"1,5 mA"'}, (), (), "idd_max", "1,5 mA"),
    "two numbers": ({"centre": '"2.44 2.45 GHz"'}, (), (), "centre", "2.44 2.45 GHz"),
    "infinite": ({"band_high": '"1e999 GHz"'}, (), (), "band_high", "1e999 GHz"),
    "reversed band": ({"band_low": '"2.48 GHz"', "band_high": '"2.40 GHz"'}, (), (), "band_high", "2.40 GHz"),
    "empty band": ({"band_high": '"2.40 GHz"', "centre": '"2.40 GHz"'}, (), (), "band_high", "2.40 GHz"),
    "negative band": ({"band_low": '"-2.40 GHz"'}, (), (), "band_low", "-2.40 GHz"),
    "centre above": ({"centre": '"2.50 GHz"'}, (), (), "centre", "2.50 GHz"),
    "zero source": ({"r_source": '"0 ohm"'}, (), (), "r_source", "0 ohm"),
    "negative mixer resistance": ({"r_mixer": '"-2 kohm"'}, (), (), "r_mixer", "-2 kohm"),
    "zero supply current": ({"idd_max": '"0 mA"'}, (), (), "idd_max", "0 mA"),
    "negative ibias": ({"ibias": '"-10 uA"'}, (), (), "ibias", "-10 uA"),
    "zero pad": ({"c_pad": '"0 fF"'}, (), (), "c_pad", "0 fF"),
    "negative mixer capacitance": ({"c_mixer": '"-200 fF"'}, (), (), "c_mixer", "-200 fF"),
    "zero supply": ({"vdd": '"0 V"'}, (), (), "vdd", "0 V"),
    "unknown kit": ({"kit": '"nokit"'}, (), (), "kit", "nokit"),
    "unknown topology": ({"topology": '"lc_cg"'}, (), (), "topology", "lc_cg"),
    "limits missing": ({"limits": '"signoff/none.limits.toml"'}, (), (), "limits", "signoff/none.limits.toml"),
    "limits a folder": ({"limits": '"signoff"'}, (), (), "limits", "signoff"),
    "limits garbled": ({"limits": f'"{CASES}/garbled/ccc_lna.limits.toml"'}, (), (), "limits", "garbled"),
    "limits of another kit": ({"limits": f'"{CASES}/nokit/ccc_lna.limits.toml"'}, (), (), "kit", "nokit"),
    "block of other limits": ({"block": '"cascode_lna"'}, (), (), "block", "cascode_lna"),
    "block of other rows": ({"block": '"cascode_lna"', "limits": f'"{CASES}/cascode_area/cascode_lna.limits.toml"'},
                            (), (), "spec.area.figure", "ccc_lna.area_um2"),
    "margin missing": ({"nf": None}, (), (), "margins.nf", None),
    "margin unknown": ({}, (), ('k = "0.1 dB"',), "margins.k", "0.1 dB"),
    "margin in dB for a current": ({"idd": '"0.15 dB"'}, (), (), "margins.idd", "0.15 dB"),
    "margin in mA for dB": ({"s11": '"3 mA"'}, (), (), "margins.s11", "3 mA"),
    "margin negative": ({"gain": '"-2 dB"'}, (), (), "margins.gain", "-2 dB"),
    "margin number": ({"s12": "5"}, (), (), "margins.s12", "5"),
    "supply above corners": ({"vdd": '"1.4 V"'}, (), (), "vdd", "1.4 V"),
    "ibias above corners": ({"ibias": '"20 uA"'}, (), (), "ibias", "20 uA"),
    "budget above the idd row": ({"idd_max": '"1.6 mA"'}, (), (), "idd_max", "1.6 mA"),
}


@pytest.mark.parametrize("changes, top, margins, key, value", SPEC_CASES.values(), ids=SPEC_CASES)
def test_bad_spec(changes, top, margins, key, value, tmp_path):
    message = refused(variant(tmp_path, changes, top, margins), key, value)
    assert "ccc_lna.toml" in message


def test_margins_not_a_table(tmp_path):
    text = CCC.read_text().split("[margins]")[0] + 'margins = "3 dB"\n'
    refused(variant(tmp_path, text=text), "margins", "3 dB")


def test_no_margins(tmp_path):
    refused(variant(tmp_path, text=CCC.read_text().split("[margins]")[0]), "margins")


def test_spec_missing(tmp_path):
    refused(tmp_path / "none.toml", "none.toml")


def test_spec_garbled():
    refused(ROOT / CASES / "garbled_spec.toml", "garbled_spec.toml", "not TOML")


# each range just inside and just outside

EDGES = {
    "band": ({"centre": '"2.40 GHz"', "band_high": '"2.40001 GHz"'}, {"centre": '"2.40 GHz"', "band_high": '"2.40 GHz"'},
             "band_high", ("band_high", 2.40001e9)),
    "centre at the low edge": ({"centre": '"2.40 GHz"'}, {"centre": '"2.39999 GHz"'}, "centre", ("centre", 2.40e9)),
    "centre at the high edge": ({"centre": '"2.48 GHz"'}, {"centre": '"2.48001 GHz"'}, "centre", ("centre", 2.48e9)),
    "source": ({"r_source": '"1 mohm"'}, {"r_source": '"0 ohm"'}, "r_source", ("r_source", 1e-3)),
    "mixer resistance": ({"r_mixer": '"1 mohm"'}, {"r_mixer": '"-1 mohm"'}, "r_mixer", ("r_mixer", 1e-3)),
    "mixer capacitance": ({"c_mixer": '"1 fF"'}, {"c_mixer": '"0 fF"'}, "c_mixer", ("c_mixer", 1e-15)),
    "pad": ({"c_pad": '"1 fF"'}, {"c_pad": '"-1 fF"'}, "c_pad", ("c_pad", 1e-15)),
    "budget least": ({"idd_max": '"1 nA"'}, {"idd_max": '"0 nA"'}, "idd_max", ("idd_max", 1e-9)),
    "budget greatest": ({"idd_max": '"1.5 mA"'}, {"idd_max": '"1.50001 mA"'}, "idd_max", ("idd_max", 1.5e-3)),
    "supply least": ({"vdd": '"1.08 V"'}, {"vdd": '"1.07999 V"'}, "vdd", ("vdd", 1.08)),
    "supply greatest": ({"vdd": '"1.32 V"'}, {"vdd": '"1.32001 V"'}, "vdd", ("vdd", 1.32)),
    "ibias least": ({"ibias": '"9 uA"'}, {"ibias": '"8.999 uA"'}, "ibias", ("ibias", 9e-6)),
    "ibias greatest": ({"ibias": '"11 uA"'}, {"ibias": '"11.001 uA"'}, "ibias", ("ibias", 11e-6)),
    "dB margin": ({"nf": '"0 dB"'}, {"nf": '"-0.001 dB"'}, "margins.nf", None),
    "current margin": ({"idd": '"0 mA"'}, {"idd": '"-1 uA"'}, "margins.idd", None),
}


@pytest.mark.parametrize("inside, outside, key, expected", EDGES.values(), ids=EDGES)
def test_edges(inside, outside, key, expected, tmp_path):
    spec = load(variant(tmp_path, inside))
    if expected:
        assert getattr(spec, expected[0]) == expected[1]
    refused(variant(tmp_path, outside), key)


# The supply and ibias ranges take the least and greatest corner, so the
# corners are also read in reverse order.
@pytest.mark.parametrize("key, inside, outside", [
    ("vdd", ('"1.08 V"', '"1.32 V"'), ('"1.07999 V"', '"1.32001 V"')),
    ("ibias", ('"9 uA"', '"11 uA"'), ('"8.999 uA"', '"11.001 uA"')),
])
def test_ranges_with_corners_reversed(key, inside, outside, tmp_path):
    header, *blocks = LIMITS.read_text().split("\n[[")
    corners = [block for block in blocks if block.startswith("corner]]")]
    others = [block for block in blocks if not block.startswith("corner]]")]
    text = "\n[[".join([header, *reversed(corners), *others])
    assert load(limits_variant(tmp_path, text)).corners[0].name == "ss_cold"
    for value in inside:
        load(limits_variant(tmp_path, text, {key: value}))
    for value in outside:
        refused(limits_variant(tmp_path, text, {key: value}), key)


# bad limits files, one change of the locked file written into tmp_path

LIMITS_CASES = {
    "corner without vdd": ("vdd = 1.08\n", "", "corner.ss_hot.vdd"),
    "corner vdd as text": ("vdd = 1.2\n", 'vdd = "1.2 V"\n', "corner.tt.vdd"),
    "unknown process": ('process = "ss"', 'process = "sx"', "corner.ss_hot.process"),
    "unknown res corner": ('res = "wcs"', 'res = "worst"', "corner.ss_hot.res"),
    "unknown corner key": ("temp = 27\n", "temp = 27\nvoltage = 1.2\n", "corner[1].voltage"),
    "corner param as text": ("ibias = 9e-6", 'ibias = "9 uA"', "corner.ss_hot.params.ibias"),
    "corner given twice": ('name = "ff_hot"', 'name = "ff_cold"', "corner.name"),
    "row given twice": ('name = "gain"', 'name = "s11"', "spec.name"),
    "row without limit": ("max = -25\n", "", "spec.s12.max"),
    "row min above max": ("min = 12\n", "min = 12\nmax = 11\n", "spec.gain.min"),
    "row limit as text": ("min = 12\n", 'min = "12 dB"\n', "spec.gain.min"),
    "garbled figure": ('figure = "sp.av_min_db"', 'figure = "sp av_min_db"', "spec.gain.figure"),
    "unknown bench": ('figure = "sp.av_min_db"', 'figure = "ac.av_min_db"', "spec.gain.figure"),
    "no samples": ("samples = 30", "samples = 0", "spec.s12_mc.samples"),
    "stretch as text": ("stretch = true", 'stretch = "yes"', "spec.p1db.stretch"),
    "row on an unknown corner": ('corners = ["tt", "ss_hot", "ss_cold"]', 'corners = ["tt", "sf_hot"]', "spec.s12_mc.corners"),
    "unknown row key": ('unit = "mA"\n', 'unit = "mA"\nlimit = 1.5\n', "spec.idd.limit"),
    "unknown top key": ('kind = "analog"\n', 'kind = "analog"\ninclude = "other.toml"\n', "include"),
    "kit missing": ('kit = "ihp-sg13g2"\n', "", "kit"),
    "idd row without max": ("max = 1.5\n", "min = 0.1\n", "spec.idd.max"),
}


@pytest.mark.parametrize("old, new, key", LIMITS_CASES.values(), ids=LIMITS_CASES)
def test_bad_limits(old, new, key, tmp_path):
    text = LIMITS.read_text()
    assert old in text
    message = refused(limits_variant(tmp_path, text.replace(old, new, 1)), key)
    assert "ccc_lna.limits.toml" in message


def test_limits_without_rows(tmp_path):
    text = LIMITS.read_text()
    refused(limits_variant(tmp_path, text[:text.index("[[spec]]")]), "spec")


def test_limits_without_corners(tmp_path):
    text = LIMITS.read_text()
    refused(limits_variant(tmp_path, text[:text.index("[[corner]]")] + text[text.index("[[spec]]"):]), "corner")


def test_limits_not_utf8(tmp_path):
    limits = tmp_path / "ccc_lna.limits.toml"
    limits.write_bytes(LIMITS.read_bytes() + b"\n# \xff\xfe\n")
    refused(variant(tmp_path, {"limits": json.dumps(str(limits))}), "limits")


# check-spec

def test_check_spec(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert spec_module.main(["specs/ccc_lna.toml"]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert err == ""
    assert "r_source           50 ohm" in lines
    assert "c_pad              100 fF" in lines
    assert "idd_max            1.5 mA" in lines
    assert "corner ff_hot      ff, 1.32 V, 85 C, res bcs, cap bcs, ibias=1.1e-05 rsh_tm1=0.015 rsh_tm2=0.0075" in lines
    assert "row s11            sp.s11_max_db at most -10 dB, corners tt ss_hot ff_cold ff_hot ss_hot_bcs ff_hot_wcs ss_cold" in lines
    assert len([line for line in lines if line.startswith("row ")]) == 12


@pytest.mark.parametrize("argv", [["specs/none.toml"], [], ["specs/ccc_lna.toml", "specs/cascode_lna.toml"],
                                  [f"{CASES}/garbled_spec.toml"]])
def test_check_spec_error(argv, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert spec_module.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("spec: ")


def test_check_spec_names_the_key(tmp_path, capsys):
    assert spec_module.main([str(variant(tmp_path, {"vdd": '"1.5 mA"'}))]) == 2
    err = capsys.readouterr().err
    assert "vdd" in err and "1.5 mA" in err and "ccc_lna.toml" in err
