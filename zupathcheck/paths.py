# Path cases in ngspice, OpenSTA and the effort model

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise as flow
from . import fit, kit, models
from .cases import EDGES, Case, PathError, stage_pins
from .effort import pin_capacitance, predict
from .measure import guard, worker_count
from .pathdeck import simulate, stage_decks
from .timing import CHECKS, constraints_text, sta_run, verilog_text

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
# OpenSTA on the project's Liberty against ngspice, whole path
STA_BOUND_PCT = 10.0
# Effort model against ngspice, whole path: the largest class bound among its stages, at most this
PATH_LIMIT_PCT = 20.0
# Class bounds, each at least its measurement in path_bounds, so a run that measures more fails
PATH_BOUNDS = {"inverting": 15.0, "buffering": 4.0, "parity": 10.0}
LIBRARIES = ("project", "shipped", "linear")
# Cases also run stage by stage, each stage driven by the kit's driver edge at the slew that reached it
SECOND = ("fo4_inverters", "fo4_slow_edge", "waveform_inverting", "waveform_buffering")
# Single-class cases at the conditions the effort model does not model, which measure each class bound
CALIBRATION = {"inverting": ("fo4_inverters", "fo4_edge_80", "fo4_edge_160", "fo4_slow_edge", "waveform_inverting",
                             "fo4_inverters_l", "fo4_inverters_sl"),
               "buffering": ("buffer_chain", "maj_chain", "buffer_chain_l", "buffer_chain_sl"),
               "parity": ("xnor_chain", "xnor_slow_edge", "xnor_follow", "xnor_follow_slow", "xnor_fanout_two",
                          "xnor_fanout_four", "xnor_chain_l", "xnor_chain_sl")}
# The path whose ngspice delay is compared with the sum of its stages run alone
SUM_CASE = "waveform_inverting"
SUM_PCT = 3.0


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

    def first_slew(self, cell):
        """The first slew index in ps of the project's tables of the cell's flavour, else the kit's."""
        path = flow.axes_path(flow.AXES_FOLDER, self.corner, flow.flavour_of(cell))
        if path.is_file():
            try:
                return float(json.loads(path.read_text())["first_slew"])
            except (ValueError, KeyError, TypeError) as error:
                raise PathError(f"{path} is not readable: {error}") from None
        slews, _ = self.grid(cell)
        return float(slews[0])

    def max_transition(self, cell):
        ctx = self.context(cell)
        return kit.max_transition(ctx.flow_home, ctx.flavour, self.corner) * ctx.facts.time_scale / flow.PICO

    def max_capacitance(self, cell, pin):
        ctx = self.context(cell)
        return kit.max_capacitance(ctx.flow_home, ctx.flavour, self.corner, cell)[pin] * ctx.facts.cap_scale / flow.FEMTO

    def shipped_capacitance(self, cell, pin):
        """The shipped cell's pin capacitance in fF, for a cell that the build does not write."""
        ctx = self.context(cell)
        return kit.input_capacitance(ctx.flow_home, ctx.flavour, self.corner, cell)[pin] * ctx.facts.cap_scale / flow.FEMTO

    def drives_inside(self, cell, pin):
        """Whether an output port also drives gates inside the cell, as FAx1's CON drives its sum stage."""
        return any(device.gate == pin for device in self.subckt(cell).devices)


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
        names = [stage.cell] + [load.cell for load in stage.fanout]
        names += [pin.cell for load in stage.fanout for pin in load.drives]
        for name in names:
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
            if load.drives and len(cells.logics[load.cell].outputs) != 1:
                raise PathError(f"{where} fanout {load.cell}: drives needs a cell with one output")
            for pin in load.drives:
                _arc(cells, pin.cell, pin.pin, pin.sides, "", f"{where} fanout {load.cell} drives {pin.cell}")
        if number == 1 and not cells.first_slew(stage.cell) <= case.input_slew_ps:
            raise PathError(f"{where}: input slew {case.input_slew_ps:g} ps is below {stage.cell}'s first slew "
                            f"index {cells.first_slew(stage.cell):g}")
        for pin, value in sorted(stage.loads_ff.items()):
            if value < 0:
                raise PathError(f"{where}: load {value:g} fF on {pin} is negative")
        stage.output = output
        edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        arcs.append(arc)
        edges.append(edge)
    flavours = sorted({flow.flavour_of(cell) for cell in case.cells})
    facts = {cells.contexts[flavour].thresholds for flavour in flavours}
    if len(facts) != 1:
        raise PathError(f"case {case.name}: the flavours {flavours} have different thresholds")
    return Plan(case, arcs, edges, flavours, [cells.logics[stage.cell].arcs for stage in case.stages])


