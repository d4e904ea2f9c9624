# Path cases in ngspice, OpenSTA and the effort model

import csv
import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise as flow
from . import decks, fit, kit, models
from .measure import Job, MeasureError, Section, guard, run_jobs, worker_count

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases"
STA_SCRIPT = ROOT / "sta" / "path_arrival.tcl"
PENDING = ROOT / "signoff" / "pending"
STAGES = (4, 8)
FANOUT = (1, 4)
EDGES = ("rise", "fall")
# OpenSTA on the project's Liberty against ngspice, whole path
STA_BOUND_PCT = 10.0
# Effort model against ngspice, whole path: the largest class bound among its stages, at most this
PATH_LIMIT_PCT = 20.0
# Class bounds, each at least its measurement in path_bounds, so a run that measures more fails
PATH_BOUNDS = {"inverting": 15.0, "buffering": 4.0, "parity": 10.0}
# Transient window: the input edge, then this much per stage, then the tail
STAGE_WINDOW = 400e-12
TAIL_WINDOW = 1e-9
STA_TIMEOUT = 300
LIBRARIES = ("project", "shipped", "linear")
# Cases also run stage by stage, each stage driven by a ramp of the slew that reached it
SECOND = ("fo4_inverters", "fo4_slow_edge", "waveform_inverting", "waveform_buffering")
# Single-class cases at the conditions the effort model does not model, which measure each class bound
CALIBRATION = {"inverting": ("fo4_inverters", "fo4_edge_80", "fo4_edge_160", "fo4_slow_edge", "waveform_inverting"),
               "buffering": ("buffer_chain", "maj_chain"),
               "parity": ("xnor_chain", "xnor_slow_edge", "xnor_follow", "xnor_follow_slow")}
# The path whose ngspice delay is compared with the sum of its stages run alone
SUM_CASE = "waveform_inverting"
SUM_PCT = 3.0
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class PathError(Exception):
    pass


# Case files

@dataclass(frozen=True)
class Load:
    cell: str
    pin: str
    sides: dict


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

    @property
    def cells(self):
        return sorted({stage.cell for stage in self.stages} | {load.cell for stage in self.stages
                                                               for load in stage.fanout})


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


