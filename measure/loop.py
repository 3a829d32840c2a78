import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import checks, model, plan, settle
from measure.model import progress
from measure.settle import cpu_seconds
from measure.waves import MeasureError

WHOLE_DECK = plan.BENCH / "loop_whole.sp"
OP_DECK = plan.BENCH / "loop_op.sp"

# differential start of each tank, about its settled swing
TANKS = [("dco_p", "dco_n", 0.8), ("ilfd_p", "ilfd_n", 0.6)]
# The coils' centre taps that the cells leave open: only the coil's inductors touch them, so the matrix
# has no diagonal entry there, the KLU solver refuses an initial condition on them, and their voltage
# follows from the coil's currents in the first step.
OPEN_TAPS = ("xana.xdco.xcore.ct", "xana.xilfd.tap", "xana.xilfd.tap2", "xana.xilfd.tap3", "xana.xilfd.tap4",
             "xana.xilfd.tap5")

# the fine code moves the DCO by at most about 0.4 % over ten cycles
RATIO_LIMIT = 0.005

# kp u4.4 and ki u1.7 in the gains register; gear_cycles and band_units share the gear register
GAINS_ADDRESS = 4
GEAR_ADDRESS = 6
BAND_UNITS = 36


def gains_word(kp, ki):
    kp_code, ki_code = round(kp * 16), round(ki * 128)
    if not (0 <= kp_code < 256 and 0 <= ki_code < 256) or abs(kp_code / 16 - kp) > 1e-9 \
            or abs(ki_code / 128 - ki) > 1e-9:
        raise MeasureError(f"kp {kp} and ki {ki} do not fit the gains register")
    return ki_code << 8 | kp_code


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def check_built(root):
    library = Path(root) / "build/cosim/fourclk_cosim.so"
    if not library.is_file():
        raise MeasureError(f"{library} is missing: run make first")
    return library


def model_frequency(fitted, coarse, fine):
    """DCO frequency of the phase-domain model: the band from 1/f^2 quadratic in the coarse code, and the
    fine gain scaled with the cube of the band frequency."""
    inverse = fitted["dco_band0"] + fitted["dco_band1"] * coarse + fitted["dco_band2"] * coarse ** 2
    if not inverse > 0:
        return None
    band = 1e9 / np.sqrt(inverse)
    return band + fine * fitted["dco_fine_gain"] * (band / fitted["dco_fine_reference"]) ** 3


def on_frequency(fitted, codes, target_hz=plan.DCO_HZ):
    """The fitted model with its bands scaled so that the DCO runs at target_hz on the given codes. The
    transistor runs start with the reference on the preset's own feedback frequency, and so does the model
    run with these parameters."""
    scaled = dict(fitted)
    for _ in range(4):
        frequency = model_frequency(scaled, codes["coarse"], codes["fine"])
        if frequency is None or not frequency > 0:
            raise MeasureError("the fitted model has no band at the preset codes")
        for index in range(3):
            scaled[f"dco_band{index}"] *= (frequency / target_hz) ** 2
    return scaled


