import math

import numpy as np
import pytest

from measure import loop, settle, tdc
from measure.waves import MeasureError

CODES = dict(coarse=62, fine=19, dco_hz=3.0000056e9, fine_step_hz=114449.0, ilfd=3)


def square(time, rises, width):
    high = np.zeros_like(time)
    for rise in rises:
        high[(time >= rise) & (time < rise + width)] = 1.0
    return high


# dco capacitances

def test_fine_unit_matches_small_signal_step():
    fitted = settle.dco_capacitances(CODES)
    total = 1 / ((2 * math.pi * CODES["dco_hz"]) ** 2 * settle.DCO_INDUCTANCE)
    expected = 2 * total * CODES["fine_step_hz"] / CODES["dco_hz"]
    assert fitted["dco_cf_ff"] == pytest.approx(expected * 1e15, rel=1e-3)
    assert fitted["dco_cf_ff"] == pytest.approx(0.1413, abs=2e-4)


def test_fine_unit_follows_the_step():
    double = dict(CODES, fine_step_hz=2 * CODES["fine_step_hz"])
    ratio = settle.dco_capacitances(double)["dco_cf_ff"] / settle.dco_capacitances(CODES)["dco_cf_ff"]
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_fixed_part_gives_the_preset_tank():
    fitted = settle.dco_capacitances(CODES)
    stretch = settle.trapezoidal_stretch(CODES["dco_hz"])
    tank = (fitted["dco_cfix_ff"] + settle.coarse_capacitance(CODES["coarse"]) * 1e15
            - CODES["fine"] * fitted["dco_cf_ff"] + settle.MODEL_CCM * 1e15 / 2)
    frequency = 1 / (2 * math.pi * math.sqrt(settle.DCO_INDUCTANCE * tank * 1e-15))
    assert frequency == pytest.approx(CODES["dco_hz"] * (1 + stretch), rel=1e-9)


def test_fixed_part_grows_with_the_fine_preset():
    low = settle.dco_capacitances(dict(CODES, fine=10))["dco_cfix_ff"]
    high = settle.dco_capacitances(dict(CODES, fine=40))["dco_cfix_ff"]
    assert high - low == pytest.approx(30 * settle.dco_capacitances(CODES)["dco_cf_ff"], rel=1e-6)


def test_coarse_bits_add_capacitance():
    assert settle.coarse_capacitance(0b1000001) == pytest.approx((5.3 + 339.2) * 1e-15)
    assert settle.coarse_capacitance(62) == pytest.approx(5.3e-15 * 124)


def test_trapezoidal_stretch_at_the_settling_step():
    assert settle.trapezoidal_stretch(3e9, 3.33e-12) == pytest.approx(3.283e-4, rel=1e-3)


# calibration

def test_correction_moves_a_fast_tank_down():
    assert settle.corrected(1000.0, 0.0, 1.01e9, 1.0e9) == pytest.approx(1020.1)
    assert settle.corrected(1000.0, 0.0, 0.99e9, 1.0e9) == pytest.approx(980.1)


def test_correction_scales_with_the_whole_tank():
    assert settle.corrected(1500.0, 500.0, 1.01e9, 1.0e9) == pytest.approx(1500.0 + 2000.0 * 0.0201)


def test_correction_refuses_a_dead_tank():
    with pytest.raises(MeasureError):
        settle.corrected(1000.0, 0.0, 0.0, 1.0e9)


def test_ilfd_fixed_part():
    fixed = settle.ilfd_capacitance(1.0e9, 3, step=0.0)
    total = 1 / ((2 * math.pi * 1.0e9) ** 2 * settle.ILFD_INDUCTANCE) * 1e15
    assert fixed == pytest.approx(total - 10.0 - 140.4 - 280.8, rel=1e-9)


def test_oscillation_frequency_of_a_sine():
    time = np.arange(0, 40e-9, 2e-12)
    assert settle.oscillation_hz(time, np.sin(2 * np.pi * 1.234e9 * time), 5e-9) == pytest.approx(1.234e9, rel=1e-5)


