import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.checks import ngspice_environment, require_mode, require_pdk, require_tools
from measure.waves import MeasureError, crossings, duty, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# name: process, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "typ", 27, 1.8),
    "slow": ("ss", "high", 125, 1.71),
    "fast": ("ff", "low", -40, 1.89),
    "slow_cold": ("ss", "high", -40, 1.71),
    "fast_hot": ("ff", "low", 125, 1.71),
    "tt_passives_high": ("tt", "high", 27, 1.8),
    "tt_passives_low": ("tt", "low", 27, 1.8),
}
BLOCKS = ("tap", "chain", "out_buffer", "ref_buffer", "bias")

TAP_RATIO = 32
CHAIN_RATIO = 10
# the chain keeps counting until restart has crossed its five retiming flops
HOLD_LATENCY = 8e-9
SETTLE = 15e-9


def kit():
    return require_pdk() / "libs.tech" / "combined"


def models(corner):
    """Model lines for a corner. The kit pairs its passive corners with typical transistors only, so for the
    slow and fast corners the section is written out with the nominal passive files swapped for the corner's."""
    try:
        process, passives, _, _ = CORNERS[corner]
    except KeyError:
        raise MeasureError(f"unknown corner {corner!r}") from None
    library = kit()
    if passives == "typ":
        return [f".lib {library}/sky130.lib.spice {process}"]
    try:
        text = Path(library, "sky130.lib.spice").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit library: {error}") from error
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not section:
        raise MeasureError(f"the kit library has no section {process}")
    body = section.group(1)
    swapped = body.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
    swapped = swapped.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    if swapped == body:
        raise MeasureError(f"section {process} names no passive corner to replace")
    lines = []
    for line in swapped.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(f".include {library}/{words[1].strip(chr(34) + chr(39))}")
        elif words and words[0].startswith("."):
            lines.append(line)
    return lines


def prepare(text, corner, bench_dir, params=None):
    """The deck text moved to a corner, with its includes made absolute."""
    lines = models(corner)
    _, _, temp, vdd = CORNERS[corner]
    out = []
    seen = set()
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".lib" and "sky130.lib.spice" in line:
            out += lines
            seen.add("lib")
        elif word == ".temp":
            out.append(f".temp {temp}")
            seen.add("temp")
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            out.append(f".param vdd={vdd}")
            seen.add("vdd")
        elif word == ".include":
            path = line.split(None, 1)[1].strip().strip("\"'")
            out.append(f".include {(Path(bench_dir) / path).resolve()}")
        else:
            out.append(line)
    missing = {"lib", "temp", "vdd"} - seen
    if missing:
        raise MeasureError(f"deck has no {', '.join(sorted(missing))} line")
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(\.param\b.*\b{name}\s*=\s*)\S+", re.I)
        joined = "\n".join(out)
        if not pattern.search(joined):
            raise MeasureError(f"deck has no parameter {name}")
        out = pattern.sub(lambda match: f"{match.group(1)}{value:g}", joined).split("\n")
    return "\n".join(out) + "\n"


