# Liberty writer and read-back tests

import copy

import pytest
from liberty.parser import parse_liberty

from zupathcheck import kit, liberty

INDEX_1 = [5.0, 10.0]
INDEX_2 = [0.72, 1.44, 2.88]


def table(base):
    return [[base + 1.5 * i + 0.25 * j + 0.01 * i * j for j in range(3)] for i in range(2)]


def arc(pin, when, base):
    return {"output": "Y", "related_pin": pin, "timing_sense": "negative_unate", "when": when,
            "index_1": INDEX_1, "index_2": INDEX_2,
            "cell_rise": table(base), "cell_fall": table(base + 3),
            "rise_transition": table(base + 6), "fall_transition": table(base + 9)}


# A header that declares the two driver waveforms that the pins name
DECLARED = "\n".join(f"""  normalized_driver_waveform (waveform_template_name) {{
    driver_waveform_name : "Made:{edge}";
    index_1 ("5, 10");
    index_2 ("0, 1");
    values ("0, 6", "0, 12");
  }}""" for edge in ("rise", "fall"))
DRIVERS = {"driver_waveform_rise": "Made:rise", "driver_waveform_fall": "Made:fall", "max_transition": 320.0}


def read_back(text, record):
    return liberty.check_cell_text(text, record, DECLARED)


@pytest.fixture
def record():
    return {"name": "OAI21xp5_ASAP7_75t_R", "area": 0.08748, "footprint": "OAI21",
            "inputs": [{"name": "A1", "rise_capacitance": 0.52, "fall_capacitance": 0.61, **DRIVERS},
                       {"name": "A2", "rise_capacitance": 0.55, "fall_capacitance": 0.58, **DRIVERS},
                       {"name": "B", "rise_capacitance": 0.63, "fall_capacitance": 0.6, **DRIVERS}],
            "outputs": [{"name": "Y", "function": "(!B) + (!A1 * !A2)", "max_capacitance": 46.08}],
            "timing": [arc("A1", "!A2 * B", 10.0), arc("B", "A1 * A2", 20.0)]}


