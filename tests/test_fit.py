# Model fit tests

import math

import numpy as np
import pytest

from zupathcheck import fit
from zupathcheck.fit import FitError, Term

REFERENCE = 11.0
SLEWS = [5.0, REFERENCE, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
TERM = Term(slope=0.35, bend=0.02, bend_load=0.3, power=0.6, fade=0.001)


def surface(intercept, resistance, term, slews=SLEWS, loads=LOADS, dip=0.0, dip_load=1.0):
    shape = fit.Surface(intercept, resistance, dip, dip_load, term, REFERENCE)
    return np.array([[float(shape.value(s, c)) for c in loads] for s in slews])


def timing(pin="A", output="Y", sense="negative_unate", when=None, intercept=4.0, resistance=3.5):
    arc = {"related_pin": pin, "output": output, "timing_sense": sense, "when": when,
           "index_1": SLEWS, "index_2": LOADS}
    for edge, shift in (("rise", 0.5), ("fall", 0.0)):
        arc[f"cell_{edge}"] = surface(intercept + shift, resistance + shift, TERM).tolist()
        arc[f"{edge}_transition"] = surface(2 * intercept, 2 * resistance, TERM).tolist()
    return arc


def record(name, arcs, pins=("A",), cap=0.25):
    return {"name": name, "inputs": [{"name": pin, "rise_capacitance": cap, "fall_capacitance": cap}
                                     for pin in pins], "timing": arcs}


# Bounds and classes

@pytest.mark.parametrize("asked, ok", [((10.0, 4.0), True), ((10.01, 4.0), False), ((10.0, 4.01), False),
                                       ((5.0, 2.0), True), ((4.99, 2.0), False), ((5.0, 1.99), False)])
def test_class_bound_limits(asked, ok):
    print(f"class bound {asked}: {'accepted' if ok else 'refused'}")
    if ok:
        assert fit.class_bound("inverting", {"inverting": asked}) == asked
    else:
        with pytest.raises(FitError, match="inverting"):
            fit.class_bound("inverting", {"inverting": asked})


def test_class_without_a_wider_bound_takes_the_arc_bound():
    assert fit.class_bound("parity", {}) == (fit.BOUND_PCT, fit.BOUND_PS)


def test_written_class_bounds_stay_within_the_limit():
    for klass in fit.CLASSES:
        pct, ps = fit.class_bound(klass)
        print(f"{klass}: {pct:g}% or {ps:g} ps")
        assert pct <= fit.CLASS_LIMIT_PCT and ps <= fit.CLASS_LIMIT_PS


def test_unknown_class_is_refused():
    with pytest.raises(FitError, match="unknown arc class"):
        fit.class_bound("tristate")


def test_bound_is_the_larger_of_percent_and_floor():
    assert fit.bound(5, 2, 100.0) == pytest.approx(5.0)
    assert fit.bound(5, 2, 10.0) == pytest.approx(2.0)
    assert fit.bound(5, 2, -100.0) == pytest.approx(5.0)


def test_arc_classes():
    inverter = timing()
    buffer = timing(sense="positive_unate")
    assert fit.arc_class(inverter, [inverter]) == "inverting"
    assert fit.arc_class(buffer, [buffer]) == "buffering"
    first = timing(when="B")
    second = timing(sense="positive_unate", when="!B")
    assert fit.arc_class(first, [first, second]) == "parity"
    assert fit.arc_class(second, [second, first]) == "parity"


def test_other_pins_do_not_make_an_arc_parity():
    first = timing(pin="A", when="B")
    other = timing(pin="B", sense="positive_unate", when="A")
    assert fit.arc_class(first, [first, other]) == "inverting"


def test_non_unate_sense_has_no_class():
    with pytest.raises(FitError, match="no class"):
        arc = timing(sense="non_unate")
        fit.arc_class(arc, [arc])


# Fits

def test_line_recovers_intercept_and_slope():
    intercept, slope = fit.fit_line(LOADS, [4.0 + 3.5 * c for c in LOADS], "line")
    assert intercept == pytest.approx(4.0, abs=1e-6)
    assert slope == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("loads, values", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]), ([1.0, 2.0], [2.0])])
def test_line_needs_two_loads(loads, values):
    with pytest.raises(FitError, match="two loads"):
        fit.fit_line(loads, values, "INVx1 A rise delay")


