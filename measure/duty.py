import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from measure.blocks import CORNERS, models, worst_from_half
from measure.ilfd import dco_swing, fill
from measure.plan import BENCH, DCO_HZ, ILFD_CODES, ILFD_RATIO, ROOT
from measure.checks import ngspice_environment, require_mode, require_pdk, require_tools
from measure.crossings import configuration, netlist_text
from measure.waves import MeasureError, crossings, duty, read_wrdata

DECK = BENCH / "duty.sp"
WAVES = ["v(sourcep)", "v(sourcen)", "v(ilfd_p)", "v(ilfd_n)", "v(clk_out_p)", "v(clk_out_n)", "i(vout)"]

COILS = ("03_90", "05_125", "05_220")

MIDDLE_CODE = 3
# the tank bank's step is 2.5 to 3 % of frequency a code
CODE_STEP = 0.025
# The search starts on the tank code that the dco's band puts the corner's tanks at. Band 53 meets 3.0 GHz
# at tt, and a tank code spans about 19 dco bands of 0.14 %. A stale value costs only a short run.
TYPICAL_BAND = 53
BANDS_A_CODE = 19
# tank codes are tried in short runs, and the run that is measured is long enough for the duty loops to settle
# (from 20 ns on the duty reads within 0.01 % of its value at 26 to 36 ns at tt, slow, fast and slow
# sample 22)
CHECK_STOP = 12e-9
CHECK_START = 6e-9
STOP = 28e-9
WINDOW = 8e-9
# 125 steps a cycle of the 1 GHz output, whose edges the duty is read on, and 41 of the input
STEP = 8e-12
# output cycles of phase drift over a window; 0.01 over 6 ns refuses a beat above 1.7 MHz in the search, and
# 0.016 over the 8 ns that are measured refuses one above 2 MHz while letting a slow pull-in finish
PHASE_LIMIT = 0.01
LONG_PHASE_LIMIT = 0.016


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, header, netlist, params):
    """Runs the duty deck in a folder of its own and returns its waves.

    Every run of a sample uses the same deck, so the mismatch draws repeat and each tank code is tried
    on the same devices."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = DECK.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {DECK}: {error}") from error
    path = folder / DECK.name
    path.write_text(fill(text, {"header.spice": header, "netlist.spice": netlist}, params))
    data = folder / "duty.dat"
    data.unlink(missing_ok=True)
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=ngspice_environment())
    text = log.read_text(errors="replace")
    require_mode(text, str(log))
    for line in text.splitlines():
        if re.search(r"\berror\b|fatal|no such vector|timestep too small|singular matrix", line, re.I):
            raise MeasureError(f"ngspice failed on {path}: {line.strip()}")
    if result.returncode != 0 or not data.exists():
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    return read_wrdata(data, WAVES, span=(0.0, params["stop"]))


def divides(columns, start, stop, limit=PHASE_LIMIT):
    """Whether the divider output holds exactly three input cycles a period from start to stop, and the
    ratio of its frequency to a third of the input's there."""
    time = columns["time"]
    inputs = crossings(time, columns["v(sourcep)"] - columns["v(sourcen)"], 0.0)
    outputs = crossings(time, columns["v(ilfd_p)"] - columns["v(ilfd_n)"], 0.0)
    if inputs.size < 2 or inputs[0] > start or inputs[-1] < stop - 1 / DCO_HZ:
        raise MeasureError("input edges do not cover the window")
    outputs = outputs[(outputs >= start) & (outputs <= stop)]
    input_hz = (inputs.size - 1) / (inputs[-1] - inputs[0])
    if outputs.size < 3:
        return False, 0.0
    ratio = (outputs.size - 1) / (outputs[-1] - outputs[0]) / (input_hz / ILFD_RATIO)
    count = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float)) / ILFD_RATIO
    drift = count - np.arange(outputs.size)
    return bool(np.ptp(drift) < limit), float(ratio)


