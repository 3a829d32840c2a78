import math
import re

import numpy as np
import pytest

from measure import model, plan
from measure.waves import MeasureError


def sine(frequency, stop, step, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + phase)


# deck filling

def test_fill_replaces_param_and_csparam_values():
    text = ".param a=1 b=2\n.csparam stop=3n\nr1 1 0 {a}\n"
    filled = model.fill(text, {"b": 5e-9, "stop": 40e-9})
    assert ".param a=1 b=5e-09" in filled
    assert ".csparam stop=4e-08" in filled


def test_fill_refuses_an_unknown_parameter():
    with pytest.raises(MeasureError):
        model.fill(".param a=1\n", {"c": 1})


def test_code_sources_step_each_bank_input():
    segments = ((0, 0, 0.0), (0, 64, 7e-9), (127, 0, 14e-9))
    lines = model.code_sources(segments, 1.8).splitlines()
    assert lines[0] == "vc0 c0 0 pwl(0 0 1.4e-08 0 1.41e-08 1.8)"
    assert lines[7] == "vf0 f0 0 pwl(0 0 7e-09 0 7.1e-09 1.8 1.4e-08 1.8 1.41e-08 0)"
    assert len(lines) == 7 + 64


# dco

def test_warped_frequency_adds_the_trapezoidal_stretch():
    time, value = sine(3e9, 10e-9, 1e-12)
    assert model.warped_frequency(time, value, 2e-9, 10e-9) == pytest.approx(3e9 * (1 + (2 * math.pi * 3e-3) ** 2 / 12),
                                                                           rel=1e-6)
    with pytest.raises(MeasureError):
        model.warped_frequency(time, value, 2e-9, 2.5e-9)


def dco_data(frequencies, step=1e-12):
    time = np.arange(0.0, model.DCO_STOP, step)
    bounds = [0.0, 5e-9, 10e-9, model.DCO_STOP]
    frequency = np.select([(time >= low) & (time < high) for low, high in zip(bounds[:-1], bounds[1:])],
                          frequencies, frequencies[-1])
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    return {"time": time, "vd": np.sin(2 * math.pi * phase), "vc": np.full(time.size, 0.7)}


def test_dco_figures_fit_bands_and_fine_gain():
    figures = model.dco_figures(dco_data([3.24e9, 3.25e9, 2.73e9]))
    assert figures["dco_band0"] == pytest.approx((1 / 3.24) ** 2, rel=1e-4)
    assert figures["dco_band1"] == pytest.approx(((1 / 2.73) ** 2 - (1 / 3.24) ** 2) / 127, rel=1e-3)
    assert figures["dco_fine_gain"] == pytest.approx(1e7 / 64, rel=2e-3)
    assert figures["dco_fine_reference"] == pytest.approx(3.245e9, rel=1e-4)
    assert figures["dco_amplitude"] == pytest.approx(0.5, rel=1e-3)


def test_dco_figures_refuse_a_top_code_above_the_bottom():
    with pytest.raises(MeasureError):
        model.dco_figures(dco_data([2.73e9, 2.74e9, 3.24e9]))


def test_fine_gain_scales_with_the_cube_of_the_band():
    params = {"dco_band0": 1 / 9, "dco_band1": 0.0, "dco_band2": 0.0, "dco_fine_gain": 120e3,
              "dco_fine_reference": 1.5e9}
    assert model.fine_gain_at(params, 10) == pytest.approx(960e3)


# ilfd

