# Index grid tests

import math

import numpy as np
import pytest

from zupathcheck import grid
from zupathcheck.grid import GridError

SLEWS = [5.0, 10.0, 20.0]
LOADS = [1.0, 2.0, 4.0, 8.0]


def curved(slew, load):
    return 3 * slew + 7 * load + 0.5 * slew * load + slew * slew


def flat(slew, load):
    return 2 + 3 * slew + 5 * load + 0.5 * slew * load


def table_of(function, slews=SLEWS, loads=LOADS):
    return np.array([[function(s, c) for c in loads] for s in slews])


def bilinear(s0, s1, c0, c1, function, slew, load):
    """Bilinear value from the four corners of one cell, written out term by term."""
    u = (slew - s0) / (s1 - s0)
    v = (load - c0) / (c1 - c0)
    return (function(s0, c0) * (1 - u) * (1 - v) + function(s1, c0) * u * (1 - v)
            + function(s0, c1) * (1 - u) * v + function(s1, c1) * u * v)


# Interpolation

def test_corners_all_differ():
    values = table_of(curved).flatten()
    assert len(set(values)) == values.size


def test_on_grid_points_are_exact():
    table = table_of(curved)
    for slew in SLEWS:
        for load in LOADS:
            assert grid.interpolate(SLEWS, LOADS, table, slew, load) == pytest.approx(curved(slew, load), abs=1e-12)


@pytest.mark.parametrize("slew, load, cell", [
    (7.0, 3.0, (5.0, 10.0, 2.0, 4.0)),
    (15.0, 1.5, (10.0, 20.0, 1.0, 2.0)),
    (6.0, 6.5, (5.0, 10.0, 4.0, 8.0)),
    (17.0, 5.0, (10.0, 20.0, 4.0, 8.0)),
], ids=["inner", "last-slew-interval", "last-load-interval", "last-in-both"])
def test_off_grid_in_both_axes(slew, load, cell):
    got = grid.interpolate(SLEWS, LOADS, table_of(curved), slew, load)
    assert got == pytest.approx(bilinear(*cell, curved, slew, load), rel=1e-12)

    # Check the known error of the squared slew term, (s - s0)(s1 - s)
    s0, s1 = cell[0], cell[1]
    assert got - curved(slew, load) == pytest.approx((slew - s0) * (s1 - slew), rel=1e-9)


@pytest.mark.parametrize("slew, load, cell", [
    (30.0, 12.0, (10.0, 20.0, 4.0, 8.0)),
    (25.0, 3.0, (10.0, 20.0, 2.0, 4.0)),
    (2.0, 0.5, (5.0, 10.0, 1.0, 2.0)),
], ids=["past-both", "past-slew", "below-both"])
def test_beyond_the_index_extends_straight_lines(slew, load, cell):
    got = grid.interpolate(SLEWS, LOADS, table_of(curved), slew, load)
    assert got == pytest.approx(bilinear(*cell, curved, slew, load), rel=1e-12)


@pytest.mark.parametrize("shape", [(4, 3), (3, 3), (12,)])
def test_table_that_does_not_fit_is_refused(shape):
    with pytest.raises(GridError, match="does not fit"):
        grid.interpolate(SLEWS, LOADS, np.ones(shape), 7.0, 3.0)


def test_garbled_table_is_refused():
    with pytest.raises(ValueError):
        grid.interpolate(SLEWS, LOADS, [["x"] * 4] * 3, 7.0, 3.0)


# Miss bound

@pytest.mark.parametrize("predicted, simulated, missed", [
    (102.51, 100.0, True), (102.49, 100.0, False),
    (97.49, 100.0, True), (97.51, 100.0, False),
    (11.01, 10.0, True), (10.99, 10.0, False),
    (8.99, 10.0, True), (9.01, 10.0, False),
], ids=["pct-over", "pct-inside", "pct-under", "pct-inside-under",
        "floor-over", "floor-inside", "floor-under", "floor-inside-under"])
def test_miss_bound(predicted, simulated, missed):
    assert (grid.miss(predicted, simulated) > 0) is missed


# Midpoint checks

def midpoint_values(function, slews=SLEWS, loads=LOADS):
    return {(math.sqrt(a * b), math.sqrt(c * d)): {"cell_rise": function(math.sqrt(a * b), math.sqrt(c * d))}
            for a, b in zip(slews, slews[1:]) for c, d in zip(loads, loads[1:])}


