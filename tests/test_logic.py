# Cell logic tests

import itertools
import re

import pytest

from zupathcheck import logic
from zupathcheck.logic import Arc, LogicError

VDD = 0.7


def column(inputs, rule):
    return [int(rule(dict(zip(inputs, bits)))) for bits in itertools.product((0, 1), repeat=len(inputs))]


def evaluate(text, values):
    """Evaluate a function string with !, *, ^, + and parentheses, + binding loosest."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!*^+()]", text)
    assert "".join(tokens) == text.replace(" ", ""), text
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() == "+":
            take()
            value = both() | value
        return value

    def both():
        value = parity()
        while peek() == "*":
            take()
            value = parity() & value
        return value

    def parity():
        value = single()
        while peek() == "^":
            take()
            value = single() ^ value
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            assert take() == ")", text
            return value
        if token in ("0", "1"):
            return int(token)
        return values[token]

    value = either()
    assert position == len(tokens), text
    return value


def assert_meaning(text, inputs, expected):
    for bits, want in zip(itertools.product((0, 1), repeat=len(inputs)), expected):
        assert evaluate(text, dict(zip(inputs, bits))) == want, (text, bits)


def products(text):
    return {frozenset(term.strip(" ()").split(" * ")) for term in text.split(" + ")}


# Levels

def test_levels_read_on_both_rails():
    rows = [[0.631, 0.069], [0.069, 0.631]]
    table = logic.read_levels("CELL", ["A"], ["Y", "Z"], rows, VDD)
    assert table == {"Y": [1, 0], "Z": [0, 1]}


@pytest.mark.parametrize("volts", [0.35, 0.629, 0.071, float("nan")],
                         ids=["mid-rail", "below-high-band", "above-low-band", "nan"])
def test_level_outside_the_bands_is_refused(volts):
    with pytest.raises(LogicError, match="not within 10% of a rail"):
        logic.read_levels("CELL", ["A"], ["Y"], [[0.0], [volts]], VDD)


@pytest.mark.parametrize("rows", [[[0.7]], [[0.7], [0.0], [0.7]]], ids=["short", "long"])
def test_table_length_is_checked(rows):
    with pytest.raises(LogicError, match="rows, expected 2"):
        logic.read_levels("CELL", ["A"], ["Y"], rows, VDD)


def test_row_width_is_checked():
    with pytest.raises(LogicError, match="vector 1 has 2 outputs, expected 1"):
        logic.read_levels("CELL", ["A"], ["Y"], [[0.7], [0.0, 0.7]], VDD)


# Function strings

def test_inverter_and_buffer():
    inverted = logic.function_string(["A"], [1, 0])
    assert_meaning(inverted, ["A"], [1, 0])
    straight = logic.function_string(["A"], [0, 1])
    assert_meaning(straight, ["A"], [0, 1])
    assert "!" not in straight


def test_oai21_is_a_minimal_sum_of_products():
    inputs = ["A1", "A2", "B"]
    expected = column(inputs, lambda v: not ((v["A1"] or v["A2"]) and v["B"]))
    text = logic.function_string(inputs, expected)
    assert_meaning(text, inputs, expected)
    assert products(text) == {frozenset({"!B"}), frozenset({"!A1", "!A2"})}


def test_aoi22_is_a_minimal_sum_of_products():
    inputs = ["A1", "A2", "B1", "B2"]
    expected = column(inputs, lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"])))
    text = logic.function_string(inputs, expected)
    assert_meaning(text, inputs, expected)
    assert products(text) == {frozenset({f"!{a}", f"!{b}"}) for a in ("A1", "A2") for b in ("B1", "B2")}


def test_xnor2_uses_the_xor_form():
    expected = column(["A", "B"], lambda v: v["A"] == v["B"])
    text = logic.function_string(["A", "B"], expected)
    assert_meaning(text, ["A", "B"], expected)
    assert text.count("^") == 1 and "+" not in text and "*" not in text


def test_three_input_parity_uses_the_xor_form():
    inputs = ["A", "B", "CI"]
    expected = column(inputs, lambda v: sum(v.values()) % 2)
    text = logic.function_string(inputs, expected)
    assert_meaning(text, inputs, expected)
    assert text.count("^") == 2 and "+" not in text


def test_majority():
    inputs = ["A", "B", "C"]
    expected = column(inputs, lambda v: sum(v.values()) >= 2)
    text = logic.function_string(inputs, expected)
    assert_meaning(text, inputs, expected)
    assert products(text) == {frozenset(pair) for pair in itertools.combinations(inputs, 2)}


# Arcs

def test_oai21_arcs():
    inputs = ["A1", "A2", "B"]
    table = {"Y": column(inputs, lambda v: not ((v["A1"] or v["A2"]) and v["B"]))}
    arcs = logic.find_arcs("OAI21xp5_ASAP7_75t_R", inputs, ["Y"], table)
    states = {pin: sorted(arc.when for arc in arcs if arc.pin == pin) for pin in inputs}
    assert states == {"A1": ["!A2 * B"], "A2": ["!A1 * B"],
                      "B": ["!A1 * A2", "A1 * !A2", "A1 * A2"]}
    assert {arc.sense for arc in arcs} == {"negative_unate"}


def test_xnor2_arcs_have_both_senses():
    table = {"Y": column(["A", "B"], lambda v: v["A"] == v["B"])}
    arcs = logic.find_arcs("XNOR2xp5_ASAP7_75t_R", ["A", "B"], ["Y"], table)
    found = {(arc.pin, arc.when): arc.sense for arc in arcs}
    assert found == {("A", "!B"): "negative_unate", ("A", "B"): "positive_unate",
                     ("B", "!A"): "negative_unate", ("B", "A"): "positive_unate"}


@pytest.mark.parametrize("cell, inputs, rule, per_pin", [
    ("AOI22xp5_ASAP7_75t_R", ["A1", "A2", "B1", "B2"],
     lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"])), 3),
    ("MAJx2_ASAP7_75t_R", ["A", "B", "C"], lambda v: sum(v.values()) >= 2, 2),
], ids=["aoi22", "maj"])
def test_side_state_count_follows_the_function(cell, inputs, rule, per_pin):
    table = {"Y": column(inputs, rule)}
    arcs = logic.find_arcs(cell, inputs, ["Y"], table)
    print(f"{cell}: {len(arcs)} arcs")
    assert len(arcs) == per_pin * len(inputs)
    for arc in arcs:
        levels = {**arc.levels}
        assert rule({**levels, arc.pin: 0}) != rule({**levels, arc.pin: 1})
    expected = "negative_unate" if cell.startswith("AOI") else "positive_unate"
    assert {arc.sense for arc in arcs} == {expected}


def test_full_adder_arcs_follow_its_truth_table():
    inputs = ["A", "B", "CI"]
    table = {"CON": column(inputs, lambda v: sum(v.values()) < 2),
             "SN": column(inputs, lambda v: sum(v.values()) % 2 == 0)}
    found = logic.cell_logic("FAx1_ASAP7_75t_R", inputs, ["CON", "SN"], table)
    sums = [arc for arc in found.arcs if arc.output == "SN"]
    carries = [arc for arc in found.arcs if arc.output == "CON"]
    print(f"FAx1: {len(sums)} SN arcs, {len(carries)} CON arcs")
    assert len(sums) == 12 and len(carries) == 6

    # SN falls when an input rises with the other two equal, and rises when they differ
    for arc in sums:
        others = list(arc.levels.values())
        assert arc.sense == ("negative_unate" if others[0] == others[1] else "positive_unate"), arc.label
    assert {pin: sorted(arc.when for arc in sums if arc.pin == pin) for pin in inputs}["B"] == [
        "!A * !CI", "!A * CI", "A * !CI", "A * CI"]

    # CON depends on an input only while the other two differ, and always falls as it rises
    assert {(arc.pin, arc.when) for arc in carries} == {
        ("A", "!B * CI"), ("A", "B * !CI"), ("B", "!A * CI"), ("B", "A * !CI"),
        ("CI", "!A * B"), ("CI", "A * !B")}
    assert {arc.sense for arc in carries} == {"negative_unate"}
    assert_meaning(found.functions["SN"], inputs, table["SN"])
    assert_meaning(found.functions["CON"], inputs, table["CON"])


@pytest.mark.parametrize("stuck", [[0, 0, 0, 0], [1, 1, 1, 1]], ids=["low", "high"])
def test_output_on_no_input_is_refused(stuck):
    table = {"Y": [0, 0, 0, 1], "Z": stuck}
    with pytest.raises(LogicError, match="output Z depends on no input"):
        logic.cell_logic("CELL", ["A", "B"], ["Y", "Z"], table)


def test_when_strings():
    single = logic.cell_logic("INVx1_ASAP7_75t_R", ["A"], ["Y"], {"Y": [1, 0]})
    assert [arc.when for arc in single.arcs] == [None]
    arc = Arc("CELL", "A", "Q", (("X", 1), ("Y", 0)), "negative_unate")
    assert arc.when == "X * !Y"
