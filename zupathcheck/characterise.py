# Characterisation flow

import csv
import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, grid, kit, liberty, logic, operating, verilog
from .measure import POINTS_PER_DECK, Job, MeasureError, Section, run_jobs

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_CELL = "INVx1_ASAP7_75t_{flavour}"
# The cells of one flavour's library, without drive suffix and flavour
LIBRARY = ("INVx1", "BUFx8", "OAI21xp5", "AOI22xp5", "XNOR2xp5", "MAJx2", "FAx1")
# First load and first slew of each corner and flavour, set by a build of its whole library and taken
# by every build of a part of it, so that the CI sample holds the same tables as the library
AXES_FOLDER = ROOT / "axes"
# Four INVx1 inputs make one standard load
STANDARD_LOAD_INVERTERS = 4
# Cells on the supply of the standard-load deck: the reference, its fanout and the driven load
STDLOAD_INSTANCES = 1 + 2 * STANDARD_LOAD_INVERTERS
REFERENCE_RUNS = 5
REFERENCE_TOLERANCE = 0.005
# Timestep, from the comparison against a 0.2 ps step in the README
TIME_STEP = 0.5e-12
# The largest step is kept just under the chosen step. The kit's edge times are whole picoseconds, and a
# run of 1 ps steps from one edge point could end 1.25e-24 s short of the next, where ngspice stopped
# with "timestep too small" (AOI22xp5 A1 at 480 ps and 23.04 fF).
OFF_GRID = 0.9973
LARGEST_STEP = OFF_GRID * TIME_STEP
# Window after each edge of the charge decks, long enough for one standard load
CHARGE_WINDOW = 300e-12
SETTLE_FRACTION = 0.02
FEMTO = 1e-15
PICO = 1e-12


class CharacteriseError(Exception):
    pass


@dataclass
class Context:
    build: Path
    corner: str
    flavour: str
    facts: object
    thresholds: decks.Thresholds
    model_card: Path
    osdi: Path
    flow_home: Path
    subckts: dict

    def netlist(self, cells):
        """The converted subcircuits of exactly these cells, so a deck's key holds no other cell."""
        names = sorted(set(cells))
        path = self.build / "netlist" / self.flavour / ("+".join(names) + ".sp")
        text = "".join(kit.ngspice_subckt(self.subckts[cell]) + "\n" for cell in names)
        if not path.is_file() or path.read_text() != text:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        return path

    def outputs(self, cell):
        directions = kit.pin_directions(self.subckts[cell])
        return [pin for pin in self.subckts[cell].ports if directions[pin] == "output"]

    def bench(self, cell, also=()):
        subckt = self.subckts[cell]
        directions = kit.pin_directions(subckt)
        inputs = [p for p in subckt.ports if directions[p] == "input"]
        outputs = self.outputs(cell)
        return decks.Bench(cell, list(subckt.ports), inputs, outputs, self.netlist([cell, *also]),
                           self.model_card, self.facts.nom_temperature, self.thresholds)

    def job(self, name, template, bench, sections, params="", sources="", loads="", extra=None):
        fields = decks.common_fields(bench)
        fields.update({"PARAMS": params, "SOURCES": sources, "LOADS": loads})
        fields.update(extra or {})
        return Job(f"{self.corner}_{name}", template, fields, sections,
                   [bench.netlist, self.model_card, self.osdi], self.osdi)

    @property
    def reference_cell(self):
        return REFERENCE_CELL.format(flavour=self.flavour)


# Kit cell name, such as OAI21xp5_ASAP7_75t_R, NAND2x1p5_ASAP7_75t_L or BUFx12f_ASAP7_75t_SL
KIT_CELL = re.compile(r"([A-Z][A-Z0-9]*)x(\d+|\d*p\d+)(?:f|b|DC)?_ASAP7_75t_(R|L|SL)")


def kit_cell(cell):
    match = KIT_CELL.fullmatch(cell)
    if not match:
        raise CharacteriseError(f"{cell!r}: not an ASAP7 7.5-track cell name")
    return match


def flavour_of(cell):
    return kit_cell(cell).group(3)


def footprint(cell):
    return kit_cell(cell).group(1)


