# Characterisation helper tests

import json
from types import SimpleNamespace

import pytest

from zupathcheck import characterise as flow
from zupathcheck.characterise import CharacteriseError
from zupathcheck.decks import ARC_FIELDS, CHARGE_FIELDS, Thresholds
from zupathcheck.logic import Arc

VDD = 0.7
TH = Thresholds(vdd=VDD, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                slew_low_rise=0.1, slew_high_rise=0.9, slew_low_fall=0.1, slew_high_fall=0.9, derate=1.0,
                drive=None)


def scripted(results):
    """A simulate function that returns the given (output slew, load) pairs in turn and logs its calls."""
    calls = []

    def simulate(slew, cstd):
        calls.append((slew, cstd))
        return results[len(calls) - 1]

    return simulate, calls


# Reference slew

SETTLING = [(12.0, 1.0), (12.5, 1.05), (12.55, 1.052)]


def test_reference_settles_and_counts_runs():
    simulate, calls = scripted(SETTLING + [(99.0, 9.0)])
    found = flow.solve_reference(simulate, 10.0, runs=5, tolerance=0.01)
    assert calls == [(10.0, 0.0), (12.0, 1.0), (12.5, 1.05)]
    assert (found["slew"], found["cstd"], found["runs"]) == (12.5, 1.052, 3)
    assert len(found["history"]) == 3


def test_reference_settles_at_the_last_run():
    simulate, _ = scripted(SETTLING)
    assert flow.solve_reference(simulate, 10.0, runs=3, tolerance=0.01)["runs"] == 3


def test_reference_one_run_short_is_refused():
    simulate, _ = scripted(SETTLING)
    with pytest.raises(CharacteriseError, match="did not settle within 2 runs"):
        flow.solve_reference(simulate, 10.0, runs=2, tolerance=0.01)


# A 1% tolerance on 12.5 and 1.05, with margins that hold on either the old or new value
@pytest.mark.parametrize("last, settles", [
    ((12.61, 1.059), True),
    ((12.64, 1.059), False),
    ((12.61, 1.0625), False),
    ((12.39, 1.041), True),
    ((12.36, 1.041), False),
    ((12.39, 1.0375), False),
], ids=["inside", "slew-past", "load-past", "inside-below", "slew-past-below", "load-past-below"])
def test_reference_tolerance_bound(last, settles):
    simulate, _ = scripted([(12.0, 1.0), (12.5, 1.05), last])
    if settles:
        assert flow.solve_reference(simulate, 10.0, runs=3, tolerance=0.01)["runs"] == 3
    else:
        with pytest.raises(CharacteriseError, match="did not settle"):
            flow.solve_reference(simulate, 10.0, runs=3, tolerance=0.01)


@pytest.mark.parametrize("result", [(0.0, 1.0), (12.0, 0.0), (-12.0, 1.0), (12.0, -1.0), (float("nan"), 1.0)],
                         ids=["zero-slew", "zero-load", "negative-slew", "negative-load", "nan-slew"])
def test_reference_non_positive_is_refused(result):
    simulate, _ = scripted([(12.0, 1.0), result])
    with pytest.raises(CharacteriseError, match="reference run 2"):
        flow.solve_reference(simulate, 10.0, runs=5, tolerance=0.01)


# Largest side state

A1_LOW = Arc("OAI21xp5_ASAP7_75t_R", "B", "Y", (("A1", 0), ("A2", 1)), "negative_unate")
A1_HIGH = Arc("OAI21xp5_ASAP7_75t_R", "B", "Y", (("A1", 1), ("A2", 1)), "negative_unate")


def caps(rise_ff, fall_ff, rise_swing_ff, fall_swing_ff):
    """Written values, with a far window 10% over them."""
    return {"rise": rise_ff * 1e-15, "fall": fall_ff * 1e-15,
            "rise_far": rise_ff * 1.1e-15, "fall_far": fall_ff * 1.1e-15,
            "rise_swing": rise_swing_ff * 1e-15, "fall_swing": fall_swing_ff * 1e-15}


