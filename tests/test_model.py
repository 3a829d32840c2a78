import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

PERIOD = 10e-9
CODES = {"ref_clk": "!", "fb": '"', "locked": "#", "restart": "$"}


def write_vcd(path, ref, fb, locked_at=None, restart_fall=5e-9):
    events = [(0.0, "ref_clk", 0), (0.0, "fb", 0), (0.0, "locked", 0), (0.0, "restart", 1)]
    events.append((restart_fall, "restart", 0))
    for time in ref:
        events += [(time, "ref_clk", 1), (time + PERIOD / 2, "ref_clk", 0)]
    for time in fb:
        events += [(time, "fb", 1), (time + 0.4 * PERIOD, "fb", 0)]
    if locked_at is not None:
        events.append((locked_at, "locked", 1))
    events.sort(key=lambda event: event[0])

    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in CODES.items()]
    lines.append("$enddefinitions $end")
    last = None
    for time, name, value in events:
        stamp = int(round(time * 1e15))
        if stamp != last:
            lines.append(f"#{stamp}")
            last = stamp
        lines.append(f"{value}{CODES[name]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_edges(offsets):
    ref = 10e-9 + PERIOD * np.arange(len(offsets))
    return ref, ref + np.asarray(offsets)


def test_late_feedback_is_positive(tmp_path):
    ref, fb = loop_edges([20e-12] * 60)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)))
    assert result["error"] == pytest.approx(np.full(60, 20e-12), abs=1e-15)
    assert result["locked"] == 0


def test_early_feedback_is_negative(tmp_path):
    ref, fb = loop_edges([-7e-12] * 60)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)))
    assert result["error"] == pytest.approx(np.full(60, -7e-12), abs=1e-15)
    assert result["settled_max"] == pytest.approx(7e-12, abs=1e-15)
    assert result["locked"] == 1


def test_settling_loop_locks_on_its_last_cycles(tmp_path):
    offsets = 60e-12 * np.exp(-np.arange(120) / 10.0)
    ref, fb = loop_edges(offsets)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 5e-7)))
    assert result["error"][0] == pytest.approx(60e-12, abs=1e-15)
    assert result["locked"] == 1
    assert result["feedback_count"] == 50


def test_one_wide_cycle_in_either_place_fails(tmp_path):
    for bad in (70, 119):
        offsets = np.full(120, 3e-12)
        offsets[bad] = 12.5e-12
        ref, fb = loop_edges(offsets)
        result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 5e-7)))
        assert result["locked"] == 0
        assert result["settled_max"] == pytest.approx(12.5e-12, abs=1e-15)


def test_early_cycle_outside_window_is_ignored(tmp_path):
    offsets = np.full(120, 3e-12)
    offsets[69] = 12.5e-12
    ref, fb = loop_edges(offsets)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 5e-7)))
    assert result["locked"] == 1


def test_flag_low_fails(tmp_path):
    ref, fb = loop_edges([2e-12] * 80)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb)))
    assert result["lock_flag"] == 0
    assert result["locked"] == 0


def test_extra_feedback_edge_fails(tmp_path):
    ref, fb = loop_edges([2e-12] * 80)
    fb = np.sort(np.append(fb, fb[70] + 6e-9))
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)))
    assert result["feedback_count"] == 51
    assert result["locked"] == 0


def test_missing_feedback_edge_fails(tmp_path):
    ref, fb = loop_edges([2e-12] * 80)
    fb = np.delete(fb, 70)
    result = model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)))
    assert np.isnan(result["error"][70])
    assert result["feedback_count"] == 49
    assert result["locked"] == 0


def test_no_feedback_at_all_raises(tmp_path):
    ref, fb = loop_edges([2e-12] * 80)
    with pytest.raises(MeasureError):
        model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb[:5], 1e-7)))


def test_short_run_raises(tmp_path):
    ref, fb = loop_edges([2e-12] * 30)
    with pytest.raises(MeasureError):
        model.settle(model.read_vcd(write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)))


def test_missing_wire_raises(tmp_path):
    ref, fb = loop_edges([2e-12] * 80)
    path = write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)
    path.write_text(path.read_text().replace("$var wire 1 # locked $end\n", ""))
    with pytest.raises(MeasureError):
        model.settle(model.read_vcd(path))


def test_garbled_and_absent_files_raise(tmp_path):
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$var wire 1 ! ref_clk $end\n$enddefinitions $end\n#12x\n1!\n")
    with pytest.raises(MeasureError):
        model.read_vcd(garbled)
    with pytest.raises(MeasureError):
        model.read_vcd(tmp_path / "absent.vcd")


def test_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    ref, fb = loop_edges([-4e-12] * 60)
    path = write_vcd(tmp_path / "a.vcd", ref, fb, 1e-7)
    assert model.main([str(path), str(tmp_path / "errors.txt")]) == 0
    assert "locked = 1" in capsys.readouterr().out
    rows = (tmp_path / "errors.txt").read_text().splitlines()
    assert len(rows) == 61
    assert rows[1].split()[3] == "-0.500"
    assert model.main([str(tmp_path / "absent.vcd"), str(tmp_path / "e.txt")]) == 1