def context(build, corner, flavour, cells):
    pdk_root, flow_home = kit.kit_roots()
    facts = kit.header_facts(flow_home, flavour, corner)
    names = sorted(set(cells) | {REFERENCE_CELL.format(flavour=flavour)})
    cdl = kit.cdl_file(pdk_root, flavour)
    subckts = {cell: kit.read_subckt(cdl, cell) for cell in names}
    return Context(Path(build), corner, flavour, facts, decks.Thresholds.from_facts(facts),
                   kit.model_card(pdk_root, corner), kit.osdi_model(pdk_root), flow_home, subckts)


# Truth tables

def truth_tables(ctx, cells):
    jobs = []
    for cell in cells:
        bench = ctx.bench(cell)
        params, sources = decks.input_sources(bench, switching=False)
        count = 2 ** len(bench.inputs)
        section = Section(decks.truth_section("@SID@", bench), tuple(bench.outputs), f"{cell} truth table",
                          [f"vector {i}" for i in range(count)])
        jobs.append(ctx.job(f"{cell}_truth", "truth.sp", bench, [section], params, sources))
    results = run_jobs(jobs, ctx.build)
    found = {}
    for cell, (rows,) in zip(cells, results):
        bench = ctx.bench(cell)
        table = logic.read_levels(cell, bench.inputs, bench.outputs, rows.tolist(), ctx.thresholds.vdd)
        found[cell] = logic.cell_logic(cell, bench.inputs, bench.outputs, table)
    return found


# Reference slew and standard load

def solve_reference(simulate, start, runs=REFERENCE_RUNS, tolerance=REFERENCE_TOLERANCE):
    """Find the slew that INVx1 gives into one standard load from a driver edge of that slew.

    simulate(slew, cstd) returns (output slew, standard load measured at that slew). Each run
    takes the last run's output slew and load, and the first run has no load behind the four inverters.
    """
    history = []
    slew, cstd = start, 0.0
    for run in range(1, runs + 1):
        output, measured = simulate(slew, cstd)
        if not (output > 0 and measured > 0):
            raise CharacteriseError(f"reference run {run}: slew {output} and load {measured} must be positive")
        history.append((slew, cstd, output, measured))
        if abs(output - slew) <= tolerance * slew and abs(measured - cstd) <= tolerance * cstd:
            return {"slew": slew, "cstd": measured, "runs": run, "history": history}
        slew, cstd = output, measured
    raise CharacteriseError(
        f"reference slew did not settle within {runs} runs: " +
        ", ".join(f"{s * 1e12:.3f} ps -> {o * 1e12:.3f} ps" for s, _, o, _ in history))


def charge_capacitance(row, th, fields=decks.CHARGE_FIELDS):
    """Pin capacitance from charge, in farads, per input edge.

    Each window's charge is divided by the voltage step it covers: to the delay threshold (the written
    value), to the far slew threshold and over the whole swing.
    """
    values = dict(zip(fields, row))
    vdd = th.vdd
    return {
        "rise": -values["charge_rise"] / (vdd * th.input_rise),
        "fall": values["charge_fall"] / (vdd * (1 - th.input_fall)),
        "rise_far": -values["charge_rise_far"] / (vdd * th.far_share("rise")),
        "fall_far": values["charge_fall_far"] / (vdd * th.far_share("fall")),
        "rise_swing": -values["charge_rise_swing"] / vdd,
        "fall_swing": values["charge_fall_swing"] / vdd,
    }


def check_settled(row, fields, first_high, label, vdd):
    """Each run's output at its stop time within the settle band of the rail its edge ends at."""
    if len(row) != len(fields):
        raise CharacteriseError(f"{label}: {len(row)} values, expected {len(fields)}")
    values = dict(zip(fields, row))
    for name, high in (("settled_first", first_high), ("settled_second", not first_high)):
        target = vdd if high else 0.0
        if not abs(values[name] - target) <= SETTLE_FRACTION * vdd:
            raise CharacteriseError(f"{label}: output at {values[name]:.4f} V, not settled to {target:g} V "
                                    f"at the end of the {name.split('_')[1]} run")


def parallel_inverters(bench, driver, prefix):
    """The standard load: four INVx1 on one node, each output loaded by the last standard load."""
    lines = []
    for copy in range(STANDARD_LOAD_INVERTERS):
        nodes = {"VDD": "vdd", "VSS": "vss"}
        for pin in bench.inputs:
            nodes[pin] = driver
        for pin in bench.outputs:
            nodes[pin] = f"{prefix}{copy}"
        lines.append(f"x{prefix}{copy} {' '.join(nodes[p] for p in bench.ports)} {bench.cell}")
        lines.append(f"c{prefix}{copy} {prefix}{copy} 0 'cstd'")
    return "\n".join(lines)


