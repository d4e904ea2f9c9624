# Lookup tables of a linear library for ABC

import re
import sys
from pathlib import Path

from tied_nand import group_end

DELAY_MODEL = re.compile(r"^(\s*delay_model\s*:\s*)generic_cmos(\s*;)", re.MULTILINE)
DEFAULT_MAX_TRANSITION = re.compile(r"^\s*default_max_transition\s*:\s*([-+.\deE]+)\s*;", re.MULTILINE)
PIN_HEAD = re.compile(r"^(\s*)pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)
MAX_CAPACITANCE = re.compile(r"^\s*max_capacitance\s*:\s*([-+.\deE]+)\s*;", re.MULTILINE)
TIMING_HEAD = re.compile(r"^(\s*)timing\s*\(\s*\)\s*\{", re.MULTILINE)
LINEAR = re.compile(r"^\s*(intrinsic_rise|rise_resistance|slope_rise|intrinsic_fall|fall_resistance|slope_fall)"
                    r"\s*:\s*([-+.\deE]+)\s*;\s*\n", re.MULTILINE)
TEMPLATE = "linear_2x2"
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def number(text):
    return f"{float(text):.6g}"


def tables(indent, linear, slew, load):
    """The delay and transition tables of one timing group, over slews 0 to slew and loads 0 to load.

    The linear form is intrinsic + resistance * load + slope * slew, which a 2 x 2 table holds exactly.
    It gives no output slew, so each transition table repeats its delay for ABC to carry.
    """
    lines = []
    for edge, names in EDGES.items():
        try:
            intrinsic = linear[f"intrinsic_{edge}"]
            resistance = linear[f"{edge}_resistance"]
            slope = linear[f"slope_{edge}"]
        except KeyError as error:
            raise ValueError(f"timing group without {error.args[0]}") from None
        rows = []
        for input_slew in (0.0, slew):
            rows.append(", ".join(number(intrinsic + resistance * output_load + slope * input_slew)
                                  for output_load in (0.0, load)))
        quoted = [f'"{row}"' for row in rows]
        for name in names:
            lines += [f"{indent}  {name} ({TEMPLATE}) {{",
                      f'{indent}    index_1 ("0, {number(slew)}");',
                      f'{indent}    index_2 ("0, {number(load)}");',
                      f"{indent}    values ({', '.join(quoted)});",
                      f"{indent}  }}"]
    return "\n".join(lines) + "\n"


def timing_tables(group, slew, load):
    """One timing group with its linear attributes replaced by tables."""
    indent = TIMING_HEAD.match(group).group(1)
    linear = {name: float(value) for name, value in LINEAR.findall(group)}
    if not linear:
        return group
    body = LINEAR.sub("", group)
    close = body.rstrip().rfind("}")
    return body[:close].rstrip(" ") + tables(indent, linear, slew, load) + body[close:]


def pin_tables(group, slew):
    """One pin group with each timing group's tables over its own max_capacitance."""
    groups = list(TIMING_HEAD.finditer(group))
    if not groups:
        return group
    found = MAX_CAPACITANCE.search(group)
    if found is None:
        raise ValueError(f"pin with timing groups and no max_capacitance: {group.splitlines()[0].strip()}")
    load = float(found.group(1))
    pieces = []
    position = 0
    for match in groups:
        end = group_end(group, match.start())
        pieces += [group[position:match.start()], timing_tables(group[match.start():end], slew, load)]
        position = end
    return "".join(pieces) + group[position:]


def convert(text):
    """The library text as a table_lookup library with one 2 x 2 template."""
    head = DELAY_MODEL.search(text)
    if head is None:
        raise ValueError("not a generic_cmos library")
    found = DEFAULT_MAX_TRANSITION.search(text)
    if found is None:
        raise ValueError("no default_max_transition in the library header")
    slew = float(found.group(1))
    template = (f"\n  lu_table_template ({TEMPLATE}) {{\n    variable_1 : input_net_transition;\n"
                f"    variable_2 : total_output_net_capacitance;\n    index_1 (\"0, {number(slew)}\");\n"
                f"    index_2 (\"0, 1\");\n  }}")
    text = text[:head.start()] + head.group(1) + "table_lookup" + head.group(2) + template + text[head.end():]
    pieces = []
    position = 0
    for match in PIN_HEAD.finditer(text):
        if match.start() < position:
            continue
        end = group_end(text, match.start())
        pieces += [text[position:match.start()], pin_tables(text[match.start():end], slew)]
        position = end
    text = "".join(pieces) + text[position:]
    if LINEAR.search(text):
        raise ValueError("a linear attribute is left outside every output pin's timing groups")
    return text


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} LINEAR_LIBERTY TABLE_LIBERTY", file=sys.stderr)
        return 2
    library, tables_library = (Path(arg) for arg in argv[1:])
    tables_library.unlink(missing_ok=True)
    try:
        text = convert(library.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"linear_tables.py: cannot convert {library}: {error}", file=sys.stderr)
        return 1
    tables_library.parent.mkdir(parents=True, exist_ok=True)
    tables_library.write_text(text)
    print(f"linear_tables.py: wrote {tables_library} with the linear delays as {TEMPLATE} tables")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
