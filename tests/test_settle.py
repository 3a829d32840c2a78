import numpy as np
import pytest

from measure import plan, settle
from measure.waves import MeasureError


def trace_line(cycle, rst_n=1, error_half=1, fine=32, locked=1):
    return f"loop_trace {cycle} {rst_n} {error_half} {fine} {locked} 54 3 9 0 0 0 0 0 480 512"


def locked_trace(cycles, error_half=1, flag=1):
    return np.array([[index, 1, error_half, 32, flag] for index in range(cycles)])


# trace

def test_trace_reads_every_field():
    text = "noise\n" + trace_line(4, error_half=-3, fine=30, locked=0) + "\n" + trace_line(5) + "\n"
    trace = settle.read_trace(text)
    assert trace.shape == (2, 15)
    assert trace[0, :5].tolist() == [4, 1, -3, 30, 0]
    assert settle.field(trace, "coarse").tolist() == [54, 54]
    assert settle.field(trace, "chain_count").tolist() == [512, 512]


@pytest.mark.parametrize("text", [
    "nothing here",
    trace_line(4) + "\n" + trace_line(6) + "\n",
    trace_line(4) + "\nloop_trace 5 1 1 31\n",
    "loop_trace 4 1 x 31 1\n",
])
def test_garbled_trace_fails(text):
    with pytest.raises(MeasureError):
        settle.read_trace(text)


def test_short_trace_has_no_late_fields():
    trace = settle.read_trace("loop_trace 1 1 0 32 0\nloop_trace 2 1 0 32 0\n")
    with pytest.raises(MeasureError):
        settle.field(trace, "hops")


# phase errors

def test_phase_error_sign_and_size():
    ref = np.arange(5) * 10e-9
    assert settle.phase_errors(ref, ref + 60e-12) == pytest.approx(np.full(5, 60e-12))
    assert settle.phase_errors(ref, ref - 25e-12) == pytest.approx(np.full(5, -25e-12))


def test_phase_error_takes_nearest_feedback_edge():
    ref = np.array([10e-9, 20e-9])
    fb = np.array([9.9e-9, 14e-9, 20.2e-9])
    assert settle.phase_errors(ref, fb) == pytest.approx([-0.1e-9, 0.2e-9])


def test_phase_error_needs_feedback_edges():
    with pytest.raises(MeasureError):
        settle.phase_errors(np.arange(3) * 10e-9, np.array([]))


# lock as judged on a run

@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_judge_locked_with_feedback_either_side(shift):
    ref = np.arange(60) * 10e-9
    verdict = settle.judge(locked_trace(60), ref, ref + shift)
    assert verdict["locked"] == 1 and verdict["feedback_count"] == 50


@pytest.mark.parametrize("error_half", [4, -4])
def test_judge_error_outside_one_and_a_half_steps(error_half):
    ref = np.arange(60) * 10e-9
    trace = locked_trace(60)
    trace[-10, 2] = error_half
    assert settle.judge(trace, ref, ref)["locked"] == 0
    trace[-10, 2] = error_half // abs(error_half) * 3
    assert settle.judge(trace, ref, ref)["locked"] == 1


def test_judge_flag_low_or_slipped_cycle():
    ref = np.arange(60) * 10e-9
    assert settle.judge(locked_trace(60, flag=0), ref, ref)["locked"] == 0
    fast = np.arange(62) * 10e-9 * 60 / 62
    verdict = settle.judge(locked_trace(60), ref, fast)
    assert verdict["locked"] == 0 and verdict["feedback_count"] == 52


def test_judge_needs_enough_cycles():
    ref = np.arange(20) * 10e-9
    with pytest.raises(MeasureError):
        settle.judge(locked_trace(20), ref, ref)


def test_lock_cycle_is_the_first_high_row():
    trace = locked_trace(10, flag=0)
    assert settle.lock_cycle(trace) == -1
    trace[6:, 4] = 1
    assert settle.lock_cycle(trace) == 6


# restart alignment

def test_compared_rows_start_after_the_restart():
    released = plan.RESTART_INDEX - settle.RESTART_AFTER_RELEASE
    rows = [[index, int(index >= released), 0, 32, 0, 54, 3, 7 if index <= plan.RESTART_INDEX else 8,
             0, 0, 0, 0, 0, 0, 0] for index in range(20)]
    ref = plan.REF_START + np.arange(20) * plan.REF_PERIOD
    trace, rises, errors = settle.compared(np.array(rows), ref, ref + 7e-12)
    assert trace[0, 0] == plan.RESTART_INDEX + 1
    assert rises[0] == pytest.approx(ref[plan.RESTART_INDEX + 1])
    assert errors == pytest.approx(np.full(len(trace), 7e-12))