@pytest.mark.parametrize("hold", [True, False])
def test_surface_recovers_a_table_of_its_own_form(hold):
    table = surface(4.0, 3.5, TERM)
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", hold)
    print(f"intercept {fitted.intercept:.4f} resistance {fitted.resistance:.4f} dip {fitted.dip:.4f} "
          f"slope {fitted.term.slope:.4f}")
    again = surface(fitted.intercept, fitted.resistance, fitted.term, dip=fitted.dip, dip_load=fitted.dip_load)
    assert np.max(np.abs(again - table)) < 0.01
    assert fitted.intercept == pytest.approx(4.0, abs=0.05)
    assert fitted.resistance == pytest.approx(3.5, abs=0.01)


# Off the grid in slew and load, and in the last interval of each
OFF_GRID = ((56.6, 2.83), (226.0, 11.3), (300.0, 14.0))


@pytest.mark.parametrize("hold", [True, False])
def test_surface_predicts_off_the_grid(hold):
    table = surface(4.0, 3.5, TERM)
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", hold)
    expected = fit.Surface(4.0, 3.5, 0.0, 1.0, TERM, REFERENCE)
    for slew, load in OFF_GRID:
        assert float(fitted.value(slew, load)) == pytest.approx(float(expected.value(slew, load)), abs=0.1)


FULL_TERM = Term(slope=0.35, bend=0.02, bend_load=0.3, power=0.6, fade=0.001, exponent=1.4, second=0.25,
                 second_load=3.0)


def test_delay_surface_with_every_part_of_the_term_predicts_off_the_grid():
    table = surface(4.0, 3.5, FULL_TERM)
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", True)
    expected = fit.Surface(4.0, 3.5, 0.0, 1.0, FULL_TERM, REFERENCE)
    for slew, load in OFF_GRID:
        print(f"{slew} ps {load} fF: fitted {float(fitted.value(slew, load)):.3f}, "
              f"made {float(expected.value(slew, load)):.3f}")
        assert float(fitted.value(slew, load)) == pytest.approx(float(expected.value(slew, load)), rel=0.005)


def test_slew_surface_keeps_the_plain_bend():
    fitted = fit.fit_surface(SLEWS, LOADS, surface(4.0, 3.5, FULL_TERM), REFERENCE, "surface", False)
    assert (fitted.term.exponent, fitted.term.second, fitted.term.second_load) == (1.0, 0.0, 1.0)


@pytest.mark.parametrize("slew, load", [(12.0, 1.0), (80.0, 20.0), (300.0, 0.3)])
def test_term_slope_equals_its_difference_quotient(slew, load):
    step = 1e-4
    quotient = (FULL_TERM.value(slew + step, load, REFERENCE) - FULL_TERM.value(slew - step, load, REFERENCE)) / (2 * step)
    assert FULL_TERM.slope_at(slew, load) == pytest.approx(float(quotient), rel=1e-6)
    plain = Term(slope=0.35, bend=0.02, bend_load=0.3, power=0.6, fade=0.001)
    assert plain.slope_at(slew, load) != pytest.approx(FULL_TERM.slope_at(slew, load), rel=0.01)


def test_held_line_recovers_its_dip():
    table = surface(4.0, 3.5, TERM, dip=1.2, dip_load=0.8)
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", True)
    print(f"intercept {fitted.intercept:.4f} resistance {fitted.resistance:.4f} dip {fitted.dip:.4f} "
          f"at {fitted.dip_load:.4f} fF")
    assert (fitted.intercept, fitted.resistance) == pytest.approx((4.0, 3.5), abs=0.02)
    assert (fitted.dip, fitted.dip_load) == pytest.approx((1.2, 0.8), rel=0.05)
    expected = fit.Surface(4.0, 3.5, 1.2, 0.8, TERM, REFERENCE)
    for slew, load in OFF_GRID + ((7.0, 0.7),):
        assert float(fitted.value(slew, load)) == pytest.approx(float(expected.value(slew, load)), abs=0.02)


def test_dip_may_not_fade_out_far_below_the_first_load():
    table = surface(4.0, 3.5, TERM, dip=30.0, dip_load=0.05)
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", True)
    print(f"dip {fitted.dip:.4f} at {fitted.dip_load:.4f} fF")
    assert fitted.dip_load >= LOADS[0] * fit.DIP_LOAD_LEAST * (1 - 1e-9)


