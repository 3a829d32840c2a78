import numpy as np
import pytest

from measure import loop, step
from measure.waves import MeasureError


def rise_and_fall(cycles=31):
    """2 ps a cycle up to 28 ps at cycle 14, then 2 ps a cycle down, so half of the peak is back at cycle 21."""
    index = np.arange(cycles, dtype=float)
    return np.where(index <= 14, 2e-12 * index, 28e-12 - 2e-12 * (index - 14))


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


# registers

def test_step_registers_set_ki_one_eighth_and_no_gear():
    assert step.registers() == [(4, 0x1014), (6, 0x2400)]
    assert step.registers(ki=0.0) == [(4, 0x0014), (6, 0x2400)]
    assert loop.gains_word(step.KP, step.KI) >> 8 == 16


# recorded runs

def test_step_record_round_trip_and_garbled(tmp_path):
    errors = rise_and_fall(32)
    path = tmp_path / "step.txt"
    step.write_errors(path, "tt", errors[1:], errors[1:] * 0.9, errors[1:] * 1.5)
    transistor, model_errors, proportional = step.read_errors(path)
    assert transistor == pytest.approx(errors[1:], abs=1e-15)
    assert proportional == pytest.approx(errors[1:] * 1.5, abs=1e-15)
    assert path.read_text().startswith("# written by python3 -m measure.step at tt")
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-3]) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:10] + ["11 4.2 x 3.1"] + lines[11:]) + "\n")
    for name in ("short.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(MeasureError):
            step.read_errors(tmp_path / name)


def test_agreement_of_identical_and_of_mismatched_runs():
    errors = rise_and_fall(32)[1:] + 3e-12
    assert step.agreement(errors, errors) == pytest.approx(0.0, abs=1e-9)
    scaled = step.agreement(errors * 0.5, errors)
    assert scaled >= 100 * np.sqrt(np.mean((errors * 0.5) ** 2)) / np.max(errors) - 1e-6
    assert step.agreement(errors, errors * 0.5) != pytest.approx(scaled)
    with pytest.raises(MeasureError):
        step.agreement(errors[:10], errors)
