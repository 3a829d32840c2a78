import argparse
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack

import numpy as np

from measure.plan import BENCH, DCO_HZ, ILFD_CODES, ILFD_RATIO, WINDOW_HZ
from measure.session import Pipe
from measure.checks import require_tools
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "ilfd.sp"
DCO_DECK = BENCH / "ilfd_dco.sp"
CODES = range(ILFD_CODES)

# dco stand-in behind about the tank's own impedance at resonance
SOURCE_OHMS = 200.0

# the swing run of the transistor dco: a mid band first, then the band nearest 3.0 GHz
DCO_FIRST_CODE = 64
# a coarse step is 4.0 to 4.6 MHz near 3.0 GHz; the estimate only has to land within a few bands
DCO_BAND_HZ = 4.3e6
# 7 ns at 8 ps read the swing 0.3 to 1.0 % above a 10 ns run at 5 ps, and the frequency only has to pick a band
DCO_STOP = 7e-9
DCO_SETTLE = 3e-9
DCO_STEP = 8e-12

# two ngspice sessions share the eight codes' runs at the centre frequency
SESSIONS = 2

# 42 steps a cycle of the 3 GHz input
STEP = 8e-12
SETTLE = 20e-9
WINDOW = 12e-9
STOP = SETTLE + WINDOW + 0.5e-9
EDGE_ROUNDING = 1e-15
# refuses any beat above 0.6 MHz at the output (0.0072 output cycles over 12 ns)
BEAT_LIMIT = 0.6e6
PHASE_LIMIT = BEAT_LIMIT * WINDOW

# the limits themselves are always tried, so the resolution only rounds a figure inward
EDGE_RESOLUTION = 15e6
# the search stops at the architecture's 4 % and reports that frequency as a bound
EDGE_REACH = 0.04

# The logic lands up to 6.10 MHz below and 5.64 MHz above the window when it rechecks a code, so the bench
# rechecks beyond both edges to refuse what the logic refuses.
RECHECK_HZ = (2.934e9, 3.066e9)

# inner points of the window tried for ilfd_core_window, besides its ends and the centre, which every code divides
WINDOW_INNER_HZ = (2.97e9, 3.03e9)

# blocks around the drawn core, from their schematics, where the configuration hands over the core alone
NEIGHBOURS = ("bank_driver", "dco_buffer", "out_buffer", "tspc_div2", "tspc_div2_flop", "tspc_div5", "chain_sync",
              "bias", "dco")

# the feedback amplifier's coupling capacitor, a MIM with its top plate on the t-network node and its bottom plate on
# the amplifier's input. Magic's extraction names it X<number> with the same terminal order, and adds the plates'
# own met4 over met3 term as a wiring capacitor between the same two nodes, which the cut moves with it.
FEEDBACK_MODEL = "cap_mim_m3_1"
FEEDBACK_INPUT = "common"
FEEDBACK_SOURCE = "feedin"
FEEDBACK_GROUND = "vss"

# the probe in series with the 2 GHz coil carries the tail's current, and sink is the tail's drain
TAIL_CURRENT = "i(v.xilfd.vtail)"
TAIL_DRAIN = "v(xilfd.sink)"

WAVES = ["v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)", "i(vilfd)", "i(vbuffer)", TAIL_CURRENT, TAIL_DRAIN]


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def fill(text, includes, params):
    """The deck with its placeholder includes pointed at files and its .param values replaced."""
    lines = []
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if name in includes:
                line = f".include {includes[name]}"
                found.add(name)
            else:
                line = f".include {(BENCH / name).resolve()}"
        lines.append(line)
    missing = set(includes) - found
    if missing:
        raise MeasureError(f"deck has no include of {', '.join(sorted(missing))}")
    text = "\n".join(lines) + "\n"
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}\s*=\s*)\S+", re.I | re.M)
        if not pattern.search(text):
            raise MeasureError(f"deck has no parameter {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value:g}", text, count=1)
    return text


