"""Logic bench: the Verilator bench around the cycle model and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure.plan import ROOT
from measure.waves import MeasureError

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")
TALLY = re.compile(r"^(\d+) passed, (\d+) failed\s*$")
BEGIN = re.compile(r"^case (\S+): begin$")
END = re.compile(r"^case (\S+): (?:pass|miss, (\d+) failed checks)$")
FAIL = re.compile(r"^FAIL (\S+) at \d+: ")
LISTED = re.compile(r"^listed misses: (\d+)\s*$")
LISTED_NAME = re.compile(r"^ +miss (\S+)$")
RESET_FAILED = "reset test failed"
# two runs from reset, each checked twice before the clocks start and twice in each of 600 cycles
RESET_CHECKS = 2 * (2 + 2 * 600)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(text, names):
    """The named integer figures of a run's output, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    if any(value < 0 for value in found.values()):
        raise MeasureError("a count is negative")
    return found


def tally(text):
    """Passed and failed checks of the one tally line a run prints."""
    found = [TALLY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError("the bench printed no single pass and fail tally")
    return int(found[0].group(1)), int(found[0].group(2))


def case_lines(text):
    """Failed checks of every case, from its begin and end lines and the FAIL lines between them. Every case
    must begin, end under the same name before the next one begins, and run once."""
    counted = {}
    misses = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        begin, end, fail = BEGIN.match(line), END.match(line), FAIL.match(line)
        if begin:
            if current is not None:
                raise MeasureError(f"case {begin.group(1)} begins before case {current} ends")
            current = begin.group(1)
            if current in counted:
                raise MeasureError(f"case {current} runs twice")
            counted[current] = 0
        elif end:
            if end.group(1) != current:
                raise MeasureError(f"case {end.group(1)} ends without its begin line")
            if end.group(2) is not None:
                misses[current] = int(end.group(2))
                if misses[current] == 0 or misses[current] != counted[current]:
                    raise MeasureError(f"case {current} lists {misses[current]} failed checks and "
                                       f"{counted[current]} FAIL lines")
            elif counted[current]:
                raise MeasureError(f"case {current} passes with {counted[current]} FAIL lines")
            current = None
        elif fail:
            if current is None or fail.group(1) != current:
                raise MeasureError(f"a FAIL line of {fail.group(1)} outside its case")
            counted[current] += 1
        elif line.startswith("case ") or line.startswith("FAIL"):
            raise MeasureError(f"unparsed line: {line}")
    if current is not None:
        raise MeasureError(f"case {current} never ends")
    return counted, misses


def bench_result(text):
    """Cases, failed checks and listed misses of the Verilator bench, each counted from its own lines and
    checked against the figures and the tally that the bench prints."""
    found = figures(text, ["cases", "failures"])
    passed, failed = tally(text)
    if failed != found["failures"]:
        raise MeasureError("failures differ from the bench's tally")
    counted, misses = case_lines(text)
    if len(counted) != found["cases"]:
        raise MeasureError(f"{len(counted)} cases begin and end in the log, the bench counts {found['cases']}")
    if sum(counted.values()) != found["failures"]:
        raise MeasureError(f"{sum(counted.values())} FAIL lines against {found['failures']} failures")
    listed = [int(match.group(1)) for match in map(LISTED.match, text.splitlines()) if match]
    names = [match.group(1) for match in map(LISTED_NAME.match, text.splitlines()) if match]
    if listed != [len(misses)] or sorted(names) != sorted(misses):
        raise MeasureError("the listed misses differ from the cases that missed")
    if found["cases"] == 0:
        raise MeasureError("the bench ran no case")
    if passed + failed < found["cases"]:
        raise MeasureError(f"{passed + failed} checks for {found['cases']} cases")
    found["misses"] = misses
    found["checks"] = passed + failed
    return found


def reset_result(text, status, checks=RESET_CHECKS):
    """Unknown output bits of the reset test. The test exits non-zero when it finds any."""
    found = figures(text, ["reset_unknowns"])
    passed, failed_checks = tally(text)
    if passed + failed_checks != checks:
        raise MeasureError(f"the reset test made {passed + failed_checks} checks, not {checks}")
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if fail_lines != failed_checks or (failed_checks > 0) != (found["reset_unknowns"] > 0):
        raise MeasureError(f"the reset test prints {fail_lines} FAIL lines, {failed_checks} failed checks and "
                           f"{found['reset_unknowns']} unknown outputs")
    failed = RESET_FAILED in text
    if status != 0 and not (failed and found["reset_unknowns"] > 0):
        raise MeasureError(f"the reset test stopped with status {status}")
    if status == 0 and (failed or found["reset_unknowns"] > 0):
        raise MeasureError("the reset test found unknowns and still passed")
    return found


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "build"
    bench = build / "bench_obj" / "fourclk_tb"
    reset = build / "fourclk_reset_tb"

    made = run(["make", "-s", f"LOGIC_BUILD={build}", str(bench), str(reset)], folder / "build.log")
    if made.returncode != 0:
        sys.stdout.write(made.stdout + made.stderr)
        raise MeasureError("the logic benches did not build")

    ran = run([str(bench), "+verilator+quiet"], folder / "bench.log")
    if ran.returncode != 0:
        sys.stdout.write(ran.stdout[-4000:] + ran.stderr[-4000:])
        raise MeasureError(f"the Verilator bench stopped with status {ran.returncode}")
    result = bench_result(ran.stdout)

    checked = run(["vvp", "-n", str(reset)], folder / "reset.log")
    result.update(reset_result(checked.stdout + checked.stderr, checked.returncode))

    for name, count in result["misses"].items():
        print(f"listed miss: {name} ({count} failed checks)")
    print(f"failures = {result['failures']}")
    print(f"cases = {result['cases']}")
    print(f"reset_unknowns = {result['reset_unknowns']}")
    print(f"cpu_s = {cpu_seconds():.0f}")


def check_log(path):
    """Verdict of a bench log written by make logic-bench."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    result = bench_result(text)
    for name, count in result["misses"].items():
        print(f"listed miss: {name} ({count} failed checks)")
    print(f"cases = {result['cases']}")
    print(f"checks = {result['checks']}")
    print(f"failures = {result['failures']}")
    return 0 if result["failures"] == 0 else 1


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--log":
            sys.exit(check_log(sys.argv[2]))
        elif len(sys.argv) != 1:
            raise MeasureError("usage: python3 -m measure.logic [--log BENCH_LOG]")
        main()
    except MeasureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
