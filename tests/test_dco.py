import math
from pathlib import Path

import numpy as np
import pytest

from measure import dco
from measure.session import Pipe
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
INDUCTANCE = 1.52e-9


def waves(frequency, length=4e-9, step=0.2e-12, amplitude=0.6, current=3e-3, tap_ratio=32, vdd=1.8):
    time = np.arange(0.0, length, step)
    phase = 2 * math.pi * frequency * time
    return {
        "time": time,
        "vd": amplitude * np.sin(phase),
        "bp": vdd / 2 * (1 + np.tanh(4 * np.sin(phase))),
        "tap": vdd / 2 * (1 + np.tanh(4 * np.sin(phase / tap_ratio + 0.3))),
        "idco": np.full(time.size, current),
    }


def tank(weights, fine_unit=0.15e-15, fixed=1.53e-12):
    """Frequency of a tank with the given coarse bit capacitances; a fine unit removes fine_unit."""
    def frequency(coarse, units):
        capacitance = fixed - units * fine_unit
        capacitance += sum(weight for k, weight in enumerate(weights) if coarse >> k & 1)
        return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))
    return frequency


def summary_from(frequency, first, last):
    points = [(segment.coarse, segment.fine, frequency(segment.coarse, segment.fine))
              for segment in dco.band_plan(first, last)]
    fit, residual = dco.fit_bands(points)
    return dict(fit=fit, residual=residual, first=first, last=last)


# frequency and warp

def test_warp_correction_matches_trapezoidal_rule():
    step = 5e-12
    simulated = 2.9e9
    exact = math.tan(math.pi * simulated * step) / (math.pi * step)
    corrected = dco.warp_corrected(np.arange(0, 1e-9, step), simulated)
    assert corrected == pytest.approx(exact, rel=2e-6)
    assert corrected > simulated


def test_window_frequency_swing_and_power():
    data = waves(3.0e9, length=12e-9, amplitude=0.6, current=3e-3)
    result = dco.measure_window(data, (0.5e-9, 12e-9), 1.8)
    assert result["frequency"] == pytest.approx(3.0e9, rel=1e-5)
    assert result["swing"] == pytest.approx(0.6, rel=1e-3)
    assert result["power"] == pytest.approx(5.4e-3, rel=1e-6)


def test_window_without_oscillation_fails():
    data = waves(3.0e9, length=12e-9, amplitude=0.0)
    with pytest.raises(MeasureError):
        dco.measure_window(data, (0.5e-9, 12e-9), 1.8)


def test_window_shorter_than_a_tap_period_fails():
    data = waves(3.0e9, length=8e-9)
    with pytest.raises(MeasureError):
        dco.measure_window(data, (0.0, 8e-9), 1.8)


# tap

def test_tap_dividing_by_32_has_no_miscount():
    data = waves(3.0e9, length=40e-9, step=2e-12)
    wrong, periods = dco.tap_miscounts(data, (0.0, 40e-9), 1.8)
    assert periods >= 2 and wrong == 0


def test_tap_counts_both_senses():
    data = waves(3.0e9, length=40e-9, step=2e-12)
    wrong, periods = dco.tap_miscounts(data, (0.0, 25e-9), 1.8)
    assert wrong == 0 and periods == 2
    # rising edges at 10.2 and 20.8 ns, falling at 4.8 and 15.5 ns
    wrong, periods = dco.tap_miscounts(data, (0.0, 16e-9), 1.8)
    assert wrong == 0 and periods == 1


def test_tap_dividing_by_31_miscounts_every_period():
    data = waves(3.0e9, length=40e-9, step=2e-12, tap_ratio=31)
    wrong, periods = dco.tap_miscounts(data, (0.0, 40e-9), 1.8)
    assert periods >= 2 and wrong == periods


def test_stuck_tap_counts_its_missing_periods():
    data = waves(3.0e9, length=40e-9, step=2e-12)
    data["tap"] = np.zeros(data["time"].size)
    wrong, periods = dco.tap_miscounts(data, (0.0, 40e-9), 1.8)
    assert periods == 0 and wrong == 2


# band fit and figures

def test_fit_reproduces_every_band_between_the_points():
    weights = [5.3e-15 * 2 ** k for k in range(7)]
    weights[6] *= 1.02
    frequency = tank(weights)
    summary = summary_from(frequency, 40, 80)
    for code in range(40, 81):
        for units in (0, 17, 64):
            assert summary["fit"](code, units) == pytest.approx(frequency(code, units), rel=1e-9)
    assert summary["residual"] < 1e-9


def test_fit_refuses_a_band_outside_its_codes():
    summary = summary_from(tank([5.3e-15 * 2 ** k for k in range(7)]), 40, 50)
    with pytest.raises(MeasureError):
        summary["fit"](100, 0)