class Session:
    """ngspice in pipe mode on one filled deck, so that the kit is parsed once for every run of the deck.

    Each run alters sources and runs the deck's own transient again from a fresh operating point.
    """

    def __init__(self, deck, folder, header, netlist, params, includes=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            text = pathlib.Path(deck).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {deck}: {error}") from error
        self.deck = self.folder / pathlib.Path(deck).name
        self.deck.write_text(fill(text, {"header.spice": header, "netlist.spice": netlist, **(includes or {})},
                                  params))
        self.log = self.folder / "ngspice.log"
        self.pipe = Pipe(self.deck.name, self.log, cwd=self.folder)

    def run(self, alters, record, names, stop):
        """Alters the sources, runs the transient and returns the waves written to record."""
        data = self.folder / record
        data.unlink(missing_ok=True)
        self.pipe.run(*[f"alter {line}" for line in alters],
                      "tran $&tstep $&tstop", f"wrdata {record} {' '.join(names)}", "destroy all")
        if not data.exists():
            raise MeasureError(f"ngspice wrote no {record}, see {self.log}")
        columns = read_wrdata(data, names)
        if columns["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{record} ends at {columns['time'][-1]:g} s, short of {stop:g} s")
        return columns

    def close(self):
        self.pipe.close()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        if failure[0] is None:
            self.close()
        else:
            self.pipe.kill()


def level(source, volts):
    return f"{source} dc = {volts:g}"


def sine(source, offset, amplitude, frequency, phase):
    return f"@{source}[sin] = [ {offset:g} {amplitude:g} {frequency:g} 0 0 {phase:g} ]"


def dco_figures(columns, settle=DCO_SETTLE):
    """Frequency and differential peak swing of the dco after settle."""
    time = columns["time"]
    difference = columns["v(dco_p)"] - columns["v(dco_n)"]
    edges = crossings(time, difference, 0.0, rising=True)
    edges = edges[edges >= settle]
    if edges.size < 10:
        raise MeasureError("the dco does not oscillate")
    keep = time >= settle
    swing = 0.5 * (np.max(difference[keep]) - np.min(difference[keep]))
    return (edges.size - 1) / (edges[-1] - edges[0]), swing


def header_vdd(header):
    try:
        found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", pathlib.Path(header).read_text(), re.I | re.M)
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}") from error
    if len(found) != 1:
        raise MeasureError(f"{header} sets vdd {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"{header}: vdd {found[0]} is not a number") from error


def dco_swing(folder, header, netlist):
    """Differential peak swing of the transistor dco on the band nearest 3.0 GHz, and that band."""
    vdd = header_vdd(header)
    names = ["v(dco_p)", "v(dco_n)"]
    with Session(DCO_DECK, folder, header, netlist, {"stop": DCO_STOP, "step": DCO_STEP}) as session:

        def run(code):
            alters = [level(f"vc{bit}", ((code >> bit) & 1) * vdd) for bit in range(7)]
            return dco_figures(session.run(alters, f"dco{code}.dat", names, DCO_STOP))

        frequency, swing = run(DCO_FIRST_CODE)
        code = int(np.clip(round(DCO_FIRST_CODE + (frequency - DCO_HZ) / DCO_BAND_HZ), 0, 127))
        if code != DCO_FIRST_CODE:
            frequency, swing = run(code)
    return swing, code, frequency


def with_neighbours(netlist, folder, source):
    """A copy of the netlist with the bench's other blocks appended from the schematic netlists in source, for
    each one that the netlist lacks."""
    from measure.dco import missing_leaves, read_text

    if not pathlib.Path(source).is_dir():
        raise MeasureError(f"no schematic netlists in {source}")
    text = read_text(netlist, "netlist")
    extra = missing_leaves(netlist, NEIGHBOURS, source)
    path = pathlib.Path(folder) / "netlist_with_neighbours.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.rstrip("\n") + "\n" + extra + "\n")
    return str(path)


def cut_feedback(netlist, folder):
    """A copy of the netlist with the feedback amplifier's coupling capacitor, and the wiring term across it, moved
    off the amplifier's input onto vss. The t-network node keeps its load, so the tank keeps its centre, and the
    amplifier's input stays at its DC; the rest of the netlist is unchanged."""
    try:
        lines = pathlib.Path(netlist).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    pair = sorted((FEEDBACK_INPUT, FEEDBACK_SOURCE))
    couplings = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 4 or sorted(word.lower() for word in words[1:3]) != pair:
            continue
        if words[0][0] in "xX" and words[3].lower().endswith(FEEDBACK_MODEL):
            if words[1].lower() != FEEDBACK_INPUT:
                raise MeasureError(f"{words[0]} in {netlist} has its top plate on {FEEDBACK_SOURCE}, "
                                   f"not on {FEEDBACK_INPUT}: {line.strip()}")
            couplings.append(words[0])
        elif words[0][0] not in "cC":
            continue
        position = 2 if words[1].lower() == FEEDBACK_INPUT else 1
        words[position] = FEEDBACK_GROUND
        lines[index] = " ".join(words)
    if len(couplings) != 1:
        raise MeasureError(f"found {len(couplings)} coupling capacitors from {FEEDBACK_INPUT} to {FEEDBACK_SOURCE} "
                           f"in {netlist}, expected 1")
    path = pathlib.Path(folder) / "netlist_feedback_off.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def phase_drift(time, output, source, start, window):
    """Output edges against the input's third subharmonic, in output cycles, after start.

    Each output rising edge is placed on the input's cycle count by interpolation; for an
    exact division by 3 the count divided by 3, less the edge index, stays constant.
    """
    inputs = crossings(time, source, 0.0, rising=True)
    outputs = crossings(time, output, 0.0, rising=True)
    stop = start + window
    # lock_time's window runs from the first input edge to the last, whose sum can round a femtosecond past it
    if inputs.size < 2 or inputs[0] > start or inputs[-1] < stop - EDGE_ROUNDING:
        raise MeasureError("input edges do not cover the window")
    outputs = outputs[(outputs >= start) & (outputs <= stop)]
    expected = window * (inputs.size - 1) / (inputs[-1] - inputs[0]) / ILFD_RATIO
    if outputs.size < max(4, 0.5 * expected):
        return None
    count = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float)) / ILFD_RATIO
    offset = count - np.arange(outputs.size)
    return offset - offset[0]


