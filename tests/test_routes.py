"""violet_match/routes.py against hand numbers and the Neumann integral of spiral_reference."""

import math

import numpy as np
import pytest

from violet_match import routes, spiral_reference
from violet_match.routes import Segment

UM = 1e-6


def bar(net, x1, y1, x2, y2, width=4.0, thickness=3.0):
    return Segment(net, "TopMetal2", x1, y1, x2, y2, width, thickness)


def neumann(a, b):
    """Filament mutual of the two centre lines, H."""
    ends = [np.array([x, y, 0.0]) * UM for x, y in ((a.x1, a.y1), (a.x2, a.y2), (b.x1, b.y1), (b.x2, b.y2))]
    return float(spiral_reference.filament_mutual(*ends))


# self terms

def test_topmetal2_bar_by_hand():
    # 500 um by 4 um, 3 um thick: 2e-7 * 500e-6 * (ln(1000 / 7) + 0.5 + 7 / 1500)
    # = 1e-10 * (4.9618 + 0.5 + 0.0047) = 546.7 pH
    assert routes.self_inductance(bar("a", 0, 0, 500, 0)) == pytest.approx(546.7e-12, rel=0.02)


def test_direction_does_not_change_the_self_term():
    assert routes.self_inductance(bar("a", 0, 0, 0, 500)) == routes.self_inductance(bar("a", 500, 0, 0, 0))


# mutual terms

def test_antiparallel_bars():
    # 300 um, 20 um apart: 2e-7 * 300e-6 * (asinh(15) - sqrt(1 + 1 / 225) + 1 / 15)
    # = 6e-11 * (3.4023 - 1.0022 + 0.0667) = 148.0 pH, negative for opposite directions
    forward = bar("a", 0, 0, 300, 0)
    backward = bar("b", 300, 20, 0, 20)
    mutual = routes.mutual_inductance(forward, backward)

    assert mutual == pytest.approx(-148.0e-12, rel=0.01)
    assert mutual == pytest.approx(neumann(forward, backward), rel=0.01)
    assert routes.mutual_inductance(backward, forward) == mutual
    assert routes.mutual_inductance(forward, bar("b", 0, 20, 300, 20)) == -mutual


@pytest.mark.parametrize("start, end", [(150, 450), (350, 500), (-200, 100)])
def test_offset_bars_against_neumann(start, end):
    # overlapping, apart along the axis, and sticking out behind
    first = bar("a", 0, 0, 300, 0)
    second = bar("b", start, 20, end, 20)
    assert routes.mutual_inductance(first, second) == pytest.approx(neumann(first, second), rel=0.01)
    assert routes.mutual_inductance(second, first) == routes.mutual_inductance(first, second)


def test_perpendicular_bars_do_not_couple():
    assert routes.mutual_inductance(bar("a", 0, 0, 300, 0), bar("b", 310, 10, 310, 300)) == 0.0


def test_collinear_halves_add_up_to_the_whole_bar():
    # collinear bars are taken at the GMD of their section, so two halves end to end
    # give L(500) = 2 L(250) + 2 M, and a bar with itself gives its own self term
    whole = bar("a", 0, 0, 500, 0)
    first, second = bar("a", 0, 0, 250, 0), bar("a", 250, 0, 500, 0)
    halves = 2 * routes.self_inductance(first) + 2 * routes.mutual_inductance(first, second)
    assert halves == pytest.approx(routes.self_inductance(whole), rel=0.002)
    assert routes.mutual_inductance(whole, whole) == pytest.approx(routes.self_inductance(whole), rel=0.002)


def test_layers_apart_couple_across_their_height():
    # stacked bars: the distance between centre lines is the height between them
    low = Segment("a", "Metal5", 0, 0, 300, 0, 4.0, 0.49, elevation=5.0)
    high = Segment("a", "TopMetal2", 0, 0, 300, 0, 4.0, 3.0, elevation=25.0)
    beside = bar("a", 0, 20, 300, 20)
    assert routes.mutual_inductance(low, high) == pytest.approx(routes.mutual_inductance(bar("a", 0, 0, 300, 0), beside),
                                                                rel=1e-12)


# nets and half circuits

def test_only_long_nets_keep_their_segments():
    segments = [bar("short", 0, 0, 90, 0), bar("long", 0, 50, 60, 50), bar("long", 60, 50, 60, 100)]
    selfs, mutuals = routes.inductances(segments)
    assert [index for index, _ in selfs] == [1, 2]
    assert mutuals == []


def test_half_circuit_of_a_pair_of_parallel_routes():
    # both routes run from their device in +x, 20 um apart: 297.5 pH of their own
    # (2e-7 * 300e-6 * (ln(600 / 7) + 0.5 + 7 / 900)) less 148.0 pH from the partner's
    # opposite current, 149.5 pH
    segments = [bar("outp", 0, 0, 300, 0), bar("outn", 0, 20, 300, 20)]
    assert routes.half_circuit_inductance(segments, "outp", "outn") == pytest.approx(149.5e-12, rel=0.01)


def test_half_circuit_counts_its_own_mutuals_twice():
    segments = [bar("outp", 0, 0, 250, 0), bar("outp", 250, 0, 500, 0)]
    alone = [bar("outp", 0, 0, 500, 0), bar("outn", 0, 1000, 0, 1300)]
    assert routes.half_circuit_inductance(segments + alone[1:], "outp", "outn") == \
        pytest.approx(routes.half_circuit_inductance(alone, "outp", "outn"), rel=0.002)


def test_half_circuit_needs_both_nets():
    with pytest.raises(ValueError, match="outn"):
        routes.half_circuit_inductance([bar("outp", 0, 0, 300, 0)], "outp", "outn")


# bad segments

@pytest.mark.parametrize("corners, width, message", [
    ((0, 0, 100, 100), 4.0, "axis"),
    ((10, 10, 10, 10), 4.0, "zero length"),
    ((0, 0, 100, 0), 0.0, "positive"),
    ((0, 0, 100, 0), -1.0, "positive"),
    ((0, 0, math.nan, 0), 4.0, "not a number"),
])
def test_bad_segments(corners, width, message):
    with pytest.raises(ValueError, match=message):
        Segment("a", "TopMetal2", *corners, width, 3.0)
