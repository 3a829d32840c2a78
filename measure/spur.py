import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import dco
from measure.plan import BENCH, DCO_HZ, FINE_UNITS, ILFD_RATIO, REF_HZ, REF_PERIOD
from measure.session import Pipe
from measure.checks import require_tools
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "spur.sp"
BLOCKS_DECK = BENCH / "spur_blocks.sp"
CELLS = ("dco", "bias", "dco_buffer", "ilfd", "tap_input",
         "ref_buffer", "tdc", "chain_sync", "tspc_div2", "tspc_div2_flop", "tspc_div5")
LEVELS = ("chain", "ilfd")
REPLAY_FILE = "spur_blocks.txt"

# the step is fixed, so the trapezoidal warp only scales the carrier and its sidebands alike
STEP = 10e-12
SURVEY_CODE = 63
SURVEY_SETTLE = 3e-9
SURVEY_LENGTH = 7e-9
# the second band sits after a jump that switches many units off, whose drag is about 1 MHz after 8 ns
SECOND_SETTLE = 8e-9
SECOND_LENGTH = 12e-9
# nominal band step at 3.0 GHz, enough to land within a few bands of the carrier
BAND_STEP_HZ = 4.3e6
SETTLE_CYCLES = 2
RECORD_CYCLES = 20
HELD_SETTLE_CYCLES = 2
FINE_MEAN = FINE_UNITS // 2
DITHER = 1
TONES_HZ = (50e6, 100e6, 200e6, 300e6, 400e6, 500e6)
# a spur in dBc falls by 20 log10(3), 9.54 dB, through an ideal divide by 3
DIVIDER_DB = 20 * math.log10(ILFD_RATIO)

# blocks run
BLOCKS_LENGTH = 40e-9
BLOCKS_SETTLE = 20e-9
BLOCKS_REF_DELAY = 2e-9
ALIGN_LIMIT = 0.1e-9
# each period is taken from a little before the reference edge, so the edge's own kick is whole
ADVANCE = 1e-9
# the bank drivers follow the logic's flops about 0.3 ns after the buffered reference edge
CLOCK_TO_CODE = 0.3e-9
LOGIC_WATTS = 5e-3
LOGIC_RISE = 0.5e-9
LOGIC_FALL = 2e-9


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_CORNER"])


def carrier_hz(time, signal, start, stop):
    """Cycles counted from start to stop, the fractions at both ends included, over the time between.

    Over a whole number of modulation periods the phase modulation is the same at both ends, so it drops out.
    """
    edges = crossings(time, signal, 0.0)
    if edges.size < 8 or edges[0] > start or edges[-1] < stop:
        raise MeasureError(f"the carrier's {edges.size} cycles do not span {start:g} to {stop:g} s")
    count = np.arange(edges.size, dtype=float)
    return float(np.interp(stop, edges, count) - np.interp(start, edges, count)) / (stop - start)