def divides_by_three(time, output, source, start=SETTLE, window=WINDOW, limit=PHASE_LIMIT):
    drift = phase_drift(time, output, source, start, window)
    return drift is not None and float(np.ptp(drift)) < limit


def lock_time(time, output, source, limit=PHASE_LIMIT, tail=WINDOW):
    """First time after which every output edge stays within limit of the final phase."""
    inputs = crossings(time, source, 0.0, rising=True)
    if inputs.size < 2:
        raise MeasureError("no input edges")
    start, stop = inputs[0], inputs[-1]
    drift = phase_drift(time, output, source, start, stop - start)
    if drift is None:
        raise MeasureError("no output to time the lock on")
    edges = crossings(time, output, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    last = drift[edges >= edges[-1] - tail]
    if np.ptp(last) >= limit:
        raise MeasureError("output not locked at the end of the run")
    wrapped = (drift - np.median(last) + 0.5) % 1.0 - 0.5
    outside = np.nonzero(abs(wrapped) >= limit)[0]
    return float(edges[outside[-1] + 1]) if outside.size else float(edges[0])


def signals(columns):
    return columns["time"], columns["v(outp)"] - columns["v(outn)"], columns["v(sourcep)"] - columns["v(sourcen)"]


def judge(columns, start=SETTLE, window=WINDOW):
    return divides_by_three(*signals(columns), start, window)


def runs_widest_first(passing):
    """Runs of passing codes as (first code, length), the widest first and the lower of equal runs first."""
    runs, start = [], None
    for index, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = index
        if not ok and start is not None:
            runs.append((start, index - start))
            start = None
    return sorted(runs, key=lambda run: (-run[1], run[0]))


def middle_codes(first, length):
    """The middle code of a run, or the lower and then the upper middle code of an even run."""
    lower = first + (length - 1) // 2
    return [lower] if length % 2 else [lower, lower + 1]


def calibrate(divides, codes=CODES, centre=DCO_HZ, recheck=RECHECK_HZ):
    """The calibration's choice of tank code; divides(code, frequency) -> bool.

    Every code is judged at the centre. The middle codes of the runs of passing codes, widest run first, are
    then rechecked at both recheck frequencies, and the first that divides at both is kept. Returns the pass
    map, the codes rechecked in order, and the kept code or None.
    """
    passing = [divides(code, centre) for code in codes]
    if not any(passing):
        raise MeasureError(f"no tank code divides {centre / 1e9:.3f} GHz by exactly 3")
    tried = []
    for first, length in runs_widest_first(passing):
        for code in middle_codes(first, length):
            tried.append(code)
            if all(divides(code, edge) for edge in recheck):
                return passing, tried, code
    return passing, tried, None


def uncovered_hz(low, high, failing, window=WINDOW_HZ, inner=WINDOW_INNER_HZ, centre=DCO_HZ):
    """Part of the window that the code does not divide: what lies outside the lock edges, and around each
    inner point that fails, the span out to halfway to its neighbouring points of the window's grid."""
    start, stop = window
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} Hz is empty")
    if low > high:
        raise MeasureError(f"lock edges {low:g} and {high:g} Hz are swapped")
    grid = sorted({start, stop, centre, *inner})
    gaps = [(start, max(start, min(low, stop))), (min(stop, max(high, start)), stop)]
    for frequency in failing:
        if frequency not in inner or frequency in (start, stop):
            raise MeasureError(f"{frequency:g} Hz is not an inner point of the window")
        index = grid.index(frequency)
        gaps.append((0.5 * (grid[index - 1] + frequency), 0.5 * (frequency + grid[index + 1])))

    total, reach = 0.0, start
    for left, right in sorted(gaps):
        left = max(left, reach)
        if right > left:
            total += right - left
            reach = right
    return total


