# Timestep comparison

import json
import math
from pathlib import Path

from . import characterise as flow
from . import decks, operating
from .measure import MeasureError, Section, run_jobs

REFERENCE_STEP = 0.2e-12
CANDIDATE_STEPS = (0.5e-12, 1e-12, 2e-12, 4e-12)
# A tenth of the arc bound of 5% or 2 ps; a charge has no floor
STEP_PCT = 0.5
STEP_FLOOR_PS = 0.2
PICO = 1e-12
FEMTO = 1e-15
# Small scripts, so that the workers share the few large cells of one step
SCRIPT_POINTS = 20


class TimestepError(Exception):
    pass


def steps():
    return (REFERENCE_STEP,) + CANDIDATE_STEPS


def written_points(timing, reference_slew):
    """The first, reference and last slew of an arc's written axes, each at its first, middle and last load."""
    slews, loads = timing["index_1"], timing["index_2"]
    if reference_slew not in slews:
        raise TimestepError(f"reference slew {reference_slew:g} is not on the written slew axis {slews}")
    chosen = sorted({slews[0], reference_slew, slews[-1]})
    return [(slew, load) for slew in chosen for load in sorted({loads[0], loads[len(loads) // 2], loads[-1]})]


def read_record(build, corner, cell):
    path = Path(build) / "cells" / corner / f"{cell}.json"
    if not path.is_file():
        raise TimestepError(f"{path} is missing: the comparison runs on the written axes, so build the cell first")
    return json.loads(path.read_text())


def arc_rows(ctx, cells, logics, ref):
    """Delay and slew of every arc at its written points, per step, against the 0.2 ps run."""
    ts, cs = ctx.facts.time_scale, ctx.facts.cap_scale
    jobs = {step: [] for step in steps()}
    plans = []
    for cell in cells:
        record = read_record(ctx.build, ctx.corner, cell)
        bench = ctx.bench(cell)
        params, sources = decks.input_sources(bench)
        load_params, load_lines = decks.output_loads(bench)
        arcs = {(arc.pin, arc.output, arc.when): arc for arc in logics[cell].arcs}
        sections = {step: [] for step in steps()}
        parts = []
        for timing in record["timing"]:
            arc = arcs[(timing["related_pin"], timing["output"], timing["when"])]
            points = written_points(timing, ref["reference_slew_ps"])
            labels = [f"slew {s:g} load {c:g}" for s, c in points]
            for step in steps():
                text = decks.arc_section("@SID@", bench, arc, [(s * ts, c * cs) for s, c in points], step,
                                         step * flow.OFF_GRID)
                sections[step].append(Section(text, decks.arc_fields(bench.outputs),
                                              f"{cell} {arc.label} step {step:g}", labels,
                                              operating.arc_check(bench, arc, labels)))
            parts.append((arc, points))
        for step in steps():
            jobs[step].append(ctx.job(f"{cell}_timestep_{step / PICO:g}", "arc.sp", bench, sections[step],
                                      params + "\n" + load_params, sources, load_lines))
        plans.append((cell, parts))
    results, rows = run_steps(jobs, ctx.build)
    base = results[REFERENCE_STEP]
    for step in CANDIDATE_STEPS:
        if step not in results:
            continue
        for (cell, parts), reference_rows, step_rows in zip(plans, base, results[step]):
            for (arc, points), reference_section, step_section in zip(parts, reference_rows, step_rows):
                for (slew, load), reference_row, row in zip(points, reference_section, step_section):
                    reference = flow.arc_values(reference_row, arc, ctx.thresholds, PICO)
                    values = flow.arc_values(row, arc, ctx.thresholds, PICO)
                    for name, value in values.items():
                        rows.append(entry(cell, arc.label, slew, load, step, name, reference[name], value, "ps",
                                          STEP_FLOOR_PS))
    return rows


def run_steps(jobs, build):
    """The results of each step's jobs, and a failed row for a candidate step whose runs ngspice stopped.

    A failure of the 0.2 ps runs stops the comparison.
    """
    results, rows = {}, []
    for step, step_jobs in jobs.items():
        try:
            results[step] = run_jobs(step_jobs, build, points=SCRIPT_POINTS)
        except MeasureError as error:
            if step == REFERENCE_STEP:
                raise
            first = str(error).splitlines()[0]
            print(f"step {step / PICO:g} ps failed: {first}")
            rows.append(entry("-", first, None, None, step, "ngspice run", math.nan, math.nan, "ps", STEP_FLOOR_PS))
    return results, rows


def charge_rows(ctx, cells, logics, ref):
    """Pin capacitances and the standard load from their charges, per step, against the 0.2 ps run."""
    slew = ref["reference_slew_ps"] * PICO
    cstd = ref["standard_load_ff"] * FEMTO
    jobs = {step: [] for step in steps()}
    plans = []
    for cell in cells:
        bench = ctx.bench(cell)
        params, sources = decks.input_sources(bench)
        _, loads = decks.output_loads(bench, parameter="cstd")
        states = {}
        for arc in logics[cell].arcs:
            states.setdefault((arc.pin, arc.side), arc)
        for step in steps():
            sections = [Section(decks.pincap_section("@SID@", bench, arc, slew, cstd, flow.CHARGE_WINDOW, step,
                                                     step * flow.OFF_GRID),
                                decks.charge_fields(bench.outputs), f"{cell} charge {arc.label} step {step:g}",
                                ["reference slew"], operating.charge_check(bench, arc, f"{cell} charge {arc.label}"))
                        for arc in states.values()]
            jobs[step].append(ctx.job(f"{cell}_timestep_pincap_{step / PICO:g}", "pincap.sp", bench, sections,
                                      params, sources, loads))
        plans.append((cell, list(states.values()), decks.charge_fields(bench.outputs)))
    bench = ctx.bench(ctx.reference_cell)
    label = f"{ctx.reference_cell} standard load"
    for step in steps():
        section = Section(decks.stdload_section("@SID@", bench, slew, cstd, flow.CHARGE_WINDOW, step,
                                                step * flow.OFF_GRID),
                          decks.STDLOAD_FIELDS, f"{label} step {step:g}", ["reference slew"],
                          operating.reference_check(ctx.thresholds.vdd, flow.STDLOAD_INSTANCES, label))
        jobs[step].append(flow.stdload_job(ctx, bench, [section], f"timestep_stdload_{step / PICO:g}"))
    plans.append((ctx.reference_cell, ["standard load"], decks.STDLOAD_FIELDS))
    results, rows = run_steps(jobs, ctx.build)
    for step in CANDIDATE_STEPS:
        if step not in results:
            continue
        for (cell, arcs, fields), reference_rows, step_rows in zip(plans, results[REFERENCE_STEP], results[step]):
            for arc, reference_section, step_section in zip(arcs, reference_rows, step_rows):
                label = arc if isinstance(arc, str) else f"{arc.pin} {arc.when or '-'}"
                base = flow.charge_capacitance(reference_section[0], ctx.thresholds, fields)
                values = flow.charge_capacitance(step_section[0], ctx.thresholds, fields)
                for name in ("rise", "fall"):
                    rows.append(entry(cell, label, None, None, step, f"charge_{name}", base[name] / FEMTO,
                                      values[name] / FEMTO, "fF", 0.0))
    return rows


def entry(cell, arc, slew, load, step, table, reference, value, unit, floor):
    error = value - reference
    pct = 100 * error / reference if math.isfinite(error) else math.nan
    return {"cell": cell, "arc": arc, "slew": slew, "load": load, "step_ps": step / PICO, "table": table,
            "unit": unit, "reference": reference, "value": value, "error": error,
            "pct": pct, "floor": floor}


def compare(build, corner, cells):
    """Every arc at its written axes' corners and reference slew, and every charge, per largest step."""
    rows = []
    for flavour, group in flow.by_flavour(cells).items():
        ctx = flow.context(build, corner, flavour, group)
        logics = flow.truth_tables(ctx, sorted(set(group) | {ctx.reference_cell}))
        ref = flow.load_reference(build, corner, flavour)
        rows += arc_rows(ctx, group, logics, ref)
        rows += charge_rows(ctx, group, logics, ref)
    return rows


def within(row):
    """Whether one value lies within the step bound of its 0.2 ps reference."""
    return abs(row["error"]) <= max(abs(row["reference"]) * STEP_PCT / 100, row["floor"])


def largest_step(rows):
    """The largest candidate step whose every value lies within the step bound, or None."""
    chosen = None
    for step in sorted({row["step_ps"] for row in rows}):
        if not all(within(row) for row in rows if row["step_ps"] == step):
            break
        chosen = step
    return chosen


def worst(rows, step, unit):
    """The row of the step and unit farthest outside its bound, as a share of the bound; a failed run first."""
    chosen = [row for row in rows if row["step_ps"] == step and row["unit"] == unit]
    if not chosen:
        raise TimestepError(f"no {unit} value at step {step:g} ps")

    def share(row):
        if not math.isfinite(row["error"]):
            return math.inf
        return abs(row["error"]) / max(abs(row["reference"]) * STEP_PCT / 100, row["floor"])
    return max(chosen, key=share)
