# Model fits, playback and outputs

import json
from pathlib import Path

from . import characterise as flow
from . import fit, liberty, playback

LEFT_OUT_COLUMNS = ("cell", "pin", "output", "when", "quantity", "edge", "error_pct", "error_ps", "slew_ps",
                    "load_ff", "bound_pct", "bound_ps")


def library_name(flavour, corner):
    return f"zupathcheck_asap7_{flavour}_{corner}"


def library_path(build, flavour, corner):
    return Path(build) / "lib" / corner / f"{library_name(flavour, corner)}.lib"


def models_path(build, corner, flavour):
    return Path(build) / "models" / corner / f"{flavour}.csv"


def linear_path(build, corner, flavour):
    return Path(build) / "lib" / corner / f"zupathcheck_asap7_{flavour}_{corner}_linear.lib"


def left_out_path(build, corner, flavour):
    return Path(build) / "models" / corner / f"{flavour}_left_out.csv"


def playback_path(build, corner, flavour):
    return Path(build) / "report" / "playback" / f"{corner}_{flavour}.csv"


def written_records(build, corner, cells):
    folder = Path(build) / "cells" / corner
    return [json.loads((folder / f"{cell}.json").read_text()) for cell in cells
            if (folder / f"{cell}.json").is_file()]


def midpoint_entries(build, corner, cell):
    """The grid run's midpoints of one cell, keyed by related pin, output and when."""
    path = flow.midpoints_path(build, corner, cell)
    if not path.is_file():
        raise fit.FitError(f"{path} is missing: run make lib")
    try:
        record = json.loads(path.read_text())
        return {(entry["related_pin"], entry["output"], entry.get("when") or ""): entry
                for entry in record["timing"]}
    except (ValueError, KeyError, TypeError) as error:
        raise fit.FitError(f"{path} is not readable: {error}") from None


def arc_of(logic_, timing):
    for arc in logic_.arcs:
        if (arc.pin, arc.output, arc.when or "") == (timing["related_pin"], timing["output"],
                                                    timing.get("when") or ""):
            return arc
    raise fit.FitError(f"{logic_.name}: no arc {timing['related_pin']} to {timing['output']} "
                       f"when {timing.get('when')!r} in the cell's logic")


def linear_arcs(record, models, scales, standard_load_ff):
    """Linear figures of each modelled arc of one cell, in library units.

    The slope is the delay's rise per unit of input slew at the reference slew and one standard load.
    """
    time_ps, kohm = scales
    found = {}
    for model in models:
        if model.cell != record["name"]:
            continue
        arc = found.setdefault(model.arc_key, {"output": model.output, "related_pin": model.pin,
                                               "timing_sense": model.sense, "when": model.when})
        arc[f"intrinsic_{model.edge}"] = model.intrinsic_ps / time_ps
        arc[f"resistance_{model.edge}"] = model.resistance_kohm / kohm
        arc[f"slope_{model.edge}"] = float(model.delay_surface.term.slope_at(model.reference_slew_ps,
                                                                             standard_load_ff))
    return list(found.values())


def write_linear(build, corner, flavour, facts, records, models, standard_load_ff):
    time_ps = facts.time_scale / flow.PICO
    # Library resistance unit in kilohm, since ps over fF is a kilohm
    kohm = facts.resistance_scale / 1e3
    cells = {}
    texts = []
    for record in records:
        arcs = linear_arcs(record, models, (time_ps, kohm), standard_load_ff)
        if arcs:
            cells[record["name"]] = arcs
            texts.append(liberty.linear_cell_text(record, arcs))
    name = f"zupathcheck_asap7_{flavour}_{corner}_linear"
    text = liberty.linear_library_text(name, liberty.linear_header(facts.header_text), texts)
    problems = liberty.check_linear_library(text, cells)
    if problems:
        raise fit.FitError("linear library read-back: " + "; ".join(problems))
    path = linear_path(build, corner, flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run(build, corner, cells):
    """Fit, play back and write the models of the written cells of one flavour.

    Returns the per-point playback rows and the arcs left out, each with its worst row.
    """
    flavour = {flow.flavour_of(cell) for cell in cells}
    if len(flavour) != 1:
        raise fit.FitError(f"cells of one flavour at a time, got {sorted(flavour)}")
    flavour = flavour.pop()
    records = written_records(build, corner, cells)
    ref = flow.load_reference(build, corner, flavour)
    ctx = flow.context(build, corner, flavour, [record["name"] for record in records])
    time_ps = ctx.facts.time_scale / flow.PICO
    cap_ff = ctx.facts.cap_scale / flow.FEMTO
    models = fit.fit_records(records, ref["reference_slew_ps"], flavour, time_ps, cap_ff)

    # Play every arc back at points off its grid, the midpoints from the grid run
    logics = flow.truth_tables(ctx, [record["name"] for record in records])
    measured, owners, requests = {}, [], []
    for record in records:
        entries = midpoint_entries(build, corner, record["name"])
        for timing in record["timing"]:
            key = (record["name"], timing["related_pin"], timing["output"], timing.get("when") or "")
            if key[1:] not in entries:
                raise fit.FitError(f"{record['name']}: no midpoints of {key[1]} to {key[2]} when {key[3]!r}: "
                                   f"run make lib again")
            known = playback.measured_midpoints(entries[key[1:]], timing)
            wanted = playback.points(timing)
            measured[key] = {point: known[point] for point in wanted if point in known}
            missing = [point for point in wanted if point not in known]
            if missing:
                owners.append(key)
                requests.append((arc_of(logics[record["name"]], timing), missing))
    for key, found in zip(owners, flow.measure_arcs(ctx, requests, "playback")):
        measured[key].update(found)
    rows = []
    for model in models:
        rows += playback.compare(model, measured[model.arc_key], time_ps, cap_ff)

    # Keep the arcs within their bound
    verdicts = playback.verdicts(rows)
    left_out = {key: row for key, (row, ok) in verdicts.items() if not ok}
    kept = [model for model in models if model.arc_key not in left_out]
    fit.write_models(kept, models_path(build, corner, flavour))
    flow.write_rows(rows, playback_path(build, corner, flavour), playback.COLUMNS)
    flow.write_rows([{name: row[name] for name in LEFT_OUT_COLUMNS} for row in left_out.values()],
                    left_out_path(build, corner, flavour), LEFT_OUT_COLUMNS)
    write_linear(build, corner, flavour, ctx.facts, records, kept, ref["standard_load_ff"])
    return rows, left_out
