import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import dco
from measure.plan import BENCH, TDC_STAGES
from measure.checks import ngspice_environment, require_mode, require_tools
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "tdc.sp"

PORTS = [f"q{i}" for i in range(TDC_STAGES)] + ["sign"]
OUTPUTS = [f"q{i}" for i in range(TDC_STAGES // 2)] + ["sign"] + [f"q{i}" for i in range(TDC_STAGES // 2, TDC_STAGES)]
TAPS = len(OUTPUTS)
SIGN_TAP = 8

# The bench steps the time difference once per 2.5 ns cycle instead of the loop's 10 ns, to save run time.
# Each falling edge leaves a tap before the next rising edge reaches it, and every flop has decided
# before the next cycle starts, so the shorter cycle does not change the thresholds.
PERIOD = 2.5e-9
# The saturated points run in the loop's own 10 ns cycle with the feedback high for 4 ns, as from the /5,
# because the flops hold their outputs on floating nodes between measurements.
HOLD_PERIOD = 10e-9
FB_DUTY = 0.4
START = 2e-9
# the op point leaves the flops undecided, so leakage is taken after the last cycle
TAIL = 3e-9
QUIET = 1e-9
EDGE = 200e-12
HOLD_AFTER = 2e-9
POINTS_PER_STEP = 3
# The fine sweep reaches a step and a half past the estimated end taps, so a second run is seldom needed. A tap
# threshold moves by up to about 3 ps with the flop's last decision, so points from a run with another history can cross.
WINDOW_STEPS = 9.5
# At fast a 10 ps ceiling on the time step moved thresholds by up to 4.6 ps against a 2.5 ps run, so the
# fine sweep steps at most one vernier step or 7 ps, which stays within one sweep point of that run.
FINE_STEP = 7e-12
SCOUT_STEP = 20e-12
OUTSIDE_PS = (200, 400)
SCOUT_SPACING = 20e-12
SCOUT_ATTEMPTS = 4
FAILURES = ("simulation interrupted", "timestep too small", "singular matrix", "no such vector")
# ngspice can stall on a source breakpoint that lands just past a forced step, so a run that ends with
# "timestep too small" is repeated once at a slightly finer ceiling before the bench fails.
RETRY_CEILING = 0.9

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD: {error}") from error
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd


def write_includes(workdir, header, netlist):
    """The corner's header and cells beside the deck, and the reference buffer from the project when the
    bench does not list it."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    if ".subckt tdc " not in text.lower():
        raise MeasureError(f"{netlist} holds no tdc")
    dco.write_includes(workdir, header, netlist, prefix="tdc", levels=(), cells=("tdc", "ref_buffer"))


def pwl(times, highs, vdd):
    """Rising edges at the given times, each followed by its high time, as an alter vector."""
    points = [0.0, 0.0]
    for time, high in zip(times, highs):
        points += [time, 0.0, time + EDGE, vdd, time + high, vdd, time + high + EDGE, 0.0]
    return "[ " + " ".join(f"{value:.6e}" for value in points) + " ]"


def cycle_periods(count, held=0):
    """Measurement cycles at the short period, the last held ones at the loop's period."""
    return np.array([PERIOD] * (count - held) + [HOLD_PERIOD] * held)


def record_stop(cycles, held=0):
    """End of a run of the given measurement cycles after the warm-up cycle, with the tail for leakage."""
    return START + PERIOD + float(np.sum(cycle_periods(cycles, held))) + TAIL


def deck(header, netlist, vdd, delays, data_path, step_ceiling, held=0):
    """Commands for bench/tdc.sp: a warm-up cycle at zero skew, then one cycle per source delay.

    The corner's header and cells are linked beside data_path, where the deck runs.
    """
    write_includes(Path(data_path).parent, header, netlist)
    delays = [0.0] + list(delays)
    periods = np.concatenate([[PERIOD], cycle_periods(len(delays) - 1, held)])
    ref_edges = START + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    fb_edges = [edge + delay for edge, delay in zip(ref_edges, delays)]
    ref_highs = periods / 2
    fb_highs = np.where(periods > PERIOD, FB_DUTY * periods, periods / 2)
    stop = record_stop(len(delays) - 1, held)
    vectors = " ".join(["v(ref_clk)", "v(fb_clk)", "i(vtdc)"] + [f"v({name})" for name in OUTPUTS])
    return "\n".join([
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter @vref[pwl] = {pwl(ref_edges, ref_highs, vdd)}",
        f"alter @vfb[pwl] = {pwl(fb_edges, fb_highs, vdd)}",
        f"tran {step_ceiling:.3e} {stop:.6e} 0 {step_ceiling:.3e}",
        f"wrdata {data_path} {vectors}",
        "quit",
    ]) + "\n"


class TimestepFailure(MeasureError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def simulate(workdir, name, commands):
    """Runs bench/tdc.sp in workdir with the commands of deck()."""
    workdir = Path(workdir)
    command_path = workdir / f"{name}.cmd"
    log_path = workdir / f"{name}.log"
    data_path = workdir / f"{name}.txt"
    if data_path.exists():
        data_path.unlink()
    command_path.write_text(commands)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log, open(command_path) as source:
        result = subprocess.run(["ngspice", "-p", str(DECK)], stdin=source, stdout=log, stderr=subprocess.STDOUT,
                                cwd=workdir, env=ngspice_environment())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log_path.read_text(errors="replace")
    require_mode(text, str(log_path))
    failed = result.returncode != 0
    stalled = False
    for line in text.lower().splitlines():
        if line.startswith("error") or any(word in line for word in FAILURES):
            failed = True
        stalled = stalled or "timestep too small" in line
    if stalled:
        raise TimestepFailure(f"ngspice stalled on {command_path}, see {log_path}", cpu)
    if failed or not data_path.is_file():
        raise MeasureError(f"ngspice failed on {command_path}, see {log_path}")
    return data_path, cpu


def simulate_sweep(workdir, name, build, ceiling):
    """The deck that build makes for a step ceiling, repeated once at a finer ceiling if ngspice stalls."""
    try:
        return simulate(workdir, name, build(ceiling))
    except TimestepFailure as error:
        data, cpu = simulate(workdir, name, build(ceiling * RETRY_CEILING))
        return data, cpu + error.cpu


def edge_pairs(time, ref, fb, level, cycles):
    """Pin-level rising edges of ref and fb, one pair per cycle after the warm-up."""
    ref_edges = crossings(time, ref, level, rising=True)
    fb_edges = crossings(time, fb, level, rising=True)
    if ref_edges.size != cycles + 1 or fb_edges.size != cycles + 1:
        raise MeasureError(f"expected {cycles + 1} edges on each input, found {ref_edges.size} on ref and {fb_edges.size} on fb")
    skew = fb_edges - ref_edges
    if np.any(np.abs(skew) > PERIOD / 4):
        raise MeasureError("a feedback edge is not paired with its reference edge")
    return ref_edges[1:], fb_edges[1:]


def sample(time, value, at):
    index = np.searchsorted(time, at)
    if np.any(index >= time.size):
        raise MeasureError("a read time lies past the end of the run")
    return value[index]


def read_sweep(path, vdd, cycles, held=0):
    """Per cycle: pin time difference, the tap bits read before the next edge, and whether they held from 2 ns."""
    periods = cycle_periods(cycles, held)
    stop = record_stop(cycles, held)
    columns = read_wrdata(path, ["time", "v(ref_clk)", "v(fb_clk)", "i(vtdc)"] + [f"v({name})" for name in OUTPUTS],
                          span=(0.0, stop))
    time = columns["time"]
    ref_edges, fb_edges = edge_pairs(time, columns["v(ref_clk)"], columns["v(fb_clk)"], vdd / 2, cycles)
    later = np.maximum(ref_edges, fb_edges)
    earlier = np.minimum(ref_edges, fb_edges)
    read_late = np.append(earlier[1:], earlier[-1] + periods[-1]) - 20e-12
    read_early = later + HOLD_AFTER
    if np.any(read_early >= read_late):
        raise MeasureError("the next cycle starts before the outputs can be read")
    levels = np.array([sample(time, columns[f"v({name})"], read_late) for name in OUTPUTS]).T
    early = np.array([sample(time, columns[f"v({name})"], read_early) for name in OUTPUTS]).T
    bits = levels > vdd / 2
    undecided = np.sum((levels > 0.2 * vdd) & (levels < 0.8 * vdd), axis=1)
    late = np.any(bits != (early > vdd / 2), axis=1)

    # leakage over the tail's last nanosecond and the mean over the short cycles, both on the run's own
    # schedule, so that a record cut short fails instead of averaging the wrong stretch
    current = columns["i(vtdc)"]
    quiet = (time >= stop - QUIET) & (time <= stop)
    busy_end = START + (cycles - held + 1) * PERIOD
    busy = (time >= START) & (time <= busy_end)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(busy) < 2:
        raise MeasureError("too few points to average the supply current")
    if time[quiet][0] - (stop - QUIET) > QUIET / 4 or time[busy][-1] < busy_end - PERIOD / 4:
        raise MeasureError("the record leaves part of a current window empty")
    leakage = float(np.mean(current[quiet]))
    average = float(np.trapezoid(current[busy], time[busy]) / (time[busy][-1] - time[busy][0]))
    return {
        "dt": fb_edges - ref_edges,
        "bits": bits,
        "undecided": int(np.sum(undecided)),
        "late": int(np.sum(late)),
        "undecided_cycles": undecided,
        "late_cycles": late,
        "leakage": leakage,
        "average": average,
    }


def codes(bits):
    return np.sum(bits, axis=1)


def threshold(dt, bit):
    """Best single split of one tap's bits over sorted time differences, and whether the tap is clean: one
    transition, from low to high. A tap that falls instead is split the same way and counts as not clean."""
    order = np.argsort(dt)
    dt, bit = dt[order], bit[order].astype(int)
    # errors when the split sits before index k: ones below plus zeros above, or the reverse for a falling tap
    ones_below = np.concatenate([[0], np.cumsum(bit)])
    zeros_above = np.concatenate([np.cumsum((1 - bit)[::-1])[::-1], [0]])
    rising = ones_below + zeros_above
    falling = dt.size - rising
    # a tap is taken as falling only where that explains its bits far better, so a few bad points do not flip it
    errors = falling if 2 * falling[1:-1].min() < rising[1:-1].min() else rising
    best = np.flatnonzero(errors == errors[1:-1].min())
    best = best[(best > 0) & (best < dt.size)]
    k = best[len(best) // 2]
    if errors[k] >= min(errors[0], errors[-1]):
        raise MeasureError("a tap never changes over the sweep")
    transitions = int(np.count_nonzero(np.diff(bit)))
    return 0.5 * (dt[k - 1] + dt[k]), transitions == 1 and bit[0] == 0


def transfer(dt, bits):
    """Thresholds of every tap, then the figures of the linear range and outside it."""
    dt = np.asarray(dt, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] != TAPS or bits.shape[0] != dt.size or dt.size < 2:
        raise MeasureError(f"expected {TAPS} taps for each of {dt.size} points")
    found = [threshold(dt, bits[:, tap]) for tap in range(TAPS)]
    theta = np.array([value for value, _ in found])
    clean = [ok for _, ok in found]
    steps = np.diff(theta)
    monotonic = sum(1 for tap in range(1, TAPS) if clean[tap - 1] and clean[tap] and steps[tap - 1] > 0)

    low, high = theta.min(), theta.max()
    centre, half = (low + high) / 2, (high - low) / 2
    below = dt < low
    above = dt > high
    if dt.min() > centre - 2 * half or dt.max() < centre + 2 * half:
        raise MeasureError("the sweep does not reach twice the linear range on both sides")
    sign = bits[:, SIGN_TAP]
    n = codes(bits)
    wrong = (below & (sign | (n >= 9))) | (above & (~sign | (n <= 8)))
    unsaturated = (below & (n != 0)) | (above & (n != TAPS))
    return {
        "thresholds": theta,
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
        "step_mean": float((theta[-1] - theta[0]) / (TAPS - 1)),
        "steps": monotonic,
        "offset": float(theta[SIGN_TAP]),
        "sign_errors": int(np.count_nonzero(wrong)),
        "unsaturated": int(np.count_nonzero(unsaturated)),
        "codes": int(np.unique(n).size),
    }


def scout_fit(dt, bits):
    """Rough tap-8 threshold and step from codes inside the range, each taken at the middle of its interval."""
    n = codes(np.asarray(bits, dtype=bool))
    inside = (n > 0) & (n < TAPS)
    if np.unique(n[inside]).size < 2:
        raise MeasureError("the scouting sweep found fewer than two codes inside the range")
    slope, intercept = np.polyfit(n[inside] - (SIGN_TAP + 0.5), np.asarray(dt)[inside], 1)
    if not slope > 0:
        raise MeasureError("the code falls as the feedback edge moves later")
    return intercept, slope


def next_window(dt, n, spacing):
    """Where to scout next when no two codes fell inside the range."""
    dt = np.asarray(dt, dtype=float)
    if np.all(n >= TAPS):
        return dt.min() - 6 * spacing, spacing
    if np.all(n <= 0):
        return dt.max() + 6 * spacing, spacing
    order = np.argsort(dt)
    rising = np.flatnonzero(np.diff(n[order]) > 0)
    if rising.size == 0:
        raise MeasureError("the code never rises across the scouting sweep")
    k = rising[0]
    return 0.5 * (dt[order][k] + dt[order][k + 1]), spacing / 3


def fine_points(low, high, step):
    spacing = step / POINTS_PER_STEP
    return np.arange(low, high + spacing / 2, spacing)


def sweep_targets(offset, step):
    """Fine points over the range and a step and a half beyond it on both sides."""
    return fine_points(offset - WINDOW_STEPS * step, offset + WINDOW_STEPS * step, step)


def far_targets():
    """Held points far outside the range on both sides, which need no estimate of it.

    The late side comes first, because the first follows a short cycle and an early feedback edge there
    would leave the short cycle's outputs less than HOLD_AFTER to settle.
    """
    far = np.array(OUTSIDE_PS) * 1e-12
    return np.concatenate([far, -far])


def extension(thresholds, fine_dt, step):
    """Fine points to add where an end threshold lies within two points of the fine sweep's edge."""
    margin = 2 * step / POINTS_PER_STEP
    low, high = np.min(fine_dt), np.max(fine_dt)
    points = []
    if np.min(thresholds) - margin < low:
        points.append(fine_points(low - 4 * step, low - margin / 4, step))
    if np.max(thresholds) + margin > high:
        points.append(fine_points(high + margin / 2, high + 4 * step, step))
    return np.concatenate(points) if points else np.array([])


def power_at_reference(leakage, average, vdd, period=10e-9):
    """Supply power at the loop's 100 MHz from the energy of one measurement."""
    return vdd * (leakage + (average - leakage) * PERIOD / period)


def main():
    require_tools()
    workdir, header, netlist, vdd = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    cpu_total = 0.0
    runs = []

    # Scout the range, moving the window until codes inside the range turn up. The saturated points, held
    # for a whole loop cycle, ride on the first scouting run, whose coarse step does not matter that far
    # from every threshold. The fine sweep's own ends check the sign just outside the range.
    centre, spacing, skew = 0.0, SCOUT_SPACING, 0.0
    far = far_targets()
    for attempt in range(SCOUT_ATTEMPTS):
        pins = centre + spacing * np.arange(-6, 7)
        held = far if attempt == 0 else np.array([])
        delays = np.concatenate([pins, held])
        name = f"tdc_scout{attempt}"
        data, cpu = simulate_sweep(workdir, name, lambda limit: deck(header, netlist, vdd, delays - skew, workdir / f"{name}.txt", limit, held=held.size),
                                   SCOUT_STEP)
        cpu_total += cpu
        runs.append((name, cpu))
        scout = read_sweep(data, vdd, delays.size, held=held.size)
        if attempt == 0:
            far_sweep = {key: scout[key][pins.size:] for key in ("dt", "bits", "late_cycles", "undecided_cycles")}
        scout = {key: scout[key][:pins.size] for key in ("dt", "bits")}
        skew = float(np.mean(scout["dt"] - (pins - skew)))
        try:
            offset, step = scout_fit(scout["dt"], scout["bits"])
            break
        except MeasureError:
            if attempt == SCOUT_ATTEMPTS - 1:
                raise
        centre, spacing = next_window(scout["dt"], codes(scout["bits"]), spacing)

    # fine sweep at the pins, widened once if an end threshold sits at its edge
    fine = sweep_targets(offset, step)
    ceiling = min(FINE_STEP, step)
    targets = fine - skew
    data, cpu = simulate_sweep(workdir, "tdc_sweep",
                               lambda limit: deck(header, netlist, vdd, targets, workdir / "tdc_sweep.txt", limit),
                               ceiling)
    cpu_total += cpu
    runs.append(("tdc_sweep", cpu))
    sweep = read_sweep(data, vdd, targets.size)
    dt = np.concatenate([sweep["dt"], far_sweep["dt"]])
    bits = np.vstack([sweep["bits"], far_sweep["bits"]])
    late = sweep["late"] + int(np.sum(far_sweep["late_cycles"]))
    undecided = sweep["undecided"] + int(np.sum(far_sweep["undecided_cycles"]))
    result = transfer(dt, bits)
    more = extension(result["thresholds"], dt[:fine.size], step)
    if more.size:
        data, cpu = simulate_sweep(workdir, "tdc_sweep_more",
                                   lambda limit: deck(header, netlist, vdd, more - skew, workdir / "tdc_sweep_more.txt", limit), ceiling)
        cpu_total += cpu
        runs.append(("tdc_sweep_more", cpu))
        extra = read_sweep(data, vdd, more.size)
        dt, bits = np.concatenate([dt, extra["dt"]]), np.vstack([bits, extra["bits"]])
        late, undecided = late + extra["late"], undecided + extra["undecided"]
        result = transfer(dt, bits)
        if extension(result["thresholds"], np.concatenate([dt[:fine.size], extra["dt"]]), step).size:
            raise MeasureError("an end threshold lies outside the fine sweep")
    np.savetxt(workdir / "tdc_transfer.txt", np.column_stack([dt * 1e12, codes(bits), bits.astype(int)]),
               fmt="%.3f " + "%d " * (TAPS + 1), header="dt_ps n " + " ".join(OUTPUTS))

    print(f"step_max_ps = {result['step_max'] * 1e12:.3f}")
    print(f"step_min_ps = {result['step_min'] * 1e12:.3f}")
    print(f"step_mean_ps = {result['step_mean'] * 1e12:.3f}")
    print(f"steps = {result['steps']}")
    print(f"sign_errors = {result['sign_errors']}")
    print(f"unsaturated_points = {result['unsaturated']}")
    print(f"offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"codes = {result['codes']}")
    print(f"late_outputs = {late}")
    print(f"undecided_outputs = {undecided}")
    print(f"power_mw = {power_at_reference(sweep['leakage'], sweep['average'], vdd) * 1e3:.4f}")
    print(f"cpu_s = {cpu_total:.1f}")
    for name, seconds in runs:
        print(f"# run {name} cpu {seconds:.1f} s", file=sys.stderr)
    for tap, value in enumerate(result["thresholds"]):
        print(f"# tap {tap:2d} threshold {value * 1e12:8.2f} ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tdc bench: {error}", file=sys.stderr)
        sys.exit(1)
