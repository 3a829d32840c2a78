"""Settling run of the loop on behavioural blocks fitted to their transistor benches at one corner."""
import math
import resource
import sys
from pathlib import Path

import numpy as np

from measure import dco as dco_bench
from measure import ilfd as ilfd_bench
from measure import loop, tdc
from measure.model import read_vcd, rising, signal
from measure.waves import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# the settling run's own time step, about 100 points a dco cycle
STEP = 3.33e-12

# dco model, coil and nominal coarse bits as in model/dco.va
DCO_INDUCTANCE = 1.52e-9
DCO_COARSE_F = [5.3e-15 * 2 ** bit for bit in range(7)]
# the two 20 fF common-mode capacitors of each model tank sit in series across it
MODEL_CCM = 20e-15

# ilfd model, coil and code bits as in model/ilfd.va
ILFD_INDUCTANCE = 9.92e-9
ILFD_CODE_F = [140.4e-15, 280.8e-15, 561.6e-15]
ILFD_INJECTION_MA = 5.0

CALIBRATION_STOP = 60e-9
CALIBRATION_SETTLE = 15e-9
CALIBRATION_RUNS = 4
PRESET_TOLERANCE_HZ = 10e3
FREE_TOLERANCE_HZ = 200e3

DIVIDER_STOP = 32e-9
DIVIDER_SETTLE = 10e-9
DIVIDER_STEP = 5e-12
# tank as the ilfd drives the output buffer, 1.2 V differential peak around 1.0 V behind 300 ohm
TANK_AMPLITUDE = 0.6
TANK_COMMON = 1.0
TANK_OHMS = 300

# shortest xspice delay, so that a fitted offset never asks for a negative one
DELAY_FLOOR = 20e-12
TDC_STOP_STAGE = 20e-12
LOGIC_DELAY = 200e-12
TANK_SWING = 0.45


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_codes(codes):
    """Preset codes and the dco figures the fit needs, as numbers in range."""
    limits = {"coarse": (0, 127), "fine": (0, 64), "ilfd": (0, 7)}
    checked = {}
    for name, (low, high) in limits.items():
        try:
            value = codes[name]
        except (KeyError, TypeError) as error:
            raise MeasureError(f"codes lack {name}") from error
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise MeasureError(f"code {name} = {value!r} is not an integer from {low} to {high}")
        checked[name] = int(value)
    for name, (low, high) in {"dco_hz": (2.0e9, 4.0e9), "fine_step_hz": (1e3, 10e6)}.items():
        try:
            value = float(codes[name])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"codes lack a number for {name}") from error
        if not low <= value <= high:
            raise MeasureError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
        checked[name] = value
    return checked


def tank_capacitance(frequency_hz, inductance):
    return 1.0 / ((2 * math.pi * frequency_hz) ** 2 * inductance)


def trapezoidal_stretch(frequency_hz, step=STEP):
    """Relative period stretch of an lc tank under the trapezoidal rule, (w h)^2 / 12."""
    return (2 * math.pi * frequency_hz * step) ** 2 / 12


def coarse_capacitance(code, bits=DCO_COARSE_F):
    return sum(value for bit, value in enumerate(bits) if code >> bit & 1)


def dco_capacitances(codes, inductance=DCO_INDUCTANCE, step=STEP):
    """Fine unit and fixed capacitance of the model dco from the transistor preset.

    The fine unit comes from the step above the preset. The fixed part is sized for the
    frequency the model will show at the given time step, so it starts near the target.
    """
    frequency = codes["dco_hz"]
    total = tank_capacitance(frequency, inductance)
    unit = total * (1 - (frequency / (frequency + codes["fine_step_hz"])) ** 2)
    warped = tank_capacitance(frequency * (1 + trapezoidal_stretch(frequency, step)), inductance)
    fixed = warped - MODEL_CCM / 2 - coarse_capacitance(codes["coarse"]) + codes["fine"] * unit
    if fixed <= 0:
        raise MeasureError(f"fixed dco capacitance {fixed:g} F is not positive")
    return {"dco_cfix_ff": fixed * 1e15, "dco_cf_ff": unit * 1e15}


