import pathlib

import numpy as np
import pytest

from measure import dco_ilfd
from measure.waves import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
DCO_HZ = 2.9385e9


def record(ratio, stop=dco_ilfd.STOP, step=4e-12, output=None):
    time = np.arange(0.0, stop, step)
    source = np.sin(2 * np.pi * DCO_HZ * time)
    if output is None:
        output = np.sin(2 * np.pi * (DCO_HZ / ratio * time + 0.2))
    return time, source, output


def test_exact_division_by_three():
    result = dco_ilfd.division(*record(3.0))
    assert result["divides"]
    assert result["counts"] == [3]
    assert result["cycles"] >= dco_ilfd.CYCLES
    assert result["drift"] < 1e-3
    assert result["source_hz"] == pytest.approx(DCO_HZ, rel=1e-5)


def test_ratio_of_three_point_zero_one_drifts():
    result = dco_ilfd.division(*record(3.01))
    assert not result["divides"]
    # over n output cycles the output falls behind by n * 0.01 / 3 of a cycle
    assert result["drift"] == pytest.approx(result["cycles"] * 0.01 / 3, rel=0.05)
    assert result["drift"] > dco_ilfd.DRIFT_LIMIT


@pytest.mark.parametrize("ratio", [2.0, 4.0, 2.99])
def test_other_ratios_fail(ratio):
    assert not dco_ilfd.division(*record(ratio))["divides"]


def test_quiet_output_does_not_divide():
    time, source, _ = record(3.0)
    result = dco_ilfd.division(time, source, 1e-3 + 0 * time)
    assert not result["divides"] and result["cycles"] == 0 and result["drift"] is None


def test_short_record_fails():
    with pytest.raises(MeasureError):
        dco_ilfd.division(*record(3.0, stop=dco_ilfd.SETTLE + dco_ilfd.WINDOW - 2e-9))


def test_dead_source_fails():
    time, _, output = record(3.0)
    with pytest.raises(MeasureError):
        dco_ilfd.division(time, 0 * time + 0.1, output)


@pytest.mark.parametrize("name", ["dco_ilfd_short.dat", "dco_ilfd_garbled.dat", "dco_ilfd_absent.dat"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        dco_ilfd.read_record(CASES / name)


@pytest.mark.parametrize("name, frequency, landed", [
    ("low", 2.9385e9, True), ("low", 2.9401e9, False), ("low", 2.9365e9, False),
    ("high", 3.0615e9, True), ("high", 3.0599e9, False), ("high", 3.0635e9, False),
    ("centre", 3.0025e9, True), ("centre", 2.9975e9, True), ("centre", 3.0035e9, False), ("centre", 2.9965e9, False),
])
def test_landing(name, frequency, landed):
    assert dco_ilfd.landed(name, frequency) == landed


def point(name, divides=True, landed=True):
    return dict(name=name, divides=divides, landed=landed)


def test_verdict():
    assert dco_ilfd.verdict([point("low"), point("centre"), point("high")], 2)[1] == 0
    text, status = dco_ilfd.verdict([point("low", divides=False), point("centre"), point("high")], 2)
    assert status == 1 and text == "ilfd-dco: FAIL, code 2 does not divide by 3 at low"
    text, status = dco_ilfd.verdict([point("low"), point("centre"), point("high", landed=False)], 2)
    assert status == 1 and "did not land at high" in text


def test_calibrated_code_from_a_bench_result():
    assert dco_ilfd.calibrated_code(CASES / "ilfd_cut" / "slow_cold" / "on") == 2


@pytest.mark.parametrize("folder", ["fast/on", "slow_cold/absent"])
def test_calibrated_code_refuses_a_failed_or_missing_result(folder):
    with pytest.raises(MeasureError):
        dco_ilfd.calibrated_code(CASES / "ilfd_cut" / folder)


@pytest.mark.parametrize("arguments", [["--corner", "slow_cold", "--code", "8"],
                                       ["--corner", "cold", "--code", "2"],
                                       ["--corner", "tt slow", "--code", "2"],
                                       ["--corner", "slow_cold", "--code", "x"]])
def test_bad_arguments_end_in_a_verdict(arguments, capsys):
    assert dco_ilfd.main(arguments + ["--check"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ilfd-dco: FAIL, nothing run"


class Session:
    """Stands in for ngspice: the dco runs 5 MHz below the band fit and the output divides it by exactly 3."""

    def __init__(self):
        self.records = []

    def run(self, alters, record, names, stop):
        self.records.append(record)
        _, coarse, fine = record.removesuffix(".dat").split("_")
        time = np.arange(0.0, stop, 4e-12)
        frequency = fit(int(coarse), int(fine)) - 5e6
        return {"time": time, "v(dco_p)": np.sin(2 * np.pi * frequency * time), "v(dco_n)": 0 * time,
                "v(outp)": np.sin(2 * np.pi * frequency / 3 * time + 0.3), "v(outn)": 0 * time}


def fit(coarse, units):
    return 3.0e9 - (coarse - 20) * 4e6 + units * 0.12e6


def test_point_aims_again_with_the_measured_offset():
    session = Session()
    result, offset = dco_ilfd.measure_point(session, "low", 2.9385e9, fit, 5, 40, 2, 1.71)
    assert len(session.records) == 2
    assert offset == pytest.approx(-5e6, abs=1e3)
    assert result["landed"] and result["divides"]
    assert 2.937e9 <= result["source_hz"] < 2.94e9
    result, offset = dco_ilfd.measure_point(session, "high", 3.0615e9, fit, 5, 40, 2, 1.71, offset)
    assert len(session.records) == 3 and result["landed"]
