# Deck assembly

import re
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from zupathcheck import cases, decks, kit, pathdeck
from zupathcheck.logic import Arc

# One shape of 16 ps at a 10 ps slew, 10% to 90% one slew apart
SHAPE = kit.DriverWaveform("Made:rise", (10.0, 20.0), (0.0, 0.1, 0.5, 0.9, 1.0),
                           ((0.0, 1.0, 5.0, 11.0, 16.0), (0.0, 2.0, 10.0, 22.0, 32.0)))
DRIVE = decks.Drive(SHAPE, replace(SHAPE, name="Made:fall"), 1e-12)
THRESHOLDS = decks.Thresholds(0.7, 0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0, DRIVE)
BENCH = decks.Bench("FAx1_ASAP7_75t_R", ["A", "B", "CI", "CON", "SN", "VDD", "VSS"], ["A", "B", "CI"],
                    ["CON", "SN"], Path("cells.sp"), Path("model.pm"), 25.0, THRESHOLDS)


# FAx1 with B = 1 and CI = 0: A low gives CON = 1 and SN = 0, A high gives CON = 0 and SN = 1
STARTS = (("CON", 1, 0), ("SN", 0, 1))


@pytest.mark.parametrize("swept, unloaded, sense", [("SN", "CON", "positive_unate"), ("CON", "SN", "negative_unate")])
def test_other_outputs_are_unloaded(swept, unloaded, sense):
    arc = Arc(BENCH.cell, "A", swept, (("B", 1), ("CI", 0)), sense, STARTS)
    text = decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15), (20e-12, 2e-15)], 1e-12, 1e-12)
    lines = text.splitlines()
    swept_name, unloaded_name = swept.lower(), unloaded.lower()
    print(f"{swept} swept, {unloaded} open")

    # The other output is cleared once, before the first run, and never loaded again
    cleared = lines.index(f"alterparam cl_{unloaded_name}=0")
    assert cleared < min(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert [line for line in lines if line.startswith(f"alterparam cl_{unloaded_name}=")] == [lines[cleared]]
    assert [line for line in lines if line.startswith(f"alterparam cl_{swept_name}=")] == [
        f"alterparam cl_{swept_name}=1e-15", f"alterparam cl_{swept_name}=2e-15"]
    assert f"when v({swept_name})=" in text and f"when v({unloaded_name})" not in text
    assert "alterparam st_b=0.7" in text and "alterparam en_b=0.7" in text
    assert "alterparam st_ci=0" in text and "alterparam en_ci=0" in text


def runs(text):
    """The control lines of each tran, from the line after the previous tran's."""
    found, current = [], []
    for line in text.splitlines():
        current.append(line)
        if line.startswith("tran "):
            found.append(current)
            current = []
    return found


def test_each_edge_is_a_run_from_its_start_levels():
    arc = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate", STARTS)
    found = runs(decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15), (20e-12, 2e-15)], 1e-12, 1e-12))
    assert len(found) == 4
    for number, lines in enumerate(found):
        rising = number % 2 == 0
        print(f"run {number}: input {'rises' if rising else 'falls'}")
        # A rises from 0 with CON at its high rail and SN at its low one, and falls back from 0.7 the other way
        assert ("alterparam st_a=0" in lines and "alterparam en_a=0.7" in lines) == rising
        assert ("alterparam st_a=0.7" in lines and "alterparam en_a=0" in lines) != rising
        assert ("alterparam ns_con=0.7" in lines and "alterparam ns_sn=0" in lines) == rising
        assert ("alterparam ns_con=0" in lines and "alterparam ns_sn=0.7" in lines) != rising


def test_a_run_reads_its_operating_point():
    arc = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate", STARTS)
    text = decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15)], 1e-12, 1e-12)
    assert text.count("meas tran supply find i(vdd) at=0") == 2
    assert text.count("meas tran start_con find v(con) at=0") == 2
    assert text.count("meas tran start_sn find v(sn) at=0") == 2
    assert ".nodeset v(con)='ns_con'" in decks.nodesets(BENCH.outputs)
    assert len(decks.arc_fields(BENCH.outputs)) == len(decks.ARC_FIELDS) + 2 * (1 + len(BENCH.outputs))


