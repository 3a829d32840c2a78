import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import blocks, crossings
from measure.checks import ngspice_environment, require_tools
from measure.plan import ROOT
from measure.waves import MeasureError

CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot")
CONFIGURATION = ROOT / "signoff" / "ilfd_core.toml"
NETLIST = ROOT / "build" / "extracted" / "ilfd_core.spice"
NEIGHBOURS = ROOT / "build" / "xschem"
FOLDER = ROOT / "build" / "ilfd_cut"
SEARCH = ["--resolution-mhz", "2", "--reach-percent", "8"]

FIGURES = ("code", "lock_low_ghz", "lock_high_ghz", "lock_range_mhz")
BIAS = ("core_current_ma", "tail_drain_v")
COLUMNS = ("corner", "code", "working low GHz", "working high GHz", "working MHz", "cut low GHz", "cut high GHz",
           "cut MHz", "difference MHz", "difference %", "core mA", "tail drain V", "CPU s")


def corners(text):
    words = text.split()
    if not words:
        raise MeasureError(f"no corner given, expected one or more of {' '.join(CORNERS)}")
    unknown = [word for word in words if word not in CORNERS]
    if unknown:
        raise MeasureError(f"unknown corner {' '.join(unknown)}, expected one or more of {' '.join(CORNERS)}")
    if len(set(words)) != len(words):
        raise MeasureError(f"a corner is named twice in {text.strip()}")
    return words


