# Result row tests

import os
import re

import pytest

from zupathcheck import cache, decks, kit, measure
from zupathcheck.cache import Cache
from zupathcheck.measure import (Job, MeasureError, Section, Tally, cache_lines, log_failures, marked,
                                 parse_rows, run_jobs)


@pytest.fixture
def section():
    return Section(text="", fields=("a", "b"), label="CELL A->Y", points=["p0", "p1", "p2"])


def test_rows_in_any_order_come_back_in_point_order(section):
    rows = parse_rows("2,5.5,6.5,end\n0,1.5,2.5,end\n\n1,3.5,4.5,end\n", section)
    assert rows.tolist() == [[1.5, 2.5], [3.5, 4.5], [5.5, 6.5]]


def test_failed_meas_names_label_point_and_field(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5,end\n1,3.5,,end\n2,5.5,6.5,end\n", section)
    message = str(caught.value)
    assert "CELL A->Y" in message and "point 1 (p1)" in message
    assert message.endswith("measure failed: b")


def test_both_fields_failed_are_named(section):
    with pytest.raises(MeasureError, match="point 0 \\(p0\\): measure failed: a, b"):
        parse_rows("0, , ,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n", section)


def test_missing_point_is_named(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5,end\n1,3.5,4.5,end\n", section)
    assert str(caught.value) == "CELL A->Y point 2 (p2): no result"


def test_empty_text_names_every_point(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("", section)
    assert all(f"point {i} (p{i}): no result" in str(caught.value) for i in range(3))


@pytest.mark.parametrize("text, pattern", [
    ("0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n3,7.5,8.5,end\n", "unknown point 3"),
    ("-1,0,0,end\n0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n", "unknown point -1"),
    ("0,1.5,2.5,end\n1,3.5,4.5,9.5,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): 3 values, expected 2"),
    ("0,1.5,2.5,end\n1,3.5,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): 1 values, expected 2"),
    ("0,1.5,2.5,end\n1,3.5,x,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): unreadable value"),
    ("0,1.5,2.5,end\none,3.5,4.5,end\n2,5.5,6.5,end\n", "unreadable row"),
], ids=["index-past-end", "negative-index", "too-many", "too-few", "non-numeric", "bad-index"])
def test_garbled_rows_are_refused(section, text, pattern):
    with pytest.raises(MeasureError, match=pattern):
        parse_rows(text, section)


def test_repeated_point_is_refused(section):
    with pytest.raises(MeasureError, match="point 1"):
        parse_rows("0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n1,9.5,9.5,end\n", section)


# End marker

ROWS = "0,1.5,2.5,end\n1,3.5,4.5,end\n"


def test_row_with_its_end_marker_is_read(section):
    assert parse_rows(ROWS + "2,5.5,1.2345e-11,end\n", section)[2].tolist() == [5.5, 1.2345e-11]


@pytest.mark.parametrize("last", ["2,5.5,1.2", "2,5.5,1.2345e-11", "2,5.5,1.2345e-11,", "2,5.5,1.2345e-11,en",
                                  "2,5.5,1.2345e-11,ned", "2,5.5,1.2345e-11,endx", "2"],
                         ids=["cut-after-digit", "no-marker", "empty-marker", "cut-marker", "garbled-marker",
                              "long-marker", "index-only"])
def test_row_without_its_end_marker_is_refused(section, last):
    with pytest.raises(MeasureError, match="CELL A->Y point 2 \\(p2\\): row not closed by 'end'"):
        parse_rows(ROWS + last + "\n", section)


def test_cached_rows_read_back_through_the_cache(section, tmp_path):
    print("writing three rows to the cache")
    lines = cache_lines([[1.5, 2.5], [3.5, 4.5], [5.5, 1.2345e-11]])
    assert all(line.endswith("," + decks.ROW_END) for line in lines)
    store = Cache(tmp_path)
    store.put("ab" * 32, lines)
    read = store.get("ab" * 32, section.rows, len(section.fields))
    assert parse_rows("\n".join(read), section).tolist() == [[1.5, 2.5], [3.5, 4.5], [5.5, 1.2345e-11]]


# Analyses stopped short, from the ngspice log

STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 5e-11: trouble with node "out"'
CHUNK = [Section("", ("a",), "CELL A->Y", ["p0"]), Section("", ("a",), "CELL B->Y", ["q0", "q1"])]


def test_each_results_row_is_marked_in_the_log():
    body = marked("tran 1p 2n\n" + decks.results_echo(1, 0, ["$&a"]) + "\nlet est = a")
    assert body.splitlines() == ["tran 1p 2n", 'echo "1,0,$&a,end" >> results.csv', 'echo "zupathcheck row 1,0"',
                                 "let est = a"]


@pytest.mark.parametrize("log, failures", [
    (f"{STOPPED}\nzupathcheck row 0,0\n", {(0, 0): STOPPED}),
    (f"zupathcheck row 0,0\n{STOPPED}\ntran simulation(s) aborted\nzupathcheck row 1,0\n", {(1, 0): STOPPED}),
    ("zupathcheck row 1,0\nError: Transient op failed, timestep too small\n",
     {(1, 1): "Error: Transient op failed, timestep too small"}),
    ("zupathcheck row 1,1\nop simulation(s) aborted\n", {None: "op simulation(s) aborted"}),
    ("zupathcheck row 0,0\nError: RHS \"1*estrow + 2e-11\" invalid\nzupathcheck row 1,0\n",
     {(1, 0): 'Error: RHS "1*estrow + 2e-11" invalid'}),
    ("zupathcheck row 0,0\nWarning from checkvalid: vector estrow is not available or has zero length.\n",
     {(1, 0): "Warning from checkvalid: vector estrow is not available or has zero length."}),
    ("Warning: singular matrix\nzupathcheck row 0,0\nzupathcheck row 1,0\nzupathcheck row 1,1\n", {}),
], ids=["first-point", "just-after-a-row", "no-row-after", "after-the-last-row", "control-error", "missing-vector",
        "clean"])
def test_stopped_analysis_falls_to_its_point(log, failures):
    assert log_failures(log, CHUNK) == failures


@pytest.mark.parametrize("mark", ["zupathcheck row 2,0", "zupathcheck row 0,x", "zupathcheck row"],
                         ids=["unknown-point", "garbled", "empty"])
def test_unreadable_row_mark_is_refused(mark):
    with pytest.raises(MeasureError, match="unreadable row mark"):
        log_failures(mark + "\n", CHUNK)


# A real ngspice run whose analysis stops short

# Past tfail the node asks for a current that no voltage gives, so ngspice stops on a time step too small
CIRCUIT = "r1 out 0 1k\nc1 out 0 1f\nb1 out 0 i = time > {tfail} ? 1 + v(out)*v(out) : 0\n.param tfail=1\n"
DECK = '* convergence\n.include "@NETLIST@"\n.options gminsteps=0\n.control\n@SECTIONS@\nquit\n.endc\n.end\n'


def stop_at(index, tfail):
    """One point: its value is read before tfail, so only the log tells that the analysis stopped."""
    return "\n".join([f"alterparam tfail={tfail}", "reset", "tran 1p 200p", "meas tran early find v(out) at=10p",
                      decks.results_echo("@SID@", index, ["$&early"])])


def job_of(tmp_path, name, sections):
    (tmp_path / "circuit.sp").write_text(CIRCUIT)
    (tmp_path / "deck.sp").write_text(DECK)
    return Job(name, str(tmp_path / "deck.sp"), {"NETLIST": "circuit.sp"}, sections, [tmp_path / "circuit.sp"],
               kit.osdi_model(os.environ["PDK_ROOT"]))


def test_analysis_that_stops_short_fails_and_leaves_no_cache(tmp_path):
    good = Section(stop_at(0, 1), ("early",), "INVx1_ASAP7_75t_R A->Y", ["slew 5 load 0.72"])
    bad = Section(stop_at(0, 1) + "\n" + stop_at(1, 5e-11), ("early",), "NAND2x1_ASAP7_75t_R A->Y[B=1]",
                  ["slew 5 load 0.72", "slew 10 load 1.44"])
    job = job_of(tmp_path, "tt_convergence", [good, bad])
    with pytest.raises(MeasureError) as caught:
        run_jobs([job], tmp_path, workers=1)
    print(caught.value)
    assert re.fullmatch(r"NAND2x1_ASAP7_75t_R A->Y\[B=1\] point 1 \(slew 10 load 1\.44\): ngspice failed: "
                        r"doAnalyses: TRAN:  Timestep too small; .*, see .*ngspice\.log", str(caught.value))
    cached = [path.name for path in (tmp_path / "cache").rglob("*") if path.is_file()]
    assert cached == [f"{job.keys[0]}.csv"]


@pytest.mark.parametrize("text, pattern", [
    (decks.results_echo("@SID@", 1, ["2"]), "CELL A->Y point 0 \\(p0\\): no result"),
    ('echo "x@SID@,0,1,end" >> results.csv', "tt_rows: unreadable results line 'x0,0,1,end'"),
], ids=["missing", "garbled"])
def test_missing_or_garbled_results_line_fails(tmp_path, text, pattern):
    job = job_of(tmp_path, "tt_rows", [Section(text, ("early",), "CELL A->Y", ["p0", "p1"])])
    with pytest.raises(MeasureError, match=pattern):
        run_jobs([job], tmp_path, workers=1)
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("script, pattern", [("exit 3", "tt_rows: ngspice exited 3"),
                                             ("exit 0", "tt_rows: ngspice wrote no log")], ids=["exit", "no-log"])
def test_ngspice_that_fails_or_writes_no_log_fails(tmp_path, monkeypatch, script, pattern):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    job = job_of(tmp_path, "tt_rows", [Section(stop_at(0, 1), ("early",), "CELL A->Y", ["p0"])])
    with pytest.raises(MeasureError, match=pattern):
        run_jobs([job], tmp_path, workers=1)


def test_a_check_that_refuses_rows_leaves_no_cache(tmp_path):
    def refuse(rows):
        raise MeasureError(f"refused {rows[0][0]:g}")

    checked = Section(stop_at(0, 1), ("early",), "CELL A->Y", ["p0"], refuse)
    job = job_of(tmp_path, "tt_checked", [checked])
    with pytest.raises(MeasureError, match="refused 0"):
        run_jobs([job], tmp_path, workers=1)
    assert not (tmp_path / "cache").exists()


def test_progress_line_per_script(tmp_path, capsys):
    sections = [Section(stop_at(0, 1), ("early",), f"CELL A->Y {n}", ["p0"]) for n in range(3)]
    run_jobs([job_of(tmp_path, "tt_progress", sections)], tmp_path, workers=1, points=2)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["2 scripts of 3 sections to run, 0 sections from the cache",
                     "tt_progress: 2 of 3 sections run, last script done",
                     "tt_progress: 3 of 3 sections run, last script done"]
    # A second run finds every section in the cache and has nothing to report
    run_jobs([job_of(tmp_path, "tt_progress", sections)], tmp_path, workers=1, points=2)
    assert capsys.readouterr().out == ""


# ngspice's share of the workers' time

def test_share_is_ngspice_seconds_over_workers_and_wall():
    tally = Tally()
    for seconds in (2.0, 4.0):
        tally.add(seconds)
    tally.pool(2)
    # 6 s of ngspice in 4 s of two workers is 75%
    assert tally.share(4.0) == pytest.approx(0.75)
    assert tally.line(4.0).endswith("on 2 workers, 75.0% of the workers' time")


def test_share_since_a_mark_leaves_the_runs_before_it():
    tally = Tally()
    tally.add(100.0)
    tally.pool(4)
    runs, seconds, _ = tally.mark()
    assert tally.line(10.0, (runs, seconds, 0.0)) == "ngspice ran no script in 0.2 min"
    tally.add(20.0)
    # 20 s of ngspice in 10 s of four workers is 50%
    assert tally.share(10.0, (runs, seconds)) == pytest.approx(0.5)
    assert tally.line(10.0, (runs, seconds, 0.0)).startswith("ngspice ran 1 script for 0.3 core-min")


def test_share_before_any_run_is_none():
    tally = Tally()
    assert tally.share(10.0) is None
    assert tally.line(60.0) == "ngspice ran no script in 1.0 min"


@pytest.mark.parametrize("sizes", [(2, 8), (8, 2)])
def test_share_takes_the_largest_pool(sizes):
    tally = Tally()
    tally.add(8.0)
    for size in sizes:
        tally.pool(size)
    assert tally.workers == 8
    assert tally.share(2.0) == pytest.approx(0.5)


@pytest.mark.parametrize("workers, wall", [(0, 4.0), (2, 0.0)])
def test_share_without_workers_or_time_fails(workers, wall):
    tally = Tally()
    tally.add(1.0)
    tally.pool(workers)
    with pytest.raises(MeasureError, match="cannot be shared"):
        tally.share(wall)


def test_each_ngspice_run_is_timed(tmp_path, monkeypatch):
    tally = Tally()
    monkeypatch.setattr(measure, "TALLY", tally)
    sections = [Section(stop_at(0, 1), ("early",), f"CELL A->Y {n}", ["p0"]) for n in range(3)]
    run_jobs([job_of(tmp_path, "tt_tally", sections)], tmp_path, workers=2, points=1)
    assert (tally.runs, tally.workers) == (3, 2)
    assert tally.seconds > 0


def test_run_time_is_read_around_ngspice_alone(tmp_path, monkeypatch):
    tally = Tally()
    monkeypatch.setattr(measure, "TALLY", tally)
    clock = iter([100.0, 102.5])
    monkeypatch.setattr(measure.time, "monotonic", lambda: next(clock))
    run_jobs([job_of(tmp_path, "tt_clock", [Section(stop_at(0, 1), ("early",), "CELL A->Y", ["p0"])])],
             tmp_path, workers=1)
    assert tally.seconds == 2.5
