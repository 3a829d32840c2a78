import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError


# gains register

def test_gains_word_holds_kp_low_and_ki_high():
    assert loop.gains_word(1.25, 1 / 64) == 2 << 8 | 20
    assert loop.gains_word(1.25, 1 / 8) == 16 << 8 | 20
    assert loop.gains_word(3.0, 1 / 8) == 16 << 8 | 48


@pytest.mark.parametrize("kp, ki", [(16.0, 1 / 8), (1.25, 2.0), (1.3, 1 / 8), (1.25, 1 / 1000), (-1.0, 0.0)])
def test_gains_that_do_not_fit_fail(kp, ki):
    with pytest.raises(MeasureError):
        loop.gains_word(kp, ki)


# starting voltages

def write_operating_point(path, dco=(0.9, 0.9), ilfd=(1.1, 1.1)):
    path.write_text(
        "vdd#branch = -1.0e-02\n"
        f"xana.dco_p = {dco[0]}\nxana.dco_n = {dco[1]}\n"
        f"xana.ilfd_p = {ilfd[0]}\nxana.ilfd_n = {ilfd[1]}\n"
        "xana.xchain.half = 1.8\n"
        + "".join(f"{tap} = 0.8\n" for tap in loop.OPEN_TAPS))


def test_tanks_move_apart_about_their_common_mode(tmp_path):
    path = tmp_path / "operating_point.txt"
    write_operating_point(path, dco=(0.92, 0.88))
    voltages = loop.starting_voltages(path)
    assert voltages["xana.dco_p"] == pytest.approx(0.9 + 0.4)
    assert voltages["xana.dco_n"] == pytest.approx(0.9 - 0.4)
    assert voltages["xana.ilfd_p"] - voltages["xana.ilfd_n"] == pytest.approx(0.6)
    assert voltages["xana.xchain.half"] == pytest.approx(1.8)
    assert "vdd#branch" not in voltages
    assert not set(loop.OPEN_TAPS) & set(voltages)


def test_operating_point_without_an_open_tap_fails(tmp_path):
    path = tmp_path / "operating_point.txt"
    write_operating_point(path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith(loop.OPEN_TAPS[-1])]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="open centre tap"):
        loop.starting_voltages(path)


def test_operating_point_without_a_tank_or_garbled_fails(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("xana.dco_p = 0.9\nxana.dco_n = 0.9\n")
    with pytest.raises(MeasureError):
        loop.starting_voltages(path)
    write_operating_point(path)
    path.write_text(path.read_text() + "xana.x1.n = open\n")
    with pytest.raises(MeasureError):
        loop.starting_voltages(path)
    with pytest.raises(MeasureError):
        loop.starting_voltages(tmp_path / "absent.txt")


def test_start_file_sets_each_node(tmp_path):
    path = tmp_path / "start.ic"
    loop.write_start(path, {"xana.dco_p": 1.3, "xana.dco_n": 0.5})
    assert path.read_text() == ".ic v(xana.dco_p)=1.3\n.ic v(xana.dco_n)=0.5\n"


# ten cycles from lock

def check_result(errors_half, fines, fb_shift=5e-12, cycles=12, fb_period=10e-9):
    ref = 100e-9 + np.arange(cycles) * 10e-9
    trace = np.array([[index, 1, errors_half[index], fines[index], 0] for index in range(cycles)])
    fb = ref[0] + fb_shift + np.arange(cycles) * fb_period
    return {"trace": trace, "ref_rises": ref, "fb_rises": fb, "dco_hz": 3.0e9}


def test_check_in_lock_right_sign_both_ways():
    late = check_result([0, 5, 4] + [3] * 9, [19, 19, 23] + [23] * 9)
    assert loop.check_in_lock(late, 19) == pytest.approx(
        {"count_ok": 1, "feedback_count": 10, "feedback_ratio": 1.0, "sign_ok": 1, "first_error_half": 5,
         "fine_move": 4})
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


@pytest.mark.parametrize("fb_period", [9.78e-9, 10.22e-9])
def test_check_in_lock_refuses_a_slipping_divider(fb_period):
    slipping = check_result([0, -19, -19] + [-19] * 9, [20, 20, 0] + [0] * 9, fb_period=fb_period)
    verdict = loop.check_in_lock(slipping, 20)
    assert verdict["feedback_count"] == 10 and verdict["count_ok"] == 0
    assert verdict["feedback_ratio"] == pytest.approx(fb_period / 10e-9)


def test_check_in_lock_short_run_fails():
    with pytest.raises(MeasureError):
        loop.check_in_lock(check_result([0] * 5, [19] * 5, cycles=5), 19)


# set-up

def test_missing_logic_library_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.check_built(tmp_path)


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "1.8")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError):
        loop.environment()


# preset from the fitted model

FIT = {"dco_band0": 0.094318, "dco_band1": 3.21e-4, "dco_band2": 0.0, "dco_fine_gain": 130e3, "dco_fine_reference": 3e9,
       **{f"ilfd_free{code}": 1.045e9 - 15e6 * code for code in range(8)},
       **{f"ilfd_lock{code}": 23e6 for code in range(8)}}