def test_restart_on_another_edge_fails():
    rows = [[index, int(index >= 1), 0, 32, 0] for index in range(20)]
    ref = plan.REF_START + np.arange(20) * plan.REF_PERIOD
    with pytest.raises(MeasureError):
        settle.compared(np.array(rows), ref, ref)
    released = plan.RESTART_INDEX - settle.RESTART_AFTER_RELEASE
    late = [[index, int(index >= released), 0, 32, 0, 54, 3, 7 if index <= plan.RESTART_INDEX + 1 else 8,
             0, 0, 0, 0, 0, 0, 0] for index in range(20)]
    with pytest.raises(MeasureError):
        settle.compared(np.array(late), ref, ref)
    with pytest.raises(MeasureError):
        settle.compared(np.array([[index, 0, 0, 32, 0] for index in range(20)]), ref, ref)


# deck inputs

def test_parameters_for_netlist_and_control(tmp_path):
    path = tmp_path / "run.param"
    settle.write_parameters(path, {"stop_time": 2.2e-7, "tap_rises": 6})
    assert path.read_text().splitlines() == [".param stop_time=2.2e-07", ".param tap_rises=6",
                                             ".csparam stop_time=2.2e-07", ".csparam tap_rises=6"]
    settle.write_parameters(path, {"fine": 33}, control=False)
    assert path.read_text() == ".param fine=33\n"


@pytest.mark.parametrize("value", [float("nan"), "1n", None, True])
def test_parameters_refuse_what_is_no_number(tmp_path, value):
    with pytest.raises(MeasureError):
        settle.write_parameters(tmp_path / "run.param", {"stop_time": value})


def test_straps_most_significant_bit_first():
    states = settle.strap_states({"ilfd": 3, "coarse": 54, "fine": 33}).split()
    assert len(states) == 39
    assert "".join(state[0] for state in states[:18]) == "1" + "011" + "0110110" + "0100001"
    assert set(states[18:]) == {"0s"}
    written = settle.strap_states({"ilfd": 3, "coarse": 54, "fine": 33}, (4, 0x1014)).split()
    assert "".join(state[0] for state in written[18:]) == "1" + "0100" + "0001000000010100"


def test_register_writes_one_a_cycle(tmp_path):
    path = tmp_path / "straps.txt"
    settle.write_straps(path, {"ilfd": 1, "coarse": 16, "fine": 32}, [(4, 1), (5, 2)])
    lines = path.read_text().splitlines()
    times = [float(line.split()[0]) for line in lines]
    early = plan.EARLY_PERIOD
    assert times == pytest.approx([0.0] + [settle.WRITE_FROM + early * index for index in range(4)])
    edges = plan.REF_START + early * np.arange(plan.RESTART_INDEX + 1)
    released = edges[edges > plan.RESET_RELEASE]
    assert released[1] < settle.WRITE_FROM < released[2] < settle.WRITE_FROM + early < released[3]
    assert settle.WRITE_FROM + 3 * early < edges[-1]
    assert [line.split()[19] for line in lines] == ["0s", "1s", "1s", "1s", "0s"]
    # trust_warm first, taken on the third edge, two edges before the restart ends
    assert "".join(state[0] for state in lines[1].split()[20:40]) == "0000" + format(0x20, "016b")
    assert "".join(state[0] for state in lines[2].split()[20:24]) == "0100"


@pytest.mark.parametrize("codes", [{"ilfd": 8, "coarse": 16, "fine": 32}, {"ilfd": 1, "coarse": 128, "fine": 32},
                                   {"ilfd": 1, "coarse": 16, "fine": 32.0}, {"ilfd": 1, "coarse": 16}])
def test_codes_out_of_range_fail(codes):
    with pytest.raises((MeasureError, KeyError)):
        settle.strap_states(codes)


def test_run_parameters_place_the_pause_before_the_compared_edge():
    values = settle.run_parameters(1.8, 12, 20e-12, 1.0004)
    assert values["restart_time"] == pytest.approx(plan.REF_START + plan.RESTART_INDEX * plan.EARLY_PERIOD)
    assert values["restart_time"] + plan.REF_PERIOD < values["pause_time"] < values["restart_time"] + 2 * plan.REF_PERIOD
    assert values["stop_time"] == pytest.approx(values["pause_time"] + 10e-9 + 12 * plan.REF_PERIOD + 2e-9)
    assert values["compared_cycles"] == 12
    assert 0 < values["end_margin"] < plan.REF_PERIOD / 2
    tap_end = values["dco_from"] + values["tap_rises"] * plan.TAP_RATIO / plan.DCO_HZ
    dco_end = values["dco_from"] + values["dco_rises"] / plan.DCO_HZ
    assert tap_end < values["pause_time"] and dco_end < values["pause_time"]
    released = plan.REF_START + plan.EARLY_PERIOD * np.arange(plan.RESTART_INDEX + 1) > plan.RESET_RELEASE
    assert np.count_nonzero(released) == settle.RESTART_AFTER_RELEASE + 1
    assert values["early_edges"] == plan.RESTART_INDEX + 1
    assert values["half_vdd"] == pytest.approx(0.9)


