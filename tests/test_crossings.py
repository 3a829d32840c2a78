import os
import subprocess
import sys

import pytest

from measure import checks, crossings
from measure.waves import MeasureError

ROWS = [
    dict(name="dco_low", figure="dco.fmin_ghz", max=2.94),
    dict(name="dco_overlap", figure="dco.overlap_pct", min=20),
    dict(name="duty", figure="duty.duty_pct", min=48, max=52),
    dict(name="spur_stretch", figure="spur.ref_spur_dbc", max=-45, stretch=True),
]


def result(bench, figures, corner="slow_cold", exit=0):
    return dict(bench=bench, corner=corner, exit=exit, figures=figures, cpu=1.0)


def verdicts(results, corners=("slow_cold",)):
    return {(line["row"], line["corner"]): line["verdict"] for line in crossings.judge(results, ROWS, corners)}


def test_figures_inside_their_limits_are_met():
    found = verdicts([result("dco", dict(fmin_ghz=2.7, overlap_pct=30)), result("duty", dict(duty_pct=50.2)),
                      result("spur", dict(ref_spur_dbc=-50))])
    assert set(found.values()) == {"met"}


@pytest.mark.parametrize("figures, row", [(dict(fmin_ghz=2.95, overlap_pct=30), "dco_low"),
                                          (dict(fmin_ghz=2.7, overlap_pct=19.9), "dco_overlap")])
def test_figure_outside_its_limit_fails(figures, row):
    found = verdicts([result("dco", figures), result("duty", dict(duty_pct=50)), result("spur", dict(ref_spur_dbc=-50))])
    assert found[(row, "slow_cold")] == "fail"
    assert [key for key, verdict in found.items() if verdict == "fail"] == [(row, "slow_cold")]


@pytest.mark.parametrize("duty", [47.9, 52.1])
def test_both_sides_of_a_window_fail(duty):
    found = verdicts([result("duty", dict(duty_pct=duty))])
    assert found[("duty", "slow_cold")] == "fail"


def test_missing_figure_fails():
    found = verdicts([result("dco", dict(fmin_ghz=2.7)), result("duty", dict(duty_pct=50))])
    assert found[("dco_overlap", "slow_cold")] == "fail"
    assert found[("dco_low", "slow_cold")] == "met"


def test_bench_not_run_at_a_crossing_fails():
    found = verdicts([result("dco", dict(fmin_ghz=2.7, overlap_pct=30), corner="fast_hot")],
                     corners=("slow_cold", "fast_hot"))
    assert found[("dco_low", "slow_cold")] == "fail"
    assert found[("dco_low", "fast_hot")] == "met"


def test_failed_run_fails_even_with_figures():
    found = verdicts([result("dco", dict(fmin_ghz=2.7, overlap_pct=30), exit=1)])
    assert found[("dco run", "slow_cold")] == "fail"


def test_unmet_stretch_row_is_listed_but_does_not_fail():
    found = verdicts([result("spur", dict(ref_spur_dbc=-42))])
    assert found[("spur_stretch", "slow_cold")] == "unmet, stretch"


def test_rows_come_from_the_limits_without_mismatch_or_single_corner_rows():
    rows = {row["name"] for row in crossings.limit_rows()}
    assert {"dco_low", "dco_high", "dco_overlap", "dco_fine_step", "tap_divides", "tdc_step", "tdc_steps",
            "tdc_sign", "ilfd_low", "ilfd_high", "duty"} <= rows
    assert "duty_mismatch" not in rows and "power" not in rows


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(MeasureError):
        crossings.limit_rows(path)


def test_row_without_a_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dco_low"\nfigure = "dco.fmin_ghz"\n')
    with pytest.raises(MeasureError):
        crossings.limit_rows(path)


def test_printed_figures_skip_words():
    assert crossings.printed("fmin_ghz = 2.71\nband 40: 2.9 to 3.0 GHz\nnote = high\n") == {"fmin_ghz": 2.71}


def test_every_crossing_has_a_corner():
    for corner in crossings.CROSSINGS:
        process, passives, temp, vdd = crossings.blocks.CORNERS[corner]
        assert process in ("tt", "ss", "ff") and passives in ("typ", "high", "low")


def test_collected_results_are_read_back(tmp_path):
    kept = result("dco", dict(fmin_ghz=2.7))
    (tmp_path / "slow_cold" / "dco").mkdir(parents=True)
    crossings.keep(tmp_path / "slow_cold" / "dco", kept)
    assert crossings.collected(tmp_path) == [kept]


def test_garbled_collected_result_fails(tmp_path):
    (tmp_path / "slow_cold" / "dco").mkdir(parents=True)
    (tmp_path / "slow_cold" / "dco" / "result.json").write_text('{"bench": "dco", ')
    with pytest.raises(MeasureError):
        crossings.collected(tmp_path)


