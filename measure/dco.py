import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from measure.plan import BENCH, COARSE_BITS, COARSE_TOP, FINE_UNITS, ROOT, TAP_RATIO, WINDOW_HZ
from measure.checks import require_tools
from measure.session import Pipe
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "dco.sp"

# The step is held fixed so that the frequency warp of the trapezoidal rule can be taken out. At 10 ps the
# corrected frequency of a settled band lies within 40 kHz of a 5 ps run.
STEP = 10e-12
EDGE = 100e-12
SETTLE = 10e-9
START_SETTLE = 3e-9
# The swing rises when every coarse bit turns off at once, and the tap divides cleanly from the switch on.
# The bottom end, where the swing would dip and the buffer give a runt pulse, starts from the operating point.
TAP_SETTLE = 3e-9
TAP_MARGIN = 0.3e-9
# A unit switched off drags the frequency down while its plates are pulled up through the poly, by about
# 90 kHz a unit 3 ns after the switch, decaying with about 3 ns. A unit switched on settles within about 3 ns.
ON_SETTLE = 3e-9
# The jump from the top end to the first band, up to 350 MHz at fast, rings down with about 1 ns and still
# leaves 5 MHz at 3.5 ns, which the fine range of that band would take up.
JUMP_SETTLE = 8e-9
FINE_SETTLE = 5e-9
DRAG_AT = 3e-9
DRAG_TIME = 3.2e-9
UNIT_DRAG_HZ = 90e3
DRAG_LIMIT_HZ = 250e3
# two cycles of the divider's load a window
BAND_CYCLES = 6
MARGIN = 4
FIT_LIMIT = 200e-6

CELLS = ("dco", "bias", "dco_buffer", "ilfd", "tap")
ABOVE = ("tap", "ilfd")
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
    """Tap periods, rising edge to rising edge and falling to falling, that do not hold exactly 32 buffer
    cycles, plus periods missing altogether."""
    begin, end = window
    time_axis = data["time"]
    inside = (time_axis >= begin) & (time_axis <= end)
    clock = crossings(time_axis[inside], data["bp"][inside], vdd / 2, rising=True)
    if clock.size < TAP_RATIO + 1:
        raise MeasureError(f"buffer gives {clock.size} edges between {begin:g} and {end:g} s")
    expected = (clock.size - 1) // TAP_RATIO - 1
    lengths = []
    whole = 0
    for rising in (True, False):
        taps = crossings(time_axis[inside], data["tap"][inside], vdd / 2, rising=rising)
        found = [int(np.count_nonzero((clock > first) & (clock <= second))) for first, second in zip(taps[:-1], taps[1:])]
        lengths += found
        whole = max(whole, len(found))
    wrong = sum(1 for length in lengths if length != TAP_RATIO)
    return wrong + max(0, expected - whole), len(lengths)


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


def chain_codes(low, high):
    """Codes whose bits span every band from low to high, in two chains that only ever add bits.

    The highest carry between low and high splits the bands. Below it the chain clears low bits from the
    code just under the carry until it reaches low, and above it the chain starts at the carry and adds only
    the bits that the lower chain does not already hold.
    """
    if not 0 <= low <= high <= COARSE_TOP:
        raise MeasureError(f"bands {low} to {high} out of range")
    if low == high:
        return [low], []
    split = (high ^ low).bit_length() - 1
    boundary = high >> split << split
    below = []
    cleared = 0
    while True:
        code = (boundary - 1) & ~((1 << cleared) - 1)
        below.append(code)
        if code <= low:
            break
        cleared += 1
    above = [boundary]
    for bit in range(cleared, (high - boundary).bit_length()):
        above.append(above[-1] | 1 << bit)
    return below[::-1], above


def units_off(before, after):
    """Coarse units switched off from one code to the next; bit k holds 2^k units."""
    return before & ~after


def settle_time(before, after):
    """Wait after a code change until the drag of the units switched off is under DRAG_LIMIT_HZ."""
    settle = ON_SETTLE if before.fine == after.fine else FINE_SETTLE
    off = units_off(before.coarse, after.coarse)
    if off:
        settle = max(settle, DRAG_AT + DRAG_TIME * math.log(max(1.0, off * UNIT_DRAG_HZ / DRAG_LIMIT_HZ)))
    return settle