@pytest.mark.parametrize("order", [1, -1], ids=["first-larger-fall", "second-larger-fall"])
def test_largest_side_state_per_edge(order):
    measured = [(A1_LOW, caps(0.50, 0.64, 0.60, 0.80)), (A1_HIGH, caps(0.56, 0.58, 0.70, 0.72))][::order]
    pins = flow.largest_side_states("OAI21xp5_ASAP7_75t_R", measured, standard_load_ff=2.0)
    assert sorted(pins) == [("B", "fall"), ("B", "rise")]

    rise, fall = pins[("B", "rise")], pins[("B", "fall")]
    assert rise["side_state"] == "A1 * A2" and fall["side_state"] == "!A1 * A2"
    assert rise["cap_ff"] == pytest.approx(0.56) and fall["cap_ff"] == pytest.approx(0.64)
    assert rise["cap_std_loads"] == pytest.approx(0.56 / 2.0) and fall["cap_std_loads"] == pytest.approx(0.32)
    assert rise["whole_swing_ff"] == pytest.approx(0.70) and rise["ratio"] == pytest.approx(0.70 / 0.56)
    assert fall["ratio"] == pytest.approx(0.80 / 0.64)


def test_single_input_side_state_is_a_dash():
    arc = Arc("INVx1_ASAP7_75t_R", "A", "Y", (), "negative_unate")
    pins = flow.largest_side_states("INVx1_ASAP7_75t_R", [(arc, caps(0.5, 0.6, 0.7, 0.8))], 2.0)
    assert {row["side_state"] for row in pins.values()} == {"-"}


@pytest.mark.parametrize("bad", [(0.0, 0.6), (0.5, -0.01), (float("nan"), 0.6)], ids=["zero", "negative", "nan"])
def test_non_positive_capacitance_is_refused(bad):
    measured = [(A1_LOW, caps(0.5, 0.6, 0.7, 0.8)), (A1_HIGH, caps(*bad, 0.7, 0.8))]
    with pytest.raises(CharacteriseError, match="is not positive"):
        flow.largest_side_states("OAI21xp5_ASAP7_75t_R", measured, 2.0)


# Charge to capacitance

def charge_row(rise, fall, rise_swing, fall_swing, rise_far=None, fall_far=None):
    """Charges to the delay threshold, over the whole swing and to the far slew threshold; the far window
    defaults to the delay window's capacitance (0.9 / 0.5 of its charge)."""
    rise_far = rise * 1.8 if rise_far is None else rise_far
    fall_far = fall * 1.8 if fall_far is None else fall_far
    return (rise, fall, rise_swing, fall_swing, rise_far, fall_far, 0.0, VDD)


def test_each_window_divides_by_its_own_step():
    # 0.35 V to the delay threshold, 0.63 V to the far slew threshold, 0.7 V over the whole swing
    found = flow.charge_capacitance(charge_row(-0.35e-15, 0.42e-15, -0.84e-15, 0.91e-15, -0.756e-15, 0.819e-15), TH)
    assert found["rise"] == pytest.approx(1e-15, rel=1e-12)
    assert found["fall"] == pytest.approx(1.2e-15, rel=1e-12)
    assert found["rise_far"] == pytest.approx(1.2e-15, rel=1e-12)
    assert found["fall_far"] == pytest.approx(1.3e-15, rel=1e-12)
    assert found["rise_swing"] == pytest.approx(1.2e-15, rel=1e-12)
    assert found["fall_swing"] == pytest.approx(1.3e-15, rel=1e-12)


def test_written_value_is_the_delay_window_whatever_the_far_window():
    for far in (0.9, 1.3):
        row = charge_row(-0.35e-15, 0.35e-15, -0.7e-15, 0.7e-15, -0.63e-15 * far, 0.63e-15 * far)
        found = flow.charge_capacitance(row, TH)
        assert found["rise"] == pytest.approx(1e-15, rel=1e-12)
        assert found["fall"] == pytest.approx(1e-15, rel=1e-12)
        assert found["rise_far"] == pytest.approx(far * 1e-15, rel=1e-12)