def find_edge(locks, centre, limit, direction, resolution=EDGE_RESOLUTION, reach=EDGE_REACH):
    """Last locking frequency from centre outward, and whether the search stopped at its reach while still
    locked; locks(frequency) -> bool, and centre is known to lock.

    The row's limit is tried first, so whether the row holds never rests on the resolution. Beyond a limit
    that locks the step doubles from the resolution, up to the reach.
    """
    end = centre + direction * reach * centre
    if locks(limit):
        inside, step = limit, resolution
        while True:
            outside = inside + direction * step
            if direction * (outside - end) >= 0:
                outside = end
            if not locks(outside):
                break
            inside = outside
            if inside == end:
                return inside, True
            step *= 2
    else:
        inside, outside = centre, limit
    while abs(outside - inside) > resolution + 1.0:
        middle = 0.5 * (inside + outside)
        if locks(middle):
            inside = middle
        else:
            outside = middle
    return inside, False


def power(columns, vdd, start=SETTLE):
    time = columns["time"]
    keep = time >= start
    span = time[keep][-1] - time[keep][0]
    ilfd = -np.trapezoid(columns["i(vilfd)"][keep], time[keep]) / span * vdd
    buffer = -np.trapezoid(columns["i(vbuffer)"][keep], time[keep]) / span * vdd
    return ilfd, buffer


def core_bias(columns, start=SETTLE):
    """Mean tail current and mean tail drain voltage after start."""
    time = columns["time"]
    keep = time >= start
    span = time[keep][-1] - time[keep][0]
    current = np.trapezoid(columns[TAIL_CURRENT][keep], time[keep]) / span
    drain = np.trapezoid(columns[TAIL_DRAIN][keep], time[keep]) / span
    return current, drain


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench(Session):
    def __init__(self, folder, header, netlist, amplitude, vdd, phases=2):
        injection = str(BENCH / ("ilfd_two_phases.sp" if phases == 2 else "ilfd_one_phase.sp"))
        params = dict(fin=DCO_HZ, amplitude=amplitude, source_ohms=SOURCE_OHMS, k0=0, k1=0, k2=0, stop=STOP,
                      step=STEP)
        super().__init__(DECK, folder, header, netlist, params, {"ilfd_two_phases.sp": injection})
        self.amplitude = amplitude
        self.vdd = vdd

    def trial(self, input_hz, code):
        alters = [sine("vsourcep", self.vdd / 2, self.amplitude, input_hz, 0),
                  sine("vsourcen", self.vdd / 2, self.amplitude, input_hz, 180)]
        alters += [level(f"vk{bit}", value * self.vdd) for bit, value in enumerate(bits(code))]
        return self.run(alters, f"code{code}_{input_hz / 1e6:.1f}mhz.dat", WAVES, STOP)


def centre_runs(benches, codes=CODES):
    """Every code's run at the centre frequency, the codes shared out over the benches, one thread each."""
    shares = [list(codes)[index::len(benches)] for index in range(len(benches))]

    def run_share(bench, share):
        return {code: bench.trial(DCO_HZ, code) for code in share}

    with ThreadPoolExecutor(len(benches)) as pool:
        results = list(pool.map(run_share, benches, shares))
    return {code: columns for result in results for code, columns in result.items()}


