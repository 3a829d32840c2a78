import tomllib

import numpy as np
import pytest

from measure import loop, model, plan, step
from measure.waves import MeasureError

CASE = plan.ROOT / "tests" / "cases" / "step_tt.txt"
CASE_FIT = plan.ROOT / "tests" / "cases" / "step_tt_model.param"


def rise_and_fall(cycles=16):
    """4 ps a cycle up to 24 ps at cycle 6, then 3 ps a cycle down, so half of the peak is back at cycle 10."""
    index = np.arange(cycles, dtype=float)
    return np.where(index <= 6, 4e-12 * index, 24e-12 - 3e-12 * (index - 6))


def agree_frequency_limit():
    with open(plan.ROOT / "signoff" / "fourclk.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "agree_frequency")


# response shape

def test_peak_and_half_back_of_a_known_response():
    shape = step.response(rise_and_fall())
    assert shape["peak_cycle"] == 6
    assert shape["peak_s"] == pytest.approx(24e-12)
    assert shape["half_back_cycle"] == 10


def test_response_of_either_sign_and_offset_start():
    errors = rise_and_fall()
    low = step.response(-errors)
    assert low["peak_cycle"] == 6 and low["peak_s"] == pytest.approx(-step.response(errors)["peak_s"])
    shifted = step.response(errors + 7e-12)
    assert shifted["peak_s"] == pytest.approx(step.response(errors)["peak_s"])


def test_response_that_never_comes_back():
    shape = step.response(np.arange(16) * 4e-12)
    assert shape["peak_cycle"] == 15 and shape["half_back_cycle"] == -1


@pytest.mark.parametrize("errors", [np.arange(10) * 1e-12, np.full(16, np.nan), np.zeros((16, 2))])
def test_short_or_garbled_response_fails(errors):
    with pytest.raises(MeasureError):
        step.response(errors)


# step seen by the loop

def test_seen_step_of_a_known_ramp_and_its_sign():
    assert step.seen_step([-1e-12, 7e-12, 20e-12], 10e-9) == pytest.approx(800e-6)
    assert step.seen_step([7e-12, -1e-12], 10e-9) == pytest.approx(-800e-6)
    assert step.seen_step([0.0, 4e-12], 5e-9) == pytest.approx(800e-6)


@pytest.mark.parametrize("errors, period", [([1e-12], 1e-8), ([np.nan, 1e-12], 1e-8), ([0.0, 1e-12], 0.0)])
def test_seen_step_of_garbled_input_fails(errors, period):
    with pytest.raises(MeasureError):
        step.seen_step(errors, period)


# registers

def test_step_registers_set_kp_4_ki_one_half_and_no_gear():
    assert step.registers() == [(4, 0x4040), (6, 0x2400)]
    assert step.registers(ki=0.0) == [(4, 0x0040), (6, 0x2400)]
    assert loop.gains_word(step.KP, step.KI) >> 8 == 64
    assert loop.gains_word(step.KP, step.KI) & 0xff == 64
    assert model.gain_word(step.KP, step.KI) == loop.gains_word(step.KP, step.KI)


def test_gains_as_written_in_records():
    assert step.gains_text() == "kp 4, ki 1/2"
    assert step.gains_text(1.25, 1 / 8) == "kp 1.25, ki 1/8"
    assert step.gains_text(4.0, 0.0) == "kp 4, ki 0"


# fine code against the ends of the bank

def fine_trace(codes):
    trace = np.zeros((len(codes), len(model.TRACE_FIELDS)), dtype=int)
    trace[:, step.FINE_COLUMN] = codes
    return trace


def test_fine_range_of_the_compared_rows():
    codes = [0, 30, 41, 52, 50, 47, 45, 44, 44, 45, 46, 47, 48, 49, 50, 51]
    assert step.fine_range(fine_trace(codes)) == (30, 52)
    assert step.fine_range(fine_trace(codes[::-1][:1] + codes[1:][::-1])) == (30, 52)
    assert step.fine_range(fine_trace(codes + [64])) == (30, 52)


@pytest.mark.parametrize("codes", [[24, 30, 45, 58, 64, 63, 60, 55, 52, 50, 49, 49, 50, 51, 52, 52],
                                   [24, 12, 4, 0, 1, 3, 6, 9, 11, 12, 13, 14, 15, 16, 17, 18]])
def test_code_on_either_end_of_the_bank_fails(codes):
    low, high = step.fine_range(fine_trace(codes))
    with pytest.raises(MeasureError):
        step.check_rails(low, high)


def test_code_inside_the_bank_passes():
    low, high = step.fine_range(fine_trace([24, 29, 38, 47, 53, 56, 57, 56, 55, 54, 54, 53, 53, 53, 53, 53]))
    assert (low, high) == (29, 57)
    step.check_rails(low, high)
    step.check_rails(1, 63)


@pytest.mark.parametrize("trace", [np.zeros((10, len(model.TRACE_FIELDS))), np.zeros((16, 3)), np.zeros(16)])
def test_fine_range_of_a_short_or_garbled_trace_fails(trace):
    with pytest.raises(MeasureError):
        step.fine_range(trace)


# preset for the upward step

def step_fit(band60_hz=2.997e9):
    """Bands 4.0 MHz apart near 3.0 GHz with 1/f^2 linear in the code, band 60 at band60_hz, and 125 kHz a
    fine unit at 3.0 GHz, so that fine code 24 puts band 60 within 10 kHz of 3.0 GHz; ilfd code 3 runs at
    1.0 GHz."""
    band1 = 2 * 4.0e6 * (1 / 2.997) ** 2 / 2.997e9
    fit = {"dco_band0": (1e9 / band60_hz) ** 2 - 60 * band1, "dco_band1": band1, "dco_band2": 0.0,
           "dco_fine_gain": 125e3, "dco_fine_reference": 3.0e9}
    fit.update({f"ilfd_free{code}": 1.045e9 - 15e6 * code for code in range(8)})
    fit.update({f"ilfd_lock{code}": 24e6 for code in range(8)})
    return fit


def test_step_preset_puts_fine_24_on_the_band_nearest_3_ghz():
    codes = loop.codes_from_model(step_fit(), fine_target=step.FINE_PRESET)
    assert (codes["coarse"], codes["fine"], codes["ilfd"]) == (60, 24, 3)
    assert codes["model_hz"] == pytest.approx(3.0e9, abs=10e3)
    assert codes["model_hz"] == pytest.approx(loop.model_frequency(step_fit(), 60, 24))
    moved = loop.codes_from_model(step_fit(2.997e9 + 4.1e6), fine_target=step.FINE_PRESET)
    assert (moved["coarse"], moved["fine"]) == (61, 24)
    between = step_fit(2.997e9 + 1.5e6)
    assert [loop.codes_from_model(between, fine_target=step.FINE_PRESET)[name] for name in ("coarse", "fine")] \
        == [60, 24]
    assert [loop.codes_from_model(between)[name] for name in ("coarse", "fine")] == [61, 44]


@pytest.mark.parametrize("band60_hz", [2.40e9, 3.60e9])
def test_step_preset_without_a_band_at_3_ghz_fails(band60_hz):
    with pytest.raises(MeasureError):
        loop.codes_from_model(step_fit(band60_hz), fine_target=step.FINE_PRESET)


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
    sequence = step.model_step(tmp_path, {}, {"coarse": 53, "fine": 24, "ilfd": 2}, -2e-12, 800e-6)
    row = 8
    assert calls[1]["move"] == pytest.approx(-152e-12)
    assert calls[1]["move_at"] == pytest.approx(10e-9 * (row - 1) + 2.5e-9 + model.MOVE_DELAY)
    assert calls[1]["shift"] == 800e-6
    assert calls[1]["shift_at"] == pytest.approx(10e-9 * row + 2.5e-9 + 152e-12 - step.SHIFT_LEAD)
    assert sequence.size == 16
    assert sequence[0] == pytest.approx(-2e-12 + 800e-6 * 0.125e-9)
    assert sequence[1] - sequence[0] == pytest.approx(800e-6 * (10e-9 - 0.125e-9))
    assert sequence[2] - sequence[1] == pytest.approx(8e-12)
    assert calls[1]["writes"][0][1:] == (model.REG_GAINS, model.gain_word(4.0, 1 / 2))


def test_model_step_writes_ki_zero_when_asked(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(60, 0.0), calls))
    step.model_step(tmp_path, {}, {"coarse": 53, "fine": 24, "ilfd": 2}, 0.0, 800e-6, ki=0.0)
    assert all(call["writes"][0][2] == model.gain_word(4.0, 0.0) for call in calls)
    assert all(call["writes"][1][1:] == (model.REG_GEAR, model.BAND_UNITS << 8) for call in calls)