def test_fall_charge_sign():
    found = flow.charge_capacitance(charge_row(-0.35e-15, 0.42e-15, -0.7e-15, 0.7e-15), TH)
    assert found["fall"] == pytest.approx(0.42e-15 / 0.35, rel=1e-12)


def test_uneven_thresholds_use_the_swing_to_each_threshold():
    # Delay thresholds of 40% and 30%, and far slew thresholds of 80% on a rise and 30% on a fall
    th = Thresholds(vdd=VDD, input_rise=0.4, input_fall=0.3, output_rise=0.5, output_fall=0.5,
                    slew_low_rise=0.2, slew_high_rise=0.8, slew_low_fall=0.3, slew_high_fall=0.7, derate=1.0,
                    drive=None)
    found = flow.charge_capacitance(charge_row(-0.28e-15, 0.49e-15, -0.7e-15, 0.7e-15, -0.56e-15, 0.49e-15), th)
    for name in ("rise", "fall", "rise_far", "fall_far"):
        assert found[name] == pytest.approx(1e-15, rel=1e-12), name


def test_short_charge_row_is_refused():
    with pytest.raises(KeyError):
        flow.charge_capacitance((-0.35e-15, 0.35e-15, -0.7e-15, 0.7e-15, -0.63e-15), TH)


# Settle checks

SETTLE_TARGETS = {"settled_first": True, "settled_second": False}


def arc_row(first_high, **changes):
    values = dict.fromkeys(ARC_FIELDS, 1e-11)
    for name, high in SETTLE_TARGETS.items():
        values[name] = VDD if high == first_high else 0.0
    values.update(changes)
    return tuple(values[name] for name in ARC_FIELDS)


@pytest.mark.parametrize("first_high", [True, False], ids=["first-high", "first-low"])
@pytest.mark.parametrize("name", list(SETTLE_TARGETS))
def test_settle_band(name, first_high):
    target = VDD if SETTLE_TARGETS[name] == first_high else 0.0
    inward = -1 if target else 1
    flow.check_settled(arc_row(first_high, **{name: target + inward * 0.013}), ARC_FIELDS, first_high, "A->Y", VDD)
    with pytest.raises(CharacteriseError, match=name.split("_")[1]):
        flow.check_settled(arc_row(first_high, **{name: target + inward * 0.015}), ARC_FIELDS, first_high,
                           "A->Y", VDD)


def test_settle_beyond_the_rail_is_refused():
    with pytest.raises(CharacteriseError, match="first"):
        flow.check_settled(arc_row(True, settled_first=VDD + 0.015), ARC_FIELDS, True, "A->Y", VDD)


def test_short_settle_row_is_refused():
    row = (-0.35e-15, 0.35e-15, -0.7e-15, 0.7e-15, 0.0)
    with pytest.raises(CharacteriseError):
        flow.check_settled(row, CHARGE_FIELDS, False, "A->Y", VDD)


def test_nan_settle_value_is_refused():
    with pytest.raises(CharacteriseError):
        flow.check_settled(arc_row(True, settled_second=float("nan")), ARC_FIELDS, True, "A->Y", VDD)


# Names

@pytest.mark.parametrize("cell, base, flavour", [
    ("OAI21xp5_ASAP7_75t_R", "OAI21", "R"),
    ("INVx1_ASAP7_75t_SL", "INV", "SL"),
    ("BUFx8_ASAP7_75t_L", "BUF", "L"),
    ("NAND2x1p5_ASAP7_75t_R", "NAND2", "R"),
    ("CKINVDCx5p33_ASAP7_75t_SL", "CKINVDC", "SL"),
    ("BUFx12f_ASAP7_75t_R", "BUF", "R"),
])
def test_footprint_and_flavour(cell, base, flavour):
    assert flow.footprint(cell) == base
    assert flow.flavour_of(cell) == flavour


