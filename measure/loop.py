"""Closed transistor loop from preset codes: the loop bench."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.dco import STEP as TIME_STEP_MAX
from measure.waves import MeasureError, crossings, read_wrdata

REF_PERIOD = 10e-9
REF_EDGE = 250e-12          # 0 to 100 %, 200 ps from 10 to 90 %
REF_START = 5e-9
RESET_RELEASE = 22e-9       # oscillators settle over two reference cycles first
PHASE_ERROR = 60e-12        # feedback late at the first compared edge
CYCLES = 120
LOCK_WINDOW = 50
LOCK_ERROR_HALF = 3         # 1.5 TDC steps in half steps
COMPARE_EDGE = 7            # reference edge after rst_n rises whose comparison the filter uses first
RESTART_EDGE = 6
LOGIC_WIRE = 40e-15         # 200 um from the logic to the banks

TRACE = re.compile(r"loop_trace (\d+) (\d) (-?\d+) (\d+) (\d)")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted|run simulation\(s\) aborted",
                     re.I | re.M)
FIGURE = re.compile(r"^\s*(power_supply_a)\s*=\s*(\S+)", re.M)


def reference_edges(count, shift_from=None, shift=0.0):
    """Rising edge times of the reference source, those from index shift_from on moved by shift."""
    times = REF_START + REF_PERIOD * np.arange(count)
    if shift_from is not None:
        times[shift_from:] += shift
    return times


def reference_pwl(edges, stop, vdd):
    points = [(0.0, 0.0)]
    half = REF_PERIOD / 2
    for rise in edges[edges + half + REF_EDGE < stop]:
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + half, vdd), (rise + half + REF_EDGE, 0.0)]
    points.append((stop, 0.0))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise MeasureError("reference edges overlap")
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(root, header, netlist, vdd, codes, edges, stop, voltages):
    fine_nodes = " ".join(f"f{index}" for index in range(63, -1, -1))
    rail = {0: "lo", 1: "hi"}
    presets = [rail[bit] for bit in reversed(bits(codes["ilfd"], 3))]
    presets += [rail[bit] for bit in reversed(bits(codes["coarse"], 7))]
    presets += [rail[bit] for bit in reversed(bits(codes["fine"], 7))]
    q_nodes = " ".join(f"q{index}" for index in range(15, -1, -1))
    wires = "\n".join(f"cwire_f{index} f{index} 0 {LOGIC_WIRE:g}" for index in range(64))
    wires += "\n" + "\n".join(f"cwire_c{index} c{index} 0 {LOGIC_WIRE:g}" for index in range(7))
    wires += "\n" + "\n".join(f"cwire_k{index} k{index} 0 {LOGIC_WIRE:g}" for index in range(3))
    ic = "\n".join(f".ic v({node})={value:.6g}" for node, value in voltages.items())
    return f"""fourclk transistor loop
.include {header}
.include {netlist}
.include {root}/spice/chain.spice
.include {root}/spice/tap.spice
.include {root}/spice/fourclk_analog.spice

vdd vdd 0 {vdd}
vobserve vobs 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrst rst_a 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 200e-12:g} {vdd})

* reference, 50 ohm source and pad
vref ref_source 0 pwl({reference_pwl(edges, stop, vdd)})
rref ref_source ref_in 50
cpad ref_in 0 300f

{analog_instance()}

* serializer clock input
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f

* logic
ain [rst_a {" ".join(presets)} sign {q_nodes} ref_clk]
+ [rst_n pi2 pi1 pi0 pc6 pc5 pc4 pc3 pc2 pc1 pc0 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ d_sign d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ref_clk]
+ logic_adc
alogic [rst_n pi2 pi1 pi0 pc6 pc5 pc4 pc3 pc2 pc1 pc0 pf6 pf5 pf4 pf3 pf2 pf1 pf0
+ d_sign d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ref_clk]
+ [d_locked d_restart d_k2 d_k1 d_k0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 {" ".join(f"d_f{i}" for i in range(63, -1, -1))}]
+ fourclk_logic
aout [d_locked d_restart d_k2 d_k1 d_k0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 {" ".join(f"d_f{i}" for i in range(63, -1, -1))}]
+ [locked restart k2 k1 k0 c6 c5 c4 c3 c2 c1 c0 {fine_nodes}]
+ logic_dac
{wires}
xobserve locked locked_seen vobs 0 bank_driver

