import math
from pathlib import Path

import pytest

from saar_sense import fsmbench
from saar_sense.fsmbench import BenchError, channel_lines, judge, parse_log, read_parameters

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "fsm_parameters.txt"


def good_log():
    return parse_log((CASES / "fsm_log_good.txt").read_text())


def test_parameters_known_answer():
    values = read_parameters(MODEL)

    assert values["gain_code_0"] == pytest.approx(20 * (1 - 16 * 0.001935))
    assert values["gain_code_31"] == pytest.approx(20 * (1 + 15 * 0.001935))
    assert values["tau_s"] == pytest.approx(2.7e-6)
    lines = channel_lines(values).split()
    assert len(lines) == 35
    assert float(lines[16]) == pytest.approx(20.0)
    assert float(lines[34]) == pytest.approx(76.5e-9 * 21)


@pytest.mark.parametrize("name, cause", [
    ("fsm_parameters_missing.txt", "missing gain_code_7"),
    ("fsm_parameters_garbled.txt", "not a number"),
    ("no_such_file.txt", "no parameter file"),
])
def test_bad_parameters_fail(name, cause):
    with pytest.raises(BenchError, match=cause):
        read_parameters(CASES / name)


def test_log_known_answer():
    bench = good_log()

    assert [trim.name for trim in bench.trims] == ["linear", "gain_22v4", "reset_in_state_4"]
    assert bench.failures == ["reset in state 4 left gain 12"]
    assert bench.reset_unknowns == 2
    assert bench.trims[0].readings[2] == (9, 0, 4659082)
    assert bench.trims[0].result == (10, 1, 0)
    assert bench.trims[2].aborted
    assert [judge(trim) for trim in bench.trims] == [[], [], []]


@pytest.mark.parametrize("name, cause", [
    ("fsm_log_unfinished.txt", "no `bench end`"),
    ("fsm_log_garbled.txt", "cannot read"),
    ("fsm_log_miscounted.txt", "counted 0 failures and logged 1"),
])
def test_bad_log_fails(name, cause):
    with pytest.raises(BenchError, match=cause):
        parse_log((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_log("")


def test_wrong_code_is_a_failure():
    trim = good_log().trims[0]
    trim.result = (11, 1, 0)

    (failure,) = judge(trim)
    assert "trim_code code 10" in failure and "gain 11" in failure


def test_error_on_a_good_part_is_a_failure():
    trim = good_log().trims[0]
    trim.result = (16, 1, 1)

    failures = judge(trim)
    assert any("trim_code code 10" in failure for failure in failures)
    assert any("must trim" in failure for failure in failures)


def test_kept_code_on_a_refused_part_is_a_failure():
    trim = good_log().trims[1]
    trim.result = (5, 1, 0)

    failures = judge(trim)
    assert any("refused" in failure and "gain 5" in failure for failure in failures)
    assert any("must be refused" in failure for failure in failures)


def test_second_reading_of_the_middle_code_is_a_failure():
    trim = good_log().trims[0]
    trim.readings += trim.readings[:2]

    assert any("code 16 read twice" in failure for failure in judge(trim))


def test_reading_order_must_follow_trim_code():
    trim = good_log().trims[0]
    readings = trim.readings
    trim.readings = readings[:2] + readings[4:6] + readings[2:4] + readings[6:]

    (failure,) = judge(trim)
    assert "[16, 10, 9, 11]" in failure and "[16, 9, 10, 11]" in failure


def test_missing_result_is_a_failure():
    trim = good_log().trims[0]
    trim.result = None

    assert judge(trim) == ["trim 1 (linear): no result"]


def test_tie_needs_equal_readings():
    trim = good_log().trims[0]
    trim.expect = "tie"

    (failure,) = judge(trim)
    assert "tie was not tested" in failure


def test_volts_per_count():
    assert 4194304 * fsmbench.VOLTS_PER_COUNT == pytest.approx(0.9)
    assert math.isclose(2048 * 4095 * fsmbench.VOLTS_PER_COUNT, 1.8 * 4095 / 4096)


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(fsmbench, "SOURCES", [tmp_path / "missing.sv"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    with pytest.raises(SystemExit) as stop:
        fsmbench.main()
    assert "iverilog failed" in str(stop.value.code)
