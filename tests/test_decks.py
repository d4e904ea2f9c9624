# Deck assembly

from pathlib import Path
from types import SimpleNamespace

import pytest

from zupathcheck import cases, decks, pathdeck
from zupathcheck.logic import Arc

THRESHOLDS = decks.Thresholds(0.7, 0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
BENCH = decks.Bench("FAx1_ASAP7_75t_R", ["A", "B", "CI", "CON", "SN", "VDD", "VSS"], ["A", "B", "CI"],
                    ["CON", "SN"], Path("cells.sp"), Path("model.pm"), 25.0, THRESHOLDS)


def test_other_outputs_are_unloaded():
    arc = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate")
    text = decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15), (20e-12, 2e-15)], 1e-12, 1e-12)
    assert "alterparam cl_con=0" in text
    assert "alterparam cl_sn=1e-15" in text and "alterparam cl_sn=2e-15" in text
    assert "alterparam lo_b=0.7" in text and "alterparam hi_b=0.7" in text
    assert "alterparam lo_ci=0" in text and "alterparam hi_ci=0" in text
    assert "alterparam lo_a=0" in text and "alterparam hi_a=0.7" in text


def test_edges_follow_the_sense():
    assert decks.output_edges("positive_unate") == ("rise", "fall")
    assert decks.output_edges("negative_unate") == ("fall", "rise")


def test_ramp_spans_the_slew_between_thresholds():
    # 10% to 90% in the slew index means 0% to 100% in 1.25 times it
    assert THRESHOLDS.ramp_rise == pytest.approx(1.25)
    derated = decks.Thresholds(0.7, 0.5, 0.5, 0.5, 0.5, 0.3, 0.7, 0.2, 0.8, 0.5)
    assert derated.ramp_rise == pytest.approx(0.5 / 0.4)
    assert derated.ramp_fall == pytest.approx(0.5 / 0.6)


def test_unfilled_template_field_fails():
    with pytest.raises(decks.DeckError, match="@PORTS@"):
        decks.fill("arc.sp", {"CELL": "X"})


# Results rows

def path_text(monkeypatch):
    case = cases.read_case(Path(__file__).parent / "cases" / "fo4_inverters.toml")
    plan = SimpleNamespace(case=case, edges=["fall", "rise"] * (len(case.stages) // 2))
    lead = SimpleNamespace(thresholds=THRESHOLDS, model_card=Path("model.pm"), osdi=Path("bsimcmg.osdi"),
                           facts=SimpleNamespace(nom_temperature=25.0))
    cells = SimpleNamespace(corner="tt", context=lambda cell: lead)
    monkeypatch.setattr(pathdeck, "netlist_path", lambda build, cells, names: Path("cells.sp"))
    monkeypatch.setattr(pathdeck, "circuit_lines", lambda plan, cells, first=1: [])
    return pathdeck.path_job(plan, cells, Path("build")).sections[0].text, 1


ARC = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate")
BUILDERS = {
    "arc": lambda monkeypatch: (decks.arc_section("0", BENCH, ARC, [(2e-11, 1e-15), (2e-11, 2e-15)], 1e-12, 1e-12), 2),
    "truth": lambda monkeypatch: (decks.truth_section("0", BENCH), 8),
    "pincap": lambda monkeypatch: (decks.pincap_section("0", BENCH, ARC, 2e-11, 1e-15, 1e-10, 1e-12, 1e-12), 1),
    "stdload": lambda monkeypatch: (decks.stdload_section("0", BENCH, 2e-11, 1e-15, 1e-10, 1e-12, 1e-12), 1),
    "path": path_text,
}


@pytest.mark.parametrize("builder", BUILDERS)
def test_every_results_row_ends_in_the_marker(builder, monkeypatch):
    text, rows = BUILDERS[builder](monkeypatch)
    echoes = [line for line in text.splitlines() if line.startswith("echo")]
    print(f"{builder}: {len(echoes)} results rows")
    assert len(echoes) == rows
    assert all(line.endswith(f',{decks.ROW_END}" >> results.csv') for line in echoes), echoes