.model logic_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
.model logic_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f t_rise=50p t_fall=50p
.model fourclk_logic d_cosim simulation="{root}/build/cosim/fourclk_cosim.so" delay=200p

{ic}
.options method=trap
.tran 2p {stop:g} 0 {TIME_STEP_MAX:g} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_edges.dat v(ref_clk) v(fb_clk) v(locked)
let power_supply_a = -1
meas tran power_supply_a avg i(vdd) from={max(stop - LOCK_WINDOW * REF_PERIOD, 0):g} to={stop:g}
print power_supply_a
rusage totaltime
.endc
.end
"""


def analog_instance():
    fine = "\n".join("+ " + " ".join(f"f{index}" for index in range(start, start + 32)) for start in (0, 32))
    return f"""xana vdd 0 ref_in clk_out_p clk_out_n c0 c1 c2 c3 c4 c5 c6
{fine}
+ k0 k1 k2 restart ref_clk fb_clk tap_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign fourclk_analog"""


def operating_point_deck(root, header, netlist, vdd, codes):
    """The analog part alone at its preset codes with the chain held, for the loop's starting voltages."""
    level = {0: 0.0, 1: vdd}
    sources = [f"vfine{index} f{index} 0 {level[int(index < codes['fine'])]:g}" for index in range(64)]
    sources += [f"vcoarse{index} c{index} 0 {level[bit]:g}" for index, bit in enumerate(bits(codes["coarse"], 7))]
    sources += [f"vcode{index} k{index} 0 {level[bit]:g}" for index, bit in enumerate(bits(codes["ilfd"], 3))]
    sources = "\n".join(sources)
    return f"""fourclk analog operating point
.include {header}
.include {netlist}
.include {root}/spice/chain.spice
.include {root}/spice/tap.spice
.include {root}/spice/fourclk_analog.spice

vdd vdd 0 {vdd}
vref ref_source 0 0
rref ref_source ref_in 50
vrestart restart 0 {vdd}
{sources}
{analog_instance()}
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f

.control
set num_threads=1
op
print all > operating_point.txt
.endc
.end
"""


def starting_voltages(path, tanks):
    """Node voltages from the operating point, with the tanks moved apart."""
    voltages = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, _, value = line.partition("=")
        name = name.strip()
        if "#" in name or not name:
            continue
        try:
            voltages[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
    for positive, negative, swing in tanks:
        for node in (positive, negative):
            if f"xana.{node}" not in voltages:
                raise MeasureError(f"{path}: no operating point for {node}")
        middle = (voltages[f"xana.{positive}"] + voltages[f"xana.{negative}"]) / 2
        voltages[f"xana.{positive}"] = middle + swing / 2
        voltages[f"xana.{negative}"] = middle - swing / 2
    return voltages


def run_deck(path, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(text):
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode}); see {log}")
    return text


def read_trace(text):
    rows = [tuple(int(group) for group in match.groups()) for match in TRACE.finditer(text)]
    if not rows:
        raise MeasureError("the logic printed no loop_trace line")
    cycles = [row[0] for row in rows]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise MeasureError("loop_trace cycles are not consecutive")
    return np.array(rows, dtype=int)


def first_released(trace):
    released = np.nonzero(trace[:, 1] == 1)[0]
    if released.size == 0:
        raise MeasureError("rst_n never rose in the trace")
    return int(released[0])


