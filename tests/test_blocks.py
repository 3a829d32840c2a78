import os
import subprocess
import sys

import numpy as np
import pytest

from measure import blocks
from measure.waves import MeasureError

VDD = 1.8
STEP = 2e-12


def square(time, period, high, delay=0.0, edge=20e-12):
    """A clock of linear edges, crossing mid-swing upwards at delay + k * period and high for high seconds."""
    phase = (time - delay + edge / 2) % period
    level = np.clip(phase / edge, 0.0, 1.0) - np.clip((phase - high) / edge, 0.0, 1.0)
    return VDD * level


def divided(time, period, ratio, delay, high=None):
    return square(time, period * ratio, high if high is not None else period * ratio / 2, delay)


def tap_data(ratio=blocks.TAP_RATIO, skew_ratio=blocks.TAP_RATIO, period=1 / 3.3e9, stop=70e-9, current=2e-4):
    time = np.arange(0.0, stop, STEP)
    data = {"time": time, "v(clk)": square(time, period, period / 2), "v(clk_skew)": square(time, period, 0.4 * period)}
    for stage, name in enumerate(["v(xtap.div2)", "v(xtap.div4)", "v(xtap.div8)", "v(xtap.div16)"], start=1):
        data[name] = divided(time, period, 2 ** stage, 50e-12 * stage)
    data["v(tap_clk)"] = divided(time, period, ratio, 250e-12)
    data["v(tap_skew)"] = divided(time, period, skew_ratio, 250e-12)
    data["i(vtap)"] = np.full_like(time, current)
    return data


def test_ratio_errors_exact_and_slipped():
    clock = np.arange(0, 100) * 1e-9
    assert blocks.ratio_errors(clock, np.arange(3, 100, 10) * 1e-9 + 0.4e-9, 10) == (0, 9)
    slipped = np.array([3, 13, 24, 34, 44, 54]) * 1e-9 + 0.4e-9
    wrong, periods = blocks.ratio_errors(clock, slipped, 10)
    assert periods == 5 and wrong >= 2


def test_ratio_errors_counts_missing_periods():
    clock = np.arange(0, 100) * 1e-9
    wrong, periods = blocks.ratio_errors(clock, np.array([]), 10)
    assert periods == 0 and wrong == 8


def test_ratio_errors_needs_a_clock():
    with pytest.raises(MeasureError):
        blocks.ratio_errors(np.arange(5) * 1e-9, np.array([1.5e-9]), 10)


def test_tap_exact_division_and_power():
    figures = blocks.tap_figures(tap_data(), VDD)
    assert figures["tap_miscounts"] == 0
    assert figures["tap_skew_miscounts"] == 0
    assert figures["tap_stage_miscounts"] == 0
    assert figures["tap_periods"] >= 4
    assert figures["tap_power_mw"] == pytest.approx(0.36, rel=1e-3)


def test_tap_division_by_sixteen_fails():
    assert blocks.tap_figures(tap_data(ratio=16), VDD)["tap_miscounts"] > 0
    assert blocks.tap_figures(tap_data(skew_ratio=64), VDD)["tap_skew_miscounts"] > 0


def test_tap_stuck_output_fails():
    data = tap_data()
    data["v(tap_clk)"] = np.full_like(data["time"], VDD)
    assert blocks.tap_figures(data, VDD)["tap_miscounts"] >= 4


def chain_data(ratio=blocks.CHAIN_RATIO, hold_leak=False, first=9):
    period = 1e-9
    time = np.arange(0.0, 120e-9, 5e-12)
    clock = square(time, period, period / 2, 0.2e-9)
    restart = np.where((time < 20.35e-9) | ((time > 60e-9) & (time < 80.65e-9)), VDD, 0.0)
    feedback = np.zeros_like(time)
    for release, stop in ((20.35e-9, 68e-9), (80.65e-9, time[-1])):
        rise = 0.2e-9 + np.ceil((release - 0.2e-9) / period) * period + (first - 1) * period + 0.44e-9
        while rise < stop:
            feedback[(time >= rise) & (time < rise + ratio * period / 2)] = VDD
            rise += ratio * period
    if hold_leak:
        feedback[(time >= 75e-9) & (time < 76e-9)] = VDD
    return {"time": time, "v(clk)": clock, "v(restart)": restart, "v(fb_clk)": feedback,
            "i(vchain)": np.full_like(time, 1e-4)}


