#!/usr/bin/env python3
# Path case generator

import itertools
import json
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from zupathcheck import kit  # noqa: E402

# Each set gives its file prefix, seed, count and the flavours its stages are drawn from. A set of
# one flavour enters every arc on both edges, and a mixed case holds every flavour along its chain.
SETS = (("gen_", 20261220, 20, ("R",)),
        ("gen_l_", 20261221, 14, ("L",)),
        ("gen_sl_", 20261222, 14, ("SL",)),
        ("gen_mix_", 20261223, 6, ("R", "L", "SL")))
FLAVOURS = ("R", "L", "SL")
STAGES = (4, 8)
FANOUT = (1, 4)
CORNER = "tt"
# Share of stages whose whole load is the largest that keeps the design rules
LARGEST_LOAD = 0.15
# Share of max_transition that a stage's output edge may reach on the project's tables from a
# max_transition input edge. The real edge into real pins runs longer than the table's into a
# capacitor, and a case past max_transition is refused. The cases name no corner yet, so the TT
# tables alone set the limit.
EDGE_SHARE = 0.8
FOLDER = Path(__file__).resolve().parent
BUILD = FOLDER.parents[1] / "build"

# Cell functions by kind, from which the generator finds every sensitising side state and its sense
FUNCTIONS = {
    "INVx1": (("A",), lambda a: not a),
    "BUFx8": (("A",), lambda a: a),
    "OAI21xp5": (("A1", "A2", "B"), lambda a1, a2, b: not ((a1 or a2) and b)),
    "AOI22xp5": (("A1", "A2", "B1", "B2"), lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2))),
    "XNOR2xp5": (("A", "B"), lambda a, b: a == b),
    "MAJx2": (("A", "B", "C"), lambda a, b, c: a + b + c >= 2),
}


def cell_name(kind, flavour):
    return f"{kind}_ASAP7_75t_{flavour}"


