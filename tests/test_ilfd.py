import os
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
    assert ilfd.divides_by_three(*waves(INPUT_HZ / 3 - 0.4e6))


def test_division_by_two_fails():
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 2))


def test_single_slip_fails():
    slip = lambda time: np.where(time > 30e-9, 1.0 / 3.0, 0.0)
    assert not ilfd.divides_by_three(*waves(INPUT_HZ / 3, slip))


def test_quiet_output_fails():
    time, output, source = waves(INPUT_HZ / 3)
    assert not ilfd.divides_by_three(time, 1e-3 * np.ones_like(time), source)


def test_short_record_raises():
    with pytest.raises(MeasureError):
        ilfd.divides_by_three(*waves(INPUT_HZ / 3, stop=ilfd.SETTLE + ilfd.WINDOW - 1e-9))


def test_lock_time_of_decaying_phase():
    settle = lambda time: 0.3 * np.exp(-time / 5e-9)
    time, output, source = waves(INPUT_HZ / 3, settle)
    expected = 5e-9 * np.log(0.3 / ilfd.PHASE_LIMIT)
    assert ilfd.lock_time(time, output, source) == pytest.approx(expected, abs=1.2e-9)


def test_window_ending_on_the_last_input_edge_within_rounding():
    time, output, source = waves(INPUT_HZ / 3)
    inputs = ilfd.crossings(time, source, 0.0)
    start = inputs[0]
    assert ilfd.phase_drift(time, output, source, start, inputs[-1] - start + 1e-16) is not None
    with pytest.raises(MeasureError):
        ilfd.phase_drift(time, output, source, start, inputs[-1] - start + 1e-12)


def test_lock_time_refuses_unlocked_run():
    with pytest.raises(MeasureError):
        ilfd.lock_time(*waves(INPUT_HZ / 3 * 1.002))


def tank_map(holds, passes):
    """divides(code, frequency) of a bank where the codes in holds divide the whole window and those in passes
    only its centre."""
    def divides(code, frequency):
        return code in holds or (code in passes and frequency == 3.0e9)
    return divides


@pytest.mark.parametrize("passing, runs", [
    ([0, 1, 1, 1, 0, 1, 1, 0], [(1, 3), (5, 2)]),
    ([1, 1, 0, 1, 1, 1, 1, 0], [(3, 4), (0, 2)]),
    ([0, 1, 0, 1, 0, 0, 0, 0], [(1, 1), (3, 1)]),
    ([0, 0, 0, 0, 0, 0, 1, 1], [(6, 2)]),
    ([0] * 8, []),
])
def test_runs_widest_first(passing, runs):
    assert ilfd.runs_widest_first([bool(ok) for ok in passing]) == runs


@pytest.mark.parametrize("first, length, codes", [(2, 1, [2]), (1, 3, [2]), (3, 2, [3, 4]), (0, 4, [1, 2]),
                                                   (2, 5, [4])])
def test_middle_codes(first, length, codes):
    assert ilfd.middle_codes(first, length) == codes


def test_two_passing_codes_keep_the_upper_that_holds_the_window():
    passing, tried, code = ilfd.calibrate(tank_map(holds={4}, passes={3}))
    assert passing == [False, False, False, True, True, False, False, False]
    assert (tried, code) == ([3, 4], 4)


def test_two_passing_codes_keep_the_lower_when_both_hold():
    assert ilfd.calibrate(tank_map(holds={3, 4}, passes=set()))[1:] == ([3], 3)


def test_split_runs_are_all_tried():
    passing, tried, code = ilfd.calibrate(tank_map(holds={4}, passes={2}))
    assert passing == [False, False, True, False, True, False, False, False]
    assert (tried, code) == ([2, 4], 4)


def test_widest_run_is_tried_first_in_both_orders():
    assert ilfd.calibrate(tank_map(holds={1, 5, 6, 7}, passes=set()))[1:] == ([6], 6)
    assert ilfd.calibrate(tank_map(holds={0, 1, 2, 6}, passes=set()))[1:] == ([1], 1)


def test_no_code_holding_the_window_is_reported():
    passing, tried, code = ilfd.calibrate(tank_map(holds=set(), passes={2, 3, 6}))
    assert (tried, code) == ([2, 3, 6], None)


def test_no_passing_code_raises():
    with pytest.raises(MeasureError):
        ilfd.calibrate(tank_map(holds=set(), passes=set()))


