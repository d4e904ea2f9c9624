# Linear and effort models

import csv
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import lmfit
import numpy as np

from . import logic
from .characterise import REFERENCE_CELL

# Arc bound, and the widest that a class bound may be
BOUND_PCT = 5.0
BOUND_PS = 2.0
CLASS_LIMIT_PCT = 10.0
CLASS_LIMIT_PS = 4.0
CLASSES = ("inverting", "buffering", "parity")
# Class bounds beyond the arc bound, each with its measured reason in the README
CLASS_BOUNDS = {"inverting": (10.0, 4.0)}
# Delay fits weigh each error by 5% of the delay alone, because the path bounds add relative delay
# errors. Slew fits keep the arc's 2 ps floor.
DELAY_FLOOR_PS = 0.0
# The fit raises each error over its bound to this power, which brings it close to minimax
RESIDUAL_POWER = 4
# Most evaluations of one fit. MAJx2_SL A to Y (B * !C) rise delay creeps along the ridge of a large
# bend and bend load, and converges after 40625 evaluations (2026-12-21), past the 40000 held before.
MAX_EVALUATIONS = 100000
# Relative fall of the cost at which the surface fits stop. With a small bend and a large exponent a
# term bent on x = s - s_ref tends to an exponential fade, and on a table that is nearly flat in slew
# (XNOR2xp5 B to Y with A high, fall slew) the solver's default of 1e-8 crept along that ridge past
# 20000 evaluations. The term bent on s itself converges there at either tolerance, to the same fit.
COST_TOLERANCE = 1e-6
# Least dip load, as a share of the row's first load
DIP_LOAD_LEAST = 1 / 3
# Candidate fitting windows by their largest slew in ps, None for the whole table
WINDOWS = (40.0, 80.0, None)
# Range of the bend's load exponent, and the least load of the second part's fade in fF
EXPONENT_RANGE = (0.2, 8.0)
SECOND_LOAD_LEAST = 1e-3
EDGES = ("rise", "fall")


class FitError(Exception):
    pass


def bound(pct, ps, simulated):
    return max(abs(simulated) * pct / 100, ps)


def class_bound(klass, bounds=None):
    """The (percent, ps) bound of an arc class, refusing one wider than the class limit."""
    if klass not in CLASSES:
        raise FitError(f"unknown arc class {klass!r}")
    pct, ps = (CLASS_BOUNDS if bounds is None else bounds).get(klass, (BOUND_PCT, BOUND_PS))
    if pct > CLASS_LIMIT_PCT or ps > CLASS_LIMIT_PS:
        raise FitError(f"class bound of {klass} arcs ({pct:g}% or {ps:g} ps) is wider than "
                       f"{CLASS_LIMIT_PCT:g}% or {CLASS_LIMIT_PS:g} ps")
    if pct < BOUND_PCT or ps < BOUND_PS:
        raise FitError(f"class bound of {klass} arcs ({pct:g}% or {ps:g} ps) is below the arc bound")
    return pct, ps


def arc_class(timing, arcs):
    """parity when the pin drives the output with both senses, else by the arc's own sense.

    arcs: every timing arc of the cell, as dicts with related_pin, output and timing_sense.
    """
    senses = {arc["timing_sense"] for arc in arcs
              if arc["related_pin"] == timing["related_pin"] and arc["output"] == timing["output"]}
    if senses == {"positive_unate", "negative_unate"}:
        return "parity"
    if timing["timing_sense"] == "negative_unate":
        return "inverting"
    if timing["timing_sense"] == "positive_unate":
        return "buffering"
    raise FitError(f"{timing['related_pin']} to {timing['output']}: no class for {timing['timing_sense']}")


# Slew term

