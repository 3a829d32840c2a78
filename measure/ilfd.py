import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from measure.waves import MeasureError, crossings, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHAIN = ROOT / "spice" / "chain.spice"
CODES = range(8)

# DCO stand-in: 0.45 V a side behind 200 ohm, about the tank's own impedance at resonance
SOURCE_AMPLITUDE = 0.45
SOURCE_OHMS = 200.0
TANK_IC = (1.3, 0.5)

# 51 steps a cycle of the 3 GHz input
STEP = 6.5e-12
SETTLE = 30e-9
WINDOW = 30e-9
# 0.012 output cycles over 30 ns refuses any beat above 0.4 MHz at the output
PHASE_LIMIT = 0.012

EDGE_STEP = 40e6
EDGE_RESOLUTION = 5e6
EDGE_REACH = 0.15


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def deck(header, netlist, data, vdd, input_hz, code, stop, amplitude=SOURCE_AMPLITUDE, phases=2, chain=CHAIN):
    k0, k1, k2 = (bit * vdd for bit in bits(code))
    injn = "bufn" if phases == 2 else "bufp"
    return f"""ilfd bench
.include {header}
.include {netlist}
.include {chain}

vsupply vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
xbias vdd 0 vbn vbp bias

* dco tank stand-in
vsourcep sourcep 0 sin({vdd / 2} {amplitude} {input_hz} 0 0 0)
vsourcen sourcen 0 sin({vdd / 2} {amplitude} {input_hz} 0 0 180)
rsourcep sourcep inp {SOURCE_OHMS}
rsourcen sourcen inn {SOURCE_OHMS}

vk0 k0 0 {k0}
vk1 k1 0 {k1}
vk2 k2 0 {k2}

xbuffer vdd_buffer 0 inp inn bufp bufn dco_buffer
xilfd vdd_ilfd 0 vbn vbp bufp {injn} k0 k1 k2 outp outn ilfd

* next stages
xout vdd 0 vbn outp outn clk_out_p clk_out_n fb_out out_buffer
cloadp clk_out_p 0 50f
cloadn clk_out_n 0 50f
vrestart restart 0 0
xchain vdd 0 fb_out restart fb_clk chain

.ic v(outp)={TANK_IC[0]} v(outn)={TANK_IC[1]}
.options method=trap
.control
set num_threads=1
tran {STEP} {stop}
set wr_singlescale
set wr_vecnames
wrdata {data} v(outp) v(outn) v(sourcep) v(sourcen) i(vilfd) i(vbuffer)
rusage totalcputime
quit
.endc
.end
"""


def simulate(folder, name, text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace").lower()
    failed = result.returncode != 0 or not data.exists()
    if failed or any(mark in output for mark in ("fatal", "no such vector", "timestep too small")):
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    return read_wrdata(data, ["v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)"])


def phase_drift(time, output, source, start, window):
    """Output edges against the input's third subharmonic, in output cycles, after start.

    Each output rising edge is placed on the input's cycle count by interpolation; for an
    exact division by 3 the count divided by 3, less the edge index, stays constant.
    """
    inputs = crossings(time, source, 0.0, rising=True)
    outputs = crossings(time, output, 0.0, rising=True)
    stop = start + window
    if inputs.size < 2 or inputs[0] > start or inputs[-1] < stop:
        raise MeasureError("input edges do not cover the window")
    outputs = outputs[(outputs >= start) & (outputs <= stop)]
    expected = window * (inputs.size - 1) / (inputs[-1] - inputs[0]) / 3.0
    if outputs.size < max(4, 0.5 * expected):
        return None
    count = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float)) / 3.0
    offset = count - np.arange(outputs.size)
    return offset - offset[0]


def divides_by_three(time, output, source, start=SETTLE, window=WINDOW, limit=PHASE_LIMIT):
    drift = phase_drift(time, output, source, start, window)
    return drift is not None and float(np.ptp(drift)) < limit