@pytest.mark.parametrize("cell", ["nokit", "INVx1_ASAP7_75t_X", "INVx1_ASAP7_75t_R_x", "INVx1_ASAP7_6t_R", "",
                                  "nokit_INVx1_ASAP7_75t_R"])
def test_bad_cell_name_is_refused(cell):
    with pytest.raises(CharacteriseError, match="not an ASAP7 7.5-track cell name"):
        flow.flavour_of(cell)


@pytest.mark.parametrize("cell", ["nokit_INVx1", "INVx1_ASAP7_75t_Q", "INVx1_ASAP7_75t_R_extra", "",
                                  "INV_ASAP7_75t_R", "INVx_ASAP7_75t_R", "nokit_INVx1_ASAP7_75t_R"])
def test_footprint_refuses_other_names(cell):
    with pytest.raises(CharacteriseError, match=f"^{cell!r}: not an ASAP7 7.5-track cell name"):
        flow.footprint(cell)


# Grid refinement rounds

def planted_measure(function):
    def measure(requests, round_number):
        for state, points in requests:
            for slew, load in points:
                value = function(slew, load)
                state.measured[(slew, load)] = {name: value for name in ("cell_rise", "cell_fall",
                                                                         "rise_transition", "fall_transition")}
    return measure


def refinement_arc():
    return flow.ArcGrid(Arc("INVx1_ASAP7_75t_R", "A", "Y", (), "negative_unate"), [5.0, 20.0, 80.0, 320.0],
                        [1.0, 4.0, 16.0])


def test_kit_grid_state_wants_no_midpoints():
    state = flow.ArcGrid(Arc("INVx1_ASAP7_75t_R", "A", "Y", (), "negative_unate"), [5.0, 20.0], [1.0, 4.0],
                         midpoints=False)
    assert state.wanted() == [(5.0, 1.0), (5.0, 4.0), (20.0, 1.0), (20.0, 4.0)]
    assert len(refinement_arc().wanted()) == 4 * 3 + 3 * 2


def light(s, c):
    """A light stage: its output edge at the first load is shorter than the kit's first slew."""
    return 1 + 0.05 * s + 2 * c


def planted_cell(monkeypatch, curve=light, last_slew=80.0, last_load=4.0):
    """One INVx1 arc on a small kit grid whose four tables follow curve; requests keeps each run's tag and points."""
    arc = Arc("INVx1_ASAP7_75t_R", "A", "Y", (), "negative_unate")
    logics = {arc.cell: SimpleNamespace(arcs=[arc])}
    ctx = SimpleNamespace(facts=SimpleNamespace(time_scale=1e-12, cap_scale=1e-15), flow_home=None, flavour="R",
                          corner="tt")
    pins = {arc.cell: {("A", "rise"): {"cap_ff": 0.52}, ("A", "fall"): {"cap_ff": 0.5}}}
    monkeypatch.setattr(flow.kit, "cell_grid", lambda *args: ([5.0, 20.0, 80.0], [1.0, 4.0]))
    monkeypatch.setattr(flow.kit, "max_transition", lambda *args: last_slew)
    monkeypatch.setattr(flow.kit, "max_capacitance", lambda *args: {"Y": last_load})
    requests = []

    def measure(ctx, asked, tag, points_per_script=None):
        requests.append((tag, [points for _, points in asked]))
        return [{point: {name: curve(*point) for name in flow.liberty.TABLES} for point in points}
                for _, points in asked]

    monkeypatch.setattr(flow, "measure_arcs", measure)
    return arc, logics, ctx, pins, requests


