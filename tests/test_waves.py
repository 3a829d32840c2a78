import numpy as np
import pytest

from measure import waves


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_known_square():
    time, value = square(3.0e9, 0.5, 20e-9)
    assert waves.frequency(time, value, 0.9) == pytest.approx(3.0e9, rel=1e-4)


def test_duty_not_inverted():
    time, value = square(1.0e9, 0.3, 20e-9, delay=0.1e-9)
    assert waves.duty(time, value, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert waves.duty(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_crossing_interpolates_and_keeps_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert waves.crossings(time, value, 0.5, rising=True) == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx([2.75])


def test_too_few_edges_fail():
    time, value = square(1.0e9, 0.5, 2e-9)
    with pytest.raises(waves.MeasureError):
        waves.frequency(time, value, 0.9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1.8\n")
    data = waves.read_wrdata(path, ["v(a)"])
    assert data["v(a)"][1] == 1.8


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 zero\n", " time v(a)\n 0 1 2\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "none.dat")
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path, ["v(b)"])


def test_wrdata_time_must_rise_strictly(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 2e-9 1.8\n 1e-9 0.9\n")
    with pytest.raises(waves.MeasureError, match="rise strictly"):
        waves.read_wrdata(path)
    path.write_text(" time v(a)\n 0 0\n 1e-9 1.8\n 1e-9 0.9\n")
    with pytest.raises(waves.MeasureError, match="rise strictly"):
        waves.read_wrdata(path)
    path.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path)


def test_wrdata_must_cover_its_span(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 1e-14 0\n 1e-9 1.8\n 20e-9 0\n")
    assert waves.read_wrdata(path, span=(0.0, 20e-9))["v(a)"].size == 3
    with pytest.raises(waves.MeasureError, match="short of"):
        waves.read_wrdata(path, span=(0.0, 22.5e-9))
    with pytest.raises(waves.MeasureError, match="short of"):
        waves.read_wrdata(path, span=(-1e-9, 20e-9))


def test_wrdata_repeated_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(a)\n 0 0 0\n 1e-9 1.8 1.8\n")
    with pytest.raises(waves.MeasureError, match="repeats"):
        waves.read_wrdata(path)
