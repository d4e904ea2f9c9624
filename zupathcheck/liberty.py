# Liberty writer and read-back

import math
import re

from liberty.parser import parse_liberty

from . import kit

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
WAVEFORM_ATTRIBUTES = ("driver_waveform_rise", "driver_waveform_fall")
DIGITS = 6


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.{DIGITS}g}"


def _index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(arc):
    return f"delay_template_{len(arc['index_1'])}x{len(arc['index_2'])}"


def table_text(name, arc, indent):
    pad = " " * indent
    rows = [", ".join(number(v) for v in row) for row in arc[name]]
    values = (", \\\n" + pad + "  ").join(f'"{row}"' for row in rows)
    return (f"{pad}{name} ({template_name(arc)}) {{\n"
            f"{pad}  index_1 ({_index(arc['index_1'])});\n"
            f"{pad}  index_2 ({_index(arc['index_2'])});\n"
            f"{pad}  values ( \\\n{pad}  {values} \\\n{pad}  );\n"
            f"{pad}}}\n")


def cell_text(cell):
    lines = [f"  cell ({cell['name']}) {{",
             f"    area : {number(cell['area'])};",
             f'    cell_footprint : "{cell["footprint"]}";',
             "    pg_pin (VDD) {", "      direction : input;", "      pg_type : primary_power;",
             '      voltage_name : "VDD";', "    }",
             "    pg_pin (VSS) {", "      direction : input;", "      pg_type : primary_ground;",
             '      voltage_name : "VSS";', "    }"]
    for pin in cell["inputs"]:
        lines += [f"    pin ({pin['name']}) {{",
                  "      direction : input;",
                  "      related_ground_pin : VSS;",
                  "      related_power_pin : VDD;",
                  f"      max_transition : {number(pin['max_transition'])};",
                  f"      capacitance : {number(max(pin['rise_capacitance'], pin['fall_capacitance']))};",
                  f"      rise_capacitance : {number(pin['rise_capacitance'])};",
                  f"      fall_capacitance : {number(pin['fall_capacitance'])};",
                  f'      driver_waveform_rise : "{pin["driver_waveform_rise"]}";',
                  f'      driver_waveform_fall : "{pin["driver_waveform_fall"]}";',
                  "    }"]
    text = "\n".join(lines) + "\n"
    for pin in cell["outputs"]:
        text += (f"    pin ({pin['name']}) {{\n"
                 "      direction : output;\n"
                 f'      function : "{pin["function"]}";\n'
                 "      related_ground_pin : VSS;\n"
                 "      related_power_pin : VDD;\n"
                 f"      max_capacitance : {number(pin['max_capacitance'])};\n")
        for arc in cell["timing"]:
            if arc["output"] != pin["name"]:
                continue
            text += ("      timing () {\n"
                     f'        related_pin : "{arc["related_pin"]}";\n'
                     f"        timing_sense : {arc['timing_sense']};\n"
                     "        timing_type : combinational;\n")
            if arc.get("when"):
                text += f'        when : "{arc["when"]}";\n'
            for name in TABLES:
                text += table_text(name, arc, 8)
            text += "      }\n"
        text += "    }\n"
    return text + "  }\n"


def templates_text(cells):
    shapes = {}
    for cell in cells:
        for arc in cell["timing"]:
            shapes.setdefault(template_name(arc), arc)
    text = ""
    for name, arc in sorted(shapes.items()):
        text += (f"  lu_table_template ({name}) {{\n"
                 "    variable_1 : input_net_transition;\n"
                 "    variable_2 : total_output_net_capacitance;\n"
                 f"    index_1 ({_index(arc['index_1'])});\n"
                 f"    index_2 ({_index(arc['index_2'])});\n"
                 "  }\n")
    return text


def _header_body(header):
    return "\n".join("  " + line.strip() if line.strip() else "" for line in header.strip("\n").splitlines())


def library_text(name, header, cells, cell_texts):
    """A whole library: the kit's header facts, the table templates, then each cell as written."""
    return f"library ({name}) {{\n{_header_body(header)}\n" + templates_text(cells) + "".join(cell_texts) + "}\n"


# Read-back

def _close(left, right):
    return math.isclose(float(left), float(right), rel_tol=2 * 10 ** (1 - DIGITS), abs_tol=1e-12)


