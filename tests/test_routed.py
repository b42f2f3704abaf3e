"""violet_match/benches/routed.py: judging the sp figures of the netlist with its route inductors."""

from pathlib import Path

import pytest

from violet_match.benches import BenchDataError, routed

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ccc_lna.toml"


def good(spec, **changes):
    """Figures that hold every sp row at every corner, with some replaced as {corner: {figure: value}}."""
    figures = {corner.name: {"av_min_db": 14.0, "s11_max_db": -15.0, "s12_max_db": -30.0} for corner in spec.corners}
    for corner, values in changes.items():
        figures[corner].update(values)
    return figures


def test_all_held(spec):
    assert routed.judge(good(spec), spec) == []


@pytest.mark.parametrize("figure, inside, outside, row", [
    ("av_min_db", 12.001, 11.999, "gain"),
    ("s11_max_db", -10.001, -9.999, "s11"),
    ("s12_max_db", -25.001, -24.999, "s12"),
])
def test_just_past_each_limit(spec, figure, inside, outside, row):
    assert routed.judge(good(spec, ss_hot={figure: inside}), spec) == []
    found = routed.judge(good(spec, ss_hot={figure: outside}), spec)
    assert [(name, corner, held) for name, corner, _, _, held in found] == [(row, "ss_hot", False)]


@pytest.mark.parametrize("first, second", [("ss_hot", "ss_hot_bcs"), ("ss_hot_bcs", "ss_hot")])
def test_worst_corner_first_in_either_order(spec, first, second):
    # the larger miss is listed first whichever corner holds it
    found = routed.judge(good(spec, **{first: {"av_min_db": 11.0}, second: {"av_min_db": 11.5}}), spec)
    assert [corner for _, corner, _, _, _ in found] == [first, second]


def test_pending_row_is_held(spec):
    found = routed.judge(good(spec, ss_hot={"av_min_db": 10.6}), spec, pending=["ccc_lna:spec:gain*"])
    assert [(name, held) for name, _, _, _, held in found] == [("gain", True)]
    found = routed.judge(good(spec, ss_hot={"av_min_db": 10.6}), spec, pending=["ccc_lna:spec:s11"])
    assert [(name, held) for name, _, _, _, held in found] == [("gain", False)]


def test_missing_figure_fails(spec):
    figures = good(spec)
    del figures["ff_hot_wcs"]["s11_max_db"]
    with pytest.raises(BenchDataError, match="s11_max_db at ff_hot_wcs"):
        routed.judge(figures, spec)
    del figures["tt"]
    with pytest.raises(BenchDataError, match="at tt"):
        routed.judge(figures, spec)


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\n\nccc_lna:spec:gain    missed after extraction\nccc_lna:lef  not built\n")
    assert routed.pending_keys(path) == ["ccc_lna:spec:gain", "ccc_lna:lef"]


def test_missing_netlist_cannot_run(tmp_path, capsys):
    assert routed.main([str(SPEC), str(tmp_path / "none.spice"), "--runs", str(tmp_path / "runs")]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_missing_pending_list_cannot_run(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ccc_lna inp inn outp outn ibias vdd vss\n.ends\n")
    assert routed.main([str(SPEC), str(netlist), "--pending", str(tmp_path / "none"),
                        "--runs", str(tmp_path / "runs")]) == 2