def lines(time, signal, start, length, offsets=TONES_HZ):
    """Lower and upper line at each offset from the carrier, in dB against the carrier.

    The record must hold a whole number of periods of every offset. Under its Hann window each line is read at
    exactly the carrier plus a multiple of 1/length, where the window puts every other line at its zeros.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasureError("the record is empty, uneven or not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not increase")
    for offset in offsets:
        periods = length * offset
        if periods < 1 or abs(periods - round(periods)) > 1e-6:
            raise MeasureError(f"a record of {length:g} s holds {periods:g} periods of {offset:g} Hz")
    stop = start + length
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    points = np.flatnonzero((time >= start) & (time <= stop))
    if points.size < 20 * length * max(offsets):
        raise MeasureError("too few points in the record")
    frequency = carrier_hz(time, signal, start, stop)
    if not 4 * max(offsets) < frequency < 0.2 / np.max(np.diff(time[points])):
        raise MeasureError(f"carrier of {frequency:g} Hz cannot be read against {max(offsets):g} Hz")
    span = time[points]
    window = 0.5 - 0.5 * np.cos(2 * math.pi * (span - start) / length)
    weighted = window * signal[points]

    def level(hz):
        return abs(np.trapezoid(weighted * np.exp(-2j * math.pi * hz * span), span))

    carrier = level(frequency)
    if carrier <= 0:
        raise MeasureError("no carrier in the record")
    found = {}
    for offset in offsets:
        lower = 20 * math.log10(max(level(frequency - offset), 1e-30) / carrier)
        upper = 20 * math.log10(max(level(frequency + offset), 1e-30) / carrier)
        found[offset] = dict(lower_dbc=lower, upper_dbc=upper, worst_dbc=max(lower, upper))
    return frequency, found


def against_floor(changing, held):
    """Each tone of the changing record beside the floor that the held record reads at the same offset.

    The figure of a tone is the tone where it stands above its floor and the floor otherwise, an upper bound.
    """
    if set(changing) != set(held):
        raise MeasureError("the two records were read at different offsets")
    result = {}
    for offset in sorted(changing):
        tone = changing[offset]["worst_dbc"]
        floor = held[offset]["worst_dbc"]
        below = tone <= floor
        result[offset] = dict(tone_dbc=tone, floor_dbc=floor, below_floor=below,
                              figure_dbc=floor if below else tone)
    return result


def predict_band(survey_hz, target_hz=DCO_HZ, code=SURVEY_CODE):
    """Band nearest target_hz from one measured band, with the band step taken to follow f cubed."""
    slope = 2 * BAND_STEP_HZ / target_hz ** 3
    band = code + (1 / target_hz ** 2 - 1 / survey_hz ** 2) / slope
    return int(min(dco.COARSE_TOP, max(0, round(band))))


def refine_band(first_hz, second_hz, second_band, first_band=SURVEY_CODE, target_hz=DCO_HZ):
    """Band nearest target_hz from two measured bands, with 1 / f squared taken as linear in the band."""
    for hz in (first_hz, second_hz):
        if not (math.isfinite(hz) and hz > 0):
            raise MeasureError(f"band frequency {hz} Hz")
    if second_band == first_band:
        return second_band
    slope = (1 / second_hz ** 2 - 1 / first_hz ** 2) / (second_band - first_band)
    if slope <= 0:
        raise MeasureError(f"band {second_band} at {second_hz:g} Hz is not below band {first_band} at {first_hz:g} Hz")
    band = second_band + (1 / target_hz ** 2 - 1 / second_hz ** 2) / slope
    return int(min(dco.COARSE_TOP, max(0, round(band))))


def dither(band, cycles, mean=FINE_MEAN, step=DITHER):
    """The fine code alternately up and down by step on every reference cycle, as in lock."""
    return [dco.Segment(band, mean + step * (index % 2 == 0), REF_PERIOD, settle=0.0, measured=False)
            for index in range(cycles)]


def alignment(data, vdd, start=BLOCKS_SETTLE, period=REF_PERIOD):
    """Time from the last buffered reference edge to the feedback edge that follows it, within a period."""
    reference = crossings(data["time"], data["reference"], vdd / 2)
    feedback = crossings(data["time"], data["feedback"], vdd / 2)
    reference = reference[reference >= start]
    feedback = feedback[feedback >= start]
    if reference.size < 2 or feedback.size < 2:
        raise MeasureError(f"{reference.size} reference and {feedback.size} feedback edges after {start:g} s")
    return float((feedback[-1] - reference[-1]) % period)


def blocks_period(data, vdd, start=BLOCKS_SETTLE, advance=ADVANCE, period=REF_PERIOD, step=STEP):
    """Supply current of the blocks over the last whole reference period, starting that far ahead of its edge."""
    time = data["time"]
    current = data["current"]
    if time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("the blocks' record is empty, out of order or not finite")
    edges = crossings(time, data["reference"], vdd / 2)
    edges = edges[(edges - advance >= start) & (edges - advance + period <= time[-1])]
    if edges.size == 0:
        raise MeasureError(f"no whole reference period after {start:g} s in the blocks' record")
    phase = np.arange(round(period / step)) * step
    return phase, np.interp(edges[-1] - advance + phase, time, current)


def logic_current(phase, vdd, watts=LOGIC_WATTS, rise=LOGIC_RISE, fall=LOGIC_FALL, period=REF_PERIOD):
    """The logic's charge a cycle drawn as a triangle after the reference edge at phase 0."""
    peak = 2 * watts / vdd * period / (rise + fall)
    phase = np.asarray(phase, dtype=float)
    rising = np.clip(phase / rise, 0.0, 1.0)
    falling = np.clip(1 - (phase - rise) / fall, 0.0, 1.0)
    return peak * np.where(phase < rise, rising, falling) * (phase >= 0)


def replay(phase, current, first_edge, cycles, stop, vdd, advance=ADVANCE, period=REF_PERIOD, step=STEP):
    """Supply current of the blocks and the logic on a time grid, repeated each cycle from that far ahead of
    first_edge for cycles periods and held at its mean elsewhere."""
    phase = np.asarray(phase, dtype=float)
    current = np.asarray(current, dtype=float)
    if phase.size < 10 or phase.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the blocks' period is empty or not finite")
    wave = current + logic_current(phase - advance, vdd)
    mean = float(np.mean(wave))
    time = np.arange(0.0, stop + step / 2, step)
    begin = first_edge - advance
    active = (time >= begin) & (time < begin + cycles * period)
    repeated = np.interp((time - begin) % period, phase, wave, period=period)
    return time, np.where(active, repeated, mean), mean