def test_oscillation_frequency_needs_cycles():
    time = np.arange(0, 2e-9, 2e-12)
    with pytest.raises(MeasureError):
        settle.oscillation_hz(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


# tdc

@pytest.mark.parametrize("offset", [-6.6e-12, 0.0, 25e-12])
def test_vernier_thresholds(offset):
    step = 6.7e-12
    delays = settle.tdc_delays(step, offset)
    for tap in range(tdc.TAPS):
        threshold = (delays["start_lead"] + tap * delays["start_stage"]) - (delays["stop_lead"] + tap * delays["stop_stage"])
        assert threshold == pytest.approx((tap - 8) * step + offset, abs=1e-15)
    assert min(delays.values()) >= settle.DELAY_FLOOR


def test_vernier_needs_a_positive_step():
    with pytest.raises(MeasureError):
        settle.tdc_delays(-6.7e-12, 0.0)


# delays

def test_edge_delay_takes_the_latest_cause():
    causes = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert settle.edge_delay(causes, np.array([1.2e-9, 3.2e-9]), 1e-9) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("effects", [np.array([-1e-9]), np.array([]), np.array([5e-9])])
def test_edge_delay_refuses_unpaired_edges(effects):
    with pytest.raises(MeasureError):
        settle.edge_delay(np.array([0.0, 1e-9]), effects, 1e-9)


def test_divider_delays_of_known_waves():
    vdd = 1.8
    time = np.arange(0, 32e-9, 1e-12)
    tank = np.sin(2 * np.pi * 1e9 * time)
    fb_out_rises = np.arange(0, 32e-9, 1e-9) + 0.26e-9
    fb_clk_rises = fb_out_rises[3::10] + 0.45e-9
    ref_rises = np.array([5e-9, 15e-9, 25e-9])
    columns = {
        "time": time,
        "v(inp)": 1.0 + 0.3 * tank,
        "v(inn)": 1.0 - 0.3 * tank,
        "v(fb_out)": vdd * square(time, fb_out_rises, 0.5e-9),
        "v(fb_clk)": vdd * square(time, fb_clk_rises, 5e-9),
        "v(ref_in)": vdd * square(time, ref_rises, 5e-9),
        "v(ref_clk)": vdd * square(time, ref_rises + 0.15e-9, 5e-9),
    }
    delays = settle.divider_delays(columns, vdd)
    assert delays["out_buffer_delay_ps"] == pytest.approx(260, abs=2)
    assert delays["chain_delay_ps"] == pytest.approx(450, abs=2)
    assert delays["ref_buffer_delay_ps"] == pytest.approx(150, abs=2)


# alignment

def test_reference_moves_onto_the_compared_feedback_edge():
    count = loop.RESTART_INDEX + 20
    source = loop.REF_START + loop.REF_PERIOD * np.arange(count)
    ref_rises = source + 150e-12
    first = source[loop.RESTART_INDEX] + 6.3e-9
    fb_rises = np.array([source[loop.RESTART_INDEX] - 3e-9, first])
    edges = settle.aligned_edges(count, ref_rises, fb_rises, 3.0e9, 60e-12)
    assert np.allclose(edges[:loop.RESTART_INDEX + 1], source[:loop.RESTART_INDEX + 1])
    compared = edges[loop.RESTART_INDEX + 1] + 150e-12
    assert first + 10e-9 - compared == pytest.approx(60e-12, abs=1e-15)
    assert np.allclose(np.diff(edges[loop.RESTART_INDEX + 1:]), loop.REF_PERIOD)


def test_alignment_needs_a_feedback_edge_after_the_restart():
    count = loop.RESTART_INDEX + 20
    ref_rises = loop.REF_START + loop.REF_PERIOD * np.arange(count)
    with pytest.raises(MeasureError):
        settle.aligned_edges(count, ref_rises, np.array([ref_rises[2]]), 3.0e9, 60e-12)


# decks

def test_presets_enter_the_logic_most_significant_bit_first():
    fitted = dict(dco_cfix_ff=1500, dco_cf_ff=0.14, ilfd_cfix_ff=2000, ilfd_iinj_ma=5, out_buffer_delay_ps=260,
                  chain_delay_ps=450, ref_buffer_delay_ps=150, tdc_step_ps=6.7, tdc_offset_ps=-6.6)
    text = settle.loop_deck(CODES, fitted, 1.8, loop.REF_START + loop.REF_PERIOD * np.arange(12), 100e-9)
    presets = "rst_n zero one one zero one one one one one zero zero zero one zero zero one one"
    assert presets in text
    assert "cfix=1500f cf=0.14f" in text
    assert "rise_delay=150p" in text


# inputs

@pytest.mark.parametrize("change", [
    {"coarse": None},
    {"fine": "19"},
    {"ilfd": 9},
    {"dco_hz": "fast"},
    {"fine_step_hz": -114449.0},
    {"coarse": True},
])
def test_garbled_codes_fail(change):
    codes = dict(CODES)
    for name, value in change.items():
        if value is None:
            del codes[name]
        else:
            codes[name] = value
    with pytest.raises(MeasureError):
        settle.check_codes(codes)


def test_garbled_probe_data_fails(tmp_path):
    path = tmp_path / "dco.dat"
    path.write_text("time dco\n0 0.1\n1e-12 nan-ish\n")
    trace = np.array([[0, 0, 0, 19, 0], [1, 1, 0, 19, 0]])
    with pytest.raises(MeasureError):
        settle.preset_frequency(path, trace, np.array([5e-9, 15e-9]))


def test_missing_probe_data_fails(tmp_path):
    trace = np.array([[0, 0, 0, 19, 0], [1, 1, 0, 19, 0]])
    with pytest.raises(MeasureError):
        settle.preset_frequency(tmp_path / "absent.dat", trace, np.array([5e-9, 15e-9]))


def test_run_needs_the_built_models(tmp_path):
    with pytest.raises(MeasureError):
        settle.run(tmp_path / "run", CODES, {"vdd_v": 1.8}, root=tmp_path)
