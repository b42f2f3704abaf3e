"""violet_match/benches/gain_peak.py on a tank whose peak is known by hand."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from violet_match.benches import BenchDataError, gain_peak

CASE = Path(__file__).resolve().parent / "cases" / "gain_peak"

# A parallel RLC tank peaks at 1/(2 pi sqrt(LC)) = 1/(2 pi sqrt(6 nH x 0.7 pF)) = 2.4558 GHz, where it
# is 1 kohm. Each side then gives 1 mS x 1 kohm times the input in opposite signs, so the
# differential output is twice the input, 20 log10(2) = 6.021 dB.
PEAK = 1 / (2 * math.pi * math.sqrt(6e-9 * 0.7e-12))


def case_folder(tmp_path, edit=None):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    if edit:
        deck = folder / "run.sp"
        deck.write_text(edit(deck.read_text()))
    return folder


def test_tank_peak_by_hand(tmp_path):
    frequency, gain = gain_peak.run(case_folder(tmp_path))
    assert PEAK == pytest.approx(2.4558e9, rel=1e-4)
    assert frequency == pytest.approx(PEAK, rel=2e-4)
    assert gain == pytest.approx(6.021, abs=0.01)


def test_peak_between_points_in_either_direction():
    frequency = np.linspace(2.0e9, 3.0e9, 11)
    for centre in (2.43e9, 2.47e9):
        response = 1 / (1 + 1j * 4 * (frequency / centre - centre / frequency))
        pins = {"inp": np.ones(11), "inn": np.zeros(11), "outp": response, "outn": np.zeros(11)}
        found, gain = gain_peak.peak(frequency, pins)
        assert found == pytest.approx(centre, rel=0.005)
        assert gain == pytest.approx(0.0, abs=0.1)


def test_peak_at_the_edge_fails(tmp_path):
    folder = case_folder(tmp_path, lambda text: text.replace("l_outp outp 0 6n", "l_outp outp 0 60n")
                         .replace("l_outn outn 0 6n", "l_outn outn 0 60n"))
    with pytest.raises(BenchDataError, match="edge of the sweep"):
        gain_peak.run(folder)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("wrdata sp_a_diff.txt", "wrdata other.txt"), "no single ac sweep"),
    (lambda text: text.replace("ac lin 33", "* ac lin 33"), "no single ac sweep"),
    (lambda text: text.replace("c_outp outp 0 0.7p", "c_outp outp 0 garbled"), "ngspice failed"),
    (lambda text: text.replace("vinp inp 0 dc 0 ac 0.5", "vinp inp 0 dc 0 ac 0.5 180"), "no input voltage"),
], ids=["no sweep written", "no ac line", "garbled element", "no differential input"])
def test_broken_deck_fails(tmp_path, edit, words):
    with pytest.raises(BenchDataError, match=words):
        gain_peak.run(case_folder(tmp_path, edit))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchDataError, match="no run.sp"):
        gain_peak.run(tmp_path)
    assert gain_peak.main([str(tmp_path)]) == 2


def test_higher_of_two_peaks_in_either_order():
    frequency = np.linspace(2.0e9, 3.0e9, 201)

    def bump(centre, height):
        return height / (1 + 1j * 20 * (frequency / centre - centre / frequency))
    for low, high in ((1.0, 2.0), (2.0, 1.0)):
        response = bump(2.2e9, low) + bump(2.8e9, high)
        pins = {"inp": np.ones(201), "inn": np.zeros(201), "outp": response, "outn": np.zeros(201)}
        found, _ = gain_peak.peak(frequency, pins)
        assert found == pytest.approx(2.2e9 if low > high else 2.8e9, rel=0.01)
