# Pin capacitance against real fanout

from . import characterise as flow
from . import decks, operating
from .measure import Section, run_jobs

FANOUT = 4
FANOUT_PCT = 3.0
# Pins whose whole-swing charge exceeds this ratio need the fanout run to back the written value
SWING_RATIO = 1.35
# Load on the three copies of the pin beside the next stage: one standard load, or the lightest legal load
CONDITIONS = ("standard", "light")
GATED = "light"
COLUMNS = ("cell", "pin", "edge", "side_state", "ratio", "fanout", "capacitance_ff", "condition", "side_load_ff",
           "real_ps", "capacitor_ps", "driver_error_pct", "real_slew_ps", "capacitor_slew_ps", "real_next_ps",
           "capacitor_next_ps", "error_pct", "gated", "input_slew_ps")


def chosen_pins(cell, pins):
    """INVx1's pin always, and every pin and edge whose whole-swing ratio exceeds the limit."""
    reference = cell.startswith("INVx1_")
    return [row for row in pins.values() if reference or row["ratio"] > SWING_RATIO]


def load_lines(bench, arc, count, side_name="cside", next_name="cstd"):
    """count copies of the load cell with the arc's pin on net y and its side inputs tied.

    Copy 0 is the next stage: its arc output carries next_name and its other outputs are open, as in the
    run of that stage alone. The other copies carry side_name on every output.
    """
    lines = []
    for copy in range(count):
        nodes = {"VDD": "vdd", "VSS": "vss"}
        for pin in bench.inputs:
            if pin == arc.pin:
                nodes[pin] = "y"
            else:
                nodes[pin] = "vdd" if arc.levels[pin] else "vss"
        for pin in bench.outputs:
            nodes[pin] = f"fan{copy}_{decks.node(pin)}"
            if copy:
                lines.append(f"cfan{copy}_{decks.node(pin)} {nodes[pin]} 0 '{side_name}'")
            elif pin == arc.output:
                lines.append(f"cfan{copy}_{decks.node(pin)} {nodes[pin]} 0 '{next_name}'")
        lines.append(f"xfan{copy} {' '.join(nodes[p] for p in bench.ports)} {bench.cell}")
    return lines


def driver_run(driver_arc, edge):
    """The run of the driver whose output makes the edge."""
    made = dict(zip(decks.INPUT_EDGES, decks.output_edges(driver_arc.sense)))
    return decks.RUNS[next(input_edge for input_edge, output_edge in made.items() if output_edge == edge)]


