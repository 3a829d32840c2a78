"""Jitter budget of the locked loop at the 1.0 GHz output.

ngspice has no periodic noise analysis and its devices are silent in transient, so the random part is an
estimate from simulated sensitivities and device noise, combined as in Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators". The quantisation part is read from the model's locked phase-error
sequence, because at these levels it is not white.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.plan import BENCH, DCO_HZ, FINE_UNITS, ILFD_RATIO, OUT_HZ, REF_HZ, WINDOW_HZ
from measure.checks import ngspice_environment, require_mode, require_tools
from measure.waves import MeasureError, read_wrdata

BAND_HZ = (10e3, 50e6)
KP = 1.25
KI = 1 / 64
LATENCY = 2
FRACTION_BITS = 8
TDC_CODES = 8
TDC_SATURATED = 9.5
TDC_MEMORY_PS = 2.8
SEQUENCE_MIN = 2000

# kicks
STEPS_PER_CYCLE = 200
KICKS = 20
ZERO_KICKS = 1
# about 4 % of the charge swing of the tank, well above the fit's floor of about 1 mrad and still linear (25 and
# 50 fC gave the same rms); kicks alternate in sign so that their mean cannot pass for a start-up drift
KICK_CHARGE = 80e-15
# kick-free cycles at the end, where the pushing is read against the cycles before the first kick
END_CYCLES = 6
PUSH_MIN_CURRENT = 5e-6
KICK_WIDTH_STEPS = 4
# kicks land 2.236 periods apart, so their phases fall evenly over the cycle
KICK_SPACING = 2.236
START_CYCLES = 8
HARMONICS = 4
DECAY_GRID = np.linspace(0.2, 0.85, 14)
# the tail gate of the dco settles over several ns after the start
DRIFT_DEGREE = 7
DRIFT_SETTLE = (3e-9, 10e-9)

# operating points
POINTS = 8
NOISE_SWEEP = "dec 5 1k 10g"
WHITE_FROM_HZ = 1e9

# buffers and chain, a stated estimate: kT/C at the switching point of each stage over its slew
BOLTZMANN = 1.380649e-23
OUTPUT_STAGES = 4
FEEDBACK_STAGES = 8
STAGE_LOAD = 50e-15
STAGE_SLEW = 30e9
STAGE_EXCESS = 3.0

# the ilfd's own noise, taken as the dco's timing density with this excess, since no kick run is made for it
ILFD_EXCESS_DB = 6.0

SOURCES = ("dco tank", "dco tail and bias", "ilfd", "buffers and chain", "tdc quantisation", "fine quantisation",
           "tdc memory")
RANDOM = ("dco tank", "dco tail and bias", "ilfd", "buffers and chain")


# sequences

def band_power(frequency, density, band=BAND_HZ):
    """Integral of a one-sided density over the band, trapezoidal on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("density needs matching frequency and value arrays of two or more points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("density holds negative or non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    low, high = band
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density)
    return float(np.trapezoid(values, grid))