@dataclass(frozen=True)
class Term:
    """k (T(s) - T(s_ref)) with
    T(s) = s / ((1 + bend s / (C + bend_load)^exponent)^power (1 + fade C)) + second s second_load / (C + second_load).

    The bend follows the input slew against the load, so the term flattens once the input edge is
    long against the stage's own transition, also at the reference slew when the load is small. The
    second part keeps a share of the slope at long slews that fades with load, as a two-stage cell's
    first stage follows its input there.
    """
    slope: float
    bend: float
    bend_load: float
    power: float
    fade: float
    exponent: float = 1.0
    second: float = 0.0
    second_load: float = 1.0

    def shape(self, slew, load):
        knee = (1 + self.bend * np.abs(slew) / (load + self.bend_load) ** self.exponent) ** self.power
        return (slew / (knee * (1 + self.fade * load))
                + self.second * slew * self.second_load / (load + self.second_load))

    def value(self, slew, load, reference):
        slew = np.asarray(slew, float)
        load = np.asarray(load, float)
        return self.slope * (self.shape(slew, load) - self.shape(reference, load))

    def slope_at(self, slew, load):
        """The term's rise per unit of input slew at one slew and load."""
        ratio = self.bend * slew / (load + self.bend_load) ** self.exponent
        return self.slope * ((1 + ratio) ** -self.power * (1 - self.power * ratio / (1 + ratio))
                             / (1 + self.fade * load) + self.second * self.second_load / (load + self.second_load))


def dipped_line(load, intercept, resistance, dip, dip_load):
    load = np.asarray(load, float)
    return intercept + resistance * load - dip * np.exp(-load / dip_load)


@dataclass(frozen=True)
class Surface:
    """A delay or slew table as line(C) + term(s, C), the line bent down by a dip at small loads."""
    intercept: float
    resistance: float
    dip: float
    dip_load: float
    term: Term
    reference: float

    def line(self, load):
        return dipped_line(load, self.intercept, self.resistance, self.dip, self.dip_load)

    def value(self, slew, load):
        return self.line(load) + self.term.value(slew, load, self.reference)


def _weights(values, floor_ps=BOUND_PS):
    return 1 / np.maximum(np.abs(values) * BOUND_PCT / 100, floor_ps)


def _check(result, label):
    values = [p.value for p in result.params.values()]
    if not result.success or not all(math.isfinite(v) for v in values):
        raise FitError(f"{label}: fit did not converge ({result.message})")
    return result.params


def fit_line(loads, values, label):
    """Intercept and slope of values against load, each point weighted by its bound."""
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    if len(loads) != len(values) or len(set(loads.tolist())) < 2:
        raise FitError(f"{label}: a line needs two loads and a value for each")
    weights = _weights(values)
    params = lmfit.Parameters()
    params.add("intercept", value=float(values[0]))
    params.add("slope", value=float((values[-1] - values[0]) / (loads[-1] - loads[0])))
    result = lmfit.minimize(lambda p: (p["intercept"] + p["slope"] * loads - values) * weights, params,
                            method="leastsq", max_nfev=MAX_EVALUATIONS)
    params = _check(result, label)
    return params["intercept"].value, params["slope"].value


def fit_row(loads, values, label):
    """intercept + resistance C - dip exp(-C / dip_load) on one row of delays.

    Two-stage cells rise faster than a line at small loads (MAJx2 A fall 2.23 ps/fF between 1.44 and
    2.88 fF, 1.70 above 23 fF), so the row bends down by a dip there and follows the line above it.
    """
    loads = np.asarray(loads, float)
    values = np.asarray(values, float)
    intercept, slope = fit_line(loads, values, label)
    weights = _weights(values, DELAY_FLOOR_PS)
    params = lmfit.Parameters()
    params.add("intercept", value=intercept)
    params.add("resistance", value=slope)
    params.add("dip", value=max(intercept + slope * loads[0] - values[0], 0.01 * abs(values[0])), min=0)
    # The row holds no load below its first, so the dip may not fade out far below it
    params.add("dip_load", value=float(loads[0]), min=DIP_LOAD_LEAST * float(loads[0]), max=float(loads[-1]))

    def residual(p, power):
        model = dipped_line(loads, *(p[name].value for name in ("intercept", "resistance", "dip", "dip_load")))
        error = (model - values) * weights
        return np.sign(error) * np.abs(error) ** power

    for power in (1, RESIDUAL_POWER):
        result = lmfit.minimize(residual, params, method="least_squares", max_nfev=MAX_EVALUATIONS,
                                ftol=COST_TOLERANCE, args=(power,))
        params = _check(result, label)
    return tuple(params[name].value for name in ("intercept", "resistance", "dip", "dip_load"))