def test_recheck_uses_both_window_edges():
    asked = []

    def divides(code, frequency):
        asked.append((code, frequency))
        return code == 5
    assert ilfd.calibrate(divides)[2] == 5
    assert asked[8:] == [(5, 2.934e9), (5, 3.066e9)]


def span_map(low, high):
    return lambda code, frequency: code == 3 and low <= frequency <= high


def test_recheck_refuses_a_code_short_of_the_logic_landings():
    assert ilfd.calibrate(span_map(2.937e9, 3.063e9))[1:] == ([3], None)
    assert ilfd.calibrate(span_map(2.933e9, 3.063e9))[2] is None
    assert ilfd.calibrate(span_map(2.937e9, 3.067e9))[2] is None


def test_recheck_keeps_a_code_beyond_the_logic_landings():
    assert ilfd.calibrate(span_map(2.933e9, 3.067e9))[1:] == ([3], 3)


def edges(locks):
    low = ilfd.find_edge(locks, 3.0e9, 2.94e9, -1)
    high = ilfd.find_edge(locks, 3.0e9, 3.06e9, +1)
    return low, high


@pytest.mark.parametrize("low, high", [(2.95e9, 3.07e9), (2.91e9, 3.02e9), (2.9995e9, 3.0005e9), (2.931e9, 3.111e9), (2.885e9, 3.0e9)])
def test_edges_found_on_each_side(low, high):
    (found_low, low_bound), (found_high, high_bound) = edges(lambda frequency: low <= frequency <= high)
    assert low <= found_low <= low + ilfd.EDGE_RESOLUTION
    assert high - ilfd.EDGE_RESOLUTION <= found_high <= high
    assert not low_bound and not high_bound


def test_edge_on_the_limit_takes_two_trials():
    tried = []

    def locks(frequency):
        tried.append(frequency)
        return 2.94e9 <= frequency <= 3.06e9
    (found_low, _), (found_high, _) = edges(locks)
    assert (found_low, found_high) == (2.94e9, 3.06e9)
    assert tried == [2.94e9, 2.94e9 - ilfd.EDGE_RESOLUTION, 3.06e9, 3.06e9 + ilfd.EDGE_RESOLUTION]


def test_limit_that_fails_is_never_reported():
    (found_low, _), (found_high, _) = edges(lambda frequency: 2.9401e9 <= frequency <= 3.0599e9)
    assert found_low > 2.94e9 and found_high < 3.06e9


@pytest.mark.parametrize("direction", [-1, +1])
def test_edge_search_stops_at_its_reach(direction):
    tried = []

    def locks(frequency):
        tried.append(frequency)
        return True
    limit = 3.0e9 + direction * 60e6
    edge, bound = ilfd.find_edge(locks, 3.0e9, limit, direction)
    assert bound
    assert edge == pytest.approx(3.0e9 * (1 + direction * ilfd.EDGE_REACH))
    assert max(abs(frequency - 3.0e9) for frequency in tried) <= ilfd.EDGE_REACH * 3.0e9 + 1.0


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


def test_core_bias_known_answer():
    time = np.linspace(0.0, 40e-9, 401)
    columns = {"time": time, ilfd.TAIL_CURRENT: 1.2e-3 + 0.4e-3 * np.sin(2 * np.pi * 2e9 * time),
               ilfd.TAIL_DRAIN: np.where(time < ilfd.SETTLE, 0.5, 0.016)}
    current, drain = ilfd.core_bias(columns)
    assert current == pytest.approx(1.2e-3, rel=1e-2)
    assert drain == pytest.approx(0.016, rel=1e-2)


def test_power_known_answer():
    time = np.linspace(0.0, 60e-9, 601)
    columns = {"time": time, "i(vilfd)": -2e-3 * np.ones_like(time), "i(vbuffer)": -1e-3 * np.ones_like(time)}
    ilfd_watts, buffer_watts = ilfd.power(columns, 1.8)
    assert ilfd_watts == pytest.approx(3.6e-3)
    assert buffer_watts == pytest.approx(1.8e-3)


def test_dco_figures_known_answer():
    time = np.arange(0.0, 20e-9, 2e-12)
    difference = 0.55 * np.sin(2 * np.pi * 3.01e9 * time)
    columns = {"time": time, "v(dco_p)": 0.7 + difference / 2, "v(dco_n)": 0.7 - difference / 2}
    frequency, swing = ilfd.dco_figures(columns)
    assert frequency == pytest.approx(3.01e9, rel=1e-4)
    assert swing == pytest.approx(0.55, rel=1e-3)