@pytest.mark.parametrize("kit_grid", [True, False], ids=["kit-grid", "refined"])
def test_kit_grid_build_runs_the_kit_index_once(monkeypatch, kit_grid):
    arc, logics, ctx, pins, requests = planted_cell(monkeypatch)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins, kit_grid)
    state = states[arc.cell][0]
    rounds = [tag for tag, _ in requests]
    print(f"kit_grid={kit_grid}: slews {state.slews}, loads {state.loads}, runs {rounds}")
    if kit_grid:
        assert state.slews == [5.0, 20.0, 80.0] and rounds == ["arcs_r0"] and axes is None
        assert sorted(state.measured) == [(s, c) for s in (5.0, 20.0, 80.0) for c in (1.0, 4.0)]
    else:
        # At 0.5 fF the edge is 1 + 0.05 s + 1: 2.25 ps from 5 ps gives 2.2 ps, whose 2.11 ps gives 2.1 ps,
        # whose 2.105 ps settles it
        assert state.loads == [0.5, 1.0, 4.0]
        assert state.slews == [2.1, 5.0, 11.0, 20.0, 80.0]
        assert (axes.first_load, axes.first_slew, axes.last_slew) == (0.5, 2.1, 80.0)
        assert axes.set_by.endswith("transition at 2.2 and 0.5")
        assert rounds == ["arcs_rgrid", "arcs_first0", "arcs_first1", "arcs_r0"]
        assert requests[1][1] == [[(2.2, 0.5)]] and requests[2][1] == [[(2.1, 0.5)]]
        assert (2.1, 0.5) not in requests[0][1][0] and (2.1, 0.5) in requests[3][1][0]


@pytest.mark.parametrize("last_slew, last_load, slews, loads", [
    (80.0, 4.0, [2.1, 5.0, 11.0, 20.0, 80.0], [0.5, 1.0, 4.0]),
    (79.9, 3.99, [2.1, 5.0, 11.0, 20.0, 79.9], [0.5, 1.0, 3.99]),
    (80.1, 4.01, [2.1, 5.0, 11.0, 20.0, 80.0, 80.1], [0.5, 1.0, 4.0, 4.01]),
], ids=["at-the-rules", "just-under", "just-over"])
def test_axes_end_at_the_design_rules(monkeypatch, last_slew, last_load, slews, loads):
    arc, logics, ctx, pins, requests = planted_cell(monkeypatch, last_slew=last_slew, last_load=last_load)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)
    state = states[arc.cell][0]
    asked = {point for _, groups in requests for points in groups for point in points}
    print(f"max_transition {last_slew:g}, max_capacitance {last_load:g}: slews {state.slews}, loads {state.loads}")
    assert state.slews == pytest.approx(slews) and state.loads == pytest.approx(loads)
    assert max(slew for slew, _ in asked) <= last_slew and max(load for _, load in asked) <= last_load


def steep(s, c):
    """A stage whose edge at the first load shortens faster than its input edge below 5 ps."""
    return 0.5 * s + c


def test_first_slew_is_lowered_until_a_stage_driven_at_it_keeps_it(monkeypatch):
    # 0.5 s + 0.5 settles at 1 ps: 3.0, 2.0, 1.5, 1.2, 1.1, then 1.0 from 1.05
    arc, logics, ctx, pins, requests = planted_cell(monkeypatch, steep)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)
    probes = [points[0][0][0] for tag, points in requests if tag.startswith("arcs_first")]
    print(f"first slews tried {probes}, kept {axes.first_slew:g}")
    assert probes == pytest.approx([3.0, 2.0, 1.5, 1.2, 1.1, 1.0]) and axes.first_slew == pytest.approx(1.0)


def test_first_slew_that_never_settles_is_refused(monkeypatch):
    arc, logics, ctx, pins, _ = planted_cell(monkeypatch, lambda s, c: 0.5 * s)
    with pytest.raises(flow.CharacteriseError, match="the first slew did not settle in 8 runs"):
        flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)


def test_first_slew_undercut_by_the_refined_tables_is_refused(monkeypatch):
    # A notch that only the refinement's new slew row at 14.83 ps finds
    notched = lambda s, c: light(s, c) - (1.5 if 12 < s < 19 else 0.0)
    arc, logics, ctx, pins, _ = planted_cell(monkeypatch, notched)
    with pytest.raises(flow.CharacteriseError, match=r"at 14.8324 and 0.5 gives 1.242, under the first slew 2.1"):
        flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)