def test_bilinear_table_has_no_misses():
    measured = midpoint_values(flat)
    assert grid.midpoint_misses(SLEWS, LOADS, {"cell_rise": table_of(flat)}, measured) == []


def test_planted_miss_is_found():
    measured = midpoint_values(flat)
    point = (math.sqrt(10.0 * 20.0), math.sqrt(2.0 * 4.0))
    truth = flat(*point)
    measured[point]["cell_rise"] = truth + 5.0
    found = grid.midpoint_misses(SLEWS, LOADS, {"cell_rise": table_of(flat)}, measured)
    assert len(found) == 1
    slew, load, name, predicted, simulated = found[0]
    assert (slew, load, name) == (*point, "cell_rise")
    assert predicted == pytest.approx(truth) and simulated == truth + 5.0


def test_unsimulated_midpoint_is_refused():
    measured = midpoint_values(flat)
    del measured[(math.sqrt(5.0 * 10.0), math.sqrt(4.0 * 8.0))]
    with pytest.raises(GridError, match="was not simulated"):
        grid.midpoint_misses(SLEWS, LOADS, {"cell_rise": table_of(flat)}, measured)


def test_nan_simulation_is_not_a_pass():
    measured = midpoint_values(flat)
    measured[(math.sqrt(5.0 * 10.0), math.sqrt(1.0 * 2.0))]["cell_rise"] = float("nan")
    with pytest.raises(GridError):
        grid.midpoint_misses(SLEWS, LOADS, {"cell_rise": table_of(flat)}, measured)


def test_single_value_axis_cannot_pass():
    table = np.array([[flat(s, 1.0)] for s in SLEWS])
    with pytest.raises(GridError):
        grid.midpoint_misses(SLEWS, [1.0], {"cell_rise": table}, {})


# Axes

def test_refined_axes_take_the_missed_midpoints():
    misses = [(7.0, 3.0, "cell_rise", 1.0, 2.0), (7.0, 6.0, "cell_fall", 1.0, 2.0)]
    slews, loads = grid.refined_axes(SLEWS, LOADS, misses)
    assert slews == [5.0, 7.0, 10.0, 20.0]
    assert loads == [1.0, 2.0, 3.0, 4.0, 6.0, 8.0]


def test_reference_slew_is_placed_in_order():
    assert grid.slew_axis([20, 5, 10], 12.5, 20.0) == [5.0, 10.0, 12.5, 20.0]
    assert grid.slew_axis([5, 10, 20], 2.0, 40.0) == [2.0, 5.0, 10.0, 20.0, 40.0]


def test_reference_slew_already_present_is_not_repeated():
    assert grid.slew_axis([5.0, 10.0, 20.0], 10.0, 20.0) == [5.0, 10.0, 20.0]
    assert grid.slew_axis([5.0, 10.0, 20.0], 10.0 * (1 + 1e-9), 20.0) == [5.0, 10.0, 20.0]


@pytest.mark.parametrize("top, axis", [(320.0, [5.0, 10.0, 12.0, 160.0, 320.0]),
                                       (319.9, [5.0, 10.0, 12.0, 160.0, 319.9]),
                                       (320.1, [5.0, 10.0, 12.0, 160.0, 320.0, 320.1])],
                         ids=["at-max-transition", "just-under", "just-over"])
def test_slew_axis_ends_at_max_transition(top, axis):
    assert grid.slew_axis([5.0, 10.0, 160.0, 320.0], 12.0, top) == pytest.approx(axis)


def test_reference_slew_past_max_transition_is_refused():
    with pytest.raises(GridError, match="past the slew axis top"):
        grid.slew_axis([5.0, 320.0], 320.5, 320.0)


@pytest.mark.parametrize("first, axis", [(2.0, [2.0, 5.0, 10.0, 320.0]), (4.99, [4.99, 5.0, 10.0, 320.0]),
                                         (5.0, [5.0, 10.0, 320.0]), (6.0, [5.0, 10.0, 320.0])],
                         ids=["under", "just-under", "at", "over"])
def test_first_slew_starts_the_axis_only_below_the_kit(first, axis):
    assert grid.slew_axis([5.0, 10.0, 320.0], 10.0, 320.0, first) == pytest.approx(axis)


@pytest.mark.parametrize("first", [0.0, -1.0, 320.0])
def test_first_slew_outside_the_axis_is_refused(first):
    with pytest.raises(GridError, match="first slew"):
        grid.slew_axis([5.0, 10.0, 320.0], 10.0, 320.0, first)