def test_dco_figures_refuse_a_dead_dco():
    time = np.arange(0.0, 20e-9, 2e-12)
    columns = {"time": time, "v(dco_p)": 0.7 + 0 * time, "v(dco_n)": 0.7 + 0 * time}
    with pytest.raises(MeasureError):
        ilfd.dco_figures(columns)


def test_fill_sets_parameters_and_includes(tmp_path):
    text = ".include header.spice\n.include netlist.spice\n.param fin=3e9 amplitude=0.45 k0=0\n.end\n"
    filled = ilfd.fill(text, {"header.spice": "/h.spice", "netlist.spice": "/n.spice"}, {"fin": 2.94e9, "k0": 1})
    assert ".include /h.spice" in filled and ".include /n.spice" in filled
    assert ".param fin=2.94e+09 amplitude=0.45 k0=1" in filled


def test_fill_refuses_an_unknown_parameter():
    with pytest.raises(MeasureError):
        ilfd.fill(".include header.spice\n.param fin=3e9\n", {"header.spice": "/h"}, {"amplitude": 0.4})


def test_fill_refuses_a_deck_without_the_netlist():
    with pytest.raises(MeasureError):
        ilfd.fill(".include header.spice\n.param fin=3e9\n", {"header.spice": "/h", "netlist.spice": "/n"}, {})


def test_feedback_cut(tmp_path):
    original = (CASES / "ilfd_feedback.spice").read_text().splitlines()
    copy = pathlib.Path(ilfd.cut_feedback(CASES / "ilfd_feedback.spice", tmp_path)).read_text().splitlines()
    lines = {line.split()[0]: line.split() for line in copy if line.strip()}
    assert lines["XCfeedcouple"][1:3] == ["common", "vss"]
    assert lines["XMfeed"][1:5] == ["amp", "feedgate", "feedin", "vss"]
    assert lines["XMfeedtail"][1:4] == ["feedin", "ref", "vss"]
    assert lines["XCteep"][1:3] == ["common", "outp"]
    assert lines["XMinjp"][1:4] == ["outp", "injp", "common"]
    assert lines["XMpp"][3] == "amp"
    assert lines["XMnp"][2] == "outn"
    assert lines["xfeed0"][1] == "amp"

    changed = [index for index, (before, after) in enumerate(zip(original, copy)) if before.split() != after.split()]
    assert len(copy) == len(original)
    assert [original[index].split()[0] for index in changed] == ["XCfeedcouple"]


# the former common-source amplifier, its gate on the t-network node, is refused with the rest
@pytest.mark.parametrize("netlist", ["ilfd_garbled.dat", "ilfd_feedback_common_source.spice",
                                     "ilfd_feedback_coupling_reversed.spice", "ilfd_feedback_coupling_twice.spice",
                                     "ilfd_feedback_push_push.spice", "ilfd_feedback_tank_gate.spice",
                                     "ilfd_feedback_hand_written.spice", "ilfd_feedback_extracted_common_source.spice",
                                     "absent.spice"])
def test_feedback_cut_refuses_a_netlist_without_the_amplifier(tmp_path, netlist):
    with pytest.raises(MeasureError):
        ilfd.cut_feedback(CASES / netlist, tmp_path)


def test_deck_holds_every_parameter_the_bench_sets():
    text = ilfd.DECK.read_text()
    ilfd.fill(text, {"header.spice": "/h", "netlist.spice": "/n", "ilfd_two_phases.sp": "/one"},
              dict(fin=3e9, amplitude=0.5, source_ohms=200, k0=1, k1=0, k2=1, stop=62e-9, step=6.5e-12))
    dco = ilfd.DCO_DECK.read_text()
    ilfd.fill(dco, {"header.spice": "/h", "netlist.spice": "/n"}, {f"c{bit}": 1 for bit in range(7)} | {"stop": 2e-8})


def test_phase_decks_differ_only_in_the_second_gate():
    two = [line for line in (ilfd.BENCH / "ilfd_two_phases.sp").read_text().splitlines() if line.startswith("xilfd")]
    one = [line for line in (ilfd.BENCH / "ilfd_one_phase.sp").read_text().splitlines() if line.startswith("xilfd")]
    assert two[0].split()[5:7] == ["bufp", "bufn"]
    assert one[0].split()[5:7] == ["bufp", "bufp"]