def figures(text, names):
    """The named figures printed by the bench; a missing or unreadable one fails."""
    found = {name: value for name, value in crossings.printed(text).items() if math.isfinite(value)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_run(folder, names):
    """Figures of one finished run from its result.json."""
    path = Path(folder) / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not isinstance(result, dict) or not isinstance(result.get("exit"), int) or "out" not in result \
            or not isinstance(result.get("cpu"), (int, float)):
        raise MeasureError(f"{path} is not the result of one bench run")
    if result["exit"] != 0:
        raise MeasureError(f"{path}: the bench exited {result['exit']}")
    try:
        return dict(figures(result["out"], names), cpu=float(result["cpu"]))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


# the one failure of the cut run that is a measured outcome: the calibrated code no longer divides 3.0 GHz
NO_CENTRE = re.compile(r"^ilfd bench failed: code (\d) does not divide 3\.000 GHz by exactly 3$", re.M)


def read_cut(folder):
    """Figures of the run with the path cut; a code that no longer divides 3.0 GHz reads as no range at all."""
    path = Path(folder) / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if isinstance(result, dict) and result.get("exit") == 1 and isinstance(result.get("cpu"), (int, float)):
        try:
            error_text = (Path(folder) / "command.err").read_text()
        except OSError as error:
            raise MeasureError(f"{path}: the bench exited 1 and left no command.err: {error}") from error
        found = NO_CENTRE.findall(error_text)
        if len(found) == 1:
            return dict(code=float(found[0]), lock_low_ghz=math.nan, lock_high_ghz=math.nan, lock_range_mhz=0.0,
                        cpu=float(result["cpu"]))
    return read_run(folder, FIGURES)


def run_bench(folder, corner, netlist, arguments, setup):
    """The ilfd bench on the netlist at one corner, as signoff would hand it, with its output kept in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    process, _, temp, vdd = blocks.CORNERS[corner]
    (folder / "header.spice").write_text(crossings.header_text(corner, setup.get("spice", {})))
    environment = dict(ngspice_environment(), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED=str(crossings.SEED),
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist))
    command = [sys.executable, "-m", "measure.ilfd", "--neighbours", str(NEIGHBOURS), *SEARCH, *arguments]
    status, out, cpu = crossings.run(command, folder, environment, "command")
    result = dict(corner=corner, command=" ".join(command[1:]), exit=status, out=out, cpu=cpu)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def corner_job(corner, folder, netlist, setup, sessions):
    """Path working with the calibration, then the same code with the path cut."""
    session = ["--sessions", str(sessions)]
    run_bench(folder / corner / "on", corner, netlist, session, setup)
    code = int(read_run(folder / corner / "on", ("code",))["code"])
    run_bench(folder / corner / "off", corner, netlist, [*session, "--feedback", "off", "--code", str(code)], setup)


def row(corner, folder):
    """One line of the table from the two runs of a corner."""
    working = read_run(Path(folder) / corner / "on", FIGURES + BIAS)
    cut = read_cut(Path(folder) / corner / "off")
    if working["code"] != cut["code"]:
        raise MeasureError(f"{corner}: the cut ran on code {cut['code']:g}, the calibration chose {working['code']:g}")
    divides = not math.isnan(cut["lock_low_ghz"])
    if divides and cut["lock_range_mhz"] <= 0:
        raise MeasureError(f"{corner}: the cut range is {cut['lock_range_mhz']:g} MHz")
    difference = working["lock_range_mhz"] - cut["lock_range_mhz"]
    percent = 100 * difference / cut["lock_range_mhz"] if divides else math.inf
    return dict(corner=corner, code=int(working["code"]), working=working, cut=cut, difference_mhz=difference,
                difference_percent=percent, cpu=working["cpu"] + cut["cpu"])


def table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for line in rows:
        working, cut = line["working"], line["cut"]
        cells = [line["corner"], str(line["code"]), f"{working['lock_low_ghz']:.4f}", f"{working['lock_high_ghz']:.4f}",
                 f"{working['lock_range_mhz']:.1f}"]
        if math.isnan(cut["lock_low_ghz"]):
            cells += ["no lock at 3.0 GHz", "", "0.0", f"{line['difference_mhz']:+.1f}", "from none"]
        else:
            cells += [f"{cut['lock_low_ghz']:.4f}", f"{cut['lock_high_ghz']:.4f}", f"{cut['lock_range_mhz']:.1f}",
                      f"{line['difference_mhz']:+.1f}", f"{line['difference_percent']:+.1f}"]
        cells += [f"{working['core_current_ma']:.3f}", f"{working['tail_drain_v']:.4f}", f"{line['cpu']:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def report(names, folder):
    """The table and the verdict; returns the exit status."""
    rows, failures = [], []
    for corner in names:
        try:
            rows.append(row(corner, folder))
        except MeasureError as error:
            failures.append(str(error))
    text = table(rows)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "ilfd_cut.md").write_text(text)
    print(text)
    for failure in failures:
        print(failure)
    if failures:
        print(f"ilfd-cut: FAIL, {len(failures)} of {len(names)} corners without both runs read")
        return 1
    print(f"ilfd-cut: PASS, both runs completed and read at {' '.join(names)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ilfd_cut")
    parser.add_argument("--corners", required=True, help="one or more of " + " ".join(CORNERS))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--check", action="store_true", help="only check the corners")
    parser.add_argument("--collect", action="store_true", help="read the runs already in the folder, run nothing")
    arguments = parser.parse_args(argv)
    try:
        names = corners(arguments.corners)
        if arguments.jobs < 1:
            raise MeasureError(f"{arguments.jobs} is not a worker count")
        if arguments.check:
            return 0
        folder = Path(arguments.folder).resolve()
        if not arguments.collect:
            require_tools()
            if not Path(arguments.netlist).is_file():
                raise MeasureError(f"no extracted netlist {arguments.netlist}")
            setup = crossings.configuration(CONFIGURATION)
    except MeasureError as error:
        print(error)
        print("ilfd-cut: FAIL, nothing run")
        return 1

    if not arguments.collect:
        workers = min(arguments.jobs, len(names))
        # each worker holds its own ngspice sessions, so the sessions share out what the workers leave
        sessions = max(1, min(2, arguments.jobs // workers))
        with ThreadPoolExecutor(workers) as pool:
            jobs = [pool.submit(corner_job, corner, folder, Path(arguments.netlist).resolve(), setup, sessions)
                    for corner in names]
            for job in jobs:
                try:
                    job.result()
                except MeasureError as error:
                    print(error)
    return report(names, folder)


if __name__ == "__main__":
    sys.exit(main())
