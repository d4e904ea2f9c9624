# Kit access tests

import gzip
import os
import re

import pytest
from liberty.parser import parse_liberty

from zupathcheck import kit

FIXTURE_CELLS = {
    "AO": "INVx2_ASAP7_75t_R",
    "OA": "INVx3_ASAP7_75t_R",
    "SIMPLE": "INVx4_ASAP7_75t_R",
    "INVBUF": "INVx1_ASAP7_75t_R",
}


@pytest.fixture(scope="session")
def roots():
    return kit.kit_roots()


@pytest.fixture(scope="session")
def shipped(roots):
    _, flow_home = roots
    files = kit.library_files(flow_home, "R", "tt")

    # Copy the real headers
    headers = {}
    for kind, path in files.items():
        lines = []
        with gzip.open(path, "rt") as stream:
            for line in stream:
                if line.startswith("  cell ("):
                    break
                lines.append(line)
        headers[kind] = "".join(lines)

    # Copy a few real inverter cells
    with gzip.open(files["INVBUF"], "rt") as stream:
        text = stream.read()
    cells = {}
    for kind, name in FIXTURE_CELLS.items():
        start = text.index(f"  cell ({name}) {{")
        cells[kind] = text[start:text.index("\n  cell (", start) + 1]
    return headers, cells


@pytest.fixture(scope="session")
def cdl_text(roots):
    pdk_root, _ = roots
    return kit.cdl_file(pdk_root, "R").read_text()


def subckt_text(cdl_text, cell):
    start = cdl_text.index(f".SUBCKT {cell} ")
    return cdl_text[start:cdl_text.index(".ENDS", start) + len(".ENDS")] + "\n"


def make_flow(tmp_path, shipped, edits=None, kinds=kit.KINDS, date="211120"):
    headers, cells = shipped
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True, exist_ok=True)
    for kind in kinds:
        header = headers[kind]
        for old, new in (edits or {}).get(kind, []):
            assert old in header
            header = header.replace(old, new)
        path = folder / f"asap7sc7p5t_{kind}_RVT_TT_nldm_{date}.lib.gz"
        with gzip.open(path, "wt") as stream:
            stream.write(header + cells[kind] + "}\n")
    return tmp_path / "flow"


# Roots and files

def test_roots_come_from_the_environment(roots):
    pdk_root, flow_home = roots
    assert str(pdk_root) == os.environ["PDK_ROOT"]
    assert str(flow_home) == os.environ["FLOW_HOME"]


def test_missing_variable_is_named(tmp_path):
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_roots({"FLOW_HOME": str(tmp_path)})
    with pytest.raises(kit.KitError, match="FLOW_HOME"):
        kit.kit_roots({"PDK_ROOT": str(tmp_path), "FLOW_HOME": str(tmp_path / "nokit")})


def test_kit_files_exist(roots):
    pdk_root, flow_home = roots
    assert kit.osdi_model(pdk_root).name == "bsimcmg.osdi"
    for corner, name in kit.CORNERS.items():
        assert kit.model_card(pdk_root, corner).name == f"7nm_{name}.pm"
    for flavour in kit.FLAVOURS:
        assert kit.cdl_file(pdk_root, flavour).name == f"asap7sc7p5t_28_{flavour}.cdl"
        assert kit.lef_file(flow_home, flavour).name.startswith(f"asap7sc7p5t_28_{flavour}_1x_")


def test_unknown_flavour_and_corner(roots):
    _, flow_home = roots
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library_files(flow_home, "nokit", "tt")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library_files(flow_home, "R", "nokit")


def test_linked_library_resolves(roots):
    _, flow_home = roots
    files = kit.library_files(flow_home, "R", "ff")
    assert list(files) == list(kit.KINDS)
    assert all(not path.is_symlink() for path in files.values())
    assert files["SIMPLE"].name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"


# Header facts

