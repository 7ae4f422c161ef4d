# ------------------------------------------------------------------------------
# test_flag.py: checks of the phase flag bench measurements
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pllbench import flag
from pllbench.flag import FlagError
from pllbench.waves import WaveError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = flag.REF_PERIOD


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def square(time, start, cycles, polarity=1):
    """REF rising at start + k periods, high for half a period."""
    phase = (time - start) / PERIOD
    high = (phase >= 0) & (phase < cycles) & (phase % 1 < 0.5)
    wave = np.where(high, VDD, 0.0)
    return wave if polarity > 0 else VDD - wave


def window(time, intervals):
    wave = np.zeros_like(time)
    for begin, end in intervals:
        wave[(time >= begin) & (time < end)] = VDD
    return wave


TIME = np.arange(0, 6 * PERIOD, 5e-12)
START = 1e-9


def test_flag_read_half_a_period_after_each_edge():
    # set from 1.5 to 2.5 ns after the edge of cycle 2 only
    edge = START + 2 * PERIOD
    wave = window(TIME, [(edge + 1.5e-9, edge + 2.5e-9)])
    assert flag.cycle_flags(TIME, square(TIME, START, 4), wave, VDD, 4) == [False, False, True, False]


def test_flag_read_at_the_wrong_time_is_caught():
    # high only around the falling REF edge: a read a quarter or a whole period out misses it
    edge = START + PERIOD
    wave = window(TIME, [(edge + 1.8e-9, edge + 2.2e-9)])
    assert flag.cycle_flags(TIME, square(TIME, START, 4), wave, VDD, 4) == [False, True, False, False]


def test_swapped_reference_edge_reads_other_cycles():
    edge = START + 2 * PERIOD
    wave = window(TIME, [(edge + 1.5e-9, edge + 2.5e-9)])
    inverted = square(TIME, START, 4, polarity=-1)
    assert flag.cycle_flags(TIME, inverted, wave, VDD, 4) == [False] * 4


def test_flag_between_levels_raises():
    wave = np.full_like(TIME, VDD / 2)
    with pytest.raises(FlagError):
        flag.cycle_flags(TIME, square(TIME, START, 4), wave, VDD, 4)


def test_missing_reference_edges_raise():
    with pytest.raises(FlagError):
        flag.cycle_flags(TIME, square(TIME, START, 3), np.zeros_like(TIME), VDD, 4)


def test_run_ending_before_the_last_read_raises():
    short = TIME[TIME < START + 3.25 * PERIOD]
    with pytest.raises(FlagError):
        flag.cycle_flags(short, square(short, START, 4), np.zeros_like(short), VDD, 4)


def test_waveforms_without_the_flag_raise():
    waves = read_wrdata(CASES / "wrdata_two_signals.dat")
    with pytest.raises(FlagError):
        flag.flags_of(waves, VDD, 4)


def test_garbled_waveform_file_raises():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_garbled.dat")


# ------------------------------------------------------------------------------
# Check run
# ------------------------------------------------------------------------------

def test_false_flags_count_only_quiet_cycles():
    errors = [0.0, 50e-12, -50e-12, 60e-12, -400e-12]
    assert flag.false_flags(errors, [False, True, False, True, True]) == 1
    assert flag.false_flags(errors, [True, True, True, False, False]) == 3


def test_clearing():
    errors = [0.0, 400e-12, 0.0, -400e-12, 0.0]
    assert flag.clears(errors, [False, True, False, True, False])
    assert not flag.clears(errors, [False, True, False, True, True])
    with pytest.raises(FlagError):
        flag.clears(errors, [False] * 5)


def test_check_needs_the_largest_errors_of_both_signs_to_flag():
    errors = list(flag.CHECK_ERRORS)
    flags = [abs(error) > 500e-12 for error in errors]
    assert flag.check_figures(errors, flags) == {"false_flags": 0, "clear_ok": 1.0}
    for sign in (1, -1):
        missed = [flag_set and error * sign < 0 for error, flag_set in zip(errors, flags)]
        with pytest.raises(FlagError):
            flag.check_figures(errors, missed)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_probes_split_the_bracket_evenly():
    assert flag.probes(50e-12, 1000e-12) == pytest.approx([287.5e-12, 525e-12, 762.5e-12])
    with pytest.raises(FlagError):
        flag.probes(300e-12, 200e-12)


