import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import plan
from measure.checks import require_tools
from measure.waves import MeasureError, crossings, read_wrdata

ROOT = plan.ROOT
MODEL = ROOT / "model"
OSDI = ROOT / "build" / "osdi" / "phase.osdi"
COSIM = ROOT / "build" / "cosim" / "fourclk_cosim.so"
LEVELS = ("chain", "tap", "ilfd")

FAILURE = re.compile(r"\berror\b|fatal|timestep too small|singular matrix|failed to load|cannot open"
                     r"|aborted|no such vector|simulation interrupted", re.I)

# dco fitting run: (coarse, fine, start) segments and the window measured at the end of each
DCO_SEGMENTS = ((0, 0, 0.0), (0, plan.FINE_UNITS, 5e-9), (plan.COARSE_TOP, 0, 10e-9))
DCO_STOP = 16e-9
DCO_WINDOW = 3e-9
CODE_EDGE = 100e-12

# ilfd fitting runs
ILFD_FREE_WINDOW = (4e-9, 11e-9)
ILFD_FREE_STOP = 11e-9
ILFD_SEGMENT = 20e-9
# 20 MHz steps centred on 3.0 GHz put two segments exactly on the window's edges
ILFD_DELTA = 20e6
ILFD_STEPS = tuple(range(-6, 7))
ILFD_SETTLED = 8e-9
# a segment counts as locked when its phase moves less than this over the settled window, in output cycles
# (about 3 MHz of slip)
ILFD_STILL = 0.025

# divider and tdc fitting run
TANK_HZ = 1e9
DIVIDERS_STOP = 79e-9
TDC_PERIOD = 2.5e-9
TDC_READ = 2e-9
TDC_TAPS = [f"q{index}" for index in range(8)] + ["sign"] + [f"q{index}" for index in range(8, 16)]
TDC_SIGN_TAP = 8
TDC_LEAST_TAPS = 12

# model runs
RESET_RELEASE = 22e-9
COLD_STOP = 140e-6
QUIET = 50e-6
MONITOR_AFTER = 6e-6
DETUNE = 0.01
# longer than the 12 us the monitor has, so a missed flag reads as a failure
DETUNE_SETTLE = 15e-6
UNLOCKABLE_SCALE = 1.10
# the band search ends near 20 us after reset (2 us bias wait and seven 256-cycle windows)
BAND_SEARCH_END = 21e-6
UNLOCKABLE_STOP = 80e-6
# each narrowed tank code misses its farther window edge by this much at the output (6 MHz of input), beyond
# the recheck's shortfall of at most one tap count (0.78 MHz of input)
NARROW_MARGIN = 2e6
TRACE = re.compile(r"loop_trace((?:\s+-?\d+){16})")
TRACE_FIELDS = ("cycle", "rst_n", "error_half", "fine", "locked", "coarse", "ilfd", "state", "loss",
                "monitor_freq", "monitor_ratio", "cal_error", "hops", "tap_count", "chain_count", "ilfd_narrow")
ALIGN_TOLERANCE = 0.5e-12
# the reference is moved by a pulse of frequency from 1 to 6 ns after the restart edge, which keeps its
# phase moving forward and clear of the next edge for moves of -4.5 to +3.5 ns
MOVE_DELAY = 1e-9
MOVE_RANGE = (-4.5e-9, 3.5e-9)

# registers and their reset values
DEFAULT_KP = 1.25
DEFAULT_KI = 1 / 64
REG_CONTROL = 0
REG_GAINS = 4
REG_GEAR = 6
TRUST_WARM = 1 << 5
BAND_UNITS = 36


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress(stage):
    """A stage line on stderr, so that the figures on stdout stay as they are."""
    print(f"{stage} ({cpu_seconds():.0f} CPU s so far)", file=sys.stderr, flush=True)


def fill(text, params):
    """Deck text with the values of its .param and .csparam lines replaced."""
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.(?:cs)?param\b.*?\b{name}\s*=\s*)(\S+)", re.I | re.M)
        if not pattern.search(text):
            raise MeasureError(f"deck has no parameter {name}")
        number = value if isinstance(value, str) else f"{value:.9g}"
        text = pattern.sub(lambda match: match.group(1) + number, text, count=1)
    return text


def run_deck(folder, name, params=None):
    """Runs bench/<name>.sp in folder with its parameters filled; the log text comes back."""
    from measure.checks import ngspice_environment, require_mode

    source = ROOT / "bench" / f"{name}.sp"
    try:
        text = source.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {source}: {error}") from error
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(fill(text, params))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=ngspice_environment())
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    require_mode(log, name)
    stopped = "condition met: stop" in log
    for line in log.splitlines():
        if stopped and "tran simulation interrupted" in line:
            continue
        if FAILURE.search(line):
            raise MeasureError(f"{name}: ngspice: {line.strip()[:200]}")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit {result.returncode}")
    return log


def link(target, path):
    path = Path(path)
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(Path(target).resolve())


