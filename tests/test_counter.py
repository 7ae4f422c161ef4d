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


def test_a_first_fb_edge_off_its_clock_edge_fails_every_period():
    clock = clock_of([200e-12] * 60)
    early = fb_of(clock, 8, 4, first=6)
    late = fb_of(clock, 8, 4, first=8)
    assert not counter.period_verdicts(clock, early, 8, 7, 3).any()
    assert not counter.period_verdicts(clock, late, 8, 7, 3).any()
    assert not counter.period_verdicts(clock, fb_of(clock, 8, 4, latency=-20e-12), 8, 7, 3).any()
    assert not counter.period_verdicts(clock, fb_of(clock, 8, 4, latency=230e-12), 8, 7, 3).any()


def test_no_fb_edge_fails_and_no_clock_raises():
    assert not counter.period_verdicts(clock_of([200e-12] * 20), [], 8, 7, 3).any()
    with pytest.raises(MeasureError):
        counter.period_verdicts([], [1e-9], 8, 7, 3)
    with pytest.raises(MeasureError):
        counter.period_verdicts(clock_of([200e-12] * 5), [1e-9], 8, 7, 3)


# ------------------------------------------------------------------------------
# Count that failed
# ------------------------------------------------------------------------------


def test_failed_count_of_a_counter_short_by_one():
    clock = clock_of([200e-12] * 60)
    fb = fb_of(clock, 7, 6, first=6)
    verdicts = counter.period_verdicts(clock, fb, 8, 7, 3)
    assert counter.failed_count(clock, fb, 8, 7, verdicts) == 7
    assert counter.failed_count(clock, fb_of(clock, 9, 5, first=8), 8, 7, verdicts) == 9


def test_failed_count_of_a_later_period_in_both_directions():
    clock = clock_of([200e-12] * 60)
    long = fb_of(clock, 8, 6)
    long[3:] += 200e-12
    verdicts = counter.period_verdicts(clock, long, 8, 7, 5)
    assert verdicts.tolist() == [True, True, False, False, False]
    assert counter.failed_count(clock, long, 8, 7, verdicts) == 9
    short = fb_of(clock, 8, 6)
    short[2:] -= 200e-12
    verdicts = counter.period_verdicts(clock, short, 8, 7, 5)
    assert counter.failed_count(clock, short, 8, 7, verdicts) == 7


def test_failed_count_without_an_fb_edge_and_without_a_failure():
    clock = clock_of([200e-12] * 60)
    assert counter.failed_count(clock, [], 8, 7, [False] * 3) is None
    fb = fb_of(clock, 8, 2)
    assert counter.failed_count(clock, fb, 8, 7, [True, False, False]) is None
    with pytest.raises(MeasureError):
        counter.failed_count(clock, fb_of(clock, 8, 4), 8, 7, [True] * 3)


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
    assert counter.next_rungs(None, counter.F_FLOOR) is None


# ------------------------------------------------------------------------------
# Search over a stand-in counter
# ------------------------------------------------------------------------------


def standin(divide, latency=50e-12, top=None):
    """simulate() of a counter that divides by divide(ratio) and loses every FB edge above top."""
    def simulate(ratio, periods, name, reload_start=True, hold=None):
        clock = counter.SOURCE_DELAY + 30e-12 + np.concatenate(([0.0], np.cumsum(periods)[:-1]))
        step = divide(ratio)
        first = ratio - 1 - (ratio - step)
        fb = np.array([clock[index] + latency for index in range(first, clock.size, step)])
        if top is not None:
            fb = fb[np.concatenate(([0.0], 1 / np.diff(clock)))[np.arange(first, clock.size, step)] <= top]
        return None, clock, fb
    return simulate


def test_search_of_a_right_counter_closes_under_its_top(monkeypatch):
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio, top=9.3e9))
    f_max, failure, bracket = counter.search(8)
    assert 9.3e9 / counter.RESOLUTION < f_max <= 9.3e9
    assert f_max < failure[0] <= f_max * counter.RESOLUTION * 1.0001
    assert bracket == (f_max, failure[0])