def parse_case(text, name):
    """A case from TOML text; every problem names the case and, where it lies in one, the stage."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"case {name}: not readable TOML: {error}") from None
    where = f"case {name}"
    _keys(data, ["name", "input_slew_ps", "input_edge", "stage"], [], where)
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
            if not isinstance(entry, dict):
                raise PathError(f"{here}: fanout entry {entry!r} is not a table")
            _keys(entry, ["cell", "pin", "sides"], [], f"{here} fanout")
            fanout.append(Load(str(entry["cell"]), str(entry["pin"]), _sides(entry["sides"], f"{here} fanout")))
        pins = len(fanout) + (number < len(data["stage"]))
        if not FANOUT[0] <= pins <= FANOUT[1]:
            raise PathError(f"{here}: {pins} input pins on the output, a stage drives {FANOUT[0]} to {FANOUT[1]}")
        loads = table.get("loads_ff", {})
        if not isinstance(loads, dict):
            raise PathError(f"{here}: loads_ff must be a table of output = fF")
        loads = {pin: _number(value, f"{here} loads_ff {pin}") for pin, value in loads.items()}
        stages.append(Stage(str(table["cell"]), str(table["input"]), _sides(table["sides"], here), wire, fanout,
                            str(table.get("output", "")), loads))
    return Case(name, slew, data["input_edge"], stages)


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


# Cells of the kit

class Cells:
    """Ports, logic and kit grid of every cell that the cases name, one context per flavour."""

    def __init__(self, build, corner):
        self.build = Path(build)
        self.corner = corner
        self.contexts = {}
        self.logics = {}
        self.missing = {}
        # Standard load per flavour in fF, set once the reference runs are read
        self.standard_loads = {}

    def load(self, names):
        pdk_root, _ = kit.kit_roots()
        grouped = {}
        for name in sorted(set(names)):
            try:
                flavour = flow.flavour_of(name)
                kit.read_subckt(kit.cdl_file(pdk_root, flavour), name)
            except (flow.CharacteriseError, kit.KitError) as error:
                self.missing[name] = str(error)
                continue
            grouped.setdefault(flavour, []).append(name)
        for flavour, cells in grouped.items():
            ctx = flow.context(self.build, self.corner, flavour, cells)
            self.contexts[flavour] = ctx
            self.logics.update(flow.truth_tables(ctx, cells))
        return self

    def context(self, cell):
        return self.contexts[flow.flavour_of(cell)]

    def subckt(self, cell):
        return self.context(cell).subckts[cell]

    def grid(self, cell):
        ctx = self.context(cell)
        return kit.cell_grid(ctx.flow_home, ctx.flavour, self.corner, cell)


def _arc(cells, cell, pin, sides, output, where):
    logic_ = cells.logics[cell]
    if pin not in logic_.inputs:
        raise PathError(f"{where}: {cell} has no input {pin} (inputs {', '.join(logic_.inputs)})")
    others = [name for name in logic_.inputs if name != pin]
    if sorted(sides) != sorted(others):
        raise PathError(f"{where}: sides {sorted(sides)} must tie exactly {others}")
    for arc in logic_.arcs:
        if arc.pin == pin and (not output or arc.output == output) and arc.levels == sides:
            return arc
    state = ", ".join(f"{name}={value}" for name, value in sorted(sides.items()))
    raise PathError(f"{where}: side state {state} does not sensitise {cell} {pin}"
                    + (f" to {output}" if output else ""))


@dataclass
class Plan:
    """A checked case: each stage's arc and output edge, and every arc of each stage's cell."""
    case: Case
    arcs: list
    edges: list
    flavours: list
    logic_arcs: list


def check_case(case, cells):
    arcs, edges = [], []
    edge = case.input_edge
    for number, stage in enumerate(case.stages, 1):
        where = f"case {case.name} stage {number}"
        for name in [stage.cell] + [load.cell for load in stage.fanout]:
            if name in cells.missing:
                raise PathError(f"{where}: {name} is not a kit cell: {cells.missing[name]}")
        outputs = cells.logics[stage.cell].outputs
        output = stage.output or (outputs[0] if len(outputs) == 1 else "")
        if output not in outputs:
            raise PathError(f"{where}: {stage.cell} has outputs {', '.join(outputs)}; "
                            f"name the one the path takes with output")
        others = [pin for pin in outputs if pin != output]
        if sorted(stage.loads_ff) != sorted(others):
            raise PathError(f"{where}: loads_ff must state the load on exactly {others or 'no other output'}")
        arc = _arc(cells, stage.cell, stage.input, stage.sides, output, where)
        for load in stage.fanout:
            _arc(cells, load.cell, load.pin, load.sides, "", f"{where} fanout {load.cell}")
        slews, loads = cells.grid(stage.cell)
        if number == 1 and not slews[0] <= case.input_slew_ps <= slews[-1]:
            raise PathError(f"{where}: input slew {case.input_slew_ps:g} ps is outside {stage.cell}'s "
                            f"index {slews[0]:g} to {slews[-1]:g}")
        if stage.wire_ff > loads[-1]:
            raise PathError(f"{where}: wire {stage.wire_ff:g} fF is past {stage.cell}'s largest load index "
                            f"{loads[-1]:g}")
        stage.output = output
        edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        arcs.append(arc)
        edges.append(edge)
    flavours = sorted({flow.flavour_of(cell) for cell in case.cells})
    facts = {cells.contexts[flavour].thresholds for flavour in flavours}
    if len(facts) != 1:
        raise PathError(f"case {case.name}: the flavours {flavours} have different thresholds")
    return Plan(case, arcs, edges, flavours, [cells.logics[stage.cell].arcs for stage in case.stages])


def check_loads(plan, pin_caps, smallest_load):
    """Each stage's wire and pins must reach the driver's smallest load index.

    pin_caps maps (cell, pin) to the larger written capacitance in fF, where the cell is written.
    """
    for number, stage in enumerate(plan.case.stages, 1):
        total = stage.wire_ff + sum(pin_caps.get((cell, pin), 0.0) for cell, pin in stage_pins(plan.case, number))
        if total < smallest_load[stage.cell]:
            raise PathError(f"case {plan.case.name} stage {number}: load {total:.4g} fF is below "
                            f"{stage.cell}'s smallest load index {smallest_load[stage.cell]:g}")


def stage_pins(case, number):
    """(cell, pin) of every input on the output of stage number (from 1)."""
    pins = [(load.cell, load.pin) for load in case.stages[number - 1].fanout]
    if number < len(case.stages):
        following = case.stages[number]
        pins.insert(0, (following.cell, following.input))
    return pins


# Transistor deck

def _nodes(subckt, connect):
    nets = []
    for port in subckt.ports:
        net = {"VDD": "vdd", "VSS": "vss"}.get(port) or connect.get(port)
        if not net:
            raise PathError(f"{subckt.name}: port {port} left open")
        nets.append(net)
    return " ".join(nets)


def stage_node(number):
    return f"n{number}"


def fanout_node(number, index, pin):
    return f"f{number}_{index}_{pin.lower()}"


def side_node(number, pin):
    return f"n{number}_{pin.lower()}"


def netlist_path(build, cells, names):
    """The converted subcircuits of exactly the named cells, from each cell's own flavour."""
    names = sorted(set(names))
    text = "".join(kit.ngspice_subckt(cells.subckt(name)) + "\n" for name in names)
    path = Path(build) / "netlist" / "paths" / ("+".join(names) + ".sp")
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def circuit_lines(plan, cells, first=1):
    """Every stage from first on, its fanout and its loads; each fanout output carries one standard load."""
    case = plan.case
    lines = []
    for number in range(first, len(case.stages) + 1):
        stage = case.stages[number - 1]
        connect = {pin: ("vdd" if level else "vss") for pin, level in stage.sides.items()}
        connect[stage.input] = stage_node(number - 1)
        connect[stage.output] = stage_node(number)
        for pin in stage.loads_ff:
            connect[pin] = side_node(number, pin)
        lines.append(f"xs{number} {_nodes(cells.subckt(stage.cell), connect)} {stage.cell}")
        lines.append(f"cw{number} {stage_node(number)} 0 {stage.wire_ff:.6g}f")
        for pin, value in sorted(stage.loads_ff.items()):
            lines.append(f"cl{number}_{pin.lower()} {side_node(number, pin)} 0 {value:.6g}f")
        for index, load in enumerate(stage.fanout):
            connect = {pin: ("vdd" if level else "vss") for pin, level in load.sides.items()}
            connect[load.pin] = stage_node(number)
            standard = cells.standard_loads[flow.flavour_of(load.cell)]
            for pin in cells.logics[load.cell].outputs:
                connect[pin] = fanout_node(number, index, pin)
                lines.append(f"cf{number}_{index}_{pin.lower()} {fanout_node(number, index, pin)} 0 "
                             f"{standard:.6g}f")
            lines.append(f"xf{number}_{index} {_nodes(cells.subckt(load.cell), connect)} {load.cell}")
    return lines


