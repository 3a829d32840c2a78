import argparse
import sys
from pathlib import Path

import numpy as np

from measure import crossings, dco, ilfd, ilfd_cut
from measure.checks import require_tools
from measure.plan import BENCH, DCO_HZ, FINE_UNITS, ILFD_CODES, ILFD_RATIO, ROOT, WINDOW_HZ
from measure.waves import MeasureError, crossings as edges_of, read_wrdata

DECK = BENCH / "dco_ilfd.sp"
FOLDER = ROOT / "build" / "ilfd_dco"
# the dco bench's own levels above the leaves need the tap's input stage as well
LEAVES = ilfd.NEIGHBOURS + ("tap_input",)

STEP = 8e-12
# Near the edges the core pulls in slowly: at slow-cold on code 2 and 3.063 GHz it slipped until 45 ns and then
# held. The logic counts over windows of microseconds after each band move, so the run waits 100 ns.
SETTLE = 100e-9
WINDOW = 45e-9
STOP = SETTLE + WINDOW + 1e-9
CYCLES = 40
# a beat of 0.44 MHz at the output over the 45 ns window
DRIFT_LIMIT = 0.02

# the edges are aimed 1.5 MHz outside the window, and a landing counts within 3 MHz of the target's edge
AIM_HZ = 1.5e6
LANDING_HZ = 3e6
TRIES = 3
POINTS = (("low", WINDOW_HZ[0] - AIM_HZ), ("centre", DCO_HZ), ("high", WINDOW_HZ[1] + AIM_HZ))
WAVES = ["v(dco_p)", "v(dco_n)", "v(outp)", "v(outn)"]


def division(time, source, output, start=SETTLE, window=WINDOW, limit=DRIFT_LIMIT, cycles=CYCLES):
    """Input rising edges counted in each output period over the window, the phase drift of the output
    against a third of the input in output cycles, and the input frequency.

    A record that ends before the window does fails; an output with fewer than cycles periods there does not
    divide.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < start + window * (1 - 1e-6):
        raise MeasureError(f"record ends at {time[-1] if time.size else 0:g} s, short of {start + window:g} s")
    inputs = edges_of(time, source, 0.0, rising=True)
    outputs = edges_of(time, output, 0.0, rising=True)
    outputs = outputs[(outputs >= start) & (outputs <= start + window)]
    inside = inputs[(inputs >= start) & (inputs <= start + window)]
    if inside.size < ILFD_RATIO * cycles:
        raise MeasureError(f"only {inside.size} input edges in the window")
    source_hz = (inside.size - 1) / (inside[-1] - inside[0])
    if outputs.size < cycles + 1 or inputs[0] > outputs[0]:
        return dict(divides=False, cycles=max(outputs.size - 1, 0), counts=[], drift=None, source_hz=source_hz)
    counts = np.diff(np.searchsorted(inputs, outputs))
    position = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float)) / ILFD_RATIO
    drift = float(np.ptp(position - np.arange(outputs.size)))
    divides = bool(np.all(counts == ILFD_RATIO)) and drift < limit
    return dict(divides=divides, cycles=int(counts.size), counts=sorted(set(counts.tolist())), drift=drift,
                source_hz=source_hz)


def judged(columns):
    return division(columns["time"], columns["v(dco_p)"] - columns["v(dco_n)"], columns["v(outp)"] - columns["v(outn)"])


def read_record(path):
    return judged(read_wrdata(path, WAVES))


def landed(name, frequency):
    """Whether a measured dco frequency lies where its point needs it."""
    low, high = WINDOW_HZ
    if name == "low":
        return low - LANDING_HZ <= frequency < low
    if name == "high":
        return high < frequency <= high + LANDING_HZ
    return abs(frequency - DCO_HZ) <= LANDING_HZ


def calibrated_code(folder):
    """The tank code that the ilfd bench chose in folder."""
    return int(ilfd_cut.read_run(folder, ("code",))["code"])


def cells(folder, netlist, source):
    """The extracted core with every other block the decks need from the schematic netlists."""
    text = dco.read_text(netlist, "netlist")
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.rstrip("\n") + "\n" + dco.missing_leaves(netlist, LEAVES, source) + "\n")
    return path


def alters(coarse, fine, code, vdd):
    lines = [ilfd.level(f"vc{bit}", ((coarse >> bit) & 1) * vdd) for bit in range(7)]
    lines += [ilfd.level(f"vf{unit}", vdd if unit < fine else 0.0) for unit in range(FINE_UNITS)]
    lines += [ilfd.level(f"vk{bit}", value * vdd) for bit, value in enumerate(ilfd.bits(code))]
    return lines


def measure_point(session, name, target, fit, first, last, code, vdd, offset=0.0):
    """Runs the dco on the codes nearest target, aiming again with the measured offset from the band fit until
    the dco lands. Returns the last run's result and the offset."""
    tried = set()
    for _ in range(TRIES):
        chosen = dco.choose_codes(fit, first, last, target - offset)
        coarse, fine = chosen["coarse"], chosen["fine"]
        if (coarse, fine) in tried:
            break
        tried.add((coarse, fine))
        result = judged(session.run(alters(coarse, fine, code, vdd), f"{name}_{coarse}_{fine}.dat", WAVES, STOP))
        result.update(name=name, coarse=coarse, fine=fine, landed=landed(name, result["source_hz"]))
        offset = result["source_hz"] - fit(coarse, fine)
        if result["landed"]:
            break
    return result, offset


