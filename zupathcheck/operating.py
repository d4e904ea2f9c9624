# Operating point checks

from . import decks
from .measure import MeasureError

# Quiescent supply current allowed per cell instance. The largest leakage of the seven library cells and
# DFFHQNx1, in R, L and SL at TT, FF and SS, is 0.45 uA (BUFx8_SL at SS), and the least current through
# INVx1 with its input at half the supply is 3.1 uA (R at SS).
LEAKAGE_BOUND = 1e-6
# An output sits at its rail within this share of the supply
RAIL_FRACTION = 0.02


def start_problems(values, run, rails, vdd, instances=1):
    """What is wrong with the operating point of one run: outputs off their rails, or a supply current
    over the leakage bound of the instances on the supply."""
    problems = []
    for output, level in rails.items():
        volts = values[f"start_{run}_{output}"]
        rail = vdd if level else 0.0
        if not abs(volts - rail) <= RAIL_FRACTION * vdd:
            problems.append(f"{output} at {volts:.4g} V, not at the {rail:g} V rail")
    current = abs(values[f"supply_{run}"])
    bound = LEAKAGE_BOUND * instances
    if not current <= bound:
        problems.append(f"supply current {current:.4g} A, over the leakage bound of {bound:.3g} A")
    return problems


def check_start(values, run, rails, vdd, where, vector, instances=1):
    problems = start_problems(values, run, rails, vdd, instances)
    if problems:
        raise MeasureError(f"{where}: false operating point with {vector}: {'; '.join(problems)}")


def arc_check(bench, arc, labels, instances=1):
    """A check of both runs' operating points at every point of an arc section, for run_jobs."""
    fields = decks.arc_fields(bench.outputs)
    vdd = bench.thresholds.vdd

    def check(rows):
        for label, row in zip(labels, rows):
            values = dict(zip(fields, row))
            for edge in decks.INPUT_EDGES:
                check_start(values, decks.RUNS[edge], arc.start_levels(edge), vdd, f"{arc.cell} {arc.label} {label}",
                            arc.start_vector(edge), instances)
    return check


def charge_check(bench, arc, label):
    fields = decks.charge_fields(bench.outputs)
    vdd = bench.thresholds.vdd

    def check(rows):
        values = dict(zip(fields, rows[0]))
        for edge in decks.INPUT_EDGES:
            check_start(values, decks.RUNS[edge], arc.start_levels(edge), vdd, label, arc.start_vector(edge))
    return check


def reference_check(vdd, instances, label):
    """The check of the standard-load deck: the reference output at its rail, and the supply of every
    inverter in the deck under the bound."""
    def check(rows):
        values = dict(zip(decks.STDLOAD_FIELDS, rows[0]))
        for edge in decks.INPUT_EDGES:
            check_start(values, decks.RUNS[edge], {decks.REFERENCE_OUTPUT: decks.REFERENCE_STARTS[edge]}, vdd,
                        label, f"the input {'low' if edge == 'rise' else 'high'}", instances)
    return check
