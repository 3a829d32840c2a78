import tomllib

import numpy as np
import pytest

from measure import loop, model, plan, step
from measure.waves import MeasureError

CASE = plan.ROOT / "tests" / "cases" / "step_tt.txt"
CASE_FIT = plan.ROOT / "tests" / "cases" / "step_tt_model.param"


def rise_and_fall(cycles=31):
    """2 ps a cycle up to 28 ps at cycle 14, then 2 ps a cycle down, so half of the peak is back at cycle 21."""
    index = np.arange(cycles, dtype=float)
    return np.where(index <= 14, 2e-12 * index, 28e-12 - 2e-12 * (index - 14))


def agree_frequency_limit():
    with open(plan.ROOT / "signoff" / "fourclk.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "agree_frequency")


# response shape

def test_peak_and_half_back_of_a_known_response():
    shape = step.response(rise_and_fall())
    assert shape["peak_cycle"] == 14
    assert shape["peak_s"] == pytest.approx(28e-12)
    assert shape["half_back_cycle"] == 21


def test_response_of_either_sign_and_offset_start():
    errors = rise_and_fall()
    low = step.response(-errors)
    assert low["peak_cycle"] == 14 and low["peak_s"] == pytest.approx(-step.response(errors)["peak_s"])
    shifted = step.response(errors + 7e-12)
    assert shifted["peak_s"] == pytest.approx(step.response(errors)["peak_s"])


def test_response_that_never_comes_back():
    shape = step.response(np.arange(31) * 4e-12)
    assert shape["peak_cycle"] == 30 and shape["half_back_cycle"] == -1


@pytest.mark.parametrize("errors", [np.arange(10) * 1e-12, np.full(31, np.nan), np.zeros((31, 2))])
def test_short_or_garbled_response_fails(errors):
    with pytest.raises(MeasureError):
        step.response(errors)


# step seen by the loop

def test_seen_step_of_a_known_ramp_and_its_sign():
    assert step.seen_step([-1e-12, 3e-12, 9e-12], 10e-9) == pytest.approx(400e-6)
    assert step.seen_step([3e-12, -1e-12], 10e-9) == pytest.approx(-400e-6)
    assert step.seen_step([0.0, 4e-12], 5e-9) == pytest.approx(800e-6)


@pytest.mark.parametrize("errors, period", [([1e-12], 1e-8), ([np.nan, 1e-12], 1e-8), ([0.0, 1e-12], 0.0)])
def test_seen_step_of_garbled_input_fails(errors, period):
    with pytest.raises(MeasureError):
        step.seen_step(errors, period)


# registers

def test_step_registers_set_ki_one_eighth_and_no_gear():
    assert step.registers() == [(4, 0x1014), (6, 0x2400)]
    assert step.registers(ki=0.0) == [(4, 0x0014), (6, 0x2400)]
    assert loop.gains_word(step.KP, step.KI) >> 8 == 16


# model run from the transistor run's step edge

def fake_runner(natural, calls, moves_reference=True):
    """A stand-in for run_model: reference edges every 10 ns, the restart on row 7 (acquisition from
    row 8), and fb - ref errors that a move of the reference after move_at shifts by the move, and
    that a reference stepped by shift over the 1 ns ramp from shift_at turns into a ramp."""
    def run(folder, params, stop, warm=None, writes=(), move=0.0, move_at=1.0, shift=0.0, shift_at=1.0, **_):
        calls.append({"stop": stop, "writes": list(writes), "move": move, "move_at": move_at, "shift": shift,
                      "shift_at": shift_at})
        edges = 10e-9 * np.arange(60) + 2.5e-9
        errors = np.array(natural, dtype=float)
        if moves_reference:
            errors = errors + np.where(edges > move_at, move, 0.0)
            edges = edges - np.where(edges > move_at, move, 0.0)
        elapsed = np.clip(edges - shift_at, 0.0, None)
        errors = errors + shift * np.where(elapsed < 1e-9, elapsed ** 2 / 2e-9, elapsed - 0.5e-9)
        states = [0] * 3 + [7] * 5 + [8] * 52
        trace = np.zeros((60, len(model.TRACE_FIELDS)), dtype=int)
        trace[:, model.TRACE_FIELDS.index("state")] = states
        return trace, edges, errors
    return run


def test_model_step_moves_row_zero_and_steps_on_it(monkeypatch, tmp_path):
    natural = np.full(60, 150e-12)
    calls = []
    monkeypatch.setattr(model, "run_model", fake_runner(natural, calls))
    sequence = step.model_step(tmp_path, {}, {"coarse": 53, "fine": 20, "ilfd": 2}, -2e-12, 400e-6, cycles=30)
    row = 8
    assert calls[1]["move"] == pytest.approx(-152e-12)
    assert calls[1]["move_at"] == pytest.approx(10e-9 * (row - 1) + 2.5e-9 + model.MOVE_DELAY)
    assert calls[1]["shift"] == 400e-6
    assert calls[1]["shift_at"] == pytest.approx(10e-9 * row + 2.5e-9 + 152e-12 - step.SHIFT_LEAD)
    assert sequence.size == 31
    assert sequence[0] == pytest.approx(-2e-12 + 400e-6 * 0.125e-9)
    assert sequence[1] - sequence[0] == pytest.approx(400e-6 * (10e-9 - 0.125e-9))
    assert sequence[2] - sequence[1] == pytest.approx(4e-12)
    assert calls[1]["writes"][0][1:] == (model.REG_GAINS, model.gain_word(1.25, 1 / 8))


def test_model_step_writes_ki_zero_when_asked(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(60, 0.0), calls))
    step.model_step(tmp_path, {}, {"coarse": 53, "fine": 20, "ilfd": 2}, 0.0, 400e-6, ki=0.0)
    assert all(call["writes"][0][2] == model.gain_word(1.25, 0.0) for call in calls)
    assert all(call["writes"][1][1:] == (model.REG_GEAR, model.BAND_UNITS << 8) for call in calls)