def test_model_step_fails_when_the_move_misses_row_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_model", fake_runner(np.full(60, 150e-12), [], moves_reference=False))
    with pytest.raises(MeasureError):
        step.model_step(tmp_path, {}, {"coarse": 53, "fine": 24, "ilfd": 2}, -2e-12, 800e-6)


# recorded runs

def test_step_record_round_trip_and_garbled(tmp_path):
    errors = rise_and_fall()
    path = tmp_path / "step.txt"
    step.write_errors(path, "tt", {"coarse": 53, "fine": 24, "ilfd": 2}, 798.5, errors, errors * 0.9, errors * 1.5)
    transistor, model_errors, proportional, step_ppm, codes = step.read_errors(path)
    assert transistor == pytest.approx(errors, abs=1e-15)
    assert model_errors == pytest.approx(errors * 0.9, abs=1e-15)
    assert proportional == pytest.approx(errors * 1.5, abs=1e-15)
    assert step_ppm == pytest.approx(798.5)
    assert codes == {"coarse": 53, "fine": 24, "ilfd": 2}
    assert "kp 4, ki 1/2" in path.read_text().splitlines()[0]
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-3]) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:10] + ["7 4.2 x 3.1"] + lines[11:]) + "\n")
    (tmp_path / "no_state.txt").write_text("\n".join(line for line in lines if "step_ppm" not in line) + "\n")
    (tmp_path / "not_finite.txt").write_text("\n".join(lines[:10] + ["7 4.2 nan 3.1"] + lines[11:]) + "\n")
    (tmp_path / "fine_off_bank.txt").write_text(path.read_text().replace("fine=24", "fine=100"))
    for name in ("short.txt", "garbled.txt", "no_state.txt", "absent.txt", "not_finite.txt", "fine_off_bank.txt"):
        with pytest.raises(MeasureError):
            step.read_errors(tmp_path / name)


