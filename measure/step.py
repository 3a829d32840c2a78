import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from measure import checks, loop, model, plan, settle
from measure.settle import cpu_seconds
from measure.waves import MeasureError

STEP_PPM = 800.0
STEP_CYCLES = 15
KP = 4.0
KI = 1 / 2

# The fine code climbs 27 to 29 units after the upward step, so the preset starts it low. On a rail
# a model without its integral path would agree with the transistors, so the bench fails there.
FINE_PRESET = 24

FINE_COLUMN = settle.TRACE_FIELDS.index("fine")

# the step seen in the first transistor cycle may differ from the set step by this fraction
STEP_TOLERANCE = 0.25

# The model's reference ramps to its new frequency over 1 ns. The ramp is centred on the step edge,
# so that the first cycle after the edge gains all but about 1 % of the step, as the transistor's does.
SHIFT_LEAD = 0.5e-9
# reference cycles after the reset release that hold the chain restart and the step edge
ALIGN_LENGTH = 20


def registers(kp=KP, ki=KI):
    """The step's gains, and no gear shift, so that the acquisition gains never act inside the compared cycles."""
    return [(loop.GAINS_ADDRESS, loop.gains_word(kp, ki)), (loop.GEAR_ADDRESS, loop.BAND_UNITS << 8)]


def response(errors, cycles=STEP_CYCLES):
    """Peak of the error after the step, its cycle, and the first later cycle at half of it or less."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles + 1 or not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError(f"a step response needs {cycles + 1} finite errors")
    after = errors[1:cycles + 1] - errors[0]
    peak_cycle = int(np.argmax(np.abs(after))) + 1
    peak = float(after[peak_cycle - 1])
    half = np.nonzero(np.abs(after[peak_cycle:]) <= abs(peak) / 2)[0]
    return {
        "peak_s": peak,
        "peak_cycle": peak_cycle,
        "half_back_cycle": int(half[0]) + peak_cycle + 1 if half.size else -1,
    }


def seen_step(errors, period):
    """Relative frequency step from the first cycle after the step edge, before any correction acts:
    the filter skips the word of the step edge, so the fine code is still the preset's there."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors[:2])) or not period > 0:
        raise MeasureError("the step needs two finite errors and a reference period")
    return float((errors[1] - errors[0]) / period)


def fine_range(trace, cycles=STEP_CYCLES):
    """Lowest and highest fine code of rows 1 to cycles."""
    trace = np.asarray(trace)
    if trace.ndim != 2 or trace.shape[0] < cycles + 1 or trace.shape[1] <= FINE_COLUMN:
        raise MeasureError(f"the fine code needs trace rows 0 to {cycles}")
    fine = trace[1:cycles + 1, FINE_COLUMN]
    return int(np.min(fine)), int(np.max(fine))


def check_rails(low, high):
    """A code at either end of the bank (0 or 64, as the loop filter clamps it) fails the bench."""
    if low <= 0 or high >= plan.FINE_UNITS:
        raise MeasureError(f"the fine code ran from {low} to {high} in the compared cycles and met the end of "
                           f"the bank (0 or {plan.FINE_UNITS})")


def transistor_step(folder, header, netlist, vdd, codes, root=plan.ROOT):
    """The whole transistor loop with the reference stepped from the first compared edge (row 0), whose
    word the filter skips, and rows 1 to STEP_CYCLES after it."""
    result = loop.run_loop(folder, header, netlist, vdd, codes, STEP_CYCLES + 1, 0.0, writes=registers(),
                           frequency_scale=1 + STEP_PPM * 1e-6, root=root)
    if np.asarray(result["errors"]).size < STEP_CYCLES + 1:
        raise MeasureError(f"{np.asarray(result['errors']).size} transistor cycles, {STEP_CYCLES + 1} wanted")
    return result