def prepare(folder, header, netlist):
    """Run folder with the corner's header and cells, and the levels above the leaves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise MeasureError(f"{source} is missing")
        link(source, folder / name)
    levels = [(plan.SPICE / f"{level}.spice").read_text() for level in LEVELS]
    (folder / "levels.spice").write_text("\n".join(levels) + "\n")
    return folder


def read_vdd(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}") from error
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not found:
        raise MeasureError(f"{header} sets no vdd")
    return float(found.group(1))


# dco


def code_sources(segments, vdd):
    """PWL sources for the bank inputs, one level a segment."""
    def pwl(levels):
        points = [f"0 {levels[0]:g}"]
        for (_, _, start), before, after in zip(segments[1:], levels[:-1], levels[1:]):
            if after != before:
                points.append(f"{start:.6g} {before:g} {start + CODE_EDGE:.6g} {after:g}")
        return " ".join(points)

    lines = []
    for bit in range(plan.COARSE_BITS):
        lines.append(f"vc{bit} c{bit} 0 pwl({pwl([vdd if coarse >> bit & 1 else 0 for coarse, _, _ in segments])})")
    for unit in range(plan.FINE_UNITS):
        lines.append(f"vf{unit} f{unit} 0 pwl({pwl([vdd if unit < fine else 0 for _, fine, _ in segments])})")
    return "\n".join(lines) + "\n"


def warped_frequency(time, value, begin, end, minimum_cycles=6):
    """Mean frequency of rising zero crossings in a window, with the trapezoidal rule's
    period stretch of (w h)^2 / 12 taken out."""
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} cycles from {begin:g} to {end:g} s")
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    steps = np.diff(time[(time >= begin) & (time <= end)])
    omega = 2 * math.pi * measured
    stretch = np.sum(steps * (omega * steps) ** 2 / 12) / np.sum(steps)
    return measured * (1 + stretch)


def dco_figures(data, segments=DCO_SEGMENTS, stop=DCO_STOP, window=DCO_WINDOW):
    time = data["time"]
    ends = [start for _, _, start in segments[1:]] + [stop]
    found = [warped_frequency(time, data["vd"], end - window, end) for end in ends]
    low_coarse = segments[0]
    if not (low_coarse[0] == segments[1][0] == 0 and segments[2][1] == 0):
        raise MeasureError("dco segments must be (0, 0), (0, top fine) and (top coarse, 0)")
    base, fine_top, coarse_top = found
    if not base > coarse_top:
        raise MeasureError(f"the top coarse code runs at {coarse_top:g} Hz, not below {base:g} Hz")
    band0 = (1e9 / base) ** 2
    band1 = ((1e9 / coarse_top) ** 2 - band0) / segments[2][0]
    first = (time >= ends[0] - window) & (time <= ends[0])
    return {
        "dco_band0": band0,
        "dco_band1": band1,
        "dco_band2": 0.0,
        "dco_fine_gain": (fine_top - base) / segments[1][1],
        "dco_fine_reference": (fine_top + base) / 2,
        "dco_low_hz": coarse_top,
        "dco_high_hz": base,
        "dco_amplitude": float(np.max(np.abs(data["vd"][first]))) / 2,
        "dco_common": float(np.mean(data["vc"][first])),
    }


def fit_dco(folder, vdd):
    (Path(folder) / "codes.spice").write_text(code_sources(DCO_SEGMENTS, vdd))
    run_deck(folder, "model_dco", {"stop": DCO_STOP})
    return dco_figures(read_wrdata(Path(folder) / "model_dco.dat", ["vd", "vc"], span=(0.0, DCO_STOP)))


# ilfd


def free_frequencies(folder):
    found = []
    for code in range(plan.ILFD_CODES):
        data = read_wrdata(Path(folder) / f"model_ilfd_free{code}.dat", ["vd"], span=(0.0, ILFD_FREE_STOP))
        found.append(warped_frequency(data["time"], data["vd"], *ILFD_FREE_WINDOW, minimum_cycles=4))
    return found


def input_phase(time, fin, delta=ILFD_DELTA, segment=ILFD_SEGMENT, segments=len(ILFD_STEPS)):
    """Input phase in cycles of the stepped source in bench/model_ilfd_lock.sp."""
    half = (segments - 1) / 2
    index = np.minimum(np.floor(np.asarray(time) / segment), segments - 1)
    offset = segment * (index * (index - 1) / 2 - half * index) + (index - half) * (time - segment * index)
    return fin * time + delta * offset


def segment_phases(time, value, fin, delta=ILFD_DELTA, segment=ILFD_SEGMENT, settled=ILFD_SETTLED):
    """Divider phase against a third of the input at the end of each segment, in output cycles,
    whether it held still there, and its drift in Hz."""
    edges = crossings(time, value, 0.0)
    if edges.size < 10:
        raise MeasureError(f"the divider gives {edges.size} cycles")
    theta = np.arange(edges.size) - input_phase(edges, fin, delta, segment) / plan.ILFD_RATIO
    phases = []
    for index in range(len(ILFD_STEPS)):
        end = (index + 1) * segment
        inside = (edges > end - settled) & (edges <= end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"segment {index} holds {np.count_nonzero(inside)} divider cycles")
        drift = theta[inside][-1] - theta[inside][0]
        phases.append((float(np.mean(theta[inside])), bool(abs(drift) < ILFD_STILL),
                       float(drift / (edges[inside][-1] - edges[inside][0]))))
    return phases


def lock_window(outputs, stills):
    """Centre and one-sided lock range from which of the stepped segments held lock.

    The longest run of locked segments sets the window, with each edge halfway to the next
    segment; a run that reaches the end of the sweep takes its edge half a step beyond it. No
    locked segment gives a window of half a step around the middle one."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size != len(stills) or outputs.size < 2 or np.any(np.diff(outputs) <= 0):
        raise MeasureError("the lock window needs rising frequencies, one for each segment")
    half = (outputs[1] - outputs[0]) / 2
    runs, start = [], None
    for index, still in enumerate(list(stills) + [False]):
        if still and start is None:
            start = index
        elif not still and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        middle = outputs[outputs.size // 2]
        return middle, half / 2
    low, high = max(runs, key=lambda run: (run[1] - run[0], -abs(run[0] + run[1] - outputs.size + 1)))
    return (outputs[low] + outputs[high]) / 2, (outputs[high] - outputs[low]) / 2 + half


def ilfd_parameters(free, fits):
    """Every code's table entries, scaled from the fit of the nearest fitted code; fits maps a code to its
    (centre, lock) at the output."""
    table = {}
    for code, frequency in enumerate(free):
        nearest = min(fits, key=lambda fitted: (abs(fitted - code), fitted))
        centre, lock = fits[nearest]
        shift = centre / free[nearest]
        table[f"ilfd_free{code}"] = frequency * shift
        table[f"ilfd_lock{code}"] = frequency * shift * lock / centre
    return table


def second_code(free, first, centre, target):
    """The code to fit after the first: the one whose centre, scaled from the first fit, lies nearest target,
    or where that is the first again, its neighbour on the side of target. A higher code runs slower."""
    if np.any(np.diff(free) >= 0):
        raise MeasureError("the tank codes' free-running frequencies do not fall with the code")
    shift = centre / free[first]
    nearest = min(range(len(free)), key=lambda code: (abs(free[code] * shift - target), code))
    if nearest != first:
        return nearest
    step = 1 if centre > target else -1
    return first + step if 0 <= first + step < len(free) else first - step


def fit_ilfd(folder, vdd, amplitude, common, target_hz=plan.DCO_HZ):
    """Free-running frequency of every code, and the lock window of two codes from a stepped input centred on
    target_hz: the code that runs free nearest a third of target_hz, and the code whose window that fit puts
    nearest it, because injection pulls the window's centre well away from the free-running frequency."""
    folder = Path(folder)
    run_deck(folder, "model_ilfd_free", {"common": common, "stop": ILFD_FREE_STOP})
    free = free_frequencies(folder)
    output = target_hz / plan.ILFD_RATIO
    outputs = [(target_hz + step * ILFD_DELTA) / plan.ILFD_RATIO for step in ILFD_STEPS]
    fits, locked = {}, {}

    def fit_code(code):
        bits = {f"k{bit}": code >> bit & 1 for bit in range(3)}
        run = folder / f"lock{code}"
        run.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice", "levels.spice"):
            link(folder / name, run / name)
        run_deck(run, "model_ilfd_lock", {**bits, "fin": target_hz, "delta": ILFD_DELTA, "segment": ILFD_SEGMENT,
                                          "segments": len(ILFD_STEPS), "amplitude": amplitude, "common": common,
                                          "stop": len(ILFD_STEPS) * ILFD_SEGMENT})
        data = read_wrdata(run / "model_ilfd_lock.dat", ["vd"], span=(0.0, len(ILFD_STEPS) * ILFD_SEGMENT))
        stills = [still for _, still, _ in segment_phases(data["time"], data["vd"], target_hz)]
        fits[code] = lock_window(outputs, stills)
        locked[code] = sum(stills)

    first = min(range(len(free)), key=lambda code: abs(free[code] - output))
    fit_code(first)
    fit_code(second_code(free, first, fits[first][0], output))
    table = ilfd_parameters(free, fits)
    for code, (centre, lock) in fits.items():
        table[f"ilfd_fit{code}_low_ghz"] = (centre - lock) * plan.ILFD_RATIO / 1e9
        table[f"ilfd_fit{code}_high_ghz"] = (centre + lock) * plan.ILFD_RATIO / 1e9
        table[f"ilfd_fit{code}_locked_segments"] = locked[code]
    return table


# dividers and tdc


def release_figures(tank_edges, releases, feedback, holds=()):
    """Divider phase at each release of restart, the divider edge that gives its first feedback
    edge, the delay from that divider edge to fb_clk, and the next feedback period if restart
    stays low for it (else nan)."""
    rows = []
    for release in releases:
        later = feedback[feedback > release]
        if later.size == 0:
            raise MeasureError(f"no feedback edge after the release at {release:g} s")
        before = tank_edges[tank_edges < later[0]]
        if before.size == 0:
            raise MeasureError("a feedback edge comes before any divider edge")
        held = [hold for hold in holds if hold > release]
        period = later[1] - later[0] if later.size > 1 and (not held or later[1] < held[0]) else float("nan")
        phase = float(np.interp(release, tank_edges, np.arange(tank_edges.size)))
        rows.append((phase, before.size - 1, float(later[0] - before[-1]), float(period)))
    return rows


def chain_fit(rows):
    """Latency and boundary with floor(a - boundary) + latency the first edge for every release."""
    candidates = np.arange(0.0625, 1.0, 0.125)
    latencies = [{row[1] - math.floor(row[0] - boundary) for row in rows} for boundary in candidates]
    consistent = [(boundary, found.pop()) for boundary, found in zip(candidates, latencies) if len(found) == 1]
    if not consistent:
        raise MeasureError(f"no boundary gives one latency for the releases {rows}")
    latency = consistent[0][1]
    return latency, float(np.mean([boundary for boundary, found in consistent if found == latency]))


def chain_ratio(rows, clock_hz=TANK_HZ):
    """Divider cycles in a feedback period, the same after every release that shows one."""
    ratios = {round(row[3] * clock_hz) for row in rows if math.isfinite(row[3])}
    if len(ratios) != 1:
        raise MeasureError(f"feedback periods of {sorted(ratios)} divider cycles")
    return ratios.pop()


def tdc_thresholds(differences, bits):
    """Time difference at which each tap turns high, from readings at sorted differences."""
    order = np.argsort(differences)
    differences = np.asarray(differences, dtype=float)[order]
    bits = np.asarray(bits, dtype=int)[order]
    found = {}
    for tap in range(bits.shape[1]):
        column = bits[:, tap]
        errors = [np.count_nonzero(column[:split]) + np.count_nonzero(column[split:] == 0)
                  for split in range(1, column.size)]
        split = int(np.argmin(errors)) + 1
        if errors[split - 1] == 0 and 0 < split < column.size:
            found[tap] = (differences[split - 1] + differences[split]) / 2
    return found


def tdc_fit(differences, bits, least=TDC_LEAST_TAPS):
    """Step and offset of the line (tap - 8) step + offset through the tap thresholds."""
    found = tdc_thresholds(differences, bits)
    if len(found) < least:
        raise MeasureError(f"only {len(found)} tdc taps were crossed by the sweep")
    taps = np.array(sorted(found)) - TDC_SIGN_TAP
    values = np.array([found[tap] for tap in sorted(found)])
    step, offset = np.polyfit(taps, values, 1)
    if not step > 0:
        raise MeasureError(f"tdc step of {step:g} s")
    return float(step), float(offset)


def sweeps(differences):
    """Split readings in time order into the rising coarse sweep and the falling fine sweep after it."""
    differences = np.asarray(differences, dtype=float)
    falls = np.nonzero(np.diff(differences) < 0)[0]
    if differences.ndim != 1 or falls.size == 0:
        raise MeasureError("the tdc readings hold no falling sweep after the rising one")
    split = int(falls[0]) + 1
    if split < 3 or np.any(np.diff(differences[:split]) <= 0) or np.any(np.diff(differences[split:]) >= 0):
        raise MeasureError("the tdc readings are not one rising sweep followed by one falling sweep")
    return split


def tdc_figures(differences, bits):
    """Step from the coarse sweep's line; offset from the sign tap's threshold in the fine sweep."""
    split = sweeps(differences)
    step, _ = tdc_fit(differences[:split], bits[:split])
    fine = tdc_thresholds(differences[split:], bits[split:])
    if TDC_SIGN_TAP not in fine:
        raise MeasureError("the fine sweep did not cross the sign tap")
    return step, float(fine[TDC_SIGN_TAP])


def divider_figures(data, vdd, period=TDC_PERIOD, read=TDC_READ):
    time = data["time"]
    tank = crossings(time, data["tank"], 0.0)
    releases = crossings(time, data["v(restart)"], vdd / 2, rising=False)
    holds = crossings(time, data["v(restart)"], vdd / 2, rising=True)
    feedback = crossings(time, data["v(fb_clk)"], vdd / 2)
    if releases.size < 2:
        raise MeasureError(f"restart falls {releases.size} times")
    rows = release_figures(tank, releases, feedback, holds)
    latency, boundary = chain_fit(rows)
    delays = [row[2] for row in rows]

    references = crossings(time, data["v(ref_clk)"], vdd / 2)
    stops = crossings(time, data["v(fb_tdc)"], vdd / 2)
    differences, readings = [], []
    for edge in references:
        if edge + read > time[-1]:
            break
        nearest = stops[np.argmin(np.abs(stops - edge))] if stops.size else np.nan
        if not abs(nearest - edge) < period / 4:
            continue
        differences.append(nearest - edge)
        readings.append([int(np.interp(edge + read, time, data[f"v({tap})"]) > vdd / 2) for tap in TDC_TAPS])
    step, offset = tdc_figures(np.array(differences), np.array(readings))
    return {"chain_ratio": chain_ratio(rows), "chain_latency": latency, "chain_boundary": boundary,
            "chain_delay": float(np.mean(delays)),
            "tdc_step": step, "tdc_offset": offset}


def fit_dividers(folder, vdd):
    run_deck(folder, "model_dividers", {"stop": DIVIDERS_STOP})
    names = ["tank", "v(restart)", "v(fb_clk)", "v(ref_clk)", "v(fb_tdc)"] + [f"v({tap})" for tap in set(TDC_TAPS)]
    return divider_figures(read_wrdata(Path(folder) / "model_dividers.dat", names, span=(0.0, DIVIDERS_STOP)), vdd)


def fit(folder, header, netlist, vdd=None):
    """Model parameters from short transistor runs at the corner of header, and their CPU seconds."""
    folder = prepare(folder, header, netlist)
    vdd = read_vdd(header) if vdd is None else vdd
    params = {"vdd": vdd, "tap_ratio": plan.TAP_RATIO, "tap_delay": 0.0}
    spent = {}
    for name, step in (("dco", lambda: fit_dco(folder / "dco", vdd)),
                       ("dividers", lambda: fit_dividers(folder / "dividers", vdd))):
        progress(f"model fit: {name} run")
        prepare(folder / name, header, netlist)
        started = cpu_seconds()
        params.update(step())
        spent[name] = cpu_seconds() - started
    progress("model fit: ilfd runs")
    prepare(folder / "ilfd", header, netlist)
    started = cpu_seconds()
    params.update(fit_ilfd(folder / "ilfd", vdd, params["dco_amplitude"], params["dco_common"]))
    spent["ilfd"] = cpu_seconds() - started
    return params, spent


# model runs

MODEL_PARAMS = ("dco_band0", "dco_band1", "dco_band2", "dco_fine_gain", "dco_fine_reference", "tap_ratio",
                "tap_delay", *(f"ilfd_free{code}" for code in range(8)), *(f"ilfd_lock{code}" for code in range(8)),
                "chain_ratio", "chain_latency", "chain_boundary", "chain_delay", "tdc_step", "tdc_offset", "vdd")


def read_params(path, vdd=None):
    """Model parameters from a file of .param lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    params = {}
    for name, value in re.findall(r"(\w+)=(\S+)", text):
        if name in params:
            raise MeasureError(f"{path}: {name} is given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path}: {name} = {value} is not finite")
    if not params:
        raise MeasureError(f"{path} holds no parameter")
    if vdd is not None:
        params["vdd"] = vdd
    return params


def nominal():
    """The parameters of model/phase_nominal.param at 1.8 V."""
    return read_params(MODEL / "phase_nominal.param", 1.8)


def param_lines(params):
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for name in MODEL_PARAMS:
        if not math.isfinite(float(params[name])):
            raise MeasureError(f"model parameter {name} = {params[name]!r}")
    return "".join(f".param {name}={float(params[name]):.9g}\n" for name in MODEL_PARAMS)


def control_lines(events, warm=None):
    """d_source lines: reset release, warm codes and register writes as (time, address, data). A warm start
    also writes trust_warm on the third edge after the release, so that the logic acquires on the warm codes
    at once instead of rechecking them."""
    def bits(value, width):
        return [value >> bit & 1 for bit in range(width - 1, -1, -1)]

    warm_start = warm is not None
    coarse, fine, ilfd = (warm["coarse"], warm["fine"], warm["ilfd"]) if warm_start else (64, 32, 4)

    def state(time, reset, write=None):
        address, data = write if write else (0, 0)
        values = [reset, int(warm_start)] + bits(ilfd, 3) + bits(coarse, 7) + bits(fine, 7)
        values += [int(write is not None)] + bits(address, 4) + bits(data, 16)
        return f"{time:.6e} " + " ".join(f"{value}s" for value in values)

    # each write is held for one reference period, so exactly one rising edge takes it
    lines = [state(0.0, 0), state(RESET_RELEASE, 1)]
    events = sorted(events)
    if warm_start:
        events = sorted(events + [(RESET_RELEASE + 2 * plan.REF_PERIOD, REG_CONTROL, TRUST_WARM)])
    for index, (time, address, data) in enumerate(events):
        if time <= RESET_RELEASE:
            raise MeasureError(f"a register write at {time:g} s comes before the reset release")
        following = events[index + 1][0] if index + 1 < len(events) else math.inf
        if following < time + plan.REF_PERIOD - 1e-15:
            raise MeasureError("register writes less than a reference period apart")
        lines.append(state(time, 1, (address, data)))
        if following > time + plan.REF_PERIOD + 1e-15:
            lines.append(state(time + plan.REF_PERIOD, 1))
    return "\n".join(lines) + "\n"


def read_trace(log):
    """One row a reference edge, with consecutive cycle numbers."""
    rows = [[int(value) for value in match.group(1).split()] for match in TRACE.finditer(log)]
    if not rows:
        raise MeasureError("the logic printed no loop_trace line")
    trace = np.array(rows, dtype=int)
    if not np.array_equal(trace[:, 0], np.arange(trace[0, 0], trace[0, 0] + trace.shape[0])):
        raise MeasureError("loop_trace cycles are not consecutive")
    return trace


def reference_edges(data, period=plan.REF_PERIOD):
    """Times at which the reference phase passes an integer, and the tdc's time difference there."""
    time = data["time"]
    reference = data["v(ref_phase)"]
    feedback = data["v(fb_phase)"]
    first, last = math.ceil(reference[0]), math.floor(reference[-1])
    counts = np.arange(first, last + 1, dtype=float)
    if counts.size < 2 or np.any(np.diff(reference) < 0):
        raise MeasureError("the reference phase does not advance")
    times = np.interp(counts, reference, time)
    lag = counts - np.interp(times, time, feedback)
    return times, (lag - np.round(lag)) * period


def run_model(folder, params, stop, warm=None, writes=(), detune=0.0, detune_at=1.0, detune_until=2.0, shift=0.0,
              shift_at=1.0, ref_start=0.25, until_lock=False, move=0.0, move_at=1.0):
    """One run of bench/model_loop.sp; the trace, the reference edge times and the tdc time differences."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (OSDI, COSIM):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing: run make osdi cosim")
    shutil.copy(OSDI, folder / "phase.osdi")
    shutil.copy(COSIM, folder / "fourclk_cosim.so")
    shutil.copy(MODEL / "phase_analog.cir", folder / "phase_analog.cir")
    (folder / "model_fit.param").write_text(param_lines(params))
    (folder / "controls.txt").write_text(control_lines(writes, warm))
    data_path = folder / "model_loop.dat"
    data_path.unlink(missing_ok=True)
    log = run_deck(folder, "model_loop", {"stop": stop, "detune": detune, "detune_at": detune_at,
                                          "detune_until": detune_until, "shift": shift,
                                          "shift_at": shift_at, "ref_start": ref_start,
                                          "until_lock": int(until_lock), "move": move, "move_at": move_at})
    # a run that stops on the lock flag ends early, every other run reaches its stop time
    stopped = until_lock and "condition met: stop" in log
    data = read_wrdata(data_path, ["v(ref_phase)", "v(fb_phase)", "v(locked_a)"], span=None if stopped else (0.0, stop))
    edges, errors = reference_edges(data)
    trace = read_trace(log)
    # a reference that starts high gives the logic a rising edge at time zero, which has no
    # integer of the reference phase; dropping its line makes trace line k that of edge k
    if math.sin(2 * math.pi * ref_start) > 0:
        trace = trace[1:]
    if until_lock and "condition met: stop" in log:
        # the run ends on the lock flag before the logic prints it, so the flag goes into the last line
        trace[-1, TRACE_FIELDS.index("locked")] = 1
    return trace, edges, errors


def field(trace, name):
    return trace[:, TRACE_FIELDS.index(name)]


def first_cycle(trace, name, value=1, start=0):
    hits = np.nonzero(field(trace, name)[start:] == value)[0]
    return int(hits[0]) + start if hits.size else None


def edge_time(edges, cycle):
    if cycle >= edges.size:
        raise MeasureError(f"cycle {cycle} lies beyond the {edges.size} reference edges")
    return float(edges[cycle])


def cold_start(folder, params, stop=COLD_STOP, band_offset=0.0, plot=None):
    """Reset to the lock flag. A run that ends without it gives its own length, a lower bound.

    band_offset moves the dco by that relative amount until the band search ends, so the search
    leaves the band that far off and the band correction has to bring it back."""
    until = BAND_SEARCH_END if band_offset else 2.0
    trace, edges, _ = run_model(folder, params, stop, until_lock=True, detune=band_offset, detune_at=1e-12,
                                detune_until=until)
    cycle = first_cycle(trace, "locked")
    if plot:
        plot_cold_start(plot, trace, edges, "model cold start: " + ("no lock flag" if cycle is None else
                        f"lock flag {(edge_time(edges, cycle) - RESET_RELEASE) * 1e6:.1f} us after reset release"))
    last = trace.shape[0] - 1 if cycle is None else cycle
    if cycle is not None and field(trace, "cal_error")[cycle]:
        raise MeasureError("lock claimed with cal_error set")
    return {"lock_time_us": (stop if cycle is None else edge_time(edges, cycle) - RESET_RELEASE) * 1e6,
            "reached": int(cycle is not None), "cal_error": int(field(trace, "cal_error")[last]),
            "state": int(field(trace, "state")[last]), "hops": int(field(trace, "hops")[last]),
            "coarse": int(field(trace, "coarse")[last]), "fine": int(field(trace, "fine")[last]),
            "ilfd_code": int(field(trace, "ilfd")[last]), "ilfd_narrow": int(field(trace, "ilfd_narrow")[last])}


def plot_cold_start(path, trace, edges, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = min(trace.shape[0], edges.size)
    time = (edges[:rows] - RESET_RELEASE) * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(6, 6), sharex=True, dpi=100)
    for axis, name, label in zip(axes, ("state", "coarse", "fine", "ilfd"),
                                 ("sequencer state", "band", "fine code", "tank code")):
        axis.step(time, field(trace, name)[:rows], where="post")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    locked = first_cycle(trace[:rows], "locked")
    if locked is not None:
        for axis in axes:
            axis.axvline(time[locked], color="k", lw=0.8, ls="--")
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time after reset release (us)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def warm_codes(params, target_hz=plan.DCO_HZ):
    """Stored calibration codes from the fit: the band that puts target_hz nearest mid-range of the
    fine bank, its fine code, and the tank code whose divider runs nearest a third of it."""
    def band(coarse):
        return 1e9 / math.sqrt(params["dco_band0"] + params["dco_band1"] * coarse + params["dco_band2"] * coarse ** 2)

    middle = plan.FINE_UNITS / 2
    coarse = min(range(plan.COARSE_TOP + 1),
                 key=lambda code: abs(band(code) + middle * fine_gain_at(params, code) - target_hz))
    fine = round((target_hz - band(coarse)) / fine_gain_at(params, coarse))
    ilfd = min(range(plan.ILFD_CODES), key=lambda code: abs(params[f"ilfd_free{code}"] - target_hz / plan.ILFD_RATIO))
    return {"coarse": coarse, "fine": int(min(max(fine, 0), plan.FINE_UNITS)), "ilfd": ilfd}


def rising_flags(trace, start, stop):
    flags = (field(trace, "monitor_freq") | field(trace, "monitor_ratio"))[start:stop]
    previous = np.concatenate(([0], flags[:-1]))
    return int(np.count_nonzero((flags == 1) & (previous == 0)))


def monitor_run(folder, params, warm, detune, quiet=0.0):
    """Warm start, lock, quiet time in lock, then the dco detuned: time to the first monitor flag,
    flags raised in lock before the detune, and the locked phase error sequence."""
    detune_at = MONITOR_AFTER + quiet
    trace, edges, errors = run_model(folder, params, detune_at + DETUNE_SETTLE, warm=warm, detune=detune,
                                     detune_at=detune_at)
    locked = first_cycle(trace, "locked")
    if locked is None:
        raise MeasureError("the warm start never locks")
    applied = int(np.searchsorted(edges, detune_at))
    if quiet and edge_time(edges, applied) - edge_time(edges, locked) < quiet:
        raise MeasureError(f"only {(edges[applied] - edges[locked]) * 1e6:.1f} us in lock before the detune")
    flagged = None
    for cycle in range(applied, trace.shape[0]):
        if field(trace, "monitor_freq")[cycle] or field(trace, "monitor_ratio")[cycle]:
            flagged = cycle
            break
    lost = first_cycle(trace, "locked", 0, locked)
    end = applied if lost is None else min(lost, applied)
    loss = first_cycle(trace, "loss", 1, applied)
    return {"detect_us": (DETUNE_SETTLE if flagged is None else edge_time(edges, flagged) - detune_at) * 1e6,
            "detected": int(flagged is not None),
            "loss_us": float("nan") if loss is None else (edge_time(edges, loss) - detune_at) * 1e6,
            "false_flags": rising_flags(trace, locked, applied),
            "quiet_us": (edge_time(edges, end) - edge_time(edges, locked)) * 1e6,
            "loss_in_lock": int(lost is not None and lost < applied),
            "locked_errors_ps": errors[locked:min(end, errors.size)] * 1e12}


def unlockable(folder, params, stop=UNLOCKABLE_STOP):
    """Cold start with every tank code fitted 10 % high: the search must end in cal_error with no lock."""
    high = dict(params)
    for code in range(plan.ILFD_CODES):
        high[f"ilfd_free{code}"] = params[f"ilfd_free{code}"] * UNLOCKABLE_SCALE
    trace, edges, _ = run_model(folder, high, stop)
    flagged = first_cycle(trace, "cal_error")
    return {"cal_error": int(field(trace, "cal_error")[-1]), "state": int(field(trace, "state")[-1]),
            "lock_claimed": int(np.any(field(trace, "locked"))), "ilfd_narrow": int(field(trace, "ilfd_narrow")[-1]),
            "cal_error_us": float("nan") if flagged is None else (edge_time(edges, flagged) - RESET_RELEASE) * 1e6,
            "ilfd_codes_tried": int(np.unique(field(trace, "ilfd")).size), "run_us": stop * 1e6}


def narrowed(params, margin=NARROW_MARGIN):
    """Parameters with every tank code's lock range cut to miss its farther window edge by margin, and the
    codes that still divide 3.0 GHz by margin. A code centred within the window keeps 3.0 GHz, because its
    farther edge lies at least half the window away."""
    names = [f"ilfd_{kind}{code}" for code in range(plan.ILFD_CODES) for kind in ("free", "lock")]
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    target = plan.DCO_HZ / plan.ILFD_RATIO
    edges = [edge / plan.ILFD_RATIO for edge in plan.WINDOW_HZ]
    narrow = dict(params)
    dividing = []
    for code in range(plan.ILFD_CODES):
        free, lock = params[f"ilfd_free{code}"], params[f"ilfd_lock{code}"]
        farther = max(abs(free - edge) for edge in edges)
        narrow[f"ilfd_lock{code}"] = max(min(lock, farther - margin), 0.0)
        if narrow[f"ilfd_lock{code}"] > abs(free - target) + margin:
            dividing.append(code)
    if not dividing:
        raise MeasureError("no tank code divides 3.0 GHz once the ranges are narrowed")
    return narrow, dividing


def narrow_start(folder, params, stop=COLD_STOP):
    """Cold start with every tank code narrowed to miss one window edge: the lock flag must rise with
    ilfd_narrow set and cal_error clear."""
    narrow, dividing = narrowed(params)
    result = cold_start(folder, narrow, stop)
    result["codes_dividing"] = len(dividing)
    return result


def residual_sweep(folder, params, fractions=(0.0, 0.25, 0.5, 0.75), length=30e-6):
    """Locked error with the dco moved by fractions of a fine step, so that the fine code's residual
    sweeps a whole step; the rms and peak-to-peak of each locked sequence, in ps."""
    warm = warm_codes(params)
    step = fine_gain_at(params, warm["coarse"]) / plan.DCO_HZ
    rows = []
    for fraction in fractions:
        trace, edges, errors = run_model(Path(folder) / f"residual{round(fraction * 100)}", params, length, warm=warm,
                                         detune=fraction * step, detune_at=1e-12)
        locked = first_cycle(trace, "locked")
        if locked is None:
            raise MeasureError(f"no lock with the dco {fraction:g} of a fine step off")
        held = errors[locked:min(trace.shape[0], errors.size)] * 1e12
        rows.append((fraction, float(np.sqrt(np.mean(held ** 2))), float(np.ptp(held)), int(held.size)))
    return rows


# agreement with the transistors


def gain_word(kp, ki):
    """Register 4: kp in u4.4 below ki in u1.7."""
    kp_code, ki_code = round(kp * 16), round(ki * 128)
    if not (0 <= kp_code < 256 and 0 <= ki_code < 256) or abs(kp_code / 16 - kp) > 1e-9 or abs(ki_code / 128 - ki) > 1e-9:
        raise MeasureError(f"kp = {kp} or ki = {ki} is not a register value")
    return ki_code << 8 | kp_code


def first_compared(trace, start=0):
    """The first trace line after the chain restart whose tdc word the filter uses."""
    released = np.nonzero(field(trace, "state")[start:] >= 8)[0]
    if released.size == 0:
        raise MeasureError("the chain restart never ends")
    return int(released[0]) + start + 1


def run_from_state(folder, params, codes, phase_error_ps, cycles, kp=1.25, ki=1 / 64, gear=True, shift=0.0,
                   shift_cycle=0):
    """The model from a warm start at the given codes for the given number of reference cycles, with the
    edge before its first compared one (row 0, whose word the filter skips) phase_error_ps ahead of the
    feedback edge; the tdc time difference of rows 1 on, in ps.

    As in the transistor decks, only the reference is moved, and only after the chain restart, so the
    restart falls where it fell in the unmoved run and row 0 holds the given error.
    """
    writes = [(RESET_RELEASE + 3 * plan.REF_PERIOD, REG_GAINS, gain_word(kp, ki))]
    if not gear:
        writes.append((RESET_RELEASE + 4 * plan.REF_PERIOD, REG_GEAR, BAND_UNITS << 8))
    stop = RESET_RELEASE + (16 + cycles) * plan.REF_PERIOD
    trace, edges, errors = run_model(Path(folder) / "unmoved", params, stop, warm=codes, writes=writes)
    first = first_compared(trace)
    move = phase_error_ps * 1e-12 - errors[first - 1]
    move_at = edge_time(edges, first - 2) + MOVE_DELAY
    if not MOVE_RANGE[0] < move < MOVE_RANGE[1]:
        raise MeasureError(f"the reference would have to move {move * 1e9:.2f} ns after the restart")
    shift_at = 1.0
    if shift:
        shift_at = edge_time(edges, first + shift_cycle) - move + 1e-9
        stop = shift_at + (cycles - shift_cycle + 1) * plan.REF_PERIOD
    trace, edges, errors = run_model(Path(folder) / "moved", params, stop, warm=codes, writes=writes, move=move,
                                     move_at=move_at, shift=shift, shift_at=shift_at)
    if first_compared(trace) != first:
        raise MeasureError("moving the reference changed the restart")
    miss = errors[first - 1] - phase_error_ps * 1e-12
    if abs(miss) > ALIGN_TOLERANCE:
        raise MeasureError(f"row 0 lies {miss * 1e12:.2f} ps from its target after the move")
    sequence = errors[first:first + cycles] * 1e12
    if sequence.size < cycles:
        raise MeasureError(f"{sequence.size} compared cycles, {cycles} wanted")
    return sequence


def decay_rate(sequence):
    """Per-cycle factor r of the least-squares fit e[k + 1] = r e[k]."""
    values = np.asarray(sequence, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a decay rate needs three or more finite values")
    energy = float(np.dot(values[:-1], values[:-1]))
    if energy == 0:
        raise MeasureError("a sequence of zeros has no decay rate")
    return float(np.dot(values[:-1], values[1:]) / energy)


def agreement(model_ps, transistor_ps):
    """The larger of the RMS difference in percent of the transistor peak and the difference of
    the decay rates in percent of the transistors', with both parts."""
    model_ps = np.asarray(model_ps, dtype=float)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    if model_ps.shape != transistor_ps.shape or model_ps.ndim != 1:
        raise MeasureError(f"sequences of {model_ps.shape} and {transistor_ps.shape} cycles")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(transistor_ps))):
        raise MeasureError("a sequence holds a value that is not finite")
    peak = float(np.max(np.abs(transistor_ps)))
    if peak == 0:
        raise MeasureError("the transistor response has no peak")
    rms = 100 * math.sqrt(float(np.mean((model_ps - transistor_ps) ** 2))) / peak
    reference = decay_rate(transistor_ps)
    if reference == 0:
        raise MeasureError("the transistor decay rate is zero")
    rate = 100 * abs(decay_rate(model_ps) - reference) / abs(reference)
    return max(rms, rate), rms, rate