def reference_bench_line(bench):
    nodes = {"VDD": "vdd", "VSS": "vss"}
    for pin in bench.inputs:
        nodes[pin] = "aref"
    for pin in bench.outputs:
        nodes[pin] = "yref"
    return f"xref {' '.join(nodes[p] for p in bench.ports)} {bench.cell}\n" + parallel_inverters(bench, "yref", "fanout")


def stdload_job(ctx, bench, sections, name):
    """The standard-load deck: the input drives four INVx1, and the reference INVx1 drives four more."""
    sources = "\n".join(decks.driver_source(source, net, "st_drv", "en_drv", ctx.thresholds)
                        for source, net in (("vin", "a"), ("vref", "aref")))
    return ctx.job(name, "stdload.sp", bench, sections, sources=sources, loads=parallel_inverters(bench, "a", "load"),
                   extra={"REFERENCE": reference_bench_line(bench),
                          "NODESETS": decks.nodesets([decks.REFERENCE_OUTPUT])})


def reference(ctx):
    """Reference slew and standard load of the flavour, stored in build/ref."""
    bench = ctx.bench(ctx.reference_cell)
    th = ctx.thresholds
    runs = []

    def simulate(slew, cstd):
        text = decks.stdload_section("@SID@", bench, slew, cstd, CHARGE_WINDOW, TIME_STEP, LARGEST_STEP)
        label = f"{bench.cell} standard load"
        section = Section(text, decks.STDLOAD_FIELDS, label, [f"slew {slew * 1e12:.4g} ps"],
                          operating.reference_check(th.vdd, STDLOAD_INSTANCES, label))
        job = stdload_job(ctx, bench, [section], f"{ctx.flavour}_stdload_{len(runs)}")
        row = run_jobs([job], ctx.build)[0][0][0]
        check_settled(row, decks.STDLOAD_FIELDS, False, f"{bench.cell} reference", th.vdd)
        caps = charge_capacitance(row, th)
        values = dict(zip(decks.STDLOAD_FIELDS, row))
        output = (values["slew_rise"] + values["slew_fall"]) / 2 / th.derate
        runs.append({"slew_ps": slew / PICO, "cstd_in_ff": cstd / FEMTO, "output_slew_ps": output / PICO,
                     "load_rise_ff": caps["rise"] / FEMTO, "load_fall_ff": caps["fall"] / FEMTO})
        return output, max(caps["rise"], caps["fall"])

    slews, _ = kit.cell_grid(ctx.flow_home, ctx.flavour, ctx.corner, bench.cell)
    start = float(min(slews)) * ctx.facts.time_scale
    found = solve_reference(simulate, start)
    result = {"flavour": ctx.flavour, "corner": ctx.corner,
              "reference_slew_ps": found["slew"] / PICO,
              "standard_load_ff": found["cstd"] / FEMTO,
              "inverters": STANDARD_LOAD_INVERTERS, "runs": runs}
    path = ctx.build / "ref" / ctx.corner / f"{ctx.flavour}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")
    return result


def load_reference(build, corner, flavour):
    path = Path(build) / "ref" / corner / f"{flavour}.json"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing: run the standard-load step (make stdload) first")
    return json.loads(path.read_text())


# Pin capacitance

def pin_capacitance(ctx, cells, logics, ref):
    slew = ref["reference_slew_ps"] * PICO
    cstd = ref["standard_load_ff"] * FEMTO
    jobs, plans = [], []
    for cell in cells:
        bench = ctx.bench(cell)
        params, sources = decks.input_sources(bench)
        states = {}
        for arc in logics[cell].arcs:
            states.setdefault((arc.pin, arc.side), arc)
        sections = [Section(decks.pincap_section("@SID@", bench, arc, slew, cstd, CHARGE_WINDOW,
                                                 TIME_STEP, LARGEST_STEP),
                            decks.charge_fields(bench.outputs), f"{cell} charge {arc.label}", ["reference slew"],
                            operating.charge_check(bench, arc, f"{cell} charge {arc.label}"))
                    for arc in states.values()]
        _, loads = decks.output_loads(bench, parameter="cstd")
        jobs.append(ctx.job(f"{cell}_pincap", "pincap.sp", bench, sections, params, sources, loads))
        plans.append((cell, list(states.values())))
    results = run_jobs(jobs, ctx.build)
    found = {}
    for (cell, arcs), rows in zip(plans, results):
        measured = []
        fields = decks.charge_fields(ctx.outputs(cell))
        for arc, section_rows in zip(arcs, rows):
            row = section_rows[0]
            first_high = arc.sense == "positive_unate"
            check_settled(row, fields, first_high, f"{cell} charge {arc.label}", ctx.thresholds.vdd)
            measured.append((arc, charge_capacitance(row, ctx.thresholds)))
        found[cell] = largest_side_states(cell, measured, ref["standard_load_ff"])
    return found