def predict(found, frequency_hz):
    """Band from a straight line in 1/f^2 between the top and the bottom of the range."""
    top = found[(0, FINE_UNITS)]
    bottom = found[(COARSE_TOP, 0)]
    slope = (1 / bottom ** 2 - 1 / top ** 2) / COARSE_TOP
    return (1 / frequency_hz ** 2 - 1 / top ** 2) / slope


def measure_segments(data, segments, windows, vdd, summary, cycles=TAP_RATIO):
    results = []
    for segment, window in zip(segments, windows):
        if not segment.measured:
            continue
        result = measure_window(data, window, vdd, cycles)
        results.append((segment.coarse, segment.fine, result["frequency"]))
        summary["swing"].append(result["swing"])
        summary["power"].append(result["power"])
        if segment.tap:
            wrong, periods = tap_miscounts(data, window, vdd)
            if periods < 1:
                raise MeasureError(f"tap gave no whole period on band {segment.coarse}")
            summary["tap"] += wrong
            summary["tap_periods"] += periods
    return results


def check_code(base, high):
    """A code above base, reached by adding bits, that repeats a bit weight the chains measured already,
    so that the fit is left one code to spare."""
    code = base
    for bit in reversed(range(COARSE_BITS)):
        if not code >> bit & 1 and code | 1 << bit <= high:
            code |= 1 << bit
    if code == base:
        free = [bit for bit in range(COARSE_BITS) if not base >> bit & 1]
        if not free:
            return None
        code = base | 1 << free[0]
    return code


def band_plan(first, last):
    """Segments of the bands, fine range first, in an order that switches units off only at the carry."""
    below, above = chain_codes(first, last)
    codes = below + above
    extra = check_code(codes[-1], last)
    if extra is not None:
        codes.append(extra)
    return [Segment(below[0], FINE_UNITS, 0.0)] + [Segment(code, 0, 0.0) for code in codes]


class Transient:
    """One transient that runs a segment at a time, pausing so the next can be chosen from the waves."""

    def __init__(self, session, workdir, vdd):
        self.session = session
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.segments = []
        self.windows = []
        self.now = 0.0
        self.started = False
        self.data = None

    def advance(self, until):
        held = self.segments + [Segment(self.segments[-1].coarse, self.segments[-1].fine, 1e-6, measured=False)]
        load_codes(self.session, held, self.vdd)
        if self.started:
            self.session.run("delete all", f"stop when time > {until:.12g}", "resume")
        else:
            self.session.run(f"stop when time > {until:.12g}", f"tran {STEP:g} {until + 1e-6:g} 0 {STEP:g}")
            self.started = True
        self.data = save_waves(self.session, self.workdir / "dco.dat", until)
        self.now = float(self.data["time"][-1])

    def segment(self, segment, settle, ready, cycles):
        """Holds the codes of segment from now until ready(data, begin) gives no further time to wait.

        The first pause is placed where cycles of the last measured period would end.
        """
        begin = self.now
        segment.settle = settle
        self.segments.append(segment)
        wanted = begin + settle + 1e-9
        if self.data is not None:
            edges = dco_edges(self.data, self.data["time"][-1] - 2e-9)
            if edges.size > 2:
                wanted = begin + settle + (cycles + 1) * float(np.mean(np.diff(edges))) + TAP_MARGIN
        for _ in range(8):
            segment.length = 1e-6
            self.advance(wanted)
            later = ready(self.data, begin + settle)
            if later is None:
                break
            wanted = max(later, self.now + STEP)
        else:
            raise MeasureError(f"band {segment.coarse}/{segment.fine} never gave its cycles")
        segment.length = self.now + 2 * STEP - begin
        self.now = begin + segment.length
        self.windows.append((begin + settle, self.now))


def dco_edges(data, begin):
    inside = data["time"] >= begin
    return crossings(data["time"][inside], data["vd"][inside], 0.0, rising=True)


def cycles_ready(cycles):
    """Wait until cycles whole dco cycles lie after the settle."""
    def ready(data, begin):
        edges = dco_edges(data, begin)
        if edges.size > cycles:
            return None
        if edges.size < 3:
            return data["time"][-1] + 1e-9
        period = float(np.mean(np.diff(edges)))
        return edges[-1] + (cycles + 1 - edges.size) * period + TAP_MARGIN
    return ready


