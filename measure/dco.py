import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.plan import BENCH, COARSE_BITS, COARSE_TOP, FINE_UNITS, ROOT, TAP_RATIO, WINDOW_HZ
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "dco.sp"

# the step is held fixed so that the frequency warp of the trapezoidal rule can be taken out
STEP = 5e-12
EDGE = 100e-12
START = 30e-9
# a coarse unit switched off drags the frequency for about 10 ns while its plates are pulled up through the poly
SETTLE = 10e-9
JUMP_SETTLE = 30e-9
FINE_SETTLE = 12e-9
# the tank swing dips for a few ns when every coarse bit turns over, and the buffer can give a runt pulse
TAP_SETTLE = 12e-9
WINDOW = 11.5e-9
MARGIN = 4
FIT_LIMIT = 200e-6
LONGEST_TAIL = 400e-9
TAP_PERIODS = 3.1

CELLS = ("dco", "bias", "dco_buffer", "ilfd", "tap")
ABOVE = ("tap",)
SIGNALS = ("vd", "bp", "tap", "idco")


class Segment:
    def __init__(self, coarse, fine, length, settle=SETTLE, tap=False, measured=True):
        if not 0 <= coarse <= COARSE_TOP or not 0 <= fine <= FINE_UNITS:
            raise MeasureError(f"code {coarse}/{fine} out of range")
        self.coarse = coarse
        self.fine = fine
        self.length = length
        self.settle = settle
        self.tap = tap
        self.measured = measured


