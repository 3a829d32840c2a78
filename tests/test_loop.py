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


def test_reference_edges_and_overlap():
    edges = loop.reference_edges(4)
    assert edges[0] == pytest.approx(loop.REF_START)
    assert np.diff(edges).tolist() == pytest.approx([10e-9] * 3)
    with pytest.raises(MeasureError):
        loop.reference_pwl(np.array([5e-9, 5.1e-9]), 40e-9, 1.8)


def check_result(errors_half, fines, fb_shift=5e-12, cycles=12):
    ref = 100e-9 + np.arange(cycles) * 10e-9
    trace = np.array([[index, 1, errors_half[index], fines[index], 0] for index in range(cycles)])
    return {"trace": trace, "ref_rises": ref, "fb_rises": ref + fb_shift}


def test_check_in_lock_right_sign_both_ways():
    late = check_result([0, 5, 4] + [3] * 9, [19, 19, 23] + [23] * 9)
    assert loop.check_in_lock(late, 19) == pytest.approx(
        {"count_ok": 1, "feedback_count": 10, "sign_ok": 1, "first_error_half": 5, "fine_move": 4})
    early = check_result([0, -5, -4] + [-3] * 9, [19, 19, 15] + [15] * 9)
    assert loop.check_in_lock(early, 19)["sign_ok"] == 1


def test_check_in_lock_wrong_sign_or_count():
    wrong = check_result([0, 5, 4] + [3] * 9, [19, 19, 15] + [15] * 9)
    assert loop.check_in_lock(wrong, 19)["sign_ok"] == 0
    still = check_result([0, 5, 4] + [3] * 9, [19] * 12)
    assert loop.check_in_lock(still, 19)["sign_ok"] == 0
    slipped = check_result([0, 5, 4] + [3] * 9, [19, 19, 23] + [23] * 9)
    slipped["fb_rises"] = np.sort(np.append(slipped["fb_rises"], 135e-9))
    assert loop.check_in_lock(slipped, 19)["count_ok"] == 0


def test_check_in_lock_short_run_fails():
    with pytest.raises(MeasureError):
        loop.check_in_lock(check_result([0] * 5, [19] * 5, cycles=5), 19)


def test_next_preset_moves_the_right_way():
    codes = {"coarse": 62, "fine": 19, "fine_step_hz": 115e3, "dco_hz": 3.0e9}
    slow = loop.next_preset(codes, 2.9985e9)
    assert slow["coarse"] == 62 and slow["fine"] == 19 + 13
    assert slow["dco_hz"] == pytest.approx(2.9985e9 + 13 * 115e3)
    assert loop.next_preset(codes, 2.99385e9)["coarse"] == 61
    assert loop.next_preset(codes, 3.00115e9)["fine"] == 19 - 10
    assert loop.next_preset(codes, 3.0e9)["fine"] == 19


def test_next_preset_changes_band_at_the_rails():
    codes = {"coarse": 62, "fine": 50, "fine_step_hz": 115e3, "dco_hz": 3.0e9}
    assert loop.next_preset(codes, 2.998e9)["coarse"] == 61
    codes["fine"] = 6
    assert loop.next_preset(codes, 3.001e9)["coarse"] == 63
    with pytest.raises(MeasureError):
        loop.next_preset(dict(codes, fine_step_hz=0.0), 3.0e9)


def test_failure_pattern_passes_the_alignment_pause():
    pause = "doAnalyses: pause requested\n\nrun simulation interrupted\nalignment_start = 9.4e-08\n"
    assert not loop.FAILURE.search(pause)
    assert loop.FAILURE.search("Error: unknown subckt x\n    Simulation interrupted due to error!\n")
    assert loop.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