def ilfd_capacitance(free_hz, code, inductance=ILFD_INDUCTANCE, step=STEP):
    warped = tank_capacitance(free_hz * (1 + trapezoidal_stretch(free_hz, step)), inductance)
    fixed = warped - MODEL_CCM / 2 - sum(value for bit, value in enumerate(ILFD_CODE_F) if code >> bit & 1)
    if fixed <= 0:
        raise MeasureError(f"fixed ilfd capacitance {fixed:g} F is not positive")
    return fixed * 1e15


def corrected(fixed_ff, switched_ff, measured_hz, target_hz):
    """Fixed capacitance that moves a tank from measured_hz to target_hz, all else held."""
    if measured_hz <= 0 or target_hz <= 0:
        raise MeasureError("a tank frequency is not positive")
    total = fixed_ff + switched_ff
    return fixed_ff + total * ((measured_hz / target_hz) ** 2 - 1)


def tdc_delays(step, offset, stop_stage=TDC_STOP_STAGE, floor=DELAY_FLOOR):
    """Vernier delays for flop i high when t(fb) - t(ref) > (i - 8) step + offset.

    Flop i compares the start line after lead_start + i start stages with the stop line
    after lead_stop + i stop stages, so its threshold is lead_start - lead_stop + i step.
    """
    if not step > 0:
        raise MeasureError(f"tdc step {step:g} s is not positive")
    skew = offset - tdc.SIGN_TAP * step
    return {
        "start_stage": stop_stage + step,
        "stop_stage": stop_stage,
        "start_lead": floor + max(skew, 0.0),
        "stop_lead": floor + max(-skew, 0.0),
    }


def edge_delay(causes, effects, longest):
    """Mean time from each effect edge back to the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no edges to time a delay on")
    index = np.searchsorted(causes, effects) - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before any input edge")
    delays = effects - causes[index]
    if np.any(delays > longest):
        raise MeasureError(f"a delay of {delays.max() * 1e12:.0f} ps exceeds {longest * 1e12:.0f} ps")
    return float(np.mean(delays))


def chain_levels(path, netlist, root=ROOT):
    """The chain with any cell it needs that the netlist lacks, in one file for the decks to include."""
    spice = Path(root) / "spice"
    text = dco_bench.read_text(spice / "chain.spice", "level")
    needed = set()
    for name, (_, cells) in dco_bench.subcircuit_blocks(text).items():
        needed.update(cells)
        needed.discard(name)
    extra = dco_bench.missing_leaves(netlist, needed, spice)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text + "\n" + extra + "\n")
    return Path(path)


def divider_deck(header, netlist, vdd, data, chain):
    return f"""settle divider and reference buffer delays
.include "{header}"
.include "{netlist}"
.include "{chain}"
.options method=trap

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias

* ilfd tank stand-in
vtank_p tank_p 0 sin({TANK_COMMON} {TANK_AMPLITUDE} 1e9 0 0 0)
vtank_n tank_n 0 sin({TANK_COMMON} {TANK_AMPLITUDE} 1e9 0 0 180)
rtank_p tank_p inp {TANK_OHMS}
rtank_n tank_n inn {TANK_OHMS}

* output buffer and chain, loaded as in the analog top level
xout vdd 0 vbn inp inn clk_out_p clk_out_n fb_out out_buffer
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f
cfb_out fb_out 0 20f
vrestart restart 0 0
xchain vdd 0 fb_out restart fb_clk chain
cfb_clk fb_clk 0 30f

* reference, 50 ohm source and pad
vref ref_source 0 pulse(0 {vdd} 5n {loop.REF_EDGE:g} {loop.REF_EDGE:g} {loop.REF_PERIOD / 2 - loop.REF_EDGE:g} {loop.REF_PERIOD:g})
rref ref_source ref_in 50
cpad ref_in 0 300f
xref vdd 0 ref_in ref_clk ref_buffer
cref_clk ref_clk 0 40f

