import json
import pathlib

import pytest

from measure import ilfd_cut
from measure.waves import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "ilfd_cut"


@pytest.mark.parametrize("text, names", [("slow_cold", ["slow_cold"]), (" tt  slow ", ["tt", "slow"]),
                                         ("fast_hot fast", ["fast_hot", "fast"])])
def test_corners(text, names):
    assert ilfd_cut.corners(text) == names


@pytest.mark.parametrize("text", ["", "  ", "typical", "tt tt_passives_high", "slow slow", "ss"])
def test_corners_refused(text):
    with pytest.raises(MeasureError):
        ilfd_cut.corners(text)


def test_figures_known_answer():
    found = ilfd_cut.figures("code = 2\nlock_low_ghz = 2.9475\nother line\nlock_high_ghz = 3.0820\n",
                             ("code", "lock_low_ghz", "lock_high_ghz"))
    assert found == {"code": 2.0, "lock_low_ghz": 2.9475, "lock_high_ghz": 3.082}


@pytest.mark.parametrize("text", ["code = 2\n", "code = 2\nlock_low_ghz = 2.94x\n", "code = 2\nlock_low_ghz = nan\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        ilfd_cut.figures(text, ("code", "lock_low_ghz"))


def test_row_known_answer():
    row = ilfd_cut.row("slow_cold", CASES)
    assert row["code"] == 2
    assert row["working"]["lock_low_ghz"] == 2.9475 and row["cut"]["lock_high_ghz"] == 3.078
    assert row["difference_mhz"] == pytest.approx(8.0)
    assert row["difference_percent"] == pytest.approx(100 * 8.0 / 126.5)
    assert row["working"]["core_current_ma"] == 1.215 and row["working"]["tail_drain_v"] == 0.0668
    assert row["cpu"] == pytest.approx(300.0)


def test_row_with_the_cut_wider():
    row = ilfd_cut.row("tt", CASES)
    assert row["code"] == 4
    assert row["difference_mhz"] == pytest.approx(-25.0)
    assert row["difference_percent"] == pytest.approx(-20.0)


@pytest.mark.parametrize("corner", ["slow", "fast", "fast_hot"])
def test_row_of_a_garbled_failed_or_missing_run_fails(corner):
    with pytest.raises(MeasureError):
        ilfd_cut.row(corner, CASES)


def test_row_refuses_a_cut_on_another_code(tmp_path):
    for side in ("on", "off"):
        (tmp_path / "tt" / side).mkdir(parents=True)
        (tmp_path / "tt" / side / "result.json").write_text((CASES / "slow_cold" / side / "result.json").read_text())
    result = json.loads((tmp_path / "tt" / "off" / "result.json").read_text())
    result["out"] = result["out"].replace("code = 2", "code = 3")
    (tmp_path / "tt" / "off" / "result.json").write_text(json.dumps(result))
    with pytest.raises(MeasureError):
        ilfd_cut.row("tt", tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"exit": 0, "cpu": 1}', '{"exit": "0", "out": "", "cpu": 1}'])
def test_read_run_refuses_a_garbled_result(tmp_path, text):
    (tmp_path / "result.json").write_text(text)
    with pytest.raises(MeasureError):
        ilfd_cut.read_run(tmp_path, ("code",))


def test_table_row():
    text = ilfd_cut.table([ilfd_cut.row("slow_cold", CASES)])
    lines = text.splitlines()
    assert len(lines) == 3
    assert lines[2] == ("| slow_cold | 2 | 2.9475 | 3.0820 | 134.5 | 2.9515 | 3.0780 | 126.5 | +8.0 | +6.3 | 1.215 "
                        "| 0.0668 | 300 |")


def test_report_verdicts(tmp_path, capsys):
    folder = tmp_path / "runs"
    for corner in ("slow_cold", "tt", "slow"):
        for side in ("on", "off"):
            (folder / corner / side).mkdir(parents=True)
            (folder / corner / side / "result.json").write_text((CASES / corner / side / "result.json").read_text())
    assert ilfd_cut.report(["slow_cold", "tt"], folder) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("ilfd-cut: PASS")
    assert ilfd_cut.report(["slow_cold", "slow"], folder) == 1
    out = capsys.readouterr().out
    assert "| slow_cold |" in out and out.splitlines()[-1].startswith("ilfd-cut: FAIL")
    assert (folder / "ilfd_cut.md").is_file()


@pytest.mark.parametrize("arguments", [["--corners", "typical", "--check"], ["--corners", "", "--check"],
                                       ["--corners", "tt", "--jobs", "0", "--check"]])
def test_bad_arguments_end_in_a_verdict(arguments, capsys):
    assert ilfd_cut.main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1] == "ilfd-cut: FAIL, nothing run"


NO_CENTRE = pathlib.Path(__file__).parent / "cases" / "ilfd_cut_no_centre"


def test_cut_code_that_no_longer_divides_the_centre_reads_as_no_range():
    row = ilfd_cut.row("fast", NO_CENTRE)
    assert row["code"] == 3
    assert row["cut"]["lock_range_mhz"] == 0.0
    assert row["difference_mhz"] == pytest.approx(444.6)
    assert row["difference_percent"] == float("inf")
    assert "| fast | 3 | 2.7954 | 3.2400 | 444.6 | no lock at 3.0 GHz |  | 0.0 | +444.6 | from none |" \
        in ilfd_cut.table([row])


def test_cut_run_that_failed_otherwise_still_fails():
    with pytest.raises(MeasureError):
        ilfd_cut.row("fast_hot", NO_CENTRE)
