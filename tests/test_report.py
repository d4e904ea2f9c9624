# Stage error spread in the correlation report

import math

import pytest

from zupathcheck import paths, report


def row(case, stage, project, effort=None, klass="inverting"):
    return {"case": case, "stage": stage, "cell": "INVx1_ASAP7_75t_R", "edge": "rise", "klass": klass,
            "project_pct": project, "effort_pct": effort}


def result(case, project, effort, rows):
    return {"case": case, "project_pct": project, "effort_pct": effort, "rows": rows}


@pytest.mark.parametrize("first, second", [(-12.0, 11.0), (11.0, -12.0)], ids=["negative-first", "negative-last"])
def test_largest_stage_error_in_either_order(first, second):
    found = report.spread([row("a", 1, first), row("a", 2, second)], "project")
    assert found["largest_pct"] == -12.0
    assert found["stage"] == (1 if first == -12.0 else 2)


def test_median_of_odd_and_even_counts():
    assert report.spread([row("a", n, value) for n, value in enumerate((5.0, -1.0, 3.0))], "project")["median_pct"] == 3.0
    assert report.spread([row("a", n, value) for n, value in enumerate((5.0, -1.0, 3.0, 9.0))],
                         "project")["median_pct"] == 4.0


def test_share_past_the_limit_counts_just_past_it():
    rows = [row("a", 1, 10.0), row("a", 2, -10.0), row("a", 3, 10.01), row("a", 4, -10.01)]
    found = report.spread(rows, "project")
    print(found)
    assert found["past"] == 2 and found["past_share"] == 0.5


def test_figure_without_stages_has_no_spread():
    assert report.spread([row("a", 1, 2.0)], "effort") is None


@pytest.mark.parametrize("value", ["x", math.nan, math.inf], ids=["garbled", "nan", "infinite"])
def test_stage_error_that_is_not_a_number_fails(value):
    with pytest.raises(paths.PathError, match="case a stage 2"):
        report.spread([row("a", 1, 2.0), row("a", 2, value)], "project")


def test_path_that_passes_by_cancellation_is_listed():
    cancelling = result("cancel", 1.5, 0.5, [row("cancel", 1, -9.0, 0.2), row("cancel", 2, 10.5, 0.3)])
    inside = result("inside", 4.0, 0.5, [row("inside", 1, 4.0, 0.2), row("inside", 2, 4.0, 0.3)])
    failing = result("failing", 12.0, 0.5, [row("failing", 1, 12.0, 0.2), row("failing", 2, 12.0, 0.3)])
    found = report.cancelling_paths([cancelling, inside, failing], "project")
    assert [(item[0]["case"], item[1], item[2]["stage"]) for item in found] == [("cancel", 10.5, 2)]
    assert report.cancelling_paths([cancelling, inside, failing], "effort") == []
    lines = report.cancelling_lines([cancelling, inside])
    print("\n".join(lines))
    assert any(line.startswith("| cancel | OpenSTA, project Liberty | +1.50% | +10.50% | 2") for line in lines)


def test_no_cancelling_path_is_said():
    inside = result("inside", 4.0, 0.5, [row("inside", 1, 4.0, 0.2)])
    assert report.cancelling_lines([inside]) == ["No path within 10% has a stage past 10%."]


def test_spread_table_has_a_row_per_class_and_figure():
    rows = [row("a", 1, 2.0, 1.0), row("a", 2, 12.0, None, "parity")]
    for item in rows:
        item.update(shipped_pct=30.0, linear_pct=None)
    lines = report.spread_lines([result("a", 14.0, 1.0, rows)])
    print("\n".join(lines))
    assert len(lines) == 2 + 3 + 2
    assert "| parity | OpenSTA, project Liberty | 1 | +12.00% | a stage 2 | +12.00% | 1 (100%) |" in lines


# Worst path per flavour

def flavoured(case, flavours, project, effort, blocked=""):
    return {"case": case, "flavours": flavours, "blocked_by": blocked, "project_pct": project,
            "shipped_pct": 50.0, "linear_pct": -5.0, "effort_pct": effort}


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_worst_path_per_flavour_in_either_order(order):
    results = [flavoured("r_small", "R", 1.0, 2.0), flavoured("r_large", "R", -6.0, 1.5),
               flavoured("l_only", "L", 3.0, -4.0), flavoured("across", "L R SL", 2.5, 2.5),
               flavoured("across_blocked", "R SL", 9.0, None, "plan:models:X/A/-")][::order]
    lines = report.flavour_lines(results)
    print("\n".join(lines))
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    assert list(rows) == ["R", "L", "mixed"]
    assert "| R | 2 | -6.00%, r_large |" in rows["R"] and "+2.00%, r_small |" in rows["R"]
    assert rows["L"].endswith("-4.00%, l_only |")
    # A path blocked by a model row keeps the project's Liberty and leaves the effort model
    assert "| mixed | 2 | +9.00%, across_blocked |" in rows["mixed"] and rows["mixed"].endswith("+2.50%, across |")


def test_flavour_whose_paths_are_all_blocked_says_so():
    lines = report.flavour_lines([flavoured("gone", "SL", None, None, "zupathcheck:liberty:INVx1_ASAP7_75t_SL/tt/present")])
    assert lines[2] == "| SL | 1 | blocked | blocked | blocked | blocked |"
