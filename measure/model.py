"""Phase error and lock of the behavioural loop, read from its ngspice VCD dump."""
import argparse
import sys

import numpy as np

from measure.waves import MeasureError

REFERENCE_PERIOD = 10e-9
TDC_STEP = 8e-12
LOCK_LIMIT_STEPS = 1.5
SETTLED_CYCLES = 50


def read_vcd(path):
    """One-bit wires of an eprvcd dump as {name: (times, values)}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if "$enddefinitions" not in text:
        raise MeasureError(f"{path}: no VCD header")
    head, body = text.split("$enddefinitions", 1)

    scale = 1e-15
    words = head.split()
    if "$timescale" in words:
        index = words.index("$timescale")
        scale = _timescale(" ".join(words[index + 1:index + 3]).replace("$end", ""))
    codes = {}
    for index, word in enumerate(words):
        if word == "$var":
            if index + 4 >= len(words) or words[index + 2] != "1":
                raise MeasureError(f"{path}: only one-bit wires are read")
            codes[words[index + 3]] = words[index + 4]

    changes = {name: ([], []) for name in codes.values()}
    time = 0.0
    for token in body.split()[1:]:
        if token.startswith("#"):
            try:
                time = int(token[1:]) * scale
            except ValueError as error:
                raise MeasureError(f"{path}: bad time {token}") from error
        elif token[0] in "01xXzZ" and token[1:] in codes:
            times, values = changes[codes[token[1:]]]
            times.append(time)
            values.append(1 if token[0] == "1" else 0)
        elif token.startswith("$"):
            continue
        else:
            raise MeasureError(f"{path}: unreadable token {token}")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def _timescale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = text.strip()
    number = text.rstrip("munpfs ")
    unit = text[len(number):].strip()
    if unit not in units:
        raise MeasureError(f"unknown VCD timescale {text}")
    return float(number or 1) * units[unit]


def rising(wire):
    times, values = wire
    previous = np.concatenate(([1], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def signal(waves, name):
    if name not in waves:
        raise MeasureError(f"no wire {name} in the dump (has {', '.join(sorted(waves))})")
    return waves[name]


def phase_errors(reference, feedback, start=0.0, period=REFERENCE_PERIOD):
    """t(fb) - t(ref) for every reference edge after start, paired with the nearest feedback edge.

    A reference edge with no feedback edge within half a period (a slip) gets nan.
    """
    reference = reference[reference >= start]
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or feedback edges after the start")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    if feedback.size == 1:
        nearest = np.full_like(reference, feedback[0])
    error = nearest - reference
    error[np.abs(error) > period / 2] = np.nan
    return reference, error


def settle(waves, step=TDC_STEP, cycles=SETTLED_CYCLES, period=REFERENCE_PERIOD):
    reference = rising(signal(waves, "ref_clk"))
    feedback = rising(signal(waves, "fb"))
    restart_times, restart_values = signal(waves, "restart")
    locked_times, locked_values = signal(waves, "locked")

    released = restart_times[restart_values == 0]
    start = released[-1] if released.size else 0.0
    first = feedback[feedback > start]
    if first.size == 0:
        raise MeasureError("no feedback edge after the chain restart")
    edges, error = phase_errors(reference, feedback, first[0] - period / 2, period)
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} cycles after the restart, {cycles + 1} needed")

    window = (edges[-cycles - 1] - period / 2, edges[-1] - period / 2)
    counted = np.count_nonzero((feedback >= window[0]) & (feedback < window[1]))
    flag = int(locked_values[-1]) if locked_values.size else 0
    rises = locked_times[locked_values == 1]
    last = error[-cycles:]
    if np.all(np.isnan(last)):
        raise MeasureError(f"no feedback edge near any of the last {cycles} reference edges")
    held = np.all(np.abs(last) <= LOCK_LIMIT_STEPS * step)
    locked = flag == 1 and counted == cycles and held
    return {
        "edges": edges,
        "error": error,
        "locked": int(locked),
        "lock_flag": flag,
        "lock_flag_time": float(rises[-1]) if flag else float("nan"),
        "feedback_count": int(counted),
        "settled_max": float(np.nanmax(np.abs(last))),
        "settled_rms": float(np.sqrt(np.nanmean(last ** 2))),
    }


def write_errors(path, result, step=TDC_STEP):
    with open(path, "w") as handle:
        handle.write("cycle ref_time_s error_s error_steps\n")
        for cycle, (edge, error) in enumerate(zip(result["edges"], result["error"])):
            handle.write(f"{cycle} {edge:.6e} {error:.4e} {error / step:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock and phase error of the behavioural loop")
    parser.add_argument("vcd")
    parser.add_argument("errors", help="per-cycle phase error file to write")
    parser.add_argument("--step", type=float, default=TDC_STEP)
    args = parser.parse_args(argv)
    try:
        result = settle(read_vcd(args.vcd), step=args.step)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    write_errors(args.errors, result, step=args.step)
    print(f"locked = {result['locked']}")
    print(f"lock_flag = {result['lock_flag']}")
    print(f"lock_flag_time_us = {result['lock_flag_time'] * 1e6:.4f}")
    print(f"feedback_count = {result['feedback_count']}")
    print(f"settled_error_max_ps = {result['settled_max'] * 1e12:.2f}")
    print(f"settled_error_rms_ps = {result['settled_rms'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