def side_states(kind):
    """Each (pin, side state, inverting) of a cell kind, by the Boolean difference of its function."""
    pins, function = FUNCTIONS[kind]
    found = []
    for pin in pins:
        others = [name for name in pins if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            sides = dict(zip(others, values))
            low = bool(function(**{k.lower(): v for k, v in {**sides, pin: 0}.items()}))
            high = bool(function(**{k.lower(): v for k, v in {**sides, pin: 1}.items()}))
            if low != high:
                found.append((pin, sides, low))
    return found


def table(values):
    return "{" + ", ".join(f"{key} = {value}" for key, value in values.items()) + "}"


def log_uniform(draw, low, high):
    return math.exp(draw.uniform(math.log(low), math.log(high)))


def transition_limit(timing, limit):
    """The largest load at which both output edges of an arc stay within limit from its last slew."""
    loads = timing["index_2"]
    edges = [max(rise, fall) for rise, fall in zip(timing["rise_transition"][-1], timing["fall_transition"][-1])]
    if edges[0] > limit:
        return loads[0]
    for low, high, low_edge, high_edge in zip(loads, loads[1:], edges, edges[1:]):
        if high_edge > limit:
            return low + (high - low) * (limit - low_edge) / (high_edge - low_edge)
    return loads[-1]


def load_limits(records, flow_home):
    """The largest whole load of each arc's output that keeps max_capacitance and keeps its output edge
    within EDGE_SHARE of max_transition, in fF, keyed by (cell, pin, sides)."""
    limits = {}
    for cell, record in records.items():
        flavour = cell.rsplit("_", 1)[1]
        share = EDGE_SHARE * kit.max_transition(flow_home, flavour, CORNER)
        capacitance = kit.max_capacitance(flow_home, flavour, CORNER, cell)
        for timing in record["timing"]:
            sides = {name.lstrip("!"): int(not name.startswith("!"))
                     for name in (timing.get("when") or "").replace(" ", "").split("*") if name}
            limits[key((cell, timing["related_pin"], sides))] = min(capacitance[timing["output"]],
                                                                   transition_limit(timing, share))
    return limits


def pin_load(records, cell, pin, shipped):
    """The larger of the written and the shipped capacitance of a pin, in fF. The shipped pins are the
    larger (0.62 fF against 0.248 fF for INVx1_R), and a case must keep max_capacitance on the shipped
    Liberty too, and in a build that does not write the cell, where its pin counts at that value."""
    (entry,) = [entry for entry in records[cell]["inputs"] if entry["name"] == pin]
    return max(entry["rise_capacitance"], entry["fall_capacitance"], shipped[(cell, pin)])


def shipped_pins(records, flow_home):
    """The shipped capacitance of every input pin of the cells, in fF."""
    found = {}
    for cell in records:
        flavour = cell.rsplit("_", 1)[1]
        scale = kit.header_facts(flow_home, flavour, CORNER).cap_scale / 1e-15
        for pin, value in kit.input_capacitance(flow_home, flavour, CORNER, cell).items():
            found[(cell, pin)] = value * scale
    return found


def make_case(draw, prefix, seed, number, flavours, missing, records, limits, shipped, slew, edge):
    """One case; each stage enters an arc on an edge from missing while any is left for that edge.

    With more than one flavour, the stages take every flavour in a drawn order, and each fanout cell
    a drawn flavour.
    """
    count = draw.randint(*STAGES)
    lines = [f"# Generated by tests/cases/generate.py (seed {seed}, case {number}); run it again to change",
             f'name = "{prefix}{number:02d}"', f"input_slew_ps = {slew:.1f}", f'input_edge = "{edge}"']
    order = [flavours[index % len(flavours)] for index in range(count)]
    if len(flavours) > 1:
        draw.shuffle(order)
    arcs = [arc for flavour in flavours for arc in ALL_ARCS[flavour]]
    stages, seen = [], []
    for index in range(count):
        choices = ALL_ARCS[order[index]]
        wanted = [arc for arc in choices if (key(arc), edge) in missing]
        cell, pin, sides = draw.choice(wanted or choices)
        missing.discard((key((cell, pin, sides)), edge))
        stages.append((cell, pin, sides, edge))
        if key((cell, pin, sides)) in INVERTING:
            edge = "fall" if edge == "rise" else "rise"
    for index, (cell, pin, sides, edge) in enumerate(stages):
        pins = draw.randint(*FANOUT)
        extra = pins - (index < count - 1)
        fanout = [draw.choice(arcs) for _ in range(extra)]
        loaded = [(c, p) for c, p, _ in fanout] + ([stages[index + 1][:2]] if index < count - 1 else [])
        room = limits[key((cell, pin, sides))] - sum(pin_load(records, c, p, shipped) for c, p in loaded)
        if room <= 0:
            sys.exit(f"generate.py: {prefix}{number:02d} stage {index + 1}: {len(loaded)} pins leave no room "
                     f"for a wire on {cell}")
        largest = (cell, "largest") in missing or draw.random() < LARGEST_LOAD
        missing.discard((cell, "largest"))
        first = records[cell]["timing"][0]["index_2"][0]
        wire = room if largest else log_uniform(draw, min(first, room), room)
        lines += ["", "[[stage]]", f'cell = "{cell}"', f'input = "{pin}"', f"sides = {table(sides)}",
                  f"wire_ff = {math.floor(wire * 1000) / 1000:.3f}",
                  "fanout = [" + ", ".join(f'{{cell = "{c}", pin = "{p}", sides = {table(s)}}}'
                                           for c, p, s in fanout) + "]"]
        seen.append((*key((cell, pin, sides)), edge, pins, largest))
    return "\n".join(lines) + "\n", seen


def key(arc):
    cell, pin, sides = arc
    return cell, pin, tuple(sorted(sides.items()))


ALL_ARCS = {flavour: [(cell_name(kind, flavour), pin, sides) for kind in FUNCTIONS
                      for pin, sides, _ in side_states(kind)] for flavour in FLAVOURS}
INVERTING = {key((cell_name(kind, flavour), pin, sides)) for flavour in FLAVOURS for kind in FUNCTIONS
             for pin, sides, inverting in side_states(kind) if inverting}


def write_set(folder, prefix, seed, count, flavours, records, limits, shipped, slews):
    """The cases of one set, checked for the conditions of a set of one flavour."""
    draw = random.Random(seed)
    cells = set_cells(flavours)
    arcs = [arc for flavour in flavours for arc in ALL_ARCS[flavour]]

    # Enter every arc on both edges and let every cell drive its largest legal load once
    missing = {(key(arc), edge) for arc in arcs for edge in ("rise", "fall")}
    missing |= {(cell, "largest") for cell in cells}
    for old in folder.glob(f"{prefix}[0-9]*.toml"):
        old.unlink()
    seen = []
    for number in range(1, count + 1):
        slew = slews[0] if number == 1 else slews[-1] if number == 2 else log_uniform(draw, slews[0], slews[-1])
        edge = "rise" if number % 2 else "fall"
        text, found = make_case(draw, prefix, seed, number, flavours, missing, records, limits, shipped, slew,
                                 edge)
        (folder / f"{prefix}{number:02d}.toml").write_text(text)
        seen += found
        print(f"generate.py: wrote {prefix}{number:02d}.toml with {len(found)} stages")
    if len(flavours) > 1:
        return []

    # Refuse a set of cases that misses a required condition
    entered = {(cell, pin, sides, edge) for cell, pin, sides, edge, _, _ in seen}
    wanted = {(*key(arc), edge) for arc in arcs for edge in ("rise", "fall")}
    problems = [f"{prefix}: arc {item} never entered" for item in sorted(wanted - entered)]
    problems += [f"{prefix}: fanout {number} never used" for number in range(FANOUT[0], FANOUT[1] + 1)
                 if number not in {item[4] for item in seen}]
    problems += [f"{prefix}: {cell} never drives its largest legal load" for cell in cells
                 if not any(item[0] == cell and item[5] for item in seen)]
    return problems


def set_cells(flavours):
    return [cell_name(kind, flavour) for flavour in flavours for kind in FUNCTIONS]


def main(folder=FOLDER, build=BUILD, sets=SETS):
    _, flow_home = kit.kit_roots()
    records = {}
    for cell in sorted({cell for _, _, _, flavours in sets for cell in set_cells(flavours)}):
        path = build / "cells" / CORNER / f"{cell}.json"
        if not path.is_file():
            sys.exit(f"generate.py: {path} is missing: build the library (make lib) first")
        records[cell] = json.loads(path.read_text())
    limits = load_limits(records, flow_home)
    shipped = shipped_pins(records, flow_home)
    problems = []
    for prefix, seed, count, flavours in sets:
        slews = kit.cell_grid(flow_home, flavours[0], CORNER, cell_name("INVx1", flavours[0]))[0]
        problems += write_set(folder, prefix, seed, count, flavours, records, limits, shipped, slews)
    if problems:
        sys.exit("generate.py: " + "; ".join(problems))


if __name__ == "__main__":
    main()