def test_search_of_a_counter_short_by_one_measures_zero(monkeypatch):
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio - 1))
    f_max, failure, _ = counter.search(8)
    assert f_max == 0
    assert failure == (pytest.approx(counter.F_FLOOR), 7)
    f_max, failure, _ = counter.search(12, guess=6e9)
    assert f_max == 0 and failure[1] == 11


def test_search_of_a_counter_long_by_one_measures_zero(monkeypatch):
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio + 1))
    assert counter.search(16)[:2] == (0.0, (pytest.approx(counter.F_FLOOR), 17))


def counted(simulate):
    """simulate() that also records the rungs of every run."""
    runs = []

    def wrapped(ratio, periods, name, reload_start=True, hold=None):
        runs.append(sorted(set(np.round(1 / np.asarray(periods), -6))))
        return simulate(ratio, periods, name, reload_start, hold)
    return wrapped, runs


def test_a_stored_bracket_closes_in_one_run(monkeypatch):
    simulate, runs = counted(standin(lambda ratio: ratio, top=9.3e9))
    monkeypatch.setattr(counter, "simulate", simulate)
    f_max, failure, bracket = counter.search(8)
    searched = len(runs)
    runs.clear()
    assert counter.search(8, start=(bracket[0] / 1e9, bracket[1] / 1e9)) == (f_max, failure, bracket)
    assert len(runs) == 1 < searched


def test_a_stored_bracket_off_either_way_is_searched_on(monkeypatch):
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio, top=9.3e9))
    for start in ((6.0, 6.2), (12.0, 12.5), (16.0, None)):
        f_max, failure, _ = counter.search(8, start=start)
        assert 9.3e9 / counter.RESOLUTION < f_max <= 9.3e9 < failure[0] <= f_max * counter.RESOLUTION * 1.0001


def test_a_wrong_counter_from_a_stored_bracket_measures_zero_in_two_runs(monkeypatch):
    simulate, runs = counted(standin(lambda ratio: ratio - 1))
    monkeypatch.setattr(counter, "simulate", simulate)
    f_max, failure, bracket = counter.search(8, start=(11.8, 12.4))
    assert f_max == 0 and failure == (pytest.approx(counter.F_FLOOR), 7) and bracket[0] == 0
    assert len(runs) == 2 and min(runs[1]) == pytest.approx(counter.F_FLOOR, rel=1e-3)


def test_a_stored_bracket_with_the_floor_checks_the_bottom_in_the_same_run(monkeypatch):
    simulate, runs = counted(standin(lambda ratio: ratio, top=9.3e9))
    monkeypatch.setattr(counter, "simulate", simulate)
    f_max, failure, bracket = counter.search(8)
    runs.clear()
    start = (bracket[0] / 1e9, bracket[1] / 1e9)
    assert counter.search(8, start=start, floor=True) == (f_max, failure, bracket)
    assert len(runs) == 1 and len(runs[0]) == 4
    assert runs[0][:2] == [pytest.approx(counter.F_FLOOR, rel=1e-3), pytest.approx(counter.F_SETTLE, rel=1e-3)]
    runs.clear()
    counter.search(8, start=(3.0, 3.1), floor=True)
    assert runs[0] == [pytest.approx(counter.F_FLOOR, rel=1e-3), pytest.approx(3.0e9, rel=1e-3),
                       pytest.approx(3.1e9, rel=1e-3)]


def test_a_wrong_counter_fails_at_the_floor_rung_of_a_stored_bracket(monkeypatch):
    simulate, runs = counted(standin(lambda ratio: ratio - 1))
    monkeypatch.setattr(counter, "simulate", simulate)
    f_max, failure, _ = counter.search(8, start=(11.8, 12.4), floor=True)
    assert f_max == 0 and failure == (pytest.approx(counter.F_FLOOR), 7) and len(runs) == 1