def read_header(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read header {header}: {error}") from error
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not vdd or not temp:
        raise MeasureError(f"{header}: no .param vdd or .temp")
    return float(vdd.group(1)), float(temp.group(1))


def subcircuit_blocks(text):
    """Blocks of a netlist keyed by subcircuit name, with the names each block instantiates."""
    blocks = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            blocks[name] = ([line], set())
        elif name is not None:
            blocks[name][0].append(line)
            if keyword == ".ends":
                name = None
            elif keyword.startswith("x"):
                cells = [word for word in words[1:] if "=" not in word]
                if cells:
                    blocks[name][1].add(cells[-1].lower())
    return blocks


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {what} {path}: {error}") from error


def missing_leaves(netlist, needed, spice_dir):
    """Text of the subcircuits that the bench needs and the netlist lacks, taken from the project."""
    present = subcircuit_blocks(read_text(netlist, "netlist"))
    project = {}
    for source in sorted(Path(spice_dir).glob("*.spice")):
        for name, block in subcircuit_blocks(read_text(source, "cell")).items():
            project.setdefault(name, block)
    wanted = list(needed)
    taken = []
    while wanted:
        name = wanted.pop()
        if name in present or name in taken or name.startswith("sky130_"):
            continue
        if name not in project:
            raise MeasureError(f"subcircuit {name} is neither in {netlist} nor in {spice_dir}")
        taken.append(name)
        wanted.extend(project[name][1])
    return "\n".join("\n".join(project[name][0]) for name in taken)


def write_includes(workdir, header, netlist, spice_dir=None, prefix="dco", levels=ABOVE, cells=CELLS):
    """Links the corner's header and cells beside the bench deck, and writes the levels above the leaves
    with any leaf that the configuration does not hand over."""
    workdir = Path(workdir)
    spice_dir = Path(spice_dir or ROOT / "spice")
    for name, target in (("header", header), ("cells", netlist)):
        target = Path(target).resolve()
        if not target.is_file():
            raise MeasureError(f"no {name} file {target}")
        link = workdir / f"{prefix}_{name}.spice"
        link.unlink(missing_ok=True)
        link.symlink_to(target)

    needed = set(cells)
    texts = []
    for level in levels:
        source = spice_dir / f"{level}.spice"
        text = read_text(source, "level")
        texts.append(text)
        for name, (_, inside) in subcircuit_blocks(text).items():
            needed.discard(name)
            needed.update(inside)
    extra = missing_leaves(netlist, needed, spice_dir)
    if extra:
        texts.append(extra)
    (workdir / f"{prefix}_levels.spice").write_text("\n".join(texts) + "\n")


class Ngspice:
    """One interactive ngspice process, so the kit is parsed once."""

    def __init__(self, deck, log, cwd=None):
        self.log = open(log, "w")
        self.marker = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=cwd or Path(deck).parent, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise MeasureError(f"cannot start ngspice: {error}") from error
        try:
            self.run("set num_threads=1", "set nomoremode", "set wr_singlescale", "set wr_vecnames")
        except MeasureError:
            self.close()
            raise

    def run(self, *commands):
        self.marker += 1
        tag = f"@@done{self.marker}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {tag}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise MeasureError(f"ngspice went away: {error}") from error
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(text))
                raise MeasureError("ngspice stopped before finishing its commands")
            if line.strip() == tag:
                break
            text.append(line)
        output = "".join(text)
        self.log.write(output)
        self.log.flush()
        for line in text:
            if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.I):
                raise MeasureError(f"ngspice: {line.strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def schedule(segments, vdd):
    """PWL vectors for every code input and the measurement windows of each segment."""
    levels = {f"c{k}": [] for k in range(COARSE_BITS)}
    levels.update({f"f{i}": [] for i in range(FINE_UNITS)})
    windows = []
    begin = 0.0
    for segment in segments:
        for k in range(COARSE_BITS):
            levels[f"c{k}"].append(vdd if segment.coarse >> k & 1 else 0.0)
        for i in range(FINE_UNITS):
            levels[f"f{i}"].append(vdd if i < segment.fine else 0.0)
        windows.append((begin + segment.settle, begin + segment.length))
        begin += segment.length
    vectors = {}
    for name, values in levels.items():
        points = [0.0, values[0]]
        edge = 0.0
        for index in range(1, len(values)):
            edge += segments[index - 1].length
            if values[index] != values[index - 1]:
                points += [edge, values[index - 1], edge + EDGE, values[index]]
        vectors[name] = points
    return vectors, windows, begin


def load_codes(session, segments, vdd):
    vectors, windows, stop = schedule(segments, vdd)
    alters = []
    for name, points in vectors.items():
        text = " ".join(f"{value:.6g}" for value in points)
        alters.append(f"alter @v{name}[pwl] = [ {text} ]")
    session.run(*alters)
    return windows, stop


def save_waves(session, wave, stop):
    session.run(
        "let vd = v(dco_p) - v(dco_n)",
        "let bp = v(bufp)",
        "let tap = v(tap_clk)",
        "let idco = -i(vddco)",
        f"wrdata {wave} vd bp tap idco",
    )
    data = read_wrdata(wave, SIGNALS)
    if data["time"][-1] < stop:
        raise MeasureError(f"{wave}: run ended at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def warp_corrected(time_axis, frequency_hz):
    """Undo the period stretch of the trapezoidal rule, (w h)^2 / 12 for each step h."""
    steps = np.diff(time_axis)
    if steps.size == 0:
        raise MeasureError("no time steps in a window")
    omega = 2 * math.pi * frequency_hz
    stretch = np.sum(steps * (omega * steps) ** 2 / 12) / np.sum(steps)
    return frequency_hz * (1 + stretch)


def measure_window(data, window, vdd, cycles=TAP_RATIO):
    """Frequency, swing and power over the last cycles periods of the window.

    A whole tap period is taken so that the kickback of the divider averages out.
    """
    begin, end = window
    time_axis = data["time"]
    inside = (time_axis >= begin) & (time_axis <= end)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"window {begin:g} to {end:g} s holds too few points")
    edges = crossings(time_axis[inside], data["vd"][inside], 0.0, rising=True)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} dco cycles between {begin:g} and {end:g} s, {cycles} needed")
    edges = edges[-cycles - 1:]
    frequency_hz = cycles / (edges[-1] - edges[0])
    span = (time_axis >= edges[0]) & (time_axis <= edges[-1])
    swing = 0.5 * (np.max(data["vd"][span]) - np.min(data["vd"][span]))
    power = vdd * float(np.trapezoid(data["idco"][span], time_axis[span]) / np.ptp(time_axis[span]))
    return dict(frequency=warp_corrected(time_axis[span], frequency_hz), swing=swing, power=power)