def codes_from_model(fitted, target_hz=plan.DCO_HZ, fine_target=None):
    """Band whose fine code for target_hz lies nearest mid-range, and the ilfd code whose fitted lock range
    is most nearly centred on a third of target_hz, from the model fitted at the corner. With fine_target
    the fine code is fine_target and the band is the one whose frequency there lies nearest target_hz,
    and the ilfd code is chosen for that frequency."""
    names = ["dco_band0", "dco_band1", "dco_band2", "dco_fine_gain", "dco_fine_reference"]
    names += [f"ilfd_free{code}" for code in range(plan.ILFD_CODES)]
    names += [f"ilfd_lock{code}" for code in range(plan.ILFD_CODES)]
    try:
        fitted = {name: float(fitted[name]) for name in names}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the model fit lacks {error}") from error
    if not fitted["dco_fine_gain"] > 0 or not fitted["dco_fine_reference"] > 0:
        raise MeasureError("the fitted fine gain is not positive")
    if fine_target is None:
        best = nearest_middle(fitted, target_hz)
        output_hz = target_hz / plan.ILFD_RATIO
    else:
        best = nearest_at(fitted, target_hz, fine_target)
        output_hz = best[2] / plan.ILFD_RATIO
    reach = [abs(output_hz - fitted[f"ilfd_free{code}"]) / fitted[f"ilfd_lock{code}"]
             if fitted[f"ilfd_lock{code}"] > 0 else np.inf for code in range(plan.ILFD_CODES)]
    passing = [value < 1 for value in reach]
    if not any(passing):
        raise MeasureError("no ilfd code divides by exactly 3 on the fitted model")
    # the code whose fitted lock range is most nearly centred, because a code near the edge of its
    # range lets the transistor divider slip where the fit is a little wide
    ilfd = min(range(plan.ILFD_CODES), key=lambda code: reach[code])
    return {"coarse": best[0], "fine": best[1], "ilfd": ilfd, "model_hz": best[2],
            "fine_step_hz": best[3], "passing": "".join(str(int(ok)) for ok in passing)}


def nearest_middle(fitted, target_hz):
    middle = plan.FINE_UNITS // 2
    best = None
    for coarse in range(plan.COARSE_TOP + 1):
        band = model_frequency(fitted, coarse, 0)
        if band is None:
            continue
        step = model_frequency(fitted, coarse, 1) - band
        fine = int(round((target_hz - band) / step))
        if 0 < fine < plan.FINE_UNITS and (best is None or abs(fine - middle) < abs(best[1] - middle)):
            best = (coarse, fine, model_frequency(fitted, coarse, fine), step)
    if best is None:
        raise MeasureError(f"no fitted band reaches {target_hz / 1e9:.3f} GHz")
    return best


def nearest_at(fitted, target_hz, fine):
    """The band whose frequency at the given fine code lies nearest target_hz. Bands above and below
    target_hz must both exist there, so that the nearest is at most a band step away."""
    fine = int(fine)
    if not 0 <= fine <= plan.FINE_UNITS:
        raise MeasureError(f"fine code {fine} lies outside the bank")
    at = {}
    for coarse in range(plan.COARSE_TOP + 1):
        frequency = model_frequency(fitted, coarse, fine)
        if frequency is not None and np.isfinite(frequency):
            at[coarse] = frequency
    if not at or max(at.values()) < target_hz or min(at.values()) > target_hz:
        raise MeasureError(f"no fitted band reaches {target_hz / 1e9:.3f} GHz at fine code {fine}")
    coarse = min(at, key=lambda code: abs(at[code] - target_hz))
    return coarse, fine, at[coarse], model_frequency(fitted, coarse, 1) - model_frequency(fitted, coarse, 0)


def starting_voltages(path, tanks=TANKS, open_taps=OPEN_TAPS):
    """Node voltages from the operating point, with the tanks moved apart and the open centre taps left out."""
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
        if not np.isfinite(voltages[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    for tap in open_taps:
        if voltages.pop(tap, None) is None:
            raise MeasureError(f"{path}: no operating point for the open centre tap {tap}")
    for positive, negative, swing in tanks:
        for node in (positive, negative):
            if f"xana.{node}" not in voltages:
                raise MeasureError(f"{path}: no operating point for {node}")
        middle = (voltages[f"xana.{positive}"] + voltages[f"xana.{negative}"]) / 2
        voltages[f"xana.{positive}"] = middle + swing / 2
        voltages[f"xana.{negative}"] = middle - swing / 2
    return voltages


def write_start(path, voltages):
    Path(path).write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in voltages.items()))


