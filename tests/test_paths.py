# Path cases, runner and gates

import csv
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from zupathcheck import cases, fit, grid, measure, pathdeck, paths, report, timing

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
REPORT = BUILD / "report"

CASE = """
name = "{name}"
input_slew_ps = 20.0
input_edge = "rise"
{stages}
"""
INVERTER = """
[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {{}}
wire_ff = 1.0
fanout = [{fanout}]
"""
ONE = '{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}'


def case_text(count, name="probe", last_fanout=ONE):
    stages = [INVERTER.format(fanout="") for _ in range(count - 1)] + [INVERTER.format(fanout=last_fanout)]
    return CASE.format(name=name, stages="".join(stages))


@pytest.fixture(scope="module")
def cells():
    return paths.Cells(BUILD, "tt").load(["INVx1_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"])


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Case files

@pytest.mark.parametrize("count", [4, 8])
def test_stage_counts_at_the_limits_are_read(count):
    assert len(cases.parse_case(case_text(count), "probe").stages) == count


@pytest.mark.parametrize("count", [3, 9])
def test_stage_counts_past_the_limits_are_rejected(count):
    with pytest.raises(cases.PathError, match=f"case probe: {count} stages"):
        cases.parse_case(case_text(count), "probe")


def test_garbled_case_is_rejected():
    with pytest.raises(cases.PathError, match="case probe: not readable TOML"):
        cases.parse_case(case_text(4)[:-40], "probe")


def test_name_must_match_the_file():
    with pytest.raises(cases.PathError, match="must equal the file name"):
        cases.parse_case(case_text(4, name="other"), "probe")


def test_missing_key_names_the_stage():
    text = replaced(case_text(4), "wire_ff = 1.0\n", "")
    with pytest.raises(cases.PathError, match="case probe stage 1: missing \\['wire_ff'\\]"):
        cases.parse_case(text, "probe")


def test_side_level_other_than_zero_or_one_is_rejected():
    text = replaced(case_text(4), "sides = {}", "sides = {B = 2}")
    with pytest.raises(cases.PathError, match="case probe stage 1: side B = 2"):
        cases.parse_case(text, "probe")


@pytest.mark.parametrize("fanout, count", [("", 0), (", ".join([ONE] * 6), 6)])
def test_fanout_past_the_limits_is_rejected(fanout, count):
    with pytest.raises(cases.PathError, match=f"case probe stage 4: {count} input pins"):
        cases.parse_case(case_text(4, last_fanout=fanout), "probe")


SIDE = '{{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {{}}, drives = [{drives}]}}'


@pytest.mark.parametrize("count", [0, 6])
def test_fanout_cell_driving_pins_past_the_limits_is_rejected(count):
    side = SIDE.format(drives=", ".join([ONE] * count))
    with pytest.raises(cases.PathError, match=f"INVx1_ASAP7_75t_R drives {count} input pins"):
        cases.parse_case(case_text(4, last_fanout=side), "probe")


@pytest.mark.parametrize("drives, message", [
    ('drives = "A"', "drives must be a list of tables"),
    ("drives = [3]", "entry 3 is not a table"),
    (f"drives = [{ONE[:-1]}, drives = [{ONE}]}}]", "unknown \\['drives'\\] keys"),
])
def test_garbled_drives_are_rejected(drives, message):
    side = '{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, ' + drives + '}'
    with pytest.raises(cases.PathError, match=message):
        cases.parse_case(case_text(4, last_fanout=side), "probe")


def test_fanout_cell_driving_pins_is_read():
    case = cases.parse_case(case_text(4, last_fanout=SIDE.format(drives=", ".join([ONE] * 5))), "probe")
    assert [len(load.drives) for load in case.stages[-1].fanout] == [5]
    assert case.cells == ["INVx1_ASAP7_75t_R"]


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(cases.PathError, match="is missing"):
        cases.read_case(tmp_path / "absent.toml")


def test_empty_case_folder_fails(tmp_path):
    with pytest.raises(cases.PathError, match="no path case"):
        cases.read_cases(tmp_path)


def test_committed_cases_are_read():
    committed = cases.read_cases()
    print(f"{len(committed)} committed cases")
    assert len(committed) >= 20


# Cases against the kit

def checked(cells, text):
    return paths.check_case(cases.parse_case(text, "probe"), cells)


def oai_stage(sides, pin="B"):
    return ("\n[[stage]]\ncell = \"OAI21xp5_ASAP7_75t_R\"\n"
            f"input = \"{pin}\"\nsides = {sides}\nwire_ff = 1.0\nfanout = []\n")


def test_edges_follow_the_senses(cells):
    text = case_text(4)
    text = text.replace(INVERTER.format(fanout=""), oai_stage("{A1 = 1, A2 = 0}"), 1)
    plan = checked(cells, text)
    assert plan.edges == ["fall", "rise", "fall", "rise"]
    assert plan.arcs[0].when == "A1 * !A2"


