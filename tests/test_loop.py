import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError


def locked_trace(cycles, error_half=1, flag=1):
    return np.array([[index, 1, error_half, 32, flag] for index in range(cycles)])


def test_phase_error_sign_and_size():
    ref = np.arange(5) * 10e-9
    fb = ref + 60e-12
    assert loop.phase_errors(ref, fb) == pytest.approx(np.full(5, 60e-12))
    assert loop.phase_errors(ref, ref - 25e-12) == pytest.approx(np.full(5, -25e-12))


def test_phase_error_takes_nearest_feedback_edge():
    ref = np.array([10e-9, 20e-9])
    fb = np.array([9.9e-9, 14e-9, 20.2e-9])
    assert loop.phase_errors(ref, fb) == pytest.approx([-0.1e-9, 0.2e-9])


def test_judge_locked():
    ref = np.arange(60) * 10e-9
    verdict = loop.judge(locked_trace(60), ref, ref + 5e-12)
    assert verdict["locked"] == 1


def test_judge_error_outside_window_of_steps():
    ref = np.arange(60) * 10e-9
    trace = locked_trace(60)
    trace[-10, 2] = 5
    assert loop.judge(trace, ref, ref)["locked"] == 0
    trace[-10, 2] = -5
    assert loop.judge(trace, ref, ref)["locked"] == 0


def test_judge_flag_low_or_slipped_cycle():
    ref = np.arange(60) * 10e-9
    assert loop.judge(locked_trace(60, flag=0), ref, ref)["locked"] == 0
    fast = np.arange(62) * 10e-9 * 60 / 62
    assert loop.judge(locked_trace(60), ref, fast)["locked"] == 0


def test_judge_needs_enough_cycles():
    ref = np.arange(20) * 10e-9
    with pytest.raises(MeasureError):
        loop.judge(locked_trace(20), ref, ref)


def test_trace_parsing_and_garbage():
    text = "noise loop_trace 4 1 -3 30 0\nloop_trace 5 1 1 31 1\n"
    trace = loop.read_trace(text)
    assert trace[0].tolist() == [4, 1, -3, 30, 0]
    with pytest.raises(MeasureError):
        loop.read_trace("nothing here")
    with pytest.raises(MeasureError):
        loop.read_trace("loop_trace 4 1 -3 30 0\nloop_trace 6 1 1 31 1\n")


def test_compared_edges_pick_restart_and_compare_edges():
    ref = 5e-9 + np.arange(12) * 10e-9
    trace = np.array([[index, int(index >= 3), 0, 32, 0] for index in range(12)])
    fb = np.array([80e-9, 96e-9, 106e-9])
    index, ref_time, fb_time = loop.compared_edges(ref, fb, trace)
    assert index == 3 + loop.COMPARE_EDGE - 1
    assert ref_time == pytest.approx(ref[index])
    assert fb_time == pytest.approx(96e-9)


def test_reference_shift_and_overlap():
    edges = loop.reference_edges(5, shift_from=2, shift=1e-9)
    assert np.diff(edges).tolist() == pytest.approx([10e-9, 11e-9, 10e-9, 10e-9])
    with pytest.raises(MeasureError):
        loop.reference_pwl(loop.reference_edges(3, shift_from=1, shift=-9.9e-9), 40e-9, 1.8)