def test_a_counter_wrong_only_at_the_floor_is_not_passed_by_its_bracket(monkeypatch):
    right, wrong = standin(lambda ratio: ratio, top=12e9), standin(lambda ratio: ratio + 1)

    def simulate(ratio, periods, name, reload_start=True, hold=None):
        slow = 1 / np.asarray(periods).max() < counter.F_FLOOR * 1.01
        return (wrong if slow else right)(ratio, periods, name, reload_start, hold)

    monkeypatch.setattr(counter, "simulate", simulate)
    assert counter.search(8, start=(11.8, 12.3))[0] == pytest.approx(11.8e9)
    assert counter.search(8, start=(11.8, 12.3), floor=True)[0] == 0


def test_main_starts_every_ratio_from_its_stored_bracket_and_the_first_from_the_floor(monkeypatch, capsys):
    asked = []

    def search(ratio, guess=None, start=None, floor=False):
        asked.append((ratio, start, floor))
        return 11e9, (11.5e9, ratio + 1), (11e9, 11.5e9)

    monkeypatch.setattr(counter, "search", search)
    monkeypatch.setattr(counter, "stored_starts", lambda: {ratio: (11.0, 11.5) for ratio in counter.RATIOS})
    monkeypatch.setattr(counter, "power", lambda: 14e-6)
    monkeypatch.setattr(counter.spice, "print_cpu_time", lambda: None)
    monkeypatch.setattr(counter, "hold_check", lambda ratio, frequency: ({"early": (0.35, 16), "late": (0.85, 16)}, 0))
    assert counter.main() == 0
    assert asked == [(ratio, (11.0, 11.5), ratio == 8) for ratio in counter.RATIOS]
    assert "bracket 11.000000 GHz passed, 11.500000 GHz failed" in capsys.readouterr().err


def test_start_rungs_of_a_bracket_and_of_the_top():
    assert counter.start_rungs((11.8, 12.4)) == pytest.approx([11.8e9, 12.4e9])
    assert counter.start_rungs((16.0, None)) == pytest.approx([counter.F_CEILING])
    for garbled in ((12.4, 11.8), (1.0, 1.2), (20.0, None), (8.0, 8.0)):
        with pytest.raises(MeasureError):
            counter.start_rungs(garbled)


def test_stored_starts_follow_the_corner_and_crossing(monkeypatch):
    monkeypatch.setitem(counter.STARTS, ("ss", 0.665, -40.0, 1.0), {8: (13.0, 13.6)})
    monkeypatch.setitem(counter.STARTS, ("ss", 0.665, 125.0, 2.0), {8: (8.0, 8.4)})
    for name, value in (("PROCESS", "ss"), ("VDD", "0.665"), ("TEMP", "-40.0"), ("WIRE_SCALE", "1.0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert counter.stored_starts() == {8: (13.0, 13.6)}
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2.0")
    assert counter.stored_starts() == {8: (8.0, 8.4)}
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert counter.stored_starts() is None
    monkeypatch.delenv("SIGNOFF_VDD")
    assert counter.stored_starts() is None


def test_main_prints_zero_for_a_wrong_counter_and_exits_zero(monkeypatch, capsys):
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio - 1))
    monkeypatch.setattr(counter.spice, "print_cpu_time", lambda: None)
    assert counter.main() == 0
    printed = capsys.readouterr().out
    assert "f_max_ghz = 0\n" in printed
    assert "n_worst = 8\n" in printed
    assert "fail_count = 7\n" in printed
    assert "hold_first_count" not in printed


def test_main_passes_a_failed_simulation_on(monkeypatch):
    def broken(*args, **kwargs):
        raise counter.spice.SimulationError("ngspice exit code 1")
    monkeypatch.setattr(counter, "simulate", broken)
    with pytest.raises(counter.spice.SimulationError):
        counter.main()