def sequence_spectrum(values, rate_hz=REF_HZ):
    """One-sided density of a sequence, mean and slope removed, Hann window, as (frequency, density in unit^2/Hz).

    The slope is a frequency offset held over the record, not jitter.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise MeasureError("a sequence needs 16 or more values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the sequence holds non-finite values")
    count = np.arange(values.size)
    values = values - np.polyval(np.polyfit(count, values, 1), count)
    window = np.hanning(values.size)
    transform = np.fft.rfft(values * window)
    density = 2 * np.abs(transform) ** 2 / (rate_hz * np.sum(window ** 2))
    density[0] = 0.0
    if values.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(values.size, 1 / rate_hz), density


def sequence_rms(values, rate_hz=REF_HZ, band=BAND_HZ):
    """RMS of a per-cycle sequence inside the band, from its spectrum."""
    frequency, density = sequence_spectrum(values, rate_hz)
    low, high = band
    if high > frequency[-1] * 1.0001:
        raise MeasureError(f"the band reaches {high:g} Hz, past the sequence's Nyquist frequency")
    width = frequency[1]
    # bins are summed, each standing for its own width, so a line between bins keeps its power
    inside = (frequency >= low - width / 2) & (frequency <= high + width / 2) & (frequency > 0)
    return math.sqrt(float(np.sum(density[inside]) * width))


def check_sequence(error_ps):
    values = np.asarray(error_ps, dtype=float) if error_ps is not None else None
    if values is None or values.ndim != 1:
        raise MeasureError("the phase-error sequence must be a one-dimensional array")
    if values.size < SEQUENCE_MIN:
        raise MeasureError(f"the phase-error sequence has {values.size} cycles, {SEQUENCE_MIN} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the phase-error sequence holds non-finite values")
    if np.ptp(values) == 0:
        raise MeasureError("the phase-error sequence is constant")
    return values


# discrete-time locked loop

def tdc_code(error_ps, step_ps, last_sign, memory_ps):
    """Offset vernier: plus or minus 0.5 to 8.5 steps, saturated to 9.5, with the sign threshold moved
    memory_ps toward the last decision."""
    threshold = -0.5 * memory_ps * last_sign
    sign = 1 if error_ps > threshold else -1
    steps = int(abs(error_ps) // step_ps)
    magnitude = steps + 0.5 if steps < TDC_CODES + 1 else TDC_SATURATED
    return sign * min(magnitude, TDC_SATURATED), sign


def locked_loop(cycles, fine_hz, tdc_step_ps, residual, kp=KP, ki=KI, latency=LATENCY, memory_ps=0.0,
                whole_codes=True, settle=2000):
    """Phase error t(fb) - t(ref) in ps of the noiseless locked PI loop, one value per reference cycle.

    residual is the part of a code that the DCO would need beyond a whole code.
    """
    scale = 2 ** FRACTION_BITS
    gain_ps = 1e12 * fine_hz / (REF_HZ * DCO_HZ)
    total = cycles + settle
    error = 0.0
    integral = float(residual)
    if latency < 1:
        raise MeasureError("latency counts the DCO's own cycle, so it is at least 1")
    applied = [math.floor(residual)] * latency
    last_sign = 1
    out = np.empty(total)
    for cycle in range(total):
        out[cycle] = error
        code, last_sign = tdc_code(error, tdc_step_ps, last_sign, memory_ps)
        integral = math.floor((integral + ki * code) * scale) / scale
        control = math.floor((integral + kp * code) * scale) / scale
        applied.append(math.floor(control) if whole_codes else control)
        error -= gain_ps * (applied[-latency] - residual)
    return out[settle:]


def loop_response(frequency, fine_hz, tdc_step_ps, kp=KP, ki=KI, latency=LATENCY):
    """Open-loop gain G at each frequency, in the z domain of the reference. latency counts the reference cycles
    from a TDC sample to the first sample that sees the change, the DCO's own cycle included."""
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / REF_HZ)
    gain = fine_hz / (REF_HZ * DCO_HZ * tdc_step_ps * 1e-12)
    return gain * (kp + ki / (1 - 1 / z)) * z ** (-latency) / (1 - 1 / z)


# impulse sensitivity