@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_header_facts_tt(roots, flavour):
    _, flow_home = roots
    facts = kit.header_facts(flow_home, flavour, "tt")
    assert facts.library_name.startswith(f"asap7sc7p5t_INVBUF_{kit.FLAVOURS[flavour]}_TT")
    assert facts.time_unit == "1ps" and facts.time_scale == 1e-12
    assert facts.capacitive_load_unit == (1.0, "ff") and facts.cap_scale == 1e-15
    assert facts.pulling_resistance_unit == "1kohm" and facts.resistance_scale == 1e3
    assert facts.voltage_unit == "1V" and facts.current_unit == "1mA"
    assert facts.leakage_power_unit == "1pW"
    assert facts.nom_voltage == 0.7 and facts.nom_temperature == 25 and facts.nom_process == 1
    assert facts.voltage_map == (("VDD", 0.7), ("VSS", 0.0), ("GND", 0.0))
    assert facts.operating_conditions == "PVT_0P7V_25C"
    assert facts.operating_point == (1.0, 25.0, 0.7)
    assert facts.slew_derate == 1.0
    for edge in ("rise", "fall"):
        assert facts.delay_threshold(edge) == 0.5
        assert facts.delay_threshold(edge, "output") == 0.5
        assert facts.slew_thresholds(edge) == (0.1, 0.9)


def test_header_facts_ff_rvt(roots):
    _, flow_home = roots
    facts = kit.header_facts(flow_home, "R", "ff")
    assert facts.nom_voltage == 0.77 and facts.nom_temperature == 0
    assert facts.operating_conditions == "PVT_0P77V_0C"
    assert "PVT_0P77V_0C" in facts.header_text and "FF_0.77_0" not in facts.header_text


def test_header_text_reads_back(roots):
    _, flow_home = roots
    facts = kit.header_facts(flow_home, "R", "tt")
    text = facts.header_text
    library = parse_liberty(f"library ({facts.library_name}) {{\n{text}}}\n")
    assert library["time_unit"] == "1ps"
    assert [group.group_name for group in library.groups] == [
        "operating_conditions", "lu_table_template", "input_voltage", "output_voltage",
        "normalized_driver_waveform", "normalized_driver_waveform", "normalized_driver_waveform",
    ]
    assert library.get_groups("lu_table_template")[0].args == ["waveform_template_name"]
    for dropped in ("comment", "date", "revision", "delay_template", "power_lut_template", "/*"):
        assert dropped not in text
    order = [text.index(word) for word in (
        "capacitive_load_unit", "voltage_map", "operating_conditions (",
        "default_operating_conditions", "input_voltage (", "output_voltage (",
        "PreDriver20.5:rise", "PreDriver20.5:fall",
    )]
    assert order == sorted(order)


# Driver waveform

# Rows of PreDriver20.5 at 20 and 40 ps in the shipped TT files, at the shares 0.1, 0.437223, 0.9 and 1
KIT_ROW_20 = {0.1: 2.5, 0.437223: 8.5, 0.9: 22.5, 1.0: 26.625}
KIT_ROW_40 = {0.1: 5.0, 0.437223: 17.0, 0.9: 45.0, 1.0: 53.25}


@pytest.mark.parametrize("flavour, corner", [("R", "tt"), ("L", "ff"), ("SL", "ss")])
def test_driver_waveform_is_read(roots, flavour, corner):
    _, flow_home = roots
    facts = kit.header_facts(flow_home, flavour, corner)
    for edge in ("rise", "fall"):
        waveform = getattr(facts, f"driver_waveform_{edge}")
        assert waveform.name == f"PreDriver20.5:{edge}"
        assert waveform.slews == (5, 10, 20, 40, 80, 160, 320)
        assert waveform.shares[0] == 0 and waveform.shares[-1] == 1 and len(waveform.shares) == 17
        row = dict(zip(waveform.shares, waveform.at(20)))
        assert {share: row[share] for share in KIT_ROW_20} == KIT_ROW_20


def test_driver_waveform_between_and_past_rows(roots):
    _, flow_home = roots
    waveform = kit.header_facts(flow_home, "R", "tt").driver_waveform_rise
    row = dict(zip(waveform.shares, waveform.at(30)))
    for share in KIT_ROW_20:
        assert row[share] == pytest.approx((KIT_ROW_20[share] + KIT_ROW_40[share]) / 2)

    # Past the last row the rows 160 and 320 ps go on in a straight line, one slew between 10% and 90%
    row = dict(zip(waveform.shares, waveform.at(480)))
    assert row[0.9] - row[0.1] == pytest.approx(480)
    assert row[1.0] == pytest.approx(1.5 * 426)