def run_loop(folder, header, netlist, vdd, codes, cycles, phase_error, writes=(), frequency_scale=1.0,
             root=plan.ROOT):
    """Operating point of the analog part at the codes, then the whole transistor loop for cycles
    after the first compared edge, with the reference at the preset's feedback frequency times
    frequency_scale from that edge on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    settle.link(folder, "header.spice", header)
    settle.link(folder, "cells.spice", netlist)
    settle.link(folder, "fourclk_cosim.so", check_built(root), copy=True)

    # starting voltages
    progress(f"loop: operating point at band {codes['coarse']}, fine {codes['fine']}, tank code {codes['ilfd']}")
    settle.write_parameters(folder / "loop_codes.param",
                            {f"preset_{name}": codes[name] for name in ("coarse", "fine", "ilfd")}, control=False)
    settle.run_deck(OP_DECK, folder, "loop_op.log")
    write_start(folder / "loop_start.ic", starting_voltages(folder / "operating_point.txt"))

    # whole loop
    settle.write_straps(folder / "loop_straps.txt", codes, writes)
    settle.write_parameters(folder / "loop_run.param", settle.run_parameters(vdd, cycles, phase_error, frequency_scale))
    progress(f"loop: whole transistor loop, {cycles} compared cycles")
    text = settle.run_deck(WHOLE_DECK, folder, "loop_whole.log")
    if settle.echoed(text, "alignment_start") <= settle.PAUSE:
        raise MeasureError("the first feedback edge after the restart was not found before the pause")
    ref_rises, fb_rises = settle.edges_of(folder / "loop_edges.dat", vdd, stop=settle.echoed(text, "run_end"))
    trace, ref_rises, errors = settle.compared(settle.read_trace(text), ref_rises, fb_rises)
    current = settle.echoed(text, "supply_current")
    if not current < 0:
        raise MeasureError("the supply current was not measured")
    settle.save_errors(folder / f"loop_phase_error_{cycles}.txt", trace, errors)
    return {
        "dco_hz": settle.echoed(text, "dco_preset_hz"),
        "reference_period": settle.echoed(text, "reference_period"),
        "trace": trace,
        "ref_rises": ref_rises,
        "fb_rises": fb_rises,
        "errors": errors,
        "power_mw": -current * vdd * 1e3,
        "cpu_s": cpu_seconds() - started,
    }


def check_in_lock(result, preset_fine, cycles=plan.CHECK_CYCLES, ratio_limit=RATIO_LIMIT):
    """Right count and a correction of the right sign over the transistor cycles. The count holds only
    when the feedback period is also thirty DCO periods, because over ten cycles a divider slipping by
    2 % still gives ten feedback edges."""
    trace, ref_rises, fb_rises = result["trace"], result["ref_rises"], result["fb_rises"]
    if trace.shape[0] < cycles or len(ref_rises) < cycles + 1:
        raise MeasureError(f"fewer than {cycles} transistor cycles")
    period = ref_rises[1] - ref_rises[0]
    begin, end = ref_rises[0] - period / 2, ref_rises[cycles - 1] + period / 2
    inside = np.asarray(fb_rises)[(fb_rises > begin) & (fb_rises <= end)]
    feedback = int(inside.size)
    if feedback < 2:
        raise MeasureError("fewer than two feedback edges in the transistor cycles")
    ratio = float(np.mean(np.diff(inside))) * result["dco_hz"] / plan.TOTAL_RATIO
    first_error = int(trace[1, 2])
    moved = int(trace[2, 3]) - int(preset_fine)
    return {
        "count_ok": int(feedback == cycles and abs(ratio - 1) < ratio_limit),
        "feedback_count": feedback,
        "feedback_ratio": ratio,
        "sign_ok": int(first_error != 0 and np.sign(moved) == np.sign(first_error)),
        "first_error_half": first_error,
        "fine_move": moved,
    }


def source(netlist):
    """What the transistor runs simulate, from the cells that signoff hands the bench."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise MeasureError(f"{netlist} holds no subcircuit")
    if re.search(r"^\*\s*ilfd_core, extracted\b", text, re.M):
        return "schematic, ILFD core extracted"
    return "schematic"


