# Verilog cell model tests

import itertools
import re
import shutil
import subprocess

import pytest

from zupathcheck.verilog import function_pins, module_text, verilog_expression, write_module

BINARY_PRECEDENCE = {"+": 1, "|": 1, "*": 2, "&": 2, "^": 3}

CELLS = {
    "INVx1_ASAP7_75t_R": (["Y"], ["A"], {"Y": "!A"}),
    "BUFx8_ASAP7_75t_R": (["Y"], ["A"], {"Y": "A"}),
    "OAI21xp5_ASAP7_75t_R": (["Y"], ["A1", "A2", "B"], {"Y": "!((A1 + A2) * B)"}),
    "AOI22xp5_ASAP7_75t_R": (["Y"], ["A1", "A2", "B1", "B2"], {"Y": "!(A1 A2 + B1 B2)"}),
    "XNOR2xp5_ASAP7_75t_R": (["Y"], ["A", "B"], {"Y": "!(A ^ B)"}),
    "MAJx2_ASAP7_75t_R": (["Y"], ["A", "B", "C"], {"Y": "(A&B) | (A&C) | (B&C)"}),
    "FAx1_ASAP7_75t_R": (
        ["CON", "SN"],
        ["A", "B", "CI"],
        {"CON": "!((A * B) + (A * CI) + (B * CI))", "SN": "!(A ^ B ^ CI)"},
    ),
}

MEANING_CASES = [
    "!A",
    "A",
    "!((A1 + A2) * B)",
    "(!A1 * !A2) + (!B)",
    "(A1' A2') + B'",
    "!(A ^ B)",
    "A ^ B * C",
    "A * B ^ C",
    "A + B ^ C * D",
    "!A ^ B",
    "A B' + C",
    "(A + B)' C",
    "!A'",
    "A & B | C & D",
    "A ^ B ^ C",
    "!(A1 A2 + B1 B2)",
    "(A + 1) * (B + 0)",
    "!((A * B) + (A * CI) + (B * CI))",
]


def liberty_value(function, values):
    """Evaluate a Liberty function with a shunting-yard pass."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'^*&+|()]", function)

    # Make every implicit AND explicit
    explicit = []
    for token in tokens:
        if explicit:
            left_ends_operand = explicit[-1] not in {"!", "^", "*", "&", "+", "|", "("}
            right_starts_operand = token not in {"'", "^", "*", "&", "+", "|", ")"}
            if left_ends_operand and right_starts_operand:
                explicit.append("*")
        explicit.append(token)

    operands = []
    operators = []

    def reduce():
        operator = operators.pop()
        if operator == "!":
            operands.append(not operands.pop())
            return
        right = operands.pop()
        left = operands.pop()
        if operator in {"*", "&"}:
            operands.append(left and right)
        elif operator in {"+", "|"}:
            operands.append(left or right)
        else:
            operands.append(left != right)

    for token in explicit:
        if token == "(":
            operators.append(token)
        elif token == ")":
            while operators[-1] != "(":
                reduce()
            operators.pop()
        elif token == "!":
            operators.append(token)
        elif token == "'":
            operands.append(not operands.pop())
        elif token in BINARY_PRECEDENCE:
            while operators and operators[-1] != "(" and (
                operators[-1] == "!" or BINARY_PRECEDENCE[operators[-1]] >= BINARY_PRECEDENCE[token]
            ):
                reduce()
            operators.append(token)
        else:
            operands.append(token == "1" if token in {"0", "1"} else bool(values[token]))
            while operators and operators[-1] == "!":
                reduce()
    while operators:
        reduce()
    assert len(operands) == 1
    return int(operands[0])


def verilog_value(expression, values):
    """Evaluate a Verilog expression on one-bit values with Python's own precedence."""
    # Python orders ~ & ^ | exactly as Verilog does, so the text is evaluated unchanged
    text = expression.replace("1'b0", "0").replace("1'b1", "1")
    assert re.fullmatch(r"[\w\s~&|^()]*", text), text
    return eval(text, {"__builtins__": {}}, dict(values)) & 1