* the tdc loads both clocks
xtdc vdd 0 ref_clk fb_clk {" ".join(tdc.PORTS)} tdc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {DIVIDER_STEP:g} {DIVIDER_STOP:g} 0 {DIVIDER_STEP:g}
wrdata {data} v(inp) v(inn) v(fb_out) v(fb_clk) v(ref_in) v(ref_clk)
rusage totalcputime
.endc
.end
"""


def divider_delays(columns, vdd, start=DIVIDER_SETTLE):
    """Output buffer (tank to fb_out), chain (fb_out to fb_clk) and reference buffer delays."""
    time = columns["time"]
    tank = crossings(time, columns["v(inp)"] - columns["v(inn)"], 0.0, rising=True)
    fb_out = crossings(time, columns["v(fb_out)"], vdd / 2, rising=True)
    fb_clk = crossings(time, columns["v(fb_clk)"], vdd / 2, rising=True)
    ref_in = crossings(time, columns["v(ref_in)"], vdd / 2, rising=True)
    ref_clk = crossings(time, columns["v(ref_clk)"], vdd / 2, rising=True)
    fb_out, fb_clk, ref_clk = fb_out[fb_out > start], fb_clk[fb_clk > start], ref_clk[ref_clk > start]
    if fb_clk.size < 2 or ref_clk.size < 2:
        raise MeasureError(f"{fb_clk.size} feedback and {ref_clk.size} reference edges after {start:g} s")
    return {
        "out_buffer_delay_ps": edge_delay(tank, fb_out, 1e-9) * 1e12,
        "chain_delay_ps": edge_delay(fb_out, fb_clk, 1e-9) * 1e12,
        "ref_buffer_delay_ps": edge_delay(ref_in, ref_clk, 2e-9) * 1e12,
    }


def simulate(folder, name, text, log_name=None):
    """One batch ngspice run; the log text comes back."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(text)
    return loop.run_deck(path, folder / (log_name or f"{name}.log"))


def scout_tdc(folder, header, netlist, vdd):
    """Tap-8 threshold and step of the transistor tdc from its scouting sweeps."""
    folder.mkdir(parents=True, exist_ok=True)
    centre, spacing, skew = 0.0, tdc.SCOUT_SPACING, 0.0
    for attempt in range(tdc.SCOUT_ATTEMPTS):
        pins = centre + spacing * np.arange(-6, 7)
        name = f"tdc_scout{attempt}"
        text = tdc.deck(header, netlist, vdd, pins - skew, folder / f"{name}.txt", tdc.SCOUT_STEP)
        data, _ = tdc.simulate(folder, name, text)
        scout = tdc.read_sweep(data, vdd, pins.size)
        skew = float(np.mean(scout["dt"] - (pins - skew)))
        try:
            return tdc.scout_fit(scout["dt"], scout["bits"])
        except MeasureError:
            if attempt == tdc.SCOUT_ATTEMPTS - 1:
                raise
        centre, spacing = tdc.next_window(scout["dt"], tdc.codes(scout["bits"]), spacing)
    raise MeasureError("no scouting sweep ran")


def ilfd_free_running(folder, header, netlist, vdd, code, chain):
    """Free-running frequency of the transistor ilfd with the injection source at rest."""
    name = f"free{code}"
    stop = ilfd_bench.SETTLE + ilfd_bench.WINDOW + 2e-9
    text = ilfd_bench.deck(header, netlist, folder / f"{name}.dat", vdd, 3.0e9, code, stop, amplitude=0.0,
                           chain=chain)
    columns = ilfd_bench.simulate(folder, name, text)
    return oscillation_hz(columns["time"], columns["v(outp)"] - columns["v(outn)"], ilfd_bench.SETTLE)


def oscillation_hz(time, value, start, minimum_cycles=10):
    edges = crossings(time, value, 0.0, rising=True)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} cycles after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def code_nodes(value, width, high="hi", low="0"):
    return [high if value >> bit & 1 else low for bit in range(width)]


def fine_nodes(fine, high="hi", low="0"):
    return [high if unit < fine else low for unit in range(64)]


def model_cards(fitted, osdi):
    dco = f"cfix={fitted['dco_cfix_ff']:.6g}f cf={fitted['dco_cf_ff']:.6g}f"
    ilfd = f"cfix={fitted['ilfd_cfix_ff']:.6g}f iinj={fitted['ilfd_iinj_ma']:.6g}m"
    return f".model dco_model dco {dco}\n.model ilfd_model ilfd {ilfd}", \
        f"pre_osdi {osdi}/dco.osdi\npre_osdi {osdi}/ilfd.osdi"