def largest_side_states(cell, measured, standard_load_ff):
    """Per pin and input edge, the side state that draws the most charge to the delay threshold.

    measured: (arc, capacitances in farads from charge_capacitance) per side state.
    """
    pins = {}
    for arc, caps in measured:
        for edge in ("rise", "fall"):
            value = caps[edge] / FEMTO
            swing = caps[edge + "_swing"] / FEMTO
            if not value > 0:
                raise CharacteriseError(f"{cell} {arc.label}: {edge} capacitance {value:.4g} fF is not positive")
            best = pins.get((arc.pin, edge))
            if best is None or value > best["cap_ff"]:
                pins[(arc.pin, edge)] = {"cell": cell, "pin": arc.pin, "edge": edge,
                                         "side_state": arc.when or "-", "cap_ff": value,
                                         "cap_std_loads": value / standard_load_ff,
                                         "far_window_ff": caps[edge + "_far"] / FEMTO,
                                         "whole_swing_ff": swing, "ratio": swing / value}
    return pins


# Arcs over the grid

class ArcGrid:
    def __init__(self, arc, slews, loads, midpoints=True):
        self.arc = arc
        self.slews = list(slews)
        self.loads = list(loads)
        self.midpoints = midpoints
        self.measured = {}
        self.misses = []
        self.rounds = 0

    def wanted(self, midpoints=None):
        points = [(s, c) for s in self.slews for c in self.loads]
        if self.midpoints if midpoints is None else midpoints:
            points += [(s, c) for s in grid.midpoints(self.slews) for c in grid.midpoints(self.loads)]
        return sorted(p for p in set(points) if p not in self.measured)

    def tables(self):
        return {name: np.array([[self.measured[(s, c)][name] for c in self.loads] for s in self.slews])
                for name in liberty.TABLES}


def arc_values(row, arc, th, time_scale):
    """The four table values of one point, in library time units."""
    values = dict(zip(decks.ARC_FIELDS, row))
    first, second = decks.output_edges(arc.sense)
    result = {}
    for edge, delay, slew in ((first, "delay_first", "slew_first"), (second, "delay_second", "slew_second")):
        result[f"cell_{edge}"] = values[delay] / time_scale
        result[f"{edge}_transition"] = values[slew] / th.derate / time_scale
    return result


def refine(states, measure, floor, rounds=grid.REFINE_ROUNDS):
    """Measure every arc on its grid and midpoints, adding index values where interpolation misses.

    measure(requests, round_number) fills state.measured for each (state, points) request.
    An arc that still misses after the last round keeps its misses.
    """
    for round_number in range(rounds + 1):
        requests = [(state, state.wanted()) for state in states]
        requests = [(state, points) for state, points in requests if points]
        if requests:
            measure(requests, round_number)
        pending = False
        for state in states:
            state.misses = grid.midpoint_misses(state.slews, state.loads, state.tables(), state.measured, floor)
            if state.misses and round_number < rounds:
                state.slews, state.loads = grid.refined_axes(state.slews, state.loads, state.misses)
                state.rounds = round_number + 1
                pending = True
        if not pending:
            break
    return states