def duty_figures(columns, vdd, start):
    time = columns["time"]
    positive = 100 * duty(time, columns["v(clk_out_p)"], vdd / 2, start)
    negative = 100 * duty(time, columns["v(clk_out_n)"], vdd / 2, start)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples for the power window")
    current = -np.trapezoid(columns["i(vout)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return {
        "duty_p_pct": positive,
        "duty_n_pct": negative,
        "duty_pct": worst_from_half(positive, negative),
        "out_buffer_power_mw": 1e3 * vdd * current,
    }


def find_code(run, first=MIDDLE_CODE):
    """The tank code that divides by exactly 3 in a short run, walking from first towards the input's third,
    or else the code that came nearest, which may still be pulling in.

    A higher code adds tank capacitance and lowers the divider's frequency. The jump is the number of codes
    that the frequency error spans; a pulled divider shows less than its full error, so the jump tends to
    fall short."""
    ratios = {}
    code = first
    while 0 <= code < ILFD_CODES and code not in ratios:
        ok, ratio = run(code)
        if ok:
            return code
        if ratio <= 0:
            raise MeasureError(f"the divider does not oscillate on code {code}")
        ratios[code] = ratio
        jump = max(1, round(abs(np.log(ratio)) / np.log(1 + CODE_STEP)))
        code += jump if ratio > 1 else -jump
    return min(ratios, key=lambda tried: abs(np.log(ratios[tried])))


def first_code(dco_band):
    return int(np.clip(MIDDLE_CODE + round((dco_band - TYPICAL_BAND) / BANDS_A_CODE), 0, ILFD_CODES - 1))


def measure(folder, header, netlist, vdd, swing, first=MIDDLE_CODE):
    base = {"swing": swing, "step": STEP}
    start = STOP - WINDOW

    ratios = {}

    def check(code):
        columns = simulate(folder, f"code{code}_check", header, netlist, dict(base, code=code, stop=CHECK_STOP))
        ok, ratios[code] = divides(columns, CHECK_START, CHECK_STOP)
        return ok, ratios[code]

    def long_run(code):
        columns = simulate(folder, f"code{code}", header, netlist, dict(base, code=code, stop=STOP))
        ok, ratio = divides(columns, start, STOP, LONG_PHASE_LIMIT)
        return ok, ratio, columns

    # A divider still pulling in at the end of its short run can read farther off than its neighbour,
    # and one near its lock edge can pass the short run and slip later. So when the long run fails, the
    # nearest other code that was tried, or else the neighbour that the long run points to, gets a long
    # run of its own before the bench gives up.
    code = find_code(check, first)
    ok, ratio, columns = long_run(code)
    if not ok:
        others = sorted((tried for tried in ratios if tried != code and ratios[tried] > 0),
                        key=lambda tried: abs(np.log(ratios[tried])))
        neighbour = code + (1 if ratio > 1 else -1)
        if others:
            code = others[0]
        elif ratio > 0 and 0 <= neighbour < ILFD_CODES:
            code = neighbour
        else:
            raise MeasureError(f"no tank code divides by exactly 3 (code {code} came nearest)")
        ok, _, columns = long_run(code)
        if not ok:
            raise MeasureError(f"no tank code divides by exactly 3 (codes {sorted(set(ratios) | {code})} tried)")
    figures = duty_figures(columns, vdd, start)
    figures["code"] = code
    figures["swing_v"] = swing
    return figures


def drive_swing(folder, header, netlist):
    """Swing, band and frequency of the transistor dco on its band nearest 3.0 GHz, in this run's own
    corner and mismatch sample."""
    swing, code, frequency = dco_swing(pathlib.Path(folder) / "dco", header, netlist)
    if not swing > 0:
        raise MeasureError(f"the dco swing reads {swing} V")
    return swing, code, frequency


def corner_files(corner, folder):
    """Header and netlist for a corner outside signoff, with the kit's lines from measure.blocks."""
    _, _, temp, vdd = CORNERS[corner]
    coils = require_pdk() / "libs.ref" / "sky130_fd_pr" / "spice"
    lines = models(corner) + [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {coils}/sky130_fd_pr__ind_{coil}.model.spice" for coil in COILS]
    header = pathlib.Path(folder) / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = pathlib.Path(folder) / "cells.spice"
    cells, _ = netlist_text("duty", configuration())
    netlist.write_text(cells)
    return str(header), str(netlist), vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.duty")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--folder", help="run folder outside signoff (build/duty_CORNER by default)")
    arguments = parser.parse_args(argv)
    try:
        require_tools()
        if arguments.corner:
            corner = arguments.corner
            folder = pathlib.Path(arguments.folder or ROOT / "build" / f"duty_{corner}").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist, vdd = corner_files(corner, folder)
        else:
            try:
                folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
                header = os.environ["SIGNOFF_HEADER"]
                netlist = os.environ["SIGNOFF_NETLIST"]
                vdd = float(os.environ["SIGNOFF_VDD"])
            except KeyError as missing:
                print(f"missing environment {missing}", file=sys.stderr)
                return 2
        swing, dco_code, dco_hz = drive_swing(folder, header, netlist)
        figures = measure(folder, header, netlist, vdd, swing, first_code(dco_code))
        figures["dco_code"] = dco_code
        figures["dco_ghz"] = dco_hz / 1e9
    except MeasureError as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_seconds = {child_seconds():.0f}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