# jitter

FINE_MIDDLE = 32


def fine_gain_at(params, coarse):
    """Fitted fine gain on a band, scaled with the cube of its frequency as in model/dco.va."""
    band = 1e9 / math.sqrt(params["dco_band0"] + params["dco_band1"] * coarse + params["dco_band2"] * coarse ** 2)
    return params["dco_fine_gain"] * (band / params["dco_fine_reference"]) ** 3


def jitter(header, netlist, folder, params, codes, errors_ps):
    try:
        from measure.noise import budget
    except ImportError as error:
        raise MeasureError(f"the noise budget is missing: {error}") from error
    # The DCO's sensitivity and noise are taken on the locked band at the middle of the fine bank. At tt the
    # kick fit on band 53 misfits by 28 % at the locked fine code 19 and by 1.4 % at code 32, a 1.6 MHz move.
    return budget(header, netlist, folder, coarse=codes["coarse"], fine=FINE_MIDDLE, error_ps=errors_ps,
                  fine_hz=fine_gain_at(params, codes["coarse"]), tdc_step_ps=params["tdc_step"] * 1e12,
                  kp=DEFAULT_KP, ki=DEFAULT_KI, ilfd_lock_hz=params[f"ilfd_lock{codes['ilfd']}"])


# bench


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    vdd = os.environ.get("SIGNOFF_VDD")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(vdd) if vdd else None)


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{prefix}{name} = {value}")
        elif isinstance(value, float):
            print(f"{prefix}{name} = {value:.6g}")


