"""Closed transistor loop from preset codes: the loop bench."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.dco import STEP as TIME_STEP_MAX
from measure.waves import MeasureError, crossings, frequency, read_wrdata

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
RESTART_INDEX = 7           # the restart falls on the eighth reference edge of the run
PAUSE = 88.5e-9             # after the first feedback edge, before the first compared reference edge
CHECK_CYCLES = 10
CHECK_PHASE_ERROR = 20e-12  # inside the TDC range, so the correction sign shows at once
TRIM_FROM = 30e-9
TRIM_STOP = 80e-9
TRIM_ROUNDS = 3
FINE_TOP = 60
FINE_BOTTOM = 4
LOGIC_WIRE = 40e-15         # 200 um from the logic to the banks

TRACE = re.compile(r"loop_trace (\d+) (\d) (-?\d+) (\d+) (\d)")
# the pause that aligns the reference prints "run simulation interrupted", which is no failure
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|interrupted due to error|run simulation\(s\) aborted",
                     re.I | re.M)
FIGURE = re.compile(r"^\s*(power_supply_a)\s*=\s*(\S+)", re.M)
ALIGNMENT = re.compile(r"^alignment_start = (\S+)", re.M)


def reference_edges(count):
    """Rising edge times of the reference source up to the restart."""
    return REF_START + REF_PERIOD * np.arange(count)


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


def deck(root, header, netlist, vdd, codes, stop, voltages, phase_error, trim=False):
    """The whole transistor loop. The run pauses after the first feedback edge that follows the
    restart and moves the later reference edges so that the next feedback edge is phase_error late."""
    early = reference_edges(RESTART_INDEX + 1)
    restart_time = float(early[-1])
    fb_period = 30.0 / codes["dco_hz"]
    if trim:
        control = "run\nwrdata loop_dco.dat v(xana.dco_p) v(xana.dco_n)"
    else:
        control = f"""stop when time > {PAUSE:g}
run
let first_feedback = -1
let restart_clock = -1
meas tran first_feedback when v(fb_clk)={vdd / 2:g} rise=1 from={restart_time + 1e-9:g}
meas tran restart_clock when v(ref_clk)={vdd / 2:g} rise=1 from={restart_time - 1e-9:g}
let late_start = first_feedback + {fb_period:.6e} - {phase_error:g} - (restart_clock - {restart_time:g})
if first_feedback < 0 or restart_clock < 0
  let late_start = -1