def calibration_deck(codes, fitted, vdd, data, osdi):
    """Model dco at the preset driving a model ilfd, and a second ilfd with no injection."""
    dco_pins = " ".join(code_nodes(codes["coarse"], 7) + fine_nodes(codes["fine"]))
    ilfd_pins = " ".join(code_nodes(codes["ilfd"], 3))
    cards, loads = model_cards(fitted, osdi)
    middle = vdd / 2
    return f"""settle model calibration
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

ndco vdd 0 0 {dco_pins} dco_p dco_n dco_model
nilfd vdd 0 0 0 dco_p dco_n {ilfd_pins} ilfd_p ilfd_n ilfd_model
nfree vdd 0 0 0 0 0 {ilfd_pins} free_p free_n ilfd_model
{cards}
.ic v(dco_p)={middle + TANK_SWING:g} v(dco_n)={middle - TANK_SWING:g} v(ilfd_p)={middle + TANK_SWING:g}
+ v(ilfd_n)={middle - TANK_SWING:g} v(free_p)={middle + TANK_SWING:g} v(free_n)={middle - TANK_SWING:g}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{loads}
tran {STEP:g} {CALIBRATION_STOP:g} 0 {STEP:g} uic
let dco = v(dco_p) - v(dco_n)
let free = v(free_p) - v(free_n)
wrdata {data} dco free
.endc
.end
"""


def calibrate(folder, codes, fitted, vdd, ilfd_free_hz, osdi):
    """Model-only runs at the settling time step, each correcting the fixed capacitances once."""
    dco_switched = coarse_capacitance(codes["coarse"]) * 1e15 - codes["fine"] * fitted["dco_cf_ff"]
    ilfd_switched = sum(value for bit, value in enumerate(ILFD_CODE_F) if codes["ilfd"] >> bit & 1) * 1e15
    for attempt in range(CALIBRATION_RUNS):
        name = f"calibration{attempt}"
        data = folder / f"{name}.dat"
        simulate(folder, name, calibration_deck(codes, fitted, vdd, data, osdi))
        columns = read_wrdata(data, ["dco", "free"])
        dco_hz = oscillation_hz(columns["time"], columns["dco"], CALIBRATION_SETTLE)
        free_hz = oscillation_hz(columns["time"], columns["free"], CALIBRATION_SETTLE)
        fitted["dco_model_hz"] = dco_hz
        fitted["ilfd_model_free_hz"] = free_hz
        fitted["calibration_runs"] = attempt + 1
        dco_done = abs(dco_hz - codes["dco_hz"]) < PRESET_TOLERANCE_HZ
        free_done = abs(free_hz - ilfd_free_hz) < FREE_TOLERANCE_HZ
        if dco_done and free_done:
            return fitted
        fitted["dco_cfix_ff"] = corrected(fitted["dco_cfix_ff"], dco_switched, dco_hz, codes["dco_hz"])
        fitted["ilfd_cfix_ff"] = corrected(fitted["ilfd_cfix_ff"], ilfd_switched, free_hz, ilfd_free_hz)
    raise MeasureError(f"model dco at {dco_hz:.0f} Hz and ilfd at {free_hz:.0f} Hz after "
                       f"{CALIBRATION_RUNS} calibration runs")