# logs

def test_echoed_value_and_failures():
    text = "alignment_start = 9.41e-08\nsupply_current = -0.0091\nsupply_current = -0.0090\n"
    assert settle.echoed(text, "alignment_start") == pytest.approx(9.41e-08)
    assert settle.echoed(text, "supply_current") == pytest.approx(-0.009)
    with pytest.raises(MeasureError):
        settle.echoed(text, "dco_preset_hz")
    with pytest.raises(MeasureError):
        settle.echoed("dco_preset_hz = nan-ish\n", "dco_preset_hz")


def test_failure_pattern_passes_the_alignment_pause():
    pause = "doAnalyses: pause requested\n\nrun simulation interrupted\nalignment_start = 9.4e-08\n"
    assert not settle.FAILURE.search(pause)
    assert settle.FAILURE.search("Error: unknown subckt x\n    Simulation interrupted due to error!\n")
    assert settle.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    # the KLU solver's refusal of an initial condition, and the run it then aborts
    assert settle.FAILURE.search("Warning: The needed element doesn't exist in the matrix, but KLU mode cannot "
                                 "create a new element. Please specify an existing element for .ic\n")
    assert settle.FAILURE.search("doAnalyses: out of memory\n\ntran simulation(s) aborted\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        settle.run_deck(tmp_path / "absent.sp", tmp_path, "absent.log")


def test_link_needs_its_target(tmp_path):
    with pytest.raises(MeasureError):
        settle.link(tmp_path, "header.spice", tmp_path / "absent.spice")
    (tmp_path / "real.spice").write_text("* tt\n")
    settle.link(tmp_path, "header.spice", tmp_path / "real.spice")
    settle.link(tmp_path, "header.spice", tmp_path / "real.spice")
    assert (tmp_path / "header.spice").read_text() == "* tt\n"


def test_trace_behind_progress_text():
    text = "Reference value :  1.66386e-11" + trace_line(7, error_half=-2) + "\n" + trace_line(8) + "\n"
    trace = settle.read_trace(text)
    assert trace[:, 0].tolist() == [7, 8] and trace[0, 2] == -2


def test_trace_line_split_by_a_breakpoint_note():
    line = "loop_trace 96 1 -1 26 1 108 5 9 0 0 0 0 0 0 0\n"
    text = (line + "loop_trac9 : condition met: stop  when time > 9.988e-07\ndoAnalyses: pause requested\n\n"
            "simulation interrupted\ne 97 1 -1 24 1 108 5 9 0 0 0 0 0 0 0\n")
    trace = settle.read_trace(text)
    assert trace[:, 0].tolist() == [96, 97]
    assert trace[1, 3] == 24
    with pytest.raises(MeasureError):
        settle.read_trace(line + "loop_trac9 : something else\ne 97 1 -1 24 1 108 5 9 0 0 0 0 0 0 0\n"
                          + "loop_trace 98 1 -1 24 1 108 5 9 0 0 0 0 0 0 0\n")


def edge_record(path, stop, ref_delay=0.0, fb_delay=3e-9):
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    ref = np.where(((time - ref_delay) % 10e-9) < 5e-9, 1.8, 0.0)
    fb = np.where(((time - fb_delay) % 10e-9) < 5e-9, 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, ref, fb]), header="time v(ref_clk) v(fb_clk)", comments="", fmt="%.12e")
    return path


def test_edges_of_a_record_that_reaches_its_end(tmp_path):
    ref, fb = settle.edges_of(edge_record(tmp_path / "edges.dat", 40e-9), 1.8, stop=40e-9)
    assert ref == pytest.approx([10e-9, 20e-9, 30e-9, 40e-9], abs=1e-12)
    assert fb == pytest.approx([3e-9, 13e-9, 23e-9, 33e-9], abs=1e-12)


def test_edges_of_a_record_cut_short_fail(tmp_path):
    with pytest.raises(MeasureError, match="short of"):
        settle.edges_of(edge_record(tmp_path / "edges.dat", 37.5e-9), 1.8, stop=40e-9)


def test_run_end_is_echoed_by_both_loop_decks():
    for deck in (settle.SETTLE_DECK, plan.BENCH / "loop_whole.sp"):
        assert 'echo "run_end = $&run_end"' in deck.read_text()