def zero_crossings(time, value):
    """Times where value crosses zero either way, from a cubic through the four nearest points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    index = index[(index >= 1) & (index < value.size - 2)]
    found, rising = [], []
    for i in index:
        local = time[i - 1:i + 3] - time[i]
        coefficients = np.polyfit(local, value[i - 1:i + 3], 3)
        roots = np.roots(coefficients)
        span = time[i + 1] - time[i]
        real = [root.real for root in roots if abs(root.imag) < 1e-6 * span and -1e-9 * span <= root.real <= span * (1 + 1e-9)]
        if real:
            at = min(real, key=lambda root: abs(root - span * value[i] / (value[i] - value[i + 1])))
        else:
            at = span * value[i] / (value[i] - value[i + 1])
        found.append(time[i] + at)
        rising.append(value[i + 1] > value[i])
    return np.array(found), np.array(rising, dtype=bool)


def kick_phases(crossings, rising, kicks):
    """Phase of each kick in its cycle, in radians from the rising crossing before it."""
    up = crossings[rising]
    phases = []
    for kick in kicks:
        before = up[up <= kick]
        after = up[up > kick]
        if not before.size or not after.size:
            raise MeasureError(f"kick at {kick:g} s lies outside the recorded cycles")
        phases.append(2 * math.pi * (kick - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


def kick_shifts(crossings, rising, kicks, period):
    """Phase shift of each kick in radians, with the amplitude's slower share included.

    Every zero crossing is modelled as a smooth settling drift plus, for each earlier kick, a step and an
    exponential approach of a common decay; the decay is chosen by the least residual. Crossings within half
    a period after a kick are left out, because the kick bends the waveform there.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.size < 3 * kicks.size + 2 * DRIFT_DEGREE + 8:
        raise MeasureError(f"{crossings.size} crossings for {kicks.size} kicks")
    # the drift is a function of the crossing's count, never of its measured time
    count = np.arange(crossings.size, dtype=float)
    nominal = crossings[0] + count * period / 2
    drift = list(np.polynomial.legendre.legvander(2 * count / count[-1] - 1, DRIFT_DEGREE).T)
    drift += [np.exp(-nominal / settle) for settle in DRIFT_SETTLE]
    drift.append(np.asarray(rising, dtype=float))
    keep = np.ones(crossings.size, dtype=bool)
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings < kick + period / 2))
    best = None
    for decay in DECAY_GRID:
        columns = list(drift)
        for kick in kicks:
            later = crossings > kick
            cycles = np.where(later, (crossings - kick) / period, 0.0)
            columns.append(later.astype(float))
            columns.append(np.where(later, 1 - decay ** cycles, 0.0))
        matrix = np.array(columns).T[keep]
        scale = np.max(np.abs(matrix), axis=0)
        if np.any(scale == 0):
            raise MeasureError("a kick has no crossing after it")
        solution, _, rank, _ = np.linalg.lstsq(matrix / scale, crossings[keep], rcond=None)
        if rank < matrix.shape[1]:
            raise MeasureError("kick fit is singular")
        solution /= scale
        residual = float(np.sqrt(np.mean((matrix @ solution - crossings[keep]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, decay, solution)
    residual, decay, solution = best
    first = len(drift)
    steps = solution[first::2] + solution[first + 1::2]
    return -2 * math.pi * steps / period, residual, decay


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a0 + sum(a_n cos(n x) + b_n sin(n x)) through the samples, least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise MeasureError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("kick phases do not cover the cycle")
    return solution


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def isf_summary(coefficients):
    """Mean and rms of a sensitivity over the cycle, from its Fourier coefficients."""
    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))
    return dc, rms


# phase noise from sensitivity and noise at points of the cycle

def dco_rate_density(sensitivity, phases, difference, common, pushing, frequency, white_from=WHITE_FROM_HZ):
    """One-sided density of the DCO's phase rate, (rad/s)^2/Hz, at each noise frequency.

    sensitivity holds the Fourier coefficients of dphi/dq for a differential kick, q into dco_p and out of
    dco_n (rad/C). difference and common are the densities (A^2/Hz) of i_p - i_n and of i_p + i_n, the currents
    into the held tank nodes, at each point of the cycle (rows) and frequency (columns). A differential kick of q
    is the pattern (q, -q), so the differential current acts as (i_p - i_n) / 2. White noise reaches the phase
    through every harmonic of the sensitivity, the rest only through its mean. The common-mode current acts
    through the pushing (Hz/A).
    """
    difference = np.asarray(difference, dtype=float)
    common = np.asarray(common, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if difference.shape != common.shape or difference.shape[0] != len(phases):
        raise MeasureError("noise densities do not match the points of the cycle")
    if difference.shape[1] != frequency.size:
        raise MeasureError("noise densities do not match their frequencies")
    for name, array in (("difference", difference), ("common mode", common)):
        if not np.all(np.isfinite(array)) or np.any(array < 0):
            raise MeasureError(f"noise density of the {name} is negative or not a number")
    if not math.isfinite(pushing):
        raise MeasureError("pushing is not a number")
    white = frequency >= white_from
    if not np.any(white):
        raise MeasureError("noise sweep stops below the white-noise region")
    weight = fourier_value(sensitivity, phases)[:, None] / 2
    floor = np.median(difference[:, white], axis=1)[:, None]
    harmonics = float(np.mean(weight ** 2 * floor))
    mean_white = float(np.mean(weight * np.sqrt(floor)) ** 2)
    baseband = np.mean(weight * np.sqrt(np.maximum(difference, floor)), axis=0) ** 2
    differential = harmonics - mean_white + baseband
    common_mode = (2 * math.pi * pushing) ** 2 * np.mean(common, axis=0)
    return differential, common_mode


# ngspice

def run_ngspice(deck, folder, commands, log_name):
    """Runs one interactive ngspice on deck with commands; returns the log and its CPU seconds."""
    folder = Path(folder)
    script = "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, "quit"]) + "\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-p", str(deck)], cwd=folder, input=script, capture_output=True, text=True,
                                env=ngspice_environment())
    except OSError as error:
        raise MeasureError(f"cannot start ngspice: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    require_mode(log, str(folder / log_name))
    for line in log.splitlines():
        if re.search(r"\berror\b|aborted|fatal|timestep too small|singular matrix|no such vector", line, re.I):
            raise MeasureError(f"{deck.name}: ngspice: {line.strip()}")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exit {result.returncode}")
    return log, cpu


def link_netlist(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise MeasureError(f"no {what} {path}")
    (folder / "noise_header.spice").write_text(f'.include "{Path(header).resolve()}"\n')
    (folder / "noise_cells.spice").write_text(f'.include "{Path(netlist).resolve()}"\n')


def code_commands(coarse, fine):
    """Code sources set by alter, which needs no new parse of the deck, unlike alterparam and reset."""
    if not 0 <= coarse < 128 or not 0 <= fine <= FINE_UNITS:
        raise MeasureError(f"code {coarse}/{fine} out of range")
    commands = ["let high = v(vdd)"]
    for bit in range(7):
        commands.append(f"alter vcoarse{bit} dc = {'$&high' if int(coarse) >> bit & 1 else '0'}")
    for unit in range(FINE_UNITS):
        commands.append(f"alter vfine{unit} dc = {'$&high' if unit < int(fine) else '0'}")
    return commands


def kick_schedule(start, period, step):
    """Kick times and charges, the zero kicks spread among them."""
    slots = KICKS + ZERO_KICKS
    zero = set(np.linspace(0, slots - 1, ZERO_KICKS + 2)[1:-1].round().astype(int))
    times, charges = [], []
    for slot in range(slots):
        time = start + (slot * KICK_SPACING + 0.5) * period
        times.append(round(time / step) * step)
        charges.append(0.0 if slot in zero else KICK_CHARGE * (-1) ** slot)
    return np.array(times), np.array(charges)


def pwl_points(times, charges, step):
    """Triangles of KICK_WIDTH_STEPS steps carrying each charge."""
    width = KICK_WIDTH_STEPS * step
    points = [0.0, 0.0]
    for time, charge in zip(times, charges):
        if charge == 0:
            continue
        peak = 2 * charge / width
        points += [time - width / 2, 0.0, time, peak, time + width / 2, 0.0]
    return points


def measure_isf(folder, coarse, fine):
    """Kick run of the transistor DCO: sensitivity coefficients, cycle waveform and figures."""
    folder = Path(folder)
    period = 1 / DCO_HZ
    step = period / STEPS_PER_CYCLE
    start = START_CYCLES * period
    times, charges = kick_schedule(start, period, step)
    stop = times[-1] + (END_CYCLES + 0.5) * period
    points = " ".join(f"{value:.6g}" for value in pwl_points(times, charges, step))
    wave = folder / "isf.dat"
    wave.unlink(missing_ok=True)
    if not 0 <= coarse < 128 or not 0 <= fine <= FINE_UNITS:
        raise MeasureError(f"code {coarse}/{fine} out of range")
    commands = [
        # the start sits on the common mode of the operating point, or the slow bias nodes take a step; the
        # codes move only ac-coupled capacitance, so the deck's own codes serve for that point
        "op",
        "let common = 0.5 * (v(dco_p) + v(dco_n))",
        "alterparam kick_cm = $&common",
        f"alterparam coarse = {int(coarse)}",
        f"alterparam fine = {int(fine)}",
        "reset",
        f"alter @ikick[pwl] = [ {points} ]",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "rusage all",
        "let vd = v(dco_p) - v(dco_n)",
        "let vp = v(dco_p)",
        "let vn = v(dco_n)",
        "let idco = -i(vddco)",
        f"wrdata {wave.name} vd vp vn idco",
    ]
    log, cpu = run_ngspice(BENCH / "noise_isf.sp", folder, commands, "isf.log")
    data = read_wrdata(wave, ("vd", "vp", "vn", "idco"))
    if data["time"][-1] < stop * 0.999:
        raise MeasureError(f"kick run ended at {data['time'][-1]:g} s, before {stop:g} s")
    result = analyse_kicks(data, times, charges, start)
    result["cpu"] = cpu
    return result


def pushing_from_drift(time, crossings, rising, current, first_kick, last_kick):
    """Hz/A from the frequency and supply current of the clean cycles before the first and after the last kick."""
    up = crossings[rising]
    before = up[up < first_kick][-4:]
    after = up[up > last_kick + 2 / DCO_HZ][-4:]
    if before.size < 4 or after.size < 4:
        raise MeasureError("too few clean cycles to read the pushing")
    windows = []
    for edges in (before, after):
        inside = (time >= edges[0]) & (time <= edges[-1])
        windows.append(((edges.size - 1) / (edges[-1] - edges[0]),
                        float(np.trapezoid(current[inside], time[inside]) / np.ptp(time[inside]))))
    (f_before, i_before), (f_after, i_after) = windows
    if abs(i_after - i_before) < PUSH_MIN_CURRENT:
        raise MeasureError(f"the start-up moves the supply current only {abs(i_after - i_before) * 1e6:.1f} uA, "
                           "too little to read the pushing")
    return (f_after - f_before) / (i_after - i_before), i_after - i_before


def analyse_kicks(data, times, charges, start):
    period = 1 / DCO_HZ
    time = data["time"]
    late = time >= start - 4 * period
    crossings, rising = zero_crossings(time[late], data["vd"][late])
    up = crossings[rising]
    if up.size < 6:
        raise MeasureError("the DCO does not oscillate in the kick run")
    clean = up[up < times[0]]
    if clean.size < 3:
        raise MeasureError("too few cycles before the first kick")
    measured = float(np.mean(np.diff(clean[-3:])))
    if abs(measured * DCO_HZ - 1) > 0.05:
        raise MeasureError(f"DCO runs at {1 / measured / 1e9:.4f} GHz, over 5 % from {DCO_HZ / 1e9:g} GHz")
    shifts, residual, decay = kick_shifts(crossings, rising, times, measured)
    phases = kick_phases(crossings, rising, times)
    real = charges != 0
    sensitivity = shifts[real] / charges[real]
    floor = float(np.max(np.abs(shifts[~real]))) if np.any(~real) else 0.0
    coefficients = fourier_fit(phases[real], sensitivity)
    fitted = fourier_value(coefficients, phases[real])
    misfit = float(np.sqrt(np.mean((fitted - sensitivity) ** 2)))
    dc, rms = isf_summary(coefficients)
    if floor > 0.1 * rms * KICK_CHARGE:
        raise MeasureError(f"zero kicks move the phase {floor:.2e} rad, over a tenth of a kick's rms {rms * KICK_CHARGE:.2e}")

    # one clean cycle for the operating points
    cycle = (time >= clean[-2]) & (time <= clean[-1])
    phase_axis = 2 * math.pi * (time[cycle] - clean[-2]) / (clean[-1] - clean[-2])
    targets = 2 * math.pi * np.arange(POINTS) / POINTS
    held_p = np.interp(targets, phase_axis, data["vp"][cycle])
    held_n = np.interp(targets, phase_axis, data["vn"][cycle])
    swing = 0.5 * float(np.ptp(data["vd"][cycle]))
    pushing, moved = pushing_from_drift(time[late], crossings, rising, data["idco"][late], times[0], times[-1])
    return dict(coefficients=coefficients, phases=phases[real], sensitivity=sensitivity, misfit=misfit,
                residual=residual, decay=decay, floor=floor, dc=dc, rms=rms, period=measured, swing=swing,
                targets=targets, held_p=held_p, held_n=held_n, pushing=pushing, moved=moved)


def measure_noise(folder, coarse, fine, held_p, held_n):
    """Densities (A^2/Hz) of the difference and of the sum of the currents into the held tank nodes at each
    point, and the sweep's frequencies."""
    folder = Path(folder)
    half = len(held_p) // 2
    commands = ["op", *code_commands(coarse, fine)]
    files = []
    plot = 0
    for index, (voltage_p, voltage_n) in enumerate(zip(held_p, held_n)):
        outputs = ["out_p", "out_d"] if index < half else ["out_p"]
        for output in outputs:
            plot += 1
            name = f"noise_{output}_{index}.dat"
            (folder / name).unlink(missing_ok=True)
            commands += [
                f"alter vheld_p dc = {voltage_p:.6f}",
                f"alter vheld_n dc = {voltage_n:.6f}",
                f"noise v({output}) vinput {NOISE_SWEEP}",
                f"setplot noise{2 * plot - 1}",
                f"wrdata {name} onoise_spectrum",
                "setplot const",
            ]
            files.append((index, output, name))
    log, cpu = run_ngspice(BENCH / "noise_bias.sp", folder, commands, "noise.log")
    if "SPARSE" not in log:
        raise MeasureError("the noise runs did not use the sparse solver")
    frequency = None
    node = [None] * len(held_p)
    difference = [None] * len(held_p)
    for index, output, name in files:
        data = read_wrdata(folder / name, ("onoise_spectrum",))
        if frequency is None:
            frequency = data["frequency"]
        elif data["frequency"].shape != frequency.shape or not np.allclose(data["frequency"], frequency):
            raise MeasureError(f"{name}: another frequency sweep")
        density = data["onoise_spectrum"] ** 2
        if output == "out_p":
            node[index] = density
        else:
            difference[index] = density
            difference[index + half] = density
    node = np.array(node)
    # the dco is symmetric, so dco_n at a point is dco_p half a cycle on
    node_n = np.roll(node, -half, axis=0)
    difference = np.array(difference)
    common = 2 * node + 2 * node_n - difference
    if np.any(common < -1e-3 * (node + node_n)):
        raise MeasureError("node and difference densities disagree")
    return frequency, difference, np.maximum(common, 0.0), cpu


# budget

def buffer_floor(stages, rate_hz, kelvin=300.0):
    """White timing density (s^2/Hz) of stages switching at rate_hz, kT/C over slew for each stage."""
    per_edge = STAGE_EXCESS * BOLTZMANN * kelvin / STAGE_LOAD / STAGE_SLEW ** 2
    return stages * per_edge / (rate_hz / 2)


def quantisation_split(fine_hz, tdc_step_ps, kp, ki, latency, cycles):
    """Power of the fine step and of the TDC memory from the discrete-time loop, worst of four residuals."""
    worst = None
    for residual in (0.13, 0.37, 0.5, 0.71):
        run = dict(cycles=cycles, fine_hz=fine_hz, tdc_step_ps=tdc_step_ps, residual=residual, kp=kp, ki=ki,
                   latency=latency)
        both = sequence_rms(locked_loop(**run)) ** 2
        tdc_only = sequence_rms(locked_loop(**run, whole_codes=False)) ** 2
        memory = sequence_rms(locked_loop(**run, memory_ps=TDC_MEMORY_PS)) ** 2
        if worst is None or memory > worst["memory_total"]:
            worst = dict(residual=residual, both=both, tdc_only=tdc_only, memory_total=memory)
    return worst


def budget(header, netlist, folder, *, coarse, fine, error_ps, fine_hz, tdc_step_ps, kp=KP, ki=KI,
           latency=LATENCY, memory_in_sequence=False, ilfd_lock_hz=None, out=sys.stdout):
    """Jitter from 10 kHz to 50 MHz at the 1.0 GHz output, by source; see the module's text for the method."""
    errors = check_sequence(error_ps)
    for name, value in (("fine_hz", fine_hz), ("tdc_step_ps", tdc_step_ps), ("kp", kp)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    lock_hz = ilfd_lock_hz if ilfd_lock_hz is not None else (WINDOW_HZ[1] - WINDOW_HZ[0]) / 2 / ILFD_RATIO
    if not lock_hz > 0:
        raise MeasureError("the ILFD lock range must be positive")
    folder = Path(folder)
    link_netlist(folder, header, netlist)
    isf = measure_isf(folder, coarse, fine)
    noise_hz, difference, common, noise_cpu = measure_noise(folder, coarse, fine, isf["held_p"], isf["held_n"])
    loop = dict(fine_hz=fine_hz, tdc_step_ps=tdc_step_ps, kp=kp, ki=ki, latency=latency)
    result = combine(isf, noise_hz, difference, common, errors, loop, memory_in_sequence, lock_hz, folder, out,
                     isf["cpu"] + noise_cpu)
    result["isf"] = isf
    return result


def combine(isf, noise_hz, difference, common, errors, loop, memory_in_sequence, lock_hz, folder, out, cpu):
    differential, common_mode = dco_rate_density(isf["coefficients"], isf["targets"], difference, common,
                                                 isf["pushing"], noise_hz)

    # densities at the output in s^2/Hz of timing, on a fine grid of the band
    frequency = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 400)
    timing = 1 / (2 * math.pi * DCO_HZ) ** 2

    def free(rate):
        return np.exp(np.interp(np.log(frequency), np.log(noise_hz), np.log(rate))) / (2 * math.pi * frequency) ** 2

    tank_free = free(differential)
    bias_free = free(np.maximum(common_mode, 1e-300))
    dco_free = tank_free + bias_free
    gain = loop_response(frequency, **loop)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    follows = lock_hz ** 2 / (frequency ** 2 + lock_hz ** 2)
    densities = {
        "dco tank": tank_free * timing * high_pass * follows,
        "dco tail and bias": bias_free * timing * high_pass * follows,
        "ilfd": dco_free * timing * high_pass * (1 - follows) * 10 ** (ILFD_EXCESS_DB / 10),
        # the chain and reference buffer reach the output through the loop, the output stages directly
        "buffers and chain": buffer_floor(FEEDBACK_STAGES, REF_HZ) * low_pass + buffer_floor(OUTPUT_STAGES, OUT_HZ),
    }
    shares = {name: math.sqrt(band_power(frequency, value)) * 1e12 for name, value in densities.items()}

    # quantisation from the sequence, split by the discrete-time loop
    quantisation = sequence_rms(errors) ** 2
    split = quantisation_split(cycles=errors.size, **loop)
    fine_fraction = min(max((split["both"] - split["tdc_only"]) / split["both"], 0.0), 1.0)
    shares["tdc quantisation"] = math.sqrt(quantisation * (1 - fine_fraction))
    shares["fine quantisation"] = math.sqrt(quantisation * fine_fraction)
    memory = 0.0 if memory_in_sequence else max(split["memory_total"] - split["both"], 0.0)
    shares["tdc memory"] = math.sqrt(memory)

    random = math.sqrt(sum(shares[name] ** 2 for name in RANDOM))
    deterministic = math.sqrt(quantisation + memory)
    total = math.sqrt(random ** 2 + deterministic ** 2)
    percent = {name: 100 * shares[name] ** 2 / total ** 2 for name in SOURCES}
    at_1mhz = float(np.interp(1e6, frequency, dco_free))
    dbc_1mhz = 10 * math.log10(at_1mhz / 2)
    tank_dbc = 10 * math.log10(float(np.interp(1e6, frequency, tank_free)) / 2)

    sequence_frequency, sequence_density = sequence_spectrum(errors * 1e-12)
    plot = plot_sources(Path(folder) / "noise_by_source.png", frequency, densities, dco_free * timing,
                        sequence_frequency, sequence_density)

    lines = [
        "jitter budget at the 1.0 GHz output, 10 kHz to 50 MHz: random parts are an estimate from simulated "
        "sensitivities and device noise (ngspice has no periodic noise analysis), quantisation parts come "
        "from the model's locked phase-error sequence",
        f"  dco {1e-9 / isf['period']:.4f} GHz, {isf['swing']:.3f} V differential, sensitivity rms "
        f"{isf['rms']:.3e} rad/C and mean {isf['dc']:.3e} rad/C, fit misfit {isf['misfit'] / isf['rms'] * 100:.1f} %, "
        f"zero kicks {isf['floor']:.1e} rad",
        f"  dco pushing {isf['pushing'] * 1e-9:.1f} MHz/mA, read over a start-up drift of {isf['moved'] * 1e6:.0f} uA",
        f"  dco free-running phase noise at 1 MHz {dbc_1mhz:.1f} dBc/Hz at 3.0 GHz ({tank_dbc:.1f} from the tank "
        f"alone), {dbc_1mhz - 20 * math.log10(ILFD_RATIO):.1f} dBc/Hz at the output (estimate)",
    ]
    for name in SOURCES:
        if name in RANDOM:
            kind = "estimate"
        elif name != "tdc memory":
            kind = "from the sequence"
        elif memory_in_sequence:
            kind = "in the sequence"
        else:
            kind = f"added from the discrete-time loop, residual {split['residual']}"
        lines.append(f"  {name:18s} {shares[name]:6.3f} ps rms  {percent[name]:5.1f} %  ({kind})")
    lines.append(f"  random {random:.3f} ps rms (estimate), quantisation {deterministic:.3f} ps rms, "
                 f"total {total:.3f} ps rms")
    lines.append(f"  ngspice cpu {cpu:.0f} s, plot {plot}")
    for line in lines:
        print(line, file=out)
    return dict(jitter_ps=total, shares_ps=shares, shares_pct=percent, random_ps=random,
                quantisation_ps=deterministic, dco_dbc_1mhz=dbc_1mhz, plot=str(plot), cpu_s=cpu, lines=lines)


def plot_sources(path, frequency, densities, dco_free, sequence_frequency, sequence_density):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def dbc(timing):
        return 10 * np.log10(np.maximum(timing * (2 * math.pi * OUT_HZ) ** 2 / 2, 1e-30))

    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = sum(densities.values())
    axes.semilogx(frequency, dbc(total), color="0.75", lw=4, label="random total")
    for name, value in densities.items():
        axes.semilogx(frequency, dbc(value), label=f"{name} (estimate)")
    inside = (sequence_frequency >= BAND_HZ[0]) & (sequence_frequency <= BAND_HZ[1])
    axes.semilogx(sequence_frequency[inside], dbc(sequence_density[inside]), lw=0.6, alpha=0.7,
                  label="quantisation (phase-error sequence)")
    axes.semilogx(frequency, dbc(dco_free), "k--", lw=0.8, label="dco free-running, divided by 3")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    axes.set_title(f"jitter budget {corner}: schematic DCO, estimate from simulated sensitivities and device noise",
                   fontsize=8)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at 1.0 GHz (dBc/Hz)")
    axes.set_xlim(*BAND_HZ)
    axes.set_ylim(bottom=-200)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


# command

STAND_IN = {
    # corner: fine gain (Hz a code), mean TDC step (ps); stand-ins until the model hands its fitted values
    "tt": (125e3, 6.34),
    "slow": (125e3, 7.77),
    "fast": (125e3, 5.10),
}


def find_codes(folder, header, netlist):
    from measure import dco
    found = dco.find_codes(Path(folder) / "codes", header, netlist)
    return found["coarse"], found["fine"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--errors", help="locked phase-error sequence, one value in ps a line")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR/noise)")
    args = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set", file=sys.stderr)
        return 2
    folder = Path(args.folder or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise")
    fine_hz, tdc_step_ps = STAND_IN.get(corner, STAND_IN["tt"])
    try:
        require_tools()
        if args.errors:
            try:
                errors = np.loadtxt(args.errors, ndmin=1)
            except (OSError, ValueError) as error:
                raise MeasureError(f"cannot read {args.errors}: {error}") from error
            if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
                raise MeasureError(f"{args.errors} holds no single column of finite values")
        else:
            errors = locked_loop(5000, fine_hz, tdc_step_ps, residual=0.37)
            print("noise: STAND-IN phase-error sequence from the discrete-time loop, not from the model",
                  file=sys.stderr)
        if args.coarse is None or args.fine is None:
            coarse, fine = find_codes(folder, header, netlist)
        else:
            coarse, fine = args.coarse, args.fine
        result = budget(header, netlist, folder, coarse=coarse, fine=fine, error_ps=errors, fine_hz=fine_hz,
                        tdc_step_ps=tdc_step_ps)
    except MeasureError as error:
        print(f"noise at {corner}: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