def case_libraries(plan, library, views, flow_home, corner):
    """The Liberty files that OpenSTA reads for a case: the library of each of its flavours, or the
    shipped files that hold its cells."""
    if library == "shipped":
        return sorted({kit.shipped_file(flow_home, flow.flavour_of(cell), corner, cell) for cell in plan.case.cells})
    return [views.libraries[(library, flavour)] for flavour in plan.flavours]


def rule_breaks(plan, cells, pin_caps, first_load, written):
    """The design rules that a case breaks before it is simulated, one line each.

    The input slew must keep the first pin's max_transition. Each output pin's load must keep its
    max_capacitance, and the timed output's load must reach the first load index of its tables, so that
    no table is read past its end. pin_caps maps (cell, pin) to the larger written capacitance in fF, or
    the shipped capacitance of a cell that is not written, first_load each written cell to its tables'
    first load index in fF, and written holds the written cells. The first load is checked only where the
    driver and every pin on its output are written, because a path through another cell is not timed.
    An output that drives gates inside the cell and switches on the timed arc must carry no load, because
    the timed output's tables hold it open.
    """
    case = plan.case
    found = []
    first = case.stages[0]
    limit = cells.max_transition(first.cell)
    if case.input_slew_ps > limit:
        found.append(f"stage 1: input slew {case.input_slew_ps:g} ps is past the max_transition {limit:g} ps of "
                     f"{first.cell} {first.input}")
    for number, (stage, arc) in enumerate(zip(case.stages, plan.arcs), 1):
        pins = stage_pins(case, number)
        load = stage.wire_ff + sum(pin_caps[pin] for pin in pins)
        limit = cells.max_capacitance(stage.cell, stage.output)
        if load > limit:
            found.append(f"stage {number}: load {load:.4g} fF on {stage.output} is past the max_capacitance "
                         f"{limit:g} fF of {stage.cell} {stage.output}")
        timed = stage.cell in written and all(cell in written for cell, _ in pins)
        if timed and load < first_load[stage.cell]:
            found.append(f"stage {number}: load {load:.4g} fF is below the first load index of {stage.cell}, "
                         f"{first_load[stage.cell]:g} fF, so no table holds it")
        for load in stage.fanout:
            if not load.drives:
                continue
            output = cells.logics[load.cell].outputs[0]
            own = sum(pin_caps[(pin.cell, pin.pin)] for pin in load.drives)
            limit = cells.max_capacitance(load.cell, output)
            if own > limit:
                found.append(f"stage {number}: load {own:.4g} fF on fanout {load.cell} {output} is past its "
                             f"max_capacitance {limit:g} fF")
        for pin, value in sorted(stage.loads_ff.items()):
            limit = cells.max_capacitance(stage.cell, pin)
            if value > limit:
                found.append(f"stage {number}: load {value:g} fF on {pin} is past the max_capacitance {limit:g} fF "
                             f"of {stage.cell} {pin}")
            switching = any(other.pin == arc.pin and other.output == pin and other.levels == arc.levels
                            for other in cells.logics[stage.cell].arcs)
            if value > 0 and switching and cells.drives_inside(stage.cell, pin):
                found.append(f"stage {number}: {pin} switches on {arc.label} and carries {value:g} fF, but {pin} "
                             f"drives {stage.output}'s stage inside {stage.cell} and the {stage.output} tables hold "
                             f"it open")
    return found


def slew_breaks(plan, cells, measured):
    """Stage outputs whose ngspice slew is past the max_transition of a pin they drive, one line each."""
    found = []
    for number, stage in enumerate(plan.case.stages, 1):
        limit = min(cells.max_transition(cell) for cell, _ in stage_pins(plan.case, number))
        slew = measured[number - 1]["slew_ps"]
        if slew > limit:
            found.append(f"stage {number}: output slew {slew:.4g} ps in ngspice is past the max_transition "
                         f"{limit:g} ps of the pins on {stage.output}")
    return found