def bench(folder, header, netlist, vdd):
    started = cpu_seconds()
    params, spent = fit(folder / "fit", header, netlist, vdd)
    print_figures({name: value for name, value in params.items() if name != "vdd"}, "fit_")
    for name, seconds in spent.items():
        print(f"fit_{name}_cpu_s = {seconds:.1f}")

    model_started = cpu_seconds()
    progress("model: cold start")
    cold = cold_start(folder / "cold", params)
    print(f"lock_time_us = {cold['lock_time_us']:.3f}")
    print_figures({name: value for name, value in cold.items() if name != "lock_time_us"}, "lock_")
    if not cold["reached"]:
        print(f"model: no lock flag within {COLD_STOP * 1e6:g} us; lock_time_us is the run length", file=sys.stderr)

    warm = warm_codes(params)
    print_figures(warm, "warm_")
    progress("model: monitor runs")
    up = monitor_run(folder / "monitor_up", params, warm, DETUNE, quiet=QUIET)
    down = monitor_run(folder / "monitor_down", params, warm, -DETUNE)
    for name, run in (("up", up), ("down", down)):
        print(f"monitor_detect_{name}_us = {run['detect_us']:.3f}")
        print(f"monitor_loss_of_lock_{name}_us = {run['loss_us']:.3f}")
        if not run["detected"]:
            print(f"model: no monitor flag within {DETUNE_SETTLE * 1e6:g} us ({name}); the figure is that window",
                  file=sys.stderr)
    print(f"monitor_detect_us = {max(up['detect_us'], down['detect_us']):.3f}")
    print(f"monitor_quiet_us = {up['quiet_us']:.1f}")
    if up["loss_in_lock"]:
        raise MeasureError("lock was lost during the quiet time")
    print(f"monitor_false_flags = {up['false_flags'] + down['false_flags']}")
    errors = up["locked_errors_ps"]
    print(f"locked_error_mean_ps = {float(np.mean(errors)):.3f}")
    print(f"locked_error_std_ps = {float(np.std(errors)):.3f}")
    np.savetxt(folder / "locked_errors_ps.txt", errors, fmt="%.4f")
    print(f"model_runs_cpu_s = {cpu_seconds() - model_started:.1f}")

    noise_started = cpu_seconds()
    progress("model: jitter budget")
    # an even count of cycles, because the budget's spectrum of an odd count stops short of 50 MHz
    figures = jitter(header, netlist, folder / "noise", params, warm, errors[errors.size % 2:])
    print(f"jitter_ps = {figures['jitter_ps']:.3f}")
    print(f"noise_cpu_s = {cpu_seconds() - noise_started:.1f}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--nominal", action="store_true", help="run the model at its nominal parameters, no fit")
    parser.add_argument("--params", help="with --nominal, a .param file to run instead, such as a bench's fit")
    parser.add_argument("--unlockable", action="store_true", help="cold start with every tank code 10 %% high")
    parser.add_argument("--narrow", action="store_true",
                        help="cold start with every tank code's lock range narrowed to miss one window edge")
    parser.add_argument("--band-offset-mhz", type=float, default=0.0,
                        help="with --nominal, the dco moved this far until the band search ends")
    parser.add_argument("--residual", action="store_true",
                        help="with --nominal, the locked error with the fine residual swept over a step")
    parser.add_argument("--folder", help="run folder for --nominal")
    parser.add_argument("--plot", help="with --nominal, a plot of the cold start")
    args = parser.parse_args(argv)
    try:
        require_tools(pdk=not args.nominal)
        if args.nominal:
            folder = Path(args.folder or ROOT / "build" / "model_nominal")
            params = read_params(args.params) if args.params else nominal()
            source = args.params or "the nominal parameters"
            if args.unlockable:
                progress(f"model: cold start with every tank code 10 % high, on {source}")
                result = unlockable(folder, params)
                print_figures(result)
                if result["cal_error"] and not result["lock_claimed"] and not result["ilfd_narrow"]:
                    print(f"unlockable: cal_error at {result['cal_error_us']:.1f} us with no lock claimed")
                    return 0
                print(f"unlockable: cal_error {result['cal_error']}, lock claimed {result['lock_claimed']}, "
                      f"ilfd_narrow {result['ilfd_narrow']}, so the unlockable tank was not refused")
                return 1
            if args.narrow:
                progress(f"model: cold start with every tank code narrowed to miss one window edge, on {source}")
                result = narrow_start(folder, params)
                print_figures(result)
                if result["reached"] and result["ilfd_narrow"] and not result["cal_error"]:
                    print(f"narrow: lock flag {result['lock_time_us']:.1f} us after reset release on tank code "
                          f"{result['ilfd_code']} with ilfd_narrow set and cal_error clear")
                    return 0
                print(f"narrow: lock flag {result['reached']}, ilfd_narrow {result['ilfd_narrow']}, cal_error "
                      f"{result['cal_error']} (state {result['state']})")
                return 1
            if args.residual:
                for fraction, rms, spread, cycles in residual_sweep(folder, params):
                    print(f"residual {fraction:.2f} step: locked error {rms:.2f} ps rms, {spread:.1f} ps peak to peak, "
                          f"{cycles} cycles")
                return 0
            progress(f"model: cold start on {source}")
            result = cold_start(folder, params, band_offset=args.band_offset_mhz * 1e6 / plan.DCO_HZ,
                                plot=args.plot)
            print_figures(result)
            if result["reached"]:
                print(f"cold start: lock flag {result['lock_time_us']:.1f} us after reset release, band "
                      f"{result['coarse']}, fine {result['fine']}, tank code {result['ilfd_code']}")
                return 0
            print(f"cold start: no lock flag within {COLD_STOP * 1e6:g} us (state {result['state']}, "
                  f"cal_error {result['cal_error']})")
            return 1
        folder, header, netlist, vdd = environment()
        bench(folder, header, netlist, vdd)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