def test_an_arc_without_the_other_outputs_start_fails():
    arc = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate")
    with pytest.raises(decks.DeckError, match="no start level of CON"):
        decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15)], 1e-12, 1e-12)


def test_edges_follow_the_sense():
    assert decks.output_edges("positive_unate") == ("rise", "fall")
    assert decks.output_edges("negative_unate") == ("fall", "rise")


def test_edge_times_follow_the_slew():
    assert DRIVE.times("rise", 15e-12) == pytest.approx([0, 1.5e-12, 7.5e-12, 16.5e-12, 24e-12])
    assert DRIVE.duration("fall", 30e-12) == pytest.approx(48e-12)
    assert THRESHOLDS.input_crossing("rise", 10e-12) == pytest.approx(5e-12)
    assert DRIVE.crossing("fall", 10e-12, 0.3) == pytest.approx(3e-12)
    with pytest.raises(decks.DeckError, match="outside the driver waveform"):
        DRIVE.crossing("rise", 10e-12, 1.2)


def test_falling_edge_travels_the_same_shares():
    points = decks.edge_points(THRESHOLDS, "fall", 10e-12, 1e-10, 0.7, 0.0)
    assert [volts for _, volts in points] == pytest.approx([0.7, 0.63, 0.35, 0.07, 0.0])
    assert [time for time, _ in points] == pytest.approx([1e-10, 1.01e-10, 1.05e-10, 1.11e-10, 1.16e-10])


def test_charge_windows_end_at_the_delay_threshold_the_far_slew_threshold_and_the_stop():
    text = decks.pincap_section("0", BENCH, ARC, 10e-12, 1e-15, 1e-10, 1e-12, 1e-12)
    # Each edge starts at 5 ps in its own run, crosses half the swing 5 ps later and 90% of it 11 ps later.
    # Each integral starts one step before its edge.
    assert THRESHOLDS.far_crossing("rise", 10e-12) == pytest.approx(11e-12)
    assert THRESHOLDS.far_crossing("fall", 10e-12) == pytest.approx(11e-12)
    assert text.count("meas tran charge integ i(va) from=4e-12 to=1e-11") == 2
    assert text.count("meas tran far integ i(va) from=4e-12 to=1.6e-11") == 2
    assert text.count("meas tran swing integ i(va) from=4e-12 to=$tes") == 2
    assert len(decks.charge_values(BENCH.outputs)) == len(decks.charge_fields(BENCH.outputs))


# The generated source against the shipped PreDriver20.5 rows, worked out from the table: at 30 ps the row is
# the mean of the 20 ps and 40 ps rows; at 480 ps it is 1.5 times the 320 ps row
HAND = {30e-12: {"t10": 3.75e-12, "t90": 33.75e-12, "end": 39.9375e-12, "inner": 12.75e-12},
        480e-12: {"t10": 60e-12, "t90": 540e-12, "end": 639e-12, "inner": 204e-12}}
INNER_SHARE = 0.437223