def _attribute(group, name):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{group.group_name} {group.args}: {len(values)} values of {name}")
    value = values[0]
    return str(value).strip('"') if not isinstance(value, (int, float)) else value


# Errors of a text that cannot be read back, kept as a problem of the item being read
READ_ERRORS = (LibertyError, KeyError, IndexError, ValueError, TypeError, AttributeError)


def _same_axis(table, axis, meant):
    got = [float(v) for v in table.get_array(axis).flatten()]
    return len(got) == len(meant) and all(map(_close, got, meant))


def _same_values(table, meant):
    values = table.get_array("values")
    return (values.shape == (len(meant), len(meant[0]))
            and all(_close(a, b) for a, b in zip(values.flatten(), [v for row in meant for v in row])))


class ReadBack:
    """The problems of one item of a read-back, such as a cell.

    Each part is read and compared on its own, so one that cannot be read is one problem
    and the parts after it are still compared.
    """

    def __init__(self, where):
        self.where = where
        self.problems = []

    def add(self, problem):
        self.problems.append(f"{self.where}: {problem}")

    def read(self, subject, reader):
        """What reader returns, or None after a problem where it cannot read."""
        try:
            return reader()
        except READ_ERRORS as error:
            self.add(f"{subject}: cannot read back: {error}")
            return None

    def expect(self, subject, test, failure=None):
        passed = self.read(subject, test)
        if passed is not None and not passed:
            self.add(failure or subject + " differs")


def timing_key(timing):
    """The related_pin and when of a timing group, which tell its arc among those of its pin; no when is ''."""
    when = timing.get_attributes("when")
    if len(when) > 1:
        raise LibertyError(f"timing: {len(when)} values of when")
    return _attribute(timing, "related_pin"), str(when[0]).strip('"') if when else ""


def arc_label(output, key):
    related_pin, when = key
    return f"{output} arc {related_pin}" + (f" when {when}" if when else "")


def matched_timing(check, output, group, arcs):
    """Each timing group of an output pin group with the meant arc of the same key, and the key's label.

    A meant arc with no group, a group that no arc means and a key that two groups share are
    each one problem; a group whose key cannot be read is one problem too.
    """
    written = {}
    for number, timing in enumerate(group.get_groups("timing"), 1):
        key = check.read(f"{output} timing group {number}", lambda: timing_key(timing))
        if key is not None:
            written.setdefault(key, []).append(timing)
    meant = {(arc["related_pin"], arc.get("when") or ""): arc for arc in arcs}
    for key, groups in written.items():
        if key not in meant:
            check.add(f"{arc_label(output, key)}: timing group not meant")
        elif len(groups) > 1:
            check.add(f"{arc_label(output, key)}: {len(groups)} timing groups with this related_pin and when")
    pairs = []
    for key, arc in meant.items():
        if key not in written:
            check.add(f"{arc_label(output, key)}: no timing group")
        pairs += [(arc_label(output, key), timing, arc) for timing in written.get(key, [])]
    return pairs


class GroupNames:
    """The names of a parsed library's cell groups and of their pin groups.

    liberty-parser reads a group with no name with no arguments and keeps no line numbers, so
    the groups with no name are matched in order with those of their kind that the text opens
    with empty parentheses. Lines count from the character of the text at start.
    """

    def __init__(self, library, text, start=0):
        # Blank the comments, keeping every character's place, so that a group in a comment is not counted
        text = kit.blank_comments(text)
        cells = library.get_groups("cell")
        self.lines = {}
        for kind, groups in (("cell", cells), ("pin", [pin for cell in cells for pin in cell.get_groups("pin")])):
            opened = [text.count("\n", start, found.start()) + 1
                      for found in re.finditer(rf'(?<![\w.]){kind}\s*\(\s*(?:""\s*)?\)\s*\{{', text)]
            nameless = [group for group in groups if not _first_argument(group)]
            for number, group in enumerate(nameless):
                self.lines[id(group)] = (f"at line {opened[number]}" if len(opened) == len(nameless)
                                         else f"at one of lines {', '.join(map(str, opened))}")

    def of(self, group):
        """The group's name; a group with none is a LibertyError naming its line."""
        name = _first_argument(group)
        if not name:
            raise LibertyError(f"{group.group_name} group with no name {self.lines.get(id(group), 'at no line found')}")
        return name


def _first_argument(group):
    return str(group.args[0]).strip('"') if group.args else ""