@pytest.mark.parametrize("hold, floor", [(True, fit.DELAY_FLOOR_PS), (False, fit.BOUND_PS)], ids=["delay", "slew"])
def test_delay_fits_weigh_relative_errors_and_slew_fits_keep_the_floor(monkeypatch, hold, floor):
    seen = []
    weights = fit._weights
    monkeypatch.setattr(fit, "_weights", lambda values, floor_ps=fit.BOUND_PS: seen.append(floor_ps) or
                        weights(values, floor_ps))
    fit.fit_surface(SLEWS, LOADS, surface(4.0, 3.5, TERM), REFERENCE, "surface", hold)
    print(f"hold={hold}: floors {seen}")
    # The last weights are those of the surface fit itself; the starting line keeps the arc bound
    assert seen[-1] == floor


@pytest.mark.parametrize("values, floor, wanted", [
    ([10.0, 100.0], 0.0, [2.0, 0.2]), ([100.0, 10.0], 0.0, [0.2, 2.0]), ([10.0, 100.0], 2.0, [0.5, 0.2]),
    ([39.9, 40.1], 2.0, [0.5, 1 / 2.005]),
])
def test_weights_are_one_over_the_larger_of_percent_and_floor(values, floor, wanted):
    assert fit._weights(values, floor) == pytest.approx(wanted)


def test_slew_surface_has_no_dip():
    fitted = fit.fit_surface(SLEWS, LOADS, surface(4.0, 3.5, TERM, dip=1.2, dip_load=0.8), REFERENCE, "slew", False)
    assert fitted.dip == 0.0


def test_surface_needs_the_reference_slew_on_its_axis():
    slews = [s for s in SLEWS if s != REFERENCE]
    table = surface(4.0, 3.5, TERM, slews=slews)
    with pytest.raises(FitError, match="reference slew"):
        fit.fit_surface(slews, LOADS, table, REFERENCE, "OAI21xp5 B rise delay", True)


def test_surface_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(FitError, match="shape"):
        fit.fit_surface(SLEWS, LOADS, surface(4.0, 3.5, TERM)[:-1], REFERENCE, "surface", True)


def test_surface_refuses_a_value_that_is_not_finite():
    table = surface(4.0, 3.5, TERM)
    table[2, 3] = math.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", False)


# XNOR2xp5_R B to Y (A) fall slew in ps from the build of 2026-12-20, nearly flat in input slew
FLAT_SLEWS = [5.0, 10.0, 11.36676, 20.0, 40.0, 80.0, 160.0, 320.0]
FLAT_LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
FLAT_TABLE = [
    [8.2035, 12.6305, 21.4698, 39.2391, 74.9242, 146.3300, 289.1370],
    [8.3007, 12.6798, 21.4701, 39.2416, 74.9259, 146.3340, 289.1400],
    [8.2953, 12.6729, 21.4759, 39.2407, 74.9258, 146.3340, 289.1390],
    [8.3180, 12.6746, 21.5063, 39.2691, 74.9276, 146.3340, 289.1400],
    [8.2752, 12.6323, 21.3710, 39.0790, 74.8081, 146.3360, 289.1400],
    [8.7895, 12.9040, 21.4019, 39.0281, 74.6267, 146.0790, 289.0810],
    [9.8277, 13.7901, 22.0268, 39.2058, 74.5855, 145.9650, 288.8050],
    [11.7241, 15.5958, 23.4214, 40.1132, 74.9779, 145.9810, 288.7780],
]


def test_flat_slew_table_converges():
    fitted = fit.fit_surface(FLAT_SLEWS, FLAT_LOADS, FLAT_TABLE, 11.36676, "flat", False)
    slews, loads = np.meshgrid(FLAT_SLEWS, FLAT_LOADS, indexing="ij")
    model = fitted.value(slews, loads)
    table = np.asarray(FLAT_TABLE)
    worst = float(np.max(np.abs(model - table) / np.maximum(table * fit.BOUND_PCT / 100, fit.BOUND_PS)))
    print(f"flat table: exponent {fitted.term.power:.4g}, worst {worst:.2f} of the arc bound on the grid")
    assert worst <= 1.0


def test_flat_slew_table_fits_alike_at_the_solver_default_tolerance(monkeypatch):
    slews, loads = np.meshgrid(FLAT_SLEWS, FLAT_LOADS, indexing="ij")
    found = []
    for tolerance in (fit.COST_TOLERANCE, 1e-8):
        monkeypatch.setattr(fit, "COST_TOLERANCE", tolerance)
        fitted = fit.fit_surface(FLAT_SLEWS, FLAT_LOADS, FLAT_TABLE, 11.36676, "flat", False)
        found.append(fitted.value(slews, loads))
    print(f"largest difference between the tolerances: {np.max(np.abs(found[0] - found[1])):.4f} ps")
    assert found[0] == pytest.approx(found[1], abs=0.05)