@pytest.mark.parametrize("slew", HAND, ids=["between-rows", "past-last-row"])
def test_driver_source_matches_the_kit_table(tmp_path, slew):
    _, flow_home = kit.kit_roots()
    th = decks.Thresholds.from_facts(kit.header_facts(flow_home, "R", "tt"))
    hand = HAND[slew]
    ta = decks.EDGE_START
    deck = "\n".join([
        "* driver source hand check",
        f".param ta={ta:g} st=0 en=0",
        decks.drive_params(th),
        decks.driver_source("va", "a", "st", "en", th),
        "r1 a 0 1k",
        ".control",
        "alterparam st=0", "alterparam en=0.7",
        *decks.edge_lines(th, "rise", slew),
        "reset",
        "tran 0.25p 1n 0 0.25p",
        "meas tran start when v(a)=1e-6 rise=1",
        "meas tran t10 when v(a)=0.07 rise=1",
        "meas tran t90 when v(a)=0.63 rise=1",
        "meas tran end when v(a)=0.699999 rise=1",
        f"meas tran inner find v(a) at={ta + hand['inner']:.9g}",
        "alterparam st=0.7", "alterparam en=0",
        *decks.edge_lines(th, "fall", slew),
        "reset",
        "tran 0.25p 1n 0 0.25p",
        "meas tran fstart when v(a)=0.699999 fall=1",
        "meas tran f90 when v(a)=0.63 fall=1",
        "meas tran f10 when v(a)=0.07 fall=1",
        "meas tran fend when v(a)=1e-6 fall=1",
        f"meas tran finner find v(a) at={ta + hand['inner']:.9g}",
        "quit", ".endc", ".end", ""])
    (tmp_path / "hand.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M)}
    print(found)
    step = 0.3e-12
    assert found["start"] == pytest.approx(ta, abs=step)
    assert found["t10"] == pytest.approx(ta + hand["t10"], abs=step)
    assert found["t90"] == pytest.approx(ta + hand["t90"], abs=step)
    assert found["t90"] - found["t10"] == pytest.approx(slew, abs=step)
    assert found["end"] == pytest.approx(ta + hand["end"], abs=step)
    assert found["inner"] == pytest.approx(0.7 * INNER_SHARE, rel=1e-4)

    # A falling edge passes 90% of the supply where a rising edge passes 10%
    assert found["fstart"] == pytest.approx(ta, abs=step)
    assert found["f90"] == pytest.approx(ta + hand["t10"], abs=step)
    assert found["f10"] == pytest.approx(ta + hand["t90"], abs=step)
    assert found["fend"] == pytest.approx(ta + hand["end"], abs=step)
    assert found["finner"] == pytest.approx(0.7 * (1 - INNER_SHARE), rel=1e-4)


def test_waveforms_of_unequal_length_are_refused():
    shorter = kit.DriverWaveform("Made:fall", (10.0, 20.0), (0.0, 0.5, 1.0), ((0.0, 5.0, 16.0), (0.0, 10.0, 32.0)))
    th = replace(THRESHOLDS, drive=decks.Drive(SHAPE, shorter, 1e-12))
    with pytest.raises(decks.DeckError, match="5 points and the falling one 3"):
        decks.driver_source("va", "a", "st", "en", th)


# A made-up output in ps and V: a rising edge, then a falling edge whose shoulder dips to 0.6 V, under the
# 90% threshold of 0.63 V, and comes back before the edge proper. The input falls through 0.35 V at 500 ps.
SHOULDER = [(0, 0.0), (100, 0.0), (120, 0.7), (500, 0.7), (505, 0.6), (510, 0.66), (520, 0.66), (540, 0.0)]


@pytest.mark.parametrize("stop", ["1000p", "$tes"], ids=["number", "variable"])
def test_output_edge_is_measured_on_its_final_passage(tmp_path, stop):
    deck = "\n".join([
        "* crossing check",
        "vin a 0 pwl(0 0 100p 0 110p 0.7 495p 0.7 505p 0)",
        "vout y 0 pwl(" + " ".join(f"{time}p {volts}" for time, volts in SHOULDER) + ")",
        "r1 a 0 1k", "r2 y 0 1k",
        ".control",
        'set tes = "1000p"',
        "tran 0.5p 1000p 0 0.5p",
        *decks.delay_meas("dsecond", "A", "Y", "fall", "fall", THRESHOLDS, "300p", stop),
        *decks.slew_meas("ssecond", "Y", "fall", THRESHOLDS, "300p", stop),
        *decks.slew_meas("sfirst", "Y", "rise", THRESHOLDS, 0, "300p"),
        'echo "values $&dsecond $&ssecond $&sfirst"',
        "quit", ".endc", ".end", ""])
    (tmp_path / "cross.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "cross.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = re.search(r"^values (\S+) (\S+) (\S+)$", done.stdout, re.M)
    assert values, done.stdout[-2000:] + done.stderr[-2000:]
    delay, transition, rising = (float(value) * 1e12 for value in values.groups())
    print(f"delay {delay:.3f} ps, falling transition {transition:.3f} ps, rising transition {rising:.3f} ps")

    # The final fall runs from 0.66 V at 520 ps to 0 V at 540 ps; the shoulder first passes 0.63 V at 503.5 ps
    def final(volts):
        return 520 + (0.66 - volts) / 0.66 * 20

    assert delay == pytest.approx(final(0.35) - 500, abs=0.05)
    assert transition == pytest.approx(final(0.07) - final(0.63), abs=0.05)
    assert abs(transition - (final(0.07) - 503.5)) > 10
    assert rising == pytest.approx(0.56 / 0.7 * 20, abs=0.05)


def test_unfilled_template_field_fails():
    with pytest.raises(decks.DeckError, match="@PORTS@"):
        decks.fill("arc.sp", {"CELL": "X"})


# Results rows

def path_text(monkeypatch):
    case = cases.read_case(Path(__file__).parent / "cases" / "fo4_inverters.toml")
    plan = SimpleNamespace(case=case, edges=["fall", "rise"] * (len(case.stages) // 2))
    lead = SimpleNamespace(thresholds=THRESHOLDS, model_card=Path("model.pm"), osdi=Path("bsimcmg.osdi"),
                           facts=SimpleNamespace(nom_temperature=25.0))
    cells = SimpleNamespace(corner="tt", context=lambda cell: lead)
    monkeypatch.setattr(pathdeck, "netlist_path", lambda build, cells, names: Path("cells.sp"))
    monkeypatch.setattr(pathdeck, "circuit_lines", lambda plan, cells, first=1: [])
    return pathdeck.path_job(plan, cells, Path("build")).sections[0].text, 1


ARC = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate", STARTS)
BUILDERS = {
    "arc": lambda monkeypatch: (decks.arc_section("0", BENCH, ARC, [(2e-11, 1e-15), (2e-11, 2e-15)], 1e-12, 1e-12), 2),
    "truth": lambda monkeypatch: (decks.truth_section("0", BENCH), 8),
    "pincap": lambda monkeypatch: (decks.pincap_section("0", BENCH, ARC, 2e-11, 1e-15, 1e-10, 1e-12, 1e-12), 1),
    "stdload": lambda monkeypatch: (decks.stdload_section("0", BENCH, 2e-11, 1e-15, 1e-10, 1e-12, 1e-12), 1),
    "path": path_text,
}


@pytest.mark.parametrize("builder", BUILDERS)
def test_every_results_row_ends_in_the_marker(builder, monkeypatch):
    text, rows = BUILDERS[builder](monkeypatch)
    echoes = [line for line in text.splitlines() if line.startswith("echo")]
    print(f"{builder}: {len(echoes)} results rows")
    assert len(echoes) == rows
    assert all(line.endswith(f',{decks.ROW_END}" >> results.csv') for line in echoes), echoes


def test_followed_arc_measures_the_next_stage_from_the_arc_output():
    arc = Arc(BENCH.cell, "A", "SN", (("B", 1), ("CI", 0)), "positive_unate", STARTS)
    text = decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15)], 1e-12, 1e-12, follow=("fan0_y", "negative_unate"))
    plain = decks.arc_section("0", BENCH, arc, [(20e-12, 1e-15)], 1e-12, 1e-12)
    # SN rises on the first run, so the next stage's output falls from SN's threshold
    assert "meas tran next_in when v(sn)=0.35 rise=1 from=0" in text
    assert "meas tran next_out when v(fan0_y)=0.35 fall=last from=0 to=$tes" in text
    assert "meas tran next_in when v(sn)=0.35 fall=1 from=0" in text
    assert text.splitlines()[-1].endswith(',$next_first,$next_second,end" >> results.csv')
    assert "next" not in plain