def made_up_waveform():
    # Rows that are not one shape, so that every corner differs
    return kit.DriverWaveform("made:rise", (10.0, 20.0, 40.0), (0.0, 0.5, 1.0),
                              ((0.0, 6.0, 13.0), (0.0, 11.0, 27.0), (0.0, 23.0, 49.0)))


@pytest.mark.parametrize("slew, expected", [
    (15.0, (0.0, 8.5, 20.0)),
    (30.0, (0.0, 17.0, 38.0)),
    (50.0, (0.0, 29.0, 60.0)),
    (7.5, (0.0, 4.75, 9.5)),
    (40.0, (0.0, 23.0, 49.0)),
], ids=["between-first-rows", "last-interval", "past-last-row", "before-first-row", "on-a-row"])
def test_driver_waveform_interpolates_in_the_slew(slew, expected):
    assert made_up_waveform().at(slew) == pytest.approx(expected)


def test_driver_waveform_that_runs_backwards_is_refused():
    with pytest.raises(kit.KitError, match="does not rise in time at slew 1"):
        made_up_waveform().at(1.0)


def without_waveforms(header):
    return re.sub(r"  normalized_driver_waveform \(.*?\n  \}\n", "", header, flags=re.S)


def test_missing_driver_waveform_names_the_file(tmp_path, shipped):
    headers, cells = shipped
    flow_home = make_flow(tmp_path, ({**headers, "OA": without_waveforms(headers["OA"])}, cells))
    with pytest.raises(kit.KitError, match=r"asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz declares 0 "
                                           r"normalized_driver_waveform groups named \*:rise"):
        kit.header_facts(flow_home, "R", "tt")


def test_differing_driver_waveform_rows_fail(tmp_path, shipped):
    edit = [('"0, 24, 40, 54, 70,', '"0, 24, 41, 54, 70,')]
    flow_home = make_flow(tmp_path, shipped, {"AO": edit})
    with pytest.raises(kit.KitError) as caught:
        kit.header_facts(flow_home, "R", "tt")
    message = str(caught.value)
    print(message)
    assert "normalized_driver_waveform PreDriver20.5:rise differs" in message
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz and asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz" in message


@pytest.mark.parametrize("old, new", [
    ('0.958983, 1");', '0.958983, 0.99");'),
    ('index_2 ("0, 0.03,', 'index_2 ("0.01, 0.03,'),
], ids=["short-of-1", "after-0"])
def test_waveform_that_does_not_run_from_0_to_1_is_refused(tmp_path, shipped, old, new):
    flow_home = make_flow(tmp_path, shipped, {"SIMPLE": [(old, new)]})
    with pytest.raises(kit.KitError, match=r"PreDriver20.5:rise of asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120"
                                           r".lib.gz: index_2 .* does not run from 0 to 1"):
        kit.header_facts(flow_home, "R", "tt")


def test_waveform_with_two_names_is_refused(tmp_path, shipped):
    edit = [('    driver_waveform_name : "PreDriver20.5:fall";\n',
             '    driver_waveform_name : "PreDriver20.5:fall";\n    driver_waveform_name : "Other:fall";\n')]
    flow_home = make_flow(tmp_path, shipped, {"AO": edit})
    with pytest.raises(kit.KitError, match="asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz gives 2 driver_waveform_name"):
        kit.header_facts(flow_home, "R", "tt")


def test_waveform_row_that_runs_back_is_refused(tmp_path, shipped):
    edit = [('"0, 12, 20, 27,', '"0, 12, 11, 27,')]
    flow_home = make_flow(tmp_path, shipped, {"INVBUF": edit})
    with pytest.raises(kit.KitError, match="the row of slew 160 does not run forward in time"):
        kit.header_facts(flow_home, "R", "tt")