def compared_edges(ref_rises, fb_rises, trace):
    """Reference edge compared first after the restart, and the feedback edge it meets."""
    start = first_released(trace)
    restart_index = start + RESTART_EDGE - 1
    compare_index = start + COMPARE_EDGE - 1
    if compare_index >= ref_rises.size:
        raise MeasureError("the run ends before the first compared reference edge")
    later = fb_rises[fb_rises > ref_rises[restart_index]]
    if later.size == 0:
        raise MeasureError("no feedback edge after the restart")
    return compare_index, float(ref_rises[compare_index]), float(later[0])


def phase_errors(ref_rises, fb_rises):
    """Feedback minus reference time at each reference edge, from the nearest feedback edge."""
    if fb_rises.size == 0:
        raise MeasureError("no feedback edges")
    nearest = np.searchsorted(fb_rises, ref_rises)
    errors = []
    for position, rise in zip(nearest, ref_rises):
        candidates = fb_rises[max(position - 1, 0):position + 1]
        errors.append(float(candidates[np.argmin(np.abs(candidates - rise))] - rise))
    return np.array(errors)


def judge(trace, ref_rises, fb_rises, window=LOCK_WINDOW):
    """loop.locked: lock flag high at the end, error within 1.5 steps over the window, equal edge counts."""
    if trace.shape[0] < window + 1 or ref_rises.size < window + 1:
        raise MeasureError(f"fewer than {window + 1} reference cycles")
    last = trace[-window:]
    error_held = bool(np.all(np.abs(last[:, 2]) <= LOCK_ERROR_HALF))
    flag = bool(last[-1, 4] == 1)
    begin, end = ref_rises[-window - 1], ref_rises[-1]
    reference_count = window
    feedback_count = int(np.count_nonzero((fb_rises > begin) & (fb_rises <= end)))
    counts_equal = feedback_count == reference_count
    return {
        "locked": int(error_held and flag and counts_equal),
        "error_held": error_held,
        "flag": flag,
        "feedback_count": feedback_count,
        "reference_count": reference_count,
    }


def lock_cycle(trace):
    """First trace index with the lock flag high, counted from the compared edge, or -1."""
    high = np.nonzero(trace[:, 4] == 1)[0]
    return int(high[0]) if high.size else -1


def edges_of(path, vdd):
    data = read_wrdata(path, ["v(ref_clk)", "v(fb_clk)"])
    time = data["time"]
    return (crossings(time, data["v(ref_clk)"], vdd / 2, True),
            crossings(time, data["v(fb_clk)"], vdd / 2, True))


