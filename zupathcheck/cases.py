# Path case files

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases"
STAGES = (4, 8)
FANOUT = (1, 5)
EDGES = ("rise", "fall")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    cell: str
    pin: str
    sides: dict
    # Pins on the fanout cell's own output, each cell's output open; none for one standard load
    drives: tuple = ()


@dataclass
class Stage:
    cell: str
    input: str
    sides: dict
    wire_ff: float
    fanout: list
    output: str = ""
    loads_ff: dict = field(default_factory=dict)


@dataclass
class Case:
    name: str
    input_slew_ps: float
    input_edge: str
    stages: list
    path: Path = None
    # Why the case is meant to break a design rule, for a case written to be refused
    refused: str = ""
    # Why the case misses a gate, for a case written as failing, whose row stands in signoff/pending
    unmet: str = ""

    @property
    def cells(self):
        return sorted({stage.cell for stage in self.stages}
                      | {load.cell for stage in self.stages for load in stage.fanout}
                      | {pin.cell for stage in self.stages for load in stage.fanout for pin in load.drives})


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{where}: {value!r} is not a number")
    return float(value)


def _sides(value, where):
    if not isinstance(value, dict):
        raise PathError(f"{where}: sides must be a table of pin = 0 or 1")
    for pin, level in value.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise PathError(f"{where}: side {pin} = {level!r} is not 0 or 1")
    return dict(value)


def _keys(table, needed, optional, where):
    missing = [key for key in needed if key not in table]
    unknown = [key for key in table if key not in needed + optional]
    if missing or unknown:
        raise PathError(f"{where}: missing {missing} or unknown {unknown} keys")


def _load(entry, where, nested):
    if not isinstance(entry, dict):
        raise PathError(f"{where} entry {entry!r} is not a table")
    _keys(entry, ["cell", "pin", "sides"], ["drives"] if nested else [], where)
    drives = ()
    if "drives" in entry:
        if not isinstance(entry["drives"], list):
            raise PathError(f"{where}: drives must be a list of tables")
        drives = tuple(_load(pin, f"{where} {entry['cell']} drives", nested=False) for pin in entry["drives"])
        if not FANOUT[0] <= len(drives) <= FANOUT[1]:
            raise PathError(f"{where}: {entry['cell']} drives {len(drives)} input pins, a fanout cell drives "
                            f"{FANOUT[0]} to {FANOUT[1]}")
    return Load(str(entry["cell"]), str(entry["pin"]), _sides(entry["sides"], where), drives)


def parse_case(text, name):
    """A case from TOML text; every problem names the case and, where it lies in one, the stage."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"case {name}: not readable TOML: {error}") from None
    where = f"case {name}"
    _keys(data, ["name", "input_slew_ps", "input_edge", "stage"], ["refused", "unmet"], where)
    refused = data.get("refused", "")
    if not isinstance(refused, str) or ("refused" in data and not refused.strip()):
        raise PathError(f"{where}: refused must give the rule that the case is written to break")
    unmet = data.get("unmet", "")
    if not isinstance(unmet, str) or ("unmet" in data and not unmet.strip()):
        raise PathError(f"{where}: unmet must give the gate that the case misses")
    if refused and unmet:
        raise PathError(f"{where}: a case written to be refused is not timed, so it cannot be unmet too")
    if data["name"] != name or not NAME.match(name):
        raise PathError(f"{where}: name {data['name']!r} must equal the file name and be lower case")
    if data["input_edge"] not in EDGES:
        raise PathError(f"{where}: input_edge {data['input_edge']!r} is not rise or fall")
    slew = _number(data["input_slew_ps"], f"{where} input_slew_ps")
    if not isinstance(data["stage"], list) or not STAGES[0] <= len(data["stage"]) <= STAGES[1]:
        count = len(data["stage"]) if isinstance(data["stage"], list) else "no"
        raise PathError(f"{where}: {count} stages, a case has {STAGES[0]} to {STAGES[1]}")
    stages = []
    for number, table in enumerate(data["stage"], 1):
        here = f"{where} stage {number}"
        if not isinstance(table, dict):
            raise PathError(f"{here}: not a table")
        _keys(table, ["cell", "input", "sides", "wire_ff", "fanout"], ["output", "loads_ff"], here)
        wire = _number(table["wire_ff"], f"{here} wire_ff")
        if wire < 0:
            raise PathError(f"{here}: wire_ff {wire:g} is negative")
        fanout = []
        if not isinstance(table["fanout"], list):
            raise PathError(f"{here}: fanout must be a list of tables")
        for entry in table["fanout"]:
            fanout.append(_load(entry, f"{here} fanout", nested=True))
        pins = len(fanout) + (number < len(data["stage"]))
        if not FANOUT[0] <= pins <= FANOUT[1]:
            raise PathError(f"{here}: {pins} input pins on the output, a stage drives {FANOUT[0]} to {FANOUT[1]}")
        loads = table.get("loads_ff", {})
        if not isinstance(loads, dict):
            raise PathError(f"{here}: loads_ff must be a table of output = fF")
        loads = {pin: _number(value, f"{here} loads_ff {pin}") for pin, value in loads.items()}
        stages.append(Stage(str(table["cell"]), str(table["input"]), _sides(table["sides"], here), wire, fanout,
                            str(table.get("output", "")), loads))
    return Case(name, slew, data["input_edge"], stages, refused=refused.strip(), unmet=unmet.strip())


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"case file {path} is missing")
    case = parse_case(path.read_text(), path.stem)
    case.path = path
    return case


def read_cases(folder=CASE_FOLDER):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise PathError(f"no path case in {folder}")
    return [read_case(path) for path in paths]


def stage_pins(case, number):
    """(cell, pin) of every input on the output of stage number (from 1)."""
    pins = [(load.cell, load.pin) for load in case.stages[number - 1].fanout]
    if number < len(case.stages):
        following = case.stages[number]
        pins.insert(0, (following.cell, following.input))
    return pins