def lock_time(time, output, source, limit=PHASE_LIMIT, tail=20e-9):
    """First time after which every output edge stays within limit of the final phase."""
    inputs = crossings(time, source, 0.0, rising=True)
    if inputs.size < 2:
        raise MeasureError("no input edges")
    start, stop = inputs[0], inputs[-1]
    drift = phase_drift(time, output, source, start, stop - start)
    if drift is None:
        raise MeasureError("no output to time the lock on")
    edges = crossings(time, output, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    last = drift[edges >= edges[-1] - tail]
    if np.ptp(last) >= limit:
        raise MeasureError("output not locked at the end of the run")
    wrapped = (drift - np.median(last) + 0.5) % 1.0 - 0.5
    outside = np.nonzero(abs(wrapped) >= limit)[0]
    return float(edges[outside[-1] + 1]) if outside.size else float(edges[0])


def judge(columns, start=SETTLE, window=WINDOW):
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    source = columns["v(sourcep)"] - columns["v(sourcen)"]
    return divides_by_three(time, output, source, start, window)


def corner_supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run_point(folder, header, netlist, input_hz, code, phases=2, vdd=None, chain=CHAIN):
    vdd = corner_supply() if vdd is None else vdd
    name = f"code{code}_{input_hz / 1e6:.0f}mhz_{phases}p"
    folder = pathlib.Path(folder)
    text = deck(header, netlist, folder / f"{name}.dat", vdd, input_hz, code, SETTLE + WINDOW + 2e-9, phases=phases, chain=chain)
    return simulate(folder, name, text)


def search_codes(folder, header, netlist, input_hz=3.0e9, phases=2, chain=CHAIN, records=None):
    passing = []
    for code in CODES:
        columns = run_point(folder, header, netlist, input_hz, code, phases, chain=chain)
        passing.append(judge(columns))
        if records is not None:
            records[code] = columns
    return passing


def middle_of_longest_run(passing):
    best_start, best_length, start = None, 0, None
    for index, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = index
        if not ok and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    if best_start is None:
        raise MeasureError("no tank code divides by exactly 3")
    return best_start + (best_length - 1) // 2


def find_code(workdir, header, netlist, input_hz=3.0e9):
    passing = search_codes(workdir, header, netlist, input_hz)
    return middle_of_longest_run(passing)


def find_edge(locks, centre, direction, step=EDGE_STEP, resolution=EDGE_RESOLUTION, reach=EDGE_REACH):
    """Last locking frequency from centre outward; locks(frequency) -> bool."""
    inside = centre
    outside = centre + direction * step
    while locks(outside):
        inside = outside
        outside += direction * step
        if abs(outside - centre) > reach * centre:
            raise MeasureError(f"still locked {reach:.0%} from {centre / 1e9:.3f} GHz")
    while abs(outside - inside) > resolution:
        middle = 0.5 * (inside + outside)
        if locks(middle):
            inside = middle
        else:
            outside = middle
    return inside


def lock_edges(folder, header, netlist, code, centre=3.0e9, phases=2, chain=CHAIN, centre_locks=None):
    def locks(frequency):
        return judge(run_point(folder, header, netlist, frequency, code, phases, chain=chain))

    if not (locks(centre) if centre_locks is None else centre_locks):
        raise MeasureError(f"code {code} does not divide {centre / 1e9:.3f} GHz by exactly 3")
    return find_edge(locks, centre, -1), find_edge(locks, centre, +1)


def free_running(folder, header, netlist, code, chain=CHAIN):
    vdd = corner_supply()
    name = f"free{code}"
    folder = pathlib.Path(folder)
    text = deck(header, netlist, folder / f"{name}.dat", vdd, 3.0e9, code, SETTLE + WINDOW + 2e-9, amplitude=0.0, chain=chain)
    columns = simulate(folder, name, text)
    time = columns["time"]
    edges = crossings(time, columns["v(outp)"] - columns["v(outn)"], 0.0, rising=True)
    edges = edges[edges >= SETTLE]
    if edges.size < 10:
        raise MeasureError(f"code {code} does not oscillate without input")
    return (edges.size - 1) / (edges[-1] - edges[0])


def power(columns, vdd, start=SETTLE):
    time = columns["time"]
    keep = time >= start
    ilfd = -np.trapezoid(columns["i(vilfd)"][keep], time[keep]) / (time[keep][-1] - time[keep][0]) * vdd
    buffer = -np.trapezoid(columns["i(vbuffer)"][keep], time[keep]) / (time[keep][-1] - time[keep][0]) * vdd
    return ilfd, buffer


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ilfd")
    parser.add_argument("--phases", type=int, choices=(1, 2), default=2)
    parser.add_argument("--free-running", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"missing environment {missing}", file=sys.stderr)
        return 2
    vdd = corner_supply()
    try:
        if arguments.free_running:
            for code in CODES:
                print(f"free_ghz_{code} = {free_running(folder / 'free', header, netlist, code) / 1e9:.4f}")
            return 0

        records = {}
        passing = search_codes(folder / "codes", header, netlist, phases=arguments.phases, records=records)
        print("codes passing: " + " ".join(str(int(ok)) for ok in passing), file=sys.stderr)
        code = middle_of_longest_run(passing)
        print(f"code = {code}")

        columns = records[code]
        time = columns["time"]
        print(f"lock_time_ns = {lock_time(time, columns['v(outp)'] - columns['v(outn)'], columns['v(sourcep)'] - columns['v(sourcen)']) * 1e9:.1f}")
        ilfd_watts, buffer_watts = power(columns, vdd)
        print(f"ilfd_power_mw = {ilfd_watts * 1e3:.2f}")
        print(f"buffer_power_mw = {buffer_watts * 1e3:.2f}")

        low, high = lock_edges(folder / "edges", header, netlist, code, phases=arguments.phases, centre_locks=True)
        print(f"lock_low_ghz = {low / 1e9:.4f}")
        print(f"lock_high_ghz = {high / 1e9:.4f}")
    except MeasureError as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_seconds = {child_seconds():.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