def read_blocks(path, length=BLOCKS_LENGTH):
    data = read_wrdata(path, ["time", "reference", "feedback", "current"])
    if data["time"][-1] < length:
        raise MeasureError(f"{path}: run ended at {data['time'][-1]:g} s, before {length:g} s")
    return data


def run_blocks(workdir, vdd):
    session = Pipe(BLOCKS_DECK, workdir / "ngspice_blocks.log", cwd=workdir)
    run = f"tran {STEP:g} {BLOCKS_LENGTH:g} 0 {STEP:g}"
    vectors = ["let reference = v(ref_clk)", "let feedback = v(fb_clk)",
               "let current = i(vref_supply) + i(vchain_supply)"]
    try:
        session.run(run, *vectors, "wrdata blocks_first.dat reference feedback current")
        shift = alignment(read_blocks(workdir / "blocks_first.dat"), vdd)

        # the reference is moved so that its edge meets the feedback edge, as in lock
        delay = (BLOCKS_REF_DELAY + shift) % REF_PERIOD
        session.run(f"alterparam ref_delay={delay:.5g}", "reset", run, *vectors,
                    "wrdata blocks.dat reference feedback current")
        data = read_blocks(workdir / "blocks.dat")
    finally:
        session.close()
    offset = alignment(data, vdd)
    if min(offset, REF_PERIOD - offset) > ALIGN_LIMIT:
        raise MeasureError(f"feedback edge {offset * 1e12:.0f} ps after the reference edge once aligned")
    return blocks_period(data, vdd)