def measure_bench(benches, chosen, vdd, window=False, resolution=EDGE_RESOLUTION, reach=EDGE_REACH):
    bench = benches[0]
    verdicts, records = {}, {}

    def divides(code, frequency):
        if (code, frequency) not in verdicts:
            columns = bench.trial(frequency, code)
            if frequency == DCO_HZ:
                records[code] = columns
            verdicts[code, frequency] = judge(columns)
        return verdicts[code, frequency]

    if chosen is None:
        records.update(centre_runs(benches))
        verdicts.update({(code, DCO_HZ): judge(columns) for code, columns in records.items()})
        passing, tried, code = calibrate(divides)
        print("passing " + " ".join(str(int(ok)) for ok in passing) + ", rechecked " + " ".join(map(str, tried)),
              file=sys.stderr)
        calibrated = code is not None
        if not calibrated:
            code = tried[0]
            print(f"no code divides at both {RECHECK_HZ[0] / 1e9:.3f} and {RECHECK_HZ[1] / 1e9:.3f} GHz, so the "
                  f"calibration ends in cal_error; the edges below are those of code {code}", file=sys.stderr)
    else:
        code = chosen
        calibrated = False
        if not divides(code, DCO_HZ):
            raise MeasureError(f"code {code} does not divide {DCO_HZ / 1e9:.3f} GHz by exactly 3")
    print(f"code = {code}")
    print(f"calibrated = {int(calibrated)}")

    columns = records[code]
    print(f"lock_time_ns = {lock_time(*signals(columns)) * 1e9:.1f}")
    ilfd_watts, buffer_watts = power(columns, vdd)
    print(f"ilfd_power_mw = {ilfd_watts * 1e3:.2f}")
    print(f"buffer_power_mw = {buffer_watts * 1e3:.2f}")
    current, drain = core_bias(columns)
    print(f"core_current_ma = {current * 1e3:.3f}")
    print(f"tail_drain_v = {drain:.4f}")

    edges = {}
    for name, direction, limit in (("low", -1, WINDOW_HZ[0]), ("high", +1, WINDOW_HZ[1])):
        edge, bound = find_edge(lambda frequency: divides(code, frequency), DCO_HZ, limit, direction, resolution,
                                reach)
        edges[name] = edge
        print(f"lock_{name}_ghz = {edge / 1e9:.4f}")
        if bound:
            print(f"lock_{name}_ghz is a bound: still locked there, the search stops {reach:.0%} out",
                  file=sys.stderr)

    print(f"lock_range_mhz = {(edges['high'] - edges['low']) / 1e6:.1f}")

    if window:
        failing = [frequency for frequency in WINDOW_INNER_HZ if not divides(code, frequency)]
        for frequency in failing:
            print(f"code {code} does not divide {frequency / 1e9:.3f} GHz by exactly 3", file=sys.stderr)
        print(f"uncovered_mhz = {uncovered_hz(edges['low'], edges['high'], failing) / 1e6:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ilfd")
    parser.add_argument("--phases", type=int, choices=(1, 2), default=2,
                        help="1 puts both injection switches on one buffer phase")
    parser.add_argument("--feedback", choices=("on", "off"), default="on",
                        help="off runs a copy of the netlist with the feedback amplifier's input cut")
    parser.add_argument("--window", action="store_true",
                        help="also print the part of the 2.94 to 3.06 GHz window that the code does not divide")
    parser.add_argument("--neighbours", metavar="FOLDER",
                        help="take the blocks that the netlist lacks from the schematic netlists in FOLDER")
    parser.add_argument("--sessions", type=int, choices=(1, 2), default=SESSIONS,
                        help="ngspice sessions that share the codes' runs at 3.0 GHz")
    parser.add_argument("--code", type=int, choices=CODES, help="this tank code in place of the search")
    parser.add_argument("--resolution-mhz", type=float, default=EDGE_RESOLUTION / 1e6,
                        help="lock edges found to this step (the bench's own is 15 MHz)")
    parser.add_argument("--reach-percent", type=float, default=EDGE_REACH * 100,
                        help="the edge search stops this far from 3.0 GHz (the bench's own is 4 %%)")
    arguments = parser.parse_args(argv)
    if not 0.1 <= arguments.resolution_mhz <= 100:
        parser.error(f"argument --resolution-mhz: {arguments.resolution_mhz:g} lies outside 0.1 to 100")
    if not 1 <= arguments.reach_percent <= 20:
        parser.error(f"argument --reach-percent: {arguments.reach_percent:g} lies outside 1 to 20")
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"missing environment {missing}", file=sys.stderr)
        return 2
    try:
        require_tools()
        if arguments.neighbours:
            netlist = with_neighbours(netlist, folder, arguments.neighbours)
        swing, band, dco_hz = dco_swing(folder / "dco", header, netlist)
        print(f"dco_swing_v = {swing:.3f}")
        print(f"dco band {band} at {dco_hz / 1e9:.4f} GHz", file=sys.stderr)
        if arguments.feedback == "off":
            netlist = cut_feedback(netlist, folder)
        with ExitStack() as stack:
            benches = [stack.enter_context(Bench(folder / f"runs{index}", header, netlist, 0.5 * swing, vdd,
                                                 arguments.phases)) for index in range(arguments.sessions)]
            measure_bench(benches, arguments.code, vdd, arguments.window, arguments.resolution_mhz * 1e6,
                          arguments.reach_percent / 100)
    except MeasureError as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_seconds = {child_seconds():.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