def test_fit_that_does_not_converge_names_the_arc(monkeypatch):
    monkeypatch.setattr(fit, "MAX_EVALUATIONS", 2)
    with pytest.raises(FitError, match="OAI21xp5 B rise delay.*did not converge"):
        fit.fit_surface(SLEWS, LOADS, surface(4.0, 3.5, TERM), REFERENCE, "OAI21xp5 B rise delay", False)


def test_delay_line_keeps_the_reference_row_dip():
    table = surface(4.0, 3.5, TERM, dip=0.8, dip_load=0.6)
    table[SLEWS.index(REFERENCE)] += 0.5
    fitted = fit.fit_surface(SLEWS, LOADS, table, REFERENCE, "surface", True)
    _, _, dip, dip_load = fit.fit_row(LOADS, table[SLEWS.index(REFERENCE)], "row")
    print(f"intercept {fitted.intercept:.4f}, resistance {fitted.resistance:.4f}, dip {fitted.dip:.4f} at "
          f"{fitted.dip_load:.4f}")
    assert (fitted.dip, fitted.dip_load) == (dip, dip_load) and dip > 0


def test_term_is_zero_at_the_reference_at_every_load():
    assert [float(TERM.value(REFERENCE, load, REFERENCE)) for load in LOADS] == [0.0] * len(LOADS)
    assert float(TERM.value(40.0, 3.0, REFERENCE)) > 0 > float(TERM.value(5.0, 3.0, REFERENCE))


def test_term_slope_at_the_reference_falls_at_small_loads():
    step = 1e-4

    def slope(load):
        return (float(TERM.value(REFERENCE + step, load, REFERENCE)) -
                float(TERM.value(REFERENCE - step, load, REFERENCE))) / (2 * step)

    # The slope of s / (1 + b s / (C + c))^n in closed form, over the fade
    for load in (0.5, 16.0):
        ratio = TERM.bend * REFERENCE / (load + TERM.bend_load)
        expected = TERM.slope * (1 + ratio) ** -TERM.power * (1 - TERM.power * ratio / (1 + ratio))
        assert slope(load) == pytest.approx(expected / (1 + TERM.fade * load), rel=1e-4)
        assert float(TERM.slope_at(REFERENCE, load)) == pytest.approx(slope(load), rel=1e-4)
    print(f"slope at the reference: {slope(0.5):.4f} at 0.5 fF, {slope(16.0):.4f} at 16 fF")
    assert slope(0.5) < slope(16.0)


# Effort

def flavour_records():
    inverter = record("INVx1_ASAP7_75t_R", [timing(intercept=4.0, resistance=3.6)], cap=0.25)
    gate = record("NAND2xp5_ASAP7_75t_R", [timing(pin="A", when="B", intercept=5.0, resistance=6.0)],
                  pins=("A", "B"), cap=0.3)
    return [inverter, gate]


# Fit the two records once for the tests that only read the models
@pytest.fixture(scope="module")
def flavour_models():
    return tuple(fit.fit_records(flavour_records(), REFERENCE, "R"))


def test_tau_is_the_inverter_mean_slope_in_electrical_effort(flavour_models):
    models = flavour_models
    inverter = [m for m in models if m.cell.startswith("INVx1")]
    expected = sum(m.resistance_kohm for m in inverter) / 2 * 0.25
    print(f"tau {models[0].tau_ps:.4f} ps against {expected:.4f} ps")
    assert models[0].tau_ps == pytest.approx(expected, rel=1e-9)
    assert inverter[0].g_mean == pytest.approx(1.0, abs=1e-9)


def test_effort_form_equals_the_linear_form():
    records = flavour_records()
    for arc in records[1]["timing"]:
        arc["cell_rise"] = surface(5.0, 6.0, TERM, dip=1.5, dip_load=0.6).tolist()
    models = fit.fit_records(records, REFERENCE, "R")
    assert max(model.dip_ps for model in models) > 1.0
    for model in models:
        for slew, load in ((REFERENCE, 1.0), (80.0, 7.0), (7.0, 0.6)):
            assert model.effort_delay(slew, load) == pytest.approx(model.delay(slew, load), rel=1e-9)


