# Playback tests

import math

import pytest

from zupathcheck import fit, playback
from zupathcheck.liberty import TABLES
from zupathcheck.fit import FitError


def row(ratio=0.5, klass="inverting", cell="INVx1_ASAP7_75t_R", pin="A", when="", model=10.0, ngspice=10.0,
        pct=5.0, ps=2.0):
    return {"cell": cell, "pin": pin, "output": "Y", "when": when, "edge": "rise", "klass": klass,
            "quantity": "delay", "slew_ps": 40.0, "load_ff": 2.0, "model_ps": model, "ngspice_ps": ngspice,
            "error_ps": model - ngspice, "error_pct": 100 * (model - ngspice) / ngspice,
            "bound_pct": pct, "bound_ps": ps, "ratio": ratio}


# Bound

@pytest.mark.parametrize("model, ngspice, ok", [
    (105.0, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (12.0, 10.0, True), (12.01, 10.0, False), (7.99, 10.0, False),
])
def test_arc_bound_edges(model, ngspice, ok):
    print(f"model {model} ps against ngspice {ngspice} ps: {'within' if ok else 'miss'}")
    assert playback.within(model, ngspice, fit.BOUND_PCT, fit.BOUND_PS) is ok


def test_class_bound_edges():
    assert playback.within(110.0, 100.0, 10.0, 4.0)
    assert not playback.within(110.01, 100.0, 10.0, 4.0)
    assert playback.within(14.0, 10.0, 10.0, 4.0)
    assert not playback.within(14.01, 10.0, 10.0, 4.0)


# Worst picks

@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_largest_ratio_in_either_order(order):
    rows = [row(0.4, pin="A"), row(0.9, pin="B")]
    if order:
        rows.reverse()
    assert playback.worst(rows)["pin"] == "B"


def test_worst_needs_a_row():
    with pytest.raises(FitError, match="no playback row"):
        playback.worst([])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_class_picks_within_each_class(order):
    rows = [row(0.3, "inverting", pin="A"), row(0.8, "inverting", pin="B"),
            row(0.6, "buffering", cell="BUFx8_ASAP7_75t_R"), row(0.2, "buffering", cell="BUFx4_ASAP7_75t_R")]
    if order:
        rows.reverse()
    worst = playback.worst_by_class(rows)
    assert worst["inverting"]["pin"] == "B"
    assert worst["buffering"]["cell"] == "BUFx8_ASAP7_75t_R"
    assert sorted(worst) == ["buffering", "inverting"]


def test_an_arc_with_one_row_past_its_bound_misses():
    rows = [row(0.2, pin="A", model=10.0, ngspice=10.0), row(1.01, pin="A", model=12.02, ngspice=10.0),
            row(0.9, pin="B", model=11.8, ngspice=10.0)]
    verdicts = playback.verdicts(rows)
    assert verdicts[("INVx1_ASAP7_75t_R", "A", "Y", "")][1] is False
    assert verdicts[("INVx1_ASAP7_75t_R", "B", "Y", "")][1] is True


def test_side_states_are_arcs_of_their_own():
    rows = [row(1.5, pin="B", when="A1 * A2", model=13.0), row(0.1, pin="B", when="!A1 * A2")]
    verdicts = playback.verdicts(rows)
    assert verdicts[("INVx1_ASAP7_75t_R", "B", "Y", "A1 * A2")][1] is False
    assert verdicts[("INVx1_ASAP7_75t_R", "B", "Y", "!A1 * A2")][1] is True


# Comparison

def model(klass="inverting", intrinsic=4.0, resistance=3.0):
    return fit.EdgeModel("INVx1_ASAP7_75t_R", "A", "Y", "", "negative_unate", "fall", klass,
                         intrinsic, resistance, 0.3, 0.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0,
                         2.0, 6.0, 0.1, 0.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 10.0, 0.25)


def test_compare_takes_the_edge_tables_and_the_class_bound():
    measured = {(10.0, 2.0): {"cell_fall": 10.0, "fall_transition": 14.0, "cell_rise": 99.0,
                              "rise_transition": 99.0}}
    rows = playback.compare(model(), measured, bounds={"inverting": (10.0, 4.0)})
    delay, slew = rows
    assert delay["quantity"] == "delay" and delay["ngspice_ps"] == 10.0
    assert delay["model_ps"] == pytest.approx(4.0 + 3.0 * 2.0)
    assert slew["model_ps"] == pytest.approx(2.0 + 6.0 * 2.0)
    assert (delay["bound_pct"], delay["bound_ps"]) == (10.0, 4.0)


def test_compare_scales_library_units():
    measured = {(0.01, 0.002): {"cell_fall": 0.012, "fall_transition": 0.014}}
    delay, _ = playback.compare(model(), measured, time_ps=1000.0, cap_ff=1000.0)
    assert delay["slew_ps"] == pytest.approx(10.0) and delay["load_ff"] == pytest.approx(2.0)
    assert delay["ngspice_ps"] == pytest.approx(12.0)
    assert delay["error_ps"] == pytest.approx(-2.0)


def test_compare_refuses_a_value_that_is_not_finite():
    with pytest.raises(FitError, match="not finite"):
        playback.compare(model(), {(10.0, 2.0): {"cell_fall": math.nan, "fall_transition": 14.0}})


def test_compare_refuses_a_class_bound_above_the_limit():
    with pytest.raises(FitError, match="wider than"):
        playback.compare(model(), {(10.0, 2.0): {"cell_fall": 10.0, "fall_transition": 14.0}},
                         bounds={"inverting": (12.0, 4.0)})


# Points

def arc_table(slews, loads, transition):
    return {"index_1": slews, "index_2": loads,
            "rise_transition": [[transition(s, c) for c in loads] for s in slews],
            "fall_transition": [[0.9 * transition(s, c) for c in loads] for s in slews]}


def test_points_are_the_midpoints_of_both_axes():
    arc = arc_table([2.0, 5.0, 20.0, 80.0], [0.25, 1.0, 4.0], lambda s, c: s + c)
    points = playback.points(arc)
    slews = sorted({s for s, _ in points})
    loads = sorted({c for _, c in points})
    print(f"playback slews {slews}, loads {loads}")
    assert slews == pytest.approx([10.0 ** 0.5, 10.0, 40.0]) and loads == pytest.approx([0.5, 2.0])
    assert len(points) == 6
    assert not set(points) & {(s, c) for s in arc["index_1"] for c in arc["index_2"]}


def test_points_stay_within_the_design_rule_range():
    arc = arc_table([2.0, 5.0, 320.0], [0.23, 0.72, 46.08], lambda s, c: s + c)
    points = playback.points(arc)
    assert min(s for s, _ in points) > 2.0 and max(s for s, _ in points) < 320.0
    assert min(c for _, c in points) > 0.23 and max(c for _, c in points) < 46.08


# Midpoints of the grid run

def timing_table(slews, loads, transition):
    return {"related_pin": "A", "output": "Y", **arc_table(slews, loads, transition)}


def midpoint_entry(arc, values=None):
    points = playback.points(arc)
    return {"index_1": arc["index_1"], "index_2": arc["index_2"],
            "points": [[s, c, values or {name: s + c for name in TABLES}] for s, c in points]}


def test_midpoints_are_read_on_the_written_axes():
    arc = timing_table([5.0, 20.0, 80.0], [1.0, 4.0], lambda s, c: s + c)
    found = playback.measured_midpoints(midpoint_entry(arc), arc)
    assert found[(10.0, 2.0)]["cell_rise"] == pytest.approx(12.0)


def test_midpoints_on_other_axes_are_refused():
    arc = timing_table([5.0, 20.0, 80.0], [1.0, 4.0], lambda s, c: s + c)
    entry = midpoint_entry(arc_table([5.0, 20.0, 80.0], [1.0, 3.0], lambda s, c: s + c))
    with pytest.raises(FitError, match="other axes"):
        playback.measured_midpoints(entry, arc)


@pytest.mark.parametrize("values", [{"cell_rise": 1.0}, {name: float("nan") for name in TABLES}])
def test_garbled_midpoint_is_refused(values):
    arc = timing_table([5.0, 20.0, 80.0], [1.0, 4.0], lambda s, c: s + c)
    with pytest.raises(FitError, match="lacks"):
        playback.measured_midpoints(midpoint_entry(arc, values), arc)