def plot(path, trace, errors, title, model_errors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    cycles = np.arange(len(errors))
    upper.plot(cycles, np.asarray(errors) * 1e12, ".-", markersize=3, label="transistors")
    if model_errors is not None:
        upper.plot(np.arange(len(model_errors)), np.asarray(model_errors) * 1e12, "x--", markersize=4,
                   label="model")
        upper.legend(fontsize=7)
    upper.set_ylabel("fb - ref (ps)")
    upper.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.step(cycles, trace[:len(cycles), 3], where="post", label="fine code")
    lower.step(cycles, trace[:len(cycles), 4] * 10, where="post", label="locked x 10")
    lower.set_xlabel("reference cycle")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def preset(folder, header, netlist, vdd, fine_target=None):
    """The model fitted at the corner, and the preset codes chosen on it."""
    started = cpu_seconds()
    fitted, _ = model.fit(folder / "model_fit", header, netlist, vdd)
    (Path(folder) / "model_fit.param").write_text(model.param_lines(fitted))
    codes = codes_from_model(fitted, fine_target=fine_target)
    print(f"coarse_code = {codes['coarse']}")
    print(f"fine_preset = {codes['fine']}")
    print(f"ilfd_code = {codes['ilfd']}")
    print(f"preset_model_ghz = {codes['model_hz'] / 1e9:.6f}")
    print(f"ilfd codes passing on the fitted model: {codes['passing']}", file=sys.stderr)
    print(f"fit_cpu_s = {cpu_seconds() - started:.0f}")
    return codes, fitted


def agree_phase(folder, result, codes, fitted, cycles=plan.CHECK_CYCLES):
    """The model from the transistor run's codes and first error over its compared cycles, with the
    default gains and the gear shift as in the transistor run, and the agreement figure."""
    transistor = result["errors"][1:cycles + 1] * 1e12
    model_ps = np.asarray(model.run_from_state(folder / "model_phase_step", on_frequency(fitted, codes), codes,
                                               transistor[0], cycles))
    figure, _, _ = model.agreement(model_ps, transistor)
    return model_ps * 1e-12, float(figure)


def main():
    folder, header, netlist, vdd, corner = environment()
    root = plan.ROOT
    checks.require_tools()
    check_built(root)
    progress("loop: model fit for the preset")
    codes, fitted = preset(folder, header, netlist, vdd)

    # ten reference cycles on transistors, started in lock
    result = run_loop(folder / "transistor", header, netlist, vdd, codes, plan.CHECK_CYCLES + 1,
                      plan.CHECK_PHASE_ERROR, root=root)
    check = check_in_lock(result, codes["fine"])
    print(f"transistor_dco_ghz = {result['dco_hz'] / 1e9:.6f}")
    print(f"transistor_count_ok = {check['count_ok']}")
    print(f"transistor_feedback_count = {check['feedback_count']}")
    print(f"transistor_feedback_ratio = {check['feedback_ratio']:.5f}")
    print(f"transistor_sign_ok = {check['sign_ok']}")
    print(f"transistor_first_error_half = {check['first_error_half']}")
    print(f"transistor_fine_move = {check['fine_move']}")
    print(f"transistor_cpu_s = {result['cpu_s']:.0f}")
    print(f"power_mw = {result['power_mw']:.3f}")

    # settling run on the fitted model around the transistor tdc, then the model against the transistor cycles
    progress("loop: settling run")
    run = settle.run(folder / "settle", codes, fitted, header, netlist, vdd, root=root)
    print(f"settle_locked = {run['locked']}")
    print(f"settle_lock_cycle = {run['lock_cycle']}")
    print(f"settle_first_error_ps = {run['first_error_ps']:.1f}")
    print(f"settle_final_error_ps = {run['final_error_ps']:.1f}")
    print(f"settle_cpu_s = {run['cpu_s']:.0f}")
    print(f"locked = {int(run['locked'] and check['count_ok'] and check['sign_ok'])}")
    plot(folder / "settle.png", run["trace"], run["errors"],
         f"settling run, {corner}: model oscillator and dividers, transistor tdc: lock flag at cycle "
         f"{run['lock_cycle']}")

    progress("loop: model runs for the phase-step agreement")
    model_errors, figure = agree_phase(folder, result, codes, fitted)
    plot(folder / "lock_transient.png", result["trace"][1:], result["errors"][1:plan.CHECK_CYCLES + 1],
         f"loop bench, {corner}: transistor cycles from lock and model\n({source(netlist)})", model_errors)
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"phase_step_error_pct = {figure:.2f}")