def test_unknown_cell_is_rejected_with_its_stage(cells):
    text = case_text(4).replace("INVx1_ASAP7_75t_R", "NOPE2xp5_ASAP7_75t_R", 2)
    missing = paths.Cells(BUILD, "tt").load(["NOPE2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    with pytest.raises(cases.PathError, match="case probe stage 1: NOPE2xp5_ASAP7_75t_R is not a kit cell"):
        checked(missing, text)


@pytest.mark.parametrize("old, new, message", [
    ('input = "A"', 'input = "Z"', "INVx1_ASAP7_75t_R has no input Z"),
])
def test_case_past_the_kit_is_rejected_with_its_stage(cells, old, new, message):
    with pytest.raises(cases.PathError, match=f"case probe stage 1: {message}"):
        checked(cells, replaced(case_text(4), old, new))


@pytest.mark.parametrize("step, rejected", [(-0.01, True), (0.0, False)])
def test_input_slew_below_the_first_slew_index_is_rejected(cells, step, rejected):
    first = cells.first_slew("INVx1_ASAP7_75t_R")
    text = replaced(case_text(4), "input_slew_ps = 20.0", f"input_slew_ps = {first + step:.6g}")
    if rejected:
        with pytest.raises(cases.PathError, match=f"case probe stage 1: input slew {first + step:g} ps is below"):
            checked(cells, text)
    else:
        checked(cells, text)


def test_side_state_that_does_not_sensitise_is_rejected(cells):
    text = case_text(4).replace(INVERTER.format(fanout=""), oai_stage("{A1 = 0, A2 = 0}"), 1)
    with pytest.raises(cases.PathError, match="case probe stage 1: side state A1=0, A2=0 does not sensitise"):
        checked(cells, text)


def test_side_state_must_tie_every_other_input(cells):
    text = case_text(4).replace(INVERTER.format(fanout=""), oai_stage("{A1 = 1}"), 1)
    with pytest.raises(cases.PathError, match="case probe stage 1: sides \\['A1'\\] must tie exactly"):
        checked(cells, text)


def full_adder_stage(extra):
    return ('\n[[stage]]\ncell = "FAx1_ASAP7_75t_R"\ninput = "A"\nsides = {B = 1, CI = 0}\nwire_ff = 1.0\n'
            f"fanout = []\n{extra}")


def test_negative_load_on_the_other_output_is_rejected():
    adder = paths.Cells(BUILD, "tt").load(["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    text = case_text(4).replace(INVERTER.format(fanout=""),
                                full_adder_stage('output = "CON"\nloads_ff = {SN = -0.01}\n'), 1)
    with pytest.raises(cases.PathError, match="case probe stage 1: load -0.01 fF on SN is negative"):
        checked(adder, text)


@pytest.mark.parametrize("extra, message", [
    ("", "FAx1_ASAP7_75t_R has outputs CON, SN; name the one the path takes"),
    ('output = "SN"\n', "loads_ff must state the load on exactly \\['CON'\\]"),
    ('output = "SN"\nloads_ff = {SN = 1.0}\n', "loads_ff must state the load on exactly \\['CON'\\]"),
])
def test_multi_output_stage_must_state_every_output_load(extra, message):
    adder = paths.Cells(BUILD, "tt").load(["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    text = case_text(4).replace(INVERTER.format(fanout=""), full_adder_stage(extra), 1)
    with pytest.raises(cases.PathError, match=f"case probe stage 1: {message}"):
        checked(adder, text)
    stated = case_text(4).replace(INVERTER.format(fanout=""),
                                  full_adder_stage('output = "SN"\nloads_ff = {CON = 2.0}\n'), 1)
    plan = checked(adder, stated)
    adder.standard_loads = {"R": 0.99}
    assert "cl1_con n1_con 0 2f" in "\n".join(pathdeck.circuit_lines(plan, adder))
    assert "set_load 2 [get_nets n1_con]" in timing.constraints_text(plan, adder, 1e-12, 1e-15)
    assert ".CON(n1_con)" in timing.verilog_text(plan, adder) and ".SN(n1)" in timing.verilog_text(plan, adder)


@pytest.mark.parametrize("built, outside", [
    (["INVx1_ASAP7_75t_R"], {"probe": ["FAx1_ASAP7_75t_R"]}),
    (["FAx1_ASAP7_75t_R"], {"probe": ["INVx1_ASAP7_75t_R"]}),
    (["INVx1_ASAP7_75t_R", "FAx1_ASAP7_75t_R"], {}),
    ([], {"probe": ["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]}),
], ids=["adder-missing", "inverter-missing", "both-built", "nothing-built"])
def test_case_through_a_cell_outside_the_build_is_named(built, outside):
    text = case_text(4).replace(INVERTER.format(fanout=""),
                                full_adder_stage('output = "SN"\nloads_ff = {CON = 0.0}\n'), 1)
    case = cases.parse_case(text, "probe")
    assert paths.outside_build([case], built) == outside
    lines = report.outside_lines(outside)
    assert bool(lines) == bool(outside)
    if outside:
        assert f"| probe | {', '.join(outside['probe'])} |" in lines


# Design rules

INVERTER_PIN = {("INVx1_ASAP7_75t_R", "A"): 0.248}


def breaks(cells, text, caps=INVERTER_PIN, first=0.23, written=("INVx1_ASAP7_75t_R",)):
    plan = checked(cells, text)
    return paths.rule_breaks(plan, cells, caps, {cell: first for cell in written}, set(written))


@pytest.mark.parametrize("first, refused", [(0.249, True), (0.248, False), (0.247, False), (0.72, True)])
def test_load_below_the_first_index_is_refused(cells, first, refused):
    found = breaks(cells, replaced(case_text(4), "wire_ff = 1.0", "wire_ff = 0.0"), first=first)
    print(found)
    expected = f"stage 1: load 0.248 fF is below the first load index of INVx1_ASAP7_75t_R, {first:g} fF"
    assert any(expected in line for line in found) == refused


def shipped_pin(cells):
    return {("INVx1_ASAP7_75t_R", "A"): cells.shipped_capacitance("INVx1_ASAP7_75t_R", "A")}


def test_light_stage_of_a_cell_left_out_is_passed_over(cells):
    text = replaced(case_text(4), "wire_ff = 1.0", "wire_ff = 0.0")
    assert breaks(cells, text, caps=shipped_pin(cells), written=()) == []


@pytest.mark.parametrize("wire, refused", [(45.83, False), (45.832, False), (45.833, True), (46.08, True)],
                         ids=["under", "at", "just-over", "wire-at-the-limit"])
def test_stage_load_past_max_capacitance_is_refused(cells, wire, refused):
    # The wire and the next stage's pin of 0.248 fF against INVx1's 46.08 fF
    found = breaks(cells, replaced(case_text(4), "wire_ff = 1.0", f"wire_ff = {wire}"))
    print(found)
    assert any("stage 1: load" in line and "past the max_capacitance 46.08 fF of INVx1_ASAP7_75t_R Y" in line
               for line in found) == refused


def test_wire_past_max_capacitance_is_refused_on_a_stage_of_a_cell_left_out(cells):
    caps = shipped_pin(cells)
    found = breaks(cells, replaced(case_text(4), "wire_ff = 1.0", "wire_ff = 45.5"), caps=caps, written=())
    load = 45.5 + caps[("INVx1_ASAP7_75t_R", "A")]
    print(found)
    assert load > 46.08 and found == [f"stage 1: load {load:.4g} fF on Y is past the max_capacitance 46.08 fF of "
                                      "INVx1_ASAP7_75t_R Y"]


@pytest.mark.parametrize("slew, refused", [(319.99, False), (320.0, False), (320.01, True)],
                         ids=["just-under", "at", "just-over"])
def test_input_slew_past_max_transition_is_refused(cells, slew, refused):
    found = breaks(cells, replaced(case_text(4), "input_slew_ps = 20.0", f"input_slew_ps = {slew}"))
    assert found == ([f"stage 1: input slew {slew:g} ps is past the max_transition 320 ps of INVx1_ASAP7_75t_R A"]
                     if refused else [])


@pytest.mark.parametrize("slew, refused", [(319.99, False), (320.0, False), (320.01, True)],
                         ids=["just-under", "at", "just-over"])
def test_stage_slew_past_max_transition_in_ngspice_is_refused(cells, slew, refused):
    plan = checked(cells, case_text(4))
    measured = [{"arrival_ps": 10.0 * number, "slew_ps": 20.0} for number in range(1, 5)]
    measured[2]["slew_ps"] = slew
    found = paths.slew_breaks(plan, cells, measured)
    assert found == ([f"stage 3: output slew {slew:.4g} ps in ngspice is past the max_transition 320 ps of the "
                      "pins on Y"] if refused else [])


def adder_breaks(sides, sn_wire, con_load, output="SN"):
    adder = paths.Cells(BUILD, "tt").load(["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    other = "CON" if output == "SN" else "SN"
    stage = ('\n[[stage]]\ncell = "FAx1_ASAP7_75t_R"\ninput = "A"\n'
             f"sides = {sides}\nwire_ff = {sn_wire}\nfanout = []\n"
             f'output = "{output}"\nloads_ff = {{{other} = {con_load}}}\n')
    text = case_text(4).replace(INVERTER.format(fanout=""), stage, 1)
    plan = checked(adder, text)
    caps = {**INVERTER_PIN, ("FAx1_ASAP7_75t_R", "A"): 0.977}
    return paths.rule_breaks(plan, adder, caps, {"FAx1_ASAP7_75t_R": 0.23, "INVx1_ASAP7_75t_R": 0.23},
                             {"FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"})


@pytest.mark.parametrize("sn_wire, con_load, refused", [
    (45.0, 46.08, []),
    (46.0, 1.0, ["SN"]),
    (1.0, 46.1, ["CON"]),
    (46.0, 46.1, ["SN", "CON"]),
], ids=["both-within", "sn-over", "con-over", "both-over"])
def test_each_output_pin_of_a_two_output_stage_keeps_its_own_limit(sn_wire, con_load, refused):
    # A into SN with B and CI low, where CON holds, so its load is only a capacitance
    found = adder_breaks("{B = 0, CI = 0}", sn_wire, con_load)
    print(found)
    assert [line.split(" on ")[1].split()[0] for line in found if "max_capacitance" in line] == refused
    assert not any("switches" in line for line in found)


@pytest.mark.parametrize("sides, con_load, refused", [
    ("{B = 1, CI = 0}", 1.0, True),
    ("{B = 1, CI = 0}", 0.0, False),
    ("{B = 0, CI = 0}", 1.0, False),
    ("{B = 1, CI = 1}", 2.0, False),
], ids=["switching-loaded", "switching-open", "holding-low", "holding-high"])
def test_sum_arc_that_switches_a_loaded_carry_is_refused(sides, con_load, refused):
    found = adder_breaks(sides, 1.0, con_load)
    print(found)
    assert any("CON switches on A->SN" in line and "the SN tables hold it open" in line for line in found) == refused


def test_carry_arc_with_a_loaded_sum_is_kept():
    # SN drives no gate inside the cell, so a load on it leaves CON's tables true
    assert adder_breaks("{B = 1, CI = 0}", 1.0, 2.0, output="CON") == []


def marked(name, reason=""):
    case = cases.parse_case(case_text(4, name=name), name)
    case.refused = reason
    return case


def test_refused_cases_must_be_marked_and_marked_cases_refused():
    kept, refused = marked("kept"), marked("refused", "a 60 fF wire past max_capacitance")
    unmarked, unrefused = marked("unmarked"), marked("unrefused", "a slew past max_transition")
    refusals = {"refused": ["stage 1: load 60 fF ..."], "unmarked": ["stage 2: output slew 400 ps ..."]}
    for order in (1, -1):
        problems = paths.judge_refusals([kept, refused, unmarked, unrefused][::order], refusals)
        print("\n".join(problems))
        assert sorted(problems) == [
            "case unmarked is refused and not marked so: stage 2: output slew 400 ps ...",
            "case unrefused is marked refused (a slew past max_transition) and keeps every design rule"]
    assert paths.judge_refusals([kept, refused], refusals) == []


def test_case_outside_the_build_is_judged_on_its_checks_before_simulation():
    unmarked, unrefused = marked("unmarked"), marked("unrefused", "a slew past max_transition")
    refusals = {"unmarked": ["stage 2: load 60 fF ..."]}
    assert paths.judge_refusals([unmarked, unrefused], refusals, {"unmarked": [], "unrefused": []}) == [
        "case unmarked is refused and not marked so: stage 2: load 60 fF ..."]


def test_pin_of_a_cell_left_out_counts_at_its_shipped_capacitance():
    adder = paths.Cells(BUILD, "tt").load(["FAx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    shipped = adder.shipped_capacitance("FAx1_ASAP7_75t_R", "A")
    print(f"shipped FAx1 A {shipped:.4f} fF")
    text = replaced(case_text(4), "wire_ff = 1.0\nfanout = []",
                    'wire_ff = 45.5\nfanout = [{cell = "FAx1_ASAP7_75t_R", pin = "A", sides = {B = 1, CI = 0}}]')
    plan = checked(adder, text)
    caps = {**INVERTER_PIN, ("FAx1_ASAP7_75t_R", "A"): shipped}
    found = paths.rule_breaks(plan, adder, caps, {"INVx1_ASAP7_75t_R": 0.23}, {"INVx1_ASAP7_75t_R"})
    assert shipped > 0.4 and found == [f"stage 1: load {45.5 + 0.248 + shipped:.4g} fF on Y is past the "
                                       "max_capacitance 46.08 fF of INVx1_ASAP7_75t_R Y"]


@pytest.mark.parametrize("text, message", [
    ('refused = ""\n', "refused must give the rule"),
    ("refused = 1\n", "refused must give the rule"),
    ('unmet = ""\n', "unmet must give the gate"),
    ("unmet = 1\n", "unmet must give the gate"),
    ('refused = "max_capacitance"\nunmet = "project gate"\n', "cannot be unmet too"),
])
def test_mark_without_a_reason_is_rejected(text, message):
    with pytest.raises(cases.PathError, match=message):
        cases.parse_case(text + case_text(4), "probe")


def test_committed_marked_cases_break_each_rule():
    reasons = [case.refused for case in cases.read_cases() if case.refused]
    print("\n".join(reasons))
    for rule in ("max_transition", "max_capacitance", "CON"):
        assert any(rule in reason for reason in reasons), rule


def test_deck_and_netlist_carry_the_case_loads(cells):
    text = case_text(4).replace(INVERTER.format(fanout=""), oai_stage("{A1 = 1, A2 = 0}"), 1)
    plan = checked(cells, text)
    cells.standard_loads = {"R": 0.99}
    deck = "\n".join(pathdeck.circuit_lines(plan, cells))
    netlist = timing.verilog_text(plan, cells)
    constraints = timing.constraints_text(plan, cells, 1e-12, 1e-15)
    assert "xs1 vdd vss n0 vdd vss n1 OAI21xp5_ASAP7_75t_R" in deck
    assert ".A1(1'b1), .A2(1'b0), .B(n0), .Y(n1)" in netlist
    for number in range(1, 5):
        assert f"cw{number} n{number} 0 1f" in deck
        assert f"set_load 1 [get_nets n{number}]" in constraints
    assert "cf4_0_y f4_0_y 0 0.99f" in deck and "set_load 0.99 [get_nets f4_0_y]" in constraints


def test_fanout_cell_drives_real_pins_with_open_outputs(cells):
    plan = checked(cells, case_text(4, last_fanout=SIDE.format(drives=f"{ONE}, {ONE}")))
    cells.standard_loads = {"R": 0.99}
    deck = "\n".join(pathdeck.circuit_lines(plan, cells))
    netlist = timing.verilog_text(plan, cells)
    constraints = timing.constraints_text(plan, cells, 1e-12, 1e-15)
    print(deck, netlist, constraints, sep="\n")
    assert "xf4_0 n4 vdd vss f4_0_y INVx1_ASAP7_75t_R" in deck
    for place in (0, 1):
        assert f"INVx1_ASAP7_75t_R g4_0_{place} (.A(f4_0_y), .Y(g4_0_{place}_y));" in netlist
        assert f"xg4_0_{place} f4_0_y vdd vss g4_0_{place}_y INVx1_ASAP7_75t_R" in deck
    assert "cf4_0_y" not in deck and "f4_0_y]" not in constraints


def test_fanout_cell_with_two_outputs_cannot_drive_pins(cells):
    adder = '{cell = "FAx1_ASAP7_75t_R", pin = "A", sides = {B = 1, CI = 0}, drives = [' + ONE + ']}'
    full = paths.Cells(BUILD, "tt").load(["INVx1_ASAP7_75t_R", "FAx1_ASAP7_75t_R"])
    with pytest.raises(cases.PathError, match="drives needs a cell with one output"):
        checked(full, case_text(4, last_fanout=adder))


@pytest.mark.parametrize("pin, refused", [(9.21, False), (9.22, True)])
def test_fanout_cell_load_past_its_max_capacitance_is_refused(cells, pin, refused):
    # Five pins on the fanout inverter against its 46.08 fF
    text = case_text(4, last_fanout=SIDE.format(drives=", ".join([ONE] * 5)))
    found = breaks(cells, text, caps={("INVx1_ASAP7_75t_R", "A"): pin})
    print(found)
    assert any("on fanout INVx1_ASAP7_75t_R Y is past its max_capacitance 46.08 fF" in line
               for line in found) == refused


MIXED = {1: "R", 2: "L", 3: "SL", 4: "R"}


@pytest.fixture(scope="module")
def mixed_cells():
    return paths.Cells(BUILD, "tt").load([f"INVx1_ASAP7_75t_{flavour}" for flavour in ("R", "L", "SL")])


def mixed_case():
    """Four inverters of R, L, SL and R, the last driving one SL inverter."""
    last = '{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}'
    stages = [INVERTER.format(fanout=last if number == 4 else "").replace("_R", f"_{flavour}")
              for number, flavour in MIXED.items()]
    return CASE.format(name="probe", stages="".join(stages))


def test_mixed_flavours_reach_the_deck_the_netlist_and_the_libraries(mixed_cells, tmp_path):
    plan = checked(mixed_cells, mixed_case())
    assert plan.flavours == ["L", "R", "SL"]
    mixed_cells.standard_loads = {"R": 0.99, "L": 1.01, "SL": 1.03}

    # Each stage is its own flavour's subcircuit in the deck and its own cell in the Verilog netlist
    deck = "\n".join(pathdeck.circuit_lines(plan, mixed_cells))
    netlist = timing.verilog_text(plan, mixed_cells)
    for number, flavour in MIXED.items():
        assert re.search(rf"^xs{number} .* INVx1_ASAP7_75t_{flavour}$", deck, re.M), number
        assert f"  INVx1_ASAP7_75t_{flavour} s{number} (" in netlist
    assert "  INVx1_ASAP7_75t_SL f4_0 (" in netlist
    assert "cf4_0_y f4_0_y 0 1.03f" in deck
    assert "set_load 1.03 [get_nets f4_0_y]" in timing.constraints_text(plan, mixed_cells, 1e-12, 1e-15)

    # The subcircuits come from each flavour's own netlist, whose devices differ
    text = pathdeck.netlist_path(tmp_path, mixed_cells, plan.case.cells).read_text()
    print(text)
    for flavour, vt in (("R", "rvt"), ("L", "lvt"), ("SL", "slvt")):
        body = text[text.index(f".SUBCKT INVx1_ASAP7_75t_{flavour} "):]
        body = body[:body.index(".ENDS")]
        assert re.findall(r" ([np]mos_\w+) ", body) == [f"nmos_{vt}", f"pmos_{vt}"], flavour

    # OpenSTA reads one library a flavour, or the shipped file of each flavour
    views = SimpleNamespace(libraries={("project", flavour): Path(f"{flavour}.lib") for flavour in ("R", "L", "SL")})
    flow_home = mixed_cells.context("INVx1_ASAP7_75t_R").flow_home
    assert paths.case_libraries(plan, "project", views, flow_home, "tt") == [Path("L.lib"), Path("R.lib"),
                                                                             Path("SL.lib")]
    shipped = [path.name for path in paths.case_libraries(plan, "shipped", views, flow_home, "tt")]
    print(shipped)
    assert sorted(name.split("_")[2] for name in shipped) == ["LVT", "RVT", "SLVT"]


# ngspice results

def test_missing_stage_output_fails(cells):
    plan = checked(cells, case_text(4))
    names = pathdeck.fields_of(1, 4)
    row = [1e-11, 1e-11, 0.7, 0.0] * 4
    with pytest.raises(cases.PathError, match="13 values from ngspice, expected 16"):
        pathdeck.read_transient(plan, row[:13], cells.context("INVx1_ASAP7_75t_R").thresholds)
    section = measure.Section("", names, "case probe from stage 1", ["slew 20 ps rise"])
    line = "0," + ",".join("" if name == "arrival_3" else "1e-11" for name in names) + ",end"
    with pytest.raises(measure.MeasureError, match="case probe from stage 1 point 0 .*measure failed: arrival_3"):
        measure.parse_rows(line, section)


def slow_chain(cells):
    text = replaced(case_text(4).replace("wire_ff = 1.0", "wire_ff = 46.08"), "input_slew_ps = 20.0",
                    "input_slew_ps = 320.0")
    cells.standard_loads = {"R": 0.99}
    return checked(cells, text)


def test_short_window_is_doubled_until_every_stage_has_switched(cells, tmp_path, monkeypatch):
    plan = slow_chain(cells)
    (full,) = pathdeck.simulate([plan], cells, tmp_path / "full")

    # 50 ps a stage and no tail ends the first run before the last stage has switched
    monkeypatch.setattr(pathdeck, "STAGE_WINDOW", 50e-12)
    monkeypatch.setattr(pathdeck, "TAIL_WINDOW", 0.0)
    (doubled,) = pathdeck.simulate([plan], cells, tmp_path / "doubled")
    for number, (long, short) in enumerate(zip(full, doubled), 1):
        print(f"stage {number}: {long['arrival_ps']:.3f} ps in the full window, {short['arrival_ps']:.3f} ps doubled")
        assert short["arrival_ps"] == pytest.approx(long["arrival_ps"], rel=1e-3)
        assert short["slew_ps"] == pytest.approx(long["slew_ps"], rel=1e-3)

    # The same run without doubling fails on a measure that its window cut short
    monkeypatch.setattr(pathdeck, "WINDOW_DOUBLINGS", 0)
    with pytest.raises(cases.PathError, match="case probe from stage 1 .* out of interval"):
        pathdeck.simulate([plan], cells, tmp_path / "single")


def test_output_that_does_not_switch_fails(cells):
    plan = checked(cells, case_text(4))
    th = cells.context("INVx1_ASAP7_75t_R").thresholds
    row = [1e-11, 1e-11, th.vdd, 0.0, 2e-11, 1e-11, 0.0, th.vdd] * 2
    pathdeck.read_transient(plan, row, th)
    row[3] = 0.3
    with pytest.raises(cases.PathError, match="case probe stage 1: output at 0.3000 V, not at 0 V at the end check"):
        pathdeck.read_transient(plan, row, th)


# OpenSTA logs

STA_LOG = """stage_pin s1/Y
 r 10.00000:10.50000 f 9.00000:9.25000
s1/Y ^ 4.00000:4.50000 v 3.00000:3.75000
zupathcheck: checks
zupathcheck: checks end
zupathcheck: done
"""
# OpenSTA 3.1.0's report_check_types -max_slew -max_capacitance -violators on two INVx1 from a 400 ps edge
VIOLATORS = """zupathcheck: checks
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
s1/Y                                  320.00  562.47 -242.47 (VIOLATED)
s1/A                                  320.00  400.00  -80.00 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
s1/Y                                   46.08   60.62  -14.54 (VIOLATED)

zupathcheck: checks end
"""


def test_sta_log_gives_late_arrivals_and_slews():
    found = timing.read_sta_log(STA_LOG, ["s1/Y"])
    assert found["s1/Y"]["arrival"] == {"rise": 10.5, "fall": 9.25}
    assert found["s1/Y"]["slew"] == {"rise": 4.5, "fall": 3.75}


def test_sta_log_with_a_warning_fails():
    log = "Warning 1212: lib/x.lib line 3, timing group from output port.\n" + STA_LOG
    with pytest.raises(cases.PathError, match="Warning 1212"):
        timing.read_sta_log(log, ["s1/Y"])
    assert timing.read_sta_log(log, ["s1/Y"], allowed=["lib/x.lib"])


@pytest.mark.parametrize("log, message", [
    (STA_LOG.replace("zupathcheck: done\n", ""), "stopped before the end"),
    (STA_LOG.replace(" r 10.00000:10.50000 f 9.00000:9.25000\n", ""), "no arrival or slew for s1/Y"),
    ("Error: cannot read file lib.lib.\n" + STA_LOG, "cannot read file"),
])
def test_garbled_or_short_sta_log_fails(log, message):
    with pytest.raises(cases.PathError, match=message):
        timing.read_sta_log(log, ["s1/Y"])


def test_sta_log_gives_no_check_for_a_clean_case():
    assert timing.read_sta_log(STA_LOG, ["s1/Y"])[timing.CHECKS] == []


def test_sta_log_gives_each_pin_past_its_limit():
    found = timing.read_sta_log(STA_LOG.replace("zupathcheck: checks\nzupathcheck: checks end\n", VIOLATORS),
                                ["s1/Y"])
    print("\n".join(found[timing.CHECKS]))
    assert found[timing.CHECKS] == ["OpenSTA: s1/Y at 562.47 is past its max_transition 320",
                                    "OpenSTA: s1/A at 400 is past its max_transition 320",
                                    "OpenSTA: s1/Y at 60.62 is past its max_capacitance 46.08"]
    assert found["s1/Y"]["arrival"] == {"rise": 10.5, "fall": 9.25}


@pytest.mark.parametrize("old, new, message", [
    ("zupathcheck: checks end\n", "", "no design-rule check block"),
    ("max capacitance\n", "max fanout\n", "unread line 'max fanout'"),
    ("-242.47 (VIOLATED)", "-242.47 (MET)", "unread line 's1/Y                                  320.00  562.47"),
    ("320.00  400.00", "320.00  wide", "unread line 's1/A"),
], ids=["no-end", "other-section", "not-violated", "garbled-number"])
def test_garbled_check_block_fails(old, new, message):
    log = STA_LOG.replace("zupathcheck: checks\nzupathcheck: checks end\n", VIOLATORS)
    with pytest.raises(cases.PathError, match=message):
        timing.read_sta_log(log.replace(old, new, 1), ["s1/Y"])


def test_sta_without_a_library_fails(tmp_path):
    with pytest.raises(cases.PathError, match="OpenSTA exited"):
        timing.sta_run(tmp_path, [tmp_path / "absent.lib"], "module path_probe (n0);\n  input n0;\nendmodule\n",
                       "path_probe", "set stage_pins {}\n")


# Gates

def result(name, project, effort, bound=15.0, blocked=""):
    return {"case": name, "blocked_by": blocked, "project_pct": project, "effort_pct": effort,
            "effort_bound_pct": bound}


def test_path_just_past_the_project_gate_fails():
    assert paths.misses([result("inside", 10.0, 0.0)]) == []
    assert paths.misses([result("past", -10.01, 0.0)]) == [("past", "project", -10.01, 10.0)]


def test_path_just_past_its_effort_bound_fails():
    assert paths.misses([result("past", 0.0, 15.01)]) == [("past", "effort", 15.01, 15.0)]


def test_blocked_path_is_not_gated():
    assert paths.misses([result("blocked", None, None, None, "zupathcheck:liberty:X/tt/present")]) == []


def test_path_blocked_by_a_model_keeps_the_project_gate():
    row = "plan:models:XNOR2xp5_ASAP7_75t_R/B/A"
    assert paths.misses([result("model", -10.01, None, None, row)]) == [("model", "project", -10.01, 10.0)]
    assert paths.misses([result("model", 10.0, None, None, row)]) == []
    both = f"{row} zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present"
    assert paths.liberty_rows(both) == ["zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present"]
    assert paths.misses([result("both", None, None, None, both)]) == []


def test_case_written_as_failing_is_no_miss_while_it_misses_with_its_row():
    marked = {**result("side", -12.06, -12.0), "unmet": "project gate"}
    assert paths.misses([marked]) == []
    assert paths.unmet_problems([marked], pending={"plan:paths:side"}) == []
    assert paths.unmet_problems([marked], pending=set()) == [
        "side is written as failing (project -12.06% against 10.00%) and plan:paths:side is not in signoff/pending"]


@pytest.mark.parametrize("project, effort", [(10.0, 0.0), (-9.99, 14.99)])
def test_case_written_as_failing_that_meets_every_gate_is_a_miss(project, effort):
    marked = {**result("side", project, effort), "unmet": "project gate"}
    assert paths.unmet_problems([marked], pending={"plan:paths:side"}) == [
        "side is written as failing and meets every gate: remove its unmet mark and its pending row"]


def test_unmarked_case_is_no_unmet_problem():
    assert paths.unmet_problems([{**result("past", -12.06, 0.0), "unmet": ""}], pending=set()) == []


def test_case_written_as_failing_stays_out_of_the_gate_table():
    figures = {"shipped_pct": 50.0, "linear_pct": 60.0}
    marked = {**result("side", -12.06, -12.0), **figures, "unmet": "project gate"}
    kept = {**result("kept", 3.0, 4.0), **figures, "unmet": ""}
    lines = report.gate_lines([marked, kept], {})
    print("\n".join(lines + report.unmet_lines([marked, kept])))
    assert "| kept | +3.00% | pass |" in lines[2] and not any("side" in line for line in lines)
    assert any(line.startswith("| side | project gate | -12.06% | -12.00% | plan:paths:side |")
               for line in report.unmet_lines([marked, kept]))
    assert report.unmet_lines([kept]) == ["No case is written as failing.", ""]


@pytest.mark.parametrize("first, second", [(-9.0, 4.0), (4.0, -9.0)])
def test_worst_path_is_the_largest_error_in_either_order(first, second):
    rows = [result("a", first, 0.0), result("b", second, 0.0), result("c", None, None)]
    assert paths.worst(rows, "project_pct")["project_pct"] == -9.0


def test_worst_of_nothing_fails():
    with pytest.raises(cases.PathError, match="no path has"):
        paths.worst([result("c", None, None)], "project_pct")


def playback_row(klass, error_pct, where="INVx1_ASAP7_75t_R"):
    return {"klass": klass, "quantity": "delay", "error_pct": error_pct, "cell": where, "pin": "A", "edge": "fall",
            "slew_ps": 56.6, "load_ff": 0.86}


def calibrated(name, effort, classes="inverting"):
    return {"case": name, "blocked_by": "", "classes": classes, "effort_pct": effort,
            "rows": [{"klass": klass} for klass in classes.split()]}


@pytest.mark.parametrize("first, second", [(-8.0, 3.0), (3.0, -8.0)])
def test_playback_part_is_the_worst_relative_delay_error_in_either_order(first, second):
    rows = [playback_row("inverting", first), playback_row("inverting", second), playback_row("buffering", 30.0)]
    rows.append({**playback_row("inverting", 50.0), "quantity": "slew"})
    assert paths.playback_delay_pct(rows, "inverting")[0] == 8.0
    with pytest.raises(cases.PathError, match="no played-back delay of a parity arc"):
        paths.playback_delay_pct(rows, "parity")


@pytest.mark.parametrize("first, second", [(-6.0, 2.0), (2.0, -6.0)])
def test_path_bound_takes_the_worst_calibration_path_in_either_order(first, second):
    results = [calibrated("a", first), calibrated("b", second)]
    bounds = paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a", "b")})
    assert bounds["inverting"]["bound_pct"] == pytest.approx(11.0)
    assert bounds["inverting"]["case"] == ("a" if first == -6.0 else "b")


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_arc_is_no_part_of_its_class_bound(order):
    rows = [{**playback_row("parity", -6.35, "FAx1_ASAP7_75t_R"), "output": "SN", "when": "!A * !B"},
            {**playback_row("parity", 2.0, "XNOR2xp5_ASAP7_75t_R"), "output": "Y", "when": "B"}][::order]
    left_out = [{"cell": "FAx1_ASAP7_75t_R", "pin": "A", "output": "SN", "when": "!A * !B"}]
    kept = paths.modelled_rows(rows, left_out)
    assert [row["cell"] for row in kept] == ["XNOR2xp5_ASAP7_75t_R"]
    assert paths.playback_delay_pct(kept, "parity")[0] == pytest.approx(2.0)
    assert paths.playback_delay_pct(paths.modelled_rows(rows, []), "parity")[0] == pytest.approx(6.35)


def margin_row(cell, when, error_pct, klass="parity"):
    return {**playback_row(klass, error_pct, cell), "output": "SN", "when": when}


@pytest.mark.parametrize("order", [1, -1])
def test_arc_just_past_its_class_margin_is_kept_out(order):
    # 10% committed less 7.68% on the worst calibration case leaves 2.32%
    bounds = {"parity": {"calibration_pct": 7.68}}
    rows = [margin_row("FAx1_ASAP7_75t_R", "!A * !B", -2.33), margin_row("FAx1_ASAP7_75t_R", "A * B", 2.31)][::order]
    found = paths.past_margin(bounds, rows, {"parity": 10.0})
    assert list(found) == [("FAx1_ASAP7_75t_R", "A", "SN", "!A * !B")]
    error, klass, margin = found[("FAx1_ASAP7_75t_R", "A", "SN", "!A * !B")]
    assert (error, klass, margin) == (pytest.approx(2.33), "parity", pytest.approx(2.32))


def test_kept_out_arc_blocks_the_effort_model_on_its_paths():
    key = ("FAx1_ASAP7_75t_R", "A", "SN", "!A * !B")
    row = "plan:models:FAx1_ASAP7_75t_R/A/!A*!B"
    through = {"case": "through", "blocked_by": "", "project_pct": 12.0, "effort_pct": 1.0, "effort_ps": 10.0,
               "linear_pct": 2.0,
               "linear_ps": 11.0, "rows": [{"cell": "FAx1_ASAP7_75t_R", "pin": "A", "output": "SN", "when": "!A * !B",
                                           "effort_pct": 1.0, "effort_delay_ps": 10.0}]}
    other = {**through, "case": "other", "rows": [{**through["rows"][0], "when": "B * CI"}]}
    with pytest.raises(cases.PathError, match=f"{re.escape(row)} lies past its class's margin and is not in"):
        paths.keep_out([through, other], {key: (2.65, "parity", 2.32)}, set())
    paths.keep_out([through, other], {key: (2.65, "parity", 2.32)}, {row})
    assert through["blocked_by"] == row and through["effort_pct"] is None and through["linear_pct"] is None
    assert "effort_pct" not in through["rows"][0]
    assert other["blocked_by"] == "" and other["effort_pct"] == 1.0

    # The project's Liberty still gates the path
    assert paths.misses([through]) == [("through", "project", 12.0, paths.STA_BOUND_PCT)]


def test_path_bound_past_the_limit_fails():
    results = [calibrated("a", 15.01)]
    with pytest.raises(cases.PathError, match="past 20%"):
        paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a",)})
    results = [calibrated("a", 15.0)]
    bounds = paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a",)})
    assert bounds["inverting"]["bound_pct"] == 20.0


@pytest.mark.parametrize("results, calibration, message", [
    ([calibrated("a", 1.0)], {}, "no unblocked calibration case of inverting arcs, so"),
    ([calibrated("a", 1.0)], {"inverting": ("absent",)}, "calibration case absent of inverting arcs was not run"),
    ([calibrated("a", 1.0, "buffering inverting")], {"inverting": ("a",), "buffering": ("a",)},
     "calibration case a of buffering arcs holds buffering inverting stages"),
    ([calibrated("a", 1.0), {**calibrated("b", None), "blocked_by": "row"}], {"inverting": ("b",)},
     r"no unblocked calibration case of inverting arcs \(b blocked\)"),
    ([calibrated("a", 1.0), calibrated("b", None)], {"inverting": ("a", "b")},
     "calibration case b of inverting arcs has no effort figure"),
])
def test_class_without_a_sound_calibration_has_no_bound(results, calibration, message):
    rows = [playback_row("inverting", 1.0), playback_row("buffering", 1.0)]
    with pytest.raises(cases.PathError, match=message):
        paths.path_bounds(results, rows, calibration)


@pytest.mark.parametrize("order", [1, -1])
def test_blocked_calibration_case_is_passed_over(order):
    results = [calibrated("a", -2.0), {**calibrated("b", None), "blocked_by": "plan:models:X/A/-"}][::order]
    bounds = paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a", "b")})
    assert bounds["inverting"]["bound_pct"] == pytest.approx(7.0)
    assert bounds["inverting"]["cases"] == 1 and bounds["inverting"]["blocked_cases"] == ["b"]


def test_calibration_case_outside_the_build_is_passed_over():
    results = [calibrated("a", -2.0)]
    bounds = paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a", "b_l")}, {"b_l": ["X"]})
    assert bounds["inverting"]["cases"] == 1 and bounds["inverting"]["unbuilt_cases"] == ["b_l"]
    # A calibration case that the build holds must have run
    with pytest.raises(cases.PathError, match="calibration case b_l of inverting arcs was not run"):
        paths.path_bounds(results, [playback_row("inverting", 5.0)], {"inverting": ("a", "b_l")}, {"c": ["X"]})


def test_left_out_cell_blocks_its_paths(cells):
    text = case_text(4).replace(INVERTER.format(fanout=""), oai_stage("{A1 = 1, A2 = 0}"), 1)
    plan = checked(cells, text)
    inverter = {("INVx1_ASAP7_75t_R", "A", "Y", "", edge): None for edge in ("rise", "fall")}
    views = paths.Views({"INVx1_ASAP7_75t_R": {}}, inverter, {}, {paths.cell_row("OAI21xp5_ASAP7_75t_R", "tt")}, {})
    assert paths.blocked_by(plan, views, "tt") == ["zupathcheck:liberty:OAI21xp5_ASAP7_75t_R/tt/present"]
    views.pending = set()
    with pytest.raises(cases.PathError, match="OAI21xp5_ASAP7_75t_R/tt/present is not written and not in"):
        paths.blocked_by(plan, views, "tt")


def test_left_out_model_blocks_its_paths(cells):
    plan = checked(cells, case_text(4))
    views = paths.Views({"INVx1_ASAP7_75t_R": {}}, {}, {}, {"plan:models:INVx1_ASAP7_75t_R/A/-"}, {})
    assert paths.blocked_by(plan, views, "tt") == ["plan:models:INVx1_ASAP7_75t_R/A/-"]


# Histograms

def test_histogram_bins_at_their_edges():
    edges = report.bin_edges()
    assert report.histogram([-20.01, -20.0, -0.01, 0.0, 19.99, 20.0], edges) == (
        [1, 1] + [0] * 8 + [1, 1] + [0] * 8 + [1, 1])


def test_histogram_refuses_a_value_that_is_not_finite():
    with pytest.raises(cases.PathError, match="not finite"):
        report.histogram([math.nan])


def test_missing_stage_csv_fails(tmp_path):
    with pytest.raises(cases.PathError, match="is missing"):
        report.read_stage_rows(tmp_path / "stages.csv")
    (tmp_path / "stages.csv").write_text("case,stage\nx,1\n")
    with pytest.raises(cases.PathError, match="columns"):
        report.read_stage_rows(tmp_path / "stages.csv")


# The built report

def built_rows(name):
    path = REPORT / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make report")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_case_through_a_cell_left_out_is_simulated_and_reported_as_blocked(tmp_path):
    """maj_chain on a copy of the build whose MAJx2 was left out, with its row on a list of unmet figures."""
    cell = "MAJx2_ASAP7_75t_R"
    if not (BUILD / "cells" / "tt" / f"{cell}.json").is_file():
        pytest.fail(f"build/cells/tt/{cell}.json is missing: run make first")
    build = tmp_path / "build"
    (build / "cells" / "tt").mkdir(parents=True)
    for path in (BUILD / "cells" / "tt").glob("*.json"):
        if path.stem != cell:
            (build / "cells" / "tt" / path.name).symlink_to(path)
    for needed in ("models", "lib", "ref", "cache"):
        (build / needed).symlink_to(BUILD / needed)
    row = paths.cell_row(cell, "tt")
    pending = tmp_path / "pending"
    pending.write_text(f"{row}  left out by the test\n")
    (case,) = [case for case in cases.read_cases() if case.name == "maj_chain"]

    (result,), refusals = paths.run(build, "tt", [case], pending, second=())
    print(f"maj_chain: ngspice {result['ngspice_ps']:.2f} ps, shipped {result['shipped_ps']:.2f} ps, "
          f"blocked by {result['blocked_by']}")
    assert result["blocked_by"] == row and refusals == {}
    assert result["ngspice_ps"] > 0 and result["shipped_ps"] > 0
    assert result["project_ps"] is None and result["linear_ps"] is None and result["effort_ps"] is None
    assert paths.misses([result]) == []

    pending.write_text("")
    with pytest.raises(cases.PathError, match=f"case maj_chain: {row} is not written and not in signoff/pending"):
        paths.run(build, "tt", [case], pending, second=())


def test_committed_marked_cases_are_refused_for_their_rule():
    rows = built_rows("refused.csv")
    found = {}
    for row in rows:
        found.setdefault(row["case"], []).append(row["refused_for"])
    built = {path.stem for path in (BUILD / "cells" / "tt").glob("*.json")}
    checked = 0
    for case in cases.read_cases():
        if not case.refused or not set(case.cells) <= built:
            continue
        print(f"{case.name}: " + "; ".join(found.get(case.name, ["not refused"])))
        assert case.name in found, f"{case.name} is marked refused and was not"
        checked += 1
    assert set(found) <= {case.name for case in cases.read_cases() if case.refused}
    slew = found.get("refused_slew_past_max_transition", [])
    assert any("in ngspice is past the max_transition 320 ps" in line for line in slew), slew
    assert any(line.startswith("OpenSTA: s1/Y") and "max_transition 320" in line for line in slew), slew
    assert any("past the max_capacitance 46.08 fF" in line for line in found["refused_load_past_max_capacitance"])
    assert checked >= 2


@pytest.mark.xfail(strict=True, reason="listed miss: with the kit's driver edge at the slew that reached each stage, "
                                        "the stages of waveform_inverting run alone sum to +5.84% of the path "
                                        "(make report, 2026-12-21), past 3%; see signoff/pending")
def test_path_delay_equals_the_sum_of_its_stages_run_alone():
    row = {row["case"]: row for row in built_rows("paths.csv")}[paths.SUM_CASE]
    difference = float(row["alone_pct"])
    print(f"{paths.SUM_CASE}: ngspice {row['ngspice_ps']} ps, stages alone {row['alone_ps']} ps, "
          f"{difference:+.2f}%")
    assert abs(difference) <= paths.SUM_PCT


def test_histogram_count_matches_the_stage_csv():
    rows = report.read_stage_rows(REPORT / "stages.csv")
    chosen = [row for row in rows if row["flavour"] == "R" and row["klass"] == "inverting" and row["project_pct"]]
    counted = sum(1 for row in chosen if -2.0 <= float(row["project_pct"]) < 0.0)
    text = (REPORT / "correlation.md").read_text()
    block = text.split("R inverting, OpenSTA, project Liberty")[1].split("```")[1]
    line = next(line for line in block.splitlines() if line.strip().startswith("-2 to +0 %"))
    print(f"R inverting project stages between -2% and 0%: {counted} in the CSV, line {line.strip()!r}")
    assert int(line.split("%")[1].split()[0]) == counted


def test_project_stage_delay_equals_its_table_at_the_stage_load():
    # First stage of the FO4 chain: an ideal ramp at the case slew into four INVx1 pins, interpolated here
    import json
    record = json.loads((BUILD / "cells" / "tt" / "INVx1_ASAP7_75t_R.json").read_text())
    pin = next(entry for entry in record["inputs"] if entry["name"] == "A")
    timing = record["timing"][0]
    load = 4 * pin["fall_capacitance"]
    expected = grid.interpolate(timing["index_1"], timing["index_2"], timing["cell_fall"], 10.0, load)
    other = grid.interpolate(timing["index_1"], timing["index_2"], timing["cell_rise"], 10.0, 4 * pin["rise_capacitance"])
    row = next(row for row in report.read_stage_rows(REPORT / "stages.csv")
               if row["case"] == "fo4_inverters" and row["stage"] == "1")
    print(f"fo4_inverters stage 1: OpenSTA {row['project_delay_ps']} ps, table {expected:.4f} ps, "
          f"other edge {other:.4f} ps")
    assert row["edge"] == "fall"
    assert float(row["project_delay_ps"]) == pytest.approx(expected, rel=2e-3)
    assert abs(other - expected) > 2e-3 * expected


def test_effort_stage_delay_equals_tau_times_effort_plus_slew_term():
    models = {(m.cell, m.pin, m.edge): m for m in fit.read_models(BUILD / "models" / "tt" / "R.csv")}
    row = next(row for row in report.read_stage_rows(REPORT / "stages.csv")
               if row["case"] == "fo4_inverters" and row["stage"] == "1")
    model = models[("INVx1_ASAP7_75t_R", "A", "fall")]
    load = float(row["load_ff"])

    def shape(slew):
        knee = (1 + model.bend_ff_per_ps * slew / (load + model.bend_load_ff) ** model.bend_exponent) ** model.bend_power
        second = model.second_slope * slew * model.second_load_ff / (load + model.second_load_ff)
        return slew / (knee * (1 + model.fade_per_ff * load)) + second

    expected = (model.tau_ps * (model.g * load / model.pin_cap_ff + model.p)
                - model.dip_ps * math.exp(-load / model.dip_load_ff)
                + model.slope * (shape(10.0) - shape(model.reference_slew_ps)))
    other = models[("INVx1_ASAP7_75t_R", "A", "rise")]
    print(f"fo4_inverters stage 1: effort {row['effort_delay_ps']} ps, formula {expected:.4f} ps, "
          f"rise model {float(other.delay(10.0, load)):.4f} ps")
    assert float(row["effort_delay_ps"]) == pytest.approx(expected, rel=1e-4)
    assert abs(float(other.delay(10.0, load)) - expected) > 1e-2 * expected


@pytest.mark.parametrize("tied", [True, False], ids=["tied-state", "every-when-arc"])
def test_sta_slew_comes_from_the_arc_of_the_tied_state(cells, tmp_path, tied):
    import json
    stages = [INVERTER.format(fanout=""), oai_stage("{A1 = 0, A2 = 1}"), INVERTER.format(fanout=""),
              INVERTER.format(fanout=ONE)]
    plan = checked(cells, CASE.format(name="probe", stages="".join(stages)))
    assert [stage.cell[:5] for stage in plan.case.stages] == ["INVx1", "OAI21", "INVx1", "INVx1"]
    cells.standard_loads = {"R": 0.9926}
    library = BUILD / "lib" / "tt" / "zupathcheck_asap7_R_tt.lib"
    found = timing.sta_run(tmp_path, [library], timing.verilog_text(plan, cells), "path_probe",
                           timing.constraints_text(plan, cells, 1e-12, 1e-15, tied_states=tied))
    record = json.loads((BUILD / "cells" / "tt" / "OAI21xp5_ASAP7_75t_R.json").read_text())
    inverter = json.loads((BUILD / "cells" / "tt" / "INVx1_ASAP7_75t_R.json").read_text())
    load = 1.0 + inverter["inputs"][0]["rise_capacitance"]
    slew_in = found["s1/Y"]["slew"]["fall"]
    tables = {timing["when"]: grid.interpolate(timing["index_1"], timing["index_2"], timing["rise_transition"],
                                               slew_in, load)
              for timing in record["timing"] if timing["related_pin"] == "B"}
    print(f"OAI21xp5 B rise slew, tied states {tied}: OpenSTA {found['s2/Y']['slew']['rise']:.4f} ps, "
          f"tables {tables}")

    # Without the tied states OpenSTA 3.1.0 takes the slowest when arc, also one that the constants disable
    expected = tables["!A1 * A2"] if tied else max(tables.values())
    assert found["s2/Y"]["slew"]["rise"] == pytest.approx(expected, rel=1e-3)
    assert abs(tables["!A1 * A2"] - max(tables.values())) > 1e-2 * expected


def test_tied_state_that_no_arc_has_fails(cells, tmp_path):
    stages = [INVERTER.format(fanout=""), oai_stage("{A1 = 0, A2 = 1}"), INVERTER.format(fanout=""),
              INVERTER.format(fanout=ONE)]
    plan = checked(cells, CASE.format(name="probe", stages="".join(stages)))
    cells.standard_loads = {"R": 0.9926}
    library = BUILD / "lib" / "tt" / "zupathcheck_asap7_R_tt.lib"
    constraints = timing.constraints_text(plan, cells, 1e-12, 1e-15).replace("{!A1 * A2}", "{!A1 * !A2}")
    with pytest.raises(cases.PathError, match="OpenSTA"):
        timing.sta_run(tmp_path, [library], timing.verilog_text(plan, cells), "path_probe", constraints)
    print((tmp_path / "sta.log").read_text()[-300:])
    assert "s2/B to s2/Y has 0 arcs when !A1 * !A2, not one" in (tmp_path / "sta.log").read_text()


def test_kept_sta_log_stands_in_for_the_same_run_only(cells, tmp_path, monkeypatch):
    plan = checked(cells, case_text(4))
    cells.standard_loads = {"R": 0.9926}
    library = BUILD / "lib" / "tt" / "zupathcheck_asap7_R_tt.lib"
    netlist = timing.verilog_text(plan, cells)
    constraints = timing.constraints_text(plan, cells, 1e-12, 1e-15)
    cache = tmp_path / "cache"
    key = timing.run_key([library], netlist, "path_probe", constraints, (), False)
    log = cache / "sta" / key[:2] / f"{key}.log"

    first = timing.sta_run(tmp_path / "first", [library], netlist, "path_probe", constraints, cache=cache)
    assert sorted((cache / "sta").glob("*/*.log")) == [log]

    # Count the OpenSTA runs from here on
    runs = []
    real = timing.subprocess.run
    monkeypatch.setattr(timing.subprocess, "run", lambda command, **options: runs.append(command) or
                        real(command, **options))

    # Read the same inputs back from the kept log
    again = timing.sta_run(tmp_path / "again", [library], netlist, "path_probe", constraints, cache=cache)
    assert (again, runs) == (first, [])
    assert (tmp_path / "again" / "sta.log").read_text() == log.read_text()

    # Run other constraints, and a damaged kept log, again
    slower = replaced(constraints, "set_input_transition 20 ", "set_input_transition 40 ")
    timing.sta_run(tmp_path / "slower", [library], netlist, "path_probe", slower, cache=cache)
    assert len(runs) == 1 and len(list((cache / "sta").glob("*/*.log"))) == 2
    log.write_text(log.read_text().replace("zupathcheck: done", ""))
    repaired = timing.sta_run(tmp_path / "repaired", [library], netlist, "path_probe", constraints, cache=cache)
    print(f"OpenSTA runs after the first: {len(runs)}")
    assert repaired == first and len(runs) == 2
    assert "zupathcheck: done" in log.read_text()

def measured(klass, value):
    return {klass: {"klass": klass, "bound_pct": value}}


def test_committed_bound_must_hold_its_measurement():
    results = [{"blocked_by": "", "rows": [{"klass": "inverting"}]}]
    paths.apply_bounds(results, measured("inverting", 15.0), {"inverting": 15.0})
    assert results[0]["effort_bound_pct"] == 15.0
    with pytest.raises(cases.PathError, match="measure a path bound of 15.01%, past the committed 15%"):
        paths.apply_bounds(results, measured("inverting", 15.01), {"inverting": 15.0})


@pytest.mark.parametrize("committed, message", [
    ({}, "no committed path bound for inverting arcs"),
    ({"inverting": 20.01}, "committed path bound of inverting arcs, 20.01%, is past 20%"),
])
def test_committed_bound_missing_or_past_the_limit_fails(committed, message):
    results = [{"blocked_by": "", "rows": [{"klass": "inverting"}]}]
    with pytest.raises(cases.PathError, match=message):
        paths.apply_bounds(results, measured("inverting", 1.0), committed)


def test_mixed_path_takes_the_largest_committed_bound():
    results = [{"blocked_by": "", "rows": [{"klass": "buffering"}, {"klass": "inverting"}]},
               {"blocked_by": "row", "rows": [{"klass": "inverting"}], "effort_bound_pct": None}]
    bounds = {**measured("inverting", 1.0), **measured("buffering", 1.0)}
    paths.apply_bounds(results, bounds, {"inverting": 15.0, "buffering": 4.0})
    assert results[0]["effort_bound_pct"] == 15.0 and results[1]["effort_bound_pct"] is None