def judge_refusals(cases, refusals, unrun=()):
    """Refused cases must be marked refused, and marked cases must be refused; one line a problem.

    refusals maps a case name to its breaks. A case in unrun was checked before simulation alone, so
    only a refusal that it is not marked for is a problem.
    """
    problems = []
    for case in cases:
        breaks = refusals.get(case.name, [])
        if breaks and not case.refused:
            problems.append(f"case {case.name} is refused and not marked so: " + "; ".join(breaks))
        elif case.refused and not breaks and case.name not in unrun:
            problems.append(f"case {case.name} is marked refused ({case.refused}) and keeps every design rule")
    return problems


def first_loads(views, names):
    """First load index in fF of each written cell among names."""
    return {name: min(timing["index_2"][0] for timing in views.records[name]["timing"])
            * views.facts[flow.flavour_of(name)].cap_scale / flow.FEMTO
            for name in names if name in views.records}


# Project views

@dataclass
class Views:
    """What the build holds for the flavours of the cases."""
    records: dict
    models: dict
    libraries: dict
    pending: set
    facts: dict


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
    return model_key_row((arc.cell, arc.pin, arc.output, arc.when or ""))


def read_views(build, corner, flavours, pending_path=PENDING):
    build = Path(build)
    records, found_models, libraries, facts = {}, {}, {}, {}
    _, flow_home = kit.kit_roots()
    # Read the written cells of the cases' flavours alone, whose header facts are read below
    for path in (build / "cells" / corner).glob("*.json"):
        if flow.flavour_of(path.stem) in flavours:
            records[path.stem] = json.loads(path.read_text())
    for flavour in flavours:
        facts[flavour] = kit.header_facts(flow_home, flavour, corner)
        path = models.models_path(build, corner, flavour)
        if path.is_file():
            for model in fit.read_models(path):
                found_models[(model.cell, model.pin, model.output, model.when, model.edge)] = model
        libraries[("project", flavour)] = models.library_path(build, flavour, corner)
        libraries[("linear", flavour)] = models.linear_path(build, corner, flavour)
    return Views(records, found_models, libraries, pending_keys(pending_path), facts)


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


# Errors against ngspice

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


def outside_build(cases, built):
    """The cases that name a cell the build does not characterise, each with those cells."""
    found = {}
    for case in cases:
        missing = sorted(set(case.cells) - set(built))
        if missing:
            found[case.name] = missing
    return found