def whole(folder, header, netlist, corner, preset_codes=None, root=plan.ROOT):
    """The whole transistor loop for 120 cycles from a 60 ps phase error at one corner, from the codes
    of the model fitted there or from given coarse, fine and ilfd codes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_built(root)
    text = Path(header).read_text()
    supply = re.search(r"^\.param vdd=(\S+)", text, re.M)
    if not supply:
        raise MeasureError(f"{header} names no supply")
    vdd = float(supply.group(1))
    if preset_codes is None:
        progress("whole loop: model fit for the preset")
        codes, _ = preset(folder, header, netlist, vdd)
    else:
        codes = checks.preset_codes([str(code) for code in preset_codes])
        settle.strap_states(codes)
        print(f"coarse_code = {codes['coarse']}")
        print(f"fine_preset = {codes['fine']}")
        print(f"ilfd_code = {codes['ilfd']}")
    result = run_loop(folder / "whole", header, netlist, vdd, codes, plan.SETTLE_CYCLES, plan.SETTLE_PHASE_ERROR,
                      root=root)
    verdict = settle.judge(result["trace"], result["ref_rises"], result["fb_rises"])
    cycle = settle.lock_cycle(result["trace"])
    plot(folder / "lock_transient.png", result["trace"], result["errors"],
         f"whole transistor loop, {corner}, 60 ps start ({source(netlist)})\n"
         f"lock flag at cycle {cycle}, locked = {verdict['locked']}")
    print(f"whole_dco_ghz = {result['dco_hz'] / 1e9:.6f}")
    print(f"whole_lock_cycle = {cycle}")
    print(f"whole_first_error_ps = {result['errors'][0] * 1e12:.1f}")
    print(f"whole_final_error_ps = {result['errors'][-1] * 1e12:.1f}")
    print(f"whole_final_fine_code = {result['trace'][-1, 3]}")
    print(f"whole_feedback_count = {verdict['feedback_count']}")
    print(f"whole_power_mw = {result['power_mw']:.3f}")
    print(f"whole_cpu_s = {cpu_seconds():.0f}")
    print(f"whole_plot = {folder / 'lock_transient.png'}")
    print(f"whole_locked = {verdict['locked']}")
    if verdict["locked"]:
        print(f"whole loop: locked, lock flag at cycle {cycle}, final error {result['errors'][-1] * 1e12:.1f} ps")
    else:
        print(f"whole loop: not locked (lock flag at cycle {cycle}, error held {int(verdict['error_held'])}, "
              f"{verdict['feedback_count']} feedback edges in the last {verdict['reference_count']} cycles)")
    return verdict["locked"]


def whole_arguments(arguments):
    """Folder, header, netlist, corner and the preset codes if given, all checked before any run."""
    if len(arguments) not in (4, 7):
        raise MeasureError("usage: python3 -m measure.loop [--whole FOLDER HEADER NETLIST CORNER [COARSE FINE ILFD]]")
    folder, header, netlist, corner = arguments[:4]
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    if not corner:
        raise MeasureError("no corner named")
    codes = checks.preset_codes(arguments[4:]) if len(arguments) == 7 else None
    checks.require_tools()
    return folder, header, netlist, corner, codes


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--whole":
            folder, header, netlist, corner, given = whole_arguments(sys.argv[2:])
            if given is not None:
                given = [given[name] for name in ("coarse", "fine", "ilfd")]
            sys.exit(0 if whole(folder, header, netlist, corner, preset_codes=given) else 3)
        elif len(sys.argv) == 1:
            main()
        else:
            raise MeasureError("usage: python3 -m measure.loop [--whole FOLDER HEADER NETLIST CORNER "
                               "[COARSE FINE ILFD]]")
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
