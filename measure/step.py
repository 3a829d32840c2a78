import sys
from pathlib import Path

import numpy as np

from measure import loop, model, plan, settle
from measure.settle import cpu_seconds
from measure.waves import MeasureError

STEP_PPM = 400.0
STEP_CYCLES = 30
KP = 1.25
KI = 1 / 8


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


def transistor_step(folder, header, netlist, vdd, codes, root=plan.ROOT):
    """The whole transistor loop with the reference stepped from the first compared edge (row 0), whose
    word the filter skips; rows 1 to 31 are compared."""
    return loop.run_loop(folder, header, netlist, vdd, codes, STEP_CYCLES + 2, 0.0, writes=registers(),
                         frequency_scale=1 + STEP_PPM * 1e-6, root=root)


def model_step(folder, fitted, codes, result, ki=KI):
    """The model with the step's registers from the transistor run's codes and first error, stepped
    like the transistor run; the errors in seconds."""
    before_ps = float(result["errors"][0]) * 1e12
    sequence = model.run_from_state(folder, loop.on_frequency(fitted, codes), codes, before_ps, STEP_CYCLES + 1,
                                    kp=KP, ki=ki, gear=False, shift=STEP_PPM * 1e-6, shift_cycle=-1)
    return np.asarray(sequence) * 1e-12


def agreement(model_errors, transistor_errors, cycles=STEP_CYCLES):
    figure, _, _ = model.agreement(np.asarray(model_errors)[:cycles + 1] * 1e12,
                                   np.asarray(transistor_errors)[:cycles + 1] * 1e12)
    return float(figure)


def compared(result, cycles=STEP_CYCLES):
    errors = np.asarray(result["errors"])
    if errors.size < cycles + 2:
        raise MeasureError(f"{errors.size} transistor cycles, {cycles + 2} wanted")
    return errors[1:cycles + 2]


def write_errors(path, corner, transistor, model_errors, proportional, cycles=STEP_CYCLES):
    columns = [np.arange(1, cycles + 2)] + [np.asarray(values)[:cycles + 1] * 1e12
                                            for values in (transistor, model_errors, proportional)]
    np.savetxt(path, np.column_stack(columns), fmt=["%d", "%.3f", "%.3f", "%.3f"],
               header=f"written by python3 -m measure.step at {corner}: 400 ppm reference step, kp 1.25, ki 1/8\n"
                      "cycle (1 is the first word the filter uses) transistor_ps (schematic) model_ps model_ki0_ps")


def read_errors(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] != STEP_CYCLES + 1 \
            or not np.array_equal(data[:, 0], np.arange(1, STEP_CYCLES + 2)):
        raise MeasureError(f"{path} is not a step record of {STEP_CYCLES + 1} cycles")
    return data[:, 1] * 1e-12, data[:, 2] * 1e-12, data[:, 3] * 1e-12


def main():
    folder, header, netlist, vdd, corner = loop.environment()
    loop.check_built(plan.ROOT)
    codes, fitted = loop.preset(folder, header, netlist, vdd)

    result = transistor_step(folder / "transistor", header, netlist, vdd, codes)
    shape = response(result["errors"])
    print(f"transistor_dco_ghz = {result['dco_hz'] / 1e9:.6f}")
    print(f"reference_step_ppm = {(plan.TOTAL_RATIO / result['dco_hz'] / result['reference_period'] - 1) * 1e6:.1f}")
    print(f"transistor_peak_ps = {shape['peak_s'] * 1e12:.1f}")
    print(f"transistor_peak_cycle = {shape['peak_cycle']}")
    print(f"transistor_half_back_cycle = {shape['half_back_cycle']}")
    print(f"transistor_cpu_s = {result['cpu_s']:.0f}")

    transistor = compared(result)
    model_errors = model_step(folder / "model_step", fitted, codes, result)
    model_shape = response(np.concatenate([result["errors"][:1], model_errors]))
    figure = agreement(model_errors, transistor)
    print(f"model_peak_ps = {model_shape['peak_s'] * 1e12:.1f}")
    print(f"model_peak_cycle = {model_shape['peak_cycle']}")
    print(f"model_half_back_cycle = {model_shape['half_back_cycle']}")

    # the same model without its integral path, which the figure must tell apart
    proportional = model_step(folder / "model_step_ki0", fitted, codes, result, ki=0.0)
    print(f"integral_removed_error_pct = {agreement(proportional, transistor):.2f}")
    write_errors(folder / "step_errors.txt", corner, transistor, model_errors, proportional)
    loop.plot(folder / "step_response.png", result["trace"][1:], transistor,
              f"step bench, {corner}: 400 ppm reference step, Ki = 1/8 (schematic) and model", model_errors)
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"freq_step_error_pct = {figure:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