def save(session, path, stop):
    session.run("let vd = v(dco_p) - v(dco_n)", "let supply = v(vdd) - v(vss)", "let idco = i(vdco_meter)",
                "let iboard = -i(vboard)", f"wrdata {path} vd supply idco iboard")
    data = read_wrdata(path, ["time", "vd", "supply", "idco", "iboard"])
    if data["time"][-1] < stop:
        raise MeasureError(f"{path}: run ended at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def span_of(data, start, length):
    inside = (data["time"] >= start) & (data["time"] <= start + length)
    if np.count_nonzero(inside) < 100:
        raise MeasureError(f"too few points from {start:g} s")
    return inside


def run_bench(workdir, header, netlist):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, _ = dco.read_header(header)
    dco.write_includes(workdir, header, netlist, prefix="spur", levels=LEVELS, cells=CELLS)

    # two surveys, the code changing from the jump to the chosen band, then held
    jump = SURVEY_LENGTH + SECOND_LENGTH
    first_edge = jump - CLOCK_TO_CODE
    changing_start = first_edge - ADVANCE + SETTLE_CYCLES * REF_PERIOD
    hold_at = jump + (SETTLE_CYCLES + RECORD_CYCLES) * REF_PERIOD
    held_start = hold_at + HELD_SETTLE_CYCLES * REF_PERIOD
    length = RECORD_CYCLES * REF_PERIOD
    # the run goes a little past the record, so the carrier has a crossing beyond its end
    total = held_start + length + 0.5e-9

    phase, current = run_blocks(workdir, vdd)
    time, wave, blocks_mean = replay(phase, current, first_edge, SETTLE_CYCLES + RECORD_CYCLES, total + 1e-9, vdd)
    np.savetxt(workdir / REPLAY_FILE, np.column_stack([time, wave]), fmt="%.6g")

    session = Pipe(DECK, workdir / "ngspice.log", cwd=workdir)
    try:
        # the kick must sit on the operating point, or the slow bias nodes take a step
        output = session.run("op", "print v(dco_p) v(dco_n)")
        levels = re.findall(r"^v\(dco_[pn]\)\s*=\s*(\S+)", output, re.M)
        if len(levels) != 2:
            raise MeasureError("operating point of the tank not found")
        common = (float(levels[0]) + float(levels[1])) / 2
        session.run(f"alterparam kick_cm={common:.4f}", "reset")

        # the replay source would cut trtol to 1, and the fixed step already bounds the error
        session.run("set xtrtol=7")

        # two bands measured, then the band nearest 3.0 GHz
        survey = [dco.Segment(SURVEY_CODE, FINE_MEAN, SURVEY_LENGTH, settle=SURVEY_SETTLE, measured=False)]
        dco.load_codes(session, survey + [dco.Segment(SURVEY_CODE, FINE_MEAN, 1e-9, measured=False)], vdd)
        session.run(f"stop when time > {SURVEY_LENGTH:.12g}", f"tran {STEP:g} {total + 1e-9:g} 0 {STEP:g}")
        data = save(session, workdir / "survey.dat", SURVEY_LENGTH)
        survey_hz = carrier_hz(data["time"], data["vd"], SURVEY_SETTLE, SURVEY_LENGTH - 0.5e-9)
        first_band = predict_band(survey_hz)

        survey.append(dco.Segment(first_band, FINE_MEAN, SECOND_LENGTH, settle=SECOND_SETTLE, measured=False))
        dco.load_codes(session, survey + [dco.Segment(first_band, FINE_MEAN, 1e-9, measured=False)], vdd)
        session.run("delete all", f"stop when time > {jump:.12g}", "resume")
        data = save(session, workdir / "second.dat", jump)
        second_hz = carrier_hz(data["time"], data["vd"], SURVEY_LENGTH + SECOND_SETTLE, jump - 0.5e-9)
        band = refine_band(survey_hz, second_hz, first_band)

        changing = dither(band, SETTLE_CYCLES + RECORD_CYCLES)
        held = [dco.Segment(band, FINE_MEAN, total + 1e-9 - hold_at, settle=0.0, measured=False)]
        dco.load_codes(session, survey + changing + held, vdd)
        session.run("delete all", f"stop when time > {total:.12g}", "resume")
        data = save(session, workdir / "record.dat", total)
    finally:
        session.close()

    changing_hz, changing_lines = lines(data["time"], data["vd"], changing_start, length)
    held_hz, held_lines = lines(data["time"], data["vd"], held_start, length)
    tones = against_floor(changing_lines, held_lines)
    inside = span_of(data, changing_start, length)
    quiet = span_of(data, held_start, length)
    return dict(band=band, survey_hz=survey_hz, first_band=first_band, second_hz=second_hz, carrier_hz=changing_hz, held_hz=held_hz, tones=tones,
                lines=changing_lines, swing=0.5 * float(np.ptp(data["vd"][inside])),
                dco_power=vdd * float(np.mean(data["idco"][inside])),
                supply_power=vdd * float(np.mean(data["iboard"][inside])),
                ripple=float(np.ptp(data["supply"][inside])), held_ripple=float(np.ptp(data["supply"][quiet])),
                blocks_current=blocks_mean)


def main():
    try:
        require_tools()
        workdir, header, netlist, corner = environment()
        result = run_bench(workdir, header, netlist)
    except MeasureError as error:
        print(f"spur bench: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spur at {corner}: band {result['band']} from {result['survey_hz'] / 1e9:.4f} GHz on band {SURVEY_CODE} "
          f"and {result['second_hz'] / 1e9:.4f} GHz on band {result['first_band']}, "
          f"fine code {FINE_MEAN} and {FINE_MEAN + DITHER} alternating every reference cycle, "
          f"then held at {FINE_MEAN}", file=sys.stderr)
    tones = result["tones"]
    reference = tones[REF_HZ]
    print(f"ref_spur_dbc = {reference['figure_dbc'] - DIVIDER_DB:.2f}")
    print(f"ref_floor_dbc = {reference['floor_dbc'] - DIVIDER_DB:.2f}")
    print(f"ref_spur_below_floor = {int(reference['below_floor'])}")
    for offset, tone in tones.items():
        name = f"{round(offset / 1e6):03d}"
        print(f"tone_{name}_dbc = {tone['tone_dbc'] - DIVIDER_DB:.2f}")
        print(f"floor_{name}_dbc = {tone['floor_dbc'] - DIVIDER_DB:.2f}")
        print(f"tone_{name}_below_floor = {int(tone['below_floor'])}")
    print(f"dco_spur_lower_dbc = {result['lines'][REF_HZ]['lower_dbc']:.2f}")
    print(f"dco_spur_upper_dbc = {result['lines'][REF_HZ]['upper_dbc']:.2f}")
    print(f"carrier_ghz = {result['carrier_hz'] / 1e9:.5f}")
    print(f"held_carrier_ghz = {result['held_hz'] / 1e9:.5f}")
    print(f"swing_v = {result['swing']:.3f}")
    print(f"power_mw = {result['dco_power'] * 1e3:.3f}")
    print(f"supply_power_mw = {result['supply_power'] * 1e3:.3f}")
    print(f"blocks_current_ma = {result['blocks_current'] * 1e3:.3f}")
    print(f"supply_ripple_mv = {result['ripple'] * 1e3:.1f}")
    print(f"held_supply_ripple_mv = {result['held_ripple'] * 1e3:.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
