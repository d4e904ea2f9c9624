# Effort model prediction of a path

from . import characterise as flow
from .cases import PathError, stage_pins


def pin_capacitance(views, cell, pin, edge):
    """Written capacitance of an input pin for an input edge, in fF."""
    record = views.records[cell]
    scale = views.facts[flow.flavour_of(cell)].cap_scale / flow.FEMTO
    for entry in record["inputs"]:
        if entry["name"] == pin:
            return entry[f"{edge}_capacitance"] * scale
    raise PathError(f"{cell} has no written input {pin}")


def predict(plan, views):
    """Stage by stage from the case's input slew, each stage's predicted output slew driving the next.

    A stage's delay and output slew are both taken at the written pin capacitance of its loads, as
    OpenSTA takes them.
    """
    slew = plan.case.input_slew_ps
    arrival = 0.0
    found = []
    for number, (stage, arc, edge) in enumerate(zip(plan.case.stages, plan.arcs, plan.edges), 1):
        model = views.models[(arc.cell, arc.pin, arc.output, arc.when or "", edge)]
        pins = stage_pins(plan.case, number)
        load = stage.wire_ff + sum(pin_capacitance(views, cell, pin, edge) for cell, pin in pins)
        delay = float(model.effort_delay(slew, load))
        arrival += delay
        slew = float(model.slew(slew, load))
        found.append({"arrival_ps": arrival, "slew_ps": slew, "load_ff": load, "klass": model.klass})
    return found