def test_agreement_compares_the_rows_after_the_step_edge():
    errors = rise_and_fall() + 3e-12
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
    transistor, model_errors, proportional, _, codes = step.read_errors(CASE)
    removed = step.agreement(proportional, transistor)[0]
    assert removed > agree_frequency_limit()
    assert step.agreement(model_errors, transistor)[0] <= agree_frequency_limit()
    assert codes["fine"] == step.FINE_PRESET


def test_recorded_step_peaks_and_half_returns_within_the_compared_cycles():
    transistor, _, _, step_ppm, _ = step.read_errors(CASE)
    shape = step.response(transistor)
    assert 2 <= shape["peak_cycle"] < shape["half_back_cycle"] <= step.STEP_CYCLES
    assert step_ppm == pytest.approx(step.STEP_PPM, rel=step.STEP_TOLERANCE)


def test_model_rerun_without_its_integral_path_fails_the_row(tmp_path):
    transistor, _, _, step_ppm, codes = step.read_errors(CASE)
    params = loop.on_frequency(model.read_params(CASE_FIT), codes)
    proportional = step.model_step(tmp_path / "ki0", params, codes, transistor[0], step_ppm * 1e-6, ki=0.0)
    assert proportional[0] == pytest.approx(transistor[0], abs=model.ALIGN_TOLERANCE)
    assert step.agreement(proportional, transistor)[0] > agree_frequency_limit()
    full = step.model_step(tmp_path / "ki", params, codes, transistor[0], step_ppm * 1e-6)
    assert step.agreement(full, transistor)[0] <= agree_frequency_limit()