def tap_ready(vdd):
    """Wait until one whole tap period, between edges of either sense, and a tap period of dco cycles lie
    after the settle.

    A tap that stops dividing is waited for only as long as three of its periods would take, and is then counted.
    """
    def ready(data, begin):
        inside = data["time"] >= begin
        edges = dco_edges(data, begin)
        now = float(data["time"][-1])
        if edges.size > 3 * TAP_RATIO:
            return None
        if edges.size < 3:
            return now + 1e-9
        tap_period = TAP_RATIO * float(np.mean(np.diff(edges)))
        waits = []
        for rising in (True, False):
            taps = crossings(data["time"][inside], data["tap"][inside], vdd / 2, rising=rising)
            if taps.size > 1:
                waits.append(None)
            elif taps.size == 1:
                waits.append(taps[0] + tap_period + TAP_MARGIN)
        if None in waits:
            if edges.size > TAP_RATIO:
                return None
            return edges[-1] + (TAP_RATIO + 1 - edges.size) * tap_period / TAP_RATIO + TAP_MARGIN
        if waits:
            return min(waits)
        return now + tap_period / 2 + TAP_MARGIN
    return ready


def run_bench(workdir, header, netlist, spice_dir=None, with_tap=True, target_hz=None):
    """Both ends of the range with the tap, then the bands near the window, in one transient.

    The run pauses after every segment, so each lasts only as long as its cycles need and the bands can be
    chosen from the ends without a second start-up.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, _ = read_header(header)
    write_includes(workdir, header, netlist, spice_dir)
    summary = dict(swing=[], power=[], tap=0, tap_periods=0)
    session = Pipe(DECK, workdir / "ngspice.log", cwd=workdir)
    try:
        # the kick must sit on the operating point, or the slow bias nodes take a step
        bottom = Segment(COARSE_TOP, 0, 0.0, tap=with_tap)
        load_codes(session, [bottom, Segment(COARSE_TOP, 0, 1e-6, measured=False)], vdd)
        output = session.run("op", "print v(dco_p) v(dco_n)")
        levels = re.findall(r"^v\(dco_[pn]\)\s*=\s*(\S+)", output, re.M)
        if len(levels) != 2:
            raise MeasureError("operating point of the tank not found")
        common = (float(levels[0]) + float(levels[1])) / 2
        session.run(f"alterparam kick_cm={common:.4f}", "reset")
        run = Transient(session, workdir, vdd)

        # Range ends, the bottom first from the operating point, so only the top follows a jump of every bit.
        # The first pause comes after half a tap period, when an edge of the tap fixes where a whole period ends.
        ends_ready = tap_ready(vdd) if with_tap else cycles_ready(TAP_RATIO)
        first_pause = TAP_RATIO // 2 if with_tap else TAP_RATIO
        run.segment(bottom, START_SETTLE, ends_ready, first_pause)
        top = Segment(0, FINE_UNITS, 0.0, tap=with_tap)
        run.segment(top, TAP_SETTLE if with_tap else settle_time(bottom, top), ends_ready, first_pause)
        found = {(coarse, fine): frequency
                 for coarse, fine, frequency in measure_segments(run.data, run.segments, run.windows, vdd, summary)}

        # bands near the window, or near the target
        if target_hz is None:
            low_hz, high_hz = WINDOW_HZ
        else:
            low_hz = high_hz = target_hz
        first = max(0, int(math.floor(predict(found, high_hz * 1.003))) - MARGIN)
        last = min(COARSE_TOP, int(math.ceil(predict(found, low_hz))) + MARGIN)
        if first >= last:
            raise MeasureError("range ends give no bands near the window")
        ends = len(run.segments)
        for index, segment in enumerate(band_plan(first, last)):
            settle = settle_time(run.segments[-1], segment)
            if index == 0:
                settle = max(settle, JUMP_SETTLE)
            run.segment(segment, settle, cycles_ready(BAND_CYCLES), BAND_CYCLES)
        near = run.segments[ends:]
        points = measure_segments(run.data, near, run.windows[ends:], vdd, summary, cycles=BAND_CYCLES)
    finally:
        session.close()

    frequency, residual = fit_bands(points)
    if residual > FIT_LIMIT:
        raise MeasureError(f"band fit misses a measured band by {residual * 1e6:.0f} ppm")
    summary.update(found=found, points=points, fit=frequency, residual=residual, first=first, last=last,
                   plan=[(segment.coarse, segment.fine, *window) for segment, window in zip(run.segments, run.windows)])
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
        require_tools()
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
