# Path deck against a deck written apart from the runner

import csv
import gzip
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASE = ROOT / "tests" / "cases" / "waveform_inverting.toml"
# Senses of the cells of this case, and the thresholds of the R header at TT
INVERTING = {"INVx1_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"}
VDD = 0.7
LIMIT_PCT = 0.2


def kit_edge(slew):
    """(time in ps, share of the swing) of the shipped PreDriver20.5:rise row at the slew, read from the file."""
    folder = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM"
    (path,) = folder.glob("asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz")
    text = gzip.open(path, "rt").read()
    group = text[text.index('driver_waveform_name : "PreDriver20.5:rise";'):]
    group = group[:group.index("}")]
    slews = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', group).group(1).split(",")]
    shares = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', group).group(1).split(",")]
    rows = re.findall(r'"([0-9., ]+)"', group[group.index("values"):])
    assert slew in slews, f"{slew} ps is not a row of {path.name}"
    times = [float(value) for value in rows[slews.index(slew)].split(",")]
    assert len(times) == len(shares)
    return list(zip(times, shares))


def subcircuit_ports(netlist):
    return {match.group(1): match.group(2).split()
            for match in re.finditer(r"^\.SUBCKT (\S+) (.*)$", netlist.read_text(), re.M)}


def instance(name, cell, ports, nets):
    return f"{name} " + " ".join({"VDD": "vdd", "VSS": "0"}.get(port) or nets[port] for port in ports) + f" {cell}"


def hand_deck(case, netlist, standard_load, folder):
    ports = subcircuit_ports(netlist)
    lines = ["* waveform_inverting, written by the test", f'.include "{os.environ["PDK_ROOT"]}/asap7/models/ngspice/7nm_TT.pm"',
             f'.include "{netlist}"', ".temp 25", ".options gminsteps=0", f"vdd vdd 0 {VDD}"]

    # Drive the kit's rising pre-driver edge at the case's slew, a row of its table
    edge = [f"{5 + time:.9g}p {VDD * share:.9g}" for time, share in kit_edge(case["input_slew_ps"])]
    lines.append(f"vin p0 0 pwl(0 0 {' '.join(edge)})")
    for number, stage in enumerate(case["stage"], 1):
        nets = {pin: ("vdd" if level else "0") for pin, level in stage["sides"].items()}
        nets[stage["input"]] = f"p{number - 1}"
        nets["Y"] = f"p{number}"
        lines.append(instance(f"xstage{number}", stage["cell"], ports[stage["cell"]], nets))
        lines.append(f"cwire{number} p{number} 0 {stage['wire_ff']}f")
        for index, load in enumerate(stage["fanout"]):
            nets = {pin: ("vdd" if level else "0") for pin, level in load["sides"].items()}
            nets[load["pin"]] = f"p{number}"
            nets["Y"] = f"q{number}_{index}"
            lines.append(instance(f"xload{number}_{index}", load["cell"], ports[load["cell"]], nets))
            lines.append(f"cload{number}_{index} q{number}_{index} 0 {standard_load}f")

    # Measure every stage output at half the supply
    lines += [".control", "tran 1p 4000p 0 1p"]
    edge = "rise"
    for number, stage in enumerate(case["stage"], 1):
        if stage["cell"] in INVERTING:
            edge = "fall" if edge == "rise" else "rise"
        lines.append(f"meas tran t{number} trig v(p0) val={VDD / 2} rise=1 targ v(p{number}) val={VDD / 2} {edge}=1")
    lines.append('echo "' + " ".join(f"$&t{number}" for number in range(1, len(case["stage"]) + 1)) + '" > arrivals.txt')
    lines += ["quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    osdi = f"{os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "HOME": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = (folder / "arrivals.txt").read_text().split()
    assert len(values) == len(case["stage"]), values
    return [float(value) * 1e12 for value in values]


def test_path_deck_agrees_with_a_deck_written_apart(tmp_path):
    case = tomllib.loads(CASE.read_text())
    assert case["input_edge"] == "rise"
    cells = sorted({stage["cell"] for stage in case["stage"]} |
                   {load["cell"] for stage in case["stage"] for load in stage["fanout"]})
    netlist = BUILD / "netlist" / "paths" / ("+".join(cells) + ".sp")
    stages = BUILD / "report" / "stages.csv"
    for needed in (netlist, stages, BUILD / "ref" / "tt" / "R.json"):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: run make report")
    standard_load = json.loads((BUILD / "ref" / "tt" / "R.json").read_text())["standard_load_ff"]
    expected = hand_deck(case, netlist.resolve(), standard_load, tmp_path)

    with open(stages, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["case"] == "waveform_inverting"]
    arrival = 0.0
    for row, hand in zip(rows, expected):
        arrival += float(row["ngspice_delay_ps"])
        print(f"stage {row['stage']}: runner {arrival:.3f} ps, deck written apart {hand:.3f} ps")
        assert arrival == pytest.approx(hand, rel=LIMIT_PCT / 100)
    assert len(rows) == len(expected)
