import numpy as np
import pytest

from measure import tdc
from measure.waves import MeasureError

STEP = 7e-12


def ideal_thresholds(step=STEP, offset=0.0):
    return offset + (np.arange(tdc.TAPS) - tdc.SIGN_TAP) * step


def sweep_of(thresholds, spacing=0.5e-12, reach=250e-12):
    dt = np.arange(-reach, reach + spacing / 2, spacing)
    bits = dt[:, None] > np.asarray(thresholds)[None, :]
    return dt, bits


def test_ideal_vernier():
    dt, bits = sweep_of(ideal_thresholds(offset=1.5e-12))
    result = tdc.transfer(dt, bits)
    assert result["step_max"] == pytest.approx(STEP, abs=0.6e-12)
    assert result["step_mean"] == pytest.approx(STEP, abs=0.1e-12)
    assert result["offset"] == pytest.approx(1.5e-12, abs=0.3e-12)
    assert result["steps"] == 16
    assert result["sign_errors"] == 0
    assert result["unsaturated"] == 0
    assert result["codes"] == 18


def test_offset_sign_follows_the_feedback_edge():
    late = tdc.transfer(*sweep_of(ideal_thresholds(offset=10e-12)))
    early = tdc.transfer(*sweep_of(ideal_thresholds(offset=-10e-12)))
    assert late["offset"] == pytest.approx(10e-12, abs=0.3e-12)
    assert early["offset"] == pytest.approx(-10e-12, abs=0.3e-12)


@pytest.mark.parametrize("wide", [2, 13])
def test_largest_step_found_at_either_end(wide):
    thresholds = ideal_thresholds()
    thresholds[wide:] += 5e-12
    result = tdc.transfer(*sweep_of(thresholds))
    assert result["step_max"] == pytest.approx(12e-12, abs=0.6e-12)
    assert result["step_min"] == pytest.approx(STEP, abs=0.6e-12)


def test_swapped_taps_are_not_monotonic():
    thresholds = ideal_thresholds()
    thresholds[[4, 5]] = thresholds[[5, 4]]
    result = tdc.transfer(*sweep_of(thresholds))
    assert result["steps"] == 15


def test_bubble_breaks_two_steps():
    dt, bits = sweep_of(ideal_thresholds())
    bits[np.argmin(np.abs(dt - 30e-12)), 3] = False
    result = tdc.transfer(dt, bits)
    assert result["steps"] == 14
    assert result["sign_errors"] == 0


def test_wrong_saturated_sign_is_counted():
    dt, bits = sweep_of(ideal_thresholds())
    above = dt > 150e-12
    below = dt < -150e-12
    bits[above, tdc.SIGN_TAP] = False
    bits[below, tdc.SIGN_TAP] = True
    result = tdc.transfer(dt, bits)
    assert result["sign_errors"] == np.count_nonzero(above) + np.count_nonzero(below)


def test_sign_tap_of_the_wrong_sense_gives_every_saturated_sign_wrong():
    thresholds = ideal_thresholds()
    dt, bits = sweep_of(thresholds)
    bits[:, tdc.SIGN_TAP] = ~bits[:, tdc.SIGN_TAP]
    result = tdc.transfer(dt, bits)
    saturated = (dt < thresholds.min()) | (dt > thresholds.max())
    assert result["sign_errors"] == np.count_nonzero(saturated)
    assert result["steps"] == 14
    assert result["thresholds"][tdc.SIGN_TAP] == pytest.approx(0.0, abs=0.6e-12)


def test_short_sweep_fails():
    dt, bits = sweep_of(ideal_thresholds(), reach=100e-12)
    with pytest.raises(MeasureError):
        tdc.transfer(dt, bits)


def test_stuck_tap_fails():
    dt, bits = sweep_of(ideal_thresholds())
    bits[:, 5] = True
    with pytest.raises(MeasureError):
        tdc.transfer(dt, bits)


def test_wrong_shape_fails():
    dt, bits = sweep_of(ideal_thresholds())
    with pytest.raises(MeasureError):
        tdc.transfer(dt, bits[:, :16])
    with pytest.raises(MeasureError):
        tdc.transfer(dt[:-1], bits)


def test_scout_fit_recovers_offset_and_step():
    thresholds = ideal_thresholds(step=9e-12, offset=-4e-12)
    dt, bits = sweep_of(thresholds, spacing=20e-12, reach=120e-12)
    offset, step = tdc.scout_fit(dt, bits)
    assert step == pytest.approx(9e-12, rel=0.15)
    assert offset == pytest.approx(-4e-12, abs=3e-12)


def test_scout_fit_refuses_a_falling_code():
    dt, bits = sweep_of(ideal_thresholds(), spacing=20e-12, reach=120e-12)
    with pytest.raises(MeasureError):
        tdc.scout_fit(-dt, bits)


