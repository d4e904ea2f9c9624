# Path timing in OpenSTA

import functools
import hashlib
import os
import re
import subprocess
import threading
from pathlib import Path

from . import characterise as flow
from .cache import file_digest
from .cases import PathError
from .pathdeck import fanout_node, open_node, side_node, stage_node

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "path_arrival.tcl"
STA_TIMEOUT = 300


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
            for place, pin in enumerate(load.drives):
                connect = {name: f"1'b{level}" for name, level in pin.sides.items()}
                connect[pin.pin] = fanout_node(number, index, cells.logics[load.cell].outputs[0])
                for name in cells.logics[pin.cell].outputs:
                    wires.append(open_node(number, index, place, name))
                    connect[name] = open_node(number, index, place, name)
                ports = ", ".join(f".{name}({net})" for name, net in connect.items())
                lines.append(f"  {pin.cell} g{number}_{index}_{place} ({ports});")
    return (f"// Path case {case.name}, written by zupathcheck\n"
            f"module {module} ({stage_node(0)});\n  input {stage_node(0)};\n  wire {', '.join(wires)};\n"
            + "\n".join(lines) + "\nendmodule\n")


def constraints_text(plan, cells, time_scale, cap_scale, tied_states=True):
    """Input transition, wire loads and the standard load of each fanout output that drives no pins, in
    library units, the pins to report and, with tied_states, each stage's when arc of its tied state, in
    the project's own when strings."""
    case = plan.case
    lines = [f"set_input_transition {case.input_slew_ps * flow.PICO / time_scale:.6g} "
             f"[get_ports {stage_node(0)}]"]
    for number, stage in enumerate(case.stages, 1):
        lines.append(f"set_load {stage.wire_ff * flow.FEMTO / cap_scale:.6g} [get_nets {stage_node(number)}]")
        for pin, value in sorted(stage.loads_ff.items()):
            lines.append(f"set_load {value * flow.FEMTO / cap_scale:.6g} [get_nets {side_node(number, pin)}]")
        for index, load in enumerate(stage.fanout):
            if load.drives:
                continue
            standard = cells.standard_loads[flow.flavour_of(load.cell)]
            for pin in cells.logics[load.cell].outputs:
                lines.append(f"set_load {standard * flow.FEMTO / cap_scale:.6g} "
                             f"[get_nets {fanout_node(number, index, pin)}]")
    pins = " ".join(f"s{number}/{stage.output}" for number, stage in enumerate(case.stages, 1))
    lines.append(f"set stage_pins {{{pins}}}")
    states = [f"{{s{number}/{stage.input} s{number}/{stage.output} {{{arc.when}}}}}"
              for number, (stage, arc) in enumerate(zip(case.stages, plan.arcs), 1) if tied_states and arc.when]
    lines.append(f"set tied_states {{{' '.join(states)}}}")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\s*r\s+(\S+):(\S+)\s+f\s+(\S+):(\S+)\s*$")
SLEW = re.compile(r"^(\S+)\s+\^\s+(\S+):(\S+)\s+v\s+(\S+):(\S+)\s*$")
# The design-rule checks, between their markers: section titles, column titles, rules and violators
CHECKS = "checks"
CHECK_SECTIONS = {"max slew": "max_transition", "max capacitance": "max_capacitance"}
CHECK_HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
CHECK_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\(VIOLATED\)$")


def read_checks(text):
    """Each pin that OpenSTA's design-rule checks report past its limit, one line each; a missing block or a
    line that is not read fails."""
    lines = text.splitlines()
    try:
        start, end = lines.index("zupathcheck: checks"), lines.index("zupathcheck: checks end")
    except ValueError:
        raise PathError("OpenSTA gave no design-rule check block") from None
    found, section = [], None
    for line in lines[start + 1:end]:
        line = line.strip()
        if not line or set(line) == {"-"} or CHECK_HEADER.match(line):
            continue
        if line in CHECK_SECTIONS:
            section = CHECK_SECTIONS[line]
            continue
        row = CHECK_ROW.match(line)
        if not row or section is None:
            raise PathError(f"OpenSTA: unread line {line!r} in the design-rule checks")
        try:
            limit, value = float(row.group(2)), float(row.group(3))
        except ValueError:
            raise PathError(f"OpenSTA: unread line {line!r} in the design-rule checks") from None
        found.append(f"OpenSTA: {row.group(1)} at {value:g} is past its {section} {limit:g}")
    return found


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
        if line == "zupathcheck: checks":
            break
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
    found[CHECKS] = read_checks(text)
    return found


@functools.lru_cache(maxsize=None)
def sta_version():
    try:
        done = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=STA_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PathError(f"OpenSTA: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise PathError(f"cannot read the OpenSTA version: {(done.stdout + done.stderr)[:200]!r}")
    return done.stdout.strip()


@functools.lru_cache(maxsize=64)
def _library_digest(path, device, inode, size, mtime, ctime):
    return file_digest(path)


def library_digest(path):
    """SHA-256 of a library, kept while the file's inode, size and times stay, because a rewrite
    always moves its change time."""
    try:
        status = os.stat(path)
    except OSError as error:
        raise PathError(f"cannot read {path}: {error}") from None
    return _library_digest(str(path), status.st_dev, status.st_ino, status.st_size, status.st_mtime_ns,
                           status.st_ctime_ns)


def run_key(libraries, netlist, module, constraints, allowed, default_arcs):
    """SHA-256 of everything that sets an OpenSTA log: version, script, design, constraints and each
    library's path and content; paths count too, because a warning names its file."""
    digest = hashlib.sha256()
    parts = [sta_version(), STA_SCRIPT.read_text(), netlist, module, constraints, "1" if default_arcs else "0"]
    parts += sorted(str(name) for name in allowed)
    for path in libraries:
        resolved = Path(path).resolve()
        parts += [str(resolved), library_digest(resolved)]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def sta_run(folder, libraries, netlist, module, constraints, allowed=(), default_arcs=False, cache=None):
    """One OpenSTA run; with a cache folder, a log kept there for the same inputs stands in for the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(netlist)
    (folder / "constraints.tcl").write_text(constraints)
    folder = folder.resolve()
    pins = re.search(r"set stage_pins \{(.*)\}", constraints).group(1).split()

    # Reuse a kept log
    kept = None
    if cache is not None:
        key = run_key(libraries, netlist, module, constraints, allowed, default_arcs)
        kept = Path(cache) / "sta" / key[:2] / f"{key}.log"
        if kept.is_file():
            text = kept.read_text()
            (folder / "sta.log").write_text(text)
            try:
                return read_sta_log(text, pins, allowed)
            except PathError:
                pass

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
    try:
        found = read_sta_log(text, pins, allowed)
    except PathError as error:
        raise PathError(f"{error}, see {folder / 'sta.log'}") from None

    # Keep the log of a clean run only
    if kept is not None:
        kept.parent.mkdir(parents=True, exist_ok=True)
        temporary = kept.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")
        temporary.write_text(text)
        os.replace(temporary, kept)
    return found
