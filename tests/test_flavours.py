# Flavour inputs

import gzip

import pytest

from zupathcheck import characterise as flow
from zupathcheck import cli, decks, kit
from zupathcheck.logic import Arc

INVERTER_START = (("Y", 1, 0),)


def copy_headers(flow_home, folder, flavour, edits=()):
    """The flavour's four shipped files cut to their header and first cell, with edits in every one."""
    folder.mkdir(parents=True, exist_ok=True)
    for kind, path in kit.library_files(flow_home, flavour, "tt").items():
        lines, cells = [], 0
        with gzip.open(path, "rt") as stream:
            for line in stream:
                if line.startswith("  cell ("):
                    cells += 1
                    if cells == 2:
                        break
                lines.append(line)
        text = "".join(lines)
        for old, new in edits:
            assert old in text, f"{old!r} is not in {path.name}"
            text = text.replace(old, new)
        with gzip.open(folder / path.name, "wt") as stream:
            stream.write(text + "}\n")


@pytest.fixture
def edited_flow(tmp_path, monkeypatch):
    """A flow whose L files give 40% as the falling output threshold and whose R files are the kit's."""
    _, flow_home = kit.kit_roots()
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    copy_headers(flow_home, folder, "R")
    copy_headers(flow_home, folder, "L", [("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;")])
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return tmp_path


def inverter_deck(ctx):
    cell = f"INVx1_ASAP7_75t_{ctx.flavour}"
    arc = Arc(cell, "A", "Y", (), "negative_unate", INVERTER_START)
    return decks.arc_section("0", ctx.bench(cell), arc, [(20e-12, 1e-15)], 1e-12, 1e-12)


def test_each_flavour_reads_its_own_thresholds(edited_flow):
    found = {}
    for flavour in ("R", "L"):
        ctx = flow.context(edited_flow / "build", "tt", flavour, [])
        found[flavour] = ctx
        print(f"{flavour}: falling output threshold {ctx.thresholds.output_fall:g}")
    assert found["L"].thresholds.output_fall == 0.4
    assert found["R"].thresholds.output_fall == 0.5
    assert found["L"].thresholds.output_rise == found["R"].thresholds.output_rise == 0.5

    # The falling output's delay is read at 40% of 0.7 V in L only
    assert "when v(y)=0.28 fall=last" in inverter_deck(found["L"])
    assert "when v(y)=0.35 fall=last" in inverter_deck(found["R"])
    assert "v(y)=0.28" not in inverter_deck(found["R"])


def test_differing_threshold_within_a_flavour_names_it(edited_flow):
    _, flow_home = kit.kit_roots()
    # Put the kit's 50% back into the L flavour's INVBUF file alone
    path = kit.library_files(flow_home, "L", "tt")["INVBUF"]
    with gzip.open(path, "rt") as stream:
        text = stream.read()
    with gzip.open(path, "wt") as stream:
        stream.write(text.replace("output_threshold_pct_fall : 40;", "output_threshold_pct_fall : 50;"))
    with pytest.raises(kit.KitError, match="output_threshold_pct_fall"):
        kit.header_facts(flow_home, "L", "tt")
    assert kit.header_facts(flow_home, "R", "tt").output_threshold_pct_fall == 50


@pytest.fixture
def pdk_without(tmp_path, monkeypatch):
    """A kit root that holds the models and the R netlist, and no netlist of the L flavour."""
    pdk_root, _ = kit.kit_roots()
    root = tmp_path / "pdk"
    (root / "asap7" / "netlist").mkdir(parents=True)
    (root / "asap7" / "models").symlink_to(pdk_root / "asap7" / "models")
    (root / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl").symlink_to(kit.cdl_file(pdk_root, "R"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_missing_flavour_cdl_is_named(pdk_without, tmp_path):
    with pytest.raises(kit.KitError, match=r"CDL netlist .*asap7sc7p5t_28_L\.cdl does not exist"):
        flow.context(tmp_path / "build", "tt", "L", ["INVx1_ASAP7_75t_L"])
    assert flow.context(tmp_path / "build", "tt", "R", []).flavour == "R"


def test_build_of_a_flavour_without_its_cdl_stops(pdk_without, tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path / "build"), "cells", "INVx1_ASAP7_75t_L"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "asap7sc7p5t_28_L.cdl does not exist" in err
