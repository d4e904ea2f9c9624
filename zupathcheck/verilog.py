# Verilog cell models

import re
from pathlib import Path

TOKEN_PATTERN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9][A-Za-z0-9_]*)|([!'^*&+|()]))")
IDENTIFIER_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


def _tokenize(function):
    text = function.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1].strip()
    if not text:
        raise ValueError(f"empty Liberty function {function!r}")

    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if match is None:
            column = position + len(text[position:]) - len(text[position:].lstrip())
            raise ValueError(
                f"unexpected character {text[column]!r} at column {column + 1} "
                f"of Liberty function {function!r}"
            )
        name, number, operator = match.groups()
        if name is not None:
            tokens.append(("pin", name))
        elif number in CONSTANTS:
            tokens.append(("constant", number))
        elif number is not None:
            raise ValueError(f"{number!r} is neither a pin nor 0 or 1 in Liberty function {function!r}")
        else:
            tokens.append(("operator", operator))
        position = match.end()
    return tokens


# Bind ! and ' tightest, then ^, then AND (* & or a space), then OR (+ |), as OpenSTA and Yosys do
class _Parser:
    def __init__(self, function):
        self.function = function
        self.tokens = _tokenize(function)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, reason):
        raise ValueError(f"{reason} in Liberty function {self.function!r}")

    def parse(self):
        tree = self.parse_or()
        kind, value = self.peek()
        if kind is not None:
            if value == ")":
                self.fail("unbalanced ')'")
            self.fail(f"unexpected {value!r}")
        return tree

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("operator", "+"), ("operator", "|")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def starts_operand(self):
        kind, value = self.peek()
        return kind in ("pin", "constant") or value in ("(", "!")

    def parse_and(self):
        factors = [self.parse_xor()]
        while True:
            if self.peek() in (("operator", "*"), ("operator", "&")):
                self.take()
            elif not self.starts_operand():
                break
            factors.append(self.parse_xor())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def parse_xor(self):
        operands = [self.parse_unary()]
        while self.peek() == ("operator", "^"):
            self.take()
            operands.append(self.parse_unary())
        return operands[0] if len(operands) == 1 else ("xor", operands)

    def parse_unary(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", self.parse_unary())
        operand = self.parse_primary()
        while self.peek() == ("operator", "'"):
            self.take()
            operand = ("not", operand)
        return operand

    def parse_primary(self):
        kind, value = self.take()
        if kind == "pin":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            tree = self.parse_or()
            if self.take() != ("operator", ")"):
                self.fail("unbalanced '('")
            return tree
        if kind is None:
            self.fail("missing operand at end")
        self.fail(f"operand expected before {value!r}")


def _parse(function):
    if not isinstance(function, str):
        raise TypeError(f"Liberty function must be a string, not {type(function).__name__}")
    return _Parser(function).parse()


def _pins(tree):
    kind, content = tree
    if kind == "pin":
        return {content}
    if kind == "constant":
        return set()
    if kind == "not":
        return _pins(content)
    return set().union(*(_pins(child) for child in content))


def _render(tree, top=False):
    kind, content = tree
    if kind == "pin":
        return content
    if kind == "constant":
        return CONSTANTS[content]
    if kind == "not":
        operand = _render(content)
        if content[0] == "not":
            operand = f"({operand})"
        return f"~{operand}"
    symbol = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    text = symbol.join(_render(child) for child in content)
    return text if top else f"({text})"


def verilog_expression(function: str) -> str:
    """Translate a Liberty function into an equivalent Verilog expression.

    Every AND, OR and XOR group below the top level is parenthesised, so the
    result does not depend on Verilog operator precedence.
    """
    return _render(_parse(function), top=True)


def function_pins(function: str) -> set[str]:
    """Return the pin names that a Liberty function reads."""
    return _pins(_parse(function))


def module_text(cell: str, outputs: list[str], inputs: list[str], functions: dict[str, str],
                paths=(), timescale="1ps/1fs") -> str:
    """Return a Verilog module with one continuous assignment per output.

    paths: (input, output, when, rise, fall) per timing arc, for the specify block; when is a
    Liberty condition or None, and rise and fall are output delays in the timescale's unit.
    """
    if not outputs:
        raise ValueError(f"cell {cell} has no outputs")
    ports = [cell, *outputs, *inputs]
    for name in ports:
        if not IDENTIFIER_PATTERN.match(name):
            raise ValueError(f"{name!r} is not a plain Verilog identifier")
    if len(set(outputs) | set(inputs)) != len(outputs) + len(inputs):
        raise ValueError(f"cell {cell} lists a pin twice")

    assignments = []
    for output in outputs:
        if output not in functions:
            raise ValueError(f"cell {cell} has no function for output {output}")
        tree = _parse(functions[output])
        unknown = _pins(tree) - set(inputs)
        if unknown:
            raise ValueError(
                f"function of {cell}.{output} reads {', '.join(sorted(unknown))}, "
                "which is not an input"
            )
        assignments.append(f"  assign {output} = {_render(tree, top=True)};")

    specify = []
    for pin, output, when, rise, fall in paths:
        if pin not in inputs or output not in outputs:
            raise ValueError(f"cell {cell} has no path from {pin} to {output}")
        condition = f"if ({_render(_parse(when), top=True)}) " if when else ""
        specify.append(f"    {condition}({pin} => {output}) = ({rise:.4f}, {fall:.4f});")

    lines = [f"`timescale {timescale}"] if specify else []
    lines.append(f"module {cell} ({', '.join(ports[1:])});")
    lines.append(f"  output {', '.join(outputs)};")
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    lines.append("")
    lines.extend(assignments)
    if specify:
        lines += ["", "  specify", *specify, "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_module(
    path, cell: str, outputs: list[str], inputs: list[str], functions: dict[str, str], paths=(),
    timescale="1ps/1fs",
) -> Path:
    """Write the module of one cell to path and return the path."""
    text = module_text(cell, outputs, inputs, functions, paths, timescale)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