def fit_surface(slews, loads, table, reference, label, hold_line, plain=False):
    """Line in load at the reference slew plus the slew term, over the whole table.

    The line and the term are fitted together, starting from the reference row's own line. With
    hold_line the reference row also gives the line a dip at small loads, which stays as fitted there.
    plain keeps the term a straight k x, as the plan first had it.
    """
    slew_grid, load_grid = np.meshgrid(np.asarray(slews, float), np.asarray(loads, float), indexing="ij")
    values = np.asarray(table, float)
    if values.shape != slew_grid.shape:
        raise FitError(f"{label}: table shape {values.shape} does not fit its index")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{label}: table value not finite")
    row = reference_row(slews, reference, label)
    if hold_line:
        intercept, slope, dip, dip_load = fit_row(loads, values[row], f"{label} at the reference slew")
    else:
        intercept, slope = fit_line(loads, values[row], f"{label} at the reference slew")
        dip, dip_load = 0.0, 1.0
    weights = _weights(values, DELAY_FLOOR_PS if hold_line else BOUND_PS)
    params = lmfit.Parameters()
    params.add("intercept", value=intercept)
    params.add("resistance", value=slope)
    params.add("slope", value=0.2)
    params.add("bend", value=0.0 if plain else 0.01, min=0, vary=not plain)
    params.add("bend_load", value=0.5, min=0, vary=not plain)
    params.add("power", value=1.0, min=0, vary=not plain)
    params.add("fade", value=0.0 if plain else 0.01, min=0, vary=not plain)
    # Only delays take the exponent and the second part; slews meet their bound without them
    params.add("exponent", value=1.0, min=EXPONENT_RANGE[0], max=EXPONENT_RANGE[1], vary=hold_line and not plain)
    params.add("second", value=0.0, vary=hold_line and not plain)
    params.add("second_load", value=1.0, min=SECOND_LOAD_LEAST, vary=hold_line and not plain)

    def surface(p):
        term = Term(*(p[name].value for name in ("slope", "bend", "bend_load", "power", "fade", "exponent", "second",
                                                  "second_load")))
        return Surface(p["intercept"].value, p["resistance"].value, dip, dip_load, term, reference)

    def residual(p, power):
        error = (surface(p).value(slew_grid, load_grid) - values) * weights
        return (np.sign(error) * np.abs(error) ** power).ravel()

    # Fit by least squares first, then from there with the raised errors
    for power in (1, RESIDUAL_POWER):
        result = lmfit.minimize(residual, params, method="least_squares", max_nfev=MAX_EVALUATIONS,
                                ftol=COST_TOLERANCE, args=(power,))
        params = _check(result, label)
    return surface(params)


# Arc models

