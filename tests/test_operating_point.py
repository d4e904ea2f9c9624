# Operating points of edge runs in ngspice

import pytest
from planted import Judge, patched_copy

from zupathcheck import characterise as flow
from zupathcheck import decks, operating
from zupathcheck.measure import Section, run_jobs

XNOR = "XNOR2xp5_ASAP7_75t_R"
MAJ = "MAJx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    ctx = flow.context(build, "tt", "R", [XNOR, MAJ])
    return ctx, build, flow.truth_tables(ctx, [XNOR, MAJ])


def find_arc(logic, pin, side):
    return next(arc for arc in logic.arcs if arc.pin == pin and arc.side == side)


def raw_rows(ctx, build, arc, points):
    """Every field of the arc's rows at each (slew ps, load fF) point, with no check."""
    bench = ctx.bench(arc.cell)
    text = decks.arc_section("@SID@", bench, arc, [(s * 1e-12, c * 1e-15) for s, c in points], flow.TIME_STEP,
                             flow.LARGEST_STEP)
    params, sources = decks.input_sources(bench)
    load_params, loads = decks.output_loads(bench)
    fields = decks.arc_fields(bench.outputs)
    section = Section(text, fields, f"{arc.cell} {arc.label}", [f"{s} ps {c} fF" for s, c in points])
    job = ctx.job(f"raw_{arc.pin}_{len(points)}", "arc.sp", bench, [section], params + "\n" + load_params, sources,
                  loads)
    (rows,), = run_jobs([job], build)
    return [dict(zip(fields, row)) for row in rows]


def test_xnor_falling_a_with_b_high_starts_at_the_truth_table_level(bench):
    # The plan's review found a silent false point here (Y = 8.24e17 V) without a .nodeset
    ctx, build, logics = bench
    arc = find_arc(logics[XNOR], "A", (("B", 1),))
    assert arc.start_levels("fall") == {"Y": 1}
    (row,) = raw_rows(ctx, build, arc, [(10.0, 1.0)])
    print(f"A falls with B = 1: Y {row['start_second_Y']:.6f} V and {row['supply_second']:.4g} A at the "
          f"operating point, delay {row['delay_second'] * 1e12:.3f} ps, transition {row['slew_second'] * 1e12:.3f} ps")
    assert row["start_second_Y"] == pytest.approx(0.7, abs=operating.RAIL_FRACTION * 0.7)
    assert abs(row["supply_second"]) < operating.LEAKAGE_BOUND
    assert 0 < row["delay_second"] < 100e-12 and 0 < row["slew_second"] < 100e-12
    operating.arc_check(ctx.bench(XNOR), arc, ["10 ps 1 fF"])([list(row.values())])


# Measure one XNOR point in a copy whose decks hold the outputs at the wrong rail
WRONG_RAIL = """
from zupathcheck import characterise as flow
from zupathcheck.measure import MeasureError
assert Path(flow.__file__).parent == package, flow.__file__
ctx = flow.context(Path(sys.argv[1]), "tt", "R", ["XNOR2xp5_ASAP7_75t_R"])
logic = flow.truth_tables(ctx, ["XNOR2xp5_ASAP7_75t_R"])["XNOR2xp5_ASAP7_75t_R"]
arc = next(arc for arc in logic.arcs if arc.pin == "A" and arc.side == (("B", 1),))
try:
    flow.measure_arcs(ctx, [(arc, [(10.0, 1.0)])], "wrong_rail")
    print("no error")
    print(0)
except MeasureError as error:
    print(error)
    print(int("false operating point with A=" in str(error)))
"""


def test_an_operating_point_held_at_the_wrong_rail_fails(tmp_path):
    copy = patched_copy(tmp_path, ("zupathcheck", "decks"), "operating_point_wrong_rail.patch")
    judge = Judge(WRONG_RAIL, tmp_path / "build", copy, 600)
    try:
        assert judge.count() == 1
    finally:
        judge.stop()


def late_edge(ctx, build, slew, load, gap):
    """MAJx2 B to Y (!A * C) fall delay in ps, with B falling the gap after its rising edge has ended."""
    th = ctx.thresholds
    bench = ctx.bench(MAJ)
    rise = decks.edge_points(th, "rise", slew * 1e-12, decks.EDGE_START, 0.0, th.vdd)
    fall = decks.edge_points(th, "fall", slew * 1e-12, rise[-1][0] + gap, th.vdd, 0.0)
    points = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in [(0.0, 0.0)] + rise + fall)
    sources = f"va a 0 0\nvc c 0 'vsupply'\nvb b 0 pwl({points})"
    # Measure from trigger to target in one meas, because a crossing time near 100 ns keeps only 7 digits
    text = "\n".join([
        f"alterparam cl_y={load * 1e-15:.6g}", "reset",
        f"tran {flow.TIME_STEP:.6g} {fall[-1][0] + 200e-12:.12g} 0 {flow.LARGEST_STEP:.6g}",
        f"meas tran late trig v(b) val={th.vdd * th.input_fall:.6g} fall=1 "
        f"targ v(y) val={th.vdd * th.output_fall:.6g} fall=1",
        decks.results_echo("@SID@", 0, ["$&late"])])
    section = Section(text, ("delay",), f"{MAJ} B falling {gap:g} s after its rise", ["late"])
    _, loads = decks.output_loads(bench)
    job = ctx.job(f"maj_late_edge_{gap:g}", "arc.sp", bench, [section], ".param cl_y=0", sources, loads)
    (rows,), = run_jobs([job], build)
    return rows[0][0] * 1e12


# The two-edge deck read 14.520 ps here after 20 ps of settling and 14.777 ps after 3 ns
SLEW, LOAD = 7.071, 0.3638


def against_a_late_edge(bench, gap, label):
    """MAJx2's fall delay from the operating point, and from a run that falls the gap after rising."""
    ctx, build, logics = bench
    arc = find_arc(logics[MAJ], "B", (("A", 0), ("C", 1)))
    found = flow.measure_arcs(ctx, [(arc, [(SLEW, LOAD)])], "settled")[0][(SLEW, LOAD)]["cell_fall"]
    late = late_edge(ctx, build, SLEW, LOAD, gap)
    print(f"{MAJ} B to Y (!A * C) fall at {SLEW} ps and {LOAD} fF: {found:.4f} ps from the operating point, "
          f"{late:.4f} ps {label} after the rising edge")
    return found, late


def test_maj_edge_agrees_with_one_started_100_ns_after_the_previous(bench):
    found, late = against_a_late_edge(bench, 100e-9, "100 ns")
    assert found == pytest.approx(late, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss of the test, not of the deck: 3 ns after the rising edge MAJx2's "
                                        "inner nodes are still settling, and the edge runs 1.2% fast against the "
                                        "operating point (0.32% after 30 ns, 0.07% after 100 ns)")
def test_maj_edge_agrees_with_one_started_3_ns_after_the_previous(bench):
    found, late = against_a_late_edge(bench, 3e-9, "3 ns")
    assert found == pytest.approx(late, rel=1e-3)