def measure_arcs(ctx, requests, tag, points_per_script=POINTS_PER_DECK):
    """Delay and slew of each (arc, points) request, points in library units; one dict a request."""
    ts, cs = ctx.facts.time_scale, ctx.facts.cap_scale
    jobs, plans = [], []
    for cell in sorted({arc.cell for arc, _ in requests}):
        owners = [number for number, (arc, _) in enumerate(requests) if arc.cell == cell]
        bench = ctx.bench(cell)
        params, sources = decks.input_sources(bench)
        load_params, loads = decks.output_loads(bench)
        sections, parts = [], []
        for number in owners:
            arc, points = requests[number]
            for part in row_groups(points, POINTS_PER_DECK):
                text = decks.arc_section("@SID@", bench, arc, [(s * ts, c * cs) for s, c in part],
                                         TIME_STEP, LARGEST_STEP)
                labels = [f"slew {s:g} load {c:g}" for s, c in part]
                sections.append(Section(text, decks.arc_fields(bench.outputs), f"{cell} {arc.label}", labels,
                                        operating.arc_check(bench, arc, labels)))
                parts.append((number, part))
        jobs.append(ctx.job(f"{cell}_{tag}", "arc.sp", bench, sections, params + "\n" + load_params,
                            sources, loads))
        plans.append(parts)
    found = [{} for _ in requests]
    for parts, rows in zip(plans, run_jobs(jobs, ctx.build, points=points_per_script)):
        for (number, part), section_rows in zip(parts, rows):
            arc = requests[number][0]
            fields = decks.arc_fields(ctx.outputs(arc.cell))
            for point, row in zip(part, section_rows):
                check_settled(row, fields, arc.sense == "positive_unate",
                              f"{arc.cell} {arc.label} {point}", ctx.thresholds.vdd)
                found[number][point] = arc_values(row, arc, ctx.thresholds, ts)
    return found


def row_groups(points, largest):
    """The points in groups of whole slew rows, each of at most largest points where a row fits, so that
    the workers can share one arc's points."""
    rows = {}
    for point in points:
        rows.setdefault(point[0], []).append(point)
    groups = []
    for row in rows.values():
        if groups and len(groups[-1]) + len(row) <= largest:
            groups[-1] += row
        else:
            groups.append(list(row))
    return groups


@dataclass
class Axes:
    """The first load and first slew of one flavour and corner's axes, in library units, and the last
    slew, the kit's max_transition."""
    first_load: float
    first_slew: float
    last_slew: float
    set_by: str = ""


def first_load_edges(state, slew, values):
    """(transition, label) of both output edges of one point at the arc's first load."""
    return [(values[name], f"{state.arc.cell} {state.arc.label} {name} at {slew:g} and {state.loads[0]:g}")
            for name in ("rise_transition", "fall_transition")]


def first_load_transitions(states):
    """(transition, label) of each measured edge at each arc's first load, over its slew axis."""
    found = []
    for state in states:
        for slew in state.slews:
            if (slew, state.loads[0]) in state.measured:
                found += first_load_edges(state, slew, state.measured[(slew, state.loads[0])])
    return found


def library_cells(flavour):
    return [f"{name}_ASAP7_75t_{flavour}" for name in LIBRARY]


def whole_library():
    return [cell for flavour in kit.FLAVOURS for cell in library_cells(flavour)]


def axes_path(folder, corner, flavour):
    return Path(folder) / corner / f"{flavour}.json"


def write_axes(folder, corner, flavour, cells, axes):
    path = axes_path(folder, corner, flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": "make lib on the whole library (python -m zupathcheck build)",
                                "cells": sorted(cells), "first_load": axes.first_load,
                                "first_slew": axes.first_slew, "first_slew_set_by": axes.set_by,
                                "last_slew": axes.last_slew}, indent=2) + "\n")


def kept_axes(folder, corner, flavour, cells):
    """The first load and first slew that the last build of the whole library of the flavour and corner set,
    for a build of some of its cells."""
    path = axes_path(folder, corner, flavour)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing: build the whole library (make lib) before a part of it")
    try:
        found = json.loads(path.read_text())
        kept = set(found["cells"])
        first_load, first_slew = float(found["first_load"]), float(found["first_slew"])
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path} is not readable: {error}") from None
    missing = sorted(set(cells) - kept)
    if missing:
        raise CharacteriseError(f"{path} was set without {', '.join(missing)}: build them with the library")
    return first_load, first_slew


def given_axes(folder, corner, flavour, cells):
    """None for a build of the whole library, which sets its own axes, else the library's axes."""
    library = library_cells(flavour)
    outside = sorted(set(cells) - set(library))
    if outside:
        raise CharacteriseError(f"{', '.join(outside)} is not a cell of the {flavour} library "
                                f"({', '.join(library)}): add it to characterise.LIBRARY and build the whole library")
    if sorted(set(cells)) == sorted(library):
        return None
    return kept_axes(folder, corner, flavour, cells)