def test_chain_counts_latency_and_power():
    figures = blocks.chain_figures(chain_data(), VDD)
    assert figures["chain_miscounts"] == 0
    assert figures["chain_hold_edges"] == 0
    assert figures["chain_first_edges_min"] == 9
    assert figures["chain_first_edges_max"] == 9
    assert figures["chain_clk_to_fb_ps"] == pytest.approx(440, abs=5)
    assert figures["chain_first_delay_ns_min"] == pytest.approx(8.99, abs=0.02)
    assert figures["chain_first_delay_ns_max"] == pytest.approx(9.29, abs=0.02)
    assert figures["chain_power_mw"] == pytest.approx(0.18, rel=1e-3)


def test_chain_divide_by_five_fails():
    assert blocks.chain_figures(chain_data(ratio=5), VDD)["chain_miscounts"] > 0


def test_chain_edge_while_held_is_counted():
    assert blocks.chain_figures(chain_data(hold_leak=True), VDD)["chain_hold_edges"] == 1


def test_chain_without_release_fails():
    data = chain_data()
    data["v(restart)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        blocks.chain_figures(data, VDD)


def buffer_data(duty_p, duty_n, delay=250e-12, skew=0.0):
    period = 1e-9
    time = np.arange(0.0, 40e-9, 1e-12)
    phase = 2 * np.pi * time / period
    positive = square(time, period, duty_p * period, delay)
    negative = square(time, period, duty_n * period, delay + period / 2 + skew)
    return {"time": time, "v(inp)": 1.0 + 0.6 * np.sin(phase), "v(inn)": 1.0 - 0.6 * np.sin(phase),
            "v(clk_out_p)": positive, "v(clk_out_n)": negative, "v(fb_out)": square(time, period, 0.49 * period, delay),
            "i(vbuf)": np.full_like(time, 1e-3)}


def test_out_buffer_worst_duty_in_both_orders():
    first = blocks.out_buffer_figures(buffer_data(0.48, 0.51), VDD)
    second = blocks.out_buffer_figures(buffer_data(0.51, 0.48), VDD)
    assert first["out_duty_worst_pct"] == pytest.approx(48.0, abs=0.1)
    assert second["out_duty_worst_pct"] == pytest.approx(48.0, abs=0.1)
    assert first["out_duty_p_pct"] == pytest.approx(48.0, abs=0.1)
    assert second["out_duty_n_pct"] == pytest.approx(48.0, abs=0.1)


def test_out_buffer_delay_skew_and_power():
    figures = blocks.out_buffer_figures(buffer_data(0.5, 0.5, delay=250e-12, skew=10e-12), VDD)
    assert figures["out_duty_fb_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["out_skew_ps"] == pytest.approx(10.0, abs=1.0)
    assert figures["out_power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert 245 < figures["out_delay_ps"] < 265


def test_out_buffer_flat_output_fails():
    data = buffer_data(0.5, 0.5)
    data["v(clk_out_p)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        blocks.out_buffer_figures(data, VDD)


def reference_data(rise_delay=170e-12, fall_delay=185e-12, edge=100e-12):
    period = 10e-9
    time = np.arange(0.0, 60e-9, 1e-12)
    source = square(time, period, period / 2, 2e-9, edge=200e-12)
    output = square(time, period, period / 2 + fall_delay - rise_delay, 2e-9 + rise_delay, edge=edge)
    return {"time": time, "v(src)": source, "v(ref_in)": source, "v(ref_clk)": output, "i(vref)": np.full_like(time, 2e-5)}


def test_ref_buffer_delays_are_not_swapped():
    figures = blocks.ref_buffer_figures(reference_data(), VDD)
    assert figures["ref_delay_rise_ps"] == pytest.approx(170, abs=2)
    assert figures["ref_delay_fall_ps"] == pytest.approx(185, abs=2)
    assert figures["ref_rise_ps"] == pytest.approx(60, abs=2)
    assert figures["ref_power_uw"] == pytest.approx(36, rel=1e-3)


def test_ref_buffer_missing_output_fails():
    data = reference_data()
    data["v(ref_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        blocks.ref_buffer_figures(data, VDD)


LOG = "bias_n_ua = 1.0e+01\nbias_p_ua = 9.9e+00\nbias_power_uw = 3.7e+01\nbias_vbn = 8.8e-01\nbias_vbp = 4.4e-01\n"


def bias_data(start=0.4e-6):
    time = np.arange(0.0, 4e-6, 5e-9)
    return {"time": time, "bias_n": np.where(time < start, 0.0, 10e-6), "bias_p": np.where(time < start, 0.0, 9.9e-6)}


def test_bias_reads_log_and_start_time():
    figures = blocks.bias_figures(bias_data(), LOG)
    assert figures["bias_n_ua"] == pytest.approx(10.0)
    assert figures["bias_p_ua"] == pytest.approx(9.9)
    assert figures["bias_start_us"] == pytest.approx(0.4, abs=0.01)


def test_bias_that_never_starts_fails():
    with pytest.raises(MeasureError):
        blocks.bias_figures(bias_data(start=5e-6), LOG)


def test_bias_missing_or_garbled_log_fails():
    with pytest.raises(MeasureError):
        blocks.bias_figures(bias_data(), LOG.replace("bias_vbp", "vbp"))
    with pytest.raises(MeasureError):
        blocks.bias_figures(bias_data(), LOG.replace("4.4e-01", "nan?"))


DECK = """tap deck
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param fin=3.3e9
.include ../spice/tap.spice
.end
"""


def test_prepare_moves_the_deck_to_the_slow_corner(tmp_path):
    text = blocks.prepare(DECK, "slow", tmp_path / "bench", {"fin": 2.75e9})
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_nom" not in text and "sky130.lib.spice" not in text
    assert ".temp 125" in text and ".param vdd=1.71" in text
    assert ".param fin=2.75e+09" in text
    assert f".include {(tmp_path / 'spice' / 'tap.spice').resolve()}" in text


def test_fast_corner_takes_low_passives():
    text = "\n".join(blocks.models("fast"))
    assert "parameters_fet_ff.spice" in text and "parameters_res_low.spice" in text and "res_low__cap_low" in text


def test_prepare_keeps_typical_passives_at_tt(tmp_path, monkeypatch):
    (tmp_path / "kit" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    text = blocks.prepare(DECK, "tt", tmp_path)
    assert f".lib {tmp_path}/kit/sky130A/libs.tech/combined/sky130.lib.spice tt" in text
    assert "parameters_res" not in text and ".temp 27" in text


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_kit_without_pdk_root_fails(tmp_path, monkeypatch, corner):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="^PDK_ROOT is not set or has no sky130A$"):
        blocks.models(corner)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        blocks.prepare(DECK, corner, tmp_path)


def test_blocks_command_on_a_wrong_kit_fails_in_one_line(tmp_path):
    (tmp_path / "nokit").mkdir()
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "measure.blocks", "--block", "bias", "--folder", str(tmp_path / "run")],
                            cwd=blocks.ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert (result.stdout + result.stderr).splitlines() == ["blocks: PDK_ROOT is not set or has no sky130A"]
    assert not (tmp_path / "run").exists()


def test_prepare_refuses_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        blocks.prepare(DECK.replace(".temp 27\n", ""), "tt", tmp_path)
    with pytest.raises(MeasureError):
        blocks.prepare(DECK, "tt", tmp_path, {"fout": 1e9})
    with pytest.raises(MeasureError):
        blocks.models("nokit")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.simulate("no_such_block", "tt", tmp_path)


def test_tran_stop_reads_spice_suffixes():
    assert blocks.tran_stop("* deck\n.control\ntran 5p 40n\n.endc\n") == pytest.approx(40e-9)
    assert blocks.tran_stop("tran 5n 4u uic\n") == pytest.approx(4e-6)
    assert blocks.tran_stop("  TRAN 1p 2.5e-8\n") == pytest.approx(25e-9)
    for text in ("* no run\n", "tran 5p 40n\ntran 5p 80n\n", "tran 5p forty\n"):
        with pytest.raises(MeasureError):
            blocks.tran_stop(text)


def test_every_block_deck_has_one_run_length():
    for deck in sorted((blocks.ROOT / "bench").glob("blocks_*.sp")):
        assert blocks.tran_stop(deck.read_text()) > 0
