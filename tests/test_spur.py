import math

import numpy as np
import pytest

from measure import spur
from measure.waves import MeasureError

CARRIER = 2.99871e9
STEP = 8e-12
START = 5e-9


def record(lower=0.0, upper=0.0, index=0.0, offset=100e6, length=60e-9, step=STEP, drift=0.0):
    """Carrier of unit amplitude with a phase modulation of the given index, and extra lines at the carrier
    minus and plus offset of the given amplitudes."""
    time = np.arange(0.0, length, step)
    phase = 2 * math.pi * CARRIER * time
    signal = (1 + drift * time / length) * np.cos(phase + index * np.sin(2 * math.pi * offset * time))
    signal += lower * np.cos(phase - 2 * math.pi * offset * time + 0.4)
    signal += upper * np.cos(phase + 2 * math.pi * offset * time - 1.1)
    return time, signal


def bessel_ratio_db(index, order=1):
    """Bessel function of the first kind of the given order over that of order 0, from their series."""
    def bessel(order):
        return sum((-1) ** k * (index / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
                   for k in range(12))
    return 20 * math.log10(bessel(order) / bessel(0))


def test_phase_modulated_tone_gives_its_sideband():
    time, signal = record(index=0.02)
    found = spur.sidebands(time, signal, START, 4)
    expected = bessel_ratio_db(0.02)
    assert expected == pytest.approx(-40.0, abs=0.05)
    assert found["lower_dbc"] == pytest.approx(expected, abs=0.5)
    assert found["upper_dbc"] == pytest.approx(expected, abs=0.5)
    assert found["carrier_hz"] == pytest.approx(CARRIER, rel=1e-5)


def test_twice_the_index_reads_6_db_more():
    once = spur.sidebands(*record(index=0.004), START, 4)["worst_dbc"]
    twice = spur.sidebands(*record(index=0.008), START, 4)["worst_dbc"]
    assert once == pytest.approx(bessel_ratio_db(0.004), abs=0.5)
    assert twice - once == pytest.approx(6.02, abs=0.3)


def test_half_rate_modulation_reaches_the_reference_line_only_by_its_second_order():
    time, signal = record(index=0.02, offset=50e6)
    found = spur.sidebands(time, signal, START, 4)
    assert found["worst_dbc"] == pytest.approx(bessel_ratio_db(0.02, order=2), abs=1.0)
    assert spur.sidebands(time, signal, START, 2, offset_hz=50e6)["worst_dbc"] == pytest.approx(-40.0, abs=0.5)


def test_amplitude_drift_stays_out_of_the_sidebands():
    time, signal = record(lower=10 ** (-70 / 20), drift=0.02)
    found = spur.sidebands(time, signal, START, 4)
    assert found["lower_dbc"] == pytest.approx(-70, abs=1.0)


@pytest.mark.parametrize("lower_db, upper_db", [(-50, -62), (-62, -50)])
def test_worse_sideband_is_taken_in_both_orders(lower_db, upper_db):
    time, signal = record(lower=10 ** (lower_db / 20), upper=10 ** (upper_db / 20))
    found = spur.sidebands(time, signal, START, 4)
    assert found["lower_dbc"] == pytest.approx(lower_db, abs=0.5)
    assert found["upper_dbc"] == pytest.approx(upper_db, abs=0.5)
    assert found["worst_dbc"] == pytest.approx(-50, abs=0.5)


def test_divider_takes_9_54_db_off():
    assert spur.DIVIDER_DB == pytest.approx(9.54, abs=0.005)


def test_record_shorter_than_its_cycles_fails():
    time, signal = record(length=40e-9)
    with pytest.raises(MeasureError):
        spur.sidebands(time, signal, START, 4)


def test_garbled_record_fails():
    time, signal = record()
    signal[100] = np.nan
    with pytest.raises(MeasureError):
        spur.sidebands(time, signal, START, 4)


def test_record_without_oscillation_fails():
    time, _ = record()
    with pytest.raises(MeasureError):
        spur.sidebands(time, np.zeros(time.size), START, 4)


def test_band_prediction_follows_the_band_step():
    step = spur.BAND_STEP_HZ
    assert spur.predict_band(3.0e9) == spur.SURVEY_CODE
    assert spur.predict_band(3.0e9 + 10 * step) == spur.SURVEY_CODE + 10
    assert spur.predict_band(3.0e9 - 10 * step) == spur.SURVEY_CODE - 10
    assert spur.predict_band(9e9) == 127 and spur.predict_band(1e9) == 0


def test_dither_alternates_one_unit_every_reference_cycle():
    segments = spur.dither(40, 4)
    assert [segment.fine for segment in segments] == [spur.FINE_MEAN + 1, spur.FINE_MEAN] * 2
    assert all(segment.coarse == 40 and segment.length == pytest.approx(10e-9) for segment in segments)
