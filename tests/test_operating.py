# Operating point checks

import math

import pytest

from zupathcheck import decks, operating
from zupathcheck.logic import Arc
from zupathcheck.measure import MeasureError

VDD = 0.7
BOUND = operating.LEAKAGE_BOUND


def values(supply=-1.2e-10, y=VDD):
    return {"supply_first": supply, "start_first_Y": y}


@pytest.mark.parametrize("current, ok", [(0.999 * BOUND, True), (1.001 * BOUND, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_bound(current, ok, sign):
    problems = operating.start_problems(values(sign * current), "first", {"Y": 1}, VDD)
    print(f"{sign * current:.4g} A: {problems}")
    assert (not problems) == ok


def test_bound_grows_with_the_instances():
    assert not operating.start_problems(values(-4.5 * BOUND), "first", {"Y": 1}, VDD, instances=5)
    assert operating.start_problems(values(-5.5 * BOUND), "first", {"Y": 1}, VDD, instances=5)


@pytest.mark.parametrize("level, volts, ok", [(1, VDD - 0.0139, True), (1, VDD - 0.0141, False),
                                              (0, 0.0139, True), (0, 0.0141, False), (0, -0.0141, False),
                                              (1, VDD + 0.0141, False)])
def test_rail_band(level, volts, ok):
    assert (not operating.start_problems(values(y=volts), "first", {"Y": level}, VDD)) == ok


@pytest.mark.parametrize("garbled", [{"supply_first": math.nan}, {"start_first_Y": math.nan},
                                     {"supply_first": math.inf}])
def test_a_value_that_is_not_a_number_fails(garbled):
    assert operating.start_problems({**values(), **garbled}, "first", {"Y": 1}, VDD)


def test_a_missing_value_fails():
    with pytest.raises(KeyError):
        operating.start_problems({"supply_first": -1e-10}, "first", {"Y": 1}, VDD)


# XNOR2xp5 A falling with B = 1 starts at A = B = 1, where Y is high
XNOR = Arc("XNOR2xp5_ASAP7_75t_R", "A", "Y", (("B", 1),), "positive_unate", (("Y", 0, 1),))
BENCH = decks.Bench(XNOR.cell, ["A", "B", "VDD", "VSS", "Y"], ["A", "B"], ["Y"], None, None, 25.0,
                    decks.Thresholds(VDD, 0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0, None))


def arc_row(**changes):
    row = dict.fromkeys(decks.ARC_FIELDS, 1e-11)
    row.update({"supply_first": -1.5e-10, "start_first_Y": 0.0, "supply_second": -1.2e-10, "start_second_Y": VDD})
    row.update(changes)
    return [row[name] for name in decks.arc_fields(BENCH.outputs)]


def test_arc_check_passes_a_true_point():
    operating.arc_check(BENCH, XNOR, ["slew 5 load 1"])([arc_row()])


def test_arc_check_names_the_cell_arc_vector_and_figure():
    # The false point of the plan's review: Y far off its rail and a huge current from VDD
    check = operating.arc_check(BENCH, XNOR, ["slew 5 load 1"])
    with pytest.raises(MeasureError) as error:
        check([arc_row(start_second_Y=8.24e17, supply_second=-4.4e8)])
    message = str(error.value)
    print(message)
    for part in ("XNOR2xp5_ASAP7_75t_R", "A->Y[B=1]", "slew 5 load 1", "A=1, B=1", "8.24e+17 V", "4.4e+08 A"):
        assert part in message


@pytest.mark.parametrize("run", ["first", "second"])
def test_arc_check_reads_both_runs(run):
    check = operating.arc_check(BENCH, XNOR, ["slew 5 load 1"])
    with pytest.raises(MeasureError, match="A=0, B=1" if run == "first" else "A=1, B=1"):
        check([arc_row(**{f"supply_{run}": -2e-6})])


def test_start_levels_come_from_the_truth_table():
    assert XNOR.start_levels("rise") == {"Y": 0} and XNOR.start_levels("fall") == {"Y": 1}
    assert XNOR.start_vector("fall") == "A=1, B=1"
    alone = Arc("INVx1_ASAP7_75t_R", "A", "Y", (), "negative_unate")
    assert alone.start_levels("rise") == {"Y": 1} and alone.start_levels("fall") == {"Y": 0}