def fit(folder, header, netlist, vdd, codes, root=ROOT):
    """Model parameters fitted to short transistor runs at the corner of header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = check_codes(codes)
    started = cpu_seconds()
    fitted = {"vdd_v": vdd}

    # dividers, output buffer and reference buffer
    blocks = folder / "fit_dividers"
    data = blocks / "dividers.dat"
    chain = chain_levels(folder / "chain_levels.spice", netlist, root)
    simulate(blocks, "dividers", divider_deck(header, netlist, vdd, data, chain))
    columns = read_wrdata(data, ["v(inp)", "v(inn)", "v(fb_out)", "v(fb_clk)", "v(ref_in)", "v(ref_clk)"])
    fitted.update(divider_delays(columns, vdd))
    fitted["divider_cpu_s"] = cpu_seconds() - started

    # tdc
    offset, step = scout_tdc(folder / "fit_tdc", header, netlist, vdd)
    if not 0 < step < 50e-12 or abs(offset) > 200e-12:
        raise MeasureError(f"tdc scout gives a {step * 1e12:.1f} ps step and {offset * 1e12:.1f} ps offset")
    fitted["tdc_step_ps"] = step * 1e12
    fitted["tdc_offset_ps"] = offset * 1e12
    fitted["tdc_cpu_s"] = cpu_seconds() - started - fitted["divider_cpu_s"]

    # ilfd tank from its free-running frequency; the injection strength keeps its default
    free_hz = ilfd_free_running(folder / "fit_ilfd", header, netlist, vdd, codes["ilfd"], chain)
    fitted["ilfd_free_hz"] = free_hz
    fitted["ilfd_cfix_ff"] = ilfd_capacitance(free_hz, codes["ilfd"])
    fitted["ilfd_iinj_ma"] = ILFD_INJECTION_MA
    fitted["ilfd_injection_fitted"] = 0
    fitted["ilfd_cpu_s"] = cpu_seconds() - started - fitted["divider_cpu_s"] - fitted["tdc_cpu_s"]
    print(f"settle: ilfd injection strength not fitted, iinj kept at {ILFD_INJECTION_MA:g} mA", file=sys.stderr)

    # dco from the preset, coarse bits left at their nominal values
    fitted.update(dco_capacitances(codes))
    transistor = cpu_seconds()
    calibrate(folder / "fit_model", codes, fitted, vdd, free_hz, Path(root) / "build/osdi")
    fitted["model_cpu_s"] = cpu_seconds() - transistor
    fitted["fit_cpu_s"] = cpu_seconds() - started
    return fitted


def tdc_lines(delays):
    lines = ["astart0 ref_clk start0 tdc_start_lead", "astop0 fb stop0 tdc_stop_lead"]
    for stage in range(1, tdc.TAPS):
        lines.append(f"astart{stage} start{stage - 1} start{stage} tdc_start_stage")
        lines.append(f"astop{stage} stop{stage - 1} stop{stage} tdc_stop_stage")
    for tap, output in enumerate(tdc.OUTPUTS):
        lines.append(f"aflop{tap} start{tap} stop{tap} null null {output} {output}_b tdc_flop")
    for name, key in (("tdc_start_lead", "start_lead"), ("tdc_stop_lead", "stop_lead"),
                      ("tdc_start_stage", "start_stage"), ("tdc_stop_stage", "stop_stage")):
        lines.append(f".model {name} d_buffer rise_delay={delays[key]:.6g} fall_delay={delays[key]:.6g}")
    lines.append(".model tdc_flop d_dff clk_delay=40p set_delay=40p reset_delay=40p")
    return "\n".join(lines)


def loop_deck(codes, fitted, vdd, edges, stop, root=ROOT, probe=False):
    """Behavioural loop from the preset codes, on the given reference edges."""
    root = Path(root)
    cards, loads = model_cards(fitted, root / "build/osdi")
    tie = {0: "zero", 1: "one"}
    presets = [tie[codes["ilfd"] >> bit & 1] for bit in (2, 1, 0)]
    presets += [tie[codes["coarse"] >> bit & 1] for bit in range(6, -1, -1)]
    presets += [tie[codes["fine"] >> bit & 1] for bit in range(6, -1, -1)]
    q_nodes = " ".join(f"q{index}" for index in range(15, -1, -1))
    fine = [f"f{index}" for index in range(64)]
    digital = ["k0", "k1", "k2"] + [f"c{index}" for index in range(7)] + fine
    codes_out = ["k2", "k1", "k0"] + [f"c{index}" for index in range(6, -1, -1)]
    codes_out += [f"f{index}" for index in range(63, -1, -1)]

    def wrapped(names, suffix=""):
        words = [name + suffix for name in names]
        return "\n+ ".join(" ".join(words[start:start + 16]) for start in range(0, len(words), 16))

    out_delay = fitted["out_buffer_delay_ps"] * 1e-12
    chain = fitted["chain_delay_ps"] * 1e-12
    half_chain = max(chain / 2, 1e-12)
    middle = vdd / 2
    probe_lines = "let dco = v(dco_p) - v(dco_n)\nwrdata dco.dat dco\n" if probe else ""
    return f"""fourclk settling run, behavioural analog blocks around the logic

