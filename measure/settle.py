import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import model, plan
from measure.checks import ngspice_environment, require_mode
from measure.waves import MeasureError, crossings, read_wrdata

# the alignment pause prints "run simulation interrupted", which is no failure
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|interrupted due to error|simulation\(s\) aborted"
                     r"|no such file|cannot open|could not find|cannot create a new element|out of memory", re.I | re.M)
# ngspice can print its progress text on the same line in front of a trace line
TRACE = re.compile(r"loop_trace((?: -?\d+)+)")
# The logic's output is buffered apart from ngspice's, so a breakpoint note can land inside a trace
# line. These notes are cut out before the trace is read.
NOTES = re.compile(r"\d+ : condition met: stop[^\n]*\n(?:doAnalyses: pause requested\n)?\s*(?:tran )?"
                   r"simulation interrupted\n|Reducing trtol to 1 for xspice 'A' devices\n"
                   r"|Doing analysis at TEMP = [^\n]*\n")
TRACE_FIELDS = ("cycle", "rst_n", "error_half", "fine", "locked", "coarse", "ilfd", "state", "loss",
                "monitor_freq", "monitor_ratio", "cal_error", "hops", "tap_count", "chain_count")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# the chain restart falls this many reference edges after the first edge that sees rst_n high
RESTART_AFTER_RELEASE = 5
ACQUISITION = 8

# register writes start after the reset synchronizer's two edges, in the middle of a cycle
WRITE_FROM = plan.RESET_RELEASE + 8.5e-9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def link(folder, name, target, copy=False):
    """A fixed name in the run folder for a file that the deck includes. Built libraries are copied,
    because a rebuild during a long run would take them away."""
    target = Path(target).resolve()
    if not target.is_file():
        raise MeasureError(f"{target} is missing")
    path = Path(folder) / name
    if path.is_symlink() or path.exists():
        path.unlink()
    if copy:
        shutil.copy2(target, path)
    else:
        path.symlink_to(target)


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"parameter value {value!r} is not a number")
    if not np.isfinite(value):
        raise MeasureError(f"parameter value {value!r} is not finite")
    return f"{int(value)}" if isinstance(value, (int, np.integer)) else f"{float(value):.9g}"


