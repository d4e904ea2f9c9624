# Index grids and refinement

import math
from bisect import bisect_right

import numpy as np

# Refinement rounds after the first midpoint check
REFINE_ROUNDS = 3
# Half the arc bound of 5% or 2 ps
MIDPOINT_PCT = 2.5
MIDPOINT_FLOOR_PS = 1.0
# Significant digits of the first load, rounded down
FIRST_LOAD_DIGITS = 2
# Significant digits of the first slew, rounded down
FIRST_SLEW_DIGITS = 2
# Runs at the first load that may lower the first slew. A light stage's output edge shortens with its
# input edge (INVx1_R at 0.23 fF gives 2.86 ps from 5 ps and 2.46 ps from 2.8 ps), so the first slew
# is lowered until a stage driven at it gives an edge at least as long.
FIRST_SLEW_ROUNDS = 8
# Widest ratio of the added first load interval, twice the kit's own step of 2 in log terms. A wider
# one gets its geometric midpoint too, because the fits see only grid points and the delay bends
# most there (BUFx8_L's first interval, 0.25 to 5.76 fF, left its delay model 1.43 ps off at 1.2 fF).
FIRST_LOAD_RATIO = 4.0


class GridError(Exception):
    pass


def round_down(value, digits):
    """value rounded down to the given significant digits."""
    if not (math.isfinite(value) and value > 0):
        raise GridError(f"{value!r} cannot start an axis")
    exponent = math.floor(math.log10(value)) - digits + 1
    count = math.floor(value / 10 ** exponent * (1 + 1e-12))
    if float(f"{count}e{exponent}") > value:
        count -= 1
    return float(f"{count}e{exponent}")


def slew_axis(kit_slews, reference_slew, top, first=None):
    """The kit's slews up to top, with the flavour's reference slew, top itself and, where given and
    below the kit's first slew, first."""
    if not reference_slew <= top:
        raise GridError(f"reference slew {reference_slew:g} lies past the slew axis top {top:g}")
    values = {float(s) for s in kit_slews if s < top} | {float(reference_slew), float(top)}
    if first is not None:
        if not 0 < first < top:
            raise GridError(f"first slew {first:g} does not lie between zero and the top {top:g}")
        values.add(min(float(first), min(values)))
    return _distinct(values)


def first_load(pin_capacitances):
    """The smallest pin capacitance, rounded down, so one pin with no wire lies inside the table."""
    values = [float(value) for value in pin_capacitances]
    if not values:
        raise GridError("no pin capacitance to start the load axis from")
    return round_down(min(values), FIRST_LOAD_DIGITS)


def first_slew(transitions):
    """The smallest of (transition, label), rounded down, and the label that set it, so that the output
    edge of a stage at the first load lies inside the next stage's table."""
    if not transitions:
        raise GridError("no output transition to start the slew axis from")
    for value, label in transitions:
        if not (math.isfinite(value) and value > 0):
            raise GridError(f"{label} gives the output transition {value!r} at the first load")
    value, label = min(transitions)
    return round_down(value, FIRST_SLEW_DIGITS), label


def load_axis(kit_loads, first, top):
    """The kit's loads up to top, with top itself and first where that lies below the kit's first load,
    and the geometric midpoint of the two where they lie more than FIRST_LOAD_RATIO apart."""
    if not 0 < first < top:
        raise GridError(f"first load {first:g} does not lie between zero and the top {top:g}")
    loads = _distinct([float(c) for c in kit_loads if c < top] + [float(top)])
    if not first < loads[0]:
        return loads
    added = [math.sqrt(first * loads[0])] if loads[0] > FIRST_LOAD_RATIO * first else []
    return _distinct([first] + added + loads)


def _distinct(values):
    kept = []
    for value in sorted(values):
        if not kept or not math.isclose(value, kept[-1], rel_tol=1e-6):
            kept.append(value)
    return kept


def midpoints(axis):
    return [math.sqrt(low * high) for low, high in zip(axis, axis[1:])]


def interpolate(rows, columns, table, row, column):
    """Bilinear lookup as a timing engine does it, straight lines beyond the last interval."""
    rows = np.asarray(rows, float)
    columns = np.asarray(columns, float)
    table = np.asarray(table, float)
    if table.shape != (len(rows), len(columns)):
        raise GridError(f"table shape {table.shape} does not fit a {len(rows)} x {len(columns)} index")
    if len(rows) < 2 or len(columns) < 2:
        raise GridError("an index needs at least two values on each axis")
    i = min(max(bisect_right(rows, row) - 1, 0), len(rows) - 2)
    j = min(max(bisect_right(columns, column) - 1, 0), len(columns) - 2)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def miss(predicted, simulated, pct=MIDPOINT_PCT, floor_ps=MIDPOINT_FLOOR_PS):
    """How far past its bound a value lies (positive is a miss), in ps."""
    bound = max(abs(simulated) * pct / 100, floor_ps)
    return abs(predicted - simulated) - bound


def midpoint_misses(slews, loads, tables, measured, floor=MIDPOINT_FLOOR_PS):
    """Midpoints whose bilinear value misses the simulation by more than half the arc bound.

    tables: name -> array over (slews, loads); measured: (slew, load) -> name -> value;
    floor: the absolute bound in the same time unit.
    Returns a list of (slew, load, name, predicted, simulated).
    """
    if len(slews) < 2 or len(loads) < 2:
        raise GridError(f"an index of {len(slews)} slews and {len(loads)} loads has no midpoint")
    found = []
    for slew in midpoints(slews):
        for load in midpoints(loads):
            if (slew, load) not in measured:
                raise GridError(f"midpoint ({slew:.4g}, {load:.4g}) was not simulated")
            for name, table in tables.items():
                predicted = interpolate(slews, loads, table, slew, load)
                simulated = measured[(slew, load)][name]
                if not (math.isfinite(simulated) and math.isfinite(predicted)):
                    raise GridError(f"{name} at midpoint ({slew:.4g}, {load:.4g}) is not finite")
                if miss(predicted, simulated, floor_ps=floor) > 0:
                    found.append((slew, load, name, predicted, simulated))
    return found


def refined_axes(slews, loads, misses):
    """Add each missed midpoint's slew and load to the axes."""
    new_slews = _distinct(list(slews) + [m[0] for m in misses])
    new_loads = _distinct(list(loads) + [m[1] for m in misses])
    return new_slews, new_loads