def test_fit_needs_two_fine_codes():
    frequency = tank([5.3e-15 * 2 ** k for k in range(7)])
    with pytest.raises(MeasureError):
        dco.fit_bands([(code, 0, frequency(code, 0)) for code in range(40, 50)])


def test_overlap_of_a_fine_range_of_1_4_bands():
    unit = 5.3e-15
    frequency = tank([unit * 2 ** k for k in range(7)], fine_unit=1.4 * unit / 64)
    figures = dco.band_figures(summary_from(frequency, 20, 100))
    assert figures["overlap_pct"] == pytest.approx(100 * 0.4 / 1.4, abs=0.5)
    highest = max(figures["bands"], key=lambda code: -code)
    step = frequency(highest, 64) - frequency(highest, 63)
    assert figures["fine_step_khz"] == pytest.approx(step / 1e3, rel=1e-6)


@pytest.mark.parametrize("short_bit", [2, 6])
def test_overlap_is_the_worst_carry(short_bit):
    unit = 5.3e-15
    weights = [unit * 2 ** k for k in range(7)]
    weights[short_bit] += 0.3 * unit
    frequency = tank(weights, fine_unit=1.4 * unit / 64)
    figures = dco.band_figures(summary_from(frequency, 20, 100))
    worst = min(figures["overlaps"], key=figures["overlaps"].get)
    assert dco.carry(worst) == short_bit
    assert figures["overlap_pct"] == pytest.approx(100 * 0.1 / 1.4, abs=1.0)


@pytest.mark.parametrize("low, high", [(33, 72), (60, 100), (90, 127), (10, 50), (63, 64), (0, 127), (100, 120)])
def test_chains_only_add_bits_and_span_every_band(low, high):
    below, above = dco.chain_codes(low, high)
    for chain in (below, above):
        for before, after in zip(chain[:-1], chain[1:]):
            assert dco.units_off(before, after) == 0 and after > before
    assert below[0] <= low and above[0] == below[-1] + 1 and above[0] <= high
    weights = [5.3e-15 * 2 ** k * (1.03 if k == 3 else 1.0) for k in range(7)]
    summary = summary_from(tank(weights), low, high)
    for code in range(low, high + 1):
        assert summary["fit"](code, 64) == pytest.approx(tank(weights)(code, 64), rel=1e-9)


def test_band_plan_spares_one_code_and_switches_units_off_only_at_the_carry():
    plan = dco.band_plan(33, 72)
    assert [(segment.coarse, segment.fine) for segment in plan] == [
        (32, 64), (32, 0), (48, 0), (56, 0), (60, 0), (62, 0), (63, 0), (64, 0), (72, 0)]
    off = [dco.units_off(before.coarse, after.coarse) for before, after in zip(plan[:-1], plan[1:])]
    assert off == [0, 0, 0, 0, 0, 0, 63, 0]


def test_settle_follows_the_units_switched_off():
    carry = dco.settle_time(dco.Segment(63, 0, 0.0), dco.Segment(64, 0, 0.0))
    back = dco.settle_time(dco.Segment(64, 0, 0.0), dco.Segment(72, 0, 0.0))
    fine = dco.settle_time(dco.Segment(32, 64, 0.0), dco.Segment(32, 0, 0.0))
    expected = dco.DRAG_AT + dco.DRAG_TIME * math.log(63 * dco.UNIT_DRAG_HZ / dco.DRAG_LIMIT_HZ)
    assert carry == pytest.approx(expected)
    assert 10e-9 < carry < 16e-9
    assert back == dco.ON_SETTLE
    assert fine == dco.FINE_SETTLE


def test_tap_ready_waits_for_a_whole_period_of_either_sense():
    data = waves(3.0e9, length=40e-9, step=2e-12)
    ready = dco.tap_ready(1.8)
    tap_period = 32 / 3.0e9
    assert ready(data, 0.0) is None
    early = {name: values[data["time"] <= 0.6 * tap_period] for name, values in data.items()}
    later = ready(early, 0.0)
    assert later is not None and 0.6 * tap_period < later < 1.6 * tap_period


def test_tap_that_stops_is_waited_for_three_periods_then_counted():
    data = waves(3.0e9, length=40e-9, step=2e-12)
    data["tap"] = np.zeros(data["time"].size)
    ready = dco.tap_ready(1.8)
    assert ready(data, 0.0) is None
    short = {name: values[data["time"] <= 20e-9] for name, values in data.items()}
    assert ready(short, 0.0) > 20e-9