@dataclass
class EdgeModel:
    cell: str
    pin: str
    output: str
    when: str
    sense: str
    edge: str
    klass: str
    intrinsic_ps: float
    resistance_kohm: float
    slope: float
    bend_ff_per_ps: float
    bend_load_ff: float
    bend_power: float
    fade_per_ff: float
    bend_exponent: float
    second_slope: float
    second_load_ff: float
    dip_ps: float
    dip_load_ff: float
    slew_intercept_ps: float
    slew_resistance_kohm: float
    slew_slope: float
    slew_bend_ff_per_ps: float
    slew_bend_load_ff: float
    slew_bend_power: float
    slew_fade_per_ff: float
    slew_bend_exponent: float
    slew_second_slope: float
    slew_second_load_ff: float
    reference_slew_ps: float
    pin_cap_ff: float
    tau_ps: float = math.nan
    g: float = math.nan
    p: float = math.nan
    g_mean: float = math.nan
    p_mean: float = math.nan

    @property
    def label(self):
        return f"{self.cell} {self.pin} to {self.output}" + (f" ({self.when})" if self.when else "")

    @property
    def arc_key(self):
        return (self.cell, self.pin, self.output, self.when)

    @property
    def delay_surface(self):
        term = Term(self.slope, self.bend_ff_per_ps, self.bend_load_ff, self.bend_power, self.fade_per_ff,
                    self.bend_exponent, self.second_slope, self.second_load_ff)
        return Surface(self.intrinsic_ps, self.resistance_kohm, self.dip_ps, self.dip_load_ff, term,
                       self.reference_slew_ps)

    @property
    def slew_surface(self):
        term = Term(self.slew_slope, self.slew_bend_ff_per_ps, self.slew_bend_load_ff, self.slew_bend_power,
                    self.slew_fade_per_ff, self.slew_bend_exponent, self.slew_second_slope, self.slew_second_load_ff)
        return Surface(self.slew_intercept_ps, self.slew_resistance_kohm, 0.0, 1.0, term, self.reference_slew_ps)

    def delay(self, slew_ps, load_ff):
        return self.delay_surface.value(slew_ps, load_ff)

    def slew(self, slew_ps, load_ff):
        return self.slew_surface.value(slew_ps, load_ff)

    def effort_delay(self, slew_ps, load_ff):
        """tau (g h + p), less the dip, plus the slew term, which equals delay() once g and p are set."""
        effort = replace(self.delay_surface, intercept=self.tau_ps * self.p,
                         resistance=self.tau_ps * self.g / self.pin_cap_ff)
        return effort.value(slew_ps, load_ff)


COLUMNS = tuple(f.name for f in fields(EdgeModel))
TEXT_COLUMNS = ("cell", "pin", "output", "when", "sense", "edge", "klass")


def reference_row(slews, reference, label):
    """Index of the reference slew on an arc's slew axis."""
    for index, slew in enumerate(slews):
        if math.isclose(slew, reference, rel_tol=1e-6):
            return index
    raise FitError(f"{label}: reference slew {reference:.4g} ps is not on the slew axis")


def fit_arc(record, timing, reference_ps, time_ps, cap_ff):
    """Both output edges of one timing arc; index values are scaled to ps and fF."""
    slews = [s * time_ps for s in timing["index_1"]]
    loads = [c * cap_ff for c in timing["index_2"]]
    pins = {pin["name"]: pin for pin in record["inputs"]}
    pin = pins[timing["related_pin"]]
    pin_cap = max(pin["rise_capacitance"], pin["fall_capacitance"]) * cap_ff
    klass = arc_class(timing, record["timing"])
    when = timing.get("when") or ""
    label = f"{record['name']} {timing['related_pin']} to {timing['output']}" + (f" ({when})" if when else "")
    models = []
    for edge in EDGES:
        delay = np.asarray(timing[f"cell_{edge}"], float) * time_ps
        slew = np.asarray(timing[f"{edge}_transition"], float) * time_ps
        # Hold the delay line's dip, which the reference row gives
        timed = fit_surface(slews, loads, delay, reference_ps, f"{label} {edge} delay", True)
        slewed = fit_surface(slews, loads, slew, reference_ps, f"{label} {edge} slew", False)
        term, slew_term = timed.term, slewed.term
        models.append(EdgeModel(
            record["name"], timing["related_pin"], timing["output"], when, timing["timing_sense"], edge, klass,
            timed.intercept, timed.resistance, term.slope, term.bend, term.bend_load, term.power, term.fade,
            term.exponent, term.second, term.second_load, timed.dip, timed.dip_load, slewed.intercept,
            slewed.resistance, slew_term.slope, slew_term.bend, slew_term.bend_load, slew_term.power,
            slew_term.fade, slew_term.exponent, slew_term.second, slew_term.second_load, reference_ps, pin_cap))
    return models


def tau(models, flavour):
    """tau from INVx1: the mean of its rise and fall delay slopes against electrical effort."""
    cell = REFERENCE_CELL.format(flavour=flavour)
    found = [model for model in models if model.cell == cell]
    if sorted(model.edge for model in found) != sorted(EDGES):
        raise FitError(f"no fit of {cell} on both edges, so there is no tau for the {flavour} flavour: "
                       f"characterise {cell} with the other cells")
    return sum(model.resistance_kohm * model.pin_cap_ff for model in found) / len(found)


