# Checks on the built views

import csv
import json
import os
import re
from bisect import bisect_right
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
STANDARD_LOAD_SHARE = 0.25
STANDARD_LOAD_PCT = 2.0
FANOUT_PCT = 3.0
SWING_RATIO = 1.35
REFERENCE_SLEW_PCT = 1.0
PICO = 1e-12


def libraries():
    found = [path for path in sorted(BUILD.glob("lib/*/*.lib")) if not path.name.endswith("_linear.lib")]
    if not found:
        pytest.fail("no library under build/lib: run make first")
    return found


def flavour_corner(library):
    match = re.fullmatch(r"zupathcheck_asap7_(R|L|SL)_(tt|ff|ss)\.lib", library.name)
    assert match, f"{library.name} is not a zupathcheck library name"
    return match.groups()


def read_csv(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        pytest.fail(f"{path.relative_to(ROOT)} has no rows")
    return rows


def reference(flavour, corner):
    path = BUILD / "ref" / corner / f"{flavour}.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make stdload first")
    return json.loads(path.read_text())


def quarter_problems(pins, standard_load_ff, flavour):
    """INVx1's written capacitance against a quarter of the standard load."""
    cell = f"INVx1_ASAP7_75t_{flavour}"
    caps = [float(row["cap_ff"]) for row in pins if row["cell"] == cell]
    if len(caps) != 2:
        return [f"{cell}: {len(caps)} pin rows, expected rise and fall"]
    share = max(caps) / standard_load_ff
    print(f"{cell} pin A: {max(caps):.4f} fF = {share:.4f} standard loads of {standard_load_ff:.4f} fF")
    if not abs(share - STANDARD_LOAD_SHARE) <= STANDARD_LOAD_SHARE * STANDARD_LOAD_PCT / 100:
        return [f"{cell} pin A is {share:.4f} standard loads, not {STANDARD_LOAD_SHARE} within {STANDARD_LOAD_PCT}%"]
    return []


def test_invx1_pin_is_a_quarter_standard_load():
    problems = []
    for library in libraries():
        flavour, corner = flavour_corner(library)
        pins = read_csv(BUILD / "report" / "pins.csv")
        problems += quarter_problems(pins, reference(flavour, corner)["standard_load_ff"], flavour)
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("share, ok", [(0.25, True), (0.2549, True), (0.2551, False), (0.2449, False),
                                       (1.0, False)])
def test_quarter_check_limits(share, ok):
    pins = [{"cell": "INVx1_ASAP7_75t_R", "cap_ff": str(share * 0.5)},
            {"cell": "INVx1_ASAP7_75t_R", "cap_ff": str(share * 0.5 * 0.99)}]
    assert (not quarter_problems(pins, 0.5, "R")) == ok


def test_quarter_check_needs_both_edges():
    assert quarter_problems([{"cell": "INVx1_ASAP7_75t_R", "cap_ff": "0.25"}], 1.0, "R")


def pending_fanout(path=ROOT / "signoff" / "pending"):
    """The keys of the listed fanout misses in signoff/pending."""
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.startswith("plan:fanout:")}


def fanout_key(row):
    return f"plan:fanout:{row['cell']}/{row['pin']}/{row['edge']}"


