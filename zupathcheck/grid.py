# Index grids and refinement

import math
from bisect import bisect_right

import numpy as np

from .cases import FANOUT, STAGES

# Refinement rounds after the first midpoint check
REFINE_ROUNDS = 3
# Half the arc bound of 5% or 2 ps
MIDPOINT_PCT = 2.5
MIDPOINT_FLOOR_PS = 1.0
# Most input pins a path stage drives besides its wire, and most stages a path holds
FANOUT_LIMIT = FANOUT[1]
STAGE_LIMIT = STAGES[1]
# The slew axis top is the stage reach rounded up to this step, in library time units
TOP_STEP = 10.0
# The grid run also holds a probe slew at this multiple of the kit's largest, so that the stage reach
# is extrapolated over a short stretch. Output slews bend up past the kit's index (AOI22xp5 B1 rise),
# and a line from 160 to 320 ps put the reach at 491.4 ps against 505.7 ps on the refined tables.
PROBE_FACTOR = 1.5
# Times the top may be raised to the reach on the refined tables. FAx1 CI to SN rise reached 1486 ps on
# them against 1367 ps on the grid run, which extrapolates from the probe.
TOP_ROUNDS = 2
# Significant digits of the first load, rounded down
FIRST_LOAD_DIGITS = 2


class GridError(Exception):
    pass


def slew_axis(kit_slews, reference_slew, top=None):
    """The kit's slews with the flavour's reference slew and, where given, the axis top added."""
    values = {float(s) for s in kit_slews} | {float(reference_slew)}
    if top is not None:
        if not top >= max(values):
            raise GridError(f"slew axis top {top:g} lies below the index it ends")
        values.add(float(top))
    return _distinct(values)


def first_load(pin_capacitances):
    """The smallest pin capacitance, rounded down, so one pin with no wire lies inside the table."""
    values = [float(value) for value in pin_capacitances]
    if not values:
        raise GridError("no pin capacitance to start the load axis from")
    smallest = min(values)
    if not (math.isfinite(smallest) and smallest > 0):
        raise GridError(f"pin capacitance {smallest!r} cannot start a load axis")
    scale = 10 ** (math.floor(math.log10(smallest)) - FIRST_LOAD_DIGITS + 1)
    first = math.floor(smallest / scale * (1 + 1e-12)) * scale
    return first if first <= smallest else first - scale


def load_axis(kit_loads, first):
    """The kit's loads, starting at first where that lies below the kit's first load."""
    loads = _distinct(float(c) for c in kit_loads)
    return _distinct([first] + loads) if first < loads[0] else loads


def stage_reach(arcs, start, pin, stages=STAGE_LIMIT):
    """The largest slew that a path stage reaches, and the label of the arc that sets it.

    arcs: (label, slews, loads, tables) with rise_transition and fall_transition tables over the
    axes. A stage drives at most its largest load index as wire plus FANOUT_LIMIT pins of pin
    capacitance. The first stage sees at most start and each later stage the slew of the stage
    before, so the last of the stages sees the most. Tables are extrapolated past their index along
    their last interval.
    """
    if not arcs:
        raise GridError("no arc to find the slews that path stages reach")
    slew, label = float(start), "the largest path input slew"
    for _ in range(stages - 1):
        found = []
        for arc, slews, loads, tables in arcs:
            for name in ("rise_transition", "fall_transition"):
                value = interpolate(slews, loads, tables[name], slew, loads[-1] + FANOUT_LIMIT * pin)
                if not math.isfinite(value):
                    raise GridError(f"{arc} {name} gives no finite slew at {slew:.4g}")
                found.append((value, f"{arc} {name}"))
        value, setter = max(found)
        if value > slew:
            slew, label = value, setter
    return slew, label


def probe_slew(kit_slews):
    return PROBE_FACTOR * max(float(s) for s in kit_slews)


def axis_top(reach, probe, step=TOP_STEP):
    """The slew axis top: the stage reach rounded up to the step, and at least the probe slew."""
    top = math.ceil(reach / step * (1 - 1e-12)) * step
    return max(top if top >= reach else top + step, probe)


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