def test_next_window_moves_toward_the_range():
    dt = np.arange(-120e-12, 121e-12, 20e-12)
    centre, _ = tdc.next_window(dt, np.full(dt.size, tdc.TAPS), 20e-12)
    assert centre < dt.min()
    centre, _ = tdc.next_window(dt, np.zeros(dt.size, dtype=int), 20e-12)
    assert centre > dt.max()


def test_extension_only_on_the_short_side():
    thresholds = ideal_thresholds()
    fine = np.arange(-50e-12, 80e-12, STEP / tdc.POINTS_PER_STEP)
    more = tdc.extension(thresholds, fine, STEP)
    assert more.size > 0
    assert np.all(more < fine.min())


def test_sweep_targets_reach_past_the_range_on_both_sides():
    offset, step = 2e-12, 8e-12
    fine = tdc.sweep_targets(offset, step)
    assert fine.min() == pytest.approx(offset - 9.5 * step)
    assert fine.max() == pytest.approx(offset + 9.5 * step)
    assert np.diff(fine) == pytest.approx(step / tdc.POINTS_PER_STEP)


def test_far_targets_reach_past_twice_the_range_on_both_sides():
    far = tdc.far_targets()
    assert sorted(far) == pytest.approx(sorted(-far))
    assert far.min() == pytest.approx(-400e-12) and far.max() == pytest.approx(400e-12)
    assert np.all(np.abs(far) >= 200e-12)
    assert far[0] > 0


def test_power_scales_to_the_reference_period():
    vdd = 1.8
    leakage, average = 1e-6, 101e-6
    expected = vdd * (leakage + 100e-6 * tdc.PERIOD / 10e-9)
    assert tdc.power_at_reference(leakage, average, vdd) == pytest.approx(expected)


def write_sweep(path, vdd, skews, flip_tap=None, drop=None, held=0, droop_at=None, cut=0.0, swap=None):
    """Two inputs with 20 ps edges, one cycle per skew after a warm-up, and tap outputs for a 7 ps vernier,
    up to the run's stop time less cut."""
    step = 1e-12
    periods = np.concatenate([[tdc.PERIOD], tdc.cycle_periods(len(skews), held)])
    starts = tdc.START + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    stop = tdc.START + np.sum(periods) + tdc.TAIL
    time = np.arange(0.0, stop + step / 2, step)
    skews = [0.0] + list(skews)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    outputs = np.zeros((time.size, tdc.TAPS))
    for k, (skew, start, period) in enumerate(zip(skews, starts, periods)):
        ramp = np.clip((time - start) / 20e-12, 0, 1) * (time < start + period / 2)
        ref = np.maximum(ref, ramp)
        ramp = np.clip((time - start - skew) / 20e-12, 0, 1) * (time < start + skew + period / 2)
        fb = np.maximum(fb, ramp)
        decided = (time > start + 1e-9) & (time < start + period + 0.5e-9)
        state = skew > ideal_thresholds()
        if flip_tap is not None and k > 0:
            state[flip_tap] = not state[flip_tap]
        outputs[decided] = state
        if droop_at is not None and k == len(skews) - 1:
            outputs[time > start + droop_at] = 0
    current = np.where(time < tdc.START, 5e-4, np.where(time < stop - tdc.TAIL, 1e-4, 1e-6))
    columns = {"time": time, "v(ref_clk)": ref * vdd, "v(fb_clk)": fb * vdd, "i(vtdc)": current}
    for tap, name in enumerate(tdc.OUTPUTS):
        columns[f"v({name})"] = outputs[:, tap] * vdd
    if drop:
        del columns[drop]
    keep = time <= stop - cut + step / 2
    columns = {name: values[keep] for name, values in columns.items()}
    if swap is not None:
        columns["time"][[swap, swap + 1]] = columns["time"][[swap + 1, swap]]
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.6e")


def test_read_sweep_codes_and_skew(tmp_path):
    path = tmp_path / "sweep.txt"
    skews = [-30e-12, 3e-12, 30e-12]
    write_sweep(path, 1.8, skews)
    sweep = tdc.read_sweep(path, 1.8, len(skews))
    assert sweep["dt"] == pytest.approx(skews, abs=1.5e-12)
    assert list(tdc.codes(sweep["bits"])) == [4, 9, 13]
    assert sweep["late"] == 0
    assert sweep["undecided"] == 0
    assert sweep["leakage"] == pytest.approx(1e-6)
    assert sweep["average"] == pytest.approx(1e-4, rel=0.02)


def test_read_sweep_keeps_tap_order(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 1.8, [3e-12], flip_tap=9)
    bits = tdc.read_sweep(path, 1.8, 1)["bits"][0]
    assert bits[tdc.SIGN_TAP] and bits[9] and not bits[10]