def named_groups(check, groups, names):
    """Each group by its name; a group with no name, or with the name of one before it, is a problem."""
    named = {}
    for group in groups:
        name = check.read(group.group_name, lambda: names.of(group))
        if name in named:
            check.add(f"{group.group_name} {name}: a second group")
        elif name is not None:
            named[name] = group
    return named


def check_cell(parsed, cell, names):
    """Compare one parsed cell group with what was meant to be written; return every problem.

    names: the GroupNames of the library.
    """
    check = ReadBack(cell["name"])
    expect = check.expect

    # Compare the cell attributes
    expect("area", lambda: _close(_attribute(parsed, "area"), cell["area"]))
    expect("cell_footprint", lambda: _attribute(parsed, "cell_footprint") == cell["footprint"])
    pins = named_groups(check, parsed.get_groups("pin"), names)
    expect("pins", lambda: sorted(pins) == sorted([p["name"] for p in cell["inputs"] + cell["outputs"]]),
           f"pins {sorted(pins)} differ")

    def present(entries, direction):
        """Each written pin of entries, after its direction is compared."""
        for pin in entries:
            group = pins.get(pin["name"])
            if group is None:
                continue
            expect(f"{pin['name']} direction", lambda: _attribute(group, "direction") == direction,
                   f"{pin['name']} is not an {direction}")
            yield pin, pin["name"], group

    # Compare the input pins
    for pin, name, group in present(cell["inputs"], "input"):
        for key in ("rise_capacitance", "fall_capacitance"):
            expect(f"{name} {key}", lambda: _close(_attribute(group, key), pin[key]))
        expect(f"{name} capacitance", lambda: _close(_attribute(group, "capacitance"),
                                                     max(pin["rise_capacitance"], pin["fall_capacitance"])))
        expect(f"{name} max_transition", lambda: _close(_attribute(group, "max_transition"), pin["max_transition"]))
        for key in WAVEFORM_ATTRIBUTES:
            expect(f"{name} {key}", lambda: _attribute(group, key) == pin[key])

    # Compare the output pins and their arcs
    for pin, name, group in present(cell["outputs"], "output"):
        expect(f"{name} capacitance", lambda: not group.get_attributes("capacitance"),
               f"output {name} carries a capacitance")
        expect(f"{name} function", lambda: _attribute(group, "function") == pin["function"])
        expect(f"{name} max_capacitance",
               lambda: _close(_attribute(group, "max_capacitance"), pin["max_capacitance"]))
        arcs = [arc for arc in cell["timing"] if arc["output"] == name]
        for label, timing, arc in matched_timing(check, name, group, arcs):
            expect(f"{label}: timing_sense", lambda: _attribute(timing, "timing_sense") == arc["timing_sense"])
            expect(f"{label}: timing_type", lambda: _attribute(timing, "timing_type") == "combinational")
            for table_name in TABLES:
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    check.add(f"{label}: {len(tables)} {table_name} tables")
                    continue
                table = tables[0]
                for axis in ("index_1", "index_2"):
                    expect(f"{label}: {table_name} {axis}", lambda: _same_axis(table, axis, arc[axis]))
                expect(f"{label}: {table_name} values", lambda: _same_values(table, arc[table_name]),
                       f"{label}: {table_name} values differ")
    return check.problems


def declared_waveforms(library):
    """Names of the normalized driver waveforms that a parsed library declares."""
    return {str(name).strip('"') for group in library.get_groups("normalized_driver_waveform")
            for name in group.get_attributes("driver_waveform_name")}


def undeclared_waveforms(library, cell, names):
    """Every input pin's driver waveform that the library does not declare."""
    declared = declared_waveforms(library)
    problems = []
    for pin in cell.get_groups("pin"):
        try:
            pin_name = names.of(pin)
        except LibertyError as error:
            pin_name = f"({error})"
        for key in WAVEFORM_ATTRIBUTES:
            for name in (str(value).strip('"') for value in pin.get_attributes(key)):
                if name not in declared:
                    problems.append(f"{names.of(cell)} {pin_name}: {key} names {name}, which the library "
                                    f"does not declare")
    return problems