def run(build, corner, cases, pending_path=PENDING, second=SECOND, built=None):
    """Every case in ngspice, OpenSTA and the effort model; the results of the cases that keep the design
    rules, and the breaks of each case refused.

    Every case is checked against the kit. With built, the cells that the build characterises, only the
    cases whose cells are all among them are run. A case that breaks a design rule is refused before it
    is simulated, after its ngspice run, or by OpenSTA's checks on the project's Liberty, and is not timed
    or gated. A refused case must be marked refused, and a marked case must be refused.
    """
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
    smallest = first_loads(views, {cell for plan in plans for cell in plan.case.cells})
    caps = {(cell, pin): cells.shipped_capacitance(cell, pin) for plan in plans for number in
            range(1, len(plan.case.stages) + 1) for cell, pin in stage_pins(plan.case, number)
            if cell not in views.records}
    caps.update({(pin.cell, pin.pin): cells.shipped_capacitance(pin.cell, pin.pin) for plan in plans
                 for stage in plan.case.stages for load in stage.fanout for pin in load.drives
                 if pin.cell not in views.records})
    caps.update({(cell, entry["name"]): max(pin_capacitance(views, cell, entry["name"], edge) for edge in EDGES)
                 for cell in views.records for entry in views.records[cell]["inputs"]})

    # Refuse the cases that break a design rule before their ngspice run, also those the build cannot run
    refusals = {}
    for plan in plans:
        breaks = rule_breaks(plan, cells, caps, smallest, views.records)
        if breaks:
            refusals[plan.case.name] = breaks
    outside = outside_build(cases, built) if built is not None else {}
    plans = [plan for plan in plans if plan.case.name not in outside]
    if not plans:
        raise PathError("no path case runs through the built cells alone")
    flavours = sorted({flavour for plan in plans for flavour in plan.flavours})
    cells.standard_loads = {flavour: flow.load_reference(build, corner, flavour)["standard_load_ff"]
                            for flavour in flavours}

    # Refuse the cases that break a design rule after their ngspice run
    plans = [plan for plan in plans if plan.case.name not in refusals]
    measured = simulate(plans, cells, build) if plans else []
    for plan, found in zip(plans, measured):
        breaks = slew_breaks(plan, cells, found)
        if breaks:
            refusals[plan.case.name] = breaks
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
            files = case_libraries(plan, library, views, flow_home, corner)
            facts = views.facts[plan.flavours[0]]
            tasks.append((plan, library, files, facts))

    def time_case(task):
        plan, library, files, facts = task
        shipped = library == "shipped"
        return sta_run(sta_folder(build, corner, plan.case.name, library), files, verilog_text(plan, cells),
                       f"path_{plan.case.name}", constraints_text(plan, cells, facts.time_scale, facts.cap_scale),
                       files if shipped else (), shipped, Path(build) / "cache")

    timed = {}
    with ThreadPoolExecutor(max_workers=worker_count()) as pool:
        for task, outcome in zip(tasks, pool.map(guard(time_case, (PathError,)), tasks)):
            if isinstance(outcome, Exception):
                problems.append(f"case {task[0].case.name} on the {task[1]} library: {outcome}")
            else:
                timed[(task[0].case.name, task[1])] = outcome
    if problems:
        raise PathError("\n".join(problems))
    for plan in plans:
        checks = timed.get((plan.case.name, "project"), {}).get(CHECKS, [])
        if checks:
            refusals.setdefault(plan.case.name, []).extend(checks)
    problems = judge_refusals(cases, refusals, outside)
    if problems:
        raise PathError("\n".join(problems))
    kept = [(plan, found) for plan, found in zip(plans, measured) if plan.case.name not in refusals]

    # Second simulation of chosen cases, stage by stage
    alone = {}
    for plan, found in kept:
        if plan.case.name in second:
            alone[plan.case.name] = stage_decks(plan, cells, build, found)

    results = []
    for plan, found in kept:
        name = plan.case.name
        time_ps = views.facts[plan.flavours[0]].time_scale / flow.PICO
        effort = None if blocked[name] else predict(plan, views)
        results.append(assemble(plan, found, {library: timed.get((name, library)) for library in LIBRARIES},
                                effort, blocked[name], time_ps, alone.get(name)))
    return results, refusals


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
              "blocked_by": " ".join(blocked), "ngspice_ps": total, "rows": stages, "unmet": case.unmet}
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

def modelled_rows(playback_rows, left_out_rows):
    """The playback rows of the arcs whose models were written. A left-out arc's model times no path, because
    its paths are blocked, so its playback is no part of its class's bound."""
    left_out = {(row["cell"], row["pin"], row["output"], row["when"]) for row in left_out_rows}
    return [row for row in playback_rows if (row["cell"], row["pin"], row["output"], row["when"]) not in left_out]


def playback_delay_pct(playback_rows, klass):
    """The worst relative delay error of the class at the unseen playback points, and its row."""
    delays = [row for row in playback_rows if row["klass"] == klass and row["quantity"] == "delay"]
    if not delays:
        raise PathError(f"no played-back delay of a {klass} arc")
    row = max(delays, key=lambda row: abs(float(row["error_pct"])))
    return abs(float(row["error_pct"])), row


