import pathlib

import numpy as np
import pytest

from measure import duty
from measure.waves import MeasureError, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.71
INPUT_HZ = 3.0e9
OUTPUT_HZ = 1.0e9
STEP = 2e-12
STOP = 36e-9


def clock(time, high, period=1 / OUTPUT_HZ, delay=0.1e-9, edge=30e-12):
    """A clock of linear edges that crosses mid-supply upwards at delay + k * period and stays high for high."""
    phase = (time - delay + edge / 2) % period
    return VDD * (np.clip(phase / edge, 0.0, 1.0) - np.clip((phase - high) / edge, 0.0, 1.0))


def columns(high_p=0.5e-9, high_n=0.5e-9, output_hz=OUTPUT_HZ, current=1e-3, stop=STOP):
    time = np.arange(0.0, stop, STEP)
    source = 0.5 * np.sin(2 * np.pi * INPUT_HZ * time)
    output = 0.6 * np.sin(2 * np.pi * output_hz * time + 0.4)
    return {
        "time": time,
        "v(sourcep)": 0.9 + source,
        "v(sourcen)": 0.9 - source,
        "v(ilfd_p)": 0.9 + output,
        "v(ilfd_n)": 0.9 - output,
        "v(clk_out_p)": clock(time, high_p),
        "v(clk_out_n)": clock(time, high_n, delay=0.6e-9),
        "i(vout)": np.full_like(time, -current),
    }


def test_known_duty_cycles():
    figures = duty.duty_figures(columns(0.47e-9, 0.515e-9), VDD, 22e-9)
    assert figures["duty_p_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_n_pct"] == pytest.approx(51.5, abs=0.05)


def test_half_high_time_is_caught():
    figures = duty.duty_figures(columns(0.25e-9, 0.5e-9), VDD, 22e-9)
    assert figures["duty_p_pct"] == pytest.approx(25.0, abs=0.05)
    assert not 48 <= figures["duty_pct"] <= 52


def test_swapped_edges_read_as_the_complement():
    data = columns(0.47e-9)
    data["v(clk_out_p)"] = VDD - data["v(clk_out_p)"]
    assert duty.duty_figures(data, VDD, 22e-9)["duty_p_pct"] == pytest.approx(53.0, abs=0.05)


@pytest.mark.parametrize("high_p, high_n, worst", [(0.485e-9, 0.51e-9, 48.5), (0.51e-9, 0.485e-9, 48.5),
                                                   (0.515e-9, 0.495e-9, 51.5), (0.495e-9, 0.515e-9, 51.5)])
def test_worst_side_in_both_orders(high_p, high_n, worst):
    assert duty.duty_figures(columns(high_p, high_n), VDD, 22e-9)["duty_pct"] == pytest.approx(worst, abs=0.05)


def test_output_buffer_power():
    assert duty.duty_figures(columns(current=2e-3), VDD, 22e-9)["out_buffer_power_mw"] == pytest.approx(3.42, rel=1e-3)


def test_stuck_output_fails():
    data = columns()
    data["v(clk_out_n)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        duty.duty_figures(data, VDD, 22e-9)


def test_exact_division_passes():
    ok, ratio = duty.divides(columns(), duty.CHECK_START, duty.CHECK_STOP)
    assert ok and ratio == pytest.approx(1.0, abs=1e-3)


def test_beat_fails_and_shows_its_sign():
    fast, fast_ratio = duty.divides(columns(output_hz=OUTPUT_HZ * 1.01), 22e-9, STOP)
    slow, slow_ratio = duty.divides(columns(output_hz=OUTPUT_HZ * 0.99), 22e-9, STOP)
    assert not fast and fast_ratio == pytest.approx(1.01, abs=2e-3)
    assert not slow and slow_ratio == pytest.approx(0.99, abs=2e-3)


def test_division_by_two_fails():
    ok, ratio = duty.divides(columns(output_hz=INPUT_HZ / 2), 22e-9, STOP)
    assert not ok and ratio == pytest.approx(1.5, abs=0.01)


def test_short_record_raises():
    with pytest.raises(MeasureError):
        duty.divides(columns(stop=20e-9), 22e-9, STOP)


def lock_table(locking, step=0.03):
    """A divider whose free-running frequency falls by step a code, pulled halfway to the input's third."""
    tried = []

    def run(code):
        tried.append(code)
        if code in locking:
            return True, 1.0
        return False, (1 + step) ** ((min(locking) - code) / 2 if code < min(locking) else (max(locking) - code) / 2)

    return run, tried


def test_code_search_walks_up():
    run, tried = lock_table({6, 7})
    assert duty.find_code(run) == 6
    assert tried[0] == duty.MIDDLE_CODE and tried == sorted(tried)


def test_code_search_walks_down():
    run, tried = lock_table({0, 1})
    assert duty.find_code(run) == 1
    assert tried == sorted(tried, reverse=True)


def test_code_search_takes_the_middle_code_first():
    run, tried = lock_table({2, 3, 4})
    assert duty.find_code(run) == 3 and tried == [3]


def test_nearest_code_when_none_divides():
    ratios = {3: 1.06, 5: 1.01, 6: 0.996, 4: 1.03}
    assert duty.find_code(lambda code: (False, ratios.get(code, 0.9))) == 6
    ratios = {3: 0.94, 1: 0.99, 0: 1.004, 2: 0.97}
    assert duty.find_code(lambda code: (False, ratios.get(code, 1.1))) == 0


def test_dead_divider_fails():
    with pytest.raises(MeasureError):
        duty.find_code(lambda code: (False, 0.0))


def test_deck_takes_its_includes_and_parameters():
    text = duty.fill(duty.DECK.read_text(), {"header.spice": "/h.spice", "netlist.spice": "/n.spice"},
                     {"swing": 0.83, "code": 5, "stop": duty.STOP, "step": duty.STEP})
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "swing=0.83" in text and "code=5" in text and "stop=2.8e-08" in text


def test_deck_without_a_parameter_fails():
    with pytest.raises(MeasureError):
        duty.fill(duty.DECK.read_text(), {"header.spice": "/h", "netlist.spice": "/n"}, {"nokit": 1})


def test_deck_without_an_include_fails():
    with pytest.raises(MeasureError):
        duty.fill("title\n.param code=3\n.end\n", {"header.spice": "/h", "netlist.spice": "/n"}, {})


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "duty_garbled.dat", duty.WAVES)