def test_read_sweep_held_cycle_reads_before_the_next_edge(tmp_path):
    path = tmp_path / "sweep.txt"
    skews = [-30e-12, 100e-12]
    write_sweep(path, 1.8, skews, held=1)
    sweep = tdc.read_sweep(path, 1.8, len(skews), held=1)
    assert list(tdc.codes(sweep["bits"])) == [4, 17]
    assert sweep["late"] == 0


def test_read_sweep_output_lost_in_a_held_cycle(tmp_path):
    path = tmp_path / "sweep.txt"
    skews = [-30e-12, 100e-12]
    write_sweep(path, 1.8, skews, held=1, droop_at=6e-9)
    sweep = tdc.read_sweep(path, 1.8, len(skews), held=1)
    assert list(tdc.codes(sweep["bits"])) == [4, 0]
    assert sweep["late"] == 1
    assert list(sweep["late_cycles"]) == [False, True]


def test_read_sweep_cut_short_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    skews = [-30e-12, 3e-12, 30e-12]
    write_sweep(path, 1.8, skews, cut=2.5e-9)
    with pytest.raises(MeasureError, match="short of"):
        tdc.read_sweep(path, 1.8, len(skews))


def test_read_sweep_power_windows_follow_the_schedule(tmp_path):
    path = tmp_path / "sweep.txt"
    skews = [-30e-12, 3e-12, 30e-12]
    write_sweep(path, 1.8, skews)
    assert tdc.record_stop(len(skews)) == pytest.approx(tdc.START + 4 * tdc.PERIOD + tdc.TAIL)
    with pytest.raises(MeasureError):
        tdc.read_sweep(path, 1.8, len(skews) + 1)


def test_read_sweep_time_out_of_order_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 1.8, [3e-12], swap=4000)
    with pytest.raises(MeasureError, match="rise strictly"):
        tdc.read_sweep(path, 1.8, 1)


def test_read_sweep_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 1.8, [0.0], drop="v(sign)")
    with pytest.raises(MeasureError):
        tdc.read_sweep(path, 1.8, 1)


def test_read_sweep_missing_cycle_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, 1.8, [0.0, 10e-12])
    with pytest.raises(MeasureError):
        tdc.read_sweep(path, 1.8, 3)


def test_read_sweep_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("time v(ref_clk)\n0.0 nonsense\n")
    with pytest.raises(MeasureError):
        tdc.read_sweep(path, 1.8, 1)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        tdc.environment()


def test_netlist_without_tdc_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ref_buffer vdd vss ref_in ref_clk\n.ends\n")
    with pytest.raises(MeasureError):
        tdc.write_includes(tmp_path, netlist, netlist)


def test_commands_place_the_edges(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc vdd vss ref fb\n.ends tdc\n.subckt ref_buffer vdd vss a y\n.ends ref_buffer\n")
    commands = tdc.deck(header, netlist, 1.8, [10e-12, -20e-12], tmp_path / "sweep.txt", 7e-12)
    lines = {line.split()[1]: line for line in commands.splitlines() if line.startswith("alter")}
    ref = [float(word) for word in lines["@vref[pwl]"].split("[")[2].split("]")[0].split()]
    fb = [float(word) for word in lines["@vfb[pwl]"].split("[")[2].split("]")[0].split()]
    ref_rise, fb_rise = np.array(ref[2::8]), np.array(fb[2::8])
    assert fb_rise - ref_rise == pytest.approx([0.0, 10e-12, -20e-12], abs=1e-16)
    assert (tmp_path / "tdc_cells.spice").resolve() == netlist.resolve()
    assert "tran 7.000e-12" in commands and commands.rstrip().endswith("quit")


def test_stalled_run_is_repeated_once_at_a_finer_ceiling(monkeypatch):
    ceilings = []

    def fake(workdir, name, text):
        ceilings.append(text)
        if len(ceilings) == 1:
            raise tdc.TimestepFailure("stalled", 2.0)
        return "data", 3.0

    monkeypatch.setattr(tdc, "simulate", fake)
    data, cpu = tdc.simulate_sweep(None, "sweep", lambda limit: limit, 7e-12)
    assert data == "data"
    assert cpu == pytest.approx(5.0)
    assert ceilings == [7e-12, pytest.approx(7e-12 * tdc.RETRY_CEILING)]


def test_second_stall_fails(monkeypatch):
    def fake(workdir, name, text):
        raise tdc.TimestepFailure("stalled", 1.0)

    monkeypatch.setattr(tdc, "simulate", fake)
    with pytest.raises(MeasureError):
        tdc.simulate_sweep(None, "sweep", lambda limit: limit, 7e-12)

