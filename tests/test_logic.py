from pathlib import Path

import pytest

from measure import logic
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def bench_text(name="logic_bench_misses.log"):
    return (CASES / name).read_text()


def test_bench_figures_and_misses():
    result = logic.bench_result(bench_text())
    assert result["cases"] == 5
    assert result["failures"] == 3
    assert result["misses"] == {"tank_free_running": 1, "rail_short_of_target": 2}


def test_clean_bench():
    text = "case decode: pass\ncases = 1\nfailures = 0\n72 passed, 0 failed\n"
    result = logic.bench_result(text)
    assert (result["cases"], result["failures"], result["misses"]) == (1, 0, {})


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        logic.bench_result(bench_text("logic_bench_garbled.log"))


def test_missing_line_fails():
    text = bench_text().replace("cases = 5\n", "")
    with pytest.raises(MeasureError):
        logic.bench_result(text)


def test_tally_must_agree():
    text = bench_text().replace("57 passed, 3 failed", "57 passed, 2 failed")
    with pytest.raises(MeasureError):
        logic.bench_result(text)


def test_misses_must_add_up():
    text = bench_text().replace("case tank_free_running: miss, 1 failed checks\n", "")
    with pytest.raises(MeasureError):
        logic.bench_result(text)


def test_duplicate_figure_fails():
    with pytest.raises(MeasureError):
        logic.bench_result(bench_text() + "failures = 0\n")


def test_no_case_fails():
    with pytest.raises(MeasureError):
        logic.bench_result("cases = 0\nfailures = 0\n0 passed, 0 failed\n")


def test_reset_unknowns_with_its_failure_status():
    assert logic.reset_result((CASES / "logic_reset_unknowns.log").read_text(), 1)["reset_unknowns"] == 1


def test_reset_clean():
    assert logic.reset_result("reset_unknowns = 0\n2404 passed, 0 failed\n", 0)["reset_unknowns"] == 0


def test_reset_crash_fails():
    with pytest.raises(MeasureError):
        logic.reset_result("reset_unknowns = 0\n", 1)
    with pytest.raises(MeasureError):
        logic.reset_result("Segmentation fault\n", 139)


def test_reset_unknowns_cannot_pass():
    with pytest.raises(MeasureError):
        logic.reset_result((CASES / "logic_reset_unknowns.log").read_text(), 0)
