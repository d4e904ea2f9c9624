# Command-line set-up checks

import json

import pytest

from zupathcheck import cli


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(cli.SetupError, match="ngspice"):
        cli.require_tools(("ngspice",))


def test_missing_kit_variable_stops_the_build(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["stdload"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_cell_of_another_kit_is_refused(capsys):
    assert cli.main(["cells", "INVx1_nokit"]) == 1
    out, err = capsys.readouterr()
    assert "INVx1_nokit" in err
    # The workers' share is printed after a failed command too
    assert out.splitlines()[-1].startswith("zupathcheck cells: ngspice ran no script in ")


def test_models_without_an_inverter_name_the_missing_tau(tmp_path, capsys):
    # A build with the reference iteration and one written cell, but no INVx1
    (tmp_path / "ref" / "tt").mkdir(parents=True)
    (tmp_path / "ref" / "tt" / "R.json").write_text('{"reference_slew_ps": 11.0, "standard_load_ff": 1.0}')
    (tmp_path / "cells" / "tt").mkdir(parents=True)
    slews, loads = [5.0, 11.0, 40.0], [1.0, 2.0, 4.0]
    table = [[s * 0.2 + c * 3 + 4 for c in loads] for s in slews]
    timing = {"related_pin": "A", "output": "Y", "timing_sense": "positive_unate", "when": None,
              "index_1": slews, "index_2": loads, "cell_rise": table, "cell_fall": table,
              "rise_transition": table, "fall_transition": table}
    record = {"name": "BUFx8_ASAP7_75t_R", "inputs": [{"name": "A", "rise_capacitance": 0.3,
                                                       "fall_capacitance": 0.3}], "timing": [timing]}
    (tmp_path / "cells" / "tt" / "BUFx8_ASAP7_75t_R.json").write_text(json.dumps(record))
    assert cli.main(["--build", str(tmp_path), "models", "BUFx8_ASAP7_75t_R"]) == 1
    assert "no tau for the R flavour" in capsys.readouterr().err