def model_step(folder, params, codes, first_error, shift, ki=KI, cycles=STEP_CYCLES):
    """The model from a warm start at the transistor run's codes with the step's registers, its step edge
    (row 0, the first compared edge) moved onto the transistor run's first error as the transistor deck
    moves its reference after the restart, and the reference stepped by shift there; rows 0 to cycles
    in seconds."""
    folder = Path(folder)
    writes = [(model.RESET_RELEASE + 3 * plan.REF_PERIOD, model.REG_GAINS, model.gain_word(KP, ki)),
              (model.RESET_RELEASE + 4 * plan.REF_PERIOD, model.REG_GEAR, model.BAND_UNITS << 8)]
    stop = model.RESET_RELEASE + ALIGN_LENGTH * plan.REF_PERIOD
    trace, edges, errors = model.run_model(folder / "unmoved", params, stop, warm=codes, writes=writes)
    row = model.first_compared(trace) - 1
    move = first_error - errors[row]
    if not model.MOVE_RANGE[0] < move < model.MOVE_RANGE[1]:
        raise MeasureError(f"the model's reference would have to move {move * 1e9:.2f} ns after the restart")

    edge = model.edge_time(edges, row) - move
    trace, edges, errors = model.run_model(folder / "step", params, edge + (cycles + 1.5) * plan.REF_PERIOD,
                                           warm=codes, writes=writes, move=move,
                                           move_at=model.edge_time(edges, row - 1) + model.MOVE_DELAY,
                                           shift=shift, shift_at=edge - SHIFT_LEAD)
    if model.first_compared(trace) - 1 != row:
        raise MeasureError("moving the model's reference changed its restart")
    miss = errors[row] - first_error
    if abs(miss) > model.ALIGN_TOLERANCE:
        raise MeasureError(f"the model's step edge lies {miss * 1e12:.2f} ps from the transistor run's")
    sequence = np.asarray(errors[row:row + cycles + 1], dtype=float)
    if sequence.size < cycles + 1:
        raise MeasureError(f"{sequence.size} model cycles, {cycles + 1} wanted")
    return sequence