def stepped_divider(offsets, fin=3.0e9, slip=None):
    segment = model.ILFD_SEGMENT
    time = np.arange(0.0, len(model.ILFD_STEPS) * segment, 2e-12)
    index = np.clip(((time - 1e-9) // segment).astype(int), 0, len(offsets) - 1)
    phase = model.input_phase(time, fin) / 3 + np.array(offsets)[index]
    if slip is not None:
        phase = phase + np.where(index == slip, 5e6 * (time - slip * segment), 0.0)
    return time, np.sin(2 * math.pi * phase)


def test_segment_phases_follow_the_stepped_input():
    offsets = [0.15 - 0.025 * index for index in range(len(model.ILFD_STEPS))]
    phases = model.segment_phases(*stepped_divider(offsets), 3.0e9)
    assert len(phases) == len(model.ILFD_STEPS)
    for (found, still, _), offset in zip(phases, offsets):
        assert still
        assert abs((found - offset + 0.5) % 1 - 0.5) < 1e-3


def test_segment_phases_see_a_slipping_segment():
    phases = model.segment_phases(*stepped_divider([0.0] * len(model.ILFD_STEPS), slip=4), 3.0e9)
    assert [still for _, still, _ in phases] == [index != 4 for index in range(len(model.ILFD_STEPS))]
    assert phases[4][2] == pytest.approx(5e6, rel=0.01)


def test_input_phase_steps_by_delta_each_segment():
    segment = model.ILFD_SEGMENT
    middles = (np.arange(len(model.ILFD_STEPS)) + 0.5) * segment
    rates = (model.input_phase(middles + 1e-9, 3.0e9) - model.input_phase(middles - 1e-9, 3.0e9)) / 2e-9
    assert rates == pytest.approx([3.0e9 + step * model.ILFD_DELTA for step in model.ILFD_STEPS], rel=1e-9)
    ends = np.arange(1, len(model.ILFD_STEPS)) * segment
    assert model.input_phase(ends + 1e-15, 3.0e9) == pytest.approx(model.input_phase(ends - 1e-15, 3.0e9),
                                                                     abs=1e-4)


def test_sweep_meets_the_window_edges():
    inputs = [3.0e9 + step * model.ILFD_DELTA for step in model.ILFD_STEPS]
    assert 2.94e9 in inputs and 3.06e9 in inputs
    assert min(inputs) < 2.94e9 - 2 * model.ILFD_DELTA and max(inputs) > 3.06e9 + 2 * model.ILFD_DELTA


def test_deck_source_matches_the_input_phase():
    deck = (model.ROOT / "bench" / "model_ilfd_lock.sp").read_text()
    assert re.search(r"^\.param .*\bdelta=20e6\b.*\bsegments=13\b", deck, re.M)
    assert deck.count("min(floor(time / {segment}), {segments} - 1)") == 10


OUTPUTS = [0.976e9, 0.988e9, 1.0e9, 1.012e9, 1.024e9]


def test_lock_window_from_the_locked_run():
    assert model.lock_window(OUTPUTS, [False, True, True, True, False]) == pytest.approx((1.0e9, 18e6))
    assert model.lock_window(OUTPUTS, [True, True, True, False, False]) == pytest.approx((0.988e9, 18e6))
    assert model.lock_window(OUTPUTS, [False, False, True, True, True]) == pytest.approx((1.012e9, 18e6))
    assert model.lock_window(OUTPUTS, [True] * 5) == pytest.approx((1.0e9, 30e6))


def test_lock_window_takes_the_longest_run_and_a_narrow_one_when_none_holds():
    assert model.lock_window(OUTPUTS, [True, False, True, True, False]) == pytest.approx((1.006e9, 12e6))
    assert model.lock_window(OUTPUTS, [False] * 5) == pytest.approx((1.0e9, 3e6))


def test_lock_window_refuses_garbled_input():
    with pytest.raises(MeasureError):
        model.lock_window(OUTPUTS[::-1], [True] * 5)
    with pytest.raises(MeasureError):
        model.lock_window(OUTPUTS, [True] * 4)


FREE = [1.10e9, 1.05e9, 1.0e9, 0.95e9, 0.9e9, 0.88e9, 0.86e9, 0.84e9]


def test_ilfd_parameters_scale_every_code_from_the_fitted_one():
    table = model.ilfd_parameters(FREE, {2: (1.01e9, 30e6)})
    assert table["ilfd_free2"] == pytest.approx(1.01e9)
    assert table["ilfd_free0"] == pytest.approx(1.111e9)
    assert table["ilfd_lock2"] == pytest.approx(30e6)
    assert table["ilfd_lock4"] == pytest.approx(30e6 * 0.9)


def test_ilfd_parameters_take_the_nearest_fitted_code_in_both_orders():
    fits = {2: (1.01e9, 30e6), 3: (0.94e9, 40e6)}
    for order in (fits, dict(reversed(list(fits.items())))):
        table = model.ilfd_parameters(FREE, order)
        assert table["ilfd_free2"] == pytest.approx(1.01e9)
        assert table["ilfd_free3"] == pytest.approx(0.94e9)
        assert table["ilfd_lock1"] == pytest.approx(30e6 * 1.05 / 1.0)
        assert table["ilfd_lock6"] == pytest.approx(40e6 * 0.86 / 0.95)


@pytest.mark.parametrize("first, centre, target, code", [
    (2, 1.03e9, 1.0e9, 3),
    (2, 0.97e9, 1.0e9, 1),
    (2, 1.06e9, 1.0e9, 3),
    (2, 1.003e9, 1.0e9, 3),
    (2, 0.997e9, 1.0e9, 1),
    (0, 1.2e9, 1.0e9, 4),
    (7, 0.8e9, 1.0e9, 1),
    (0, 1.102e9, 1.1e9, 1),
    (0, 1.098e9, 1.1e9, 1),
    (7, 0.838e9, 0.84e9, 6),
    (7, 0.842e9, 0.84e9, 6),
])
def test_second_code(first, centre, target, code):
    assert model.second_code(FREE, first, centre, target) == code


def test_second_code_refuses_a_bank_out_of_order():
    with pytest.raises(MeasureError):
        model.second_code(FREE[:3] + FREE[4:5] + FREE[3:4] + FREE[5:], 2, 1.0e9, 1.0e9)


# chain and tdc

def test_chain_fit_reads_ratio_latency_and_boundary():
    tank = np.arange(0, 60) * 1e-9
    feedback = np.array([14.744e-9, 24.744e-9, 40.744e-9])
    rows = model.release_figures(tank, np.array([5.43e-9, 30.93e-9]), feedback, np.array([25.2e-9]))
    assert [row[1] for row in rows] == [14, 40]
    assert rows[0][2] == pytest.approx(0.744e-9)
    assert rows[0][3] == pytest.approx(10e-9) and math.isnan(rows[1][3])
    latency, boundary = model.chain_fit(rows)
    assert latency == 10
    assert 0.43 < boundary < 0.93
    assert model.chain_ratio(rows) == 10


def test_chain_ratio_reads_a_divide_by_five():
    rows = [(5.43, 9, 0.7e-9, 5e-9), (30.93, 35, 0.7e-9, float("nan"))]
    assert model.chain_ratio(rows) == 5
    with pytest.raises(MeasureError):
        model.chain_ratio([(5.43, 9, 0.7e-9, 5e-9), (30.93, 35, 0.7e-9, 10e-9)])
    with pytest.raises(MeasureError):
        model.chain_ratio([(5.43, 9, 0.7e-9, float("nan"))])


def test_chain_fit_refuses_latencies_no_boundary_explains():
    with pytest.raises(MeasureError):
        model.chain_fit([(5.2, 14, 0.7e-9, 1e-8), (20.4, 31, 0.7e-9, 1e-8), (33.7, 42, 0.7e-9, 1e-8)])


def tdc_readings(step, offset, differences):
    thresholds = (np.arange(17) - 8) * step + offset
    return [[int(difference > threshold) for threshold in thresholds] for difference in differences]


def test_tdc_fit_recovers_step_and_offset():
    differences = np.arange(-95e-12, 90e-12, 18e-12)
    step, offset = model.tdc_fit(differences, tdc_readings(8e-12, 3e-12, differences))
    assert step == pytest.approx(8e-12, abs=0.5e-12)
    assert offset == pytest.approx(3e-12, abs=2e-12)
    shuffled = np.random.default_rng(1).permutation(differences.size)
    assert model.tdc_fit(differences[shuffled], np.array(tdc_readings(8e-12, 3e-12, differences))[shuffled])[0] == step


def test_tdc_fit_refuses_a_reversed_line_and_a_short_sweep():
    differences = np.arange(-95e-12, 90e-12, 18e-12)
    with pytest.raises(MeasureError):
        model.tdc_fit(differences, [row[::-1] for row in tdc_readings(8e-12, 0, differences)])
    with pytest.raises(MeasureError):
        model.tdc_fit(differences[:4], tdc_readings(8e-12, 0, differences[:4]))


def two_sweeps(sign_threshold):
    """A rising coarse sweep of 8 ps slides and a falling fine sweep of 2 ps slides, as the fit deck reads them."""
    coarse = np.arange(-50e-12, 55e-12, 8e-12)
    fine = np.arange(14e-12, -19e-12, -2e-12)
    bits = tdc_readings(6e-12, 3e-12, coarse) + tdc_readings(6e-12, sign_threshold, fine)
    return np.concatenate([coarse, fine]), np.array(bits)


def test_tdc_figures_take_the_step_from_the_coarse_sweep_and_the_offset_from_the_fine_one():
    differences, bits = two_sweeps(-1.5e-12)
    step, offset = model.tdc_figures(differences, bits)
    assert step == pytest.approx(6e-12, abs=0.6e-12)
    # the sign tap turns between -2 and 0 ps in the fine sweep, not at the coarse line's 3 ps
    assert offset == pytest.approx(-1e-12, abs=0.1e-12)
    differences, bits = two_sweeps(4.5e-12)
    assert model.tdc_figures(differences, bits)[1] == pytest.approx(5e-12, abs=0.1e-12)


def test_tdc_figures_refuse_sweeps_out_of_order_or_missing():
    differences, bits = two_sweeps(0.0)
    split = model.sweeps(differences)
    assert split == 14
    with pytest.raises(MeasureError):
        model.tdc_figures(differences[:split], bits[:split])
    with pytest.raises(MeasureError):
        model.tdc_figures(np.concatenate([differences[split:], differences[:split]]),
                          np.concatenate([bits[split:], bits[:split]]))
    with pytest.raises(MeasureError, match="sign tap"):
        model.tdc_figures(differences, np.concatenate([bits[:split], bits[split:] * 0]))


# model runs

def test_control_lines_lay_out_the_input_vector():
    lines = model.control_lines([(100e-9, 4, 0x1014)], {"coarse": 54, "fine": 56, "ilfd": 3}).splitlines()
    states = [word[0] for word in lines[4].split()[1:]]
    assert float(lines[4].split()[0]) == pytest.approx(100e-9)
    assert len(states) == 40
    assert states[:2] == ["1", "1"]
    assert "".join(states[2:5]) == "011"
    assert "".join(states[5:12]) == format(54, "07b")
    assert "".join(states[12:19]) == format(56, "07b")
    assert states[19] == "1"
    assert "".join(states[20:24]) == "0100"
    assert "".join(states[24:40]) == format(0x1014, "016b")
    assert lines[0].split()[1] == "0s"
    assert lines[5].split()[20] == "0s"
    with pytest.raises(MeasureError):
        model.control_lines([(1e-9, 4, 1)])
    with pytest.raises(MeasureError):
        model.control_lines([(100e-9, 4, 1), (105e-9, 6, 1)])


def test_warm_start_writes_trust_warm_on_the_third_edge():
    lines = model.control_lines([], {"coarse": 54, "fine": 56, "ilfd": 3}).splitlines()
    assert len(lines) == 4
    time, *states = lines[2].split()
    assert float(time) == pytest.approx(model.RESET_RELEASE + 2 * plan.REF_PERIOD)
    assert "".join(state[0] for state in states[19:40]) == "1" + "0000" + format(0x20, "016b")
    assert float(lines[3].split()[0]) == pytest.approx(model.RESET_RELEASE + 3 * plan.REF_PERIOD)
    assert lines[3].split()[20] == "0s"
    assert len(model.control_lines([]).splitlines()) == 2


def test_control_lines_join_back_to_back_writes():
    lines = model.control_lines([(100e-9, 4, 1), (110e-9, 6, 2)]).splitlines()
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(set(times))
    assert len(lines) == 5


def test_read_trace_takes_lines_behind_progress_text():
    log = (" Reference value :  2.0e-06loop_trace 3 1 -1 55 1 54 3 9 0 0 0 0 2 480 512 0\n"
           "loop_trace 4 1 1 56 1 54 3 9 0 1 0 0 2 480 512 1\n")
    trace = model.read_trace(log)
    assert trace.shape == (2, 16)
    assert model.field(trace, "error_half").tolist() == [-1, 1]
    assert model.field(trace, "monitor_freq").tolist() == [0, 1]
    assert model.field(trace, "ilfd_narrow").tolist() == [0, 1]
    with pytest.raises(MeasureError):
        model.read_trace("no trace here")


def test_read_trace_refuses_lines_without_ilfd_narrow():
    with pytest.raises(MeasureError):
        model.read_trace("loop_trace 3 1 -1 55 1 54 3 9 0 0 0 0 2 480 512\n")


def phase_data(lag_cycles, cycles=20):
    time = np.linspace(0, cycles * 1e-8, 4001)
    reference = 0.25 + time / 1e-8
    return {"time": time, "v(ref_phase)": reference, "v(fb_phase)": reference - lag_cycles + 7}


def test_reference_edges_read_late_and_early_feedback():
    times, errors = model.reference_edges(phase_data(0.002))
    assert times[0] == pytest.approx(0.75e-8)
    assert errors == pytest.approx(np.full(errors.size, 20e-12), abs=1e-15)
    assert model.reference_edges(phase_data(-0.0007))[1] == pytest.approx(np.full(errors.size, -7e-12), abs=1e-15)
    assert model.reference_edges(phase_data(0.6))[1][0] == pytest.approx(-4e-9)


def test_reference_edges_refuse_a_phase_that_runs_back():
    data = phase_data(0.0)
    data["v(ref_phase)"] = data["v(ref_phase)"][::-1]
    with pytest.raises(MeasureError):
        model.reference_edges(data)


def trace_with(columns, length=10):
    trace = np.zeros((length, 15), dtype=int)
    for name, values in columns.items():
        trace[:, model.TRACE_FIELDS.index(name)] = values
    return trace


def test_rising_flags_count_flag_windows_not_cycles():
    trace = trace_with({"monitor_freq": [0, 1, 1, 0, 0, 0, 0, 0, 0, 0], "monitor_ratio": [0, 0, 0, 0, 1, 1, 0, 1, 0, 0]})
    assert model.rising_flags(trace, 0, 10) == 3
    assert model.rising_flags(trace, 2, 10) == 3
    assert model.rising_flags(trace, 6, 10) == 1


def test_first_compared_follows_the_restart():
    assert model.first_compared(trace_with({"state": [0, 7, 7, 7, 8, 8, 8, 9, 9, 9]})) == 5
    with pytest.raises(MeasureError):
        model.first_compared(trace_with({"state": [7] * 10}))


def test_warm_codes_pick_band_fine_and_tank():
    params = model.nominal()
    codes = model.warm_codes(params)
    assert codes == {"coarse": 53, "fine": 23, "ilfd": 3}
    params["ilfd_free3"] = 1.02e9
    params["ilfd_free5"] = 1.001e9
    assert model.warm_codes(params)["ilfd"] == 5


def test_gain_word_packs_kp_and_ki():
    assert model.gain_word(1.25, 1 / 8) == 0x1014
    assert model.gain_word(1.25, 0) == 0x0014
    with pytest.raises(MeasureError):
        model.gain_word(1.3, 1 / 64)


def test_param_lines_need_every_parameter():
    lines = model.param_lines(model.nominal())
    assert ".param dco_fine_gain=130000\n" in lines
    broken = model.nominal()
    del broken["tdc_step"]
    with pytest.raises(MeasureError):
        model.param_lines(broken)
    broken = model.nominal()
    broken["tdc_step"] = float("nan")
    with pytest.raises(MeasureError):
        model.param_lines(broken)


# model run from the transistor run's state

def fake_runner(natural, moves_reference=True, calls=None):
    """A stand-in for run_model: reference edges every 10 ns, the restart on row 7, and fb - ref
    errors that a move of the reference after move_at shifts by the move."""
    def run(folder, params, stop, warm=None, writes=(), move=0.0, move_at=1.0, shift=0.0, shift_at=1.0, **_):
        if calls is not None:
            calls.append({"move": move, "move_at": move_at, "shift_at": shift_at})
        edges = 10e-9 * np.arange(30) + 2.5e-9
        errors = np.array(natural, dtype=float)
        if moves_reference:
            errors = errors + np.where(edges > move_at, move, 0.0)
        states = [0] * 3 + [7] * 5 + [8] * 22
        return trace_with({"state": states}, length=30), edges, errors
    return run


def test_run_from_state_sets_row_zero_and_moves_only_after_the_restart(monkeypatch, tmp_path):
    natural = 400e-12 - 2e-12 * np.arange(30)
    calls = []
    monkeypatch.setattr(model, "run_model", fake_runner(natural, calls=calls))
    sequence = model.run_from_state(tmp_path, {}, {"coarse": 53, "fine": 19, "ilfd": 3}, 20.0, 10)
    first = 9
    move = 20e-12 - natural[first - 1]
    assert calls[1]["move"] == pytest.approx(move)
    assert calls[1]["move_at"] == pytest.approx(10e-9 * (first - 2) + 2.5e-9 + model.MOVE_DELAY)
    assert sequence == pytest.approx((natural[first:first + 10] + move) * 1e12)
    assert sequence[0] == pytest.approx(18.0)


def test_run_from_state_fails_when_the_move_does_not_reach_row_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(30, 400e-12), moves_reference=False))
    with pytest.raises(MeasureError):
        model.run_from_state(tmp_path, {}, {"coarse": 53, "fine": 19, "ilfd": 3}, 20.0, 10)


