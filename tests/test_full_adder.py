# FAx1 outputs and edges in ngspice

import pytest

from zupathcheck import characterise as flow
from zupathcheck import decks
from zupathcheck.measure import Section, run_jobs

CELL = "FAx1_ASAP7_75t_R"
# FAx1 CI pin, the larger edge (build/report/pins.csv, make of 2026-12-20), which a ripple carry hangs on CON
CARRY_PIN_FF = 0.686
# The SN tables hold CON open, so the paths they time need SN within this share of them
PATH_GATE_PCT = 10.0


@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    ctx = flow.context(build, "tt", "R", [CELL])
    return ctx, build, flow.truth_tables(ctx, [CELL])[CELL]


def find_arc(adder, pin, output, side):
    """The arc of the simulated truth table, which knows every output's start level."""
    return next(arc for arc in adder[2].arcs if (arc.pin, arc.output, arc.side) == (pin, output, side))


def run(adder, arc, points, other_ff=0.0):
    """Both edges of the arc at each (slew ps, load fF) point, with the other output at other_ff."""
    ctx, build, _ = adder
    bench = ctx.bench(CELL)
    other = next(pin for pin in bench.outputs if pin != arc.output).lower()
    text = decks.arc_section("@SID@", bench, arc, [(s * 1e-12, c * 1e-15) for s, c in points], flow.TIME_STEP,
                             flow.LARGEST_STEP)
    text = text.replace(f"alterparam cl_{other}=0", f"alterparam cl_{other}={other_ff * 1e-15:.6g}")
    params, sources = decks.input_sources(bench)
    load_params, loads = decks.output_loads(bench)
    section = Section(text, decks.arc_fields(bench.outputs), f"{CELL} {arc.label}",
                      [f"{s} ps {c} fF" for s, c in points])
    job = ctx.job(f"adder_{arc.pin}_{arc.output}_{other_ff:g}", "arc.sp", bench, [section],
                  params + "\n" + load_params, sources, loads)
    (rows,), = run_jobs([job], build)
    return [flow.arc_values(row, arc, ctx.thresholds, 1e-12) for row in rows]


def test_con_load_leaves_sn_alone_where_con_holds(adder):
    # CON stays high while B rises with A and CI low
    arc = find_arc(adder, "B", "SN", (("A", 0), ("CI", 0)))
    assert arc.sense == "negative_unate"
    (open_,), (loaded,) = run(adder, arc, [(20.0, 1.0)]), run(adder, arc, [(20.0, 1.0)], 2.0)
    print(f"B to SN fall at 20 ps and 1 fF: {open_['cell_fall']:.2f} ps with CON open, "
          f"{loaded['cell_fall']:.2f} ps with 2 fF on CON")
    assert loaded["cell_fall"] == pytest.approx(open_["cell_fall"], rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: where CON switches, SN follows it, so one carry pin on CON "
                                        "slows SN past what the CON-open tables hold; see signoff/pending")
def test_sn_with_one_carry_pin_on_con_stays_near_the_con_open_table(adder):
    # CON falls and SN rises while A rises with B high and CI low
    arc = find_arc(adder, "A", "SN", (("B", 1), ("CI", 0)))
    assert arc.sense == "positive_unate"
    (open_,), (loaded,) = run(adder, arc, [(20.0, 1.0)]), run(adder, arc, [(20.0, 1.0)], CARRY_PIN_FF)
    change = 100 * (loaded["cell_rise"] - open_["cell_rise"]) / open_["cell_rise"]
    print(f"A to SN rise at 20 ps and 1 fF: {open_['cell_rise']:.2f} ps with CON open, {loaded['cell_rise']:.2f} ps "
          f"with {CARRY_PIN_FF} fF on CON ({change:+.1f}%)")
    assert abs(change) <= PATH_GATE_PCT


def test_sn_fall_transition_follows_the_input_slew_smoothly(adder):
    # After a rising edge in the same run, a shoulder of SN's falling edge came back to 0.630 V at 11 ps only
    arc = find_arc(adder, "CI", "SN", (("A", 1), ("B", 0)))
    assert arc.sense == "positive_unate"
    found = run(adder, arc, [(10.0, 0.23), (11.0, 0.23), (12.0, 0.23)])
    slews = [row["fall_transition"] for row in found]
    print("CI to SN fall transition at 0.23 fF from 10, 11 and 12 ps: " + ", ".join(f"{s:.2f} ps" for s in slews))
    middle = (slews[0] + slews[2]) / 2
    assert slews[1] == pytest.approx(middle, rel=0.1)