FAKE_NGSPICE = """#!/usr/bin/env python3
import os, pathlib, sys
mode = pathlib.Path("mode").read_text().strip() if pathlib.Path("mode").exists() else "good"
init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
if init.is_file() and "set ngbehavior=hsa" in init.read_text().splitlines():
    print("Note: Compatibility modes selected: hs a", flush=True)
else:
    print("Note: No compatibility mode selected!", flush=True)
commands = open("commands", "w")
for line in sys.stdin:
    commands.write(line)
    commands.flush()
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "tran" and mode == "dies":
        sys.exit(3)
    if words[0] == "tran" and mode == "error":
        print("doAnalyses: TRAN:  Timestep too small", file=sys.stderr, flush=True)
    if words[0] == "wrdata":
        stop = 5e-9 if mode == "short" else 10e-9
        with open(words[1], "w") as record:
            record.write("time " + " ".join(words[2:]) + "\\n")
            for index in range(11):
                record.write(" ".join(["%g" % (stop * index / 10)] + ["0.5"] * (len(words) - 2)) + "\\n")
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
"""


def fake_session(tmp_path, monkeypatch, mode):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(FAKE_NGSPICE)
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include header.spice\n.include netlist.spice\n.param stop=1n\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "mode").write_text(mode)
    return ilfd.Session(deck, folder, "/h.spice", "/n.spice", {"stop": 10e-9})


def test_session_sends_alters_and_reads_each_run(tmp_path, monkeypatch):
    with fake_session(tmp_path, monkeypatch, "good") as session:
        first = session.run([ilfd.level("vk0", 1.8)], "one.dat", ["v(a)"], 10e-9)
        second = session.run([ilfd.sine("vsourcep", 0.9, 0.6, 3.06e9, 180)], "two.dat", ["v(a)"], 10e-9)
    assert first["time"][-1] == pytest.approx(10e-9) and second["v(a)"][0] == 0.5
    sent = (tmp_path / "run" / "commands").read_text().splitlines()
    first_alter = sent.index("alter vk0 dc = 1.8")
    assert sent[first_alter + 1:first_alter + 3] == ["tran $&tstep $&tstop", "wrdata one.dat v(a)"]
    assert sent.index("alter @vsourcep[sin] = [ 0.9 0.6 3.06e+09 0 0 180 ]") > first_alter
    assert sent[-1] == "quit"


@pytest.mark.parametrize("mode", ["error", "dies", "short"])
def test_session_failures_raise(tmp_path, monkeypatch, mode):
    with pytest.raises(MeasureError):
        with fake_session(tmp_path, monkeypatch, mode) as session:
            session.run([], "one.dat", ["v(a)"], 10e-9)


def test_session_under_a_start_up_file_without_the_mode_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "empty"))
    with pytest.raises(MeasureError, match="Compatibility modes selected: hs a"):
        fake_session(tmp_path, monkeypatch, "good")


@pytest.mark.parametrize("text, vdd", [(".param vdd=1.71\n", 1.71), ("* fast\n.PARAM VDD = 1.89\n", 1.89)])
def test_header_vdd(tmp_path, text, vdd):
    (tmp_path / "header.spice").write_text(text)
    assert ilfd.header_vdd(tmp_path / "header.spice") == vdd


@pytest.mark.parametrize("text", ["* none\n", ".param vdd=1.8\n.param vdd=1.7\n", ".param vdd=high\n"])
def test_header_vdd_refuses_a_bad_header(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(MeasureError):
        ilfd.header_vdd(tmp_path / "header.spice")


def test_window_inside_the_edges_is_covered():
    assert ilfd.uncovered_hz(2.90e9, 3.10e9, []) == 0.0


@pytest.mark.parametrize("low, high, expected", [(2.95e9, 3.10e9, 10e6), (2.90e9, 3.04e9, 20e6),
                                                 (2.96e9, 3.05e9, 30e6)])
def test_window_outside_the_edges(low, high, expected):
    assert ilfd.uncovered_hz(low, high, []) == pytest.approx(expected)


def test_window_inner_failures_count_their_span():
    assert ilfd.uncovered_hz(2.90e9, 3.10e9, [2.97e9]) == pytest.approx(30e6)
    assert ilfd.uncovered_hz(2.90e9, 3.10e9, [2.97e9, 3.03e9]) == pytest.approx(60e6)
    assert ilfd.uncovered_hz(3.10e9, 3.20e9, [2.97e9, 3.03e9]) == pytest.approx(120e6)


@pytest.mark.parametrize("low, high, failing", [(3.0e9, 2.95e9, []), (2.9e9, 3.1e9, [3.0e9]),
                                                (2.9e9, 3.1e9, [2.94e9])])
def test_window_refuses_swapped_edges_and_strange_points(low, high, failing):
    with pytest.raises(MeasureError):
        ilfd.uncovered_hz(low, high, failing)


def test_window_point_outside_the_edges_is_counted_once():
    assert ilfd.uncovered_hz(2.985e9, 3.105e9, [2.97e9]) == pytest.approx(45e6)
    assert ilfd.uncovered_hz(2.90e9, 3.02e9, [3.03e9]) == pytest.approx(45e6)


NEIGHBOUR_CASE = """.subckt ilfd_core a b
r1 a b 1k
.ends ilfd_core
"""


def write_neighbours(folder, names):
    folder.mkdir()
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n")


def test_neighbours_are_appended_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NEIGHBOUR_CASE + ".subckt dco a b\nr1 a b 2k\n.ends dco\n")
    write_neighbours(tmp_path / "xschem", ilfd.NEIGHBOURS)
    text = pathlib.Path(ilfd.with_neighbours(netlist, tmp_path / "run", tmp_path / "xschem")).read_text()
    for name in ilfd.NEIGHBOURS:
        assert text.count(f".subckt {name} ") == 1
    assert "r1 a b 2k" in text
    assert text.count(".subckt ilfd_core ") == 1