def test_model_step_fails_when_the_move_misses_row_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(60, 150e-12), [], moves_reference=False))
    with pytest.raises(MeasureError):
        step.model_step(tmp_path, {}, {"coarse": 53, "fine": 20, "ilfd": 2}, -2e-12, 400e-6)


# recorded runs

def test_step_record_round_trip_and_garbled(tmp_path):
    errors = rise_and_fall(31)
    path = tmp_path / "step.txt"
    step.write_errors(path, "tt", {"coarse": 53, "fine": 20, "ilfd": 2}, 398.5, errors, errors * 0.9, errors * 1.5)
    transistor, model_errors, proportional, step_ppm, codes = step.read_errors(path)
    assert transistor == pytest.approx(errors, abs=1e-15)
    assert proportional == pytest.approx(errors * 1.5, abs=1e-15)
    assert step_ppm == pytest.approx(398.5)
    assert codes == {"coarse": 53, "fine": 20, "ilfd": 2}
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-3]) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:10] + ["7 4.2 x 3.1"] + lines[11:]) + "\n")
    (tmp_path / "no_state.txt").write_text("\n".join(line for line in lines if "step_ppm" not in line) + "\n")
    for name in ("short.txt", "garbled.txt", "no_state.txt", "absent.txt"):
        with pytest.raises(MeasureError):
            step.read_errors(tmp_path / name)


def test_agreement_compares_the_rows_after_the_step_edge():
    errors = rise_and_fall(31) + 3e-12
    assert step.agreement(errors, errors)[0] == pytest.approx(0.0, abs=1e-9)
    moved_edge = errors.copy()
    moved_edge[0] += 50e-12
    assert step.agreement(moved_edge, errors)[0] == pytest.approx(0.0, abs=1e-9)
    scaled = step.agreement(errors * 0.5, errors)[0]
    assert scaled >= 100 * np.sqrt(np.mean((errors[1:] * 0.5) ** 2)) / np.max(errors[1:]) - 1e-6
    assert step.agreement(errors, errors * 0.5)[0] != pytest.approx(scaled)
    with pytest.raises(MeasureError):
        step.agreement(errors[:10], errors)


# design review R14: the figure must tell a model without its integral path from the transistors

def test_recorded_integral_free_model_fails_the_row():
    transistor, model_errors, proportional, _, _ = step.read_errors(CASE)
    removed = step.agreement(proportional, transistor)[0]
    assert removed > agree_frequency_limit()
    assert removed > step.agreement(model_errors, transistor)[0]


def test_model_rerun_without_its_integral_path_fails_the_row(tmp_path):
    transistor, _, _, step_ppm, codes = step.read_errors(CASE)
    params = loop.on_frequency(model.read_params(CASE_FIT), codes)
    proportional = step.model_step(tmp_path / "ki0", params, codes, transistor[0], step_ppm * 1e-6, ki=0.0)
    assert proportional[0] == pytest.approx(transistor[0], abs=model.ALIGN_TOLERANCE)
    assert step.agreement(proportional, transistor)[0] > agree_frequency_limit()