def settled_first_slew(ctx, states, transitions, rounds=grid.FIRST_SLEW_ROUNDS):
    """The first slew from the shortest edge at the first load, lowered until every arc driven at it gives
    an edge at least as long, and the edge that set it.

    Each run at the first slew is a section of its own, outside the arcs' tables, so that a build on
    kept axes runs the same table sections.
    """
    slew, set_by = grid.first_slew(transitions)
    for round_number in range(rounds):
        requests = [(state.arc, [(slew, state.loads[0])]) for state in states]
        found = []
        # Give every arc a script of its own, because a run holds one point an arc
        for state, measured in zip(states, measure_arcs(ctx, requests, f"arcs_first{round_number}", 1)):
            found += first_load_edges(state, slew, measured[(slew, state.loads[0])])
        shortest = min(found)
        print(f"first slew {slew:g}: shortest edge at the first load {shortest[0]:.4g} ({shortest[1]})")
        if shortest[0] >= slew:
            return slew, set_by
        slew, set_by = grid.first_slew(found)
    raise CharacteriseError(f"the first slew did not settle in {rounds} runs: a stage driven at {slew:g} "
                            f"still gives a shorter edge ({set_by})")


def characterise_arcs(ctx, cells, logics, ref, pins=None, kit_grid=False, kept=None):
    """Run every arc on its grid and midpoints, refining the axes where interpolation misses.

    Every slew axis ends at the kit's max_transition and every load axis at its output's max_capacitance.
    The load axis starts at the smallest pin of pins, and the slew axis at the smallest output transition
    that the grid run gives at the first load, lowered until a stage driven at it gives no shorter edge;
    kept gives both instead, as (first load, first slew).
    kit_grid runs the kit's own index once, with no midpoints and no refinement, for the fault builds that
    only need the grid points that signoff compares. Returns the arc states per cell and the axes (None on
    the kit's grid).
    """
    ts, cs = ctx.facts.time_scale, ctx.facts.cap_scale
    kit_grids = {cell: kit.cell_grid(ctx.flow_home, ctx.flavour, ctx.corner, cell) for cell in cells}

    def measure(requests, round_number):
        values = measure_arcs(ctx, [(state.arc, points) for state, points in requests], f"arcs_r{round_number}")
        for (state, _), measured in zip(requests, values):
            state.measured.update(measured)

    if kit_grid:
        states = {cell: [ArcGrid(arc, slews, loads, midpoints=False) for arc in logics[cell].arcs]
                  for cell, (slews, loads) in kit_grids.items()}
        measure([(state, state.wanted()) for cell in cells for state in states[cell]], 0)
        return states, None

    # End every axis at the design rules and start every load axis at the smallest pin
    last_slew = kit.max_transition(ctx.flow_home, ctx.flavour, ctx.corner)
    capacitances = [entry["cap_ff"] * FEMTO / cs for cell in cells for entry in pins[cell].values()]
    first = kept[0] if kept else grid.first_load(capacitances)
    reference_slew = ref["reference_slew_ps"] * PICO / ts
    states = {}
    for cell, (slews, loads) in kit_grids.items():
        limits = kit.max_capacitance(ctx.flow_home, ctx.flavour, ctx.corner, cell)
        states[cell] = [ArcGrid(arc, grid.slew_axis(slews, reference_slew, last_slew),
                                grid.load_axis(loads, first, limits[arc.output])) for arc in logics[cell].arcs]
    everything = [state for cell in cells for state in states[cell]]

    # Run the grid alone and start every slew axis at the shortest edge it gives at the first load.
    # A point's second edge depends on the point before it in its section (see decks), so a build on
    # kept axes runs the same grid first and asks for the same points in the same sections.
    measure([(state, state.wanted(midpoints=False)) for state in everything], "grid")
    if kept:
        first_slew, set_by = kept[1], "the library's axes"
    else:
        first_slew, set_by = settled_first_slew(ctx, everything, first_load_transitions(everything))
    for state in everything:
        state.slews = grid.slew_axis(state.slews, reference_slew, last_slew, first_slew)
    refine(everything, measure, grid.MIDPOINT_FLOOR_PS * PICO / ts)

    # Refuse a first slew that a stage at the first load undercuts on the refined tables
    start = min(state.slews[0] for state in everything)
    shortest, label = min(first_load_transitions(everything))
    if shortest < start:
        raise CharacteriseError(f"{label} gives {shortest:.4g}, under the first slew {start:g}, so the next "
                                f"stage would be timed off its table")
    return states, Axes(first, first_slew, last_slew, set_by)