@pytest.mark.parametrize("natural", [4.6e-9, -3.6e-9])
def test_run_from_state_refuses_a_move_past_the_next_edge(monkeypatch, tmp_path, natural):
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(30, natural)))
    with pytest.raises(MeasureError):
        model.run_from_state(tmp_path, {}, {"coarse": 53, "fine": 19, "ilfd": 3}, 20.0, 10)


def test_move_pulse_of_the_model_deck_holds_the_move():
    line = next(line for line in (model.ROOT / "bench" / "model_loop.sp").read_text().splitlines()
                if line.startswith("vmove "))
    move, move_at = -2e-9, 80e-9
    body = line[line.index("pwl(") + 4:line.rindex(")")]
    numbers = []
    for word in re.findall(r"\{[^}]*\}|[^\s{}]+", body):
        expression = re.sub(r"(\d)n\b", r"\1e-9", word.strip("{}"))
        numbers.append(eval(expression, {"move": move, "move_at": move_at}))
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) >= 0)
    area = np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2)
    assert area == pytest.approx(move)
    assert times[-1] - move_at == pytest.approx(5e-9)


# agreement

def test_decay_rate_of_a_geometric_sequence():
    assert model.decay_rate(20 * 0.7 ** np.arange(10)) == pytest.approx(0.7)
    assert model.decay_rate(20 * (-0.5) ** np.arange(10)) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        model.decay_rate([1.0, 2.0])
    with pytest.raises(MeasureError):
        model.decay_rate(np.zeros(10))


