"""rules/latchup.py and rules/wide_space.py on the small layouts of tests/cases/rules/cases.py."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.002   # um

spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rules" / "cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return cases.write(tmp_path_factory.mktemp("rules"))


def run(script, path, *options):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run([sys.executable, f"rules/{script}.py", str(path), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def verdict(code, out, err, script, expected):
    assert code == expected and err == "", out + err
    word = "PASS" if expected == 0 else "FAIL"
    assert out.splitlines()[-1].startswith(f"{script}: {word} "), out


# LU.b

LATCHUP_SUMMARY = re.compile(r"(\d+) violations?; worst (\S+) um at \((\S+), (\S+)\) in (\(.*\)) um, margin")


def latchup_summary(out):
    match = LATCHUP_SUMMARY.search(out)
    assert match, out
    count, distance, x, y, box = match.groups()
    return int(count), float(distance), float(x), float(y), box


@pytest.mark.parametrize("case, expected, distance, x", [
    ("lu_near", 0, 19.9, 0.0),
    ("lu_far", 1, 20.1, 0.0),
    ("lu_bend", 0, 19.5, 19.0),
])
def test_latchup_distance(layouts, case, expected, distance, x):
    code, out, err = run("latchup", layouts[case])
    verdict(code, out, err, "latchup", expected)
    count, measured, point_x, _, _ = latchup_summary(out)
    assert count == expected
    assert measured == pytest.approx(distance, abs=TOLERANCE), out
    assert point_x == pytest.approx(x, abs=0.01), out
    if expected:
        assert f"reaches {distance:.3f} um" in out


def test_latchup_loose_tap(layouts):
    code, out, err = run("latchup", layouts["lu_loose"])
    verdict(code, out, err, "latchup", 1)
    assert "ptap at (5.000, -1.000)-(6.000, 2.000) um is joined to no vss metal" in out
    assert "none on vss: 1 violation of LU.b" in out


@pytest.mark.parametrize("case, box", [
    ("lu_worst_upper", "(-28.000, 10.000)-(-27.000, 11.000)"),
    ("lu_worst_lower", "(-28.000, 0.000)-(-27.000, 1.000)"),
])
def test_latchup_worst_named(layouts, case, box):
    code, out, err = run("latchup", layouts[case])
    verdict(code, out, err, "latchup", 1)
    count, distance, _, _, named = latchup_summary(out)
    assert count == 2 and out.count("LU.b violated") == 2
    assert distance == pytest.approx(28.0, abs=TOLERANCE) and named == box, out


# wide-metal spacing

WIDE_SUMMARY = re.compile(r"(\d+) violations?; nearest (\S+) um over a run of (\S+) um at \((\S+), (\S+)\)")


# a narrow line beside a wide one, two wide lines, and a notch in one wide shape
WIDE_KINDS = [("close", 1), ("apart", 0), ("narrow", 0), ("short", 0),
              ("both_close", 1), ("both_apart", 0), ("both_short", 0), ("both_apart_short", 0),
              ("notch_close", 1), ("notch_apart", 0), ("notch_short", 0)]


@pytest.mark.parametrize("kind, expected", WIDE_KINDS)
@pytest.mark.parametrize("rule", kit.WIDE_SPACE)
def test_wide_space(layouts, rule, kind, expected):
    name = kit.WIDE_SPACE[rule][0]
    _, gap, parallel = cases.wide_geometry(rule, kind)
    code, out, err = run("wide_space", layouts[f"{rule}_{kind}"], "--rule", rule)
    verdict(code, out, err, "wide_space", expected)
    summary = [line for line in out.splitlines() if line.startswith(f"wide_space: {rule}: ")]
    shapes = 1 if kind.startswith("notch") else 2
    assert len(summary) == 1 and f"{shapes} {name} shape{'' if shapes == 1 else 's'} measured" in summary[0], out
    if kind in ("close", "apart") or kind.endswith(("_close", "_apart")):
        match = WIDE_SUMMARY.search(summary[0])
        assert match and int(match[1]) == expected, out
        assert float(match[2]) == pytest.approx(gap, abs=TOLERANCE), out
        assert float(match[3]) == pytest.approx(parallel, abs=TOLERANCE), out
    else:
        assert "0 violations; no pair" in summary[0], out
    if expected:
        assert f"wide_space: {rule} violated: {name} lines {gap:.3f} um apart over a run of {parallel:.3f} um" in out


def test_wide_space_review_pair(layouts):
    code, out, err = run("wide_space", layouts["M2.e_both_1um"], "--rule", "M2.e")
    verdict(code, out, err, "wide_space", 1)
    assert "M2.e violated: Metal2 lines 0.230 um apart over a run of 10.000 um" in out
    assert "2 Metal2 shapes measured, 2 wider than 0.39 um" in out


def test_wide_space_inside_ind(layouts):
    code, out, err = run("wide_space", layouts["TM2.bR_ind"], "--rule", "TM2.bR")
    verdict(code, out, err, "wide_space", 0)
    assert "0 wider than 5 um outside IND" in out


@pytest.mark.parametrize("case, rule, nearest, y", [
    ("M1.e_worst_lower", "M1.e", 0.15, 0.0),
    ("M1.e_worst_upper", "M1.e", 0.15, 20.0),
    ("M2.e_both_worst_lower", "M2.e", 0.21, 0.0),
    ("M2.e_both_worst_upper", "M2.e", 0.21, 20.0),
])
def test_wide_space_worst_named(layouts, case, rule, nearest, y):
    code, out, err = run("wide_space", layouts[case], "--rule", rule)
    verdict(code, out, err, "wide_space", 1)
    match = WIDE_SUMMARY.search(out)
    assert match and int(match[1]) == 2, out
    assert float(match[2]) == pytest.approx(nearest, abs=TOLERANCE), out
    assert float(match[5]) == pytest.approx(y, abs=1.0), out


# layouts that cannot be checked

@pytest.mark.parametrize("script, case, options, reason", [
    ("latchup", "missing", [], "no GDS file"),
    ("latchup", "garbled", [], "cannot read"),
    ("latchup", "gatpoly_only", [], "has no Activ"),
    ("latchup", "lu_no_nplus", [], "has no N+ Activ"),
    ("latchup", "lu_no_label", [], "labelled vss"),
    ("wide_space", "missing", [], "no GDS file"),
    ("wide_space", "garbled", [], "cannot read"),
    ("wide_space", "gatpoly_only", [], "has no Metal1"),
    ("wide_space", "M1.e_close", ["--rule", "M1.x"], "unknown rule M1.x"),
])
def test_not_checked(layouts, script, case, options, reason):
    path = layouts.get(case, layouts["garbled"].with_name(f"{case}.gds"))
    code, out, err = run(script, path, *options)
    assert code == 2 and out == "", out + err
    assert len(err.splitlines()) == 1 and err.startswith(f"{script}: layout not checked: "), err
    assert reason in err