def tap_miscounts(data, window, vdd):
    """Tap periods that do not hold exactly 32 buffer cycles, plus periods missing altogether."""
    begin, end = window
    time_axis = data["time"]
    inside = (time_axis >= begin) & (time_axis <= end)
    clock = crossings(time_axis[inside], data["bp"][inside], vdd / 2, rising=True)
    taps = crossings(time_axis[inside], data["tap"][inside], vdd / 2, rising=True)
    if clock.size < 3 * TAP_RATIO:
        raise MeasureError(f"buffer gives {clock.size} edges between {begin:g} and {end:g} s")
    expected = (clock.size - 1) // TAP_RATIO - 1
    lengths = [int(np.count_nonzero((clock > first) & (clock <= second)))
               for first, second in zip(taps[:-1], taps[1:])]
    wrong = sum(1 for length in lengths if length != TAP_RATIO)
    return wrong + max(0, expected - len(lengths)), len(lengths)


def fit_bands(points):
    """Least-squares 1/f^2 against the coarse bits and fine units.

    points holds (coarse, fine, frequency). A band is given only where its bits are a
    combination of the fitted ones, which holds for every code between the points.
    """
    def row(coarse, units):
        return np.array([1.0, *[coarse >> k & 1 for k in range(COARSE_BITS)], units], dtype=float)

    matrix = np.array([row(coarse, fine) for coarse, fine, _ in points])
    target = np.array([1.0 / frequency ** 2 for _, _, frequency in points])
    if np.ptp(matrix[:, -1]) == 0:
        raise MeasureError("band fit needs two fine codes")
    pseudo = np.linalg.pinv(matrix)
    solution = pseudo @ target
    projector = pseudo @ matrix
    residual = float(np.max(np.abs(matrix @ solution / target - 1))) / 2

    def frequency(coarse, units):
        query = row(coarse, units)
        if np.max(np.abs(query @ projector - query)) > 1e-6:
            raise MeasureError(f"band {coarse} lies outside the fitted codes")
        value = query @ solution
        if value <= 0:
            raise MeasureError("band fit gives a negative 1/f^2")
        return 1.0 / math.sqrt(value)

    return frequency, residual


def carry(code):
    ones = 0
    while code >> ones & 1:
        ones += 1
    return ones


def window_codes(low, high):
    """Codes that pin every carry met between low and high, each by its pair nearest the middle."""
    middle = (low + high) / 2
    chosen = {}
    for code in range(low, high):
        bits = carry(code)
        if bits not in chosen or abs(code + 0.5 - middle) < abs(chosen[bits] + 0.5 - middle):
            chosen[bits] = code
    codes = set()
    for code in chosen.values():
        codes.update((code, code + 1))
    codes.add(int(round(middle)))
    return sorted(codes)


def predict(found, frequency_hz):
    """Band from a straight line in 1/f^2 between the top and the bottom of the range."""
    top = found[(0, FINE_UNITS)]
    bottom = found[(COARSE_TOP, 0)]
    slope = (1 / bottom ** 2 - 1 / top ** 2) / COARSE_TOP
    return (1 / frequency_hz ** 2 - 1 / top ** 2) / slope


def measure_segments(data, segments, windows, vdd, summary):
    results = []
    for segment, window in zip(segments, windows):
        if not segment.measured:
            continue
        result = measure_window(data, window, vdd)
        results.append((segment.coarse, segment.fine, result["frequency"]))
        summary["swing"].append(result["swing"])
        summary["power"].append(result["power"])
        if segment.tap:
            wrong, periods = tap_miscounts(data, window, vdd)
            if periods < 2:
                raise MeasureError(f"tap gave {periods} whole periods on band {segment.coarse}")
            summary["tap"] += wrong
            summary["tap_periods"] += periods
    return results