def check(ctx, logics, pins, ref, light_loads):
    """INVx1 driving four real copies of a pin against the same INVx1 driving four times the written
    capacitance, per edge, with the next stage's delay behind each.

    One copy is the next stage, on one standard load. The other three carry one standard load or the
    lightest legal load (light_loads, the first load index in farads of each cell). On the capacitor side
    the next stage is run alone from the kit's edge at the slew that the capacitor gave.
    """
    plain = ctx.bench(ctx.reference_cell)
    driver_arc = logics[ctx.reference_cell].arcs[0]
    slew = ref["reference_slew_ps"] * flow.PICO
    cstd = ref["standard_load_ff"] * flow.FEMTO
    params, sources = decks.input_sources(plain)
    load_params, wire = decks.output_loads(plain)
    jobs, plans = [], []
    for cell, rows in pins.items():
        bench = ctx.bench(cell)
        driver = ctx.bench(ctx.reference_cell, also=[cell])
        arcs = {(arc.pin, arc.when or "-"): arc for arc in logics[cell].arcs}
        sides = {"standard": cstd, "light": light_loads[cell]}
        for row in chosen_pins(cell, rows):
            arc = arcs[(row["pin"], row["side_state"])]
            follow = (f"fan0_{decks.node(arc.output)}", arc.sense)
            tag = f"{cell}_{row['pin']}_{row['edge']}"
            label = f"{cell} {row['pin']} {row['edge']} fanout {FANOUT}"
            farads = row["cap_ff"] * flow.FEMTO * FANOUT
            # The real pins' cells share the driver's supply
            for condition in CONDITIONS:
                real = Section(decks.arc_section("@SID@", driver, driver_arc, [(slew, 0.0)], flow.TIME_STEP,
                                                 flow.LARGEST_STEP, follow=follow),
                               decks.arc_fields(driver.outputs) + decks.NEXT_FIELDS, f"{label} {condition}",
                               [condition], operating.arc_check(driver, driver_arc, [condition], 1 + FANOUT))
                extra = "\n".join(load_lines(bench, arc, FANOUT))
                extra += f"\n.param cstd={cstd:.6g} cside={sides[condition]:.6g}"
                jobs.append(ctx.job(f"{tag}_{condition}_fanout", "arc.sp", driver, [real],
                                    params + "\n" + load_params, sources, wire + "\n" + extra))
            lumped = Section(decks.arc_section("@SID@", driver, driver_arc, [(slew, farads)], flow.TIME_STEP,
                                               flow.LARGEST_STEP), decks.arc_fields(plain.outputs),
                             label + " capacitor", ["capacitor"], operating.arc_check(plain, driver_arc, ["capacitor"]))
            jobs.append(ctx.job(f"{tag}_capacitor", "arc.sp", plain, [lumped], params + "\n" + load_params,
                                sources, wire))
            plans.append((row, arc, sides))
    results = run_jobs(jobs, ctx.build)
    step = len(CONDITIONS) + 1

    # Run each next stage alone from the kit's edge at the slew of its capacitor run
    follow_jobs, capacitors = [], []
    for number, (row, arc, _) in enumerate(plans):
        lumped = flow.arc_values(results[step * number + len(CONDITIONS)][0][0], driver_arc, ctx.thresholds,
                                 flow.PICO)
        capacitors.append(lumped)
        bench = ctx.bench(row["cell"])
        cell_params, cell_sources = decks.input_sources(bench)
        cell_load_params, cell_wire = decks.output_loads(bench)
        edge_slew = lumped[f"{row['edge']}_transition"] * flow.PICO
        alone = Section(decks.arc_section("@SID@", bench, arc, [(edge_slew, cstd)], flow.TIME_STEP,
                                          flow.LARGEST_STEP), decks.arc_fields(bench.outputs),
                        f"{row['cell']} {row['pin']} {row['edge']} next stage alone", ["alone"],
                        operating.arc_check(bench, arc, ["alone"]))
        follow_jobs.append(ctx.job(f"{row['cell']}_{row['pin']}_{row['edge']}_next_alone", "arc.sp", bench, [alone],
                                   cell_params + "\n" + cell_load_params, cell_sources, cell_wire))
    alone_results = run_jobs(follow_jobs, ctx.build)

    found = []
    for number, ((row, arc, sides), lumped) in enumerate(zip(plans, capacitors)):
        alone = dict(zip(decks.ARC_FIELDS, alone_results[number][0][0]))
        capacitor_next = alone[f"delay_{decks.RUNS[row['edge']]}"] / flow.PICO
        # The loads' input edge is the driver's output edge
        name = f"cell_{row['edge']}"
        for index, condition in enumerate(CONDITIONS):
            measured = results[step * number + index][0][0]
            real = flow.arc_values(measured, driver_arc, ctx.thresholds, flow.PICO)
            following = dict(zip(decks.NEXT_FIELDS, measured[-len(decks.NEXT_FIELDS):]))
            real_next = following[f"next_{driver_run(driver_arc, row['edge'])}"] / flow.PICO
            both_real = real[name] + real_next
            both_capacitor = lumped[name] + capacitor_next
            found.append({"cell": row["cell"], "pin": row["pin"], "edge": row["edge"],
                          "side_state": row["side_state"], "ratio": row["ratio"], "fanout": FANOUT,
                          "capacitance_ff": row["cap_ff"], "condition": condition,
                          "side_load_ff": sides[condition] / flow.FEMTO,
                          "real_ps": real[name], "capacitor_ps": lumped[name],
                          "driver_error_pct": 100 * (lumped[name] - real[name]) / real[name],
                          "real_slew_ps": real[f"{row['edge']}_transition"],
                          "capacitor_slew_ps": lumped[f"{row['edge']}_transition"],
                          "real_next_ps": real_next, "capacitor_next_ps": capacitor_next,
                          "error_pct": 100 * (both_capacitor - both_real) / both_real,
                          "gated": "yes" if condition == GATED else "no",
                          "input_slew_ps": ref["reference_slew_ps"]})
    return found


def misses(rows):
    return [row for row in rows if row["gated"] == "yes" and abs(row["error_pct"]) > FANOUT_PCT]