def fanout_problems(fanout, pins, flavour, slew_ps, listed=frozenset()):
    """The fanout check: each chosen pin and edge run with light and standard side copies, the light run's
    two stages within the bound unless its miss is listed, a listed miss still past it, the driver's delay
    of the standard run within the bound, and the standard run of INVx1 at the reference slew."""
    problems = []
    inverter = f"INVx1_ASAP7_75t_{flavour}"
    runs = {(row["cell"], row["pin"], row["edge"], row["condition"]) for row in fanout}
    edges = {row["edge"] for row in fanout if row["cell"] == inverter}
    if edges != {"rise", "fall"}:
        problems.append(f"{inverter}: fanout runs for {sorted(edges)}, expected rise and fall")
    for cell, pin, edge, _ in runs:
        for condition in ("light", "standard"):
            if (cell, pin, edge, condition) not in runs:
                problems.append(f"{cell} {pin} {edge}: no fanout run with {condition} side copies")
    for row in fanout:
        error = float(row["error_pct"])
        print(f"{row['cell']} {row['pin']} {row['edge']} {row['condition']}: driver {row['real_ps']} ps real, "
              f"{row['capacitor_ps']} ps capacitor, with the next stage {error:+.2f}%")
        if row["condition"] == "standard":
            driver = float(row["driver_error_pct"])
            if not abs(driver) <= FANOUT_PCT:
                problems.append(f"{row['cell']} {row['pin']} {row['edge']}: the driver's delay into the written "
                                f"capacitance is {driver:+.2f}% off real fanout with standard side copies")
            continue
        listed_miss = fanout_key(row) in listed
        if not abs(error) <= FANOUT_PCT and not listed_miss:
            problems.append(f"{row['cell']} {row['pin']} {row['edge']}: written capacitance "
                            f"{error:+.2f}% off real fanout with light side copies")
        elif abs(error) <= FANOUT_PCT and listed_miss:
            problems.append(f"{fanout_key(row)} is listed, but the light run is within {FANOUT_PCT}% "
                            f"({error:+.2f}%): remove its row")
    covered = {(row["cell"], row["pin"], row["edge"]) for row in fanout}
    for row in pins:
        if float(row["ratio"]) > SWING_RATIO and (row["cell"], row["pin"], row["edge"]) not in covered:
            problems.append(f"{row['cell']} {row['pin']} {row['edge']}: whole-swing ratio {row['ratio']} "
                            f"has no fanout run")
    slews = [float(row["real_slew_ps"]) for row in fanout if row["cell"] == inverter and row["condition"] == "standard"]
    if len(slews) == 2:
        mean = sum(slews) / 2
        if not abs(mean - slew_ps) <= slew_ps * REFERENCE_SLEW_PCT / 100:
            problems.append(f"{inverter} into four real inputs gives {mean:.3f} ps, reference slew {slew_ps:.3f} ps")
    return problems


def test_written_capacitance_drives_like_real_fanout():
    problems = []
    for library in libraries():
        flavour, corner = flavour_corner(library)
        fanout = read_csv(BUILD / "report" / "fanout.csv")
        pins = read_csv(BUILD / "report" / "pins.csv")
        problems += fanout_problems(fanout, pins, flavour, reference(flavour, corner)["reference_slew_ps"],
                                    pending_fanout())
    assert not problems, "; ".join(problems)


def fanout_row(cell, edge, error, slew="10", condition="light", driver=0.0):
    return {"cell": cell, "pin": "A", "edge": edge, "condition": condition, "error_pct": str(error), "real_ps": "8",
            "capacitor_ps": "8", "real_slew_ps": slew, "driver_error_pct": str(driver)}


def inverter_rows(rise=0.0, fall=0.0, standard=0.0, slews=("10", "10"), driver=0.0):
    return [fanout_row("INVx1_ASAP7_75t_R", "rise", rise), fanout_row("INVx1_ASAP7_75t_R", "fall", fall),
            fanout_row("INVx1_ASAP7_75t_R", "rise", standard, slews[0], "standard", driver),
            fanout_row("INVx1_ASAP7_75t_R", "fall", standard, slews[1], "standard")]


