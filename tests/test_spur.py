import math
from pathlib import Path

import numpy as np
import pytest

from measure import spur
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
CARRIER = 2.99871e9
STEP = 8e-12
START = 5e-9
LENGTH = 200e-9
VDD = 1.8


def record(lines=(), index=0.0, offset=100e6, length=220e-9, step=STEP, drift=0.0):
    """Carrier of unit amplitude with a phase modulation of the given index at offset, and extra lines given
    as (offset, lower amplitude, upper amplitude)."""
    time = np.arange(0.0, length, step)
    phase = 2 * math.pi * CARRIER * time
    signal = (1 + drift * time / length) * np.cos(phase + index * np.sin(2 * math.pi * offset * time))
    for hz, lower, upper in lines:
        signal += lower * np.cos(phase - 2 * math.pi * hz * time + 0.4)
        signal += upper * np.cos(phase + 2 * math.pi * hz * time - 1.1)
    return time, signal


def amplitude(dbc):
    return 10 ** (dbc / 20)


def bessel_ratio_db(index, order=1):
    """Bessel function of the first kind of the given order over that of order 0, from their series."""
    def bessel(order):
        return sum((-1) ** k * (index / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
                   for k in range(12))
    return 20 * math.log10(bessel(order) / bessel(0))


def read(lines=(), **options):
    return spur.lines(*record(lines, **options), START, LENGTH)[1]


def test_known_reference_sideband_reads_within_1_db_above_its_floor():
    changing = read([(100e6, amplitude(-50), amplitude(-50)), (300e6, amplitude(-70), amplitude(-70))])
    held = read([(offset, amplitude(-85), amplitude(-85)) for offset in spur.TONES_HZ])
    tones = spur.against_floor(changing, held)
    assert tones[100e6]["tone_dbc"] == pytest.approx(-50, abs=1.0)
    assert tones[100e6]["floor_dbc"] == pytest.approx(-85, abs=1.0)
    assert not tones[100e6]["below_floor"]
    assert tones[100e6]["figure_dbc"] == tones[100e6]["tone_dbc"]
    assert tones[300e6]["tone_dbc"] == pytest.approx(-70, abs=1.0)


def test_sideband_under_the_floor_reads_as_the_floor():
    changing = read([(100e6, amplitude(-95), amplitude(-95))])
    held = read([(100e6, amplitude(-75), amplitude(-75))])
    reference = spur.against_floor(changing, held)[100e6]
    assert reference["below_floor"]
    assert reference["figure_dbc"] == reference["floor_dbc"]
    assert reference["figure_dbc"] == pytest.approx(-75, abs=1.0)


def test_phase_modulated_tone_gives_its_sideband():
    frequency, found = spur.lines(*record(index=0.02), START, LENGTH)
    expected = bessel_ratio_db(0.02)
    assert expected == pytest.approx(-40.0, abs=0.05)
    assert found[100e6]["lower_dbc"] == pytest.approx(expected, abs=0.5)
    assert found[100e6]["upper_dbc"] == pytest.approx(expected, abs=0.5)
    assert frequency == pytest.approx(CARRIER, rel=1e-5)


def test_twice_the_index_reads_6_db_more():
    once = read(index=0.004)[100e6]["worst_dbc"]
    twice = read(index=0.008)[100e6]["worst_dbc"]
    assert once == pytest.approx(bessel_ratio_db(0.004), abs=0.5)
    assert twice - once == pytest.approx(6.02, abs=0.3)


def test_half_rate_modulation_reaches_the_reference_line_only_by_its_second_order():
    found = read(index=0.02, offset=50e6)
    assert found[50e6]["worst_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert found[100e6]["worst_dbc"] == pytest.approx(bessel_ratio_db(0.02, order=2), abs=1.0)


def test_each_line_stays_at_its_own_offset():
    found = read([(200e6, amplitude(-45), amplitude(-45))])
    assert found[200e6]["worst_dbc"] == pytest.approx(-45, abs=0.5)
    assert found[100e6]["worst_dbc"] < -100 and found[300e6]["worst_dbc"] < -100


def test_amplitude_drift_stays_out_of_the_sidebands():
    found = read([(100e6, amplitude(-70), 0.0)], drift=0.02)
    assert found[100e6]["lower_dbc"] == pytest.approx(-70, abs=1.0)


@pytest.mark.parametrize("lower_db, upper_db", [(-50, -62), (-62, -50)])
def test_worse_sideband_is_taken_in_both_orders(lower_db, upper_db):
    found = read([(100e6, amplitude(lower_db), amplitude(upper_db))])
    assert found[100e6]["lower_dbc"] == pytest.approx(lower_db, abs=0.5)
    assert found[100e6]["upper_dbc"] == pytest.approx(upper_db, abs=0.5)
    assert found[100e6]["worst_dbc"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("tone, floor, below", [(-60.0, -80.0, False), (-80.0, -60.0, True)])
def test_figure_is_the_larger_of_tone_and_floor_in_both_orders(tone, floor, below):
    changing = {100e6: dict(worst_dbc=tone)}
    held = {100e6: dict(worst_dbc=floor)}
    found = spur.against_floor(changing, held)[100e6]
    assert found["below_floor"] is below
    assert found["figure_dbc"] == max(tone, floor)


def test_records_read_at_different_offsets_fail():
    with pytest.raises(MeasureError):
        spur.against_floor({100e6: dict(worst_dbc=-60.0)}, {200e6: dict(worst_dbc=-80.0)})


def test_divider_takes_9_54_db_off():
    assert spur.DIVIDER_DB == pytest.approx(9.54, abs=0.005)


def test_record_shorter_than_its_length_fails():
    time, signal = record(length=150e-9)
    with pytest.raises(MeasureError):
        spur.lines(time, signal, START, LENGTH)


def test_length_without_whole_periods_fails():
    time, signal = record()
    with pytest.raises(MeasureError):
        spur.lines(time, signal, START, 190e-9)


def test_garbled_record_fails():
    time, signal = record()
    signal[100] = np.nan
    with pytest.raises(MeasureError):
        spur.lines(time, signal, START, LENGTH)


def test_record_without_oscillation_fails():
    time, _ = record()
    with pytest.raises(MeasureError):
        spur.lines(time, np.zeros(time.size), START, LENGTH)


def blocks(fb_offset=50e-12, length=40e-9, first=2.26e-9, step=5e-12):
    """Square reference and feedback clocks with 50 ps edges and a 1 mA pulse 0.2 ns after every reference
    edge over a 0.1 mA floor."""
    time = np.arange(0.0, length, step)

    def clock(edge):
        phase = (time - edge) % spur.REF_PERIOD
        return VDD * np.clip(np.minimum(phase, spur.REF_PERIOD / 2 - phase) / 50e-12 + 0.5, 0, 1) * (time >= edge)

    after = (time - first) % spur.REF_PERIOD
    current = 1e-4 + 1e-3 * ((after > 0.15e-9) & (after < 0.25e-9)) * (time >= first)
    return dict(time=time, reference=clock(first), feedback=clock(first + fb_offset), current=current)


@pytest.mark.parametrize("offset", [50e-12, -50e-12])
def test_alignment_reads_the_feedback_edge_either_side(offset):
    found = spur.alignment(blocks(fb_offset=offset), VDD)
    assert found == pytest.approx(offset % spur.REF_PERIOD, abs=1e-12)


def test_blocks_period_starts_ahead_of_the_edge():
    phase, current = spur.blocks_period(blocks(), VDD)
    assert phase.size == round(spur.REF_PERIOD / spur.STEP) and phase[-1] < spur.REF_PERIOD
    peak = phase[np.argmax(current)]
    assert peak - spur.ADVANCE == pytest.approx(0.2e-9, abs=0.06e-9)
    assert np.mean(current) == pytest.approx(1e-4 + 1e-3 * 0.1e-9 / spur.REF_PERIOD, rel=0.1)


def test_blocks_without_a_whole_period_fail():
    with pytest.raises(MeasureError):
        spur.blocks_period(blocks(length=25e-9), VDD)


def test_blocks_without_edges_fail():
    data = blocks()
    data["feedback"] = np.zeros(data["time"].size)
    with pytest.raises(MeasureError):
        spur.alignment(data, VDD)


def test_garbled_blocks_current_fails():
    data = blocks()
    data["current"][300] = np.inf
    with pytest.raises(MeasureError):
        spur.blocks_period(data, VDD)


def test_garbled_blocks_file_fails():
    with pytest.raises(MeasureError):
        spur.read_blocks(CASES / "spur_blocks_garbled.dat")


def test_short_blocks_file_fails():
    with pytest.raises(MeasureError):
        spur.read_blocks(CASES / "spur_blocks_short.dat")


def test_missing_blocks_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.read_blocks(tmp_path / "blocks.dat")


def test_logic_draws_its_budget_each_cycle():
    phase = np.arange(-1e-9, 9e-9, 1e-12)
    current = spur.logic_current(phase, VDD)
    charge = np.trapezoid(current, phase)
    assert charge == pytest.approx(5e-3 / VDD * spur.REF_PERIOD, rel=0.01)
    assert np.all(current[phase < 0] == 0)
    assert phase[np.argmax(current)] == pytest.approx(spur.LOGIC_RISE, abs=2e-12)


def test_replay_repeats_only_while_the_code_changes():
    phase = np.arange(round(spur.REF_PERIOD / spur.STEP)) * spur.STEP
    current = np.where(phase < 2e-9, 2e-3, 0.0)
    time, wave, mean = spur.replay(phase, current, 20e-9, 3, 80e-9, VDD)
    expected = np.mean(current + spur.logic_current(phase - spur.ADVANCE, VDD))
    assert mean == pytest.approx(expected, rel=1e-9)
    quiet = (time < 19e-9 - spur.STEP) | (time > 49e-9 + spur.STEP)
    assert np.allclose(wave[quiet], mean)
    first = np.flatnonzero((time > 19e-9 + spur.STEP / 2) & (time < 29e-9 - spur.STEP / 2))
    shift = round(2 * spur.REF_PERIOD / spur.STEP)
    assert np.allclose(wave[first], wave[first + shift])
    assert np.mean(wave[first]) == pytest.approx(mean, rel=0.01)


def test_replay_of_a_garbled_period_fails():
    phase = np.arange(round(spur.REF_PERIOD / spur.STEP)) * spur.STEP
    current = np.full(phase.size, np.nan)
    with pytest.raises(MeasureError):
        spur.replay(phase, current, 20e-9, 3, 80e-9, VDD)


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


def band_hz(band, top=3.3e9, spread=0.36):
    """Bands with 1 / f squared linear in the code, the highest frequency at code 0."""
    return top / math.sqrt(1 + spread * band / 127)


@pytest.mark.parametrize("first_band", [40, 110])
def test_two_bands_find_the_band_at_3_ghz_from_either_side(first_band):
    frequencies = [band_hz(band) for band in range(128)]
    expected = int(np.argmin([abs(hz - 3.0e9) for hz in frequencies]))
    found = spur.refine_band(frequencies[spur.SURVEY_CODE], frequencies[first_band], first_band)
    assert found == expected


def test_one_band_twice_stays_there():
    assert spur.refine_band(3.1e9, 3.1e9, spur.SURVEY_CODE) == spur.SURVEY_CODE


def test_bands_in_the_wrong_order_fail():
    with pytest.raises(MeasureError):
        spur.refine_band(2.9e9, 3.1e9, 80)


def test_band_frequency_not_finite_fails():
    with pytest.raises(MeasureError):
        spur.refine_band(float("nan"), 3.1e9, 20)
