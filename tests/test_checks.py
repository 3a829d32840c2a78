import os
import stat

import pytest

from measure import checks, loop
from measure.waves import MeasureError


def test_codes_within_their_banks():
    assert checks.preset_codes(["53", "19", "4"]) == {"coarse": 53, "fine": 19, "ilfd": 4}
    assert checks.preset_codes(["0", "0", "0"]) == {"coarse": 0, "fine": 0, "ilfd": 0}
    assert checks.preset_codes(["127", "64", "7"]) == {"coarse": 127, "fine": 64, "ilfd": 7}


@pytest.mark.parametrize("words", [["999", "0", "9"], ["128", "0", "0"], ["0", "65", "0"], ["0", "100", "0"],
                                   ["0", "0", "8"], ["-1", "0", "0"], ["53", "19"], ["53", "19", "4", "1"],
                                   ["53", "x", "4"], ["5_3", "19", "4"], ["53.0", "19", "4"], []])
def test_codes_outside_their_banks_or_garbled_fail(words):
    with pytest.raises(MeasureError):
        checks.preset_codes(words)


def test_code_check_command_names_the_bad_code(capsys):
    assert checks.main(["--codes", "999 0 9"]) == 1
    assert capsys.readouterr().out.strip() == "coarse code 999 lies outside 0 to 127"
    assert checks.main(["--codes", "53 100 4"]) == 1
    assert "fine code 100" in capsys.readouterr().out
    assert checks.main(["--codes", "53 19 4"]) == 0
    assert checks.main(["--codes", ""]) == 0
    assert checks.main([]) == 1


def fake_ngspice(folder):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\nexit 0\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="^ngspice not found on PATH$"):
        checks.require_tools()


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path)))
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="^PDK_ROOT is not set or has no sky130A$"):
        checks.require_tools()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        checks.require_tools()
    checks.require_tools(pdk=False)


def test_tools_found(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path)))
    (tmp_path / "kit" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    checks.require_tools()


def test_whole_loop_arguments_checked_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path)))
    (tmp_path / "kit" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("\n")
    folder = tmp_path / "run"
    given = [str(folder), str(header), str(netlist), "tt"]
    assert loop.whole_arguments(given) == (str(folder), str(header), str(netlist), "tt", None)
    assert loop.whole_arguments(given + ["53", "64", "7"])[4] == {"coarse": 53, "fine": 64, "ilfd": 7}
    for bad in (given + ["999", "0", "9"], given + ["53", "100", "4"], given + ["53", "19"], given[:3],
                [str(folder), str(tmp_path / "none.spice"), str(netlist), "tt"]):
        with pytest.raises(MeasureError):
            loop.whole_arguments(bad)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        loop.whole_arguments(given)
    assert not folder.exists()
