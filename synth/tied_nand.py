# Tied NAND2 cell for ABC

import re
import sys
from pathlib import Path

OAI21_NAME = re.compile(r"OAI21\w*_ASAP7_75t_(?:R|L|SL)")
GROUP_HEAD = re.compile(r"\b(\w+)\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{")
LIBRARY_HEAD = re.compile(r"^\s*library\s*\(\s*\"?([^\")]+?)\"?\s*\)", re.MULTILINE)
SUFFIX = "_TIED"


def group_end(text, start):
    """Return the index just past the brace that closes the group opened at or after start."""
    depth = 0
    quoted = False
    for index in range(text.index("{", start), len(text)):
        char = text[index]
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError(f"unbalanced braces after offset {start}")


def child_groups(text, start, end):
    """Return (kind, name, start, end) of every group directly inside text[start:end]."""
    groups = []
    position = text.index("{", start) + 1
    while True:
        match = GROUP_HEAD.search(text, position, end)
        if match is None:
            return groups
        stop = group_end(text, match.start())
        groups.append((match.group(1), match.group(2), match.start(), stop))
        position = stop


def attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", text, re.MULTILINE)
    return match.group(1).strip() if match else None


def line_start(text, index):
    return text.rfind("\n", 0, index) + 1


def find_oai21(text):
    """Return (name, start, end) of the first OAI21 cell with pins A1, A2, B and Y."""
    head = LIBRARY_HEAD.search(text)
    if head is None:
        raise ValueError("no library group")
    for kind, name, start, end in child_groups(text, head.start(), len(text)):
        if kind != "cell" or not OAI21_NAME.fullmatch(name):
            continue
        pins = {pin for pin_kind, pin, _, _ in child_groups(text, start, end) if pin_kind == "pin"}
        if {"A1", "A2", "B", "Y"} <= pins:
            return name, start, end
    return None


def without_multi_output(text):
    """The library text without its cells of more than one output pin, and their names.

    ABC maps onto single-output cells only and warns about every other cell it reads (FAx1).
    """
    head = LIBRARY_HEAD.search(text)
    if head is None:
        raise ValueError("no library group")
    dropped = []
    for kind, name, start, end in reversed(child_groups(text, head.start(), len(text))):
        if kind != "cell":
            continue
        outputs = [pin for pin_kind, pin, pin_start, pin_end in child_groups(text, start, end)
                   if pin_kind == "pin" and attribute(text[pin_start:pin_end], "direction") == "output"]
        if len(outputs) > 1:
            start = line_start(text, start)
            end = text.index("\n", end) + 1 if "\n" in text[end:] else end
            text = text[:start] + text[end:]
            dropped.insert(0, name)
    return text, dropped


def when_key(text):
    when = attribute(text, "when") or ""
    return sorted(term for term in re.split(r"[*&\s]+", when) if term)


def keep_arc(text, kept):
    """Pick one arc group per kind and input for the tied cell."""
    related = attribute(text, "related_pin")
    if related == "A2":
        return False
    key = (text.split("(", 1)[0].strip(), related)
    if key in kept:
        return False

    # Take the B arc with A1 and A2 high, because that is the only side state that a tied input can reach.
    if related == "B" and when_key(text) not in ([], ["A1", "A2"]):
        return False
    kept.add(key)
    return True


def tied_arc(text):
    text = re.sub(r'(related_pin\s*:\s*)"A1"', r'\1"A"', text)
    return re.sub(r"^[ \t]*(when|sdf_cond)\s*:.*\n", "", text, flags=re.MULTILINE)


def tied_output(text):
    pieces = []
    position = 0
    kept = set()
    groups = child_groups(text, 0, len(text))

    # Drop the A2 arcs and the B arcs of other side states
    for _, _, start, end in groups:
        start = line_start(text, start)
        end = text.index("\n", end) + 1
        arc = text[start:end]
        pieces.append(text[position:start])
        if keep_arc(arc, kept):
            pieces.append(tied_arc(arc))
        position = end
    pieces.append(text[position:])
    text = "".join(pieces)

    # Check that a B arc is left
    if not any(related == "B" for _, related in kept):
        raise ValueError("no timing arc from B survives in the tied cell")
    return re.sub(r'(function\s*:\s*)"[^"]*"', r'\1"!(A * B)"', text, count=1)


def tied_cell(text, name):
    """Turn the group text of an OAI21 cell into a NAND2 with A on A1 and A2."""
    pieces = []
    position = 0
    for kind, pin, start, end in child_groups(text, 0, len(text)):
        start = line_start(text, start)
        end = text.index("\n", end) + 1
        pieces.append(text[position:start])
        group = text[start:end]
        if kind == "pin" and pin == "A1":
            pieces.append(re.sub(r"pin\s*\(\s*\"?A1\"?\s*\)", "pin (A)", group, count=1))
        elif kind == "pin" and pin == "Y":
            pieces.append(tied_output(group))
        elif not (kind == "pin" and pin == "A2"):
            pieces.append(group)
        position = end
    pieces.append(text[position:])
    text = "".join(pieces)

    # Rename the cell and drop its footprint
    text = re.sub(rf"cell\s*\(\s*\"?{name}\"?\s*\)", f"cell ({name}{SUFFIX})", text, count=1)
    return re.sub(r"^[ \t]*cell_footprint\s*:.*\n", "", text, flags=re.MULTILINE)


def techmap_text(name):
    return (
        "// Tied NAND2 back to its OAI21 cell\n"
        "\n"
        f"module {name}{SUFFIX} (A, B, Y);\n"
        "  input A, B;\n"
        "  output Y;\n"
        "\n"
        f"  {name} _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B(B), .Y(Y));\n"
        "endmodule\n"
    )


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} LIBERTY MAPPING_LIBERTY TECHMAP", file=sys.stderr)
        return 2
    library, mapping_library, techmap = (Path(arg) for arg in argv[1:])

    # Remove the results of an earlier run
    mapping_library.unlink(missing_ok=True)
    techmap.unlink(missing_ok=True)

    # Find the OAI21 cell
    # A library that cannot be parsed here is passed on unchanged, because read_liberty reports the fault with its line.
    text = library.read_text(errors="replace")
    try:
        text, dropped = without_multi_output(text)
        found = find_oai21(text)
    except ValueError as error:
        print(f"tied_nand.py: cannot read {library} ({error}), no tied cell added")
        return 0
    if dropped:
        print(f"tied_nand.py: left out of the mapping library, because ABC maps onto single-output cells: "
              f"{', '.join(dropped)}")
    if found is None:
        print(f"tied_nand.py: no OAI21 cell in {library}, no tied cell added")
        return 0
    name, start, end = found
    start = line_start(text, start)
    end = text.index("\n", end) + 1

    # Add the tied cell after the OAI21 cell
    try:
        extra = tied_cell(text[start:end], name)
    except ValueError as error:
        print(f"tied_nand.py: cannot tie {name} ({error})", file=sys.stderr)
        return 1
    text = text[:end] + extra + text[end:]
    head = LIBRARY_HEAD.search(text)
    text = text[:head.start(1)] + head.group(1) + "_abc" + text[head.end(1):]

    # Write the mapping library and the techmap
    mapping_library.parent.mkdir(parents=True, exist_ok=True)
    mapping_library.write_text(text)
    techmap.write_text(techmap_text(name))
    print(f"tied_nand.py: added {name}{SUFFIX} in {mapping_library}")
    print(f"tied_nand.py: wrote {techmap}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
