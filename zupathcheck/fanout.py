# Pin capacitance against real fanout

from . import characterise as flow
from . import decks, operating
from .measure import Section, run_jobs

FANOUT = 4
FANOUT_PCT = 3.0
# Pins whose whole-swing charge exceeds this ratio need the fanout run to back the written value
SWING_RATIO = 1.35
COLUMNS = ("cell", "pin", "edge", "side_state", "ratio", "fanout", "capacitance_ff", "real_ps", "capacitor_ps",
           "error_pct", "input_slew_ps", "real_slew_ps")


def chosen_pins(cell, pins):
    """INVx1's pin always, and every pin and edge whose whole-swing ratio exceeds the limit."""
    reference = cell.startswith("INVx1_")
    return [row for row in pins.values() if reference or row["ratio"] > SWING_RATIO]


def load_lines(bench, arc, count, cstd_name="cstd"):
    """count copies of the load cell with the arc's pin on net y and its side inputs tied."""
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
            lines.append(f"cfan{copy}_{decks.node(pin)} {nodes[pin]} 0 '{cstd_name}'")
        lines.append(f"xfan{copy} {' '.join(nodes[p] for p in bench.ports)} {bench.cell}")
    return lines


def check(ctx, logics, pins, ref):
    """INVx1 driving real pins against the same INVx1 driving the written capacitance, per edge."""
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
        for row in chosen_pins(cell, rows):
            arc = arcs[(row["pin"], row["side_state"])]
            farads = row["cap_ff"] * flow.FEMTO * FANOUT
            label = f"{cell} {row['pin']} {row['edge']} fanout {FANOUT}"
            # The real pins' cells share the driver's supply
            real = Section(decks.arc_section("@SID@", driver, driver_arc, [(slew, 0.0)], flow.TIME_STEP,
                                             flow.LARGEST_STEP), decks.arc_fields(driver.outputs), label + " real",
                           ["real"], operating.arc_check(driver, driver_arc, ["real"], 1 + FANOUT))
            lumped = Section(decks.arc_section("@SID@", driver, driver_arc, [(slew, farads)], flow.TIME_STEP,
                                               flow.LARGEST_STEP), decks.arc_fields(plain.outputs),
                             label + " capacitor", ["capacitor"], operating.arc_check(plain, driver_arc, ["capacitor"]))
            extra = "\n".join(load_lines(bench, arc, FANOUT)) + f"\n.param cstd={cstd:.6g}"
            jobs.append(ctx.job(f"{cell}_{row['pin']}_{row['edge']}_fanout", "arc.sp", driver, [real],
                                params + "\n" + load_params, sources, wire + "\n" + extra))
            jobs.append(ctx.job(f"{cell}_{row['pin']}_{row['edge']}_capacitor", "arc.sp", plain, [lumped],
                                params + "\n" + load_params, sources, wire))
            plans.append(row)
    results = run_jobs(jobs, ctx.build)
    found = []
    for number, row in enumerate(plans):
        real = flow.arc_values(results[2 * number][0][0], driver_arc, ctx.thresholds, flow.PICO)
        lumped = flow.arc_values(results[2 * number + 1][0][0], driver_arc, ctx.thresholds, flow.PICO)
        # The loads' input edge is the driver's output edge
        name = f"cell_{row['edge']}"
        found.append({"cell": row["cell"], "pin": row["pin"], "edge": row["edge"],
                      "side_state": row["side_state"], "ratio": row["ratio"], "fanout": FANOUT,
                      "capacitance_ff": row["cap_ff"], "real_ps": real[name], "capacitor_ps": lumped[name],
                      "error_pct": 100 * (lumped[name] - real[name]) / real[name],
                      "input_slew_ps": ref["reference_slew_ps"],
                      "real_slew_ps": real[f"{row['edge']}_transition"]})
    return found


def misses(rows):
    return [row for row in rows if abs(row["error_pct"]) > FANOUT_PCT]