def test_agreement_known_answer():
    transistor = 20 * 0.6 ** np.arange(10)
    total, rms, rate = model.agreement(transistor + 1.0, transistor)
    assert rms == pytest.approx(5.0)
    assert total >= rms
    same = model.agreement(transistor, transistor)
    assert same == (0.0, 0.0, 0.0)


def test_half_loop_gain_fails_a_ten_cycle_phase_step():
    cycles = np.arange(10)
    gain = 0.4
    transistor = 20 * (1 - gain) ** cycles
    model_half = 20 * (1 - gain / 2) ** cycles
    total, rms, rate = model.agreement(model_half, transistor)
    assert total > 30
    assert rate > rms


def test_agreement_takes_the_larger_part_in_either_order():
    transistor = 20 * 0.6 ** np.arange(10)
    offset = transistor + 6.0
    total, rms, rate = model.agreement(offset, transistor)
    assert rms > rate and total == rms
    slower = 20 * 0.66 ** np.arange(10)
    total, rms, rate = model.agreement(slower, transistor)
    assert rate > rms and total == rate
    assert model.agreement(transistor, slower)[2] == pytest.approx(100 * (0.66 - 0.6) / 0.66, rel=1e-6)


def test_agreement_refuses_garbled_input():
    good = 20 * 0.6 ** np.arange(10)
    with pytest.raises(MeasureError):
        model.agreement(good[:9], good)
    with pytest.raises(MeasureError):
        model.agreement(np.where(np.arange(10) == 3, np.nan, good), good)
    with pytest.raises(MeasureError):
        model.agreement(good, np.zeros(10))
    with pytest.raises(MeasureError):
        model.agreement([[1.0, 2.0]], [[1.0, 2.0]])


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_read_trace_refuses_a_missing_cycle():
    line = "loop_trace {} 1 0 32 0 64 4 9 0 0 0 0 0 0 0 0\n"
    assert model.read_trace(line.format(5) + line.format(6)).shape == (2, 16)
    with pytest.raises(MeasureError, match="consecutive"):
        model.read_trace(line.format(5) + line.format(7))


