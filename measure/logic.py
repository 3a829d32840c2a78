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
MISS = re.compile(r"^case (\S+): miss, (\d+) failed checks\s*$")
RESET_FAILED = "reset test failed"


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


def bench_result(text):
    """Cases, failed checks and listed misses of the Verilator bench, checked against its own tally."""
    found = figures(text, ["cases", "failures"])
    tallies = [TALLY.match(line.strip()) for line in text.splitlines()]
    tallies = [match for match in tallies if match]
    if len(tallies) != 1:
        raise MeasureError("the bench printed no single pass and fail tally")
    if int(tallies[0].group(2)) != found["failures"]:
        raise MeasureError("failures differ from the bench's tally")
    misses = {}
    for line in text.splitlines():
        match = MISS.match(line.strip())
        if match:
            misses[match.group(1)] = int(match.group(2))
    if sum(misses.values()) != found["failures"]:
        raise MeasureError("listed misses do not add up to the failures")
    if found["cases"] == 0:
        raise MeasureError("the bench ran no case")
    found["misses"] = misses
    return found


def reset_result(text, status):
    """Unknown output bits of the reset test. The test exits non-zero when it finds any."""
    found = figures(text, ["reset_unknowns"])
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
