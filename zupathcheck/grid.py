# Index grids and refinement

import math
from bisect import bisect_right

import numpy as np

# Refinement rounds after the first midpoint check
REFINE_ROUNDS = 3
# Half the arc bound of 5% or 2 ps
MIDPOINT_PCT = 2.5
MIDPOINT_FLOOR_PS = 1.0
# The slew axis runs on to this multiple of the kit's largest slew, because path stages reach past
# the kit's index (472 ps against 320 ps for the R cells at TT) and the fits and OpenSTA would
# extrapolate there. Twice the index cost a refinement row in the new interval on most arcs.
REACH_FACTOR = 1.5


class GridError(Exception):
    pass


def slew_axis(kit_slews, reference_slew):
    """The kit's slews with the flavour's reference slew and the reach slew added."""
    slews = [float(s) for s in kit_slews]
    values = sorted(set(slews) | {float(reference_slew), REACH_FACTOR * max(slews)})
    return _distinct(values)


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