def test_read_params_refuses_repeated_missing_or_non_finite_values(tmp_path):
    path = tmp_path / "fit.param"
    path.write_text(".param tdc_step=8e-12\n.param tdc_offset=1e-12\n")
    assert model.read_params(path) == {"tdc_step": 8e-12, "tdc_offset": 1e-12}
    for text in (".param tdc_step=8e-12\n.param tdc_step=9e-12\n", ".param tdc_step=nan\n",
                 ".param tdc_step=inf\n", ".param tdc_step=eight\n", "\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.read_params(path)
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "none.param")


def test_nominal_cold_start_verdict_follows_the_lock_flag(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model, "require_tools", lambda pdk=True: None)
    result = {"lock_time_us": 79.0, "reached": 1, "cal_error": 0, "state": 9, "hops": 0, "coarse": 53, "fine": 20,
              "ilfd_code": 4}
    monkeypatch.setattr(model, "cold_start", lambda *args, **kwargs: dict(result))
    assert model.main(["--nominal", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("cold start: lock flag 79.0 us")
    result.update(reached=0, lock_time_us=140.0, state=11, cal_error=1)
    assert model.main(["--nominal", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("cold start: no lock flag")


@pytest.mark.parametrize("cal_error, claimed, status", [(1, 0, 0), (0, 0, 1), (1, 1, 1), (0, 1, 1)])
def test_unlockable_verdict_needs_cal_error_and_no_lock(monkeypatch, tmp_path, capsys, cal_error, claimed, status):
    monkeypatch.setattr(model, "require_tools", lambda pdk=True: None)
    monkeypatch.setattr(model, "unlockable", lambda *args: {
        "cal_error": cal_error, "state": 11, "lock_claimed": claimed, "ilfd_narrow": 0, "cal_error_us": 60.0,
        "ilfd_codes_tried": 8, "run_us": 80.0})
    assert model.main(["--nominal", "--unlockable", "--folder", str(tmp_path)]) == status
    assert capsys.readouterr().out.splitlines()[-1].startswith("unlockable: cal_error")


def test_unlockable_refuses_ilfd_narrow(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model, "require_tools", lambda pdk=True: None)
    monkeypatch.setattr(model, "unlockable", lambda *args: {
        "cal_error": 1, "state": 11, "lock_claimed": 0, "ilfd_narrow": 1, "cal_error_us": 60.0,
        "ilfd_codes_tried": 8, "run_us": 80.0})
    assert model.main(["--nominal", "--unlockable", "--folder", str(tmp_path)]) == 1


def tank_table(free, lock):
    table = {}
    for code in range(plan.ILFD_CODES):
        table[f"ilfd_free{code}"] = free[code] if isinstance(free, (list, tuple)) else free
        table[f"ilfd_lock{code}"] = lock
    return table


def test_narrowed_nominal_cuts_the_centred_code_alone():
    params = model.nominal()
    narrow, dividing = model.narrowed(params)
    # code 3 runs free at 1.000 GHz, 20 MHz from either edge at the output
    assert narrow["ilfd_lock3"] == pytest.approx(18e6)
    for code in (0, 1, 2, 4, 5, 6, 7):
        assert narrow[f"ilfd_lock{code}"] == params[f"ilfd_lock{code}"]
    assert dividing == [2, 3, 4]
    assert params["ilfd_lock3"] == 23e6


@pytest.mark.parametrize("free, held, missed", [(1.010e9, 1.02e9, 0.98e9), (0.990e9, 0.98e9, 1.02e9)])
def test_narrowed_code_misses_its_farther_edge_alone(free, held, missed):
    narrow, dividing = model.narrowed(tank_table(free, 40e6))
    lock = narrow["ilfd_lock0"]
    assert lock == pytest.approx(28e6)
    assert abs(free - held) < lock and abs(free - missed) > lock
    assert abs(free - 1.0e9) + model.NARROW_MARGIN < lock
    assert dividing == list(range(plan.ILFD_CODES))


def test_narrowed_keeps_a_range_already_short_of_both_edges():
    narrow, _ = model.narrowed(tank_table(1.0e9, 5e6))
    assert narrow["ilfd_lock0"] == 5e6


def test_narrowed_refuses_a_tank_that_divides_nothing_or_a_missing_code():
    with pytest.raises(MeasureError, match="divides 3.0 GHz"):
        model.narrowed(tank_table(1.1e9, 40e6))
    params = tank_table(1.0e9, 23e6)
    del params["ilfd_lock7"]
    with pytest.raises(MeasureError, match="ilfd_lock7"):
        model.narrowed(params)


@pytest.mark.parametrize("reached, narrow, cal_error, status", [(1, 1, 0, 0), (0, 1, 0, 1), (1, 0, 0, 1),
                                                                (1, 1, 1, 1)])
def test_narrow_verdict_needs_lock_ilfd_narrow_and_no_cal_error(monkeypatch, tmp_path, capsys, reached, narrow,
                                                                cal_error, status):
    monkeypatch.setattr(model, "require_tools", lambda pdk=True: None)
    monkeypatch.setattr(model, "narrow_start", lambda *args: {
        "lock_time_us": 81.3 if reached else 140.0, "reached": reached, "cal_error": cal_error, "state": 9,
        "hops": 0, "coarse": 53, "fine": 23, "ilfd_code": 3, "ilfd_narrow": narrow, "codes_dividing": 3})
    assert model.main(["--nominal", "--narrow", "--folder", str(tmp_path)]) == status
    assert capsys.readouterr().out.splitlines()[-1].startswith("narrow: lock flag")