def fields_of(first, last):
    names = []
    for number in range(first, last + 1):
        names += [f"arrival_{number}", f"slew_{number}", f"start_{number}", f"end_{number}"]
    return tuple(names)


def path_job(plan, cells, build, first=1, slew_ps=None, edge=None, tag="path"):
    """One control script for the case from stage first on, driven by a ramp at that stage's input."""
    case = plan.case
    lead = cells.context(case.stages[0].cell)
    th = lead.thresholds
    slew_ps = case.input_slew_ps if slew_ps is None else slew_ps
    edge = case.input_edge if edge is None else edge
    ramp = slew_ps * flow.PICO * (th.ramp_rise if edge == "rise" else th.ramp_fall)
    low, high = (0.0, th.vdd) if edge == "rise" else (th.vdd, 0.0)
    start = stage_node(first - 1)
    source = (f"vin {start} 0 pwl(0 {low:g} {decks.EDGE_START:.6g} {low:g} "
              f"{decks.EDGE_START + ramp:.6g} {high:g})")
    count = len(case.stages) - first + 1
    stop = decks.EDGE_START + ramp + STAGE_WINDOW * count + TAIL_WINDOW
    lines = [f"* section @SID@: case {case.name} from stage {first}",
             f"tran {flow.TIME_STEP:.6g} {stop:.6g} 0 {flow.TIME_STEP:.6g}"]
    values = []
    for number in range(first, len(case.stages) + 1):
        node = stage_node(number)
        out_edge = plan.edges[number - 1]
        lines.append(decks.delay_meas(f"d{number}", start, node, edge, out_edge, th))
        lines.append(decks.slew_meas(f"s{number}", node, out_edge, th))
        lines.append(f"meas tran b{number} find v({node}) at={decks.EDGE_START:.6g}")
        lines.append(f"meas tran e{number} find v({node}) at={stop - decks.STOP_GUARD:.6g}")
        values += [f"$&d{number}", f"$&s{number}", f"$&b{number}", f"$&e{number}"]
    lines.append(decks.results_echo("@SID@", 0, values))
    section = Section("\n".join(lines), fields_of(first, len(case.stages)),
                      f"case {case.name} from stage {first}", [f"slew {slew_ps:.6g} ps {edge}"])
    netlist = netlist_path(build, cells, case.cells)
    fields = {"CASE": f"{case.name} from stage {first}", "MODELCARD": lead.model_card, "NETLIST": netlist.name,
              "TEMP": f"{lead.facts.nom_temperature:g}", "VDD": f"{th.vdd:g}", "SOURCE": source,
              "STAGES": "\n".join(circuit_lines(plan, cells, first))}
    return Job(f"{cells.corner}_{tag}_{case.name}_{first}", "path.sp", fields, [section],
               [netlist, lead.model_card, lead.osdi], lead.osdi)