def line(result):
    drift = "none" if result["drift"] is None else f"{result['drift']:.4f}"
    counts = "/".join(map(str, result["counts"])) or "none"
    verdict = "divides" if result["divides"] else "does not divide"
    where = "" if result["landed"] else ", not landed"
    return (f"{result['name']}: coarse {result['coarse']} fine {result['fine']}, "
            f"dco {result['source_hz'] / 1e9:.5f} GHz{where}, {result['cycles']} output cycles, inputs a cycle {counts}, drift {drift} output cycle, "
            f"{verdict}")


def verdict(results, code):
    """The closing line and the exit status."""
    missed = [result["name"] for result in results if not result["landed"]]
    failing = [result["name"] for result in results if not result["divides"]]
    if missed:
        return f"ilfd-dco: FAIL, the dco did not land at {' '.join(missed)}", 1
    if failing:
        return f"ilfd-dco: FAIL, code {code} does not divide by 3 at {' '.join(failing)}", 1
    return f"ilfd-dco: PASS, code {code} divides by 3 at {' '.join(result['name'] for result in results)}", 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.dco_ilfd")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--code", default="", help="tank code; empty takes the one in build/ilfd_cut/CORNER/on")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--netlist", default=str(ilfd_cut.NETLIST))
    parser.add_argument("--check", action="store_true", help="only check the corner and the code")
    arguments = parser.parse_args(argv)
    try:
        names = ilfd_cut.corners(arguments.corner)
        if len(names) != 1:
            raise MeasureError(f"one corner at a time, got {' '.join(names)}")
        corner = names[0]
        if arguments.code.strip():
            if not arguments.code.strip().isdigit() or int(arguments.code) >= ILFD_CODES:
                raise MeasureError(f"ILFD_CODE {arguments.code} is not a tank code 0 to {ILFD_CODES - 1}")
            code = int(arguments.code)
        else:
            code = calibrated_code(ilfd_cut.FOLDER / corner / "on")
    except MeasureError as error:
        print(error)
        print("ilfd-dco: FAIL, nothing run")
        return 1
    if arguments.check:
        return 0
    try:
        require_tools()
        folder = Path(arguments.folder).resolve() / corner
        folder.mkdir(parents=True, exist_ok=True)
        setup = crossings.configuration(ilfd_cut.CONFIGURATION)
        header = folder / "header.spice"
        header.write_text(crossings.header_text(corner, setup.get("spice", {})))
        netlist = cells(folder, arguments.netlist, ilfd_cut.NEIGHBOURS)
        vdd = ilfd.header_vdd(header)

        summary = dco.run_bench(folder / "dco", header, netlist, with_tap=False)
        print(f"dco bands {summary['first']} to {summary['last']} fitted within {summary['residual'] * 1e6:.1f} ppm")
        results = []
        for stale in (folder / "runs").glob("*.dat"):
            stale.unlink()
        with ilfd.Session(DECK, folder / "runs", header, netlist, {"stop": STOP, "step": STEP}) as session:
            # the dco runs a few MHz off the dco bench's fit in this deck, so each run aims with the last offset
            offset = 0.0
            for name, target in POINTS:
                result, offset = measure_point(session, name, target, summary["fit"], summary["first"],
                                               summary["last"], code, vdd, offset)
                results.append(result)
                print(line(result), flush=True)
    except MeasureError as error:
        print(error)
        print(f"cpu_seconds = {ilfd.child_seconds():.0f}")
        print("ilfd-dco: FAIL, not every run completed and read")
        return 1
    print(f"cpu_seconds = {ilfd.child_seconds():.0f}")
    text, status = verdict(results, code)
    print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
