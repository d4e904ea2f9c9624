# The list of unmet figures

import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
KEY = re.compile(r"^[\w.*-]+:[\w*-]+(:\S+)?$")
# Words that mark an accuracy figure of the project's own gates
ACCURACY_WORDS = ("unseen", "playback", "timed", "median", "bound", "gate", "error")


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise ValueError(f"line {number}: not a key and a reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def waivers(rows):
    """Rows that would stand an accuracy check on the list instead of failing it."""
    found = []
    for key, reason in rows:
        parts = key.split(":")
        check = parts[1]
        item = parts[2] if len(parts) > 2 else ""
        lowered = key.lower()
        if check == "arcs" and (not item or "*" in item or "/delay/" in item or "/slew/" in item):
            found.append(key)
        elif check == "reference":
            found.append(key)
        elif any(word in lowered for word in ACCURACY_WORDS):
            found.append(key)
    return found


def test_pending_rows_waive_no_accuracy_check():
    rows = read_rows(PENDING.read_text())
    print(f"{len(rows)} unmet figures")
    assert rows, "signoff/pending is empty, but the specification is not all built"
    assert not waivers(rows), f"rows that waive an accuracy check: {waivers(rows)}"


@pytest.mark.parametrize("key", [
    "zupathcheck:arcs",
    "zupathcheck:arcs:*",
    "zupathcheck:arcs:OAI21xp5_ASAP7_75t_R/tt/delay/A1-Y/fall",
    "zupathcheck:arcs:INVx1_ASAP7_75t_R/tt/slew/A-Y/rise/between",
    "zupathcheck:reference",
    "zupathcheck:reference:tt",
    "plan:models:unseen_points",
    "plan:paths:timed",
    "plan:models:playback",
])
def test_accuracy_waivers_are_found(key):
    assert waivers([(key, "a reason")]) == [key]


@pytest.mark.parametrize("key", [
    "zupathcheck:liberty:XNOR2xp5_ASAP7_75t_R/tt/present",
    "zupathcheck:arcs:OAI21xp5_ASAP7_75t_R/tt/capacitance/A1",
    "plan:models:linear",
    "plan:models:INVx1_ASAP7_75t_R/A/-",
    "plan:models:OAI21xp5_ASAP7_75t_R/B/A1*!A2",
])
def test_other_rows_pass(key):
    assert read_rows(f"{key} a reason\n") == [(key, "a reason")]
    assert waivers([(key, "a reason")]) == []


@pytest.mark.parametrize("text", ["zupathcheck:liberty:FAx1_ASAP7_75t_R/tt/present\n", "no key here\n",
                                  "zupathcheck liberty reason\n"])
def test_garbled_rows_fail(text):
    with pytest.raises(ValueError):
        read_rows(text)
