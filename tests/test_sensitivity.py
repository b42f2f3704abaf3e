"""violet_match/sensitivity.py without signoff runs, and lscale in models/inductor2.lib."""

import math
import subprocess
from pathlib import Path

import pytest

from violet_match import sensitivity
from violet_match.sensitivity import Row, SensitivityError

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "models" / "inductor2.lib"
CASES = ROOT / "tests" / "cases" / "sensitivity"
FREQUENCY = 2.44e9

S11 = Row("s11", "sp.s11_max_db", None, -10.0, "dB")
GAIN = Row("gain", "sp.av_min_db", 12.0, None, "dB")
K = Row("k", "sp.k_min", 1.0, None, stretch=True)
SP_LINE = "sp tt: s11_max_db=-15.68, av_min_db=16.591, s12_max_db=-30.122, k_min=1.5769, amp_imb_db=0, phase_imb_deg=0"


# lscale in the model

def test_lscale_scales_the_series_inductance(tmp_path):
    lines = ["* inductor2 with lscale", f".include {LIB}", ".param rsh_tm2=0.011"]
    for index, scale in enumerate((1, 1.1)):
        lines += [f"x{index} a{index} 0 0 inductor2 w=8e-6 s=2.1e-6 d=128.25e-6 nr_r=5 caps=0 lscale={scale}",
                  f"i{index} 0 a{index} dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"wrdata {tmp_path / 'z.txt'} v(a0) v(a1)", ".endc", ".end"]
    deck = tmp_path / "lscale.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    values = [float(value) for value in (tmp_path / "z.txt").read_text().split()]
    assert len(values) == 5
    nominal, scaled = values[2], values[4]
    assert nominal / (2 * math.pi * FREQUENCY) == pytest.approx(5.7e-9, rel=0.3)
    assert scaled == pytest.approx(1.1 * nominal, rel=1e-3)
    assert values[3] == pytest.approx(values[1], rel=1e-9)


# netlist and config copies

def test_copy_sets_lscale_on_the_two_instances():
    text = (CASES / "ccc_lna.spice").read_text()
    copy = sensitivity.scale_instances(text, ("XLs1", "XLs2"), 0.9)
    changed = [(old, new) for old, new in zip(text.splitlines(), copy.splitlines()) if old != new]
    assert len(copy.splitlines()) == len(text.splitlines())
    assert [old.split()[0] for old, _ in changed] == ["XLs1", "XLs2"]
    assert all(new == old + " lscale=0.9" for old, new in changed)


def test_copy_sets_lscale_after_a_continuation_line():
    text = "* deck\nXLd1 outp vdd vss inductor2\n+ w=8e-06 nr_r=5\nR1 a b 1\n"
    assert sensitivity.scale_instances(text, ("XLd1",), 1.1).splitlines()[2] == "+ w=8e-06 nr_r=5 lscale=1.1"


def test_copy_fails_on_a_missing_instance():
    with pytest.raises(SensitivityError, match="XLd2"):
        sensitivity.scale_instances((CASES / "no_xld2.spice").read_text(), ("XLd1", "XLd2"), 1.1)


def test_copy_fails_on_an_instance_that_is_no_spiral():
    with pytest.raises(SensitivityError, match="XCt"):
        sensitivity.scale_instances((CASES / "ccc_lna.spice").read_text(), ("XCt",), 1.1)


def test_config_copy_changes_only_the_schematic():
    text = (ROOT / "signoff" / "ccc_lna.toml").read_text()
    copy = sensitivity.copy_config(text, "ccc_lna", "build/ccc_lna/sensitivity/ccc_lna_ls_90.spice")
    changed = [line for old, line in zip(text.splitlines(), copy.splitlines()) if old != line]
    assert changed == ['schematic = "build/ccc_lna/sensitivity/ccc_lna_ls_90.spice"']


def test_rows_leave_out_monte_carlo_and_other_benches():
    rows = sensitivity.spec_rows("ccc_lna")
    assert sorted(row.name for row in rows) == ["gain", "idd", "k", "s11", "s12"]
    assert [row.stretch for row in rows if row.name == "k"] == [True]


# judgement

@pytest.mark.parametrize("s11, gain, missed", [(-9.99, 12.5, ["s11"]), (-10.5, 11.99, ["gain"]),
                                               (-10.01, 12.01, []), (-10.0, 12.0, [])])
def test_judge_flags_just_past_the_limits(s11, gain, missed):
    points = [("nominal", "tt", {"sp.s11_max_db": s11, "sp.av_min_db": gain, "sp.k_min": 1.5})]
    assert [miss.row.name for miss in sensitivity.judge([S11, GAIN, K], points)] == missed


def test_judge_honours_the_corners_of_a_row():
    hot = Row("gain_hot", "sp.av_min_db", 12.0, None, "dB", corners=("ss_hot",))
    points = [("nominal", "tt", {"sp.av_min_db": 11.0}), ("nominal", "ss_hot", {"sp.av_min_db": 13.0})]
    assert sensitivity.judge([hot], points) == []


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(SensitivityError, match="av_min_db"):
        sensitivity.judge([GAIN], [("nominal", "tt", {"sp.s11_max_db": -15.0})])


# signoff output

def test_parse_reads_every_figure():
    stdout = SP_LINE + "\nrow s11, met on the schematic: -15.68 dB (at most -10) at tt\nNot a sign-off. Schematic of ccc_lna\n"
    figures = sensitivity.parse(stdout, "sp", "tt")
    assert figures["sp.av_min_db"] == 16.591
    assert len(figures) == 6


@pytest.mark.parametrize("stdout", [
    SP_LINE.replace("16.591", "16,591"),
    SP_LINE.replace("16.591", "nan"),
    "sp tt: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log",
    "Not a sign-off. Schematic of ccc_lna",
    "",
    SP_LINE + "\n" + SP_LINE,
    SP_LINE + "\nsp tt mismatch: s11_max_db=-16..-15",
    SP_LINE.replace("sp tt:", "sp ss_hot:"),
    SP_LINE + "\nrow gain, not measured: 1 of 1 runs gave no value",
])
def test_parse_fails_on_a_garbled_or_missing_line(stdout):
    with pytest.raises(SensitivityError):
        sensitivity.parse(stdout, "sp", "tt")


def test_missing_table_figure_fails():
    figures = sensitivity.parse(SP_LINE.replace(", k_min=1.5769", ""), "sp", "tt")
    with pytest.raises(SensitivityError, match="k_min"):
        sensitivity.check_figures([("nominal", "tt", {"op.idd_ma": 0.9, **figures})])


# closing paragraph

def test_closing_names_both_misses_in_either_order():
    slight = ("L_s x1.1", "ss_hot", {"sp.av_min_db": 11.8})
    worse = ("L_d x0.9", "ss_hot", {"sp.av_min_db": 11.2})
    texts = [sensitivity.closing(sensitivity.judge([GAIN], points)) for points in ([slight, worse], [worse, slight])]
    assert texts[0] == texts[1]
    assert "L_d x0.9 at ss_hot (11.20 dB) and L_s x1.1 at ss_hot (11.80 dB)" in texts[0]


def test_closing_without_a_binding_miss():
    points = [("nominal", "tt", {"sp.av_min_db": 14.0, "sp.k_min": 0.9})]
    text = sensitivity.closing(sensitivity.judge([GAIN, K], points))
    assert text.startswith("No binding row is missed")
    assert "stretch row k" in text


def test_document_marks_a_miss():
    points = [("L_d x0.9", "ss_hot", {"op.idd_ma": 0.8, "sp.s11_max_db": -13.0, "sp.av_min_db": 11.5,
                                      "sp.s12_max_db": -30.0, "sp.k_min": 1.6})]
    rows = [S11, GAIN, K]
    text = sensitivity.document("ccc_lna", rows, points, sensitivity.judge(rows, points), "1234567-dirty")
    assert "     - 11.50 (missed)" in text.splitlines()
    assert "commit 1234567-dirty" in text
    assert "The binding row gain (sp.av_min_db, at least 12 dB) is missed by L_d x0.9 at ss_hot (11.50 dB)." in " ".join(text.split())
