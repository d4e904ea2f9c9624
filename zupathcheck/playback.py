# Model playback against ngspice

import math

from . import fit, grid, liberty

COLUMNS = ("cell", "pin", "output", "when", "edge", "klass", "quantity", "slew_ps", "load_ff", "model_ps",
           "ngspice_ps", "error_ps", "error_pct", "bound_pct", "bound_ps", "ratio")


def points(timing):
    """Slews and loads no fit saw: the geometric midpoint of every interval of both axes, which span the
    design-rule range that path stages may use."""
    return [(slew, load) for slew in grid.midpoints(timing["index_1"]) for load in grid.midpoints(timing["index_2"])]


def measured_midpoints(entry, timing):
    """(slew, load) -> table values of the midpoints the grid run measured, on this timing's axes."""
    if (entry["index_1"], entry["index_2"]) != (timing["index_1"], timing["index_2"]):
        raise fit.FitError(f"midpoints of {timing['related_pin']} to {timing['output']} were measured on "
                           f"other axes than the written table: run make lib again")
    found = {}
    for slew, load, values in entry["points"]:
        missing = [name for name in liberty.TABLES if name not in values]
        if missing or not all(math.isfinite(values[name]) for name in liberty.TABLES):
            raise fit.FitError(f"midpoint ({slew:.4g}, {load:.4g}) of {timing['related_pin']} to "
                               f"{timing['output']} lacks {missing or 'a finite value'}")
        found[(slew, load)] = values
    return found


def within(model_ps, ngspice_ps, pct, ps):
    return abs(model_ps - ngspice_ps) <= fit.bound(pct, ps, ngspice_ps)


def compare(model, measured, time_ps=1.0, cap_ff=1.0, bounds=None):
    """One row per point and quantity; measured maps (slew, load) in library units to table values."""
    pct, ps = fit.class_bound(model.klass, bounds)
    rows = []
    for (slew, load), values in sorted(measured.items()):
        slew_ps, load_ff = slew * time_ps, load * cap_ff
        for quantity, predicted, name in (("delay", model.delay(slew_ps, load_ff), f"cell_{model.edge}"),
                                          ("slew", model.slew(slew_ps, load_ff), f"{model.edge}_transition")):
            simulated = values[name] * time_ps
            predicted = float(predicted)
            if not (math.isfinite(predicted) and math.isfinite(simulated)):
                raise fit.FitError(f"{model.label} {model.edge} {quantity} at {slew_ps:.4g} ps and "
                                   f"{load_ff:.4g} fF is not finite")
            error = predicted - simulated
            rows.append({"cell": model.cell, "pin": model.pin, "output": model.output, "when": model.when,
                         "edge": model.edge, "klass": model.klass, "quantity": quantity,
                         "slew_ps": slew_ps, "load_ff": load_ff, "model_ps": predicted, "ngspice_ps": simulated,
                         "error_ps": error, "error_pct": 100 * error / simulated if simulated else math.inf,
                         "bound_pct": pct, "bound_ps": ps,
                         "ratio": abs(error) / fit.bound(pct, ps, simulated)})
    return rows


def worst(rows):
    """The row farthest past its bound."""
    if not rows:
        raise fit.FitError("no playback row to judge")
    return max(rows, key=lambda row: row["ratio"])


def verdicts(rows):
    """Per arc (both edges, delay and slew): its worst row and whether it stays within its bound."""
    arcs = {}
    for row in rows:
        arcs.setdefault((row["cell"], row["pin"], row["output"], row["when"]), []).append(row)
    found = {}
    for key, group in arcs.items():
        row = worst(group)
        found[key] = (row, within(row["model_ps"], row["ngspice_ps"], row["bound_pct"], row["bound_ps"]))
    return found


def worst_by_class(rows):
    """The worst row of each arc class that has rows."""
    classes = {}
    for row in rows:
        classes.setdefault(row["klass"], []).append(row)
    return {klass: worst(group) for klass, group in sorted(classes.items())}


def describe(row):
    when = f" ({row['when']})" if row["when"] else ""
    return (f"{row['quantity']} {row['edge']} {row['error_pct']:+.2f}% ({row['error_ps']:+.2f} ps) at "
            f"{row['slew_ps']:.4g} ps and {row['load_ff']:.4g} fF, bound {row['bound_pct']:g}% or "
            f"{row['bound_ps']:g} ps; {row['cell']} {row['pin']} to {row['output']}{when}")
