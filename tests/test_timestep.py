# Timestep choice

import pytest

from zupathcheck import fanout, timestep


def row(step, reference, value):
    return {"step_ps": step, "reference": reference, "value": value, "error": value - reference}


@pytest.mark.parametrize("error, ok", [(0.199, True), (0.201, False)])
def test_floor_of_the_step_bound(error, ok):
    assert timestep.within(row(1.0, 10.0, 10.0 + error)) == ok


@pytest.mark.parametrize("pct, ok", [(0.499, True), (0.501, False)])
def test_share_of_the_step_bound(pct, ok):
    assert timestep.within(row(1.0, 100.0, 100.0 * (1 + pct / 100))) == ok


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_stops_at_the_first_miss(order):
    rows = [row(0.5, 10.0, 10.01), row(1.0, 10.0, 10.1), row(2.0, 10.0, 10.3), row(4.0, 10.0, 10.1)]
    assert timestep.largest_step(rows[::order]) == 1.0


def test_no_step_passes():
    assert timestep.largest_step([row(0.5, 10.0, 11.0)]) is None


@pytest.mark.parametrize("ratio, chosen", [(1.35, False), (1.3501, True)])
def test_fanout_runs_for_pins_past_the_swing_ratio(ratio, chosen):
    pins = {("A", "rise"): {"ratio": ratio}}
    assert bool(fanout.chosen_pins("OAI21xp5_ASAP7_75t_R", pins)) == chosen
    assert fanout.chosen_pins("INVx1_ASAP7_75t_R", pins)
