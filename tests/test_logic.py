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
    text = "case decode: begin\ncase decode: pass\nlisted misses: 0\ncases = 1\nfailures = 0\n72 passed, 0 failed\n"
    result = logic.bench_result(text)
    assert (result["cases"], result["failures"], result["misses"], result["checks"]) == (1, 0, {}, 72)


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


def clean_log(cases=48):
    lines = []
    for index in range(cases):
        lines += [f"case number_{index}: begin", f"  detail of case {index}", f"case number_{index}: pass"]
    lines += ["listed misses: 0", f"cases = {cases}", "failures = 0", f"{5 * cases} passed, 0 failed"]
    return lines


def test_clean_log_of_48_cases():
    assert logic.bench_result("\n".join(clean_log()) + "\n")["cases"] == 48


def test_half_the_pass_lines_missing_fails():
    lines = [line for index, line in enumerate(clean_log()) if not (line.endswith(": pass") and index % 2)]
    with pytest.raises(MeasureError, match="never ends|begins before"):
        logic.bench_result("\n".join(lines) + "\n")


def test_half_the_cases_missing_fails():
    lines = [line for line in clean_log() if not any(f"number_{index}:" in line for index in range(0, 48, 2))]
    with pytest.raises(MeasureError, match="24 cases begin and end"):
        logic.bench_result("\n".join(lines) + "\n")


@pytest.mark.parametrize("change", [
    ("case number_3: begin\n", ""),
    ("case number_3: begin\n", "case number_3: begin\ncase number_3: begin\n"),
    ("case number_5: pass\n", "case number_6: pass\n"),
    ("case number_5: pass\n", "case number_5: pass\ncase number_5: begin\ncase number_5: pass\n"),
    ("listed misses: 0\n", "FAIL number_7 at 100: stray\nlisted misses: 0\n"),
    ("listed misses: 0\n", "listed misses: 1\n"),
    ("case number_9: pass\n", "case number_9: passed\n"),
    ("  detail of case 2\n", "FAIL number_2 at 100: a check\n"),
])
def test_case_lines_out_of_order_or_unmatched_fail(change):
    text = "\n".join(clean_log()) + "\n"
    assert change[0] in text
    with pytest.raises(MeasureError):
        logic.bench_result(text.replace(change[0], change[1], 1))


def test_miss_with_fewer_fail_lines_fails():
    text = bench_text().replace("FAIL rail_short_of_target at 900000000: a band hop ends the rail\n", "")
    with pytest.raises(MeasureError):
        logic.bench_result(text)


def test_log_verdict(tmp_path, capsys):
    assert logic.check_log(CASES / "logic_bench_misses.log") == 1
    path = tmp_path / "bench.log"
    path.write_text("\n".join(clean_log(6)) + "\n")
    assert logic.check_log(path) == 0
    assert "cases = 6" in capsys.readouterr().out
    with pytest.raises(MeasureError):
        logic.check_log(tmp_path / "none.log")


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


def test_reset_short_of_its_checks_fails():
    with pytest.raises(MeasureError, match="1202 checks"):
        logic.reset_result("reset_unknowns = 0\n1202 passed, 0 failed\n", 0)


def test_reset_failures_without_their_lines_fail():
    text = (CASES / "logic_reset_unknowns.log").read_text()
    with pytest.raises(MeasureError):
        logic.reset_result(text.replace("FAIL during reset", "during reset"), 1)