def run_bench(workdir, header, netlist, spice_dir=None, with_tap=True, target_hz=None):
    """Both ends of the range with the tap, then the bands near the window, in one transient.

    The run pauses after the ends, so the bands can be chosen from them without a second start-up.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, _ = read_header(header)
    write_includes(workdir, header, netlist, spice_dir)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    summary = dict(swing=[], power=[], tap=0, tap_periods=0)
    session = Ngspice(DECK, workdir / "ngspice.log", cwd=workdir)
    try:
        # the kick must sit on the operating point, or the slow bias nodes take a step
        output = session.run("op", "print v(dco_p) v(dco_n)")
        levels = re.findall(r"^v\(dco_[pn]\)\s*=\s*(\S+)", output, re.M)
        if len(levels) != 2:
            raise MeasureError("operating point of the tank not found")
        common = (float(levels[0]) + float(levels[1])) / 2
        session.run(f"alterparam kick_cm={common:.4f}", "reset")

        # range ends, the tap counted at both
        top_length = TAP_PERIODS * TAP_RATIO / 3.0e9 if with_tap else START
        bottom_length = TAP_PERIODS * TAP_RATIO / 2.3e9 if with_tap else WINDOW + SETTLE
        ends = [
            Segment(0, FINE_UNITS, 3e-9 + top_length, settle=3e-9, tap=with_tap),
            Segment(COARSE_TOP, 0, TAP_SETTLE + bottom_length, settle=TAP_SETTLE, tap=with_tap),
        ]
        pause = sum(segment.length for segment in ends)
        ends.append(Segment(COARSE_TOP, 0, 1e-9, measured=False))
        windows, _ = load_codes(session, ends, vdd)
        session.run(f"stop when time > {pause:g}", f"tran {STEP:g} {pause + LONGEST_TAIL:g} 0 {STEP:g}")
        data = save_waves(session, workdir / "ends.dat", pause)
        found = {(coarse, fine): frequency
                 for coarse, fine, frequency in measure_segments(data, ends, windows, vdd, summary)}

        # bands near the window, or near the target
        if target_hz is None:
            low_hz, high_hz = WINDOW_HZ
        else:
            low_hz = high_hz = target_hz
        first = max(0, int(math.floor(predict(found, high_hz * 1.003))) - MARGIN)
        last = min(COARSE_TOP, int(math.ceil(predict(found, low_hz))) + MARGIN)
        if first >= last:
            raise MeasureError("range ends give no bands near the window")
        codes = sorted(window_codes(first, last), reverse=True)
        near = [Segment(code, 0, SETTLE + WINDOW) for code in codes]
        near[0] = Segment(codes[0], 0, JUMP_SETTLE + WINDOW, settle=JUMP_SETTLE)
        near += [Segment(first, FINE_UNITS, FINE_SETTLE + WINDOW, settle=FINE_SETTLE),
                 Segment(last, FINE_UNITS, FINE_SETTLE + WINDOW, settle=FINE_SETTLE)]
        windows, stop = load_codes(session, ends + near, vdd)
        if stop > pause + LONGEST_TAIL:
            raise MeasureError(f"{len(near)} band segments do not fit the run")
        session.run("delete all", f"stop when time > {stop:g}", "resume")
        data = save_waves(session, workdir / "bands.dat", stop)
        points = measure_segments(data, near, windows[len(ends):], vdd, summary)
    finally:
        session.close()

    frequency, residual = fit_bands(points)
    if residual > FIT_LIMIT:
        raise MeasureError(f"band fit misses a measured band by {residual * 1e6:.0f} ppm")
    summary.update(found=found, points=points, fit=frequency, residual=residual, first=first, last=last,
                   plan=[(segment.coarse, segment.fine, *window) for segment, window in zip(ends + near, windows)])
    return summary


def band_figures(summary):
    frequency = summary["fit"]
    low_hz, high_hz = WINDOW_HZ
    bands = [code for code in range(summary["first"], summary["last"] + 1)
             if frequency(code, 0) <= high_hz and frequency(code, FINE_UNITS) >= low_hz]
    if not bands:
        raise MeasureError("no band meets the window")
    if summary["first"] in bands and summary["first"] > 0 or summary["last"] in bands and summary["last"] < COARSE_TOP:
        raise MeasureError("the window reaches past the fitted bands")
    overlaps = {}
    for code in bands:
        if code + 1 in bands:
            upper = frequency(code, FINE_UNITS) - frequency(code, 0)
            lower = frequency(code + 1, FINE_UNITS) - frequency(code + 1, 0)
            shared = frequency(code + 1, FINE_UNITS) - frequency(code, 0)
            overlaps[code] = 100.0 * shared / max(upper, lower)
    if not overlaps:
        raise MeasureError("fewer than two bands meet the window")
    steps = [frequency(code, FINE_UNITS) - frequency(code, FINE_UNITS - 1) for code in bands]
    return dict(bands=bands, overlaps=overlaps, overlap_pct=min(overlaps.values()),
                fine_step_khz=max(steps) / 1e3)


def choose_codes(frequency, first, last, target_hz):
    """Band holding target_hz with its fine code nearest the middle, else the nearest band end."""
    best = None
    for coarse in range(first, last + 1):
        if not frequency(coarse, 0) <= target_hz <= frequency(coarse, FINE_UNITS):
            continue
        fine = min(range(FINE_UNITS + 1), key=lambda units: abs(frequency(coarse, units) - target_hz))
        if best is None or abs(fine - FINE_UNITS / 2) < abs(best[1] - FINE_UNITS / 2):
            best = (coarse, fine)
    if best is None:
        ends = [(coarse, units) for coarse in range(first, last + 1) for units in (0, FINE_UNITS)]
        best = min(ends, key=lambda pair: abs(frequency(*pair) - target_hz))
    coarse, fine = best
    upper = min(fine + 1, FINE_UNITS)
    step = frequency(coarse, upper) - frequency(coarse, upper - 1)
    return dict(coarse=coarse, fine=fine, freq_hz=frequency(coarse, fine), fine_step_hz=step)


def find_codes(workdir, header, netlist, target_hz=3.0e9, spice_dir=None):
    """Coarse code and fine preset nearest target_hz at the corner of header.

    A fine preset F means f0 to f(F-1) high and the rest low.
    """
    summary = run_bench(workdir, header, netlist, spice_dir, with_tap=False, target_hz=target_hz)
    return choose_codes(summary["fit"], summary["first"], summary["last"], target_hz)


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"dco: {error.args[0]} is not set", file=sys.stderr)
        return 2
    wall = time.time()
    try:
        summary = run_bench(workdir, header, netlist)
        figures = band_figures(summary)
        ends = summary["found"]
        fmin = ends[(COARSE_TOP, 0)]
        fmax = ends[(0, FINE_UNITS)]
    except MeasureError as error:
        print(f"dco at {corner}: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    frequency = summary["fit"]
    for code in figures["bands"]:
        extra = f"  overlap with {code + 1}: {figures['overlaps'][code]:.1f} %" if code in figures["overlaps"] else ""
        print(f"band {code:3d}: {frequency(code, 0) / 1e9:.5f} to {frequency(code, FINE_UNITS) / 1e9:.5f} GHz{extra}",
              file=sys.stderr)
    print(f"fit residual {summary['residual'] * 1e6:.2f} ppm over {len(summary['points'])} codes, "
          f"tap periods checked {summary['tap_periods']}, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s, "
          f"wall {time.time() - wall:.0f} s", file=sys.stderr)
    print(f"fmin_ghz = {fmin / 1e9:.5f}")
    print(f"fmax_ghz = {fmax / 1e9:.5f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"fine_step_khz = {figures['fine_step_khz']:.2f}")
    print(f"tap_miscounts = {summary['tap']}")
    print(f"swing_v = {min(summary['swing']):.3f}")
    print(f"power_mw = {max(summary['power']) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