def test_collected_result_without_its_exit_fails(tmp_path):
    (tmp_path / "slow_cold" / "dco").mkdir(parents=True)
    kept = result("dco", dict(fmin_ghz=2.7))
    del kept["exit"]
    crossings.keep(tmp_path / "slow_cold" / "dco", kept)
    with pytest.raises(MeasureError):
        crossings.collected(tmp_path)


def collect_ilfd(tmp_path, capsys, low, high):
    (tmp_path / "tt" / "ilfd").mkdir(parents=True)
    crossings.keep(tmp_path / "tt" / "ilfd", result("ilfd", dict(lock_low_ghz=low, lock_high_ghz=high), corner="tt"))
    status = crossings.main(["--folder", str(tmp_path), "--corner", "tt", "--bench", "ilfd", "--collect"])
    return status, capsys.readouterr().out.strip().splitlines()[-1]


def test_record_at_a_signoff_corner_ends_with_its_verdict(tmp_path, capsys):
    status, last = collect_ilfd(tmp_path, capsys, 2.895, 3.12)
    assert status == 0 and last.startswith("crossings: PASS")


@pytest.mark.parametrize("low, high", [(2.955, 3.12), (2.895, 3.045)])
def test_record_with_an_edge_missed_fails_with_its_verdict(tmp_path, capsys, low, high):
    status, last = collect_ilfd(tmp_path, capsys, low, high)
    assert status == 1 and last.startswith("crossings: FAIL")


def test_arguments_reach_the_bench_command(tmp_path, monkeypatch):
    commands = []

    def record(command, folder, environment, name):
        commands.append(command[-1])
        return 0, "lock_low_ghz = 2.9\n", 0.0

    monkeypatch.setattr(crossings, "run", record)
    crossings.bench_job("ilfd", "tt", tmp_path, crossings.configuration(), "--feedback off")
    assert commands == ["python3 -m measure.ilfd --feedback off"]


def test_bench_runs_under_the_project_start_up_file_and_writes_none(tmp_path, monkeypatch):
    environments = []

    def record(command, folder, environment, name):
        environments.append(environment)
        folder.mkdir(parents=True, exist_ok=True)
        return 0, "", 0.0

    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(crossings, "run", record)
    crossings.bench_job("dco", "slow_cold", tmp_path, crossings.configuration())
    crossings.blocks_job("bias", "slow_cold", tmp_path)
    assert [environment["SPICE_USERINIT_DIR"] for environment in environments] == [str(checks.STARTUP)] * 2
    assert environments[0]["SIGNOFF_DIR"] == str(tmp_path / "slow_cold" / "dco")
    assert not list(tmp_path.rglob(".spiceinit"))


def command(arguments, **environment):
    return subprocess.run([sys.executable, "-m", "measure.crossings", *arguments], cwd=crossings.ROOT,
                          env=dict(os.environ, **environment), capture_output=True, text=True)


def test_wrong_kit_fails_in_one_line(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = command(["--folder", str(tmp_path / "run")], PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert (result.stdout + result.stderr).splitlines() == ["crossings: FAIL, PDK_ROOT is not set or has no sky130A"]
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("arguments", [["--corner", "nokit"], ["--bench", "loop"], ["--jobs", "0"], ["--jobs", "two"]])
def test_bad_arguments_end_in_the_verdict_line(tmp_path, arguments):
    result = command(["--folder", str(tmp_path / "run"), *arguments])
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("crossings: FAIL, argument --")
    assert result.stderr.startswith("usage: python3 -m measure.crossings")


def cell_setup(folder, own=None):
    for name, text in (("spice/ilfd_core.spice", "hand ilfd_core"), ("spice/bias.spice", "hand bias"),
                       ("xschem/ilfd_core.spice", "drawn ilfd_core")):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text + "\n")
    setup = {"library": {"schematic": str(folder / "spice/{cell}.spice")},
             "bench": [{"name": "ilfd", "cell": ["ilfd_core", "bias"], "command": "python3 -m measure.ilfd"}]}
    if own:
        setup["cell"] = [{"name": "ilfd_core", "schematic": str(folder / own)}]
    return setup


def test_cells_come_from_the_library_pattern(tmp_path):
    text, command = crossings.netlist_text("ilfd", cell_setup(tmp_path))
    assert "hand ilfd_core" in text and "hand bias" in text and "drawn" not in text
    assert command == "python3 -m measure.ilfd"


def test_a_cell_entry_with_its_own_schematic_wins(tmp_path):
    text, _ = crossings.netlist_text("ilfd", cell_setup(tmp_path, "xschem/ilfd_core.spice"))
    assert "drawn ilfd_core" in text and "hand bias" in text and "hand ilfd_core" not in text


def test_a_missing_own_schematic_fails_rather_than_falling_back(tmp_path):
    with pytest.raises(MeasureError):
        crossings.netlist_text("ilfd", cell_setup(tmp_path, "xschem/absent.spice"))
