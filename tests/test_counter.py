# ------------------------------------------------------------------------------
# test_counter.py: counter bench measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench import counter
from pllbench.measure import MeasureError

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------


def clock_of(periods, start=60e-12):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def fb_of(clock, ratio, count, latency=45e-12, first=None):
    first = ratio - 1 if first is None else first
    return np.array([clock[first + index * ratio] + latency for index in range(count)])


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------


def test_ladder_and_bracket():
    assert counter.ladder(2e9, 16e9, 4) == pytest.approx([2e9, 4e9, 8e9, 16e9])
    assert counter.inside(4e9, 8e9, 1) == pytest.approx([4e9 * 2 ** 0.5])
    with pytest.raises(MeasureError):
        counter.ladder(8e9, 4e9, 3)
    with pytest.raises(MeasureError):
        counter.inside(4e9, 8e9, 0)


def test_schedule_places_rungs_on_fb_edges():
    periods, rungs = counter.schedule(8, [5e9, 10e9], settle_hz=4e9)
    assert rungs == [(7, 31), (32, 55)]
    assert periods.size == 7 + 25 + 24 + counter.TAIL
    assert periods[:7] == pytest.approx(250e-12)
    assert periods[7:32] == pytest.approx(200e-12)
    assert periods[32:] == pytest.approx(100e-12)
    with pytest.raises(MeasureError):
        counter.schedule(8, [])


def test_source_pwl_edges():
    text, stop = counter.source_pwl([200e-12, 100e-12], 50e-12, 20e-12)
    values = text.split()
    assert len(values) == 2 * (1 + 4 * 2)
    assert float(values[4]) == pytest.approx(70e-12)
    assert float(values[10]) == pytest.approx(250e-12)
    assert stop == pytest.approx(350e-12)


# ------------------------------------------------------------------------------
# Period verdicts
# ------------------------------------------------------------------------------


def test_every_period_passes_across_a_frequency_step():
    periods = [250e-12] * 15 + [100e-12] * 70
    clock = clock_of(periods)
    fb = fb_of(clock, 16, 5, latency=80e-12)
    assert counter.period_verdicts(clock, fb, 16, 15, 4).all()


def test_a_count_of_n_plus_one_fails_from_there_on():
    clock = clock_of([200e-12] * 60)
    fb = fb_of(clock, 8, 7)
    fb[4:] += 200e-12
    verdicts = counter.period_verdicts(clock, fb, 8, 7, 6)
    assert verdicts.tolist() == [True, True, True, False, False, False]


def test_a_count_of_n_minus_one_fails():
    clock = clock_of([200e-12] * 60)
    fb = fb_of(clock, 8, 7)
    fb[2:] -= 200e-12
    assert counter.period_verdicts(clock, fb, 8, 7, 6).tolist() == [True] + [False] * 5


def test_half_the_ratio_fails():
    clock = clock_of([200e-12] * 60)
    fb = fb_of(clock, 8, 7)
    assert not counter.period_verdicts(clock, fb, 16, 7, 3).any()


def test_a_glitch_on_fb_fails():
    clock = clock_of([200e-12] * 60)
    fb = np.sort(np.append(fb_of(clock, 8, 6), clock[20] + 30e-12))
    assert counter.period_verdicts(clock, fb, 8, 7, 5).tolist() == [True, False, False, False, False]


def test_missing_fb_edges_fail():
    clock = clock_of([200e-12] * 60)
    fb = fb_of(clock, 8, 3)
    assert counter.period_verdicts(clock, fb, 8, 7, 5).tolist() == [True, True, False, False, False]


def test_fb_before_its_clock_edge_raises():
    clock = clock_of([200e-12] * 60)
    with pytest.raises(MeasureError):
        counter.period_verdicts(clock, fb_of(clock, 8, 4, latency=-20e-12), 8, 7, 3)
    with pytest.raises(MeasureError):
        counter.period_verdicts(clock, fb_of(clock, 8, 4, latency=230e-12), 8, 7, 3)


def test_empty_inputs_raise():
    with pytest.raises(MeasureError):
        counter.period_verdicts([], [1e-9], 8, 7, 3)
    with pytest.raises(MeasureError):
        counter.period_verdicts(clock_of([200e-12] * 20), [], 8, 7, 3)


# ------------------------------------------------------------------------------
# Rungs, clock and worst ratio
# ------------------------------------------------------------------------------


def test_highest_pass_stops_at_the_first_failing_rung():
    frequencies = [2e9, 4e9, 8e9]
    assert counter.highest_pass(frequencies, [True] * 9) == 8e9
    assert counter.highest_pass(frequencies, [True] * 3 + [True, False, True] + [True] * 3) == 2e9
    assert counter.highest_pass(frequencies, [False] + [True] * 8) is None
    with pytest.raises(MeasureError):
        counter.highest_pass(frequencies, [True] * 8)
    with pytest.raises(MeasureError):
        counter.highest_pass([4e9, 2e9, 8e9], [True] * 9)


def test_clock_delivered_finds_the_first_lost_edge():
    periods = np.full(30, 100e-12)
    clock = clock_of(periods[:-1], start=50e-12 + 40e-12)
    assert counter.clock_delivered(periods, clock, 50e-12) == 30
    assert counter.clock_delivered(periods, np.delete(clock, 12), 50e-12) == 12
    with pytest.raises(MeasureError):
        counter.clock_delivered(periods, [], 50e-12)


def test_cycles_between_counts_sixteen():
    clock = clock_of([250e-12] * 80)
    counts = counter.cycles_between(clock, fb_of(clock, 16, 4, first=3))
    assert counts == pytest.approx([16, 16, 16])
    with pytest.raises(MeasureError):
        counter.cycles_between(clock, [clock[5]])


def test_average_power_of_a_known_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    assert counter.average_power(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert counter.average_power(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        counter.average_power(time, -current, 0.7, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        counter.average_power(time, current, 0.7, 3e-9, 5e-9)


def test_worst_ratio_in_both_orders():
    assert counter.worst({8: 9e9, 16: 7e9}) == (7e9, 16)
    assert counter.worst({8: 7e9, 16: 9e9}) == (7e9, 8)
    assert counter.worst({16: 7e9, 8: 7e9}) == (7e9, 8)
    with pytest.raises(MeasureError):
        counter.worst({})


def test_next_rungs():
    assert counter.next_rungs(5.0e9, 5.2e9) is None
    assert counter.next_rungs(counter.F_CEILING, None) is None
    rungs = counter.next_rungs(4e9, 8e9)
    assert len(rungs) == counter.FINE_RUNGS and 4e9 < min(rungs) and max(rungs) < 8e9
    assert min(counter.next_rungs(6e9, None)) > 6e9
    assert max(counter.next_rungs(None, 6e9)) < 6e9
    with pytest.raises(MeasureError):
        counter.next_rungs(None, counter.F_FLOOR)
