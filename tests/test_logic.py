# ------------------------------------------------------------------------------
# test_logic.py: results and reset-line parsing of the logic bench
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from scipy.optimize import brentq

from logic.harness import release_code
from pllbench.logic import LogicBenchError, failures, read_cases, reset_unknowns
from pllmodel.loop import Loop
from pllmodel.parameters import Parameters

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# results.xml
# ------------------------------------------------------------------------------

def test_two_pass_one_fail():
    cases = read_cases(CASES / "results_two_pass_one_fail.xml")
    assert [name for name, _, _ in cases] == ["lock_n16_then_n12_written_in_lock", "above_range",
                                              "rail_short_no_lock/shortfall=0.003"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert len(cases) == 3 and failures(cases) == 1
    assert cases[0][2] == pytest.approx(12.5)


def test_error_and_skip_count_as_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="t">'
                    '<testcase name="a" time="1"><error message="x" /></testcase>'
                    '<testcase name="b" time="1"><skipped /></testcase>'
                    '<testcase name="c" time="1" /></testsuite></testsuites>')
    assert failures(read_cases(path)) == 2


def test_garbled_results_fail():
    with pytest.raises(LogicBenchError, match="not readable"):
        read_cases(CASES / "results_garbled.xml")


def test_results_without_cases_fail():
    with pytest.raises(LogicBenchError, match="no test case"):
        read_cases(CASES / "results_no_cases.xml")


def test_missing_results_fail(tmp_path):
    with pytest.raises(LogicBenchError, match="missing"):
        read_cases(tmp_path / "results.xml")


def test_empty_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("")
    with pytest.raises(LogicBenchError, match="empty"):
        read_cases(path)


def test_other_xml_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<report><testcase name='a' /></report>")
    with pytest.raises(LogicBenchError, match="not cocotb results"):
        read_cases(path)


# ------------------------------------------------------------------------------
# Reset test line
# ------------------------------------------------------------------------------

def test_reset_line():
    text = "VCD info: none\nunknown: band[2]\nreset_unknowns = 1\nreset_test.sv:133: $finish called\n"
    assert reset_unknowns(text) == 1
    assert reset_unknowns("reset_unknowns = 0") == 0


@pytest.mark.parametrize("text", ["reset_unknowns = x", "reset_unknowns = -1", "reset_unknowns =", "reset_unknowns = 2.5"])
def test_garbled_reset_line_fails(text):
    with pytest.raises(LogicBenchError, match="not a count"):
        reset_unknowns(text)


def test_absent_reset_line_fails():
    with pytest.raises(LogicBenchError, match="no reset_unknowns"):
        reset_unknowns("unknown: lock\n$finish called\n")


def test_repeated_reset_line_fails():
    with pytest.raises(LogicBenchError, match="2 reset_unknowns lines"):
        reset_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")


# ------------------------------------------------------------------------------
# Release DAC code expected of the controller
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, delta, code", [(1024 - 120, 240, 0), (1024 - 240, 240, 16), (1024, 240, -16),
                                              (1024 - 135, 240, 2), (1024 - 105, 240, -2),
                                              (1024 - 60, 240, -8), (1024 - 180, 240, 8),
                                              (1024 - 320, 240, 19), (1024 + 100, 240, -19)])
def test_release_code_of_known_counts(low, delta, code):
    assert release_code(low, delta) == code


def test_release_code_rounds_halves_away_from_zero():
    # 32 (M - c_lo) - 16 delta = ±160 with delta = 64, so ±2.5 steps
    assert release_code(1024 - 37, 64) == 3
    assert release_code(1024 - 27, 64) == -3
    assert release_code(1024 - 130, 240) == 1


@pytest.mark.parametrize("delta", [0, -5])
def test_release_code_without_tuning_is_v_mid(delta):
    assert release_code(900, delta) == 0


# ------------------------------------------------------------------------------
# Phase flag record of the loop model
# ------------------------------------------------------------------------------

PERIOD = 4e-9


def first_flags(late_s, flag_delay=250e-12, band=12, divide=16):
    """Flag record over the first cycle of a loop whose first FB edge comes late_s after its first REF edge."""
    parameters = Parameters.from_json(CASES / "model_tt.json")
    volts = brentq(lambda level: float(parameters.frequency(band, level)) - divide / PERIOD, 0.0, 0.7)
    reference = PERIOD + parameters.fb_delay_s - late_s
    loop = Loop(parameters, volts, band=band, code=9, divide=divide, pump_on=True, first_reference=reference,
                flag_delay=flag_delay)
    loop.advance(reference + PERIOD / 2)
    return reference, loop.flags


@pytest.mark.parametrize("late_ps, high", [(400, True), (100, False), (-100, False), (-400, True)])
def test_flag_beyond_the_delay_either_way(late_ps, high):
    _, flags = first_flags(late_ps * 1e-12)
    assert any(level for _, level in flags) == high


def test_flag_samples_the_delay_after_each_edge():
    reference, flags = first_flags(400e-12)
    assert [moment for moment, _ in flags][:2] == pytest.approx([reference + 250e-12, reference + 650e-12], abs=5e-12)
    assert [level for _, level in flags][:2] == [True, True]


def test_flag_delay_is_the_threshold():
    _, flags = first_flags(400e-12, flag_delay=500e-12)
    assert not any(level for _, level in flags)
    _, flags = first_flags(-400e-12, flag_delay=500e-12)
    assert not any(level for _, level in flags)