def test_first_slew_above_the_kit_leaves_the_kit_slews(monkeypatch):
    arc, logics, ctx, pins, _ = planted_cell(monkeypatch, lambda s, c: 10 + 0.5 * s + 20 * c)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)
    print(f"first slew {axes.first_slew:g}, slews {states[arc.cell][0].slews}")
    assert axes.first_slew == 22.0 and states[arc.cell][0].slews == [5.0, 11.0, 20.0, 80.0]


def test_bilinear_arc_needs_no_round():
    state = refinement_arc()
    flow.refine([state], planted_measure(lambda s, c: 10 + 0.5 * s + 4 * c + 0.01 * s * c), 1.0)
    assert state.rounds == 0 and not state.misses


def test_curved_arc_settles_within_the_rounds():
    state = refinement_arc()
    flow.refine([state], planted_measure(lambda s, c: 10 + 0.002 * s * s + 4 * c), 1.0)
    print(f"settled after {state.rounds} rounds on {len(state.slews)} slews")
    assert not state.misses and 1 <= state.rounds <= 3


def test_arc_missing_after_the_last_round_keeps_its_misses():
    # A step at 100 ps cannot be met by adding midpoints three times
    state = refinement_arc()
    flow.refine([state], planted_measure(lambda s, c: 10 + (200.0 if s > 100 else 0.0) + 4 * c), 1.0)
    assert state.rounds == 3 and state.misses


def test_one_round_fewer_leaves_a_miss_that_one_more_round_clears():
    curve = lambda s, c: 10 + 0.002 * s * s + 4 * c
    needed = refinement_arc()
    flow.refine([needed], planted_measure(curve), 1.0)
    short = refinement_arc()
    flow.refine([short], planted_measure(curve), 1.0, rounds=needed.rounds - 1)
    assert short.misses and not needed.misses


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_the_largest_relative_miss(order):
    small = (10.0, 1.0, "cell_rise", 10.5, 10.0)
    large = (20.0, 2.0, "cell_fall", 13.0, 10.0)
    assert flow.worst_miss([small, large][::order]) == large


def test_worst_miss_needs_a_miss():
    with pytest.raises(CharacteriseError):
        flow.worst_miss([])


def test_midpoint_record_holds_every_midpoint_of_the_final_axes():
    state = refinement_arc()
    flow.refine([state], planted_measure(lambda s, c: 10 + 0.5 * s + 4 * c + 0.01 * s * c), 1.0)
    entry = flow.midpoint_record(state.arc.cell, [state])["timing"][0]
    print(f"{len(entry['points'])} midpoints on {len(state.slews)} slews and {len(state.loads)} loads")
    assert len(entry["points"]) == (len(state.slews) - 1) * (len(state.loads) - 1)
    assert entry["index_1"] == state.slews and entry["index_2"] == state.loads
    slew, load, values = entry["points"][0]
    assert (slew, load) == (10.0, 2.0) and values == state.measured[(10.0, 2.0)]


def test_midpoint_record_refuses_an_unsimulated_midpoint():
    state = refinement_arc()
    flow.refine([state], planted_measure(lambda s, c: 10 + 0.5 * s + 4 * c), 1.0)
    del state.measured[(10.0, 2.0)]
    with pytest.raises(flow.CharacteriseError, match="1 midpoints were not simulated"):
        flow.midpoint_record(state.arc.cell, [state])


def test_kept_axes_run_the_same_points_as_the_build_that_set_them(monkeypatch):
    arc, logics, ctx, pins, requests = planted_cell(monkeypatch)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins)
    computed = [request for request in requests if not request[0].startswith("arcs_first")]
    requests.clear()
    again, _ = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins,
                                      kept=(axes.first_load, axes.first_slew))
    assert requests == computed and len(computed) == 2
    assert (again[arc.cell][0].slews, again[arc.cell][0].loads) == (states[arc.cell][0].slews,
                                                                     states[arc.cell][0].loads)