def edited(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def timing_groups(text):
    """The text before the first timing group, each timing group, and the text after the last."""
    start = text.index("      timing () {")
    head, groups = text[:start], []
    while text.startswith("      timing () {", start):
        end = text.index("\n      }\n", start) + len("\n      }\n")
        groups.append(text[start:end])
        start = end
    return head, groups, text[start:]


def without_timing(text, number):
    head, groups, tail = timing_groups(text)
    return head + "".join(groups[:number] + groups[number + 1:]) + tail


def test_clean_read_back(record):
    assert read_back(liberty.cell_text(record), record) == []


@pytest.mark.parametrize("old, new, problem", [
    ('"10, 10.25, 10.5"', '"10, 10.75, 10.5"', "A1 when !A2 * B: cell_rise values differ"),
    ("rise_capacitance : 0.52", "rise_capacitance : 0.53", "A1 rise_capacitance differs"),
    ("capacitance : 0.61", "capacitance : 0.62", "A1 capacitance differs"),
    ('when : "!A2 * B"', 'when : "A2 * B"', "Y arc A1 when A2 * B: timing group not meant"),
    ("timing_sense : negative_unate", "timing_sense : positive_unate", "timing_sense differs"),
    ('related_pin : "B"', 'related_pin : "A2"', "Y arc A2 when A1 * A2: timing group not meant"),
    ('index_2 ("0.72, 1.44, 2.88")', 'index_2 ("0.72, 1.44, 3.6")', "cell_rise index_2 differs"),
    ("area : 0.08748", "area : 0.08", "area differs"),
    ('function : "(!B) + (!A1 * !A2)"', 'function : "(!B) + (!A1 * A2)"', "Y function differs"),
    ('driver_waveform_fall : "Made:fall"', 'driver_waveform_fall : "Made:rise"', "A1 driver_waveform_fall differs"),
    ("max_transition : 320", "max_transition : 480", "A1 max_transition differs"),
    ("max_transition : 320;", "", "A1 max_transition: cannot read back"),
    ("max_capacitance : 46.08", "max_capacitance : 92.16", "Y max_capacitance differs"),
], ids=["table-entry", "rise-capacitance", "capacitance", "when", "sense", "related-pin", "index", "area",
        "function", "driver-waveform", "max-transition", "no-max-transition", "max-capacitance"])
def test_changed_text_is_reported(record, old, new, problem):
    text = edited(liberty.cell_text(record), old, new)
    problems = read_back(text, record)
    assert any(problem in line for line in problems), problems


def test_undeclared_driver_waveform_is_reported(record):
    record["inputs"][1]["driver_waveform_rise"] = "Other:rise"
    problems = read_back(liberty.cell_text(record), record)
    print("\n".join(problems))
    assert problems == ['OAI21xp5_ASAP7_75t_R A2: driver_waveform_rise names Other:rise, which the library '
                        'does not declare']


def test_driver_waveforms_need_a_header_that_declares_them(record):
    problems = liberty.check_cell_text(liberty.cell_text(record), record, "")
    assert len(problems) == 6 and all("does not declare" in problem for problem in problems)


def test_missing_when_is_reported(record):
    text = edited(liberty.cell_text(record), '        when : "!A2 * B";\n', "")
    assert read_back(text, record) == ["OAI21xp5_ASAP7_75t_R: Y arc A1: timing group not meant",
                                       "OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: no timing group"]


def test_missing_timing_group_is_reported(record):
    problems = read_back(without_timing(liberty.cell_text(record), 0), record)
    assert problems == ["OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: no timing group"]


# Timing groups pair with the meant arcs by related_pin and when, not by their place

@pytest.fixture
def three_arcs(record):
    record["timing"].insert(1, arc("A2", "!A1 * B", 15.0))
    return record


def test_timing_group_missing_in_the_middle_is_reported_alone(three_arcs):
    problems = read_back(without_timing(liberty.cell_text(three_arcs), 1), three_arcs)
    assert problems == ["OAI21xp5_ASAP7_75t_R: Y arc A2 when !A1 * B: no timing group"]


def test_timing_group_not_meant_is_reported_alone(three_arcs):
    text = liberty.cell_text(three_arcs)
    del three_arcs["timing"][1]
    assert read_back(text, three_arcs) == ["OAI21xp5_ASAP7_75t_R: Y arc A2 when !A1 * B: timing group not meant"]


def test_timing_group_written_twice_is_reported(three_arcs):
    head, groups, tail = timing_groups(liberty.cell_text(three_arcs))
    problems = read_back(head + "".join(groups + groups[2:]) + tail, three_arcs)
    assert problems == ["OAI21xp5_ASAP7_75t_R: Y arc B when A1 * A2: 2 timing groups with this related_pin and when"]


def test_timing_groups_in_another_order_read_back(three_arcs):
    text = liberty.cell_text({**three_arcs, "timing": three_arcs["timing"][::-1]})
    assert text.index('related_pin : "B"') < text.index('related_pin : "A1"')
    assert read_back(text, three_arcs) == []


def test_swapped_tables_in_the_record_are_reported(record):
    text = liberty.cell_text(record)
    timing = record["timing"][1]
    timing["cell_rise"], timing["cell_fall"] = timing["cell_fall"], timing["cell_rise"]
    problems = read_back(text, record)
    assert any("arc B when A1 * A2: cell_rise values differ" in line for line in problems), problems
    assert any("arc B when A1 * A2: cell_fall values differ" in line for line in problems), problems


def test_every_mismatch_of_a_cell_is_reported(record):
    text = liberty.cell_text(record)
    text = edited(text, "    area : 0.08748;\n", "")
    text = edited(text, "rise_capacitance : 0.55", "rise_capacitance : 0.56")
    text = edited(text, '"10, 10.25, 10.5"', '"10, 10.75, 10.5"')
    text = edited(text, 'related_pin : "B";\n        timing_sense : negative_unate;\n', 'related_pin : "B";\n')
    problems = read_back(text, record)
    print("\n".join(problems))
    expected = ["OAI21xp5_ASAP7_75t_R: area: cannot read back",
                "OAI21xp5_ASAP7_75t_R: A2 rise_capacitance differs",
                "OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: cell_rise values differ",
                "OAI21xp5_ASAP7_75t_R: Y arc B when A1 * A2: timing_sense: cannot read back"]
    assert len(problems) == len(expected)
    for start, problem in zip(expected, problems):
        assert problem.startswith(start), problem


@pytest.mark.parametrize("old, new, problem", [
    ("area : 0.08748", "area : 0.08", "OAI21xp5_ASAP7_75t_R: area differs"),
    ("    area : 0.08748;\n", "", "OAI21xp5_ASAP7_75t_R: area: cannot read back"),
    ('"10, 10.25, 10.5"', '"10, 10.75, 10.5"', "OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: cell_rise values differ"),
], ids=["area", "no-area", "table-entry"])
def test_single_mismatch_is_reported_alone(record, old, new, problem):
    problems = read_back(edited(liberty.cell_text(record), old, new), record)
    print("\n".join(problems))
    assert len(problems) == 1 and problems[0].startswith(problem)


# Written values carry six digits, so the read-back allows 2e-5 of relative error
@pytest.mark.parametrize("new, reported", [("10.2503", True), ("10.2497", True), ("10.2501", False)],
                         ids=["above", "below", "inside"])
def test_read_back_tolerance(record, new, reported):
    text = edited(liberty.cell_text(record), '"10, 10.25, 10.5"', f'"10, {new}, 10.5"')
    assert bool(read_back(text, record)) is reported


def test_single_input_arc_has_no_when(record):
    inverter = copy.deepcopy(record)
    inverter.update(name="INVx1_ASAP7_75t_R", footprint="INV", inputs=record["inputs"][:1])
    inverter["outputs"][0]["function"] = "(!A1)"
    inverter["timing"] = [arc("A1", None, 10.0)]
    text = liberty.cell_text(inverter)
    assert "when" not in text
    assert read_back(text, inverter) == []


# Groups with no name, which liberty-parser reads with no arguments

@pytest.mark.parametrize("name", ["", '""'], ids=["empty", "empty-string"])
def test_cell_with_no_name_is_a_problem_at_its_line(record, name):
    text = edited(liberty.cell_text(record), "cell (OAI21xp5_ASAP7_75t_R)", f"cell ({name})")
    assert read_back(text, record) == ["library: cell: cannot read back: cell group with no name at line 1",
                                       "cells [] differ from ['OAI21xp5_ASAP7_75t_R']"]


def test_cell_and_pin_written_twice_are_problems(record):
    text = liberty.cell_text(record)
    pin = text[text.index("    pin (A2)"):text.index("    pin (B)")]
    assert read_back(edited(text, pin, pin + pin), record) == ["OAI21xp5_ASAP7_75t_R: pin A2: a second group"]
    assert read_back(text + text, record) == ["library: cell OAI21xp5_ASAP7_75t_R: a second group"]


def test_line_of_a_cell_with_no_name_skips_comments_and_counts_in_the_library(record):
    text = "library (x) {\n/* cell () {\n */\n" + edited(liberty.cell_text(record), "cell (OAI21xp5_ASAP7_75t_R)",
                                                       "cell ()") + "}\n"
    assert liberty.check_library(text, [])[0] == "library: cell: cannot read back: cell group with no name at line 4"


def test_line_of_a_cell_with_no_name_skips_line_comments():
    text = "library (x) {\n  // cell () { left from an edit\n  cell () {\n    area : 1;\n  }\n}\n"
    parsed = parse_liberty(text)
    with pytest.raises(liberty.LibertyError, match="cell group with no name at line 3$"):
        liberty.GroupNames(parsed, text).of(parsed.get_groups("cell")[0])


def test_a_double_slash_inside_a_string_is_kept():
    text = 'library (x) {\n  comment : "see //cells";\n  /* a { */\n}\n'
    assert kit.blank_comments(text) == 'library (x) {\n  comment : "see //cells";\n           \n}\n'


def test_pin_with_no_name_and_an_undeclared_waveform(record):
    record["inputs"][0]["driver_waveform_rise"] = "Other:rise"
    problems = read_back(edited(liberty.cell_text(record), "pin (A1)", "pin ()"), record)
    assert problems[-1] == ("OAI21xp5_ASAP7_75t_R (pin group with no name at line 14): driver_waveform_rise names "
                            "Other:rise, which the library does not declare")


def test_pins_with_no_name_that_the_text_does_not_tell_apart(record):
    text = edited(liberty.cell_text(record), "pin (A1)", "bus (D) {\n    pin () {}\n    }\n    pin ()")
    assert read_back(text, record)[0] == ("OAI21xp5_ASAP7_75t_R: pin: cannot read back: pin group with no name "
                                          "at one of lines 15, 17")


def test_pins_with_no_name_are_problems_at_their_lines(record):
    text = edited(edited(liberty.cell_text(record), "pin (A1)", "pin ()"), "pin (B)", "pin ( )")
    opened = [number for number, line in enumerate(text.splitlines(), 1) if line.startswith("    pin (")]
    assert opened == [14, 25, 36, 47]
    assert read_back(text, record) == [
        "OAI21xp5_ASAP7_75t_R: pin: cannot read back: pin group with no name at line 14",
        "OAI21xp5_ASAP7_75t_R: pin: cannot read back: pin group with no name at line 36",
        "OAI21xp5_ASAP7_75t_R: pins ['A2', 'Y'] differ"]


def test_linear_cell_and_pin_with_no_name_are_problems_at_their_lines(record):
    text = linear_text(record, linear_arcs())
    lines = text.splitlines()
    cell, pin = lines.index("  cell (OAI21xp5_ASAP7_75t_R) {") + 1, lines.index("    pin (A2) {") + 1
    cells = {record["name"]: linear_arcs()}
    assert liberty.check_linear_library(edited(text, "pin (A2)", "pin ()"), cells) == [
        f"OAI21xp5_ASAP7_75t_R: pin: cannot read back: pin group with no name at line {pin}"]
    assert liberty.check_linear_library(edited(text, "cell (OAI21xp5_ASAP7_75t_R)", "cell ()"), cells) == [
        f"library: cell: cannot read back: cell group with no name at line {cell}",
        "cells [] differ from ['OAI21xp5_ASAP7_75t_R']"]


# Garbled text

def cut_half(text):
    return text[:len(text) // 2]


def bad_number(text):
    return edited(text, '"10, 10.25, 10.5"', '"10, x, 10.5"')


def short_row(text):
    return edited(text, '"10, 10.25, 10.5"', '"10, 10.25"')


def no_area(text):
    return edited(text, "    area : 0.08748;\n", "")


def no_values(text):
    return edited(text, "values ( \\", "valuez ( \\")


def no_index(text):
    return edited(text, 'index_1 ("5, 10");\n', "")


@pytest.mark.parametrize("garble", [
    cut_half, bad_number, short_row, no_area, lambda text: "garbage", lambda text: "",
    no_values,
    no_index,
], ids=["cut", "bad-number", "short-row", "no-area", "garbage", "empty", "no-values", "no-index"])
def test_garbled_text_is_a_problem(record, garble):
    problems = read_back(garble(liberty.cell_text(record)), record)
    assert problems


# Linear library

HEADER = "  delay_model : table_lookup;\n  time_unit : \"1ps\";\n  pulling_resistance_unit : \"1kohm\";\n"


def linear_arcs():
    return [{"output": "Y", "related_pin": "A1", "timing_sense": "negative_unate", "when": "!A2 * B",
             "intrinsic_rise": 6.1, "intrinsic_fall": 5.2, "resistance_rise": 8.3, "resistance_fall": 6.4,
             "slope_rise": 0.31, "slope_fall": 0.27},
            {"output": "Y", "related_pin": "B", "timing_sense": "negative_unate", "when": "A1 * A2",
             "intrinsic_rise": 5.9, "intrinsic_fall": 5.4, "resistance_rise": 4.1, "resistance_fall": 4.7,
             "slope_rise": 0.38, "slope_fall": 0.32}]


def linear_text(record, arcs):
    cell = liberty.linear_cell_text(record, arcs)
    return liberty.linear_library_text("linear", liberty.linear_header(HEADER), [cell])


def test_linear_library_reads_back(record):
    text = linear_text(record, linear_arcs())
    print(text)
    assert "delay_model : generic_cmos;" in text
    assert "cell_rise" not in text and "lu_table_template" not in text
    assert liberty.check_linear_library(text, {record["name"]: linear_arcs()}) == []


def test_linear_timing_sits_in_its_output_pin(record):
    text = linear_text(record, linear_arcs())
    output = text.index("pin (Y)")
    assert text.index("intrinsic_rise : 6.1") > output
    assert text.index("fall_resistance : 6.4") > text.index("intrinsic_fall : 5.2") > output


@pytest.mark.parametrize("old, new, problem", [
    ("intrinsic_rise : 6.1;", "intrinsic_rise : 6.2;", "intrinsic_rise differs"),
    ("fall_resistance : 6.4;", "rise_resistance : 6.4;", "cannot read back"),
    ("slope_fall : 0.32;", "slope_fall : 0.23;", "slope_fall differs"),
    ('when : "A1 * A2";', 'when : "!A1 * A2";', "Y arc B when !A1 * A2: timing group not meant"),
    ("generic_cmos", "table_lookup", "generic_cmos"),
])
def test_linear_read_back_finds_each_change(record, old, new, problem):
    text = edited(linear_text(record, linear_arcs()), old, new)
    problems = liberty.check_linear_library(text, {record["name"]: linear_arcs()})
    assert any(problem in p for p in problems), problems


def test_every_linear_mismatch_is_reported(record):
    text = linear_text(record, linear_arcs())
    text = edited(text, "timing_sense : negative_unate;", "timing_sense : positive_unate;")
    text = edited(text, "        intrinsic_rise : 6.1;\n", "")
    text = edited(text, "slope_fall : 0.32;", "slope_fall : 0.23;")
    problems = liberty.check_linear_library(text, {record["name"]: linear_arcs()})
    print("\n".join(problems))
    assert problems == ["OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: timing_sense differs",
                        "OAI21xp5_ASAP7_75t_R: Y arc A1 when !A2 * B: intrinsic_rise: cannot read back: "
                        "timing []: 0 values of intrinsic_rise",
                        "OAI21xp5_ASAP7_75t_R: Y arc B when A1 * A2: slope_fall differs"]


def test_linear_arcs_of_a_pin_not_written_are_reported(record):
    meant = linear_arcs() + [{**linear_arcs()[0], "output": "Z"}]
    problems = liberty.check_linear_library(linear_text(record, linear_arcs()), {record["name"]: meant})
    assert problems == ["OAI21xp5_ASAP7_75t_R: no pin Z for its arcs"]


def test_linear_library_without_delay_model_is_a_problem(record):
    text = edited(linear_text(record, linear_arcs()), "  delay_model : generic_cmos;\n", "")
    problems = liberty.check_linear_library(text, {record["name"]: linear_arcs()})
    assert problems == ["library: delay_model: cannot read back: library ['linear']: 0 values of delay_model"]


def test_garbled_linear_library_is_refused(record):
    text = linear_text(record, linear_arcs()).replace("intrinsic_rise : 6.1;", "intrinsic_rise : 6.1 {", 1)
    assert liberty.check_linear_library(text, {record["name"]: linear_arcs()})


def test_linear_header_needs_the_table_delay_model():
    with pytest.raises(liberty.LibertyError, match="delay_model"):
        liberty.linear_header("  time_unit : \"1ps\";\n")


def test_linear_arcs_need_their_output_pin(record):
    arcs = linear_arcs()
    arcs[0]["output"] = "Z"
    with pytest.raises(liberty.LibertyError, match="no output pin"):
        liberty.linear_cell_text(record, arcs)
