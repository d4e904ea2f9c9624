# Checks on the built models

import csv
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from zupathcheck import characterise as flow
from zupathcheck import fit, playback

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PENDING = ROOT / "signoff" / "pending"
CORNER = "tt"
FLAVOUR = "R"
# A second simulation must land this close to the figure it checks
HAND_PCT = 3.0
SLOPE_PCT = 5.0
SLOPE_STEP_PS = 10.0


def need(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make models first")
    return path


def models():
    return fit.read_models(need(BUILD / "models" / CORNER / f"{FLAVOUR}.csv"))


def read_csv(path):
    with open(need(path), newline="") as handle:
        return list(csv.DictReader(handle))


def written_arcs():
    found = set()
    for path in sorted((BUILD / "cells" / CORNER).glob(f"*_{FLAVOUR}.json")):
        record = json.loads(path.read_text())
        for timing in record["timing"]:
            found.add((record["name"], timing["related_pin"], timing["output"], timing.get("when") or ""))
    if not found:
        pytest.fail("no written cell under build/cells: run make first")
    return found


def pending_key(cell, pin, when):
    return f"plan:models:{cell}/{pin}/{when.replace(' ', '') or '-'}"


def model(cell, pin, when, edge):
    found = [m for m in models() if (m.cell, m.pin, m.when, m.edge) == (cell, pin, when, edge)]
    if len(found) != 1:
        pytest.fail(f"{cell} {pin} ({when}) {edge}: {len(found)} models, expected one")
    return found[0]


# Coverage and gate

def test_every_written_arc_is_modelled_or_listed():
    modelled = {m.arc_key for m in models()}
    left_out = {(r["cell"], r["pin"], r["output"], r["when"])
                for r in read_csv(BUILD / "models" / CORNER / f"{FLAVOUR}_left_out.csv")}
    edges = {}
    for m in models():
        edges.setdefault(m.arc_key, []).append(m.edge)
    print(f"{len(modelled)} arcs modelled, {len(left_out)} left out")
    assert all(sorted(found) == ["fall", "rise"] for found in edges.values())
    assert written_arcs() == modelled | left_out
    assert not modelled & left_out

    # Each arc left out or kept out of the effort model stands on the list, and no other modelled arc does
    keys = {line.split(None, 1)[0] for line in PENDING.read_text().splitlines()
            if line.startswith("plan:models:")}
    kept_out = {(r["cell"], r["pin"], r["output"], r["when"]) for r in read_csv(BUILD / "report" / "kept_out.csv")}
    print(f"{len(kept_out)} arcs kept out of the effort model by the report")
    wanted = {pending_key(cell, pin, when) for cell, pin, _, when in left_out | kept_out}
    assert wanted <= keys, f"left out but not on the list: {sorted(wanted - keys)}"
    stale = {pending_key(cell, pin, when) for cell, pin, _, when in modelled} & keys - wanted
    assert not stale, f"on the list but modelled: {sorted(stale)}"


def test_every_modelled_arc_lands_within_its_bound_at_unseen_points():
    rows = read_csv(BUILD / "report" / "playback" / f"{CORNER}_{FLAVOUR}.csv")
    records = {path.stem: json.loads(path.read_text())
               for path in sorted((BUILD / "cells" / CORNER).glob(f"*_{FLAVOUR}.json"))}
    checked, misses, worst = 0, [], {}
    for m in models():
        timing = [t for t in records[m.cell]["timing"]
                  if (t["related_pin"], t["output"], t.get("when") or "") == (m.pin, m.output, m.when)][0]
        mine = [r for r in rows if (r["cell"], r["pin"], r["output"], r["when"], r["edge"]) == m.arc_key + (m.edge,)]
        assert len(mine) == 2 * len(playback.points(timing)), f"{m.label} {m.edge}: playback incomplete"
        pct, ps = fit.class_bound(m.klass)
        for r in mine:
            slew, load, simulated = float(r["slew_ps"]), float(r["load_ff"]), float(r["ngspice_ps"])
            predicted = float(m.delay(slew, load) if r["quantity"] == "delay" else m.slew(slew, load))
            # The report must come from this models file
            assert predicted == pytest.approx(float(r["model_ps"]), rel=1e-5, abs=1e-5)
            ratio = abs(predicted - simulated) / fit.bound(pct, ps, simulated)
            if ratio > worst.get(m.klass, (0, None))[0]:
                worst[m.klass] = (ratio, r)
            if not playback.within(predicted, simulated, pct, ps):
                misses.append(f"{m.label} {m.edge} {r['quantity']} at {slew:.4g} ps {load:.4g} fF")
            checked += 1
    for klass, (ratio, r) in sorted(worst.items()):
        print(f"{klass}: worst {r['quantity']} {float(r['error_pct']):+.2f}% ({float(r['error_ps']):+.2f} ps), "
              f"{ratio:.2f} of its bound")
    print(f"{checked} playback values checked")
    assert not misses, misses


# Linear library in OpenSTA

def sta_arrivals(library, cell, slew, load, tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text(f"module top (a, y);\n  input a;\n  output y;\n  {cell} u1 (.A(a), .Y(y));\nendmodule\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "sta" / "linear_arrival.tcl")],
                          capture_output=True, text=True, timeout=120,
                          env={**os.environ, "LIBERTY": str(library), "NETLIST": str(netlist), "TOP": "top",
                               "SLEW": f"{slew}", "LOAD": f"{load}"})
    output = done.stdout + done.stderr
    print(output[-2000:])
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), "OpenSTA warned or failed"
    arrivals = [float(value) for value in re.findall(r"^\s*([\d.]+)\s+data arrival time", output, re.MULTILINE)]
    assert len(arrivals) == 2, f"expected a rise and a fall arrival, found {arrivals}"
    return dict(zip(("rise", "fall"), arrivals))


def test_opensta_reads_the_linear_library_as_intrinsic_plus_resistance_times_load(tmp_path):
    library = need(BUILD / "lib" / CORNER / f"zupathcheck_asap7_{FLAVOUR}_{CORNER}_linear.lib")
    cell = f"INVx1_ASAP7_75t_{FLAVOUR}"
    load = 3.0
    arrivals = sta_arrivals(library, cell, 20.0, load, tmp_path)
    for edge in ("rise", "fall"):
        m = model(cell, "A", "", edge)
        formula = m.intrinsic_ps + m.resistance_kohm * load
        print(f"{edge}: OpenSTA {arrivals[edge]:.4f} ps, intrinsic plus resistance times load {formula:.4f} ps")
        assert arrivals[edge] == pytest.approx(formula, abs=0.001)
        other = model(cell, "A", "", "fall" if edge == "rise" else "rise")
        assert arrivals[edge] != pytest.approx(other.intrinsic_ps + other.resistance_kohm * load, abs=0.05)


# Second simulations of the reported figures

def direct(cell, pin, when, points):
    """Fresh ngspice runs of one arc at (slew ps, load fF) points, in ps."""
    ctx = flow.context(BUILD, CORNER, FLAVOUR, [cell])
    time_ps = ctx.facts.time_scale / flow.PICO
    cap_ff = ctx.facts.cap_scale / flow.FEMTO
    logic = flow.truth_tables(ctx, [cell])[cell]
    arc = [a for a in logic.arcs if a.pin == pin and (a.when or "") == when]
    assert len(arc) == 1, f"{cell} {pin} ({when}): no single arc"
    library_points = [(slew / time_ps, load / cap_ff) for slew, load in points]
    values = flow.measure_arcs(ctx, [(arc[0], library_points)], "handcheck")[0]
    return [{name: value * time_ps for name, value in values[point].items()} for point in library_points]


def within_pct(value, reference, pct):
    return abs(value - reference) <= abs(reference) * pct / 100


def test_tau_against_inverter_fall_delay_at_fanout_four():
    cell = f"INVx1_ASAP7_75t_{FLAVOUR}"
    fall, rise = model(cell, "A", "", "fall"), model(cell, "A", "", "rise")
    load = 4 * fall.pin_cap_ff
    (simulated,) = direct(cell, "A", "", [(fall.reference_slew_ps, load)])
    delay = simulated["cell_fall"]

    # tau (4 g + p), less the dip at the load, worked out from the figures
    def effort(edge):
        return edge.tau_ps * (4 * edge.g + edge.p) - edge.dip_ps * math.exp(-load / edge.dip_load_ff)

    predicted, swapped = effort(fall), effort(rise)
    print(f"INVx1 fall at h = 4: ngspice {delay:.3f} ps, tau (4 g + p) = {fall.tau_ps:.4f} x "
          f"(4 x {fall.g:.4f} + {fall.p:.4f}) less {fall.dip_ps:.3f} x exp(-{load:.4f} / {fall.dip_load_ff:.4f}) "
          f"= {predicted:.3f} ps, rise figures {swapped:.3f} ps, tau (4 + p mean) {fall.tau_ps * (4 + fall.p_mean):.3f} ps")
    assert within_pct(predicted, delay, HAND_PCT)
    assert not within_pct(swapped, delay, HAND_PCT)
    assert not within_pct(2 * predicted, delay, HAND_PCT)


def test_g_of_oai21_input_b_against_two_direct_delays():
    cell = f"OAI21xp5_ASAP7_75t_{FLAVOUR}"
    when = "A1 * A2"
    fall, rise = model(cell, "B", when, "fall"), model(cell, "B", when, "rise")
    loads = (2.0, 6.0)
    low, high = direct(cell, "B", when, [(fall.reference_slew_ps, load) for load in loads])
    effort = (loads[1] - loads[0]) / fall.pin_cap_ff
    direct_value = (high["cell_fall"] - low["cell_fall"]) / effort / fall.tau_ps
    print(f"OAI21xp5 B ({when}) fall: g from direct runs {direct_value:.4f}, fitted {fall.g:.4f}, rise {rise.g:.4f}")
    assert within_pct(fall.g, direct_value, HAND_PCT)
    assert not within_pct(rise.g, direct_value, HAND_PCT)
    assert not within_pct(2 * fall.g, direct_value, HAND_PCT)


def test_resistance_against_two_direct_runs():
    cell = f"INVx1_ASAP7_75t_{FLAVOUR}"
    fall, rise = model(cell, "A", "", "fall"), model(cell, "A", "", "rise")
    loads = (3.0, 9.0)
    low, high = direct(cell, "A", "", [(fall.reference_slew_ps, load) for load in loads])
    direct_value = (high["cell_fall"] - low["cell_fall"]) / (loads[1] - loads[0])
    print(f"INVx1 fall_resistance: from direct runs {direct_value:.4f} kohm, fitted {fall.resistance_kohm:.4f} kohm, "
          f"rise_resistance {rise.resistance_kohm:.4f} kohm")
    assert within_pct(fall.resistance_kohm, direct_value, HAND_PCT)
    assert not within_pct(rise.resistance_kohm, direct_value, HAND_PCT)
    assert not within_pct(2 * fall.resistance_kohm, direct_value, HAND_PCT)


def slope_check():
    cell = f"OAI21xp5_ASAP7_75t_{FLAVOUR}"
    when = "!A1 * A2"
    fall, rise = model(cell, "B", when, "fall"), model(cell, "B", when, "rise")
    load = 2.0
    slews = (fall.reference_slew_ps, fall.reference_slew_ps + SLOPE_STEP_PS)
    first, second = direct(cell, "B", when, [(slew, load) for slew in slews])
    direct_value = (second["cell_fall"] - first["cell_fall"]) / SLOPE_STEP_PS
    fitted = float(fall.delay(slews[1], load) - fall.delay(slews[0], load)) / SLOPE_STEP_PS
    swapped = float(rise.delay(slews[1], load) - rise.delay(slews[0], load)) / SLOPE_STEP_PS
    print(f"OAI21xp5 B ({when}) fall slope over {SLOPE_STEP_PS:g} ps: from direct runs {direct_value:.4f}, model {fitted:.4f} "
          f"(k = {fall.slope:.4f}), rise {swapped:.4f}")
    return direct_value, fitted, swapped


def test_slope_term_against_two_direct_runs_at_two_slews():
    direct_value, fitted, _ = slope_check()
    assert within_pct(fitted, direct_value, SLOPE_PCT)


def test_slope_term_tells_a_swapped_edge_and_a_factor_of_two():
    direct_value, fitted, swapped = slope_check()
    error = abs(fitted - direct_value)
    assert abs(swapped - direct_value) > 3 * error
    assert abs(2 * fitted - direct_value) > 3 * error


def test_grid_run_midpoint_against_a_fresh_run():
    # The playback reads the grid run's midpoints, so one of them is simulated again on its own
    cell = f"MAJx2_ASAP7_75t_{FLAVOUR}"
    record = json.loads(need(BUILD / "midpoints" / CORNER / f"{cell}.json").read_text())
    entry = [e for e in record["timing"] if e["related_pin"] == "B" and e["when"] == "!A * C"][0]
    slew, load, stored = entry["points"][0]
    (fresh,) = direct(cell, "B", "!A * C", [(slew, load)])
    for name, value in stored.items():
        print(f"{cell} B (!A * C) {name} at {slew:.4g} ps and {load:.4g} fF: stored {value:.4f} ps, "
              f"fresh {fresh[name]:.4f} ps")
        assert fresh[name] == pytest.approx(value, rel=1e-4)
    rise, fall = stored["cell_rise"], stored["cell_fall"]
    assert fresh["cell_rise"] != pytest.approx(fall, rel=0.01) and fresh["cell_fall"] != pytest.approx(rise, rel=0.01)