def test_neighbour_missing_everywhere_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NEIGHBOUR_CASE)
    write_neighbours(tmp_path / "xschem", [name for name in ilfd.NEIGHBOURS if name != "dco_buffer"])
    with pytest.raises(MeasureError):
        ilfd.with_neighbours(netlist, tmp_path / "run", tmp_path / "xschem")


def test_neighbours_without_their_folder_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NEIGHBOUR_CASE)
    with pytest.raises(MeasureError):
        ilfd.with_neighbours(netlist, tmp_path / "run", tmp_path / "nothing")


@pytest.mark.parametrize("low, high", [(2.7713e9, 3.0891e9), (2.9044e9, 3.1856e9), (2.8e9, 3.215e9)])
def test_edges_bisected_to_two_megahertz_up_to_eight_percent(low, high):
    locks = lambda frequency: low <= frequency <= high
    found_low, low_bound = ilfd.find_edge(locks, 3.0e9, 2.94e9, -1, 2e6, 0.08)
    found_high, high_bound = ilfd.find_edge(locks, 3.0e9, 3.06e9, +1, 2e6, 0.08)
    assert low <= found_low <= low + 2e6
    assert high - 2e6 <= found_high <= high
    assert not low_bound and not high_bound


@pytest.mark.parametrize("arguments", [["--resolution-mhz", "0"], ["--resolution-mhz", "x"],
                                       ["--reach-percent", "40"]])
def test_edge_search_arguments_out_of_range_fail(arguments):
    with pytest.raises(SystemExit) as stop:
        ilfd.main(arguments)
    assert stop.value.code == 2


def test_feedback_cut_of_the_extracted_core(tmp_path):
    original = (CASES / "ilfd_feedback_extracted.spice").read_text().splitlines()
    copy = pathlib.Path(ilfd.cut_feedback(CASES / "ilfd_feedback_extracted.spice", tmp_path)).read_text().splitlines()
    lines = {line.split()[0]: line.split() for line in copy if not line.startswith(("*", "."))}
    assert lines["X190"][1:4] == ["common", "vss", "sky130_fd_pr__cap_mim_m3_1"]
    assert lines["Cw30"][1:3] == ["common", "vss"]
    assert lines["X108"][1:3] == ["common", "outp"]
    assert lines["X96"][1:4] == ["common", "injp", "outp"]
    assert lines["X32"][1:4] == ["amp", "feedgate", "feedin"]
    assert lines["Cw29"][1:3] == ["common", "feedgate"]
    assert lines["Cw37"][1:3] == ["feedgate", "feedin"]
    changed = [before.split()[0] for before, after in zip(original, copy) if before.split() != after.split()]
    assert len(copy) == len(original)
    assert changed == ["X190", "Cw30"]


# the wiring term alone, the plates swapped, or the capacitor off the t-network node
@pytest.mark.parametrize("old, new", [("X190 common feedin sky130_fd_pr__cap_mim_m3_1 l=40 w=40\n", ""),
                                      ("X190 common feedin", "X190 feedin common"),
                                      ("X190 common feedin", "X190 outp feedin")])
def test_feedback_cut_refuses_an_extracted_core_without_the_coupling(tmp_path, old, new):
    text = (CASES / "ilfd_feedback_extracted.spice").read_text()
    assert old in text
    (tmp_path / "moved.spice").write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        ilfd.cut_feedback(tmp_path / "moved.spice", tmp_path)