def test_cycles_ready_places_the_end_after_the_cycles():
    data = waves(3.0e9, length=1.5e-9, step=1e-12)
    later = dco.cycles_ready(6)(data, 0.0)
    assert later == pytest.approx(7 / 3.0e9 + dco.TAP_MARGIN, abs=0.1e-9)
    assert dco.cycles_ready(3)(data, 0.0) is None


def test_chosen_codes_keep_the_fine_code_near_the_middle():
    unit = 5.3e-15
    frequency = tank([unit * 2 ** k for k in range(7)], fine_unit=1.6 * unit / 64)
    chosen = dco.choose_codes(frequency, 20, 100, 3.0e9)
    assert abs(chosen["fine"] - 32) <= 20
    assert abs(chosen["freq_hz"] - 3.0e9) <= chosen["fine_step_hz"]
    assert 100e3 < chosen["fine_step_hz"] < 200e3


# inputs

def test_header_gives_supply_and_temperature():
    assert dco.read_header(CASES / "dco_header.spice") == (1.71, 125.0)


def test_garbled_header_fails():
    with pytest.raises(MeasureError):
        dco.read_header(CASES / "dco_header_garbled.spice")


def test_deck_needs_every_leaf(tmp_path):
    (tmp_path / "tap.spice").write_text(".subckt tap a b\n.ends tap\n")
    with pytest.raises(MeasureError):
        dco.write_includes(tmp_path, CASES / "dco_header.spice", CASES / "dco_cells.spice", spice_dir=tmp_path)


def test_deck_takes_missing_leaves_from_the_project(tmp_path):
    for name in ("bias", "dco_buffer", "ilfd"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n")
    (tmp_path / "tspc_div2.spice").write_text(
        ".subckt tspc_div2 a b\nR1 a b 1k\n.ends tspc_div2\n\n"
        ".subckt tspc_div2_input a b\nX1 a b tspc_div2\n.ends tspc_div2_input\n")
    (tmp_path / "tap.spice").write_text(".subckt tap a b\nxin a b tspc_div2_input\n.ends tap\n")
    dco.write_includes(tmp_path, CASES / "dco_header.spice", CASES / "dco_cells.spice", spice_dir=tmp_path)
    levels = (tmp_path / "dco_levels.spice").read_text()
    assert ".subckt tap a b" in levels
    for name in ("bias", "dco_buffer", "ilfd", "tspc_div2_input", "tspc_div2"):
        assert f".subckt {name} " in levels
    assert "bank_driver" not in levels and ".subckt dco " not in levels
    assert (tmp_path / "dco_header.spice").resolve() == (CASES / "dco_header.spice").resolve()
    assert (tmp_path / "dco_cells.spice").resolve() == (CASES / "dco_cells.spice").resolve()


def test_deck_with_an_unknown_cell_fails(tmp_path):
    (tmp_path / "tap.spice").write_text(".subckt tap a b\nxin a b nokit_divider\n.ends tap\n")
    with pytest.raises(MeasureError):
        dco.write_includes(tmp_path, CASES / "dco_header.spice", CASES / "dco_cells.spice", spice_dir=tmp_path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(MeasureError):
        dco.write_includes(tmp_path, tmp_path / "none.spice", CASES / "dco_cells.spice")


def test_bench_deck_drives_every_code_input():
    text = dco.DECK.read_text()
    for name in [f"c{k}" for k in range(7)] + [f"f{i}" for i in range(64)]:
        assert f"\nv{name} {name} 0 pwl(0 0)\n" in text
    assert text.splitlines()[0].strip()
    assert '.include "dco_header.spice"' in text and '.include "dco_cells.spice"' in text


def test_failing_simulation_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        session = Pipe(CASES / "dco_bad_deck.spice", tmp_path / "log")
        session.run("op")


class RecordingSession:
    """Stands in for ngspice: keeps the commands and writes a record that ends where the stop command says."""

    def __init__(self, folder):
        self.folder = folder
        self.commands = []

    def run(self, *commands):
        self.commands.extend(commands)
        for command in commands:
            if command.startswith("stop when time > "):
                self.stop = float(command.split(">")[1])
            if command.startswith("wrdata "):
                path = command.split()[1]
                stop = self.stop * (1 + 1e-12)
                lines = ["time vd bp tap idco"] + [f"{time:.15e} 0 0 0 0" for time in (0.0, 0.5 * stop, stop)]
                with open(path, "w") as handle:
                    handle.write("\n".join(lines) + "\n")
        return ""


def test_pause_is_asked_at_the_full_time(tmp_path):
    until = 1.0442712e-07
    session = RecordingSession(tmp_path)
    run = dco.Transient(session, tmp_path, 1.8)
    run.segments = [dco.Segment(64, 32, 5e-9, measured=False)]
    run.advance(until)
    assert run.now >= until
    assert any(command == f"stop when time > {until:.12g}" for command in session.commands)