def test_missing_threshold_is_named(tmp_path, shipped):
    flow_home = make_flow(tmp_path, shipped, {"OA": [("  slew_upper_threshold_pct_rise : 90;\n", "")]})
    with pytest.raises(kit.KitError, match=r"slew_upper_threshold_pct_rise is missing from asap7sc7p5t_OA_RVT"):
        kit.header_facts(flow_home, "R", "tt")


def test_differing_threshold_names_both_files(tmp_path, shipped):
    edit = [("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;")]
    flow_home = make_flow(tmp_path, shipped, {"SIMPLE": edit})
    with pytest.raises(kit.KitError) as caught:
        kit.header_facts(flow_home, "R", "tt")
    message = str(caught.value)
    assert "input_threshold_pct_rise" in message
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz gives 50" in message
    assert "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz gives 40" in message


def test_other_attributes_may_differ(tmp_path, shipped):
    edit = [("default_max_transition : 320;", "default_max_transition : 4000;")]
    flow_home = make_flow(tmp_path, shipped, {"AO": edit})
    assert kit.header_facts(flow_home, "R", "tt").nom_voltage == 0.7


def test_garbled_header_is_refused(tmp_path, shipped):
    flow_home = make_flow(tmp_path, shipped, {"INVBUF": [('time_unit : "1ps";', 'time_unit "1ps";')]})
    with pytest.raises(kit.KitError, match="liberty-parser cannot read the header of asap7sc7p5t_INVBUF"):
        kit.header_facts(flow_home, "R", "tt")


def test_nameless_operating_conditions_is_named(tmp_path, shipped):
    edit = [("operating_conditions (PVT_0P7V_25C) {", "operating_conditions () {"),
            ("default_operating_conditions : PVT_0P7V_25C;", "")]
    flow_home = make_flow(tmp_path, shipped, {kind: edit for kind in kit.KINDS})
    with pytest.raises(kit.KitError, match="operating_conditions group of .*has no name"):
        kit.header_facts(flow_home, "R", "tt")


def test_missing_kind_is_named(tmp_path, shipped):
    flow_home = make_flow(tmp_path, shipped, kinds=("OA", "SIMPLE", "INVBUF"))
    with pytest.raises(kit.KitError, match="AO library RVT TT: no file matches"):
        kit.library_files(flow_home, "R", "tt")


def test_two_real_files_of_one_kind(tmp_path, shipped):
    make_flow(tmp_path, shipped)
    flow_home = make_flow(tmp_path, shipped, kinds=("AO",), date="220101")
    with pytest.raises(kit.KitError, match="AO library RVT TT: 2 files match"):
        kit.library_files(flow_home, "R", "tt")


def test_link_to_the_same_file_is_one_file(tmp_path, shipped):
    flow_home = make_flow(tmp_path, shipped)
    folder = flow_home / "platforms" / "asap7" / "lib" / "NLDM"
    (folder / "asap7sc7p5t_AO_RVT_TT_nldm_200101.lib.gz").symlink_to("asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz")
    assert kit.library_files(flow_home, "R", "tt")["AO"].name == "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"


# Cell grids and areas

@pytest.mark.parametrize("cell, first_load, last_load", [
    ("INVx1_ASAP7_75t_R", 0.72, 46.08),
    ("BUFx8_ASAP7_75t_R", 5.76, 368.64),
    ("OAI21xp5", 0.36, 23.04),
])
def test_cell_grid(roots, cell, first_load, last_load):
    _, flow_home = roots
    slews, loads = kit.cell_grid(flow_home, "R", "tt", cell)
    assert slews == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert len(loads) == 7 and loads[0] == first_load and loads[-1] == last_load


def test_differing_grid_is_refused(tmp_path, shipped):
    headers, cells = shipped
    table = cells["INVBUF"].index("fall_transition (")
    changed = cells["INVBUF"][:table] + cells["INVBUF"][table:].replace("0.72, 1.44", "0.7, 1.44", 1)
    flow_home = make_flow(tmp_path, (headers, {**cells, "INVBUF": changed}))
    with pytest.raises(kit.KitError, match=r"pin \(Y\) timing from A fall_transition"):
        kit.cell_grid(flow_home, "R", "tt", "INVx1")


# Design rules