vdd vdd 0 {vdd}
vrst rst_a 0 pwl(0 0 {loop.RESET_RELEASE:g} 0 {loop.RESET_RELEASE + 200e-12:g} {vdd})
arst [rst_a] [rst_n] reset_receiver
.model reset_receiver adc_bridge in_low={middle:g} in_high={middle:g} rise_delay=10p fall_delay=10p
atie_high one tie_high
atie_low zero tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* reference, 50 ohm source and pad
vref ref_source 0 pwl({loop.reference_pwl(edges, stop, vdd)})
rref ref_source ref_in 50
cpad ref_in 0 300f
aref [ref_in] [ref_clk] ref_receiver
.model ref_receiver adc_bridge in_low={middle:g} in_high={middle:g}
+ rise_delay={fitted['ref_buffer_delay_ps']:.4g}p fall_delay={fitted['ref_buffer_delay_ps']:.4g}p

* dco and ilfd models
ndco vdd 0 0 {wrapped(digital[3:])}
+ dco_p dco_n dco_model
nilfd vdd 0 0 0 dco_p dco_n k0 k1 k2 ilfd_p ilfd_n ilfd_model
{cards}
.ic v(dco_p)={middle + TANK_SWING:g} v(dco_n)={middle - TANK_SWING:g}
+ v(ilfd_p)={middle + TANK_SWING:g} v(ilfd_n)={middle - TANK_SWING:g}

* output buffer branch, then /2 and /5 with restart; the chain delay is split between them
aout [%vd(ilfd_p ilfd_n)] [chain_clk] chain_receiver
.model chain_receiver adc_bridge in_low=0 in_high=0 rise_delay={out_delay:.6g} fall_delay={out_delay:.6g}
adiv2 one chain_clk restart null half half_b div2_toggle
.model div2_toggle d_tff clk_delay={half_chain:.6g} set_delay={half_chain:.6g} reset_delay={half_chain:.6g}
adiv5_0 next0 half restart null fb fb_b div5_flop
adiv5_1 fb half restart null state1 state1_b div5_flop
adiv5_2 state1 half null restart state2 state2_b div5_flop
adiv5_next [state1 state2] next0 div5_nor
.model div5_flop d_dff clk_delay={half_chain:.6g} set_delay={half_chain:.6g} reset_delay={half_chain:.6g}
.model div5_nor d_nor rise_delay=30p fall_delay=30p

* vernier tdc
{tdc_lines(tdc_delays(fitted['tdc_step_ps'] * 1e-12, fitted['tdc_offset_ps'] * 1e-12))}

* logic
alogic [rst_n {" ".join(presets)}
+ sign {q_nodes} ref_clk]
+ [locked restart {wrapped(codes_out, "_d")}] logic
.model logic d_cosim simulation="{root}/build/cosim/fourclk_cosim.so" delay={LOGIC_DELAY:g}

