# Timestep choice

import json
import math
from types import SimpleNamespace

import pytest

from zupathcheck import fanout, timestep


def row(step, reference, value, unit="ps"):
    floor = timestep.STEP_FLOOR_PS if unit == "ps" else 0.0
    return timestep.entry("INVx1_ASAP7_75t_R", "A->Y", 5.0, 1.0, step * 1e-12, "cell_rise", reference, value, unit,
                          floor)


@pytest.mark.parametrize("error, ok", [(0.199, True), (0.201, False)])
def test_floor_of_the_step_bound(error, ok):
    assert timestep.within(row(1.0, 10.0, 10.0 + error)) == ok


@pytest.mark.parametrize("pct, ok", [(0.499, True), (0.501, False)])
def test_share_of_the_step_bound(pct, ok):
    assert timestep.within(row(1.0, 100.0, 100.0 * (1 + pct / 100))) == ok


@pytest.mark.parametrize("pct, ok", [(0.499, True), (0.501, False)])
def test_a_charge_has_no_floor(pct, ok):
    # 0.501% of 0.5 fF is far under the 0.2 of the time floor
    assert timestep.within(row(1.0, 0.5, 0.5 * (1 + pct / 100), "fF")) == ok


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_stops_at_the_first_miss(order):
    rows = [row(0.5, 10.0, 10.01), row(1.0, 10.0, 10.1), row(2.0, 10.0, 10.3), row(4.0, 10.0, 10.1)]
    assert timestep.largest_step(rows[::order]) == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_a_charge_miss_stops_the_step(order):
    rows = [row(0.5, 10.0, 10.01), row(1.0, 10.0, 10.1), row(0.5, 0.5, 0.5001, "fF"), row(1.0, 0.5, 0.51, "fF")]
    assert timestep.largest_step(rows[::order]) == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_a_failed_run_stops_the_step_and_is_its_worst(order):
    failed = timestep.entry("-", "ngspice failed", None, None, 2e-12, "ngspice run", math.nan, math.nan, "ps", 0.2)
    rows = [row(1.0, 10.0, 10.1), row(2.0, 10.0, 10.15), failed]
    assert timestep.largest_step(rows[::order]) == 1.0
    assert timestep.worst(rows[::order], 2.0, "ps") is failed


def test_no_step_passes():
    assert timestep.largest_step([row(0.5, 10.0, 11.0)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_farthest_outside_its_bound(order):
    # 0.15 ps on 10 ps is 75% of the floor; 0.4 ps on 200 ps is 40% of the 1 ps share
    rows = [row(1.0, 10.0, 10.15), row(1.0, 200.0, 200.4)]
    assert timestep.worst(rows[::order], 1.0, "ps")["reference"] == 10.0


def test_worst_of_a_missing_kind_fails():
    with pytest.raises(timestep.TimestepError, match="no fF value"):
        timestep.worst([row(1.0, 10.0, 10.1)], 1.0, "fF")


TIMING = {"index_1": [2.2, 5.0, 12.1, 320.0], "index_2": [0.23, 0.72, 1.44, 46.08]}


def test_points_on_the_written_axes():
    points = timestep.written_points(TIMING, 12.1)
    assert points == [(s, c) for s in (2.2, 12.1, 320.0) for c in (0.23, 1.44, 46.08)]


def test_reference_slew_off_the_axis_fails():
    with pytest.raises(timestep.TimestepError, match="not on the written slew axis"):
        timestep.written_points(TIMING, 12.2)


def test_missing_written_cell_fails(tmp_path):
    with pytest.raises(timestep.TimestepError, match="build the cell first"):
        timestep.read_record(tmp_path, "tt", "INVx1_ASAP7_75t_R")
    path = tmp_path / "cells" / "tt" / "INVx1_ASAP7_75t_R.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"timing": []}))
    assert timestep.read_record(tmp_path, "tt", "INVx1_ASAP7_75t_R") == {"timing": []}


@pytest.mark.parametrize("ratio, chosen", [(1.35, False), (1.3501, True)])
def test_fanout_runs_for_pins_past_the_swing_ratio(ratio, chosen):
    pins = {("A", "rise"): {"ratio": ratio}}
    assert bool(fanout.chosen_pins("OAI21xp5_ASAP7_75t_R", pins)) == chosen
    assert fanout.chosen_pins("INVx1_ASAP7_75t_R", pins)


@pytest.mark.parametrize("error, missed", [(3.0, False), (3.01, True), (-3.01, True)])
def test_fanout_miss_is_a_light_run_past_the_bound(error, missed):
    light = {"gated": "yes", "error_pct": error}
    standard = {"gated": "no", "error_pct": error}
    assert fanout.misses([light, standard]) == ([light] if missed else [])
    assert fanout.misses([standard, light]) == ([light] if missed else [])


def test_fanout_copies_load_the_next_stage_alone_on_its_arc_output():
    bench = SimpleNamespace(cell="FAx1_ASAP7_75t_R", inputs=["A", "B", "CI"], outputs=["CON", "SN"],
                            ports=["A", "B", "CI", "VDD", "VSS", "CON", "SN"])
    arc = SimpleNamespace(pin="A", output="SN", levels={"B": 1, "CI": 0})
    lines = fanout.load_lines(bench, arc, 2)
    print("\n".join(lines))
    assert "cfan0_sn fan0_sn 0 'cstd'" in lines and not any(line.startswith("cfan0_con") for line in lines)
    assert "cfan1_con fan1_con 0 'cside'" in lines and "cfan1_sn fan1_sn 0 'cside'" in lines
    assert "xfan0 y vdd vss vdd vss fan0_con fan0_sn FAx1_ASAP7_75t_R" in lines


@pytest.mark.parametrize("sense, edge, run", [("negative_unate", "fall", "first"), ("negative_unate", "rise", "second"),
                                              ("positive_unate", "rise", "first"), ("positive_unate", "fall", "second")])
def test_fanout_driver_run_makes_the_edge(sense, edge, run):
    assert fanout.driver_run(SimpleNamespace(sense=sense), edge) == run