@pytest.mark.parametrize("driver, ok", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_fanout_check_bounds_the_drivers_delay_with_standard_side_copies(driver, ok):
    assert (not fanout_problems(inverter_rows(driver=driver), [], "R", 10.0)) == ok


@pytest.mark.parametrize("error, ok", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_fanout_check_limits(error, ok):
    assert (not fanout_problems(inverter_rows(rise=error), [], "R", 10.0)) == ok
    assert (not fanout_problems(inverter_rows(fall=error), [], "R", 10.0)) == ok


@pytest.mark.parametrize("error, ok", [(-3.01, True), (-2.99, False)])
def test_listed_fanout_miss_must_still_miss(error, ok):
    listed = {"plan:fanout:INVx1_ASAP7_75t_R/A/rise"}
    assert (not fanout_problems(inverter_rows(rise=error), [], "R", 10.0, listed)) == ok
    assert fanout_problems(inverter_rows(fall=-3.01), [], "R", 10.0, listed)


def test_fanout_check_reports_the_standard_side_copies_without_a_bound():
    assert not fanout_problems(inverter_rows(standard=5.0), [], "R", 10.0)


def test_fanout_check_needs_a_run_for_each_high_ratio_pin():
    pins = [{"cell": "OAI21xp5_ASAP7_75t_R", "pin": "A", "edge": "fall", "ratio": "1.36"}]
    assert fanout_problems(inverter_rows(), pins, "R", 10.0)
    assert fanout_problems(inverter_rows()[:1] + inverter_rows()[2:], [], "R", 10.0)


def test_fanout_check_needs_both_side_loads():
    assert fanout_problems(inverter_rows()[:3], [], "R", 10.0)
    assert fanout_problems(inverter_rows()[:2] + inverter_rows()[3:], [], "R", 10.0)


def test_fanout_check_compares_reference_slew():
    rows = inverter_rows(slews=("12", "8.19"))
    assert not fanout_problems(rows, [], "R", 10.1)
    assert fanout_problems(rows, [], "R", 9.9)


# Verilog path delays

def bilinear(rows, columns, table, row, column):
    i = min(max(bisect_right(rows, row) - 1, 0), len(rows) - 2)
    j = min(max(bisect_right(columns, column) - 1, 0), len(columns) - 2)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


SPECIFY = re.compile(r"^\s*(?:if \((?P<condition>.*)\) )?\((?P<pin>\w+) => (?P<output>\w+)\) = "
                     r"\((?P<rise>[-\d.]+), (?P<fall>[-\d.]+)\);", re.MULTILINE)


def test_verilog_delays_are_the_tables_at_the_reference_point():
    checked = 0
    for library in libraries():
        flavour, corner = flavour_corner(library)
        ref = reference(flavour, corner)
        parsed = parse_liberty(library.read_text())
        assert parsed.get_attributes("time_unit")[0] in ("1ps", '"1ps"'), "the check reads the tables in ps"
        for cell in parsed.get_groups("cell"):
            name = str(cell.args[0])
            text = (BUILD / "verilog" / f"{name}.v").read_text()
            delays = SPECIFY.findall(text)
            timing = [(pin, group) for pin in cell.get_groups("pin") for group in pin.get_groups("timing")]
            assert len(delays) == len(timing), f"{name}: {len(delays)} path delays for {len(timing)} arcs"
            for (condition, pin, output, rise, fall), (out_pin, group) in zip(delays, timing):
                assert pin == str(group.get_attributes("related_pin")[0]).strip('"')
                assert output == str(out_pin.args[0])
                for value, table_name in ((rise, "cell_rise"), (fall, "cell_fall")):
                    table = group.get_groups(table_name)[0]
                    slews = list(table.get_array("index_1").flatten())
                    loads = list(table.get_array("index_2").flatten())
                    slew = min(max(ref["reference_slew_ps"], slews[0]), slews[-1])
                    load = min(max(ref["standard_load_ff"], loads[0]), loads[-1])
                    expected = bilinear(slews, loads, table.get_array("values").tolist(), slew, load)
                    assert abs(float(value) - expected) <= 1e-3 + 1e-5 * expected, \
                        f"{name} {pin} {table_name}: Verilog {value} ps, table {expected:.4f} ps"
                    checked += 1
    print(f"{checked} Verilog path delays match their tables")
    assert checked


def test_outputs_carry_no_capacitance_and_multi_input_arcs_have_when():
    for library in libraries():
        parsed = parse_liberty(library.read_text())
        for cell in parsed.get_groups("cell"):
            pins = cell.get_groups("pin")
            inputs = [pin for pin in pins if str(pin.get_attributes("direction")[0]) == "input"]
            for pin in pins:
                if str(pin.get_attributes("direction")[0]) != "output":
                    continue
                assert not pin.get_attributes("capacitance"), f"{cell.args[0]} {pin.args[0]} has a capacitance"
                for group in pin.get_groups("timing"):
                    if len(inputs) > 1:
                        assert group.get_attributes("when"), f"{cell.args[0]}: an arc without when"


def test_bilinear_of_this_file():
    # 3 x 3 table with every entry different; checks off the grid and in the last interval
    rows, columns = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 11.0, 20.0]]
    assert bilinear(rows, columns, table, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert bilinear(rows, columns, table, 3.0, 30.0) == pytest.approx((5 + 9 + 11 + 20) / 4)
    assert bilinear(rows, columns, table, 4.0, 25.0) == pytest.approx(11 + (20 - 11) * 0.25)


# Committed Liberty samples

SAMPLES = ROOT / "doc" / "samples"
SAMPLE_NOTE = re.compile(r"/\* Generated on \d{4}-\d{2}-\d{2} by `make samples` \(python -m zupathcheck samples\)")


def build_cells():
    """The cells that the build characterises: make test passes them, and the whole library otherwise."""
    from zupathcheck import characterise

    return os.environ.get("BUILD_CELLS", "").split() or characterise.whole_library()


def test_one_sample_per_cell_kind_matches_the_built_cell():
    from zupathcheck import characterise, liberty

    samples = sorted(SAMPLES.glob("*.lib"))
    assert samples, "doc/samples holds no Liberty sample"
    built = BUILD / "cells" / "tt"
    scope = build_cells()
    footprints = {}
    for path in samples:
        text = path.read_text()
        assert SAMPLE_NOTE.match(text), f"{path.name} does not begin by naming its generator and date"
        library = parse_liberty(text)
        cells = [group.args[0] for group in library.get_groups("cell")]
        assert cells == [path.stem], f"{path.name} holds {cells}"
        if path.stem not in scope:
            print(f"{path.name}: not compared, because this build does not characterise {path.stem}")
            footprints.setdefault(characterise.footprint(path.stem), []).append(path.name)
            continue
        record_path = built / f"{path.stem}.json"
        if not record_path.is_file():
            pytest.fail(f"{record_path.relative_to(ROOT)} is missing: run make first")
        record = json.loads(record_path.read_text())
        problems = liberty.check_library(text[text.index("*/") + 2:], [record])
        print(f"{path.name}: {len(record['timing'])} arcs, {len(problems)} differences from the build")
        assert not problems, f"{path.name} differs from the built cell: " + "; ".join(problems)
        footprints.setdefault(record["footprint"], []).append(path.name)
    built_kinds = {json.loads(path.read_text())["footprint"] for path in built.glob("*_R.json")}
    assert built_kinds <= set(footprints), "not one sample per built cell kind"
    assert {characterise.footprint(cell) for cell in scope} <= set(footprints), "a cell kind of the build has no sample"
    assert all(len(names) == 1 for names in footprints.values()), footprints


# Committed axes

def test_every_table_ends_at_the_committed_axes():
    from zupathcheck import characterise, kit

    records = [json.loads(path.read_text()) for path in sorted((BUILD / "cells" / "tt").glob("*.json"))]
    if not records:
        pytest.fail("no written cell under build/cells/tt: run make first")
    checked = 0
    for flavour in sorted({characterise.flavour_of(record["name"]) for record in records}):
        path = characterise.axes_path(characterise.AXES_FOLDER, "tt", flavour)
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing: build the whole library and commit it"
        axes = json.loads(path.read_text())
        assert sorted(axes["cells"]) == sorted(characterise.library_cells(flavour)), axes["cells"]
        _, flow_home = kit.kit_roots()
        assert axes["last_slew"] == kit.max_transition(flow_home, flavour, "tt")
        for record in records:
            if characterise.flavour_of(record["name"]) != flavour:
                continue
            kit_first = kit.cell_grid(flow_home, flavour, "tt", record["name"])[0][0]
            capacitance = kit.max_capacitance(flow_home, flavour, "tt", record["name"])
            for timing in record["timing"]:
                label = f"{record['name']} {timing['related_pin']} to {timing['output']} {timing.get('when')}"
                assert timing["index_1"][-1] == pytest.approx(axes["last_slew"], rel=1e-9), label
                assert timing["index_1"][0] == pytest.approx(min(axes["first_slew"], kit_first), rel=1e-9), label
                assert timing["index_2"][0] == pytest.approx(axes["first_load"], rel=1e-9), label
                assert timing["index_2"][-1] == pytest.approx(capacitance[timing["output"]], rel=1e-9), label
                checked += 1
        print(f"{flavour}: {checked} tables run from {axes['first_slew']:g} to {axes['last_slew']:g} and from "
              f"{axes['first_load']:g} to max_capacitance")
    assert checked
