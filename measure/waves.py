"""Waveform reading and edge measurement shared by the benches."""
import math

import numpy as np

from measure.checks import MeasureError

# stop times reach ngspice rounded to six or seven digits, so a whole record can end that much short
SPAN_TOLERANCE = 1e-5
# a run started with uic can leave out time zero and begin at its first step
START_SLACK = 1e-3


def read_wrdata(path, names=None, span=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names (the first is the scale). The scale must rise
    strictly, and with span given as (begin, end) the record must cover it.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a column name repeats in {' '.join(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    scale = data[:, 0]
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not rise strictly over two or more rows")
    if span is not None:
        begin, end = span
        if scale[0] > begin + START_SLACK * (end - begin) or scale[-1] < end - SPAN_TOLERANCE * abs(end):
            raise MeasureError(f"{path}: {header[0]} runs from {scale[0]:g} to {scale[-1]:g}, "
                               f"short of {begin:g} to {end:g}")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
    return columns


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal arrays of two or more points")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, minimum_cycles=4):
    """Mean frequency from the first to the last rising crossing after start."""
    edges = crossings(time, value, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(time, value, level, start=0.0):
    edges = crossings(time, value, level, rising=True)
    return np.diff(edges[edges >= start])


def duty(time, value, level, start=0.0):
    """Mean high time over mean period, between the first and last rising crossings after start."""
    rise = crossings(time, value, level, rising=True)
    fall = crossings(time, value, level, rising=False)
    rise = rise[rise >= start]
    if rise.size < 3:
        raise MeasureError("too few rising crossings for a duty cycle")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasureError("rising and falling crossings do not alternate")
    high = fall - rise[:-1]
    return float(np.sum(high) / (rise[-1] - rise[0]))


def require_finite(name, number):
    if number is None or not math.isfinite(number):
        raise MeasureError(f"{name} is not a finite number")
    return number