end
echo "alignment_start = $&late_start"
delete all
alter @vlate[pulse] = [ 0 {vdd} $&late_start {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:g} {REF_PERIOD:g} ]
resume
wrdata loop_edges.dat v(ref_clk) v(fb_clk) v(locked)\nwrdata loop_dco.dat v(xana.dco_p) v(xana.dco_n)
let power_supply_a = -1
meas tran power_supply_a avg i(vdd) from={max(stop - LOCK_WINDOW * REF_PERIOD, PAUSE + 10e-9):g} to={stop:g}
print power_supply_a"""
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

* reference, 50 ohm source and pad; vlate takes over after the restart edge
vref ref_source ref_late pwl({reference_pwl(early, restart_time + REF_PERIOD, vdd)})
vlate ref_late 0 pulse(0 {vdd} 1 {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:g} {REF_PERIOD:g})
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
{control}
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
            "dco_hz": float(dco_codes["freq_hz"]), "fine_step_hz": float(dco_codes["fine_step_hz"])}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# differential start of each tank, about its settled swing
TANKS = [("dco_p", "dco_n", 0.8), ("ilfd_p", "ilfd_n", 0.6)]


def run_loop(folder, header, netlist, vdd, corner, codes, root, cycles=CYCLES, phase_error=PHASE_ERROR):
    """Operating point, then the whole transistor loop for cycles after the first compared edge."""
    started = cpu_seconds()

    # starting voltages from the analog part at its codes
    settle = folder / "loop_operating_point"
    settle.mkdir(exist_ok=True)
    (settle / "op.cir").write_text(operating_point_deck(root, header, netlist, vdd, codes))
    run_deck(settle / "op.cir", settle / "op.log")
    voltages = starting_voltages(settle / "operating_point.txt", TANKS)

    # whole loop
    stop = PAUSE + 10e-9 + cycles * REF_PERIOD + 2e-9
    run = folder / "loop_run"
    run.mkdir(exist_ok=True)
    (run / "loop.cir").write_text(deck(root, header, netlist, vdd, codes, stop, voltages, phase_error))
    text = run_deck(run / "loop.cir", run / "loop.log")
    aligned = ALIGNMENT.search(text)
    if not aligned or float(aligned.group(1)) <= PAUSE:
        raise MeasureError("the first feedback edge after the restart was not found before the pause")
    ref_rises, fb_rises = edges_of(run / "loop_edges.dat", vdd)
    trace = read_trace(text)
    if first_released(trace) + RESTART_EDGE - 1 != RESTART_INDEX:
        raise MeasureError("the restart did not fall on the reference edge the alignment assumes")
    start = RESTART_INDEX + 1
    trace = trace[start:]
    ref_rises = ref_rises[start:start + trace.shape[0]]
    errors = phase_errors(ref_rises, fb_rises)
    match = FIGURE.search(text)
    if not match or float(match.group(2)) >= 0:
        raise MeasureError("the supply current was not measured")
    np.savetxt(folder / f"loop_phase_error_{cycles}.txt", np.column_stack([trace, errors * 1e12]),
               fmt="%d %d %d %d %d %.2f", header="cycle rst_n error_half fine locked fb_minus_ref_ps")
    return {
        "dco_hz": loop_dco_frequency(run / "loop_dco.dat", TRIM_FROM, PAUSE),
        "trace": trace,
        "ref_rises": ref_rises,
        "fb_rises": fb_rises,
        "errors": errors,
        "power_mw": -float(match.group(2)) * vdd * 1e3,
        "cpu_s": cpu_seconds() - started,
    }


def loop_dco_frequency(path, start=TRIM_FROM, stop=None):
    data = read_wrdata(path, ["v(xana.dco_p)", "v(xana.dco_n)"])
    time = data["time"]
    keep = time <= (stop if stop is not None else time[-1])
    return frequency(time[keep], (data["v(xana.dco_p)"] - data["v(xana.dco_n)"])[keep], 0.0, start=start)


def next_preset(codes, measured_hz, target_hz=3.0e9):
    """Fine preset that moves the measured DCO onto the target, or the next band when the bank runs out."""
    step = codes["fine_step_hz"]
    if not step > 0:
        raise MeasureError("the fine step is not positive")
    fine = codes["fine"] + int(round((target_hz - measured_hz) / step))
    coarse = codes["coarse"]
    if fine > FINE_TOP:
        coarse, fine = coarse - 1, 32
    elif fine < FINE_BOTTOM:
        coarse, fine = coarse + 1, 32
    if not 0 <= coarse <= 127:
        raise MeasureError("no band reaches the target")
    return dict(codes, coarse=coarse, fine=fine, dco_hz=measured_hz + (fine - codes["fine"]) * step
                if coarse == codes["coarse"] else target_hz)


def trim(folder, header, netlist, vdd, codes, root, rounds=TRIM_ROUNDS):
    """Fine preset from short runs of the whole loop deck, so that the DCO sees its loop's own loads."""
    for index in range(rounds):
        work = folder / f"loop_trim{index}"
        work.mkdir(exist_ok=True)
        (work / "op.cir").write_text(operating_point_deck(root, header, netlist, vdd, codes))
        run_deck(work / "op.cir", work / "op.log")
        voltages = starting_voltages(work / "operating_point.txt", TANKS)
        (work / "loop.cir").write_text(deck(root, header, netlist, vdd, codes, TRIM_STOP, voltages, 0.0, trim=True))
        run_deck(work / "loop.cir", work / "loop.log")
        measured = loop_dco_frequency(work / "loop_dco.dat")
        following = next_preset(codes, measured)
        if following["coarse"] == codes["coarse"] and abs(following["fine"] - codes["fine"]) <= 1:
            return dict(following, trimmed_hz=measured)
        codes = following
    return dict(codes, trimmed_hz=None)


def check_in_lock(result, preset_fine, cycles=CHECK_CYCLES):
    """Right count and a correction of the right sign over the transistor cycles."""
    trace, ref_rises, fb_rises = result["trace"], result["ref_rises"], result["fb_rises"]
    if trace.shape[0] < cycles or ref_rises.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles} transistor cycles")
    begin, end = ref_rises[0] - REF_PERIOD / 2, ref_rises[cycles - 1] + REF_PERIOD / 2
    feedback = int(np.count_nonzero((fb_rises > begin) & (fb_rises <= end)))
    first_error = int(trace[1, 2])
    moved = int(trace[2, 3]) - int(preset_fine)
    return {
        "count_ok": int(feedback == cycles),
        "feedback_count": feedback,
        "sign_ok": int(first_error != 0 and np.sign(moved) == np.sign(first_error)),
        "first_error_half": first_error,
        "fine_move": moved,
    }