def plot(path, trace, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    cycles = np.arange(len(errors))
    upper.plot(cycles, np.array(errors) * 1e12, ".-", markersize=3)
    upper.set_ylabel("fb - ref (ps)")
    upper.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.step(trace[:, 0] - trace[0, 0], trace[:, 3], where="post", label="fine code")
    lower.step(trace[:, 0] - trace[0, 0], trace[:, 4] * 10, where="post", label="locked x 10")
    lower.set_xlabel("reference cycle")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def find_codes(folder, header, netlist):
    from measure import dco, ilfd

    dco_codes = dco.find_codes(folder / "dco_codes", header, netlist, target_hz=3.0e9)
    ilfd_code = ilfd.find_code(folder / "ilfd_code", header, netlist, input_hz=3.0e9)
    return {"coarse": int(dco_codes["coarse"]), "fine": int(dco_codes["fine"]), "ilfd": int(ilfd_code),
            "dco_hz": float(dco_codes["freq_hz"])}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# differential start of each tank, about its settled swing
TANKS = [("dco_p", "dco_n", 0.8), ("ilfd_p", "ilfd_n", 0.6)]


def run_loop(folder, header, netlist, vdd, corner, codes, root):
    """Operating point, phase probe and the whole transistor loop; returns the figures."""
    figures = {}
    started = cpu_seconds()

    # starting voltages from the analog part at its codes
    settle = folder / "loop_operating_point"
    settle.mkdir(exist_ok=True)
    (settle / "op.cir").write_text(operating_point_deck(root, header, netlist, vdd, codes))
    run_deck(settle / "op.cir", settle / "op.log")
    voltages = starting_voltages(settle / "operating_point.txt", TANKS)

    # short run to find where the first compared feedback edge falls
    total_edges = int((RESET_RELEASE - REF_START) / REF_PERIOD) + COMPARE_EDGE + CYCLES + 4
    edges = reference_edges(total_edges)
    probe_stop = RESET_RELEASE + (COMPARE_EDGE + 1.5) * REF_PERIOD
    probe = folder / "loop_probe"
    probe.mkdir(exist_ok=True)
    (probe / "loop.cir").write_text(deck(root, header, netlist, vdd, codes, edges, probe_stop, voltages))
    text = run_deck(probe / "loop.cir", probe / "loop.log")
    ref_rises, fb_rises = edges_of(probe / "loop_edges.dat", vdd)
    trace = read_trace(text)
    compare_index, ref_time, fb_time = compared_edges(ref_rises, fb_rises, trace)
    shift = fb_time - ref_time - PHASE_ERROR
    source_index = int(np.argmin(np.abs(edges - ref_time)))
    figures["probe_phase_ps"] = f"{(fb_time - ref_time) * 1e12:.1f}"

    # whole run with the reference moved so that the first compared edge sees the phase error
    edges = reference_edges(total_edges, shift_from=source_index, shift=shift)
    stop = float(edges[source_index] + CYCLES * REF_PERIOD + 2e-9)
    run = folder / "loop_run"
    run.mkdir(exist_ok=True)
    (run / "loop.cir").write_text(deck(root, header, netlist, vdd, codes, edges, stop, voltages))
    text = run_deck(run / "loop.cir", run / "loop.log")
    ref_rises, fb_rises = edges_of(run / "loop_edges.dat", vdd)
    trace = read_trace(text)
    start = first_released(trace) + COMPARE_EDGE - 1
    trace = trace[start:]
    ref_rises = ref_rises[start:start + trace.shape[0]]
    errors = phase_errors(ref_rises, fb_rises)
    verdict = judge(trace, ref_rises, fb_rises)
    match = FIGURE.search(text)
    if not match or float(match.group(2)) >= 0:
        raise MeasureError("the supply current was not measured")
    supply = float(match.group(2))
    np.savetxt(folder / "loop_phase_error.txt", np.column_stack([trace, errors * 1e12]),
               fmt="%d %d %d %d %d %.2f", header="cycle rst_n error_half fine locked fb_minus_ref_ps")
    plot(folder / "lock_transient.png", trace, errors,
         f"transistor loop, {corner}: locked = {verdict['locked']} (schematic)")

    figures.update({
        "locked": verdict["locked"],
        "power_mw": f"{-supply * vdd * 1e3:.3f}",
        "first_error_ps": f"{errors[0] * 1e12:.1f}",
        "final_error_ps": f"{errors[-1] * 1e12:.1f}",
        "lock_cycle": lock_cycle(trace),
        "feedback_count": verdict["feedback_count"],
        "final_fine_code": int(trace[-1, 3]),
        "loop_cpu_s": f"{cpu_seconds() - started:.0f}",
    })
    return figures


def main():
    folder, header, netlist, vdd, corner = environment()
    root = Path.cwd()
    if not (root / "build/cosim/fourclk_cosim.so").is_file():
        raise MeasureError("build/cosim/fourclk_cosim.so is missing: run make first")
    codes = find_codes(folder, header, netlist)
    print(f"coarse_code = {codes['coarse']}")
    print(f"fine_preset = {codes['fine']}")
    print(f"ilfd_code = {codes['ilfd']}")
    print(f"preset_dco_ghz = {codes['dco_hz'] / 1e9:.6f}")
    print(f"codes_cpu_s = {cpu_seconds():.0f}")
    for name, value in run_loop(folder, header, netlist, vdd, corner, codes, root).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