def test_narrow_keeps_the_step_between_clear_and_set():
    tried = [100e-12, 200e-12, 300e-12]
    assert flag.narrow(0, 400e-12, tried, [False, True, True]) == (100e-12, 200e-12)
    assert flag.narrow(0, 400e-12, tried[::-1], [True, True, False]) == (100e-12, 200e-12)
    assert flag.narrow(0, 400e-12, tried, [False] * 3) == (300e-12, 400e-12)
    assert flag.narrow(0, 400e-12, tried, [True] * 3) == (0, 100e-12)


def test_narrow_refuses_a_flag_that_is_not_monotone():
    with pytest.raises(FlagError):
        flag.narrow(0, 400e-12, [100e-12, 200e-12, 300e-12], [False, True, False])
    with pytest.raises(FlagError):
        flag.narrow(0, 400e-12, [100e-12, 200e-12], [True])


@pytest.mark.parametrize("late, early", [(230e-12, 310e-12), (310e-12, 230e-12)])
def test_search_finds_each_sign_to_five_picoseconds(late, early):
    def simulate(errors, run):
        return [error >= late if error > 0 else -error >= early if error < 0 else False for error in errors]

    brackets, checked = flag.search(simulate)
    assert checked == []
    assert late <= brackets[1][1] <= late + 5e-12
    assert early <= brackets[-1][1] <= early + 5e-12
    assert brackets[1][0] < late and brackets[-1][0] < early
    figures = flag.threshold_figures(brackets)
    assert figures["threshold_late_ps"] == pytest.approx(brackets[1][1] * 1e12)
    assert figures["threshold_min_ps"] == pytest.approx(min(brackets[1][1], brackets[-1][1]) * 1e12)
    assert figures["threshold_max_ps"] == pytest.approx(max(brackets[1][1], brackets[-1][1]) * 1e12)
    assert figures["resolution_ps"] <= 5


def test_first_run_carries_the_check_and_later_runs_one_probe_a_sign():
    runs = []

    def simulate(errors, run):
        runs.append(list(errors))
        return [abs(error) >= 300e-12 for error in errors]

    brackets, checked = flag.search(simulate, flag.CHECK_ERRORS)
    assert runs[0][:len(flag.CHECK_ERRORS)] == list(flag.CHECK_ERRORS)
    assert checked == [abs(error) >= 300e-12 for error in flag.CHECK_ERRORS]
    assert len(runs[0]) == len(flag.CHECK_ERRORS) + 2 * flag.PROBES
    assert len(runs) == 1 + flag.HALVINGS
    assert all(len(errors) == 2 and errors[0] > 0 > errors[1] for errors in runs[1:])
    assert brackets[1][0] < 300e-12 <= brackets[1][1] and brackets[1][1] - brackets[1][0] < 4e-12


def test_search_refuses_a_short_answer():
    with pytest.raises(FlagError):
        flag.search(lambda errors, run: [False] * (len(errors) - 1))


def test_threshold_range_in_both_orders():
    assert flag.threshold_range(200e-12, 300e-12) == (200e-12, 300e-12)
    assert flag.threshold_range(300e-12, 200e-12) == (200e-12, 300e-12)
    with pytest.raises(FlagError):
        flag.threshold_range(-1e-12, 200e-12)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_places_the_flag_on_the_pfd_nets():
    body = flag.flag_deck(VDD, [0.0, 100e-12])
    assert "Xflag vdd 0 ref fb up dn flag pll_flag" in body
    assert "Xpfd vdd 0 ref fb en up upb dn dnb pll_pfd" in body
    assert "Cflag flag 0 {1e-15*cap_scale + 0.15f*wire_scale}" in body


def test_feedback_edges_follow_the_errors():
    source = flag.edge_source("fb", "fb_src", VDD, [0.0, 100e-12, -200e-12], 250e-12)
    for cycle, error in enumerate([0.0, 100e-12, -200e-12]):
        rise = flag.START + cycle * PERIOD + error
        assert f"(time-{rise:.6e})" in source
        assert f"(time-{rise + 250e-12:.6e})" in source
