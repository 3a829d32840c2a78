import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import dco
from measure.plan import BENCH, DCO_HZ, FINE_UNITS, ILFD_RATIO, REF_HZ
from measure.session import Pipe
from measure.waves import MeasureError, crossings, read_wrdata

DECK = BENCH / "spur.sp"
CELLS = ("dco", "bias", "dco_buffer", "ilfd", "tap_input")

# the step is fixed, so the trapezoidal warp only scales the carrier and its sidebands alike
STEP = 10e-12
SURVEY_CODE = 63
SURVEY_SETTLE = 3e-9
SURVEY_LENGTH = 7e-9
# nominal band step at 3.0 GHz, enough to land within a few bands of the carrier
BAND_STEP_HZ = 4.3e6
SETTLE_CYCLES = 2
RECORD_CYCLES = 4
FINE_MEAN = FINE_UNITS // 2
DITHER = 1
# a spur in dBc falls by 20 log10(3), 9.54 dB, through an ideal divide by 3
DIVIDER_DB = 20 * math.log10(ILFD_RATIO)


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


def sidebands(time, signal, start, cycles, offset_hz=REF_HZ):
    """Lower and upper sideband at offset_hz from the carrier, in dB against the carrier.

    The record is a whole number of offset periods under a Hann window, and each line is read at exactly the
    carrier plus a multiple of 1/T, where the window puts the other lines at its zeros.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasureError("the record is empty, uneven or not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not increase")
    length = cycles / offset_hz
    stop = start + length
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    points = np.flatnonzero(inside)
    if points.size < 20 * cycles:
        raise MeasureError("too few points in the record")
    frequency = carrier_hz(time, signal, start, stop)
    if not 10 * offset_hz < frequency < 0.2 / np.max(np.diff(time[points])):
        raise MeasureError(f"carrier of {frequency:g} Hz cannot be read against {offset_hz:g} Hz")
    span = time[points]
    window = 0.5 - 0.5 * np.cos(2 * math.pi * (span - start) / length)
    weighted = window * signal[points]

    def line(hz):
        return abs(np.trapezoid(weighted * np.exp(-2j * math.pi * hz * span), span))

    carrier = line(frequency)
    if carrier <= 0:
        raise MeasureError("no carrier in the record")
    lower = 20 * math.log10(max(line(frequency - offset_hz), 1e-30) / carrier)
    upper = 20 * math.log10(max(line(frequency + offset_hz), 1e-30) / carrier)
    return dict(carrier_hz=frequency, lower_dbc=lower, upper_dbc=upper, worst_dbc=max(lower, upper))


def predict_band(survey_hz, target_hz=DCO_HZ, code=SURVEY_CODE):
    """Band nearest target_hz from one measured band, with the band step taken to follow f cubed."""
    slope = 2 * BAND_STEP_HZ / target_hz ** 3
    band = code + (1 / target_hz ** 2 - 1 / survey_hz ** 2) / slope
    return int(min(dco.COARSE_TOP, max(0, round(band))))


def dither(band, cycles, mean=FINE_MEAN, step=DITHER):
    """The fine code alternately up and down by step on every reference cycle, as in lock."""
    return [dco.Segment(band, mean + step * (index % 2 == 0), 1 / REF_HZ, settle=0.0, measured=False)
            for index in range(cycles)]


def save(session, path, stop):
    session.run("let vd = v(dco_p) - v(dco_n)", "let idco = -i(vddco)", f"wrdata {path} vd idco")
    data = read_wrdata(path, ["time", "vd", "idco"])
    if data["time"][-1] < stop:
        raise MeasureError(f"{path}: run ended at {data['time'][-1]:g} s, before {stop:g} s")
    return data


def run_bench(workdir, header, netlist):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd, _ = dco.read_header(header)
    dco.write_includes(workdir, header, netlist, prefix="spur", levels=(), cells=CELLS)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    session = Pipe(DECK, workdir / "ngspice.log", cwd=workdir)
    try:
        # the kick must sit on the operating point, or the slow bias nodes take a step
        output = session.run("op", "print v(dco_p) v(dco_n)")
        levels = re.findall(r"^v\(dco_[pn]\)\s*=\s*(\S+)", output, re.M)
        if len(levels) != 2:
            raise MeasureError("operating point of the tank not found")
        common = (float(levels[0]) + float(levels[1])) / 2
        session.run(f"alterparam kick_cm={common:.4f}", "reset")

        # one band measured, then the band nearest 3.0 GHz
        survey = [dco.Segment(SURVEY_CODE, FINE_MEAN, SURVEY_LENGTH, settle=SURVEY_SETTLE, measured=False)]
        dco.load_codes(session, survey + [dco.Segment(SURVEY_CODE, FINE_MEAN, 1e-9, measured=False)], vdd)
        # the run goes a little past the record, so the carrier has a crossing beyond each end
        total = SURVEY_LENGTH + (SETTLE_CYCLES + RECORD_CYCLES) / REF_HZ + 0.5e-9
        session.run(f"stop when time > {SURVEY_LENGTH:g}", f"tran {STEP:g} {total + 1e-9:g} 0 {STEP:g}")
        data = save(session, workdir / "survey.dat", SURVEY_LENGTH)
        survey_hz = carrier_hz(data["time"], data["vd"], SURVEY_SETTLE, SURVEY_LENGTH - 0.5e-9)
        band = predict_band(survey_hz)

        # fine code dithered from the jump on, the record after the settling cycles
        segments = survey + dither(band, SETTLE_CYCLES + RECORD_CYCLES + 1)
        dco.load_codes(session, segments, vdd)
        session.run("delete all", f"stop when time > {total:g}", "resume")
        data = save(session, workdir / "record.dat", total)
    finally:
        session.close()

    start = SURVEY_LENGTH + SETTLE_CYCLES / REF_HZ
    result = sidebands(data["time"], data["vd"], start, RECORD_CYCLES)
    half = sidebands(data["time"], data["vd"], start, RECORD_CYCLES // 2, offset_hz=REF_HZ / 2)
    inside = data["time"] >= start
    result.update(band=band, survey_hz=survey_hz, half_dbc=half["worst_dbc"],
                  swing=0.5 * float(np.ptp(data["vd"][inside])),
                  power=vdd * float(np.mean(data["idco"][inside])))
    return result


def main():
    try:
        workdir, header, netlist, corner = environment()
        result = run_bench(workdir, header, netlist)
    except MeasureError as error:
        print(f"spur bench: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spur at {corner}: band {result['band']} from {result['survey_hz'] / 1e9:.4f} GHz on band {SURVEY_CODE}, "
          f"fine code {FINE_MEAN} and {FINE_MEAN + DITHER} alternating every reference cycle", file=sys.stderr)
    print(f"ref_spur_dbc = {result['worst_dbc'] - DIVIDER_DB:.2f}")
    print(f"dco_spur_dbc = {result['worst_dbc']:.2f}")
    print(f"dco_spur_lower_dbc = {result['lower_dbc']:.2f}")
    print(f"dco_spur_upper_dbc = {result['upper_dbc']:.2f}")
    print(f"dco_half_spur_dbc = {result['half_dbc']:.2f}")
    print(f"carrier_ghz = {result['carrier_hz'] / 1e9:.5f}")
    print(f"swing_v = {result['swing']:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