def add_effort(models, tau_ps):
    """g and p per arc and edge, and their rise and fall mean per input."""
    if not tau_ps > 0:
        raise FitError(f"tau {tau_ps:.4g} ps is not positive")
    for model in models:
        model.tau_ps = tau_ps
        model.g = model.resistance_kohm * model.pin_cap_ff / tau_ps
        model.p = model.intrinsic_ps / tau_ps
    inputs = {}
    for model in models:
        inputs.setdefault((model.cell, model.pin, model.output), []).append(model)
    for group in inputs.values():
        g_mean = sum(model.g for model in group) / len(group)
        p_mean = sum(model.p for model in group) / len(group)
        for model in group:
            model.g_mean, model.p_mean = g_mean, p_mean
    return models


def fit_records(records, reference_ps, flavour, time_ps=1.0, cap_ff=1.0):
    """Every arc and edge of the written cells of one flavour, with tau from its INVx1."""
    models = []
    for record in records:
        for timing in record["timing"]:
            models += fit_arc(record, timing, reference_ps, time_ps, cap_ff)
    return add_effort(models, tau(models, flavour))


# Fitting window

def window_errors(records, reference_ps, largest_slew, plain=False, time_ps=1.0, cap_ff=1.0):
    """Fit each table on its slews up to largest_slew (None for all) and judge it on every point.

    Returns, for delay and for slew, the worst error over the arc bound and where it lies.
    """
    worst = {}
    for record in records:
        for timing in record["timing"]:
            slews = np.asarray(timing["index_1"], float) * time_ps
            loads = np.asarray(timing["index_2"], float) * cap_ff
            kept = slews <= (np.inf if largest_slew is None else largest_slew * (1 + 1e-9))
            for quantity, pattern, hold in (("delay", "cell_{}", True), ("slew", "{}_transition", False)):
                for edge in EDGES:
                    table = np.asarray(timing[pattern.format(edge)], float) * time_ps
                    label = f"{record['name']} {timing['related_pin']} {edge} {quantity}"
                    fitted = fit_surface(slews[kept], loads, table[kept], reference_ps, label, hold, plain)
                    slew_grid, load_grid = np.meshgrid(slews, loads, indexing="ij")
                    model = fitted.value(slew_grid, load_grid)
                    ratio = np.abs(model - table) / np.maximum(np.abs(table) * BOUND_PCT / 100, BOUND_PS)
                    index = np.unravel_index(np.argmax(ratio), ratio.shape)
                    if ratio[index] > worst.get(quantity, (-1.0,))[0]:
                        worst[quantity] = (float(ratio[index]), label, float(slews[index[0]]),
                                           float(loads[index[1]]))
    return worst


# Models file

def write_models(models, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for model in models:
            writer.writerow([getattr(model, name) if name in TEXT_COLUMNS else repr(float(getattr(model, name)))
                             for name in COLUMNS])


def read_models(path):
    """Read a models file back, refusing a missing column, an unreadable number or a bad edge or class."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing: run make models")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise FitError(f"{path}: header {header} is not {list(COLUMNS)}")
        models = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise FitError(f"{path} line {number}: {len(row)} fields, expected {len(COLUMNS)}")
            values = {}
            for name, text in zip(COLUMNS, row):
                if name in TEXT_COLUMNS:
                    values[name] = text
                    continue
                try:
                    values[name] = float(text)
                except ValueError:
                    raise FitError(f"{path} line {number}: {name} {text!r} is not a number") from None
                if not math.isfinite(values[name]):
                    raise FitError(f"{path} line {number}: {name} is not finite")
            if values["edge"] not in EDGES or values["klass"] not in CLASSES:
                raise FitError(f"{path} line {number}: edge {values['edge']!r} or class {values['klass']!r} unknown")
            if values["sense"] not in logic.SENSES:
                raise FitError(f"{path} line {number}: timing sense {values['sense']!r} unknown")
            models.append(EdgeModel(**values))
    if not models:
        raise FitError(f"{path} holds no model")
    return models