* bank and code inputs
abank [{wrapped(digital, "_d")}]
+ [{wrapped(digital)}] bank_bridge
.model bank_bridge dac_bridge out_low=0 out_high={vdd:g} out_undef={middle:g} t_rise=50p t_fall=50p

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{loads}
tran {STEP:g} {stop:g} 0 {STEP:g} uic
eprvcd ref_clk fb locked restart > loop.vcd
{probe_lines}rusage totalcputime
.endc
.end
"""


def run_loop_deck(folder, codes, fitted, vdd, edges, stop, root, probe=False):
    """One settling deck; the logic trace and the reference and feedback rising edges come back."""
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "loop.vcd"
    vcd.unlink(missing_ok=True)
    text = simulate(folder, "loop", loop_deck(codes, fitted, vdd, edges, stop, root, probe))
    waves = read_vcd(vcd)
    return loop.read_trace(text), rising(signal(waves, "ref_clk")), rising(signal(waves, "fb"))


def preset_frequency(path, trace, ref_rises, start=loop.RESET_RELEASE):
    """Model dco frequency in the probe run up to the first edge at which the fine code moves."""
    moved = np.nonzero(trace[:, 3] != trace[0, 3])[0]
    end = ref_rises[moved[0]] if moved.size else ref_rises[-1]
    columns = read_wrdata(path, ["dco"])
    keep = (columns["time"] >= start) & (columns["time"] <= end)
    if np.count_nonzero(keep) < 100:
        raise MeasureError("the probe run holds no preset window")
    return oscillation_hz(columns["time"][keep], columns["dco"][keep], start)


def aligned_edges(count, ref_rises, fb_rises, preset_hz, phase_error):
    """Reference source edges that put the feedback edge after the first one past the restart
    phase_error behind its reference edge at the tdc.

    The edges up to the restart stay where the probe had them, so the run up to the first
    feedback edge repeats the probe.
    """
    edges = loop.REF_START + loop.REF_PERIOD * np.arange(count, dtype=float)
    restart_time = edges[loop.RESTART_INDEX]
    later = fb_rises[fb_rises > restart_time + 1e-9]
    clock = ref_rises[ref_rises > restart_time - 1e-9]
    if later.size == 0 or clock.size == 0:
        raise MeasureError("the probe shows no feedback edge after the restart")
    receiver = clock[0] - restart_time
    compared = later[0] + 30.0 / preset_hz - phase_error
    moved = compared - receiver + loop.REF_PERIOD * np.arange(count - loop.RESTART_INDEX - 1)
    if moved[0] <= restart_time + loop.REF_PERIOD / 2:
        raise MeasureError("the compared reference edge would come too soon after the restart")
    edges[loop.RESTART_INDEX + 1:] = moved
    return edges


def run(folder, codes, fitted, root=ROOT, cycles=loop.CYCLES, phase_error=loop.PHASE_ERROR):
    """Behavioural loop from the preset codes, the first compared feedback edge phase_error late."""
    folder = Path(folder)
    root = Path(root)
    for needed in (root / "build/cosim/fourclk_cosim.so", root / "build/osdi/dco.osdi", root / "build/osdi/ilfd.osdi"):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing: build it first")
    codes = check_codes(codes)
    vdd = fitted["vdd_v"]
    started = cpu_seconds()
    count = loop.RESTART_INDEX + cycles + 4

    # probe up to the first feedback edge after the restart, with the preset frequency on the side
    edges = loop.REF_START + loop.REF_PERIOD * np.arange(count, dtype=float)
    probe_stop = loop.PAUSE + 2e-9
    trace, ref_rises, fb_rises = run_loop_deck(folder / "settle_probe", codes, fitted, vdd, edges, probe_stop,
                                               root, probe=True)
    if loop.first_released(trace) + loop.RESTART_EDGE - 1 != loop.RESTART_INDEX:
        raise MeasureError("the restart did not fall on the reference edge the alignment assumes")
    preset_hz = preset_frequency(folder / "settle_probe/dco.dat", trace, ref_rises)

    # whole run with the reference moved onto the compared feedback edge
    edges = aligned_edges(count, ref_rises, fb_rises, preset_hz, phase_error)
    stop = float(edges[loop.RESTART_INDEX + 1] + cycles * loop.REF_PERIOD + 2e-9)
    trace, ref_rises, fb_rises = run_loop_deck(folder / "settle_run", codes, fitted, vdd, edges, stop, root)
    start = loop.RESTART_INDEX + 1
    trace = trace[start:]
    ref_rises = ref_rises[start:start + trace.shape[0]]
    if ref_rises.size != trace.shape[0]:
        raise MeasureError(f"{trace.shape[0]} trace lines against {ref_rises.size} reference edges")
    errors = loop.phase_errors(ref_rises, fb_rises)
    verdict = loop.judge(trace, ref_rises, fb_rises)
    np.savetxt(folder / "settle_phase_error.txt", np.column_stack([trace, errors * 1e12]),
               fmt="%d %d %d %d %d %.2f", header="cycle rst_n error_half fine locked fb_minus_ref_ps")
    return {
        "locked": verdict["locked"],
        "lock_cycle": loop.lock_cycle(trace),
        "first_error_ps": float(errors[0] * 1e12),
        "final_error_ps": float(errors[-1] * 1e12),
        "feedback_count": verdict["feedback_count"],
        "final_fine_code": int(trace[-1, 3]),
        "preset_model_hz": preset_hz,
        "phase_error_ps": errors * 1e12,
        "cpu_s": cpu_seconds() - started,
    }
