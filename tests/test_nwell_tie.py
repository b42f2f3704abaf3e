"""rules/nwell_tie.py on the small layouts of tests/cases/rules/cases.py and on the built ccc_lna layout."""

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "nwell_tie.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load("rule_cases", ROOT / "tests" / "cases" / "rules" / "cases.py")
# the layout builds, with and without a patch, are the ones the other rule tests use
builds = load("rule_builds", ROOT / "tests" / "test_rules_ccc_lna.py")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return cases.write(tmp_path_factory.mktemp("nwell"))


def run(path, *options, script=SCRIPT):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run([sys.executable, str(script), str(path), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout, done.stderr


def verdict(code, out, err, expected):
    assert code == expected and err == "", out + err
    word = "PASS" if expected == 0 else "FAIL"
    assert out.splitlines()[-1].startswith(f"nwell_tie: {word} "), out


def summary(out):
    lines = [line for line in out.splitlines() if " measured, " in line]
    assert len(lines) == 1, out
    return lines[0]


WELL = "(0.000, 0.000)-(3.000, 3.000) um"
TAP = "(1.000, 1.000)-(2.000, 2.000) um"


# tied wells

@pytest.mark.parametrize("case, counts", [
    ("nw_tied_vdd", "1 NWell shape measured, 1 ntap on 1 net, vdd among them, 0 floating wells"),
    ("nw_tied_vss", "1 NWell shape measured, 1 ntap on 1 net, vss among them, 0 floating wells"),
    ("nw_tied_both", "2 NWell shapes measured, 2 ntaps on 2 nets, vdd, vss among them, 0 floating wells"),
    ("nw_tied_up", "1 NWell shape measured, 1 ntap on 1 net, vdd among them, 0 floating wells"),
])
def test_tied(layouts, case, counts):
    code, out, err = run(layouts[case])
    verdict(code, out, err, 0)
    assert summary(out) == f"nwell_tie: {counts}"
    assert len(out.splitlines()) == 2, out


def test_loose_tap_beside_a_tie(layouts):
    code, out, err = run(layouts["nw_one_loose"])
    verdict(code, out, err, 0)
    assert ("ntap at (4.000, 1.000)-(5.000, 2.000) um in the NWell at (0.000, 0.000)-(6.000, 3.000) um "
            "is on an unlabelled net") in out
    assert summary(out).endswith("2 ntaps on 2 nets, vdd among them, 0 floating wells")


def test_no_nwell(layouts):
    code, out, err = run(layouts["gatpoly_only"])
    verdict(code, out, err, 0)
    assert summary(out) == "nwell_tie: 0 NWell shapes measured, 0 ntaps on 0 nets, 0 floating wells"


# floating wells

def test_bare_well(layouts):
    code, out, err = run(layouts["nw_floating"])
    verdict(code, out, err, 1)
    failing = [line for line in out.splitlines() if " floats" in line]
    assert failing == ["nwell_tie: NWell at (10.000, 0.000)-(10.620, 0.620) um floats, it holds no ntap"], out
    assert summary(out).endswith("2 NWell shapes measured, 1 ntap on 1 net, vdd among them, 1 floating well")


@pytest.mark.parametrize("case, reason, nets", [
    ("nw_unlabelled", "is on an unlabelled net", 1),
    ("nw_signal", "is on ibias, not on vdd or vss", 1),
    ("nw_no_contact", "has no contact", 0),
    ("nw_no_metal", "has no Metal1 on its contacts", 0),
])
def test_tap_off_supply(layouts, case, reason, nets):
    code, out, err = run(layouts[case])
    verdict(code, out, err, 1)
    assert f"nwell_tie: ntap at {TAP} in the NWell at {WELL} {reason}" in out.splitlines()
    assert f"nwell_tie: NWell at {WELL} floats, no ntap in it is joined to vdd or vss" in out.splitlines()
    assert summary(out).endswith(f"1 ntap on {nets} net{'' if nets == 1 else 's'}, 1 floating well")


def test_pplus_is_no_tap(layouts):
    code, out, err = run(layouts["nw_pplus_only"])
    verdict(code, out, err, 1)
    assert f"nwell_tie: NWell at {WELL} floats, it holds no ntap" in out


def test_supply_from_arguments(layouts):
    code, out, err = run(layouts["nw_signal"], "--supply", "ibias")
    verdict(code, out, err, 0)
    assert summary(out).endswith("1 ntap on 1 net, ibias among them, 0 floating wells")
    code, out, err = run(layouts["nw_tied_both"], "--supply", "vss")
    verdict(code, out, err, 1)
    assert f"nwell_tie: ntap at {TAP} in the NWell at {WELL} is on vdd, not on vss" in out.splitlines()
    assert summary(out).endswith("2 ntaps on 2 nets, vss among them, 1 floating well")


# layouts that cannot be checked

@pytest.mark.parametrize("case, options, reason", [
    ("missing", [], "no GDS file"),
    ("garbled", [], "cannot read"),
    ("nw_no_supply", [], "labelled vdd or vss"),
    ("nw_tied_vdd", ["--supply", "avdd"], "labelled avdd"),
    ("nw_tied_vdd", ["--supply", "vdd,vss"], "one net label"),
    ("nw_tied_vdd", ["--top", "nowhere"], "has no cell nowhere"),
])
def test_not_checked(layouts, case, options, reason):
    path = layouts.get(case, layouts["garbled"].with_name(f"{case}.gds"))
    code, out, err = run(path, *options)
    assert code == 2 and out == "", out + err
    assert len(err.splitlines()) == 1 and err.startswith("nwell_tie: layout not checked: "), err
    assert reason in err


def test_bad_arguments():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 2 and done.stdout == "", done.stdout + done.stderr
    assert done.stderr.startswith("nwell_tie: layout not checked: bad arguments"), done.stderr


# ccc_lna

def test_make_rules_runs_it():
    dry = subprocess.run(["make", "-n", "-s", "rules", "BLOCK=ccc_lna"], capture_output=True, text=True, timeout=60,
                         cwd=ROOT)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    assert re.search(r"\S+ rules/nwell_tie\.py build/ccc_lna/ccc_lna\.gds \|\| status=1", dry.stdout), dry.stdout


def test_built_layout_passes(tmp_path):
    code, out, err = run(builds.build(ROOT, tmp_path / "ccc_lna.gds"))
    verdict(code, out, err, 0)
    assert summary(out) == "nwell_tie: 0 NWell shapes measured, 0 ntaps on 0 nets, 0 floating wells"


def c_dec_middle(path):
    """The middle of C_dec's Metal5 plate in the built layout (um), on the drawing grid."""
    size = json.loads((ROOT / "designs" / "ccc_lna.json").read_text())["devices"]["c_dec"]
    layout = db.Layout()
    layout.read(str(path))
    name = f"cmim_w{size['w']:g}_l{size['l']:g}".replace(".", "p")
    placed = [instance for instance in layout.top_cells()[0].each_inst() if instance.cell.name == name]
    assert len(placed) == 1, name
    metal = db.Region(placed[0].cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["Metal5"])))
    middle = placed[0].dcplx_trans * metal.bbox().to_dtype(layout.dbu).center()
    grid = kit.RULES["grid"]
    return round(middle.x / grid) * grid, round(middle.y / grid) * grid


def test_review_floating_well_is_caught(tmp_path):
    patched = builds.patched_build(tmp_path, "c_dec_nwell_floating.patch")
    code, out, err = run(patched)
    verdict(code, out, err, 1)
    x, y = c_dec_middle(patched)
    where = f"({x - 0.31:.3f}, {y - 0.31:.3f})-({x + 0.31:.3f}, {y + 0.31:.3f}) um"
    assert out.splitlines()[0] == f"nwell_tie: NWell at {where} floats, it holds no ntap", out
    assert summary(out) == "nwell_tie: 1 NWell shape measured, 0 ntaps on 0 nets, 1 floating well"