def test_kept_axes_set_the_first_load_and_the_first_slew(monkeypatch):
    arc, logics, ctx, pins, _ = planted_cell(monkeypatch)
    states, axes = flow.characterise_arcs(ctx, [arc.cell], logics, {"reference_slew_ps": 11.0}, pins,
                                          kept=(0.4, 1.0))
    state = states[arc.cell][0]
    print(f"kept axes: slews {state.slews}, loads {state.loads}")
    assert state.loads[0] == 0.4 and state.slews[0] == 1.0 and state.slews[-1] == 80.0
    assert (axes.first_load, axes.first_slew, axes.set_by) == (0.4, 1.0, "the library's axes")


def test_kept_axes_are_read_for_cells_of_the_build_that_set_them(tmp_path):
    axes = flow.Axes(0.23, 2.0, 320.0, "INVx1_ASAP7_75t_R A->Y rise_transition at 5 and 0.23")
    flow.write_axes(tmp_path, "tt", "R", ["INVx1_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"], axes)
    assert json.loads(flow.axes_path(tmp_path, "tt", "R").read_text())["generated_by"].startswith("make lib")
    assert flow.kept_axes(tmp_path, "tt", "R", ["OAI21xp5_ASAP7_75t_R"]) == (0.23, 2.0)
    with pytest.raises(flow.CharacteriseError, match="was set without XNOR2xp5_ASAP7_75t_R"):
        flow.kept_axes(tmp_path, "tt", "R", ["OAI21xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"])
    with pytest.raises(flow.CharacteriseError, match="is missing"):
        flow.kept_axes(tmp_path, "tt", "L", ["INVx1_ASAP7_75t_L"])
    flow.axes_path(tmp_path, "tt", "R").write_text('{"cells": ["INVx1_ASAP7_75t_R"], "first_load": 0.23, "top": 510}')
    with pytest.raises(flow.CharacteriseError, match="not readable"):
        flow.kept_axes(tmp_path, "tt", "R", ["INVx1_ASAP7_75t_R"])


def test_whole_library_sets_its_axes_and_a_part_takes_them(tmp_path):
    library = flow.library_cells("R")
    with pytest.raises(flow.CharacteriseError, match="is missing: build the whole library"):
        flow.given_axes(tmp_path, "tt", "R", library[:2])
    assert flow.given_axes(tmp_path, "tt", "R", list(reversed(library))) is None
    axes = flow.Axes(0.23, 2.0, 320.0, "INVx1_ASAP7_75t_R A->Y rise_transition at 5 and 0.23")
    flow.write_axes(tmp_path, "tt", "R", library, axes)
    assert flow.given_axes(tmp_path, "tt", "R", library[:6]) == (0.23, 2.0)
    assert flow.given_axes(tmp_path, "tt", "R", library) is None
    with pytest.raises(flow.CharacteriseError, match="NAND2xp33_ASAP7_75t_R is not a cell of the R library"):
        flow.given_axes(tmp_path, "tt", "R", library + ["NAND2xp33_ASAP7_75t_R"])


@pytest.mark.parametrize("largest, sizes", [(6, [6, 6, 3]), (7, [6, 6, 3]), (5, [3, 3, 3, 3, 3]), (100, [15])])
def test_points_are_grouped_by_whole_rows(largest, sizes):
    points = [(slew, load) for slew in (5.0, 10.0, 20.0, 40.0, 80.0) for load in (1.0, 2.0, 4.0)]
    groups = flow.row_groups(points, largest)
    print(f"at most {largest}: groups of {[len(group) for group in groups]}")
    assert [len(group) for group in groups] == sizes
    assert [point for group in groups for point in group] == points
    assert all(len({slew for slew, _ in group}) * 3 == len(group) for group in groups)


def test_a_row_longer_than_a_group_stays_whole():
    points = [(5.0, float(load)) for load in range(1, 9)] + [(10.0, 1.0)]
    assert [len(group) for group in flow.row_groups(points, 4)] == [8, 1]