def preset(folder, header, netlist, vdd, root):
    codes = find_codes(folder, header, netlist)
    print(f"bench_coarse_code = {codes['coarse']}")
    print(f"bench_fine_preset = {codes['fine']}")
    print(f"ilfd_code = {codes['ilfd']}")
    codes = trim(folder, header, netlist, vdd, codes, root)
    if codes["trimmed_hz"] is None:
        raise MeasureError("the fine preset did not settle in the trim runs")
    print(f"coarse_code = {codes['coarse']}")
    print(f"fine_preset = {codes['fine']}")
    print(f"trimmed_dco_ghz = {codes['trimmed_hz'] / 1e9:.6f}")
    print(f"preset_cpu_s = {cpu_seconds():.0f}")
    return codes


def main():
    from measure import settle

    folder, header, netlist, vdd, corner = environment()
    root = Path.cwd()
    if not (root / "build/cosim/fourclk_cosim.so").is_file():
        raise MeasureError("build/cosim/fourclk_cosim.so is missing: run make first")
    codes = preset(folder, header, netlist, vdd, root)

    # ten reference cycles on transistors, started in lock
    result = run_loop(folder, header, netlist, vdd, corner, codes, root, CHECK_CYCLES + 2, CHECK_PHASE_ERROR)
    check = check_in_lock(result, codes["fine"])
    plot(folder / "lock_transient.png", result["trace"], result["errors"],
         f"transistor loop, {corner}, {CHECK_CYCLES} cycles from lock (schematic)")
    print(f"transistor_dco_ghz = {result['dco_hz'] / 1e9:.6f}")
    print(f"transistor_count_ok = {check['count_ok']}")
    print(f"transistor_feedback_count = {check['feedback_count']}")
    print(f"transistor_sign_ok = {check['sign_ok']}")
    print(f"transistor_first_error_half = {check['first_error_half']}")
    print(f"transistor_fine_move = {check['fine_move']}")
    print(f"transistor_cpu_s = {result['cpu_s']:.0f}")
    print(f"power_mw = {result['power_mw']:.3f}")

    # settling run on the behavioural oscillators and dividers, fitted at this corner
    fitted = settle.fit(folder / "fit", header, netlist, vdd, dict(codes, dco_hz=result["dco_hz"]))
    for name, value in fitted.items():
        print(f"fit_{name} = {value}")
    model = settle.run(folder / "settle", dict(codes, dco_hz=result["dco_hz"]), fitted, root)
    print(f"settle_locked = {model['locked']}")
    print(f"settle_lock_cycle = {model['lock_cycle']}")
    print(f"settle_first_error_ps = {model['first_error_ps']:.1f}")
    print(f"settle_final_error_ps = {model['final_error_ps']:.1f}")
    print(f"locked = {int(model['locked'] and check['count_ok'] and check['sign_ok'])}")


def whole(folder):
    """The whole transistor loop for 120 cycles from a 60 ps phase error, in a folder that a
    signoff run of the loop bench left with its header and cells."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing: run the loop bench at the corner first")
    supply = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)
    corner = re.search(r"^\* (\S+)", header.read_text(), re.M)
    if not supply or not corner:
        raise MeasureError(f"{header} names no supply or corner")
    vdd = float(supply.group(1))
    work = folder / "whole"
    work.mkdir(exist_ok=True)
    codes = preset(work, header, netlist, vdd, Path.cwd())
    result = run_loop(work, header, netlist, vdd, corner.group(1), codes, Path.cwd())
    verdict = judge(result["trace"], result["ref_rises"], result["fb_rises"])
    plot(work / "lock_transient.png", result["trace"], result["errors"],
         f"whole transistor loop, {corner.group(1)}: locked = {verdict['locked']} (schematic)")
    print(f"whole_locked = {verdict['locked']}")
    print(f"whole_lock_cycle = {lock_cycle(result['trace'])}")
    print(f"whole_first_error_ps = {result['errors'][0] * 1e12:.1f}")
    print(f"whole_final_error_ps = {result['errors'][-1] * 1e12:.1f}")
    print(f"whole_feedback_count = {verdict['feedback_count']}")
    print(f"whole_power_mw = {result['power_mw']:.3f}")
    print(f"whole_cpu_s = {result['cpu_s']:.0f}")
    print(f"whole_plot = {work / 'lock_transient.png'}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--whole":
            whole(sys.argv[2])
        else:
            main()
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
