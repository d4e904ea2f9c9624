# Path case generator

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC = importlib.util.spec_from_file_location("generate", ROOT / "tests" / "cases" / "generate.py")
generate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generate)

LOADS = [0.5, 1.0, 4.0, 16.0]


def build_cells():
    """The cells that the build characterises: make test passes them, and the whole library otherwise."""
    from zupathcheck import characterise

    return os.environ.get("BUILD_CELLS", "").split() or characterise.whole_library()


def timing(rise_row, fall_row):
    """Three slew rows of distinct values, the last one given, so only the last row can set the limit."""
    rows = [[10.0 + 3 * i + j for j in range(4)] for i in range(2)]
    return {"index_1": [5.0, 40.0, 320.0], "index_2": LOADS,
            "rise_transition": rows + [rise_row], "fall_transition": [[v + 0.5 for v in row] for row in rows] + [fall_row]}


# Rise edges of 100, 180, 420 and 1300 ps, and fall edges a little shorter
RISE = [100.0, 180.0, 420.0, 1300.0]
FALL = [90.0, 170.0, 400.0, 1250.0]


@pytest.mark.parametrize("limit, load", [
    (140.0, 0.75),
    (180.0, 1.0),
    (300.0, 2.5),
    (860.0, 10.0),
    (1300.0, 16.0),
    (2000.0, 16.0),
    (50.0, 0.5),
], ids=["first-interval", "on-a-point", "middle", "last-interval", "at-the-end", "past-the-end", "below-the-start"])
@pytest.mark.parametrize("order", [1, -1], ids=["rise-longer", "fall-longer"])
def test_limit_is_the_load_where_the_longer_edge_reaches_it(limit, load, order):
    rise, fall = (RISE, FALL)[::order]
    found = generate.transition_limit(timing(rise, fall), limit)
    print(f"limit {limit:g} ps: {found:.4f} fF")
    assert found == pytest.approx(load)


def test_load_limit_is_the_smaller_of_the_edge_and_max_capacitance(monkeypatch):
    record = {"timing": [{"related_pin": "A", "output": "Y", "when": "!B",
                          **timing(RISE, FALL)}, {"related_pin": "B", "output": "Y", "when": "A", **timing(FALL, FALL)}]}
    monkeypatch.setattr(generate.kit, "max_transition", lambda *args: 375.0)
    monkeypatch.setattr(generate.kit, "max_capacitance", lambda *args: {"Y": 2.0})
    limits = generate.load_limits({"XNOR2xp5_ASAP7_75t_R": record}, None)
    # 0.8 of 375 ps is 300 ps, at 2.5 fF on the first arc, past the 2.0 fF max_capacitance
    assert limits[("XNOR2xp5_ASAP7_75t_R", "A", (("B", 0),))] == 2.0
    monkeypatch.setattr(generate.kit, "max_capacitance", lambda *args: {"Y": 16.0})
    limits = generate.load_limits({"XNOR2xp5_ASAP7_75t_R": record}, None)
    assert limits[("XNOR2xp5_ASAP7_75t_R", "A", (("B", 0),))] == pytest.approx(2.5)
    assert limits[("XNOR2xp5_ASAP7_75t_R", "B", (("A", 1),))] == pytest.approx(1.0 + 3 * 130 / 230)


def test_generator_without_built_tables_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing: build the library"):
        generate.main(tmp_path / "cases", tmp_path / "build")


def test_committed_cases_are_what_the_built_tables_generate(tmp_path):
    scope = build_cells()
    sets = []
    for entry in generate.SETS:
        outside = [cell for cell in generate.set_cells(entry[3]) if cell not in scope]
        if outside:
            print(f"{entry[0]}*: not generated again, because this build does not characterise {', '.join(outside)}")
            continue
        sets.append(entry)
        for cell in generate.set_cells(entry[3]):
            if not (BUILD / "cells" / generate.CORNER / f"{cell}.json").is_file():
                pytest.fail(f"{cell} is not built: run make first")
    assert sets, "this build characterises the cells of no set of generated cases"
    folder = tmp_path / "cases"
    folder.mkdir()
    generate.main(folder, BUILD, sets)
    for prefix, *_ in sets:
        written = sorted(path.name for path in folder.glob(f"{prefix}[0-9]*.toml"))
        committed = sorted(path.name for path in (ROOT / "tests" / "cases").glob(f"{prefix}[0-9]*.toml"))
        assert written == committed
        stale = [name for name in written
                 if (folder / name).read_text() != (ROOT / "tests" / "cases" / name).read_text()]
        assert not stale, f"run tests/cases/generate.py again and commit: {stale} differ"
        print(f"{prefix}*: {len(written)} cases as committed")


def test_mixed_cases_hold_every_flavour():
    mixed = [entry for entry in generate.SETS if len(entry[3]) > 1]
    assert mixed
    for prefix, _, count, flavours in mixed:
        paths = sorted((ROOT / "tests" / "cases").glob(f"{prefix}[0-9]*.toml"))
        assert len(paths) == count
        for path in paths:
            stages = [line.split('"')[1] for line in path.read_text().splitlines() if line.startswith("cell = ")]
            assert {cell.rsplit("_", 1)[1] for cell in stages} == set(flavours), path.name


@pytest.mark.parametrize("written, shipped, larger", [(0.25, 0.62, 0.62), (0.62, 0.25, 0.62)],
                         ids=["shipped-larger", "written-larger"])
def test_pin_counts_at_the_larger_of_its_written_and_shipped_capacitance(written, shipped, larger):
    records = {"INVx1_ASAP7_75t_L": {"inputs": [{"name": "A", "rise_capacitance": written * 0.99,
                                                 "fall_capacitance": written}]}}
    assert generate.pin_load(records, "INVx1_ASAP7_75t_L", "A", {("INVx1_ASAP7_75t_L", "A"): shipped}) == larger