def vectors(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def test_inverter():
    assert verilog_expression("!A") == "~A"
    assert module_text("INVx1_ASAP7_75t_R", ["Y"], ["A"], {"Y": "!A"}) == (
        "module INVx1_ASAP7_75t_R (Y, A);\n"
        "  output Y;\n"
        "  input A;\n"
        "\n"
        "  assign Y = ~A;\n"
        "endmodule\n"
    )


def test_buffer():
    assert verilog_expression("A") == "A"
    assert verilog_expression('"A"') == "A"


def test_oai21_both_forms():
    nested = verilog_expression("!((A1 + A2) * B)")
    summed = verilog_expression("(!A1 * !A2) + (!B)")
    assert nested == "~((A1 | A2) & B)"
    assert summed == "(~A1 & ~A2) | ~B"
    for values in vectors(["A1", "A2", "B"]):
        assert verilog_value(nested, values) == verilog_value(summed, values)


def test_xnor_and_xor_precedence():
    assert verilog_expression("!(A ^ B)") == "~(A ^ B)"
    assert verilog_expression("A ^ B * C") == "(A ^ B) & C"
    assert verilog_expression("A + B ^ C") == "A | (B ^ C)"
    assert verilog_expression("!A ^ B") == "~A ^ B"


def test_two_output_cell():
    outputs, inputs, functions = CELLS["FAx1_ASAP7_75t_R"]
    assert module_text("FAx1_ASAP7_75t_R", outputs, inputs, functions) == (
        "module FAx1_ASAP7_75t_R (CON, SN, A, B, CI);\n"
        "  output CON, SN;\n"
        "  input A, B, CI;\n"
        "\n"
        "  assign CON = ~((A & B) | (A & CI) | (B & CI));\n"
        "  assign SN = ~(A ^ B ^ CI);\n"
        "endmodule\n"
    )


def test_postfix_invert():
    assert verilog_expression("A'") == "~A"
    assert verilog_expression("(A + B)'") == "~(A | B)"
    assert verilog_expression("A' B") == "~A & B"
    assert verilog_expression("(A1' A2') + B'") == "(~A1 & ~A2) | ~B"
    assert verilog_expression("!A'") == "~(~A)"


def test_operator_spellings():
    assert verilog_expression("A B") == "A & B"
    assert verilog_expression("A & B") == "A & B"
    assert verilog_expression("A*B") == "A & B"
    assert verilog_expression("A | B") == "A | B"
    assert verilog_expression("A + B C") == "A | (B & C)"
    assert verilog_expression("(A)(B)") == "A & B"
    assert verilog_expression("1") == "1'b1"
    assert verilog_expression("A * 0") == "A & 1'b0"


@pytest.mark.parametrize(
    "function",
    ["", "   ", '""', "A +", "+ A", "(A", "A)", "((A + B)", "()", "A # B", "A ++ B",
     "'A", "A !", "A[0]", "2", "A 10", "1A", "A ; B", "A ~ B"],
)
def test_garbled_functions_raise(function):
    with pytest.raises(ValueError):
        verilog_expression(function)


def test_module_text_rejects_bad_cells():
    with pytest.raises(ValueError):
        module_text("INVx1_ASAP7_75t_R", ["Y"], ["A"], {})
    with pytest.raises(ValueError):
        module_text("INVx1_ASAP7_75t_R", ["Y"], ["A"], {"Y": "!B"})
    with pytest.raises(ValueError):
        module_text("INVx1_ASAP7_75t_R", [], ["A"], {})
    with pytest.raises(ValueError):
        module_text("INVx1 ASAP7", ["Y"], ["A"], {"Y": "!A"})
    with pytest.raises(ValueError):
        module_text("INVx1_ASAP7_75t_R", ["Y"], ["A", "A"], {"Y": "!A"})


def test_evaluator_hand_values():
    assert liberty_value("!((A1 + A2) * B)", {"A1": 1, "A2": 0, "B": 1}) == 0
    assert liberty_value("!((A1 + A2) * B)", {"A1": 0, "A2": 0, "B": 1}) == 1
    assert liberty_value("!(A ^ B)", {"A": 1, "B": 1}) == 1
    assert liberty_value("A ^ B * C", {"A": 1, "B": 0, "C": 0}) == 0
    assert liberty_value("A' B", {"A": 0, "B": 1}) == 1
    assert verilog_value("~((A1 | A2) & B)", {"A1": 1, "A2": 0, "B": 1}) == 0
    assert verilog_value("~(A ^ B)", {"A": 1, "B": 1}) == 1


@pytest.mark.parametrize("function", MEANING_CASES)
def test_meaning_over_every_vector(function):
    expression = verilog_expression(function)
    pins = sorted(function_pins(function))
    for values in vectors(pins):
        assert verilog_value(expression, values) == liberty_value(function, values), (
            f"{function!r} -> {expression!r} differs at {values}"
        )


def test_write_module(tmp_path):
    outputs, inputs, functions = CELLS["OAI21xp5_ASAP7_75t_R"]
    path = write_module(tmp_path / "cells" / "oai21.v", "OAI21xp5_ASAP7_75t_R", outputs, inputs, functions)
    assert path.read_text() == module_text("OAI21xp5_ASAP7_75t_R", outputs, inputs, functions)


def yosys_truth_table(path, top, inputs, outputs):
    """Return {input tuple: {output: bit}} from Yosys eval on a module."""
    script = (
        f"read_slang {path}; hierarchy -top {top}; "
        f"eval -table {','.join(inputs)} -show {','.join(outputs)}"
    )
    result = subprocess.run(
        ["yosys", "-p", script], capture_output=True, text=True, timeout=60,
        stdin=subprocess.DEVNULL,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr

    lines = result.stdout.splitlines()
    rule_index = next(index for index, line in enumerate(lines) if re.fullmatch(r"[\s|-]*-\s*\|\s*-[\s|-]*", line))
    names = [name.lstrip("\\") for name in lines[rule_index - 1].replace("|", " ").split()]
    table = {}
    for line in lines[rule_index + 1:]:
        if "|" not in line:
            break
        bits = [int(field.split("'")[1]) for field in line.replace("|", " ").split()]
        row = dict(zip(names, bits))
        table[tuple(row[pin] for pin in inputs)] = {output: row[output] for output in outputs}
    return table


def test_yosys_reads_modules(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    for cell, (outputs, inputs, functions) in CELLS.items():
        path = write_module(tmp_path / f"{cell}.v", cell, outputs, inputs, functions)
        print(f"checking {cell} in Yosys")
        table = yosys_truth_table(path, cell, inputs, outputs)
        assert len(table) == 2 ** len(inputs)
        for values in vectors(inputs):
            for output in outputs:
                expected = liberty_value(functions[output], values)
                got = table[tuple(values[pin] for pin in inputs)][output]
                assert got == expected, f"{cell}.{output} at {values}"