def check_library(text, cells, start=0):
    """Read a library back; return every problem.

    start: where in the text the lines that a problem names count from.
    """
    try:
        library = parse_liberty(text)
    except Exception as error:
        return [f"liberty-parser cannot read the library: {error}"]
    names = GroupNames(library, text, start)
    check = ReadBack("library")
    parsed = named_groups(check, library.get_groups("cell"), names)
    problems = check.problems
    if sorted(parsed) != sorted(cell["name"] for cell in cells):
        problems.append(f"cells {sorted(parsed)} differ from {sorted(c['name'] for c in cells)}")
    for cell in cells:
        if cell["name"] in parsed:
            problems += check_cell(parsed[cell["name"]], cell, names)
            problems += undeclared_waveforms(library, parsed[cell["name"]], names)
    return problems


def check_cell_text(text, cell, header):
    """Read one written cell back inside the library header that declares its driver waveforms.

    A problem's line is a line of the cell's text.
    """
    head = f"library (readback) {{\n{header}\n"
    return check_library(head + text + "}\n", [cell], len(head))


# Linear library

LINEAR_ATTRIBUTES = {"intrinsic": "intrinsic_{edge}", "resistance": "{edge}_resistance", "slope": "slope_{edge}"}


def linear_header(header):
    """The table library's header with the generic_cmos delay model."""
    if header.count("delay_model : table_lookup;") != 1:
        raise LibertyError("header does not hold exactly one 'delay_model : table_lookup;'")
    return header.replace("delay_model : table_lookup;", "delay_model : generic_cmos;")


def linear_cell_text(cell, arcs):
    """A cell with its pins from the table cell and one timing group per modelled arc.

    arcs: dicts with output, related_pin, timing_sense, when and, per output edge, intrinsic,
    resistance and slope in library units.
    """
    text = cell_text({**cell, "timing": []})
    lines = text.splitlines(keepends=True)
    groups = {}
    for arc in arcs:
        group = ("      timing () {\n"
                 f'        related_pin : "{arc["related_pin"]}";\n'
                 f"        timing_sense : {arc['timing_sense']};\n"
                 "        timing_type : combinational;\n")
        if arc.get("when"):
            group += f'        when : "{arc["when"]}";\n'
        for edge in ("rise", "fall"):
            for key, name in LINEAR_ATTRIBUTES.items():
                group += f"        {name.format(edge=edge)} : {number(arc[key + '_' + edge])};\n"
        group += "      }\n"
        groups.setdefault(arc["output"], []).append(group)
    result = []
    current = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("pin (") and stripped.endswith("{"):
            current = stripped[len("pin ("):stripped.index(")")]
        if line == "    }\n" and current in groups:
            result += groups.pop(current)
            current = None
        result.append(line)
    if groups:
        raise LibertyError(f"{cell['name']}: no output pin for arcs of {sorted(groups)}")
    return "".join(result)


def linear_library_text(name, header, cell_texts):
    return f"library ({name}) {{\n{_header_body(header)}\n" + "".join(cell_texts) + "}\n"


def check_linear_library(text, cells):
    """Read a linear library back; cells maps each name to its arcs as given to linear_cell_text."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        return [f"liberty-parser cannot read the linear library: {error}"]
    names = GroupNames(library, text)
    check = ReadBack("library")
    check.expect("delay_model", lambda: _attribute(library, "delay_model") == "generic_cmos",
                 "delay_model is not generic_cmos")
    parsed = named_groups(check, library.get_groups("cell"), names)
    problems = check.problems
    if sorted(parsed) != sorted(cells):
        problems.append(f"cells {sorted(parsed)} differ from {sorted(cells)}")
    for name, arcs in cells.items():
        if name not in parsed:
            continue
        check = ReadBack(name)
        pins = named_groups(check, parsed[name].get_groups("pin"), names)
        for output in sorted({arc["output"] for arc in arcs} - set(pins)):
            check.add(f"no pin {output} for its arcs")
        for output, group in pins.items():
            meant = [arc for arc in arcs if arc["output"] == output]
            for label, timing, arc in matched_timing(check, output, group, meant):
                check.expect(f"{label}: timing_sense",
                             lambda: _attribute(timing, "timing_sense") == arc["timing_sense"])
                for edge in ("rise", "fall"):
                    for attribute, pattern in LINEAR_ATTRIBUTES.items():
                        key = pattern.format(edge=edge)
                        check.expect(f"{label}: {key}",
                                     lambda: _close(_attribute(timing, key), arc[f"{attribute}_{edge}"]))
        problems += check.problems
    return problems