def path_bounds(results, playback_rows, calibration=None, outside=()):
    """Each class's path bound: the worst relative delay error of its models at unseen points, plus the
    worst whole-path effort error on its calibration cases, which hold only stages of that class.

    A calibration case through a left-out arc is blocked like any path and passed over, because the
    paths that the bound gates are unblocked too. So is one through a cell that the build does not
    characterise (outside), which the build cannot run. A class on an unblocked path without an
    unblocked calibration result has no bound, and a bound past the limit stops the run.
    """
    calibration = CALIBRATION if calibration is None else calibration
    by_name = {result["case"]: result for result in results}
    classes = sorted({row["klass"] for result in results if not result["blocked_by"] for row in result["rows"]})
    found = {}
    for klass in classes:
        members, blocked, unbuilt = [], [], []
        for name in calibration.get(klass, ()):
            result = by_name.get(name)
            if result is None and name in outside:
                unbuilt.append(name)
                continue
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
                        "cases": len(members), "blocked_cases": blocked, "unbuilt_cases": unbuilt}
    return found


def past_margin(bounds, playback_rows, committed=None):
    """The arcs whose played-back delay error lies past their class's committed bound less the worst
    calibration error of the class, each with that error, its class and the margin.

    Such an arc's model would raise its class's bound past the commitment.
    """
    committed = PATH_BOUNDS if committed is None else committed
    found = {}
    for row in playback_rows:
        klass = row["klass"]
        if row["quantity"] != "delay" or klass not in bounds:
            continue
        margin = committed[klass] - abs(bounds[klass]["calibration_pct"])
        error = abs(float(row["error_pct"]))
        key = (row["cell"], row["pin"], row["output"], row["when"])
        if error > margin and error > found.get(key, (0.0,))[0]:
            found[key] = (error, klass, margin)
    return found


def model_key_row(key):
    cell, pin, _, when = key
    return f"plan:models:{cell}/{pin}/{when.replace(' ', '') or '-'}"


def keep_out(results, arcs, pending):
    """Block the linear library and the effort model on every path through the arcs, as a left-out model
    does. Each arc's row must stand in signoff/pending."""
    unlisted = sorted(model_key_row(key) for key in arcs if model_key_row(key) not in pending)
    if unlisted:
        raise PathError(f"{', '.join(unlisted)} lies past its class's margin and is not in signoff/pending")
    for result in results:
        through = {model_key_row(key) for key in arcs for row in result["rows"]
                   if (row["cell"], row["pin"], row["output"], row["when"]) == key}
        if not through:
            continue
        result["blocked_by"] = " ".join(sorted(set(result["blocked_by"].split()) | through))
        for name in ("linear", "effort"):
            result[f"{name}_ps"] = result[f"{name}_pct"] = None
        for row in result["rows"]:
            for name in ("linear_delay_ps", "linear_pct", "effort_delay_ps", "effort_pct", "effort_slew_ps", "load_ff"):
                row.pop(name, None)
    return results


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


def gate_misses(result):
    """(figure, error, bound) of each gate that one path misses."""
    found = []
    if not liberty_rows(result["blocked_by"]) and not within(result["project_pct"], STA_BOUND_PCT):
        found.append(("project", result["project_pct"], STA_BOUND_PCT))
    if not result["blocked_by"] and not within(result["effort_pct"], result["effort_bound_pct"]):
        found.append(("effort", result["effort_pct"], result["effort_bound_pct"]))
    return found


def miss_text(figure, error, bound):
    return f"{figure} {error:+.2f}% against {bound:.2f}%"


def unmet_row(case):
    return f"plan:paths:{case}"


def misses(results):
    """Paths past a gate: OpenSTA on the project's Liberty, for paths whose cells are all written, and
    the effort model, for unblocked paths. A case written as failing is judged by unmet_problems."""
    return [(result["case"], figure, error, bound) for result in results if not result.get("unmet")
            for figure, error, bound in gate_misses(result)]


def unmet_problems(results, pending=None):
    """The cases written as failing that meet every gate, or whose row is missing from pending (the keys
    of signoff/pending), one line each."""
    pending = pending_keys() if pending is None else pending
    problems = []
    for result in results:
        if not result.get("unmet"):
            continue
        missed = gate_misses(result)
        if not missed:
            problems.append(f"{result['case']} is written as failing and meets every gate: remove its unmet mark "
                            f"and its pending row")
        elif unmet_row(result["case"]) not in pending:
            problems.append(f"{result['case']} is written as failing ({miss_text(*missed[0])}) "
                            f"and {unmet_row(result['case'])} is not in signoff/pending")
    return problems
