import os
import stat

import pytest

from measure import checks, loop, settle
from measure.session import Pipe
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


MODE_LOG = """
Note: Compatibility modes selected: hs a


Circuit: probe
"""


def test_log_with_the_mode_passes():
    checks.require_mode(MODE_LOG, "probe")
    checks.require_mode(MODE_LOG.replace("Note: ", ""), "probe")


@pytest.mark.parametrize("line", ["Note: No compatibility mode selected!", "Note: Compatibility modes selected: hs",
                                  "Note: Compatibility modes selected: ps a", "Compatibility modes selected: hs a ps",
                                  ""])
def test_log_without_the_mode_fails(line):
    with pytest.raises(MeasureError, match="^probe: ngspice ran without"):
        checks.require_mode(MODE_LOG.replace("Note: Compatibility modes selected: hs a", line), "probe")


def test_mode_command_reads_a_log(tmp_path, capsys):
    (tmp_path / "good.log").write_text(MODE_LOG)
    (tmp_path / "bad.log").write_text("Note: No compatibility mode selected!\n")
    assert checks.main(["--mode", str(tmp_path / "good.log")]) == 0
    assert checks.main(["--mode", str(tmp_path / "bad.log")]) == 1
    assert "lacks" in capsys.readouterr().out
    assert checks.main(["--mode", str(tmp_path / "none.log")]) == 1
    assert "cannot read" in capsys.readouterr().out
    assert checks.main(["--mode"]) == 1


def test_start_up_file_holds_the_sign_off_lines():
    lines = (checks.STARTUP / ".spiceinit").read_text().splitlines()
    assert [line for line in lines if not line.startswith("*")] == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def test_start_up_folder_outside_signoff_replaces_any_other(tmp_path):
    outside = checks.ngspice_environment({"PATH": "/bin", "SPICE_USERINIT_DIR": str(tmp_path)})
    assert outside["SPICE_USERINIT_DIR"] == str(checks.STARTUP) and outside["PATH"] == "/bin"
    assert checks.ngspice_environment({})["SPICE_USERINIT_DIR"] == str(checks.STARTUP)
    under = checks.ngspice_environment({"SIGNOFF_DIR": "/run", "SPICE_USERINIT_DIR": str(tmp_path)})
    assert under["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert checks.ngspice_environment({"SIGNOFF_DIR": "/run"})["SPICE_USERINIT_DIR"] == str(checks.STARTUP)


PROBE_DECK = """mode probe
r1 in 0 1k
v1 in 0 1
.control
op
print v(in)
.endc
.end
"""


def probe(tmp_path, monkeypatch, startup):
    """A real batch run and a real pipe run of a one-resistor deck under the start-up folder given."""
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    deck = tmp_path / "deck" / "probe.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(PROBE_DECK)
    text = settle.run_deck(deck, tmp_path, "probe.log")
    pipe = Pipe(deck, tmp_path / "pipe.log", cwd=tmp_path)
    pipe.close()
    return text


def test_real_run_under_the_project_start_up_file_has_the_mode(tmp_path, monkeypatch):
    assert "Compatibility modes selected: hs a" in probe(tmp_path, monkeypatch, checks.STARTUP)
    assert "Compatibility modes selected: hs a" in (tmp_path / "pipe.log").read_text()


def test_real_run_without_a_start_up_file_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError, match="lacks \"Compatibility modes selected: hs a\""):
        probe(tmp_path, monkeypatch, tmp_path / "empty")
    assert "No compatibility mode selected" in (tmp_path / "probe.log").read_text()


def test_real_pipe_run_without_a_start_up_file_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setattr(settle, "run_deck", lambda deck, folder, name: "")
    with pytest.raises(MeasureError, match="lacks \"Compatibility modes selected: hs a\""):
        probe(tmp_path, monkeypatch, tmp_path / "empty")
    assert "No compatibility mode selected" in (tmp_path / "pipe.log").read_text()


def test_kit_folder_comes_from_pdk_root(tmp_path, monkeypatch):
    (tmp_path / "kit" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert checks.require_pdk() == tmp_path / "kit" / "sky130A"


def runners(tmp_path, monkeypatch):
    """Every way that measure starts ngspice, each on the one-resistor deck in a folder of its own."""
    from measure import blocks, duty, model, noise, tdc

    bench = tmp_path / "root" / "bench"
    bench.mkdir(parents=True)
    for name in ("blocks_probe.sp", "probe.sp"):
        (bench / name).write_text(PROBE_DECK)
    monkeypatch.setattr(blocks, "ROOT", tmp_path / "root")
    monkeypatch.setattr(blocks, "prepare", lambda text, corner, bench_dir, params=None: text)
    monkeypatch.setattr(model, "ROOT", tmp_path / "root")
    monkeypatch.setattr(duty, "DECK", bench / "probe.sp")
    monkeypatch.setattr(duty, "fill", lambda text, includes, params: text)
    monkeypatch.setattr(tdc, "DECK", bench / "probe.sp")

    def folder(name):
        path = tmp_path / "runs" / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    return {
        "blocks": lambda: blocks.simulate("probe", "tt", folder("blocks")),
        "duty": lambda: duty.simulate(folder("duty"), "probe", "h", "n", {"stop": 1e-9}),
        "model": lambda: model.run_deck(folder("model"), "probe"),
        "settle": lambda: settle.run_deck(bench / "probe.sp", folder("settle"), "probe.log"),
        "noise": lambda: noise.run_ngspice(bench / "probe.sp", folder("noise"), [], "probe.log"),
        "tdc": lambda: tdc.simulate(folder("tdc"), "probe", "op\nquit\n"),
        "pipe": lambda: Pipe(bench / "probe.sp", folder("pipe") / "probe.log", cwd=folder("pipe")).close(),
    }


RUNNERS = ("blocks", "duty", "model", "settle", "noise", "tdc", "pipe")


@pytest.mark.parametrize("runner", RUNNERS)
def test_every_run_without_the_mode_fails(tmp_path, monkeypatch, runner):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "empty"))
    with pytest.raises(MeasureError, match="lacks \"Compatibility modes selected: hs a\""):
        runners(tmp_path, monkeypatch)[runner]()


@pytest.mark.parametrize("runner", RUNNERS)
def test_every_run_outside_signoff_takes_the_project_start_up_file(tmp_path, monkeypatch, runner):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "empty"))
    try:
        runners(tmp_path, monkeypatch)[runner]()
    except MeasureError as error:
        # the probe deck writes none of the records that some runners read afterwards
        assert "Compatibility" not in str(error)
    assert not list(tmp_path.rglob(".spiceinit"))
