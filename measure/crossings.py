import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import blocks
from measure.plan import ROOT
from measure.checks import ngspice_environment, require_tools
from measure.waves import MeasureError

CONFIGURATION = ROOT / "signoff" / "fourclk.toml"
LIMITS = ROOT / "signoff" / "fourclk.limits.toml"
CROSSINGS = ("slow_cold", "fast_hot", "tt_passives_high", "tt_passives_low")
BLOCKS = ("bias", "tap", "chain", "out_buffer", "ref_buffer")
BENCHES = ("dco", "tdc", "ilfd", "duty")
SEED = 1
RESULT_KEYS = {"bench", "corner", "exit", "figures", "cpu"}


def configuration(path=CONFIGURATION):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def limit_rows(path=LIMITS, benches=BENCHES):
    """Rows of the specification on the given benches that hold at every corner, without mismatch samples."""
    rows = []
    for row in configuration(path).get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        if bench not in benches or "samples" in row or "corners" in row:
            continue
        if "min" not in row and "max" not in row:
            raise MeasureError(f"row {row.get('name')} has no limit")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no row on {', '.join(benches)}")
    return rows


def header_text(corner, spice):
    _, _, temp, vdd = blocks.CORNERS[corner]
    lines = [f"* {corner}", *blocks.models(corner), f".option seed={SEED}", f".temp {temp}", f".param vdd={vdd}"]
    for path in spice.get("include", []):
        lines.append(f'.include "{os.path.expandvars(path)}"')
    return "\n".join(lines) + "\n"


def netlist_text(bench, setup):
    pattern = setup["library"]["schematic"]
    # a cell's own schematic entry wins over the library's pattern, as in signoff
    own = {entry.get("name"): entry["schematic"] for entry in setup.get("cell", []) if "schematic" in entry}
    stanza = next((entry for entry in setup.get("bench", []) if entry.get("name") == bench), None)
    if stanza is None:
        raise MeasureError(f"the configuration has no bench {bench}")
    parts = [f"* the cells of bench {bench}"]
    for cell in stanza.get("cell", []):
        path = ROOT / own.get(cell, pattern.format(cell=cell))
        try:
            parts.append(f"* {cell}\n" + path.read_text())
        except OSError as error:
            raise MeasureError(f"cannot read cell {cell}: {error}") from error
    return "\n".join(parts) + "\n", stanza["command"]


def printed(text):
    figures = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def run(command, folder, environment, name):
    """Exit status, output and CPU seconds of one command and everything it waited for."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / f"{name}.out").read_text(), usage.ru_utime + usage.ru_stime


def bench_job(bench, corner, folder, setup, arguments=""):
    """One bench at one crossing, with the header and cells that signoff would hand it, and arguments added to its
    command."""
    work = folder / corner / bench
    work.mkdir(parents=True, exist_ok=True)
    process, _, temp, vdd = blocks.CORNERS[corner]
    (work / "header.spice").write_text(header_text(corner, setup.get("spice", {})))
    cells, command = netlist_text(bench, setup)
    command = f"{command} {arguments}".strip()
    (work / "cells.spice").write_text(cells)
    environment = dict(ngspice_environment(), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED=str(SEED),
                       SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(work / "header.spice"),
                       SIGNOFF_NETLIST=str(work / "cells.spice"))
    code, out, cpu = run(["bash", "-e", "-o", "pipefail", "-c", command], work, environment, "command")
    return keep(work, dict(bench=bench, corner=corner, exit=code, figures=printed(out), cpu=cpu))


def blocks_job(block, corner, folder):
    work = folder / corner / f"blocks_{block}"
    command = [sys.executable, "-m", "measure.blocks", "--corner", corner, "--block", block, "--folder", str(work)]
    code, out, cpu = run(command, work, ngspice_environment(), "command")
    return keep(work, dict(bench=f"blocks_{block}", corner=corner, exit=code, figures=printed(out), cpu=cpu))


def keep(work, result):
    (work / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def collected(folder):
    """Results of earlier runs in folder, so that runs made at different times go into one table."""
    results = []
    for path in sorted(Path(folder).glob("*/*/result.json")):
        try:
            result = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        if not isinstance(result, dict) or set(result) != RESULT_KEYS or not isinstance(result["figures"], dict) \
                or not isinstance(result["exit"], int):
            raise MeasureError(f"{path} is not a result of one bench run")
        results.append(result)
    return results


def judge(results, rows, corners):
    """One line per row and crossing, and one per bench run that failed; a missing figure fails."""
    lines = []
    for result in results:
        if result["exit"] != 0:
            lines.append(dict(row=f"{result['bench']} run", corner=result["corner"], figure=None, limit="exit 0",
                              verdict="fail", note=f"exit {result['exit']}"))
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        for corner in corners:
            found = [result for result in results if result["bench"] == bench and result["corner"] == corner]
            value = found[0]["figures"].get(name) if found else None
            bounds = []
            if "min" in row:
                bounds.append(f">= {row['min']:g}")
            if "max" in row:
                bounds.append(f"<= {row['max']:g}")
            if value is None:
                verdict, note = "fail", "no figure" if found else "not run"
            else:
                inside = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                verdict = "met" if inside else ("unmet, stretch" if row.get("stretch") else "fail")
                note = ""
            lines.append(dict(row=row["name"], corner=corner, figure=value, limit=" and ".join(bounds),
                              verdict=verdict, note=note))
    return lines


def table(lines, corners):
    rows = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    names = list(dict.fromkeys(line["row"] for line in lines))
    for name in names:
        mine = {line["corner"]: line for line in lines if line["row"] == name}
        limit = next(iter(mine.values()))["limit"]
        cells = []
        for corner in corners:
            line = mine.get(corner)
            if line is None:
                cells.append("")
            elif line["figure"] is None:
                cells.append(f"{line['verdict']} ({line['note']})")
            else:
                cells.append(f"{line['figure']:.6g} {line['verdict']}")
        rows.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


class Arguments(argparse.ArgumentParser):
    """Bad arguments end in the verdict line too, after argparse's usage text."""

    def error(self, message):
        self.print_usage(sys.stderr)
        sys.stderr.flush()
        print(f"crossings: FAIL, {message}", flush=True)
        sys.exit(2)