def fitted_frequency(coarse, fine, fit=FIT):
    band = 1e9 / np.sqrt(fit["dco_band0"] + fit["dco_band1"] * coarse + fit["dco_band2"] * coarse ** 2)
    return band + fine * fit["dco_fine_gain"] * (band / fit["dco_fine_reference"]) ** 3


def test_codes_from_the_fitted_model():
    codes = loop.codes_from_model(FIT)
    assert abs(fitted_frequency(codes["coarse"], codes["fine"]) - 3.0e9) <= 66e3
    assert codes["model_hz"] == pytest.approx(fitted_frequency(codes["coarse"], codes["fine"]))
    others = [abs(int(round((3.0e9 - fitted_frequency(band, 0)) / (fitted_frequency(band, 1) - fitted_frequency(band, 0))))
                  - 32) for band in range(128)]
    assert abs(codes["fine"] - 32) == min(other for other in others if other < 32)
    assert abs(codes["fine"] - 32) <= 17
    assert codes["passing"] == "00111000" and codes["ilfd"] == 3
    edge = dict(FIT, **{f"ilfd_free{code}": 1.045e9 - 15e6 * code - 4e6 for code in range(8)},
                **{f"ilfd_lock{code}": 12e6 for code in range(8)})
    assert loop.codes_from_model(edge)["passing"] == "00110000" and loop.codes_from_model(edge)["ilfd"] == 3


def test_codes_follow_a_faster_dco_and_a_lower_tank():
    faster = dict(FIT, dco_band0=FIT["dco_band0"] * 0.98)
    assert loop.codes_from_model(faster)["coarse"] > loop.codes_from_model(FIT)["coarse"]
    lower = dict(FIT, **{f"ilfd_free{code}": 1.045e9 - 15e6 * code - 30e6 for code in range(8)})
    assert loop.codes_from_model(lower)["ilfd"] == 1


@pytest.mark.parametrize("change", [{"dco_fine_gain": 0.0}, {"dco_band1": "x"}, {"ilfd_lock3": None},
                                    {"dco_band0": 0.5}, {**{f"ilfd_lock{code}": 0.0 for code in range(8)}}])
def test_model_without_a_usable_band_or_code_fails(change):
    fit = dict(FIT)
    for name, value in change.items():
        if value is None:
            del fit[name]
        else:
            fit[name] = value
    with pytest.raises(MeasureError):
        loop.codes_from_model(fit)


@pytest.mark.parametrize("codes", [{"coarse": 53, "fine": 23}, {"coarse": 60, "fine": 2}, {"coarse": 40, "fine": 63}])
def test_model_moved_onto_frequency_at_the_codes(codes):
    scaled = loop.on_frequency(FIT, codes)
    assert loop.model_frequency(scaled, codes["coarse"], codes["fine"]) == pytest.approx(3.0e9, rel=1e-9)
    assert scaled["dco_fine_gain"] == FIT["dco_fine_gain"]
    ratio = scaled["dco_band1"] / FIT["dco_band1"]
    assert scaled["dco_band0"] / FIT["dco_band0"] == pytest.approx(ratio)
    assert FIT["dco_band0"] == 0.094318


# decks

def instance_lines(text):
    """Element lines with their continuations joined, comments and dot lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return [line for line in lines if not line.startswith(".")]


def test_loop_decks_hold_the_transistor_tdc_and_reference_buffer():
    for deck in (loop.WHOLE_DECK, loop.settle.SETTLE_DECK):
        text = deck.read_text()
        assert "fourclk_cosim.so" in text and "loop_straps.txt" in text
    settling = instance_lines(loop.settle.SETTLE_DECK.read_text())
    assert any(line.startswith("xtdc ") and line.endswith(" tdc") for line in settling)
    assert any(line.startswith("xref ") and line.endswith(" ref_buffer") for line in settling)
    assert not any(line.split()[0].lower().startswith(("astart", "astop", "aflop")) for line in settling)


def test_plot_writes_a_figure(tmp_path):
    trace = np.array([[index, 1, 1, 32, int(index > 5), 54, 3, 9] for index in range(12)])
    loop.plot(tmp_path / "run.png", trace, np.linspace(20e-12, 2e-12, 11), "run", np.linspace(21e-12, 3e-12, 11))
    assert (tmp_path / "run.png").read_bytes()[:4] == b"\x89PNG"


def test_source_names_the_extracted_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench loop\n* ilfd_core, extracted by Magic\n.subckt ilfd_core a b\n.ends\n")
    assert loop.source(cells) == "schematic, ILFD core extracted"
    cells.write_text("* The cells of bench loop\n* ilfd_core\n.subckt ilfd_core a b\n.ends\n")
    assert loop.source(cells) == "schematic"


def test_source_refuses_missing_or_empty_cells(tmp_path):
    with pytest.raises(MeasureError):
        loop.source(tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(MeasureError):
        loop.source(empty)