# Cell views

def cell_record(ctx, cell, logic_, pins, states):
    area = kit.cell_area(ctx.flow_home, ctx.flavour, cell)
    bench = ctx.bench(cell)
    limit = kit.max_transition(ctx.flow_home, ctx.flavour, ctx.corner)
    capacitances = kit.max_capacitance(ctx.flow_home, ctx.flavour, ctx.corner, cell)
    inputs = [{"name": pin,
               "max_transition": limit,
               "rise_capacitance": pins[(pin, "rise")]["cap_ff"] * FEMTO / ctx.facts.cap_scale,
               "fall_capacitance": pins[(pin, "fall")]["cap_ff"] * FEMTO / ctx.facts.cap_scale,
               "driver_waveform_rise": ctx.facts.driver_waveform_rise.name,
               "driver_waveform_fall": ctx.facts.driver_waveform_fall.name}
              for pin in bench.inputs]
    outputs = [{"name": pin, "function": logic_.functions[pin], "max_capacitance": capacitances[pin]}
               for pin in bench.outputs]
    timing = []
    for state in states:
        tables = state.tables()
        arc = state.arc
        timing.append({"output": arc.output, "related_pin": arc.pin, "timing_sense": arc.sense,
                       "when": arc.when, "index_1": state.slews, "index_2": state.loads,
                       **{name: tables[name].tolist() for name in liberty.TABLES}})
    return {"name": cell, "area": area, "footprint": footprint(cell), "inputs": inputs,
            "outputs": outputs, "timing": timing}


def specify_paths(record, slew, load):
    """Verilog path delays: each arc's tables at the reference slew and one standard load.

    A point outside the index is moved to its nearest edge (BUFx8's first load is 5.76 fF), so
    that no path delay comes from extrapolation.
    """
    paths = []
    for arc in record["timing"]:
        point = (min(max(slew, arc["index_1"][0]), arc["index_1"][-1]),
                 min(max(load, arc["index_2"][0]), arc["index_2"][-1]))
        rise, fall = (grid.interpolate(arc["index_1"], arc["index_2"], arc[name], *point)
                      for name in ("cell_rise", "cell_fall"))
        paths.append((arc["related_pin"], arc["output"], arc.get("when"), rise, fall))
    return paths


def write_cell(ctx, record, logic_, ref):
    folder = ctx.build / "cells" / ctx.corner
    folder.mkdir(parents=True, exist_ok=True)
    text = liberty.cell_text(record)
    problems = liberty.check_cell_text(text, record, ctx.facts.header_text)
    if problems:
        raise CharacteriseError("Liberty read-back: " + "; ".join(problems))
    (folder / f"{record['name']}.lib").write_text(text)
    (folder / f"{record['name']}.json").write_text(json.dumps(record) + "\n")
    verilog_folder = ctx.build / "verilog"
    verilog_folder.mkdir(parents=True, exist_ok=True)
    slew = ref["reference_slew_ps"] * PICO / ctx.facts.time_scale
    load = ref["standard_load_ff"] * FEMTO / ctx.facts.cap_scale
    verilog.write_module(verilog_folder / f"{record['name']}.v", record["name"], logic_.outputs,
                         logic_.inputs, logic_.functions, specify_paths(record, slew, load),
                         f"{ctx.facts.time_unit}/1fs")


def midpoint_record(cell, states):
    """The measured midpoints of every interval of each arc's final axes, which no table holds."""
    timing = []
    for state in states:
        points = [(s, c) for s in grid.midpoints(state.slews) for c in grid.midpoints(state.loads)]
        missing = [point for point in points if point not in state.measured]
        if missing:
            raise CharacteriseError(f"{cell} {state.arc.label}: {len(missing)} midpoints were not simulated")
        timing.append({"related_pin": state.arc.pin, "output": state.arc.output, "when": state.arc.when,
                       "index_1": state.slews, "index_2": state.loads,
                       "points": [[s, c, state.measured[(s, c)]] for s, c in points]})
    return {"name": cell, "timing": timing}