def read_transient(plan, row, th, first=1):
    """Arrival and slew at every stage output in ps, after checking each output left and reached its rail."""
    case = plan.case
    names = fields_of(first, len(case.stages))
    if len(row) != len(names):
        raise PathError(f"case {case.name}: {len(row)} values from ngspice, expected {len(names)}")
    values = dict(zip(names, row))
    found = []
    for number in range(first, len(case.stages) + 1):
        high = plan.edges[number - 1] == "rise"
        for name, level in ((f"start_{number}", not high), (f"end_{number}", high)):
            target = th.vdd if level else 0.0
            if not abs(values[name] - target) <= flow.SETTLE_FRACTION * th.vdd:
                raise PathError(f"case {case.name} stage {number}: output at {values[name]:.4f} V, not at "
                                f"{target:g} V at the {name.split('_')[0]} check")
        found.append({"arrival_ps": float(values[f"arrival_{number}"]) / flow.PICO,
                      "slew_ps": float(values[f"slew_{number}"]) / th.derate / flow.PICO})
    return found


def simulate(plans, cells, build):
    """ngspice arrival and slew per stage, per case."""
    jobs = [path_job(plan, cells, build) for plan in plans]
    try:
        results = run_jobs(jobs, build)
    except MeasureError as error:
        raise PathError(f"ngspice: {error}") from None
    return [read_transient(plan, rows[0][0], cells.context(plan.case.stages[0].cell).thresholds)
            for plan, rows in zip(plans, results)]


def stage_decks(plan, cells, build, measured):
    """Each stage alone, driven by a ramp with the slew and edge that reached it in the path deck."""
    case = plan.case
    th = cells.context(case.stages[0].cell).thresholds
    jobs = []
    for number in range(1, len(case.stages) + 1):
        if number == 1:
            slew, edge = case.input_slew_ps, case.input_edge
        else:
            slew, edge = measured[number - 2]["slew_ps"], plan.edges[number - 2]
        jobs.append(path_job(plan, cells, build, number, slew, edge, "stage"))
    try:
        results = run_jobs(jobs, build)
    except MeasureError as error:
        raise PathError(f"ngspice: {error}") from None
    return [read_transient(plan, rows[0][0], th, number)[0]["arrival_ps"]
            for number, rows in enumerate(results, 1)]


# OpenSTA

def verilog_text(plan, cells):
    case = plan.case
    module = f"path_{case.name}"
    wires = []
    lines = []
    for number, stage in enumerate(case.stages, 1):
        wires.append(stage_node(number))
        connect = {pin: f"1'b{level}" for pin, level in stage.sides.items()}
        connect[stage.input] = stage_node(number - 1)
        connect[stage.output] = stage_node(number)
        for pin in stage.loads_ff:
            wires.append(side_node(number, pin))
            connect[pin] = side_node(number, pin)
        ports = ", ".join(f".{pin}({net})" for pin, net in connect.items())
        lines.append(f"  {stage.cell} s{number} ({ports});")
        for index, load in enumerate(stage.fanout):
            connect = {pin: f"1'b{level}" for pin, level in load.sides.items()}
            connect[load.pin] = stage_node(number)
            for pin in cells.logics[load.cell].outputs:
                wires.append(fanout_node(number, index, pin))
                connect[pin] = fanout_node(number, index, pin)
            ports = ", ".join(f".{pin}({net})" for pin, net in connect.items())
            lines.append(f"  {load.cell} f{number}_{index} ({ports});")
    return (f"// Path case {case.name}, written by zupathcheck\n"
            f"module {module} ({stage_node(0)});\n  input {stage_node(0)};\n  wire {', '.join(wires)};\n"
            + "\n".join(lines) + "\nendmodule\n")


def constraints_text(plan, cells, time_scale, cap_scale):
    """Input transition, wire loads and fanout output loads in library units, and the pins to report."""
    case = plan.case
    lines = [f"set_input_transition {case.input_slew_ps * flow.PICO / time_scale:.6g} "
             f"[get_ports {stage_node(0)}]"]
    for number, stage in enumerate(case.stages, 1):
        lines.append(f"set_load {stage.wire_ff * flow.FEMTO / cap_scale:.6g} [get_nets {stage_node(number)}]")
        for pin, value in sorted(stage.loads_ff.items()):
            lines.append(f"set_load {value * flow.FEMTO / cap_scale:.6g} [get_nets {side_node(number, pin)}]")
        for index, load in enumerate(stage.fanout):
            standard = cells.standard_loads[flow.flavour_of(load.cell)]
            for pin in cells.logics[load.cell].outputs:
                lines.append(f"set_load {standard * flow.FEMTO / cap_scale:.6g} "
                             f"[get_nets {fanout_node(number, index, pin)}]")
    pins = " ".join(f"s{number}/{stage.output}" for number, stage in enumerate(case.stages, 1))
    lines.append(f"set stage_pins {{{pins}}}")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\s*r\s+(\S+):(\S+)\s+f\s+(\S+):(\S+)\s*$")