@pytest.mark.parametrize("order", [1, -1])
def test_first_slew_is_set_by_the_smaller_transition(order):
    transitions = [(2.83, "INVx1 A rise_transition"), (3.43, "INVx1 A fall_transition")][::order]
    first, label = grid.first_slew(transitions)
    print(f"first slew {first:g} set by {label}")
    assert first == 2.8 and label == "INVx1 A rise_transition"


@pytest.mark.parametrize("smallest, first", [(2.83, 2.8), (2.8, 2.8), (2.799, 2.7), (0.855, 0.85), (12.4, 12.0)])
def test_first_slew_is_rounded_down_to_two_digits(smallest, first):
    assert grid.first_slew([(smallest, "a"), (3 * smallest, "b")])[0] == pytest.approx(first)


@pytest.mark.parametrize("transitions", [[], [(float("nan"), "a")], [(3.0, "a"), (0.0, "b")], [(-2.0, "a")]],
                         ids=["none", "nan", "zero", "negative"])
def test_first_slew_needs_positive_transitions(transitions):
    with pytest.raises(GridError):
        grid.first_slew(transitions)


@pytest.mark.parametrize("smallest, first", [(0.2467, 0.24), (0.2355, 0.23), (0.24, 0.24), (1.999, 1.9),
                                             (0.0805, 0.08)])
def test_first_load_is_the_smallest_pin_rounded_down(smallest, first):
    assert grid.first_load([3 * smallest, smallest, 2 * smallest]) == pytest.approx(first)
    assert grid.first_load([smallest, 2.5]) == pytest.approx(first)


@pytest.mark.parametrize("values", [[], [0.0, 0.3], [float("nan")], [-0.1, 0.2]])
def test_first_load_needs_positive_pins(values):
    with pytest.raises(GridError):
        grid.first_load(values)


def test_load_axis_starts_at_the_first_load():
    assert grid.load_axis([0.72, 1.44, 46.08], 0.24, 46.08) == [0.24, 0.72, 1.44, 46.08]
    assert grid.load_axis([5.76, 368.64], 0.24, 368.64) == pytest.approx([0.24, 1.1758, 5.76, 368.64], rel=1e-4)
    assert grid.load_axis([0.72, 1.44], 0.72, 1.44) == [0.72, 1.44]
    assert grid.load_axis([0.72, 1.44], 0.9, 1.44) == [0.72, 1.44]


@pytest.mark.parametrize("top, axis", [(46.08, [0.23, 0.72, 23.04, 46.08]), (46.0, [0.23, 0.72, 23.04, 46.0]),
                                       (46.2, [0.23, 0.72, 23.04, 46.08, 46.2])],
                         ids=["at-max-capacitance", "just-under", "just-over"])
def test_load_axis_ends_at_max_capacitance(top, axis):
    assert grid.load_axis([0.72, 23.04, 46.08], 0.23, top) == pytest.approx(axis)


@pytest.mark.parametrize("first, axis", [
    (0.18, [0.18, 0.72, 1.44]),
    (0.1799, [0.1799, 0.3599, 0.72, 1.44]),
    (0.25, [0.25, 1.2, 5.76, 11.52]),
], ids=["a-factor-4-apart", "just-past-4", "BUFx8_L"])
def test_wide_first_interval_gets_its_geometric_midpoint(first, axis):
    kit_loads = [0.72, 1.44] if first < 0.2 else [5.76, 11.52]
    found = grid.load_axis(kit_loads, first, kit_loads[-1])
    print(found)
    assert found == pytest.approx(axis, rel=1e-4)


def test_first_load_past_max_capacitance_is_refused():
    with pytest.raises(GridError, match="first load"):
        grid.load_axis([0.72, 46.08], 46.08, 46.08)


def test_rounding_never_lands_on_the_wrong_side():
    smallest = 0.23 * (1 - 4e-13)
    assert grid.first_load([smallest, 0.5]) <= smallest
    transition = 2.3 * (1 - 4e-13)
    assert grid.first_slew([(transition, "a")])[0] <= transition
    print(f"first load {grid.first_load([smallest]):g}, first slew {grid.first_slew([(transition, 'a')])[0]:g}")


def test_midpoints_are_geometric_means():
    assert grid.midpoints([1.0, 4.0, 16.0, 25.0]) == pytest.approx([2.0, 8.0, 20.0])