def simulate(block, corner, folder, params=None):
    """Runs bench/blocks_<block>.sp at a corner in folder; returns the waves, the log and the CPU seconds."""
    deck = ROOT / "bench" / f"blocks_{block}.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error}") from error
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / f"blocks_{block}.dat"
    wave.unlink(missing_ok=True)
    local = folder / f"blocks_{block}_{corner}.sp"
    local.write_text(prepare(text, corner, deck.parent, params))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(local)], cwd=folder, capture_output=True, text=True,
                            env=ngspice_environment())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"blocks_{block}_{corner}.log").write_text(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    require_mode(log, f"{block} at {corner}")
    for line in log.splitlines():
        if re.search(r"\berror\b|fatal|timestep too small|singular matrix", line, re.I):
            raise MeasureError(f"{block} at {corner}: ngspice: {line.strip()}")
    if result.returncode != 0:
        raise MeasureError(f"{block} at {corner}: ngspice exit {result.returncode}")
    return read_wrdata(wave, span=(0.0, tran_stop(text))), log, cpu


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise MeasureError(f"{word} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tran_stop(text):
    """Stop time of the one transient of a deck's control section."""
    found = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} tran lines, expected one")
    return spice_number(found[0][1])


def after(edges, start):
    return edges[edges >= start]


def within(output, clock):
    """Output edges inside the clock record, since a run can stop between a clock edge and its output."""
    return output[(output > clock[0]) & (output <= clock[-1])] if clock.size else output


def ratio_errors(clock, output, ratio):
    """Output periods that do not hold exactly ratio clock edges, periods missing altogether included, and the
    number of periods seen."""
    if clock.size < 2 * ratio:
        raise MeasureError(f"only {clock.size} clock edges")
    if output.size and (output[0] < clock[0] or output[-1] > clock[-1]):
        raise MeasureError("output edges lie outside the clock record")
    lengths = [int(np.count_nonzero((clock > first) & (clock <= second)))
               for first, second in zip(output[:-1], output[1:])]
    expected = (clock.size - 1) // ratio - 1
    return sum(1 for length in lengths if length != ratio) + max(0, expected - len(lengths)), len(lengths)


def worst_from_half(*values):
    """The value furthest from 50 %."""
    if not values:
        raise MeasureError("no duty cycles")
    return max(values, key=lambda value: abs(value - 50.0))


def mean_power(data, supply, vdd, start):
    time = data["time"]
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples for the power window")
    return vdd * float(np.trapezoid(data[supply][window], time[window]) / (time[window][-1] - time[window][0]))


def tap_figures(data, vdd):
    time = data["time"]
    level = vdd / 2
    clock = after(crossings(time, data["v(clk)"], level), SETTLE)
    output = after(crossings(time, data["v(tap_clk)"], level), SETTLE)
    wrong, periods = ratio_errors(clock, within(output, clock), TAP_RATIO)
    skew_clock = after(crossings(time, data["v(clk_skew)"], level), SETTLE)
    skew_output = after(crossings(time, data["v(tap_skew)"], level), SETTLE)
    skew_wrong, _ = ratio_errors(skew_clock, within(skew_output, skew_clock), TAP_RATIO)
    stages = 0
    names = ["v(clk)", "v(xtap.div2)", "v(xtap.div4)", "v(xtap.div8)", "v(xtap.div16)", "v(tap_clk)"]
    for before_name, after_name in zip(names[:-1], names[1:]):
        stage_clock = after(crossings(time, data[before_name], level), SETTLE)
        stage_output = after(crossings(time, data[after_name], level), SETTLE)
        if stage_clock.size < 4:
            # an earlier stage has stopped and is counted there, so this one is marked failed once
            stages += 1
            continue
        stage_wrong, _ = ratio_errors(stage_clock, within(stage_output, stage_clock), 2)
        stages += stage_wrong
    return {
        "tap_miscounts": wrong,
        "tap_periods": periods,
        "tap_stage_miscounts": stages,
        "tap_skew_miscounts": skew_wrong,
        "tap_power_mw": 1e3 * mean_power(data, "i(vtap)", vdd, SETTLE),
    }


def chain_figures(data, vdd):
    time = data["time"]
    level = vdd / 2
    clock = crossings(time, data["v(clk)"], level)
    feedback = crossings(time, data["v(fb_clk)"], level)
    releases = crossings(time, data["v(restart)"], level, rising=False)
    holds = crossings(time, data["v(restart)"], level, rising=True)
    if releases.size == 0:
        raise MeasureError("restart never falls")
    wrong = periods = hold_edges = 0
    counts, delays, clock_to_output = [], [], []
    for index, release in enumerate(releases):
        later = holds[holds > release]
        end = later[0] if later.size else time[-1]
        run = within(feedback[(feedback > release) & (feedback <= end)], clock[clock > release])
        if run.size < 3:
            raise MeasureError(f"fewer than three feedback edges after the release at {release:g} s")
        run_wrong, run_periods = ratio_errors(clock[(clock > release) & (clock <= run[-1] + 1e-9)], run, CHAIN_RATIO)
        wrong += run_wrong
        periods += run_periods
        counts.append(int(np.count_nonzero((clock > release) & (clock < run[0]))))
        delays.append(run[0] - release)
        clock_to_output.append(run[0] - clock[clock < run[0]][-1])
        if later.size:
            stop = releases[index + 1] if index + 1 < releases.size else time[-1]
            hold_edges += int(np.count_nonzero((feedback > later[0] + HOLD_LATENCY) & (feedback < stop)))
    return {
        "chain_miscounts": wrong,
        "chain_periods": periods,
        "chain_hold_edges": hold_edges,
        "chain_first_edges_min": min(counts),
        "chain_first_edges_max": max(counts),
        "chain_first_delay_ns_min": 1e9 * min(delays),
        "chain_first_delay_ns_max": 1e9 * max(delays),
        "chain_clk_to_fb_ps": 1e12 * float(np.mean(clock_to_output)),
        "chain_power_mw": 1e3 * mean_power(data, "i(vchain)", vdd, SETTLE),
    }


def out_buffer_figures(data, vdd, start=20e-9):
    time = data["time"]
    level = vdd / 2
    positive = 100 * duty(time, data["v(clk_out_p)"], level, start)
    negative = 100 * duty(time, data["v(clk_out_n)"], level, start)
    feedback = 100 * duty(time, data["v(fb_out)"], level, start)
    difference_in = after(crossings(time, data["v(inp)"] - data["v(inn)"], 0.0), start)
    difference_out = after(crossings(time, data["v(clk_out_p)"] - data["v(clk_out_n)"], 0.0), start)
    rise_p = after(crossings(time, data["v(clk_out_p)"], level), start)
    fall_n = after(crossings(time, data["v(clk_out_n)"], level, rising=False), start)
    if difference_out.size < 3 or rise_p.size < 3 or fall_n.size < 3:
        raise MeasureError("output buffer gives too few edges")
    skews = [fall_n[np.argmin(np.abs(fall_n - edge))] - edge for edge in rise_p]
    delays = [edge - difference_in[difference_in < edge][-1] for edge in difference_out if np.any(difference_in < edge)]
    if not delays:
        raise MeasureError("no input edge ahead of the output edges")
    return {
        "out_duty_p_pct": positive,
        "out_duty_n_pct": negative,
        "out_duty_worst_pct": worst_from_half(positive, negative),
        "out_duty_fb_pct": feedback,
        "out_skew_ps": 1e12 * float(np.mean(skews)),
        "out_delay_ps": 1e12 * float(np.mean(delays)),
        "out_power_mw": 1e3 * mean_power(data, "i(vbuf)", vdd, start),
    }


def ref_buffer_figures(data, vdd, start=10e-9):
    time = data["time"]
    level = vdd / 2
    source_rise = after(crossings(time, data["v(src)"], level), start)
    source_fall = after(crossings(time, data["v(src)"], level, rising=False), start)
    output_rise = after(crossings(time, data["v(ref_clk)"], level), start)
    output_fall = after(crossings(time, data["v(ref_clk)"], level, rising=False), start)
    low = after(crossings(time, data["v(ref_clk)"], 0.2 * vdd), start)
    high = after(crossings(time, data["v(ref_clk)"], 0.8 * vdd), start)
    if min(source_rise.size, source_fall.size, output_rise.size, output_fall.size, low.size, high.size) < 2:
        raise MeasureError("reference buffer gives too few edges")

    def following(edges, reference):
        found = [edges[edges > edge][0] - edge for edge in reference if np.any(edges > edge)]
        if not found:
            raise MeasureError("no output edge follows the source")
        return float(np.mean(found))

    return {
        "ref_delay_rise_ps": 1e12 * following(output_rise, source_rise),
        "ref_delay_fall_ps": 1e12 * following(output_fall, source_fall),
        "ref_rise_ps": 1e12 * following(high, low),
        "ref_duty_pct": 100 * duty(time, data["v(ref_clk)"], level, start),
        "ref_power_uw": 1e6 * mean_power(data, "i(vref)", vdd, start),
    }


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise MeasureError(f"the log prints no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    return values


def bias_figures(data, log, settled=0.9):
    values = printed(log, ("bias_n_ua", "bias_p_ua", "bias_power_uw", "bias_vbn", "bias_vbp"))
    time = data["time"]
    current = data["bias_n"]
    target = settled * values["bias_n_ua"] * 1e-6
    if target <= 0:
        raise MeasureError("bias carries no current")
    below = np.nonzero(current < target)[0]
    if below.size and below[-1] == time.size - 1:
        raise MeasureError("bias has not started by the end of the run")
    values["bias_start_us"] = 1e6 * (time[below[-1] + 1] if below.size else time[0])
    return values


def measure(block, corner, folder):
    vdd = CORNERS[corner][3]
    if block == "tap":
        figures, cpu = {}, 0.0
        for name, frequency in (("top", 3.3e9), ("bottom", 2.75e9)):
            data, _, seconds = simulate(block, corner, folder, {"fin": frequency})
            cpu += seconds
            found = tap_figures(data, vdd)
            if name == "top":
                figures.update(found)
            else:
                figures["tap_miscounts"] += found["tap_miscounts"]
                figures["tap_skew_miscounts"] += found["tap_skew_miscounts"]
                figures["tap_stage_miscounts"] += found["tap_stage_miscounts"]
        return figures, cpu
    data, log, cpu = simulate(block, corner, folder)
    if block == "chain":
        return chain_figures(data, vdd), cpu
    if block == "out_buffer":
        return out_buffer_figures(data, vdd), cpu
    if block == "ref_buffer":
        return ref_buffer_figures(data, vdd), cpu
    return bias_figures(data, log), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.blocks")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--folder", help="run folder (build/blocks by default)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "blocks").resolve()
    try:
        require_tools()
    except MeasureError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    failed = False
    for block in args.block or BLOCKS:
        try:
            figures, cpu = measure(block, args.corner, folder)
        except MeasureError as error:
            print(f"{block} at {args.corner}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"{block}_cpu_s = {cpu:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