def main(argv=None):
    parser = Arguments(prog="python3 -m measure.crossings")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--corner", action="append", choices=tuple(blocks.CORNERS),
                        help="a crossing, or a sign-off corner for a record outside CI")
    parser.add_argument("--bench", action="append", choices=BENCHES + tuple(f"blocks_{block}" for block in BLOCKS))
    parser.add_argument("--arguments", default="", help="added to each bench's command, e.g. --feedback off")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--collect", action="store_true", help="judge the results already in the folder, run nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"argument --jobs: {args.jobs} is not a worker count")
    folder = Path(args.folder).resolve()
    corners = args.corner or list(CROSSINGS)
    chosen = args.bench or [f"blocks_{block}" for block in BLOCKS] + list(BENCHES)
    try:
        if not args.collect:
            require_tools()
        setup = configuration()
        rows = [row for row in limit_rows() if row["figure"].split(".")[0] in chosen]
    except MeasureError as error:
        print(f"crossings: FAIL, {error}")
        return 1

    if args.collect:
        try:
            results = [result for result in collected(folder) if result["corner"] in corners and result["bench"] in chosen]
        except MeasureError as error:
            print(f"crossings: FAIL, {error}")
            return 1
        return report(folder, results, rows, corners)

    jobs = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in corners:
            for name in chosen:
                if name.startswith("blocks_"):
                    jobs.append(pool.submit(blocks_job, name.removeprefix("blocks_"), corner, folder))
                else:
                    jobs.append(pool.submit(bench_job, name, corner, folder, setup, args.arguments))
        results = []
        for job in jobs:
            try:
                results.append(job.result())
            except MeasureError as error:
                print(f"crossings: FAIL, {error}")
                return 1

    return report(folder, results, rows, corners)


def report(folder, results, rows, corners):
    lines = judge(results, rows, corners)
    text = [table(lines, corners), "| bench | corner | exit | cpu_s | figures |", "|---|---|---|---|---|"]
    for result in results:
        figures = ", ".join(f"{name} {value:.6g}" for name, value in result["figures"].items())
        text.append(f"| {result['bench']} | {result['corner']} | {result['exit']} | {result['cpu']:.0f} | {figures} |")
    text = "\n".join(text) + "\n"
    (folder / "crossings.md").write_text(text)
    print(text)
    failed = [line for line in lines if line["verdict"] == "fail"]
    print(f"crossings: FAIL, {len(failed)} of {len(lines)} lines" if failed else f"crossings: PASS, {len(lines)} lines")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
