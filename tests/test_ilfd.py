import pathlib

import numpy as np
import pytest

from measure import ilfd
from measure.waves import MeasureError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
INPUT_HZ = 3.0e9


def waves(output_hz, offset=lambda time: 0.0 * time, stop=90e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    source = np.sin(2 * np.pi * INPUT_HZ * time)
    output = np.sin(2 * np.pi * (output_hz * time + offset(time) + 0.3))
    return time, output, source


def test_exact_division_passes():
    assert ilfd.divides_by_three(*waves(INPUT_HZ / 3))


def test_one_permille_beat_fails():
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3 * 1.001))
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3 * 0.999))


def test_beat_threshold():
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3 + 0.8e6))
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3 - 0.8e6))
    assert ilfd.divides_by_three(*waves(INPUT_HZ / 3 + 0.1e6))


def test_division_by_two_fails():
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 2))


def test_single_slip_fails():
    slip = lambda time: np.where(time > 55e-9, 1.0 / 3.0, 0.0)
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3, slip))


def test_quiet_output_fails():
    time, output, source = waves(INPUT_HZ / 3)
    assert not ilfd.divides_by_three(time, 1e-3 * np.ones_like(time), source)


def test_short_record_raises():
    with pytest.raises(MeasureError):
        ilfd.divides_by_three(*waves(INPUT_HZ / 3, stop=50e-9))


def test_lock_time_of_decaying_phase():
    settle = lambda time: 0.3 * np.exp(-time / 5e-9)
    time, output, source = waves(INPUT_HZ / 3, settle)
    expected = 5e-9 * np.log(0.3 / ilfd.PHASE_LIMIT)
    assert ilfd.lock_time(time, output, source) == pytest.approx(expected, abs=1.2e-9)


def test_lock_time_refuses_unlocked_run():
    with pytest.raises(MeasureError):
        ilfd.lock_time(*waves(INPUT_HZ / 3 * 1.002))


@pytest.mark.parametrize("passing, code", [
    ([0, 1, 1, 1, 0, 1, 1, 0], 2),
    ([1, 1, 0, 1, 1, 1, 1, 0], 4),
    ([1, 1, 1, 1, 0, 1, 1, 0], 1),
    ([0, 0, 0, 0, 0, 0, 1, 1], 6),
    ([1, 0, 0, 0, 0, 0, 0, 0], 0),
])
def test_middle_of_longest_run(passing, code):
    assert ilfd.middle_of_longest_run([bool(ok) for ok in passing]) == code


def test_no_passing_code_raises():
    with pytest.raises(MeasureError):
        ilfd.middle_of_longest_run([False] * 8)


@pytest.mark.parametrize("low, high", [(2.95e9, 3.07e9), (2.91e9, 3.02e9)])
def test_edges_found_on_each_side(low, high):
    locks = lambda frequency: low <= frequency <= high
    found_low = ilfd.find_edge(locks, 3.0e9, -1)
    found_high = ilfd.find_edge(locks, 3.0e9, +1)
    assert low <= found_low <= low + ilfd.EDGE_RESOLUTION
    assert high - ilfd.EDGE_RESOLUTION <= found_high <= high


def test_edge_search_stops_when_never_unlocked():
    with pytest.raises(MeasureError):
        ilfd.find_edge(lambda frequency: True, 3.0e9, +1)


def test_bits_order():
    assert ilfd.bits(1) == [1, 0, 0]
    assert ilfd.bits(6) == [0, 1, 1]


def test_garbled_record_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ilfd_garbled.dat")


def test_record_without_source_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ilfd_no_source.dat", ["v(outp)", "v(outn)", "v(sourcep)", "v(sourcen)"])


def test_missing_record_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ilfd_absent.dat")