def test_missing_record_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "duty_missing.dat", duty.WAVES)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert duty.main([]) != 0


def test_swing_is_measured_in_the_run(monkeypatch, tmp_path):
    folders = []

    def measured(folder, header, netlist):
        folders.append(folder)
        return 1.19, 53, 2.996e9

    monkeypatch.setattr(duty, "dco_swing", measured)
    assert duty.drive_swing(tmp_path, "h", "n") == (1.19, 53, 2.996e9)
    assert folders == [tmp_path / "dco"]


def test_failed_dco_run_fails(monkeypatch, tmp_path):
    def failing(folder, header, netlist):
        raise MeasureError("the dco does not oscillate")

    monkeypatch.setattr(duty, "dco_swing", failing)
    with pytest.raises(MeasureError):
        duty.drive_swing(tmp_path, "h", "n")


@pytest.mark.parametrize("swing", [0.0, -0.4, float("nan")])
def test_dead_swing_fails(monkeypatch, tmp_path, swing):
    monkeypatch.setattr(duty, "dco_swing", lambda folder, header, netlist: (swing, 53, 2.996e9))
    with pytest.raises(MeasureError):
        duty.drive_swing(tmp_path, "h", "n")


def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")


def test_failed_swing_run_fails_the_bench(monkeypatch, tmp_path):
    def failing(folder, header, netlist):
        raise MeasureError("the dco does not oscillate")

    monkeypatch.setattr(duty, "drive_swing", failing)
    signoff_environment(monkeypatch, tmp_path)
    assert duty.main([]) == 1


def test_bench_drives_the_divider_at_the_measured_swing(monkeypatch, tmp_path, capsys):
    swings = []

    def measure(folder, header, netlist, vdd, swing, first):
        swings.append(swing)
        return {"duty_pct": 50.2, "swing_v": swing}

    monkeypatch.setattr(duty, "drive_swing", lambda folder, header, netlist: (1.07, 41, 3.0021e9))
    monkeypatch.setattr(duty, "measure", measure)
    signoff_environment(monkeypatch, tmp_path)
    assert duty.main([]) == 0
    assert swings == [1.07]
    output = capsys.readouterr().out
    assert "swing_v = 1.07" in output and "dco_code = 41" in output and "dco_ghz = 3.0021" in output


def fake_simulate(locking, long_hz):
    calls = []

    def simulate(folder, name, header, netlist, params):
        calls.append((params["code"], params["stop"]))
        if params["stop"] == duty.CHECK_STOP:
            output_hz = OUTPUT_HZ if params["code"] in locking else OUTPUT_HZ * (1.02 if params["code"] < min(locking) else 0.98)
        else:
            output_hz = long_hz
        return columns(0.49e-9, 0.505e-9, output_hz=output_hz, stop=params["stop"] + 1e-9)

    return simulate, calls


def test_bench_measures_on_the_code_found(monkeypatch, tmp_path):
    simulate, calls = fake_simulate({5, 6}, OUTPUT_HZ)
    monkeypatch.setattr(duty, "simulate", simulate)
    figures = duty.measure(tmp_path, "h", "n", VDD, 0.83)
    assert figures["code"] == 5 and calls[-1] == (5, duty.STOP)
    assert figures["duty_pct"] == pytest.approx(49.0, abs=0.05)