# ------------------------------------------------------------------------------
# HOLD
# ------------------------------------------------------------------------------


def test_hold_plan_places_the_falls_at_their_phases():
    periods, pwl, falls = counter.hold_plan(16, 4e9)
    assert periods == pytest.approx(250e-12)
    times = [float(word) for word in pwl.split()[::2]]
    levels = pwl.split()[1::2]
    assert levels == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
    assert times == sorted(times)
    for (name, at), fall in zip(falls, (times[1:3], times[5:7])):
        assert sum(fall) / 2 == pytest.approx(at)
        source = at - counter.SOURCE_DELAY - counter.SOURCE_EDGE / 2 - counter.CLOCK_DELAY
        assert (source / 250e-12) % 1 == pytest.approx(counter.HOLD_PHASES[name])
    assert falls[1][1] + (16 + 1) * 250e-12 < counter.SOURCE_DELAY + periods.sum()
    with pytest.raises(MeasureError):
        counter.hold_plan(16, 0)


def hold_run(count_early=16, count_late=16, extra=()):
    clock = clock_of([250e-12] * 60)
    falls = [("early", clock[6] + 0.35 * 250e-12), ("late", clock[34] + 0.85 * 250e-12)]
    rises = [0.0, clock[26] + 125e-12]
    fb = [clock[7 + count_early] + 50e-12, clock[35 + count_late] + 50e-12, *extra]
    return clock, np.sort(fb), falls, rises


def test_hold_counts_of_a_right_release():
    clock, fb, falls, rises = hold_run()
    counts, held = counter.hold_counts(clock, fb, falls, rises)
    assert counts["early"] == (pytest.approx(0.35), 16)
    assert counts["late"] == (pytest.approx(0.85), 16)
    assert held == 0
    assert counter.hold_wrong(counts, held, 16) == []


def test_hold_counts_off_by_one_in_either_release():
    for early, late in ((15, 16), (16, 17)):
        clock, fb, falls, rises = hold_run(early, late)
        counts, held = counter.hold_counts(clock, fb, falls, rises)
        assert (counts["early"][1], counts["late"][1]) == (early, late)
        assert len(counter.hold_wrong(counts, held, 16)) == 1


def test_hold_counts_an_fb_edge_while_held():
    clock, fb, falls, rises = hold_run(extra=[clock_of([250e-12] * 60)[4] + 50e-12])
    counts, held = counter.hold_counts(clock, fb, falls, rises)
    assert held == 1 and counts["early"][1] == 16
    clock, fb, falls, rises = hold_run(extra=[clock_of([250e-12] * 60)[30] + 50e-12])
    counts, held = counter.hold_counts(clock, fb, falls, rises)
    assert held == 1
    clock, fb, falls, rises = hold_run(extra=[clock_of([250e-12] * 60)[index] + 50e-12 for index in (1, 28)])
    assert counter.hold_counts(clock, fb, falls, rises)[1] == 0


def test_hold_counts_without_fb_or_with_a_garbled_run():
    clock, fb, falls, rises = hold_run()
    counts, held = counter.hold_counts(clock, fb[:1], falls, rises)
    assert counts["late"][1] is None
    assert counter.hold_wrong(counts, held, 16) == ["the late release gave a first count of None, not 16"]
    with pytest.raises(MeasureError):
        counter.hold_counts([], fb, falls, rises)
    with pytest.raises(MeasureError):
        counter.hold_counts(clock, fb, falls, rises[:1])
    with pytest.raises(MeasureError):
        counter.hold_counts(clock, fb, [("early", clock[-1] + 1e-9)], [0.0])
    with pytest.raises(MeasureError):
        counter.hold_counts(clock, fb, [("early", clock[2] + 60e-12)], [0.0])


def right_search(ratio, guess=None, start=None, floor=False):
    return 11e9, (11.5e9, ratio + 1), (11e9, 11.5e9)