SLEW = re.compile(r"^(\S+)\s+\^\s+(\S+):(\S+)\s+v\s+(\S+):(\S+)\s*$")


def read_sta_log(text, pins, allowed=()):
    """Late arrival and slew, rise and fall, of every pin from one OpenSTA log.

    Any warning or error fails the run, except warnings that name one of the allowed files.
    """
    problems = []
    for line in text.splitlines():
        if re.match(r"^\s*(Warning|Error)\b", line) and not any(str(name) in line for name in allowed):
            problems.append(line.strip())
    if problems:
        raise PathError("OpenSTA: " + "; ".join(problems[:5]) + (" ..." if len(problems) > 5 else ""))
    if "zupathcheck: done" not in text:
        raise PathError("OpenSTA stopped before the end of its script")
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("stage_pin "):
            current = line.split(None, 1)[1].strip()
            found[current] = {}
            continue
        if current is None:
            continue
        arrival = ARRIVAL.match(line)
        slew = SLEW.match(line)
        try:
            if arrival:
                found[current]["arrival"] = {"rise": float(arrival.group(2)), "fall": float(arrival.group(4))}
            elif slew and slew.group(1) == current:
                found[current]["slew"] = {"rise": float(slew.group(3)), "fall": float(slew.group(5))}
        except ValueError:
            raise PathError(f"OpenSTA: unreadable line {line!r} for {current}") from None
    for pin in pins:
        if set(found.get(pin, {})) != {"arrival", "slew"}:
            raise PathError(f"OpenSTA gave no arrival or slew for {pin}")
    return found


def sta_run(folder, libraries, netlist, module, constraints, allowed=(), default_arcs=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(netlist)
    (folder / "constraints.tcl").write_text(constraints)
    folder = folder.resolve()
    environment = {"LIBERTY": " ".join(str(Path(path).resolve()) for path in libraries),
                   "NETLIST": str(folder / "path.v"),
                   "TOP": module, "CONSTRAINTS": str(folder / "constraints.tcl"),
                   "COND_DEFAULT_ARCS": "1" if default_arcs else "0"}
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder, capture_output=True,
                              text=True, timeout=STA_TIMEOUT, env={**os.environ, **environment})
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PathError(f"OpenSTA in {folder}: {error}") from None
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        raise PathError(f"OpenSTA exited {done.returncode}, see {folder / 'sta.log'}")
    pins = re.search(r"set stage_pins \{(.*)\}", constraints).group(1).split()
    try:
        return read_sta_log(text, pins, allowed)
    except PathError as error:
        raise PathError(f"{error}, see {folder / 'sta.log'}") from None


# Project views

@dataclass
class Views:
    """What the build holds for the flavours of the cases."""
    records: dict
    models: dict
    libraries: dict
    pending: set
    facts: dict
    swing: dict = field(default_factory=dict)


