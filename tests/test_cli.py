# Command-line set-up checks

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
    assert "INVx1_nokit" in capsys.readouterr().err