def test_max_transition_of_every_flavour_at_tt(roots):
    _, flow_home = roots
    for flavour in kit.FLAVOURS:
        found = kit.max_transition(flow_home, flavour, "tt")
        print(f"{flavour} tt max_transition {found:g}")
        assert found == 320.0


def edited_cell(shipped, kind, old, new):
    headers, cells = shipped
    assert old in cells[kind]
    return headers, {**cells, kind: cells[kind].replace(old, new)}


@pytest.mark.parametrize("kind", ["SIMPLE", "INVBUF"])
def test_max_transition_differing_in_one_file_is_named(tmp_path, shipped, kind):
    flow_home = make_flow(tmp_path, edited_cell(shipped, kind, "max_transition : 320;", "max_transition : 400;"))
    with pytest.raises(kit.KitError, match="max_transition differs") as caught:
        kit.max_transition(flow_home, "R", "tt")
    print(caught.value)
    assert f"asap7sc7p5t_{kind}_RVT_TT_nldm_211120.lib.gz gives 400" in str(caught.value)


def test_input_pin_without_max_transition_is_named(tmp_path, shipped):
    flow_home = make_flow(tmp_path, edited_cell(shipped, "OA", "max_transition : 320;", ""))
    with pytest.raises(kit.KitError, match="asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz gives no max_transition on "
                                           "input pin INVx3_ASAP7_75t_R/A"):
        kit.max_transition(flow_home, "R", "tt")


def test_max_transition_in_a_comment_or_on_an_output_is_not_read(tmp_path, shipped):
    headers, cells = edited_cell(shipped, "AO", "max_capacitance :", "max_transition : 999;\n      max_capacitance :")
    cells = {**cells, "AO": cells["AO"].replace("max_transition : 320;", "/* max_transition : 5; { */ max_transition : 320;")}
    flow_home = make_flow(tmp_path, (headers, cells))
    assert kit.max_transition(flow_home, "R", "tt") == 320.0


def test_garbled_max_transition_is_refused(tmp_path, shipped):
    headers, cells = shipped
    cells = {kind: text.replace("max_transition : 320;", "max_transition : wide;") for kind, text in cells.items()}
    flow_home = make_flow(tmp_path, (headers, cells))
    with pytest.raises(kit.KitError, match="'wide', not a number"):
        kit.max_transition(flow_home, "R", "tt")


def test_max_capacitance_of_each_output(roots):
    _, flow_home = roots
    assert kit.max_capacitance(flow_home, "R", "tt", "FAx1") == {"CON": 46.08, "SN": 46.08}
    assert kit.max_capacitance(flow_home, "R", "tt", "BUFx8_ASAP7_75t_R") == {"Y": 368.64}


def test_input_capacitance_of_the_shipped_cell(roots):
    _, flow_home = roots
    found = kit.input_capacitance(flow_home, "R", "tt", "FAx1")
    print(found)
    assert sorted(found) == ["A", "B", "CI"] and all(value > 0 for value in found.values())


def test_input_without_capacitance_is_refused(tmp_path, shipped):
    headers, cells = shipped
    start = cells["INVBUF"].index("pin (A)")
    text = cells["INVBUF"][:start] + cells["INVBUF"][start:].replace("      capacitance :", "      nocapacitance :", 1)
    flow_home = make_flow(tmp_path, (headers, {**cells, "INVBUF": text}))
    with pytest.raises(kit.KitError, match="capacitance is missing from pin A of INVx1_ASAP7_75t_R"):
        kit.input_capacitance(flow_home, "R", "tt", "INVx1")


def test_output_without_max_capacitance_is_refused(tmp_path, shipped):
    flow_home = make_flow(tmp_path, edited_cell(shipped, "INVBUF", "max_capacitance : 46.08;", ""))
    with pytest.raises(kit.KitError, match="max_capacitance is missing from pin Y of INVx1_ASAP7_75t_R"):
        kit.max_capacitance(flow_home, "R", "tt", "INVx1")


def test_cell_area(roots):
    _, flow_home = roots
    assert kit.cell_area(flow_home, "R", "INVx1_ASAP7_75t_R") == 0.04374
    with pytest.raises(kit.KitError, match="nokit"):
        kit.cell_area(flow_home, "R", "nokit")