def agreement(model_errors, transistor_errors, cycles=STEP_CYCLES):
    """The agreement figure over rows 1 to cycles, the cycles after the step edge."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.size < cycles + 1 or transistor_errors.size < cycles + 1:
        raise MeasureError(f"the agreement needs rows 0 to {cycles} of both runs")
    figure, rms, rate = model.agreement(model_errors[1:cycles + 1] * 1e12, transistor_errors[1:cycles + 1] * 1e12)
    return float(figure), float(rms), float(rate)


def gains_text(kp=KP, ki=KI):
    """Gains as written in records and titles (kp 4, ki 1/2)."""
    fraction = Fraction(ki).limit_denominator(128)
    return f"kp {kp:g}, ki {fraction}"


def write_errors(path, corner, codes, step_ppm, transistor, model_errors, proportional, cycles=STEP_CYCLES):
    columns = [np.arange(cycles + 1)] + [np.asarray(values)[:cycles + 1] * 1e12
                                         for values in (transistor, model_errors, proportional)]
    np.savetxt(path, np.column_stack(columns), fmt=["%d", "%.3f", "%.3f", "%.3f"],
               header=f"written by measure.step (write_errors) at {corner}: reference step at row 0, {gains_text()}\n"
                      f"step_ppm={step_ppm:.2f} coarse={codes['coarse']} fine={codes['fine']} ilfd={codes['ilfd']}\n"
                      "row transistor_ps (schematic) model_ps model_ki0_ps")


def read_errors(path, cycles=STEP_CYCLES):
    """Transistor, model and integral-free model rows in seconds, the step in ppm and the codes."""
    try:
        data = np.loadtxt(path, ndmin=2)
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] != cycles + 1 or not np.array_equal(data[:, 0], np.arange(cycles + 1)):
        raise MeasureError(f"{path} is not a step record of rows 0 to {cycles}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    state = re.search(r"^# step_ppm=(\S+) coarse=(\d+) fine=(\d+) ilfd=(\d+)$", text, re.M)
    if not state:
        raise MeasureError(f"{path} names no step and codes")
    try:
        step_ppm = float(state.group(1))
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed step {state.group(1)}") from error
    if not np.isfinite(step_ppm):
        raise MeasureError(f"{path}: step {state.group(1)} is not finite")
    codes = checks.preset_codes([state.group(index) for index in (2, 3, 4)])
    return data[:, 1] * 1e-12, data[:, 2] * 1e-12, data[:, 3] * 1e-12, step_ppm, codes


def main():
    folder, header, netlist, vdd, corner = loop.environment()
    checks.require_tools()
    loop.check_built(plan.ROOT)
    codes, fitted = loop.preset(folder, header, netlist, vdd, fine_target=FINE_PRESET)

    # transistor loop from lock, reference stepped at row 0
    result = transistor_step(folder / "transistor", header, netlist, vdd, codes)
    transistor = np.asarray(result["errors"])[:STEP_CYCLES + 1]
    set_step = plan.TOTAL_RATIO / result["dco_hz"] / result["reference_period"] - 1
    seen = seen_step(transistor, result["reference_period"])
    shape = response(transistor)
    print(f"transistor_dco_ghz = {result['dco_hz'] / 1e9:.6f}")
    print(f"reference_step_ppm = {set_step * 1e6:.1f}")
    print(f"seen_step_ppm = {seen * 1e6:.1f}")
    print(f"transistor_first_error_ps = {transistor[0] * 1e12:.2f}")
    print(f"transistor_peak_ps = {shape['peak_s'] * 1e12:.1f}")
    print(f"transistor_peak_cycle = {shape['peak_cycle']}")
    print(f"transistor_half_back_cycle = {shape['half_back_cycle']}")
    print(f"transistor_final_fine_code = {result['trace'][STEP_CYCLES, FINE_COLUMN]}")
    print(f"transistor_cpu_s = {result['cpu_s']:.0f}")
    low, high = fine_range(result["trace"])
    print(f"fine_low = {low}")
    print(f"fine_high = {high}")
    check = loop.check_in_lock(result, codes["fine"], cycles=STEP_CYCLES)
    print(f"transistor_feedback_count = {check['feedback_count']}")
    print(f"transistor_feedback_ratio = {check['feedback_ratio']:.5f}")
    if not check["count_ok"]:
        raise MeasureError(f"{check['feedback_count']} feedback edges in {STEP_CYCLES} cycles at "
                           f"{check['feedback_ratio']:.4f} of thirty DCO periods, so the dividers slipped")
    if abs(seen / set_step - 1) > STEP_TOLERANCE:
        raise MeasureError(f"the transistor loop saw a step of {seen * 1e6:.0f} ppm against the {set_step * 1e6:.0f} "
                           "ppm set, so the DCO was not on the reference before the step")
    check_rails(low, high)

    # the model with the step that the transistor loop saw, with and without its integral path
    started = cpu_seconds()
    params = loop.on_frequency(fitted, codes)
    model_errors = model_step(folder / "model_step", params, codes, transistor[0], seen)
    proportional = model_step(folder / "model_step_ki0", params, codes, transistor[0], seen, ki=0.0)
    model_shape = response(model_errors)
    figure, rms, rate = agreement(model_errors, transistor)
    removed, removed_rms, removed_rate = agreement(proportional, transistor)
    print(f"model_peak_ps = {model_shape['peak_s'] * 1e12:.1f}")
    print(f"model_peak_cycle = {model_shape['peak_cycle']}")
    print(f"model_half_back_cycle = {model_shape['half_back_cycle']}")
    print(f"freq_step_rms_pct = {rms:.2f}")
    print(f"freq_step_rate_pct = {rate:.2f}")
    print(f"integral_removed_rms_pct = {removed_rms:.2f}")
    print(f"integral_removed_rate_pct = {removed_rate:.2f}")
    print(f"integral_removed_error_pct = {removed:.2f}")
    print(f"model_cpu_s = {cpu_seconds() - started:.0f}")

    write_errors(folder / "step_errors.txt", corner, codes, seen * 1e6, transistor, model_errors, proportional)
    loop.plot(folder / "step_response.png", result["trace"], transistor,
              f"step bench, {corner}: {seen * 1e6:.0f} ppm reference step, {gains_text()} (schematic) and model",
              model_errors)
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"freq_step_error_pct = {figure:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