def test_main_fails_on_a_wrong_hold_count(monkeypatch, capsys):
    monkeypatch.setattr(counter, "search", right_search)
    monkeypatch.setattr(counter, "power", lambda: 14e-6)
    monkeypatch.setattr(counter.spice, "print_cpu_time", lambda: None)
    monkeypatch.setattr(counter, "hold_check", lambda ratio, frequency: ({"early": (0.35, 16), "late": (0.85, 16)}, 0))
    assert counter.main() == 0
    assert "hold_first_count_late = 16\n" in capsys.readouterr().out
    monkeypatch.setattr(counter, "hold_check", lambda ratio, frequency: ({"early": (0.35, 16), "late": (0.85, 15)}, 0))
    assert counter.main() == 1
    assert "hold_first_count_late = 15\n" in capsys.readouterr().out
    monkeypatch.setattr(counter, "hold_check", lambda ratio, frequency: ({"early": (0.35, 16), "late": (0.85, 16)}, 2))
    assert counter.main() == 1


def hold_standin(delay, count=16):
    """simulate() of a HOLD run: the clock lags the source by delay, FB follows edge e0 + count."""
    def simulate(ratio, periods, name, reload_start=True, hold=None):
        words = hold.replace("{vdd}", "0.7").split()
        time = np.array([float(word) for word in words[::2]] + [counter.SOURCE_DELAY + periods.sum()])
        volts = np.array([float(word) for word in words[1::2]] + [0.0])
        clock = counter.SOURCE_DELAY + counter.SOURCE_EDGE / 2 + delay + np.concatenate(([0.0], np.cumsum(periods)))
        falls = counter.crossings(time, volts, 0.35, "fall")
        fb = np.array([clock[np.searchsorted(clock, fall) + count] + 50e-12 for fall in falls])
        return {"time": time, "v(hold)": volts}, clock, fb
    return simulate


def test_hold_check_of_a_stand_in(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(counter, "simulate", hold_standin(counter.CLOCK_DELAY))
    counts, held = counter.hold_check(16, 4e9)
    assert counts == {"early": (pytest.approx(0.35), 16), "late": (pytest.approx(0.85), 16)}
    assert held == 0
    monkeypatch.setattr(counter, "simulate", hold_standin(counter.CLOCK_DELAY, count=15))
    assert [count for _, count in counter.hold_check(16, 4e9)[0].values()] == [15, 15]


def test_hold_check_stops_on_a_fall_outside_its_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(counter, "simulate", hold_standin(counter.CLOCK_DELAY + 50e-12))
    with pytest.raises(MeasureError):
        counter.hold_check(16, 4e9)
    monkeypatch.setattr(counter, "simulate", hold_standin(counter.CLOCK_DELAY - 50e-12))
    with pytest.raises(MeasureError):
        counter.hold_check(16, 4e9)


# ------------------------------------------------------------------------------
# Counter margin of the model bench
# ------------------------------------------------------------------------------


def test_counter_margin_of_right_short_and_silent_counters(monkeypatch):
    from pllbench import blocks

    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio, latency=40e-12))
    share, ratio, delay = blocks.counter_margin(4.4e9)
    assert (share, ratio, delay) == (pytest.approx(1.25), 8, pytest.approx(40e-12))
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio, latency=40e-12, top=5e9))
    assert blocks.counter_margin(4.4e9)[0] == pytest.approx(1.0)
    monkeypatch.setattr(counter, "simulate", standin(lambda ratio: ratio - 1))
    with pytest.raises(blocks.BlockError):
        blocks.counter_margin(4.4e9)

    def silent(ratio, periods, name, reload_start=True, hold=None):
        return None, counter.SOURCE_DELAY + 30e-12 + np.concatenate(([0.0], np.cumsum(periods)[:-1])), np.array([])
    monkeypatch.setattr(counter, "simulate", silent)
    with pytest.raises(blocks.BlockError):
        blocks.counter_margin(4.4e9)