def midpoints_path(build, corner, cell):
    return Path(build) / "midpoints" / corner / f"{cell}.json"


PIN_COLUMNS = ("cell", "pin", "edge", "side_state", "cap_ff", "cap_std_loads", "far_window_ff", "whole_swing_ff",
               "ratio")


def write_rows(rows, path, columns):
    """One CSV report, floats to six digits."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


def by_flavour(cells):
    grouped = {}
    for cell in cells:
        grouped.setdefault(flavour_of(cell), []).append(cell)
    return grouped


def write_pins(ctx, pins):
    for cell, rows in pins.items():
        write_rows([rows[key] for key in sorted(rows)], ctx.build / "report" / "pins" / f"{cell}.csv", PIN_COLUMNS)


def worst_miss(misses):
    """The midpoint miss farthest from its simulation, relative to the simulated value."""
    if not misses:
        raise CharacteriseError("no midpoint miss to report")
    return max(misses, key=lambda m: abs(m[3] - m[4]) / abs(m[4]) if m[4] else float("inf"))


def characterise(build, corner, cells, kit_grid=False, axes_folder=AXES_FOLDER):
    """Characterise cells of one flavour and corner; return the cells left out, with reasons.

    A build of the whole library sets the axes and writes them to axes_folder, and a build of part of
    it takes them from there.
    """
    flavours = {flavour_of(cell) for cell in cells}
    if len(flavours) != 1:
        raise CharacteriseError(f"cells of one flavour at a time, got {sorted(flavours)}")
    # Import here, because the fanout check builds on this module
    from . import fanout

    flavour = flavours.pop()
    ctx = context(build, corner, flavour, cells)
    ref = load_reference(build, corner, flavour)
    kept = None if kit_grid else given_axes(axes_folder, corner, flavour, cells)
    logics = truth_tables(ctx, sorted(set(cells) | {ctx.reference_cell}))
    pins = pin_capacitance(ctx, cells, logics, ref)
    write_pins(ctx, pins)
    states, axes = characterise_arcs(ctx, cells, logics, ref, pins, kit_grid, kept)

    # Check the written capacitance against real fanout, whose side copies go down to the first load index
    light = {cell: min(state.loads[0] for state in states[cell]) * ctx.facts.cap_scale for cell in cells}
    for cell in cells:
        write_rows(fanout.check(ctx, logics, {cell: pins[cell]}, ref, light),
                   ctx.build / "report" / "fanout" / f"{cell}.csv", fanout.COLUMNS)
    if kept:
        print(f"{flavour} {corner} axes of the whole library from {axes_path(axes_folder, corner, flavour)}: "
              f"load axes start at {axes.first_load:g} and slew axes at {axes.first_slew:g}")
    elif axes:
        write_axes(axes_folder, corner, flavour, cells, axes)
        print(f"{flavour} {corner} load axes start at {axes.first_load:g}, the smallest input pin rounded down")
        print(f"{flavour} {corner} slew axes start at {axes.first_slew:g}, set by {axes.set_by}, and end at "
              f"max_transition, {axes.last_slew:g}")
    left_out = {}
    for cell in cells:
        misses = [(state.arc, state.misses) for state in states[cell] if state.misses]
        stale = ctx.build / "cells" / corner / f"{cell}.lib"
        if misses:
            worst = worst_miss([m for _, found in misses for m in found])
            left_out[cell] = (f"{len(misses)} arcs miss midpoints after {grid.REFINE_ROUNDS} rounds; worst "
                              f"{worst[2]} at slew {worst[0]:.4g} load {worst[1]:.4g}: "
                              f"table {worst[3]:.4g} against {worst[4]:.4g}")
            stale.unlink(missing_ok=True)
            stale.with_suffix(".json").unlink(missing_ok=True)
            midpoints_path(build, corner, cell).unlink(missing_ok=True)
            continue
        write_cell(ctx, cell_record(ctx, cell, logics[cell], pins[cell], states[cell]), logics[cell], ref)
        midpoints = midpoints_path(build, corner, cell)
        if kit_grid:
            midpoints.unlink(missing_ok=True)
        else:
            midpoints.parent.mkdir(parents=True, exist_ok=True)
            midpoints.write_text(json.dumps(midpoint_record(cell, states[cell])) + "\n")
    return left_out