def test_g_and_p_of_a_gate(flavour_models):
    models = flavour_models
    gate = [m for m in models if m.cell.startswith("NAND2")]
    for model in gate:
        assert model.g == pytest.approx(model.resistance_kohm * 0.3 / model.tau_ps)
        assert model.p == pytest.approx(model.intrinsic_ps / model.tau_ps)
    assert gate[0].g_mean == pytest.approx((gate[0].g + gate[1].g) / 2)
    assert gate[0].p_mean == pytest.approx((gate[0].p + gate[1].p) / 2)


def test_missing_inverter_means_no_tau():
    with pytest.raises(FitError, match="no fit of INVx1_ASAP7_75t_R.*no tau for the R flavour"):
        fit.fit_records(flavour_records()[1:], REFERENCE, "R")


def test_inverter_of_another_flavour_gives_no_tau():
    with pytest.raises(FitError, match="INVx1_ASAP7_75t_L"):
        fit.fit_records(flavour_records(), REFERENCE, "L")


def test_non_positive_tau_is_refused():
    with pytest.raises(FitError, match="not positive"):
        fit.add_effort([], 0.0)


# Models file

def test_models_file_reads_back(tmp_path, flavour_models):
    models = flavour_models
    path = tmp_path / "R.csv"
    fit.write_models(models, path)
    again = fit.read_models(path)
    assert [m.arc_key + (m.edge,) for m in again] == [m.arc_key + (m.edge,) for m in models]
    for left, right in zip(models, again):
        assert right.delay(60.0, 3.0) == pytest.approx(left.delay(60.0, 3.0), rel=1e-6)
        assert right.slew(60.0, 3.0) == pytest.approx(left.slew(60.0, 3.0), rel=1e-6)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("intrinsic_ps", "intrinsic", "header"),
    ("negative_unate,rise", "negative_unate,up", "edge"),
    ("negative_unate,rise", "sideways,rise", "timing sense"),
    (",inverting,", ",", "fields"),
])
def test_garbled_models_file_is_refused(tmp_path, flavour_models, old, new, message):
    path = tmp_path / "R.csv"
    fit.write_models(flavour_models, path)
    garble(path, old, new)
    with pytest.raises(FitError, match=message):
        fit.read_models(path)


@pytest.mark.parametrize("value, message", [("4.1x", "not a number"), ("nan", "not finite"), ("", "not a number")])
def test_unreadable_model_figure_is_refused(tmp_path, flavour_models, value, message):
    path = tmp_path / "R.csv"
    fit.write_models(flavour_models, path)
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[fit.COLUMNS.index("intrinsic_ps")] = value
    lines[1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match=f"line 2: intrinsic_ps .*{message}"):
        fit.read_models(path)


def test_missing_or_empty_models_file_is_refused(tmp_path):
    with pytest.raises(FitError, match="missing"):
        fit.read_models(tmp_path / "R.csv")
    path = tmp_path / "R.csv"
    path.write_text(",".join(fit.COLUMNS) + "\n")
    with pytest.raises(FitError, match="no model"):
        fit.read_models(path)


# Fitting window

def test_whole_window_fits_a_table_of_the_term_form():
    worst = fit.window_errors(flavour_records()[:1], REFERENCE, None)
    print({quantity: round(found[0], 4) for quantity, found in worst.items()})
    assert sorted(worst) == ["delay", "slew"]
    assert all(found[0] < 0.05 for found in worst.values())


def test_plain_term_misses_a_bent_table():
    records = flavour_records()[:1]
    whole = fit.window_errors(records, REFERENCE, None)["delay"][0]
    plain = fit.window_errors(records, REFERENCE, None, plain=True)["delay"]
    print(f"bent term {whole:.3f}, plain term {plain[0]:.3f} at {plain[2]:g} ps and {plain[3]:g} fF")
    assert plain[0] > 1 > whole


def test_narrow_window_is_judged_beyond_its_slews():
    records = flavour_records()[:1]
    for arc in records[0]["timing"]:
        for name in ("cell_rise", "cell_fall"):
            arc[name] = [[value + 1e-4 * (slew - REFERENCE) ** 2 for value in row]
                         for slew, row in zip(SLEWS, arc[name])]
    narrow = fit.window_errors(records, REFERENCE, 40.0)["delay"]
    whole = fit.window_errors(records, REFERENCE, None)["delay"]
    print(f"up to 40 ps: {narrow[0]:.3f} at {narrow[2]:g} ps; whole table {whole[0]:.3f}")
    assert narrow[2] > 40.0
    assert narrow[0] > whole[0]