def write_parameters(path, values, control=True):
    """.param lines for the netlist and, for the control section, the same values by .csparam."""
    lines = [f".param {name}={number(value)}" for name, value in values.items()]
    if control:
        lines += [f".csparam {name}={number(value)}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def msb_first(value, width):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
        raise MeasureError(f"{value!r} does not fit {width} bits")
    return [(int(value) >> bit) & 1 for bit in range(width - 1, -1, -1)]


def strap_states(codes, write=None):
    """warm_start, warm_ilfd, warm_coarse, warm_fine, then reg_we, reg_addr and reg_wdata."""
    bits = [1] + msb_first(codes["ilfd"], 3) + msb_first(codes["coarse"], 7) + msb_first(codes["fine"], 7)
    if write is None:
        bits += [0] * 21
    else:
        address, data = write
        bits += [1] + msb_first(address, 4) + msb_first(data, 16)
    return " ".join(f"{bit}s" for bit in bits)


def write_straps(path, codes, writes=()):
    """d_source file of the warm-start straps and the register writes, one a reference cycle. trust_warm is
    written first, so that the logic acquires on the straps at once instead of rechecking them."""
    lines = [f"0 {strap_states(codes)}"]
    time = WRITE_FROM
    for write in [(model.REG_CONTROL, model.TRUST_WARM)] + list(writes):
        lines.append(f"{time:.6e} {strap_states(codes, write)}")
        time += plan.EARLY_PERIOD
    lines.append(f"{time:.6e} {strap_states(codes)}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, log_name):
    """One batch ngspice run of a bench deck in its run folder; the log text comes back."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    log = Path(folder) / log_name
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=ngspice_environment())
    text = log.read_text(errors="replace")
    require_mode(text, str(log))
    if result.returncode != 0 or FAILURE.search(text):
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    return text


def echoed(text, name):
    """The last value that the deck printed under name."""
    values = [value for key, value in ECHO.findall(text) if key == name]
    if not values:
        raise MeasureError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError as error:
        raise MeasureError(f"unparsed {name} = {values[-1]}") from error


def read_trace(text):
    """Per-cycle lines of the logic as an integer array, one row a reference edge."""
    rows = [[int(word) for word in match.split()] for match in TRACE.findall(NOTES.sub("", text))]
    if not rows:
        raise MeasureError("the logic printed no loop_trace line")
    width = len(rows[0])
    if width < 5 or any(len(row) != width for row in rows):
        raise MeasureError("loop_trace lines differ in their fields or have fewer than five")
    trace = np.array(rows, dtype=int)
    cycles = trace[:, 0]
    if not np.array_equal(cycles, np.arange(cycles[0], cycles[0] + len(cycles))):
        raise MeasureError("loop_trace cycles are not consecutive")
    return trace


def field(trace, name):
    index = TRACE_FIELDS.index(name)
    if trace.shape[1] <= index:
        raise MeasureError(f"the trace has no {name} field")
    return trace[:, index]


def first_released(trace):
    released = np.nonzero(trace[:, 1] == 1)[0]
    if released.size == 0:
        raise MeasureError("rst_n never rose in the trace")
    return int(released[0])


def check_restart(trace):
    if first_released(trace) + RESTART_AFTER_RELEASE != plan.RESTART_INDEX:
        raise MeasureError("the chain restart did not fall on the reference edge that the alignment assumes")


def phase_errors(ref_rises, fb_rises):
    """Feedback minus reference time at each reference edge, from the nearest feedback edge."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if fb_rises.size == 0:
        raise MeasureError("no feedback edges")
    nearest = np.searchsorted(fb_rises, ref_rises)
    errors = []
    for position, rise in zip(nearest, ref_rises):
        candidates = fb_rises[max(position - 1, 0):position + 1]
        errors.append(float(candidates[np.argmin(np.abs(candidates - rise))] - rise))
    return np.array(errors)


def judge(trace, ref_rises, fb_rises, window=plan.LOCK_WINDOW):
    """Lock held: flag high at the end, error within 1.5 steps over the window, equal edge counts."""
    if trace.shape[0] < window + 1 or len(ref_rises) < window + 1:
        raise MeasureError(f"fewer than {window + 1} reference cycles")
    last = trace[-window:]
    error_held = bool(np.all(np.abs(last[:, 2]) <= plan.LOCK_ERROR_HALF))
    flag = bool(last[-1, 4] == 1)
    # feedback edges are counted half a period either side of the last window reference edges,
    # so that an edge just ahead of its reference edge still counts
    half = (ref_rises[-1] - ref_rises[-window - 1]) / window / 2
    begin, end = ref_rises[-window - 1] + half, ref_rises[-1] + half
    feedback_count = int(np.count_nonzero((np.asarray(fb_rises) > begin) & (np.asarray(fb_rises) <= end)))
    counts_equal = feedback_count == window
    return {
        "locked": int(error_held and flag and counts_equal),
        "error_held": error_held,
        "flag": flag,
        "feedback_count": feedback_count,
        "reference_count": window,
    }


def lock_cycle(trace):
    """First row with the lock flag high, counted from the first compared edge, or -1."""
    high = np.nonzero(trace[:, 4] == 1)[0]
    return int(high[0]) if high.size else -1


def edges_of(path, vdd, names=("v(ref_clk)", "v(fb_clk)"), stop=None):
    """Rising edges of each named clock, from a record that reaches stop where it is given."""
    data = read_wrdata(path, list(names), span=None if stop is None else (0.0, stop))
    return tuple(crossings(data["time"], data[name], vdd / 2, True) for name in names)


def compared(trace, ref_rises, fb_rises):
    """Rows, reference edges and errors from the first compared edge on. The filter skips the word of
    that edge and first uses the next one's (row 1), as the model's runs count their cycles."""
    check_restart(trace)
    start = plan.RESTART_INDEX + 1
    if trace.shape[1] > TRACE_FIELDS.index("state"):
        state = field(trace, "state")
        if state[start - 1] >= ACQUISITION or state[start] < ACQUISITION:
            raise MeasureError("acquisition did not begin on the first compared edge")
    trace = trace[start:]
    ref_rises = np.asarray(ref_rises)[start:start + trace.shape[0]]
    if ref_rises.size != trace.shape[0]:
        raise MeasureError(f"{trace.shape[0]} trace lines against {ref_rises.size} reference edges")
    return trace, ref_rises, phase_errors(ref_rises, fb_rises)


def save_errors(path, trace, errors):
    np.savetxt(path, np.column_stack([trace[:, :5], np.asarray(errors) * 1e12]),
               fmt="%d %d %d %d %d %.2f", header="cycle rst_n error_half fine locked fb_minus_ref_ps")


# settling run: phase-domain oscillator and dividers, transistor reference buffer and tdc

SETTLE_DECK = plan.BENCH / "loop_settle.sp"
# The reference runs at twice its frequency up to the chain restart, which only counts its edges. Reset
# is released late because the transistor DCO, started from its operating point, still drifts: with reset
# at 21 ns the slow DCO moved by about 80 ppm over the first compared cycles and agree_phase read 21.5 %
# at slow. The DCO is timed over the 27 ns before the pause, from 7 ns after reset is released. The pause
# falls after the first feedback edge that follows the restart.
RESTART_TIME = plan.REF_START + plan.RESTART_INDEX * plan.EARLY_PERIOD
PAUSE = RESTART_TIME + 13.5e-9


# time run after the last compared reference edge, for its feedback edge and its trace line
END_MARGIN = 2e-9
# the settling run ends this many cycles after its lock flag rises, one whole loss-of-lock window
HOLD_CYCLES = 16

# the phase model has no time constant of its own to resolve, and the tdc's edges set their own steps
SETTLE_STEP = 100e-12
DCO_FROM = plan.RESET_RELEASE + 7e-9
DCO_RISES = 81
TAP_RISES = 3


def run_parameters(vdd, cycles, phase_error, frequency_scale=1.0):
    """Values that the loop decks take by .param and .csparam."""
    stop = PAUSE + 10e-9 + cycles * plan.REF_PERIOD + 2e-9
    restart_time = RESTART_TIME
    return {
        "reset_release": plan.RESET_RELEASE,
        "ref_start": plan.REF_START,
        "ref_edge": plan.REF_EDGE,
        "ref_period": plan.EARLY_PERIOD,
        "ref_high": plan.EARLY_PERIOD / 2 - plan.REF_EDGE,
        "early_edges": plan.RESTART_INDEX + 1,
        "late_period": plan.REF_PERIOD,
        "late_high": plan.REF_PERIOD / 2 - plan.REF_EDGE,
        "stop_time": stop,
        "compared_cycles": cycles,
        "end_margin": END_MARGIN,
        "hold_cycles": HOLD_CYCLES,
        "pause_time": PAUSE,
        "max_step": plan.LOOP_STEP,
        "restart_time": restart_time,
        "feedback_from": restart_time + 1e-9,
        "clock_from": restart_time - 1e-9,
        "dco_from": DCO_FROM,
        "dco_rises": DCO_RISES,
        "tap_rises": TAP_RISES,
        "tap_ratio": plan.TAP_RATIO,
        "total_ratio": plan.TOTAL_RATIO,
        "frequency_scale": frequency_scale,
        "phase_error": phase_error,
        "power_from": max(stop - plan.LOCK_WINDOW * plan.REF_PERIOD, PAUSE + 10e-9),
        "half_vdd": vdd / 2,
        "vdd_level": vdd,
    }


def run(folder, codes, model_parameters, header, netlist, vdd, root=plan.ROOT,
        cycles=plan.SETTLE_CYCLES, phase_error=plan.SETTLE_PHASE_ERROR):
    """Settling run from the preset codes, the first compared feedback edge phase_error late."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    link(folder, "header.spice", header)
    link(folder, "cells.spice", netlist)
    link(folder, "phase.osdi", Path(root) / "build/osdi/phase.osdi", copy=True)
    link(folder, "fourclk_cosim.so", Path(root) / "build/cosim/fourclk_cosim.so", copy=True)
    (folder / "phase_model.param").write_text(model.param_lines(model_parameters))
    write_straps(folder / "loop_straps.txt", codes)
    write_parameters(folder / "loop_run.param", dict(run_parameters(vdd, cycles, phase_error), max_step=SETTLE_STEP))
    text = run_deck(SETTLE_DECK, folder, "loop_settle.log")
    if echoed(text, "alignment_start") <= PAUSE:
        raise MeasureError("the settling run found no feedback edge after the restart before the pause")

    ref_rises, fb_rises = edges_of(folder / "loop_edges.dat", vdd, stop=echoed(text, "run_end"))
    trace, ref_rises, errors = compared(read_trace(text), ref_rises, fb_rises)
    verdict = judge(trace, ref_rises, fb_rises)
    save_errors(folder / "settle_phase_error.txt", trace, errors)
    return {
        "locked": verdict["locked"],
        "lock_cycle": lock_cycle(trace),
        "first_error_ps": float(errors[0] * 1e12),
        "final_error_ps": float(errors[-1] * 1e12),
        "feedback_count": verdict["feedback_count"],
        "final_fine_code": int(trace[-1, 3]),
        "trace": trace,
        "errors": errors,
        "cpu_s": cpu_seconds() - started,
    }