def test_bench_fails_when_the_long_run_beats(monkeypatch, tmp_path):
    simulate, calls = fake_simulate({3}, OUTPUT_HZ * 1.005)
    monkeypatch.setattr(duty, "simulate", simulate)
    with pytest.raises(MeasureError):
        duty.measure(tmp_path, "h", "n", VDD, 0.83)
    assert [call for call in calls if call[1] == duty.STOP] == [(3, duty.STOP), (4, duty.STOP)]


def slipping_simulate(long_hz):
    """A short run that divides on code 5 alone, and long runs at long_hz[code]."""
    calls = []

    def simulate(folder, name, header, netlist, params):
        calls.append((params["code"], params["stop"]))
        code = params["code"]
        output_hz = (OUTPUT_HZ if code == 5 else OUTPUT_HZ * 0.9) if params["stop"] == duty.CHECK_STOP else long_hz[code]
        return columns(0.49e-9, 0.505e-9, output_hz=output_hz, stop=params["stop"] + 1e-9)

    return simulate, calls


@pytest.mark.parametrize("slip, neighbour", [(0.994, 4), (1.006, 6)])
def test_slip_after_the_short_run_moves_to_the_neighbour(monkeypatch, tmp_path, slip, neighbour):
    simulate, calls = slipping_simulate({5: OUTPUT_HZ * slip, neighbour: OUTPUT_HZ})
    monkeypatch.setattr(duty, "simulate", simulate)
    assert duty.measure(tmp_path, "h", "n", VDD, 0.83, first=5)["code"] == neighbour
    assert calls == [(5, duty.CHECK_STOP), (5, duty.STOP), (neighbour, duty.STOP)]


def pulling_simulate(long_hz):
    """Short runs that miss on codes 2 and 3, code 3 reading nearer, and long runs at long_hz[code]."""
    calls = []
    short_hz = {3: OUTPUT_HZ * 0.993, 2: OUTPUT_HZ * 1.0077}

    def simulate(folder, name, header, netlist, params):
        calls.append((params["code"], params["stop"]))
        code = params["code"]
        output_hz = short_hz.get(code, OUTPUT_HZ * 0.9) if params["stop"] == duty.CHECK_STOP else long_hz[code]
        return columns(0.49e-9, 0.505e-9, output_hz=output_hz, stop=params["stop"] + 1e-9)

    return simulate, calls


def test_runner_up_gets_a_long_run(monkeypatch, tmp_path):
    simulate, calls = pulling_simulate({3: OUTPUT_HZ * 0.995, 2: OUTPUT_HZ})
    monkeypatch.setattr(duty, "simulate", simulate)
    figures = duty.measure(tmp_path, "h", "n", VDD, 0.83)
    assert figures["code"] == 2
    assert calls[-2:] == [(3, duty.STOP), (2, duty.STOP)]


def test_bench_fails_when_both_long_runs_beat(monkeypatch, tmp_path):
    simulate, calls = pulling_simulate({3: OUTPUT_HZ * 0.995, 2: OUTPUT_HZ * 1.005})
    monkeypatch.setattr(duty, "simulate", simulate)
    with pytest.raises(MeasureError):
        duty.measure(tmp_path, "h", "n", VDD, 0.83)
    assert [call for call in calls if call[1] == duty.STOP] == [(3, duty.STOP), (2, duty.STOP)]


@pytest.mark.parametrize("band, code", [(53, 3), (13, 1), (99, 5), (62, 3), (44, 3), (0, 0), (127, 7)])
def test_first_code_follows_the_dco_band(band, code):
    assert duty.first_code(band) == code


def test_search_starts_on_the_given_code(monkeypatch, tmp_path):
    simulate, calls = fake_simulate({5}, OUTPUT_HZ)
    monkeypatch.setattr(duty, "simulate", simulate)
    assert duty.measure(tmp_path, "h", "n", VDD, 0.83, first=5)["code"] == 5
    assert calls == [(5, duty.CHECK_STOP), (5, duty.STOP)]


def test_corner_files_take_the_kit_from_pdk_root(monkeypatch, tmp_path):
    root = pathlib.Path(duty.os.environ["PDK_ROOT"])
    monkeypatch.setattr(duty, "netlist_text", lambda bench, setup: ("* cells\n", "python3 -m measure.duty"))
    header, netlist, vdd = duty.corner_files("slow_cold", tmp_path)
    text = pathlib.Path(header).read_text()
    assert vdd == 1.71 and ".temp -40" in text
    coils = [line for line in text.splitlines() if "sky130_fd_pr__ind_" in line]
    assert len(coils) == 3 and all(line.startswith(f".include {root}/sky130A/libs.ref/") for line in coils)
    assert all(line.split()[1].startswith(str(root)) for line in text.splitlines() if line.startswith(".include"))


def test_corner_files_on_a_wrong_kit_fail(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        duty.corner_files("tt", tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        duty.corner_files("tt", tmp_path)