def pending_keys(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def cell_row(cell, corner):
    return f"zupathcheck:liberty:{cell}/{corner}/present"


def liberty_rows(blocked):
    """The rows among blocked (a list or the report's spaced string) of cells that are not written.

    Only these keep a path off the project's Liberty. A model row leaves the arc in the Liberty and
    blocks the linear library and the effort model alone.
    """
    rows = blocked.split() if isinstance(blocked, str) else blocked
    return [row for row in rows if row.startswith("zupathcheck:liberty:")]


def model_row(arc):
    return f"plan:models:{arc.cell}/{arc.pin}/{(arc.when or '-').replace(' ', '')}"


def read_views(build, corner, flavours, pending_path=PENDING):
    build = Path(build)
    records, found_models, libraries, facts = {}, {}, {}, {}
    _, flow_home = kit.kit_roots()
    for path in (build / "cells" / corner).glob("*.json"):
        records[path.stem] = json.loads(path.read_text())
    for flavour in flavours:
        facts[flavour] = kit.header_facts(flow_home, flavour, corner)
        path = models.models_path(build, corner, flavour)
        if path.is_file():
            for model in fit.read_models(path):
                found_models[(model.cell, model.pin, model.output, model.when, model.edge)] = model
        libraries[("project", flavour)] = models.library_path(build, flavour, corner)
        libraries[("linear", flavour)] = models.linear_path(build, corner, flavour)
    swing = {}
    pins = build / "report" / "pins.csv"
    if records and not pins.is_file():
        raise PathError(f"{pins} is missing: run make")
    if pins.is_file():
        with open(pins, newline="") as handle:
            for row in csv.DictReader(handle):
                swing[(row["cell"], row["pin"], row["edge"])] = float(row["whole_swing_ff"])
    return Views(records, found_models, libraries, pending_keys(pending_path), facts, swing)


def blocked_by(plan, views, corner):
    """The rows of the list of unmet figures that keep this path off the project's library, if any."""
    rows = []
    for cell in plan.case.cells:
        if cell not in views.records:
            rows.append(cell_row(cell, corner))
    for arc, edge in zip(plan.arcs, plan.edges):
        if arc.cell in views.records and (arc.cell, arc.pin, arc.output, arc.when or "", edge) not in views.models:
            rows.append(model_row(arc))
    unlisted = sorted({row for row in rows if row not in views.pending})
    if unlisted:
        raise PathError(f"case {plan.case.name}: {', '.join(unlisted)} is not written and not in signoff/pending")
    return sorted(set(rows))


def swing_capacitance(views, cell, pin, edge):
    """Charge over the whole swing of an input pin for an input edge, in fF, as pins.csv reports it."""
    try:
        return views.swing[(cell, pin, edge)]
    except KeyError:
        raise PathError(f"build/report/pins.csv has no {edge} row for {cell} {pin}") from None


def pin_capacitance(views, cell, pin, edge):
    """Written capacitance of an input pin for an input edge, in fF."""
    record = views.records[cell]
    scale = views.facts[flow.flavour_of(cell)].cap_scale / flow.FEMTO
    for entry in record["inputs"]:
        if entry["name"] == pin:
            return entry[f"{edge}_capacitance"] * scale
    raise PathError(f"{cell} has no written input {pin}")


# Effort model

def predict(plan, views):
    """Stage by stage from the case's input slew, each stage's predicted output slew driving the next.

    A stage's delay is taken at the written pin capacitance of its loads, which is charge up to the
    delay threshold. Its output slew is taken at their charge over the whole swing, because the Miller
    charge that a load draws after its own threshold stretches the driver's edge between the slew
    thresholds.
    """
    slew = plan.case.input_slew_ps
    arrival = 0.0
    found = []
    for number, (stage, arc, edge) in enumerate(zip(plan.case.stages, plan.arcs, plan.edges), 1):
        model = views.models[(arc.cell, arc.pin, arc.output, arc.when or "", edge)]
        pins = stage_pins(plan.case, number)
        load = stage.wire_ff + sum(pin_capacitance(views, cell, pin, edge) for cell, pin in pins)
        swing = stage.wire_ff + sum(swing_capacitance(views, cell, pin, edge) for cell, pin in pins)
        delay = float(model.effort_delay(slew, load))
        arrival += delay
        slew = float(model.slew(slew, swing))
        found.append({"arrival_ps": arrival, "slew_ps": slew, "load_ff": load, "swing_ff": swing,
                      "klass": model.klass})
    return found


def error_pct(predicted, simulated):
    if not simulated > 0:
        raise PathError(f"ngspice delay {simulated:g} ps is not positive")
    return 100 * (predicted - simulated) / simulated


def within(error, bound):
    return abs(error) <= bound


def worst(rows, key):
    """The row whose figure lies farthest from ngspice; rows without the figure are passed over."""
    chosen = [row for row in rows if row.get(key) is not None]
    if not chosen:
        raise PathError(f"no path has a {key} figure")
    return max(chosen, key=lambda row: abs(row[key]))


# Runs

def sta_folder(build, corner, name, library):
    return Path(build) / "paths" / corner / name / library


def run(build, corner, cases, pending_path=PENDING, second=SECOND):
    """Every case in ngspice, OpenSTA and the effort model; one result a case."""
    cells = Cells(build, corner).load({cell for case in cases for cell in case.cells})
    problems = []
    plans = []
    for case in cases:
        try:
            plans.append(check_case(case, cells))
        except PathError as error:
            problems.append(str(error))
    if problems:
        raise PathError("\n".join(problems))
    flavours = sorted({flavour for plan in plans for flavour in plan.flavours})
    views = read_views(build, corner, flavours, pending_path)
    cells.standard_loads = {flavour: flow.load_reference(build, corner, flavour)["standard_load_ff"]
                            for flavour in flavours}
    smallest = {cell: cells.grid(cell)[1][0] for plan in plans for cell in plan.case.cells}
    caps = {(cell, entry["name"]): max(pin_capacitance(views, cell, entry["name"], edge) for edge in EDGES)
            for cell in views.records for entry in views.records[cell]["inputs"]}
    for plan in plans:
        try:
            check_loads(plan, caps, smallest)
        except PathError as error:
            problems.append(str(error))
    if problems:
        raise PathError("\n".join(problems))

    measured = simulate(plans, cells, build)
    blocked = {plan.case.name: blocked_by(plan, views, corner) for plan in plans}

    # Time each case on each library it can link
    _, flow_home = kit.kit_roots()
    tasks = []
    for plan in plans:
        for library in LIBRARIES:
            if library == "project" and liberty_rows(blocked[plan.case.name]):
                continue
            if library == "linear" and blocked[plan.case.name]:
                continue
            if library == "shipped":
                files = sorted({kit.shipped_file(flow_home, flow.flavour_of(cell), corner, cell)
                                for cell in plan.case.cells})
            else:
                files = [views.libraries[(library, flavour)] for flavour in plan.flavours]
            facts = views.facts[plan.flavours[0]]
            tasks.append((plan, library, files, facts))

    def time_case(task):
        plan, library, files, facts = task
        shipped = library == "shipped"
        return sta_run(sta_folder(build, corner, plan.case.name, library), files, verilog_text(plan, cells),
                       f"path_{plan.case.name}", constraints_text(plan, cells, facts.time_scale, facts.cap_scale),
                       files if shipped else (), shipped)

    timed = {}
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        for task, outcome in zip(tasks, pool.map(guard(time_case, (PathError,)), tasks)):
            if isinstance(outcome, Exception):
                problems.append(f"case {task[0].case.name} on the {task[1]} library: {outcome}")
            else:
                timed[(task[0].case.name, task[1])] = outcome
    if problems:
        raise PathError("\n".join(problems))

    # Second simulation of chosen cases, stage by stage
    alone = {}
    for plan, found in zip(plans, measured):
        if plan.case.name in second:
            alone[plan.case.name] = stage_decks(plan, cells, build, found)

    results = []
    for plan, found in zip(plans, measured):
        name = plan.case.name
        time_ps = views.facts[plan.flavours[0]].time_scale / flow.PICO
        effort = None if blocked[name] else predict(plan, views)
        results.append(assemble(plan, found, {library: timed.get((name, library)) for library in LIBRARIES},
                                effort, blocked[name], time_ps, alone.get(name)))
    return results


def assemble(plan, measured, timed, effort, blocked, time_ps, alone=None):
    """One result: the path figures and a row per stage, each stage delay from arrival differences."""
    case = plan.case
    stages = []
    previous = {name: 0.0 for name in ("ngspice",) + LIBRARIES + ("effort",)}
    for number, (stage, arc, edge) in enumerate(zip(case.stages, plan.arcs, plan.edges), 1):
        pin = f"s{number}/{stage.output}"
        arrivals = {"ngspice": measured[number - 1]["arrival_ps"]}
        for library in LIBRARIES:
            if timed[library] is not None:
                arrivals[library] = timed[library][pin]["arrival"][edge] * time_ps
        if effort is not None:
            arrivals["effort"] = effort[number - 1]["arrival_ps"]
        row = {"case": case.name, "stage": number, "cell": stage.cell, "flavour": flow.flavour_of(stage.cell),
               "pin": arc.pin, "output": arc.output, "when": arc.when or "", "sense": arc.sense, "edge": edge,
               "klass": fit.arc_class({"related_pin": arc.pin, "output": arc.output, "timing_sense": arc.sense},
                                      [{"related_pin": other.pin, "output": other.output,
                                        "timing_sense": other.sense} for other in plan.logic_arcs[number - 1]]),
               "wire_ff": stage.wire_ff, "fanout": len(stage_pins(case, number)),
               "ngspice_slew_ps": measured[number - 1]["slew_ps"]}
        if timed["project"] is not None:
            row["project_slew_ps"] = timed["project"][pin]["slew"][edge] * time_ps
        if effort is not None:
            row["effort_slew_ps"] = effort[number - 1]["slew_ps"]
            row["load_ff"] = effort[number - 1]["load_ff"]
            row["swing_ff"] = effort[number - 1]["swing_ff"]
        for name, value in arrivals.items():
            delay = value - previous[name]
            row[f"{name}_delay_ps"] = delay
            previous[name] = value
        for name in LIBRARIES + ("effort",):
            if name in arrivals:
                row[f"{name}_pct"] = error_pct(row[f"{name}_delay_ps"], row["ngspice_delay_ps"])
        if alone is not None:
            row["alone_delay_ps"] = alone[number - 1]
            row["waveform_pct"] = error_pct(row["alone_delay_ps"], row["ngspice_delay_ps"])
        stages.append(row)
    classes = sorted({row["klass"] for row in stages})
    total = measured[-1]["arrival_ps"]
    result = {"case": case.name, "flavours": " ".join(plan.flavours), "classes": " ".join(classes),
              "stages": len(case.stages), "input_slew_ps": case.input_slew_ps, "input_edge": case.input_edge,
              "blocked_by": " ".join(blocked), "ngspice_ps": total, "rows": stages}
    for name in LIBRARIES + ("effort",):
        value = sum(row[f"{name}_delay_ps"] for row in stages) if f"{name}_delay_ps" in stages[0] else None
        result[f"{name}_ps"] = value
        result[f"{name}_pct"] = None if value is None else error_pct(value, total)
    result["effort_bound_pct"] = None
    if alone is not None:
        result["alone_ps"] = sum(alone)
        result["alone_pct"] = error_pct(result["alone_ps"], total)
    return result


# Gates

def playback_delay_pct(playback_rows, klass):
    """The worst relative delay error of the class at the unseen playback points, and its row."""
    delays = [row for row in playback_rows if row["klass"] == klass and row["quantity"] == "delay"]
    if not delays:
        raise PathError(f"no played-back delay of a {klass} arc")
    row = max(delays, key=lambda row: abs(float(row["error_pct"])))
    return abs(float(row["error_pct"])), row


def path_bounds(results, playback_rows, calibration=None):
    """Each class's path bound: the worst relative delay error of its models at unseen points, plus the
    worst whole-path effort error on its calibration cases, which hold only stages of that class.

    A calibration case through a left-out arc is blocked like any path and passed over, because the
    paths that the bound gates are unblocked too. A class on an unblocked path without an unblocked
    calibration result has no bound, and a bound past the limit stops the run.
    """
    calibration = CALIBRATION if calibration is None else calibration
    by_name = {result["case"]: result for result in results}
    classes = sorted({row["klass"] for result in results if not result["blocked_by"] for row in result["rows"]})
    found = {}
    for klass in classes:
        members, blocked = [], []
        for name in calibration.get(klass, ()):
            result = by_name.get(name)
            if result is None:
                raise PathError(f"calibration case {name} of {klass} arcs was not run")
            if result["classes"].split() != [klass]:
                raise PathError(f"calibration case {name} of {klass} arcs holds {result['classes']} stages")
            if result["blocked_by"]:
                blocked.append(name)
                continue
            if result["effort_pct"] is None:
                raise PathError(f"calibration case {name} of {klass} arcs has no effort figure")
            members.append(result)
        if not members:
            raise PathError(f"no unblocked calibration case of {klass} arcs"
                            + (f" ({', '.join(blocked)} blocked)" if blocked else "")
                            + ", so their path bound has no measurement")
        worst_path = max(members, key=lambda result: abs(result["effort_pct"]))
        playback, row = playback_delay_pct(playback_rows, klass)
        bound = playback + abs(worst_path["effort_pct"])
        if bound > PATH_LIMIT_PCT:
            raise PathError(f"path bound of {klass} arcs, {playback:.2f}% played back and "
                            f"{worst_path['effort_pct']:+.2f}% on {worst_path['case']}, is past {PATH_LIMIT_PCT:g}%")
        where = f"{row['cell']} {row['pin']} {row['edge']} at {float(row['slew_ps']):.4g} ps, {float(row['load_ff']):.4g} fF"
        found[klass] = {"klass": klass, "bound_pct": bound, "playback_pct": playback, "playback_at": where,
                        "calibration_pct": worst_path["effort_pct"], "case": worst_path["case"],
                        "cases": len(members), "blocked_cases": blocked}
    return found


def apply_bounds(results, bounds, committed=None):
    """Each unblocked path's effort bound: the largest committed bound among its stage classes.

    A committed bound below its measurement, or past the limit, stops the run.
    """
    committed = PATH_BOUNDS if committed is None else committed
    for klass, bound in bounds.items():
        if klass not in committed:
            raise PathError(f"no committed path bound for {klass} arcs, which measure {bound['bound_pct']:.2f}%")
        if committed[klass] > PATH_LIMIT_PCT:
            raise PathError(f"committed path bound of {klass} arcs, {committed[klass]:g}%, is past "
                            f"{PATH_LIMIT_PCT:g}%")
        if bound["bound_pct"] > committed[klass]:
            raise PathError(f"{klass} arcs measure a path bound of {bound['bound_pct']:.2f}%, past the committed "
                            f"{committed[klass]:g}%")
        bound["committed_pct"] = committed[klass]
    for result in results:
        if not result["blocked_by"]:
            result["effort_bound_pct"] = max(committed[row["klass"]] for row in result["rows"])
    return results


def misses(results):
    """Paths past a gate: OpenSTA on the project's Liberty, for paths whose cells are all written, and
    the effort model, for unblocked paths."""
    found = []
    for result in results:
        if not liberty_rows(result["blocked_by"]) and not within(result["project_pct"], STA_BOUND_PCT):
            found.append((result["case"], "project", result["project_pct"], STA_BOUND_PCT))
        if result["blocked_by"]:
            continue
        if not within(result["effort_pct"], result["effort_bound_pct"]):
            found.append((result["case"], "effort", result["effort_pct"], result["effort_bound_pct"]))
    return found
