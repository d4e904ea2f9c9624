# Timestep comparison

from . import characterise as flow
from . import decks, kit
from .measure import Section, run_jobs

REFERENCE_STEP = 0.2e-12
CANDIDATE_STEPS = (0.5e-12, 1e-12, 2e-12, 4e-12)
# A tenth of the arc bound of 5% or 2 ps
STEP_PCT = 0.5
STEP_FLOOR_PS = 0.2
PICO = 1e-12


def compare(build, corner, cells):
    """Delay and slew of each cell's first arc at its smallest slew and three loads, per largest step."""
    rows = []
    for flavour, group in flow.by_flavour(cells).items():
        ctx = flow.context(build, corner, flavour, group)
        logics = flow.truth_tables(ctx, group)
        jobs, plans = [], []
        for cell in group:
            bench = ctx.bench(cell)
            arc = logics[cell].arcs[0]
            slews, loads = kit.cell_grid(ctx.flow_home, flavour, corner, cell)
            points = [(min(slews), load) for load in (loads[0], loads[len(loads) // 2], loads[-1])]
            params, sources = decks.input_sources(bench)
            load_params, load_lines = decks.output_loads(bench)
            sections = []
            for step in (REFERENCE_STEP,) + CANDIDATE_STEPS:
                scaled = [(s * ctx.facts.time_scale, c * ctx.facts.cap_scale) for s, c in points]
                text = decks.arc_section("@SID@", bench, arc, scaled, step, step)
                sections.append(Section(text, decks.ARC_FIELDS, f"{cell} {arc.label} step {step:g}",
                                        [f"slew {s:g} load {c:g}" for s, c in points]))
            jobs.append(ctx.job(f"{cell}_timestep", "arc.sp", bench, sections,
                                params + "\n" + load_params, sources, load_lines))
            plans.append((cell, arc, points))
        for (cell, arc, points), results in zip(plans, run_jobs(jobs, build)):
            reference = [flow.arc_values(row, arc, ctx.thresholds, PICO) for row in results[0]]
            for step, section_rows in zip(CANDIDATE_STEPS, results[1:]):
                for (slew, load), base, row in zip(points, reference, section_rows):
                    values = flow.arc_values(row, arc, ctx.thresholds, PICO)
                    for name in values:
                        error = values[name] - base[name]
                        rows.append({"cell": cell, "arc": arc.label, "slew": slew, "load": load,
                                     "step_ps": step / PICO, "table": name, "reference": base[name],
                                     "value": values[name], "error": error,
                                     "pct": 100 * error / base[name]})
    return rows


def within(row):
    """Whether one value (in ps) lies within the step bound of its 0.2 ps reference."""
    return abs(row["error"]) <= max(abs(row["reference"]) * STEP_PCT / 100, STEP_FLOOR_PS)


def largest_step(rows):
    """The largest candidate step whose every value lies within the step bound, or None."""
    chosen = None
    for step in sorted({row["step_ps"] for row in rows}):
        if not all(within(row) for row in rows if row["step_ps"] == step):
            break
        chosen = step
    return chosen
