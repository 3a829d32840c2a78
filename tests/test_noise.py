import math

import numpy as np
import pytest

from measure import noise
from measure.waves import MeasureError

PERIOD = 1 / 3.0e9


def triangle(amplitude, period, cycles=5000):
    count = np.arange(cycles)
    return amplitude * (4 * np.abs((count / period) % 1 - 0.5) - 1)


# integration

def test_flat_density_integrates_to_its_width():
    frequency = np.logspace(3, 9, 300)
    density = np.full_like(frequency, 2e-30)
    assert noise.band_power(frequency, density) == pytest.approx(2e-30 * (50e6 - 10e3), rel=1e-9)


def test_falling_density_integrates_to_its_closed_form():
    frequency = np.logspace(3, 9, 4000)
    density = 1e-20 / frequency ** 2
    expected = 1e-20 * (1 / 10e3 - 1 / 50e6)
    assert noise.band_power(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_density_short_of_the_band_fails():
    frequency = np.logspace(5, 9, 50)
    with pytest.raises(MeasureError):
        noise.band_power(frequency, np.ones_like(frequency))


def test_negative_density_fails():
    frequency = np.logspace(3, 9, 50)
    density = np.ones_like(frequency)
    density[10] = -1
    with pytest.raises(MeasureError):
        noise.band_power(frequency, density)


# sequences

def test_white_sequence_gives_its_rms():
    values = np.random.default_rng(7).normal(0.0, 2.0, 20000)
    # the band leaves out only 10 kHz of the 50 MHz
    assert noise.sequence_rms(values) == pytest.approx(2.0, rel=0.03)
    assert noise.sequence_rms(2 * values) == pytest.approx(4.0, rel=0.03)


def test_triangle_of_7p5_ps_reads_4p3_ps():
    assert noise.sequence_rms(triangle(7.5, 200)) == pytest.approx(4.33, abs=0.05)


def test_triangle_is_not_read_as_step_squared_over_12():
    # a 10 ps step over 12 would give 2.9 ps; the triangle of a whole step each side reads its own 5.8 ps
    assert noise.sequence_rms(triangle(10.0, 130)) == pytest.approx(10 / math.sqrt(3), rel=0.02)


def test_slow_wander_outside_the_band_is_left_out():
    count = np.arange(100000)
    slow = 5.0 * np.sin(2 * math.pi * 2e3 * count / 100e6)
    fast = 1.0 * np.sin(2 * math.pi * 1e6 * count / 100e6)
    assert noise.sequence_rms(slow + fast) == pytest.approx(1 / math.sqrt(2), rel=0.05)


@pytest.mark.parametrize("values", [
    [1.0] * 3000,
    list(range(100)),
    [0.0, float("nan")] * 1500,
    [[1.0, 2.0]] * 3000,
    None,
])
def test_garbled_sequence_fails(values):
    with pytest.raises(MeasureError):
        noise.check_sequence(values)


def test_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(MeasureError):
        noise.budget(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, coarse=54, fine=32,
                     error_ps=triangle(2.0, 50), fine_hz=125e3, tdc_step_ps=6.3)


def test_bad_loop_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.budget(tmp_path / "h", tmp_path / "n", tmp_path, coarse=54, fine=32, error_ps=triangle(2.0, 50),
                     fine_hz=float("nan"), tdc_step_ps=6.3)


# tdc and loop

def test_vernier_has_no_zero_code():
    assert noise.tdc_code(0.1, 6.0, 1, 0.0)[0] == 0.5
    assert noise.tdc_code(-0.1, 6.0, 1, 0.0)[0] == -0.5
    assert noise.tdc_code(20.0, 6.0, 1, 0.0)[0] == 3.5
    assert noise.tdc_code(-20.0, 6.0, 1, 0.0)[0] == -3.5
    assert noise.tdc_code(500.0, 6.0, 1, 0.0)[0] == 9.5


def test_memory_keeps_the_last_decision():
    assert noise.tdc_code(-1.0, 6.0, 1, 2.8)[1] == 1
    assert noise.tdc_code(1.0, 6.0, -1, 2.8)[1] == -1
    assert noise.tdc_code(-1.0, 6.0, 1, 0.0)[1] == -1
    assert noise.tdc_code(1.0, 6.0, -1, 0.0)[1] == 1


def test_loop_crosses_over_near_1_mhz_with_the_planned_gains():
    frequency = np.logspace(5, 7.6, 3000)
    gain = noise.loop_response(frequency, 115e3, 8.0)
    crossover = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert 0.85e6 < crossover < 1.2e6
    assert 65 < 180 + np.angle(gain[np.argmin(np.abs(np.abs(gain) - 1))], deg=True) < 80


def test_loop_pulls_an_error_back_with_the_right_sign():
    settled = noise.locked_loop(400, 125e3, 6.3, residual=0.37, settle=0)
    assert abs(settled[-100:]).max() < 3.0


def test_memory_widens_the_dither():
    plain = noise.sequence_rms(noise.locked_loop(5000, 125e3, 6.3, 0.37))
    memory = noise.sequence_rms(noise.locked_loop(5000, 125e3, 6.3, 0.37, memory_ps=2.8))
    assert memory > 1.5 * plain


# impulse sensitivity

def kicked_wave(sensitivity, charge=50e-15, kicks=22, spacing=2.236, decay=0.6, slow_share=0.2, settling=0.0):
    """A sinusoid whose phase steps at each kick by sensitivity(phase) * charge, part at once, part slowly.
    Kicks alternate in sign, and settling adds a start-up frequency drift decaying over 7 ns."""
    step = PERIOD / 200
    start = 12 * PERIOD
    times = np.array([round((start + (slot * spacing + 0.5) * PERIOD) / step) * step for slot in range(kicks)])
    charges = charge * (-1.0) ** np.arange(kicks)
    time = np.arange(0.0, times[-1] + (spacing + 2) * PERIOD, step)
    phase_of_kick = 2 * math.pi * ((times / PERIOD) % 1)
    shifts = sensitivity(phase_of_kick) * charges
    phase = settling * 2 * math.pi / PERIOD * 7e-9 * (1 - np.exp(-time / 7e-9))
    for kick, shift in zip(times, shifts):
        later = time > kick
        cycles = (time[later] - kick) / PERIOD
        phase[later] += shift * (1 - slow_share) + shift * slow_share * (1 - decay ** cycles)
    wave = np.sin(2 * math.pi * time / PERIOD + phase)
    return time, wave, times, charges, shifts


def fitted_sensitivity(sensitivity, **options):
    time, wave, kicks, charges, _ = kicked_wave(sensitivity, **options)
    crossings, rising = noise.zero_crossings(time, wave)
    late = crossings > 8 * PERIOD
    shifts, _, _ = noise.kick_shifts(crossings[late], rising[late], kicks, PERIOD)
    phases = noise.kick_phases(crossings, rising, kicks)
    return noise.fourier_fit(phases, shifts / charges), shifts, phases


def test_sinusoidal_sensitivity_is_recovered():
    scale = 3e11
    coefficients, _, _ = fitted_sensitivity(lambda x: scale * np.sin(x) + 0.1 * scale)
    dc, rms = noise.isf_summary(coefficients)
    assert dc == pytest.approx(0.1 * scale, rel=0.05)
    assert rms == pytest.approx(scale * math.sqrt(0.01 + 0.5), rel=0.02)
    assert coefficients[2] == pytest.approx(scale, rel=0.02)


def test_sensitivity_survives_a_start_up_drift():
    scale = 3e11
    # the period shortens by 0.2 % as the oscillator settles, about what the transistor DCO shows
    coefficients, _, _ = fitted_sensitivity(lambda x: scale * np.cos(x) + 0.1 * scale, settling=2e-3)
    dc, rms = noise.isf_summary(coefficients)
    assert dc == pytest.approx(0.1 * scale, rel=0.1)
    assert coefficients[1] == pytest.approx(scale, rel=0.03)


def test_swapped_sign_of_the_sensitivity_is_seen():
    scale = 3e11
    plus, _, _ = fitted_sensitivity(lambda x: scale * np.sin(x))
    minus, _, _ = fitted_sensitivity(lambda x: -scale * np.sin(x))
    assert plus[2] > 0.9 * scale
    assert minus[2] < -0.9 * scale


def test_phase_advance_reads_positive():
    _, shifts, _ = fitted_sensitivity(lambda x: np.full_like(x, 2e11))
    expected = 2e11 * 50e-15 * (-1.0) ** np.arange(shifts.size)
    assert shifts == pytest.approx(expected, rel=0.02)


def test_kick_phases_cover_the_cycle():
    _, _, phases = fitted_sensitivity(lambda x: np.sin(x) * 1e11)
    assert np.ptp(np.sort(phases)) > 1.6 * math.pi
    assert np.max(np.diff(np.sort(phases))) < 0.6


def test_too_few_kick_phases_fail():
    with pytest.raises(MeasureError):
        noise.fourier_fit(np.linspace(0, 1, 5), np.ones(5))


# phase noise from sensitivity and device noise

FREQUENCY = np.logspace(3, 10, 36)
PHASES = 2 * math.pi * np.arange(8) / 8


def flat(value):
    return np.full((8, FREQUENCY.size), value)


def test_white_noise_with_sinusoidal_sensitivity():
    coefficients = np.array([0.0, 0.0, 3e11] + [0.0] * 6)
    differential, common = noise.dco_rate_density(coefficients, PHASES, flat(4e-21), flat(0.0), 1e10, FREQUENCY)
    # (i_p - i_n) / 2 has a quarter of the density; rms^2 of the sensitivity is half its amplitude squared
    assert differential == pytest.approx(np.full(FREQUENCY.size, 0.5 * 9e22 * 1e-21), rel=1e-6)
    assert common == pytest.approx(np.zeros(FREQUENCY.size))


def test_flicker_reaches_the_phase_only_through_the_mean_sensitivity():
    density = np.array([4e-21 + 4e-13 / FREQUENCY for _ in range(8)])
    odd = np.array([0.0, 0.0, 3e11] + [0.0] * 6)
    rate_odd, _ = noise.dco_rate_density(odd, PHASES, density, flat(0.0), 0.0, FREQUENCY)
    assert rate_odd[0] == pytest.approx(rate_odd[-1], rel=1e-3)
    even = np.array([1e11, 0.0, 3e11] + [0.0] * 6)
    rate_even, _ = noise.dco_rate_density(even, PHASES, density, flat(0.0), 0.0, FREQUENCY)
    excess = 1e22 * (1e-13 / FREQUENCY[0])
    assert rate_even[0] - rate_even[-1] == pytest.approx(excess, rel=0.02)


def test_common_mode_acts_through_the_pushing():
    _, common = noise.dco_rate_density(np.zeros(9), PHASES, flat(0.0), flat(1e-22), 3.5e10, FREQUENCY)
    assert common == pytest.approx(np.full(FREQUENCY.size, (2 * math.pi * 3.5e10) ** 2 * 1e-22), rel=1e-9)
    _, double = noise.dco_rate_density(np.zeros(9), PHASES, flat(0.0), flat(1e-22), 7e10, FREQUENCY)
    assert double == pytest.approx(4 * common, rel=1e-9)


def test_bad_noise_density_fails():
    broken = flat(1e-21)
    broken[3, 5] = float("nan")
    with pytest.raises(MeasureError):
        noise.dco_rate_density(np.zeros(9), PHASES, broken, flat(0.0), 1e10, FREQUENCY)
    with pytest.raises(MeasureError):
        noise.dco_rate_density(np.zeros(9), PHASES[:4], flat(1e-21), flat(0.0), 1e10, FREQUENCY)
    with pytest.raises(MeasureError):
        noise.dco_rate_density(np.zeros(9), PHASES, -flat(1e-21), flat(0.0), 1e10, FREQUENCY)


def test_pushing_reads_its_slope():
    time = np.arange(0, 30e-9, 1e-12)
    frequency = np.where(time < 15e-9, 3.0e9, 3.0035e9)
    current = np.where(time < 15e-9, 3.1e-3, 3.2e-3)
    phase = 2 * math.pi * np.cumsum(frequency) * 1e-12
    crossings, rising = noise.zero_crossings(time, np.sin(phase))
    pushing, moved = noise.pushing_from_drift(time, crossings, rising, current, 10e-9, 20e-9)
    assert moved == pytest.approx(0.1e-3, rel=1e-6)
    assert pushing == pytest.approx(3.5e10, rel=0.01)
    with pytest.raises(MeasureError):
        noise.pushing_from_drift(time, crossings, rising, np.full_like(time, 3.1e-3), 10e-9, 20e-9)
