# Cost per point

import pytest

from zupathcheck import characterise as flow
from zupathcheck import cost
from zupathcheck.logic import Arc

CELLS = {"INVx1_ASAP7_75t_R": 1, "FAx1_ASAP7_75t_R": 18}


@pytest.fixture
def planted(monkeypatch, tmp_path):
    """Two cells on a 2 x 3 index whose runs take 0.5 s an arc and point for INVx1 and 1.5 s for FAx1."""
    clock = [0.0]
    monkeypatch.setattr(cost, "child_seconds", lambda: clock[0])
    monkeypatch.setattr(flow, "context", lambda *args: type("Context", (), {"flow_home": None})())
    monkeypatch.setattr(flow, "truth_tables", lambda ctx, names: {
        name: type("Logic", (), {"arcs": [Arc(name, "A", "Y", (), "negative_unate")] * CELLS[name]})()
        for name in names})
    monkeypatch.setattr(cost.kit, "cell_grid", lambda *args: ([5.0, 10.0], [1.0, 2.0, 4.0]))

    def run(ctx, requests, tag):
        seconds = 0.5 if requests[0][0].cell.startswith("INVx1") else 1.5
        clock[0] += seconds * sum(len(points) for _, points in requests)

    monkeypatch.setattr(flow, "measure_arcs", run)
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_cost_per_point_and_per_arc_point_against_the_inverter(planted, order):
    rows = cost.measure(planted, "tt", list(CELLS)[::order])
    found = {row["cell"]: row for row in rows}
    print(found)
    adder = found["FAx1_ASAP7_75t_R"]
    assert adder["per_point_s"] == pytest.approx(27.0) and adder["per_arc_point_s"] == pytest.approx(1.5)
    assert adder["per_point_vs_reference"] == pytest.approx(54.0)
    assert adder["per_arc_point_vs_reference"] == pytest.approx(3.0)
    assert found["INVx1_ASAP7_75t_R"]["per_point_vs_reference"] == 1.0
    assert not list(planted.glob("cost_*")), "the scratch folder was left behind"


def test_cost_needs_the_reference_inverter(planted):
    with pytest.raises(flow.CharacteriseError, match="against INVx1_ASAP7_75t_R: name it too"):
        cost.measure(planted, "tt", ["FAx1_ASAP7_75t_R"])