# Netlists

@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"])
def test_ngspice_conversion(roots, cell):
    pdk_root, _ = roots
    subckt = kit.read_subckt(kit.cdl_file(pdk_root, "R"), cell)
    lines = kit.ngspice_subckt(subckt).splitlines()
    assert lines[0] == f".SUBCKT {cell} {' '.join(subckt.ports)}"
    assert lines[-1].startswith(".ENDS")
    devices = lines[1:-1]
    assert len(devices) == len(subckt.devices) > 0
    for line in devices:
        assert re.fullmatch(r"NMM\d+ \S+ \S+ \S+ \S+ [np]mos_rvt l=20n nfin=\d+", line), line
    if cell.startswith("INVx1"):
        assert "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=3" in devices


def test_write_netlist(roots, tmp_path):
    pdk_root, _ = roots
    path = kit.write_netlist(pdk_root, "R", ["INVx1", "OAI21xp5_ASAP7_75t_R"], tmp_path / "build" / "cells.sp")
    text = path.read_text()
    assert text.startswith("*")
    assert ".SUBCKT INVx1_ASAP7_75t_R " in text and ".SUBCKT OAI21xp5_ASAP7_75t_R " in text
    assert "w=" not in text


def test_pin_directions(roots):
    pdk_root, _ = roots
    cdl = kit.cdl_file(pdk_root, "R")
    assert kit.pin_directions(kit.read_subckt(cdl, "OAI21xp5_ASAP7_75t_R")) == {
        "A1": "input", "A2": "input", "B": "input", "VDD": "supply", "VSS": "supply", "Y": "output",
    }
    adder = kit.pin_directions(kit.read_subckt(cdl, "FAx1_ASAP7_75t_R"))
    assert adder["CON"] == "output" and adder["SN"] == "output"
    assert adder["A"] == adder["B"] == adder["CI"] == "input"


def test_unconnected_port_is_refused(tmp_path, cdl_text):
    text = subckt_text(cdl_text, "INVx1_ASAP7_75t_R").replace(" A VDD VSS Y", " A VDD VSS Y NC", 1)
    (tmp_path / "cells.cdl").write_text(text)
    subckt = kit.read_subckt(tmp_path / "cells.cdl", "INVx1_ASAP7_75t_R")
    with pytest.raises(kit.KitError, match="port NC"):
        kit.pin_directions(subckt)


def test_missing_cdl(tmp_path):
    with pytest.raises(kit.KitError, match="CDL netlist"):
        kit.cdl_file(tmp_path / "nokit", "R")
    with pytest.raises(kit.KitError, match="nokit.cdl"):
        kit.read_subckt(tmp_path / "nokit.cdl", "INVx1_ASAP7_75t_R")


def test_missing_cell_in_cdl(tmp_path, cdl_text):
    (tmp_path / "cells.cdl").write_text(subckt_text(cdl_text, "INVx1_ASAP7_75t_R"))
    with pytest.raises(kit.KitError, match="OAI21xp5_ASAP7_75t_R is not defined"):
        kit.read_subckt(tmp_path / "cells.cdl", "OAI21xp5_ASAP7_75t_R")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ENDS", "R0 Y VSS 1k\n.ENDS"), "R0, which is not an M device"),
    (lambda text: text.replace(".ENDS", "C0 Y VSS 1f\n.ENDS"), "C0, which is not an M device"),
    (lambda text: text.replace("nmos_rvt", "nokit_nfet"), "model nokit_nfet"),
    (lambda text: text.replace(" nfin=3", ""), "has no nfin"),
    (lambda text: text.replace(" nfin=3", "\n+ nfin"), "cannot parse parameter 'nfin'"),
    (lambda text: "+ nfin=3\n" + text, "continuation line with nothing to continue"),
])
def test_unknown_device_is_refused(tmp_path, cdl_text, edit, message):
    (tmp_path / "cells.cdl").write_text(edit(subckt_text(cdl_text, "INVx1_ASAP7_75t_R")))
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.read_subckt(tmp_path / "cells.cdl", "INVx1_ASAP7_75t_R")
