# ------------------------------------------------------------------------------
# test_ring.py: measurements and decks of the ring bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import ring, spice
from pllbench.measure import MeasureError
from pllbench.spice import SimulationError

VDD = 0.7


def clock(frequency, stop=5e-9, delay=0.0, points=20000):
    time = np.linspace(0, stop, points)
    return time, VDD / 2 * (1 + np.sin(2 * math.pi * frequency * (time - delay)))


def chirp(first, second, switch, stop=5e-9, points=40000):
    """A clock at first until switch, then at second, with continuous phase."""
    time = np.linspace(0, stop, points)
    phase = np.where(time < switch, first * time, first * switch + second * (time - switch))
    return time, VDD / 2 * (1 + np.sin(2 * math.pi * phase))


# ------------------------------------------------------------------------------
# Frequency, start and phase
# ------------------------------------------------------------------------------

def test_window_frequency_reads_a_steady_clock():
    time, volts = clock(3.0e9)
    assert ring.window_frequency(time, volts, VDD / 2, 1e-9, 4e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_window_frequency_keeps_to_its_window():
    time, volts = chirp(2.0e9, 4.0e9, 2.5e-9)
    assert ring.window_frequency(time, volts, VDD / 2, 0.0, 2.4e-9) == pytest.approx(2.0e9, rel=2e-3)
    assert ring.window_frequency(time, volts, VDD / 2, 2.6e-9, 5e-9) == pytest.approx(4.0e9, rel=2e-3)


def test_window_frequency_fails_without_oscillation():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(MeasureError):
        ring.window_frequency(time, np.full_like(time, VDD), VDD / 2, 0.0, 5e-9)


def test_window_frequency_fails_on_short_or_empty_windows():
    time, volts = clock(1.0e9)
    with pytest.raises(MeasureError):
        ring.window_frequency(time, volts, VDD / 2, 0.0, 1.5e-9)
    with pytest.raises(MeasureError):
        ring.window_frequency(time, volts, VDD / 2, 3e-9, 2e-9)
    with pytest.raises(MeasureError):
        ring.window_frequency(time[:-1], volts, VDD / 2, 0.0, 5e-9)


def test_start_delay_finds_the_first_fall():
    time = np.linspace(0, 3e-9, 3001)
    volts = np.where(time < 1.2e-9, VDD, 0.0)
    assert ring.start_delay(time, volts, VDD / 2, 0.2e-9, 3e-9) == pytest.approx(1.0e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        ring.start_delay(time, np.full_like(time, VDD), VDD / 2, 0.2e-9, 3e-9)


def test_phase_lag_tells_a_quarter_from_three_quarters():
    period = 1 / 2.5e9
    time, lead = clock(2.5e9)
    _, lag = clock(2.5e9, delay=period / 4)
    assert ring.phase_lag(time, lead, lag, VDD / 2, 0.5e-9, 5e-9) == pytest.approx(0.25, abs=0.005)
    assert ring.phase_lag(time, lag, lead, VDD / 2, 0.5e-9, 5e-9) == pytest.approx(0.75, abs=0.005)


def test_phase_lag_needs_edges():
    time = np.linspace(0, 5e-9, 1000)
    flat = np.zeros_like(time)
    _, lead = clock(2.5e9)
    with pytest.raises(MeasureError):
        ring.phase_lag(time, lead[:1000], flat, VDD / 2, 0, 5e-9)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = -2e-3 * (1 + np.sin(2 * math.pi * 4e9 * time))
    assert ring.mean_power(time, current, VDD, 0, 1e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_mean_power_fails_on_a_sinking_supply_or_no_samples():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        ring.mean_power(time, np.full_like(time, 1e-3), VDD, 0, 1e-9)
    with pytest.raises(MeasureError):
        ring.mean_power(time, np.full_like(time, -1e-3), VDD, 2e-9, 3e-9)


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

def test_overlap_min_finds_the_worst_pair_in_either_place():
    bottom = [1.0, 1.2, 1.5]
    top = [1.3, 1.56, 1.9]
    # pairs: (1.3 - 1.2) / 1.2 = 8.33 %, (1.56 - 1.5) / 1.5 = 4 %
    assert ring.overlap_min_pct(bottom, top) == pytest.approx(4.0, abs=1e-9)
    bottom = [1.0, 1.25, 1.5]
    top = [1.3, 1.8, 1.9]
    # pairs: 4 %, 20 %
    assert ring.overlap_min_pct(bottom, top) == pytest.approx(4.0, abs=1e-9)


def test_overlap_min_is_negative_for_a_gap():
    assert ring.overlap_min_pct([1.0, 1.5], [1.2, 1.8]) == pytest.approx(-20.0, abs=1e-9)


def test_overlap_min_rejects_garbled_bands():
    with pytest.raises(MeasureError):
        ring.overlap_min_pct([1.0], [1.2])
    with pytest.raises(MeasureError):
        ring.overlap_min_pct([1.0, 1.5], [1.2])
    with pytest.raises(MeasureError):
        ring.overlap_min_pct([1.0, 1.5], [0.9, 1.8])


def test_band_step_max_in_either_place():
    assert ring.band_step_max_pct([1.0, 1.1, 1.3]) == pytest.approx(100 * 0.2 / 1.1, abs=1e-9)
    assert ring.band_step_max_pct([1.0, 1.2, 1.3]) == pytest.approx(20.0, abs=1e-9)


def test_band_step_rejects_a_band_out_of_order():
    with pytest.raises(MeasureError):
        ring.band_step_max_pct([1.0, 1.3, 1.2])
    with pytest.raises(MeasureError):
        ring.band_step_max_pct([1.0])


def test_half_window_reach_takes_the_shorter_side():
    # down 10 %, up 20 % in band 0; down 15 %, up 12 % in band 1
    bottom, mid, top = [0.9, 1.7], [1.0, 2.0], [1.2, 2.24]
    assert ring.half_window_reach_pct(bottom, mid, top) == pytest.approx(10.0, abs=1e-9)
    bottom, mid, top = [0.85, 1.8], [1.0, 2.0], [1.12, 2.4]
    assert ring.half_window_reach_pct(bottom, mid, top) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasureError):
        ring.half_window_reach_pct([0.9], [1.0, 2.0], [1.1, 2.2])


def test_nearest_band_and_kvco():
    assert ring.nearest_band([3.0e9, 3.7e9, 4.4e9, 5.0e9]) == 1
    assert ring.nearest_band([3.0e9, 3.5e9, 4.1e9, 5.0e9]) == 2
    assert ring.kvco_ghz_per_v(3.9e9, 4.1e9, 0.05) == pytest.approx(4.0)
    assert ring.kvco_ghz_per_v(4.1e9, 3.9e9, 0.05) == pytest.approx(-4.0)
    with pytest.raises(MeasureError):
        ring.kvco_ghz_per_v(3.9e9, 4.1e9, 0.0)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_plan_orders_the_windows():
    segments, stop, step = ring.plan(0, (0.2, 0.35, 0.5))
    assert [volts for volts, _, _ in segments] == [0.2, 0.35, 0.5]
    for (_, start, end), following in zip(segments, segments[1:] + [(None, stop, stop)]):
        assert start < end <= following[1]
    assert step < ring.slow_period(0) / 50
    assert ring.slow_period(0) > ring.slow_period(15)


def test_plan_lead_moves_every_window_later():
    plain, plain_stop, _ = ring.plan(13, (0.3, 0.4))
    later, later_stop, _ = ring.plan(13, (0.3, 0.4), lead=5e-9)
    for (_, start, end), (_, moved_start, moved_end) in zip(plain, later):
        assert moved_start - start == pytest.approx(5e-9) and moved_end - end == pytest.approx(5e-9)
    assert later_stop - plain_stop == pytest.approx(5e-9)


def test_plan_caps_the_step_of_a_slow_band():
    _, _, step = ring.plan(0, (0.35,), speed=0.1)
    assert step == ring.MAX_STEP
    _, _, step = ring.plan(15, (0.35,), speed=1.8)
    assert step == pytest.approx(ring.slow_period(15, 1.8) / ring.POINTS_A_CYCLE)


def test_plan_sizes_each_window_from_its_own_period():
    plain, plain_stop, plain_step = ring.plan(15, (0.2, 0.35, 0.5))
    sized, sized_stop, sized_step = ring.plan(15, (0.2, 0.35, 0.5), window_periods=(None, 1e-9, 0.5e-9))
    assert sized_step == plain_step and sized[0] == plain[0]
    lengths = [end - start for _, start, end in sized]
    assert lengths[1] == pytest.approx(ring.MEASURE_CYCLES * 1e-9)
    assert lengths[2] == pytest.approx(ring.MEASURE_CYCLES * 0.5e-9)
    assert sized[1][1] - plain[0][2] == pytest.approx(ring.CTRL_EDGE + ring.SETTLE_CYCLES * 1e-9)
    assert sized_stop - sized[2][2] == pytest.approx(ring.CTRL_EDGE)


def test_plan_refuses_garbled_window_periods():
    for periods in ((1e-9,), (1e-9, 0.0), (1e-9, -1e-9), (None, None, None)):
        with pytest.raises(MeasureError):
            ring.plan(15, (0.2, 0.35), window_periods=periods)


def test_a_second_run_is_planned_from_its_speed_alone(monkeypatch):
    asked = []

    def simulate(band, levels, vdd, folder, speed, window_periods=None, **_):
        asked.append(window_periods)
        segments, _, _ = ring.plan(band, levels, speed, window_periods=window_periods)
        time = np.linspace(0, segments[-1][2], 4000)
        return {"time": time, "v(ck0)": np.full_like(time, VDD)}, segments, ""

    monkeypatch.setattr(ring, "simulate", simulate)
    with pytest.raises(ring.BenchError):
        ring.band_frequencies(15, (0.2, 0.35), VDD, None, 1.0, window_periods=(2e-9, 2e-9))
    assert asked == [(2e-9, 2e-9), None]


def control_at(expression, time):
    return eval(expression.replace("tanh", "np.tanh").replace("time", repr(time)), {"np": np})


def test_control_source_steps_between_windows():
    segments = [(0.2, 1e-9, 2e-9), (0.35, 3e-9, 4e-9), (0.5, 5e-9, 6e-9)]
    expression = ring.control_source(segments)
    assert control_at(expression, 0.0) == pytest.approx(0.2, abs=1e-6)
    assert control_at(expression, 1.5e-9) == pytest.approx(0.2, abs=1e-6)
    assert control_at(expression, 3.5e-9) == pytest.approx(0.35, abs=1e-6)
    assert control_at(expression, 5.5e-9) == pytest.approx(0.5, abs=1e-6)
    falling = [(0.5, 1e-9, 2e-9), (0.35, 3e-9, 4e-9), (0.2, 5e-9, 6e-9)]
    expression = ring.control_source(falling)
    assert control_at(expression, 1.5e-9) == pytest.approx(0.5, abs=1e-6)
    assert control_at(expression, 3.5e-9) == pytest.approx(0.35, abs=1e-6)
    assert control_at(expression, 5.5e-9) == pytest.approx(0.2, abs=1e-6)


def test_a_single_window_holds_one_level():
    assert control_at(ring.control_source([(0.35, 1e-9, 2e-9)]), 1.5e-9) == pytest.approx(0.35)


def test_deck_sets_the_band_code_and_the_latched_state():
    segments, stop, step = ring.plan(5, (0.2, 0.35, 0.5))
    text = ring.deck("band05", 5, segments, stop, step, VDD)
    sources = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line[:3] in ("Vb0", "Vb1", "Vb2", "Vb3")}
    assert sources == {"Vb0": VDD, "Vb1": 0.0, "Vb2": VDD, "Vb3": 0.0}
    initial = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert f"v(PH0)={VDD:.4f}" in initial and f"v(PH180)={VDD:.4f}" in initial
    assert "v(xvco.S1P)=0.0000" in initial and "v(xvco.S1N)=0.0000" in initial
    assert f"v(PH90)={VDD:.4f}" in initial and "v(xvco.S3N)=0.0000" in initial
    assert "{vdd}" in text and "wire_scale" in text
    assert "Bctrl vcb 0 V = " in text and "Vctrl vcs vcb 0" in text and "PWL" not in text.split("Ven")[0]


def test_leakage_is_read_or_refused():
    assert ring.leakage_amps("x\nvctrl_leak_amps: 1.5e-09\n") == pytest.approx(1.5e-9)
    with pytest.raises(SimulationError):
        ring.leakage_amps("no operating point here")


# ------------------------------------------------------------------------------
# Drift over temperature
# ------------------------------------------------------------------------------

def test_drift_takes_the_worst_band_in_either_direction():
    # band 0 moves 10 %, band 15 moves 2.5 %
    assert ring.drift_pct({0: 1.10e9, 15: 4.0e9}, {0: 1.00e9, 15: 4.1e9}) == pytest.approx(10.0)
    assert ring.drift_pct({0: 1.00e9, 15: 4.1e9}, {0: 1.10e9, 15: 4.0e9}) == pytest.approx(10.0)
    assert ring.drift_pct({0: 1.0e9, 9: 4.0e9}, {0: 1.02e9, 9: 4.4e9}) == pytest.approx(10.0)


def test_drift_rejects_unmatched_or_missing_bands():
    with pytest.raises(MeasureError):
        ring.drift_pct({0: 1e9, 15: 4e9}, {0: 1e9})
    with pytest.raises(MeasureError):
        ring.drift_pct({}, {})
    with pytest.raises(MeasureError):
        ring.drift_pct({0: 0.0}, {0: 1e9})


GATE_LOG = "slow_gate_dc = 2.942786601645e-01\nslow_gate_start = 2.942788648334e-01\n"


def test_drift_frequencies_read_the_corner_end_from_its_table(monkeypatch):
    asked = []

    def fake(band, levels, vdd, folder, speed, name=None, options="", lead=0.0, window_periods=None):
        asked.append((band, name, options))
        scale = 1.05 if "-40" in options else 0.95
        return ({round(volts, 4): 1e9 * (band + 1) * scale * (1 + volts) for volts in levels}, None, None, None,
                GATE_LOG)

    monkeypatch.setattr(ring, "band_frequencies", fake)
    own = {band: {0.2: 0.9e9 * (band + 1), 0.35: 1e9 * (band + 1), 0.5: 1.1e9 * (band + 1)} for band in (0, 9, 15)}
    levels = {0: (0.35,), 9: (0.2, 0.35, 0.5), 15: (0.35,)}
    found, gates = ring.drift_frequencies(levels, VDD, None, 1.0, own, temperature=125)
    assert found[125] == {0: {0.35: 1e9}, 9: own[9], 15: {0.35: 16e9}}
    assert found[-40][9] == {0.2: pytest.approx(12.6e9), 0.35: pytest.approx(14.175e9), 0.5: pytest.approx(15.75e9)}
    assert found[-40][0] == {0.35: pytest.approx(1.4175e9)}
    assert [options for _, _, options in asked] == [".temp -40"] * 3
    assert len({name for _, name, _ in asked}) == 3
    assert gates == [pytest.approx(2.046689e-4, rel=1e-4)] * 3
    asked.clear()
    found, gates = ring.drift_frequencies({0: (0.35,), 15: (0.35,)}, VDD, None, 1.0, own, temperature=25)
    assert sorted(options for _, _, options in asked) == [".temp -40"] * 2 + [".temp 125"] * 2
    assert len(gates) == 4
    asked.clear()
    found, _ = ring.drift_frequencies({9: (0.35,)}, VDD, None, 1.0, own, temperature=125, ends=(ring.GAIN_TEMP,))
    assert [options for _, _, options in asked] == [".temp 25"]
    assert found[25][9] == {0.35: pytest.approx(9.5e9 * 1.35)}


def test_drift_frequencies_pass_each_band_its_own_window_periods(monkeypatch):
    asked = {}

    def fake(band, levels, vdd, folder, speed, name=None, options="", lead=0.0, window_periods=None):
        asked[(band, options)] = window_periods
        return {round(volts, 4): 1e9 for volts in levels}, None, None, None, GATE_LOG

    monkeypatch.setattr(ring, "band_frequencies", fake)
    own = {band: {0.35: 1e9} for band in (0, 9)}
    ring.drift_frequencies({0: (0.35,), 9: (0.35,)}, VDD, None, 1.0, own, temperature=125, sizes={9: [4e-10]})
    assert asked == {(0, ".temp -40"): None, (9, ".temp -40"): [4e-10]}


def test_drift_window_periods_size_the_first_window_for_the_slower_end():
    planned = ring.slow_period(15, 1.0)
    slow = 0.9 / planned
    periods = ring.drift_window_periods(15, 1.0, slow, 5)
    assert periods[0] == pytest.approx(1 / (ring.DRIFT_SHARE * slow)) and periods[1:] == [None] * 4
    assert ring.MEASURE_CYCLES * periods[0] * slow * 0.96 >= 3
    assert ring.drift_window_periods(15, 1.0, 2 / planned, 3) == [pytest.approx(planned), None, None]
    for bottom, count in ((0.0, 5), (-1e9, 5), (3e9, 0)):
        with pytest.raises(MeasureError):
            ring.drift_window_periods(15, 1.0, bottom, count)


def test_drift_frequencies_fail_on_a_run_without_the_slow_gate(monkeypatch):
    def silent(band, levels, vdd, folder, speed, name=None, options="", lead=0.0, window_periods=None):
        return {0.35: 1e9}, None, None, None, ""

    monkeypatch.setattr(ring, "band_frequencies", silent)
    with pytest.raises(SimulationError):
        ring.drift_frequencies({0: (0.35,)}, VDD, None, 1.0, {0: {0.35: 1e9}}, temperature=25)


def test_drifts_at_levels_read_each_voltage():
    # 10 % at 0.2 V (cold faster), 2 % at 0.35 V, 5 % at 0.5 V (hot faster)
    cold = {0.2: 1.10e9, 0.35: 2.04e9, 0.5: 3.0e9}
    hot = {0.2: 1.00e9, 0.35: 2.00e9, 0.5: 3.15e9}
    assert ring.drifts_at_levels_pct(cold, hot, (0.2, 0.35, 0.5)) == [pytest.approx(10.0), pytest.approx(2.0),
                                                                      pytest.approx(5.0)]
    assert ring.drifts_at_levels_pct(hot, cold, (0.5, 0.2)) == [pytest.approx(5.0), pytest.approx(10.0)]


def test_drifts_at_levels_refuse_a_missing_level():
    with pytest.raises(MeasureError):
        ring.drifts_at_levels_pct({0.2: 1e9}, {0.2: 1e9, 0.5: 2e9}, (0.5,))
    with pytest.raises(MeasureError):
        ring.drifts_at_levels_pct({0.2: 0.0}, {0.2: 1e9}, (0.2,))


# ------------------------------------------------------------------------------
# Half-window reaches, slopes against the secant, gain at a fixed frequency
# ------------------------------------------------------------------------------

def test_half_window_reaches_are_ratios_with_their_bands():
    # band 0: 1.0 / 0.8 - 1 = 25 % down, 1.1 / 1.0 - 1 = 10 % up; band 1: 2.0 / 1.8 - 1 = 11.1 %, 2.6 / 2.0 - 1 = 30 %
    bottom, mid, top = [0.8, 1.8], [1.0, 2.0], [1.1, 2.6]
    (low, low_band), (high, high_band) = ring.half_window_reaches_pct(bottom, mid, top)
    assert low == pytest.approx(100 / 9) and low_band == 1
    assert high == pytest.approx(10.0) and high_band == 0
    (low, low_band), (high, high_band) = ring.half_window_reaches_pct(bottom[::-1], mid[::-1], top[::-1])
    assert low == pytest.approx(100 / 9) and low_band == 0
    assert high == pytest.approx(10.0) and high_band == 1


def test_half_window_reaches_refuse_garbled_bands():
    with pytest.raises(MeasureError):
        ring.half_window_reaches_pct([0.9], [1.0, 2.0], [1.1, 2.2])
    with pytest.raises(MeasureError):
        ring.half_window_reaches_pct([0.0], [1.0], [1.1])
    with pytest.raises(MeasureError):
        ring.half_window_reaches_pct([], [], [])


def curve(slope, bend, mid=0.35, centre=4.0e9):
    """f = centre + slope (v - mid) + bend (v - mid)^2, at the fine levels."""
    return {round(volts, 4): centre + slope * (volts - mid) + bend * (volts - mid) ** 2 for volts in ring.fine_levels(mid)}


def test_slope_errors_of_a_straight_line_are_zero():
    low, high = ring.slope_errors_pct(curve(7e9, 0.0), 0.35)
    assert low == pytest.approx(0.0, abs=1e-9) and high == pytest.approx(0.0, abs=1e-9)


def test_slope_errors_of_a_bent_curve():
    # slope 7 GHz/V + 2 * 35 GHz/V^2 * (v - mid): at -50 mV 3.5 GHz/V, at +50 mV 10.5 GHz/V, secant 7 GHz/V
    low, high = ring.slope_errors_pct(curve(7e9, 35e9), 0.35)
    assert low == pytest.approx(-50.0) and high == pytest.approx(50.0)
    # a curve that flattens at the top: +4 % at the bottom, -4 % at the top
    low, high = ring.slope_errors_pct(curve(5e9, -2e9, mid=0.3325), 0.3325)
    assert low == pytest.approx(4.0) and high == pytest.approx(-4.0)


def test_slope_errors_refuse_missing_or_falling_points():
    found = curve(7e9, 0.0)
    del found[round(0.35 - ring.KVCO_STEP, 4)]
    with pytest.raises(MeasureError):
        ring.slope_errors_pct(found, 0.35)
    with pytest.raises(MeasureError):
        ring.slope_errors_pct(curve(-7e9, 0.0), 0.35)
    with pytest.raises(MeasureError):
        ring.slope_errors_pct(curve(7e9, 0.0), 0.35, offset=0.08)


def test_largest_magnitude_in_either_order_keeps_its_sign():
    assert ring.largest_magnitude([-3.0, 4.0]) == 4.0
    assert ring.largest_magnitude([4.0, -3.0]) == 4.0
    assert ring.largest_magnitude([-6.0, 4.0]) == -6.0
    assert ring.largest_magnitude([4.0, -6.0]) == -6.0
    with pytest.raises(MeasureError):
        ring.largest_magnitude([])
    with pytest.raises(MeasureError):
        ring.largest_magnitude([1.0, float("nan")])


def test_gain_at_frequency_of_a_line_and_a_bent_curve():
    levels = (0.2, 0.325, 0.35, 0.375, 0.5)
    line = {volts: 4.0e9 + 6e9 * (volts - 0.35) for volts in levels}
    volts, gain = ring.gain_at_frequency(line, 4.06e9)
    assert volts == pytest.approx(0.36) and gain == pytest.approx(6e9)
    bent = {volts: 4.0e9 + 6e9 * (volts - 0.35) + 20e9 * (volts - 0.35) ** 2 for volts in levels}
    # 4.0e9 + 6e9 x + 20e9 x^2 = 3.96e9 at x = -0.00742..., slope 6e9 + 40e9 x
    x = (-6e9 + math.sqrt(36e18 - 4 * 20e9 * 0.04e9)) / (2 * 20e9)
    volts, gain = ring.gain_at_frequency(bent, 3.96e9)
    assert volts == pytest.approx(0.35 + x) and gain == pytest.approx(6e9 + 40e9 * x)
    assert ring.gain_at_frequency(dict(reversed(list(bent.items()))), 3.96e9)[1] == pytest.approx(gain)


def test_gain_at_frequency_refuses_a_target_outside_or_a_falling_curve():
    levels = (0.2, 0.35, 0.5)
    line = {volts: 4.0e9 + 6e9 * (volts - 0.35) for volts in levels}
    with pytest.raises(MeasureError):
        ring.gain_at_frequency(line, 5.0e9)
    with pytest.raises(MeasureError):
        ring.gain_at_frequency({0.2: 4.1e9, 0.35: 4.0e9, 0.5: 4.2e9}, 4.05e9)
    with pytest.raises(MeasureError):
        ring.gain_at_frequency({0.2: 3.9e9, 0.5: 4.2e9}, 4.0e9)


# ------------------------------------------------------------------------------
# Slow gate at the start
# ------------------------------------------------------------------------------

def test_slow_gate_start_is_read_from_the_log():
    assert spice.slow_gate_start_mv(GATE_LOG) == pytest.approx(2.046689e-4, rel=1e-4)
    swapped = "slow_gate_start = 0.300\nslow_gate_dc = 0.3025\n"
    assert spice.slow_gate_start_mv(swapped) == pytest.approx(-2.5)


def test_slow_gate_start_refuses_a_missing_twice_or_garbled_value():
    with pytest.raises(SimulationError):
        spice.slow_gate_start_mv("slow_gate_dc = 0.3\n")
    with pytest.raises(SimulationError):
        spice.slow_gate_start_mv(GATE_LOG + GATE_LOG)
    with pytest.raises(SimulationError):
        spice.slow_gate_start_mv("slow_gate_dc = 0.3\nslow_gate_start = 0.3x\n")
    with pytest.raises(SimulationError):
        spice.slow_gate_start_mv("slow_gate_dc = nan\nslow_gate_start = 0.3\n")


def test_operating_point_deck_raises_the_tail_enable_alone():
    segments, stop, step = ring.plan(5, (0.2, 0.35))
    transient = ring.deck("band05", 5, segments, stop, step, VDD, leakage=True).splitlines()
    point = ring.deck("band05", 5, segments, stop, step, VDD, operating_point=True).splitlines()
    control = transient[transient.index(".control"):]
    tran = next(index for index, line in enumerate(control) if line.startswith("tran"))
    assert "let slow_gate_start = v(xtail.NG)[0]" in control[tran:]
    assert not any("slow_gate_dc" in line for line in transient)
    assert "xtail vddr 0 EN 0 VCTRL VGM pll_tail" in transient
    assert "xtail vddr 0 ENT 0 VCTRL VGM pll_tail" in point and "Vtail_en ENT 0 {vdd}" in point
    assert "xvco vddr 0 EN VGM B0 B1 B2 B3 PH0 PH90 PH180 PH270 pll_vco" in point
    ending = point[point.index(".control"):]
    assert [line for line in ending if line.startswith("tran")] == ["tran 1p 2p"]
    assert "let slow_gate_dc = v(xtail.NG)[0]" in ending and not any("wrdata" in line for line in ending)
    circuit = [line for line in transient[:transient.index(".control")] if not line.startswith("xtail")]
    changed = [line for line in point[:point.index(".control")] if not line.startswith("xtail")]
    assert [line for line in changed if line not in circuit] == ["* the tail's enable alone held high",
                                                                  "Vtail_en ENT 0 {vdd}"]


def test_simulate_runs_one_operating_point_for_each_set_of_options(monkeypatch, tmp_path):
    decks = []

    def run(body, name, folder=None, timeout_s=1800):
        decks.append((name, body))
        if not name.endswith("_op"):
            (tmp_path / f"{name}.dat").write_text("time v(ck0)\n0 0\n1e-9 0.7\n")
            return "slow_gate_start = 0.2925\n"
        return "slow_gate_dc = 0.2940\n"

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring, "OPERATING_POINTS", {})
    _, _, text = ring.simulate(5, (0.35,), VDD, tmp_path, 1.0, options=".temp -40", start=".ic v(xtail.NG)=0.29")
    assert [name for name, _ in decks] == ["band05", "band05_op"]
    assert decks[0][1].endswith(".temp -40\n.ic v(xtail.NG)=0.29")
    assert decks[1][1].endswith(".temp -40") and "v(xtail.NG)=0.29" not in decks[1][1]
    assert spice.slow_gate_start_mv(text) == pytest.approx(-1.5)
    ring.simulate(9, (0.2, 0.5), VDD, tmp_path, 1.0, options=".temp -40")
    ring.simulate(9, (0.2, 0.5), VDD, tmp_path, 1.0, options=".temp 125")
    assert [name for name, _ in decks] == ["band05", "band05_op", "band09", "band09", "band09_op"]


# ------------------------------------------------------------------------------
# Windows of a slow band
# ------------------------------------------------------------------------------

def test_slowest_cycle_of_a_chirp():
    time, volts = chirp(2.0e9, 1.0e9, 2.5e-9, stop=6e-9)
    assert ring.slowest_cycle(time, volts, VDD / 2, 0.0) == pytest.approx(1.0e-9, rel=2e-3)
    assert ring.slowest_cycle(time, volts, VDD / 2, 5.5e-9) is None


def test_stretched_speed_fits_the_cycle_seen():
    expected = ring.slow_period(0, 1.8)
    assert ring.stretched_speed(0, 1.8, 2 * expected) == pytest.approx(1.8 / 2 * ring.STRETCH)
    assert ring.stretched_speed(0, 1.8, expected / 2) == pytest.approx(1.8 * ring.STRETCH)
    assert ring.stretched_speed(0, 1.8, None) == pytest.approx(0.9)


def fake_ring(frequencies, started=True):
    """run(speed) of a ring at the given frequency for each control level, laid on the plan of that speed."""
    calls = []

    def run(speed):
        calls.append(speed)
        levels = list(frequencies)
        segments, stop, step = ring.plan(5, levels, speed)
        time = np.arange(0.0, stop, step / 4)
        rate = np.full_like(time, frequencies[levels[0]])
        for (volts, _, end), following in zip(segments, segments[1:]):
            rate[time > end] = frequencies[following[0]]
        begin = ring.EN_START + 0.2e-9
        phase = np.cumsum(np.where(time > begin, rate, 0.0)) * (step / 4)
        clock = VDD / 2 * (1 + np.cos(2 * math.pi * phase)) if started else np.full_like(time, VDD)
        return {"time": time, "v(ck0)": clock}, segments, "log"

    return run, calls


def test_a_band_inside_its_windows_is_run_once():
    run, calls = fake_ring({0.2: 3.0e9, 0.35: 3.6e9, 0.5: 4.2e9})
    found, delay, *_ = ring.measure_band(5, (0.2, 0.35, 0.5), VDD, 1.0, run)
    assert calls == [1.0]
    assert found == {0.2: pytest.approx(3.0e9, rel=2e-3), 0.35: pytest.approx(3.6e9, rel=2e-3),
                     0.5: pytest.approx(4.2e9, rel=2e-3)}
    assert 0 < delay < 0.5e-9


def test_a_band_slower_than_its_windows_is_measured_on_a_second_run():
    expected = 1 / ring.slow_period(5, 1.8)
    levels = {0.5: 0.45 * expected, 0.35: 0.4 * expected, 0.2: 0.35 * expected}
    run, calls = fake_ring(levels)
    found, *_ = ring.measure_band(5, tuple(levels), VDD, 1.8, run)
    assert len(calls) == 2 and calls[1] < calls[0] * 0.5
    assert found == {volts: pytest.approx(frequency, rel=3e-3) for volts, frequency in levels.items()}


def test_window_span_of_a_clock():
    time, volts = clock(2.0e9)
    low, high = ring.window_span(time, volts, 1e-9, 3e-9)
    assert low == pytest.approx(0.0, abs=1e-4) and high == pytest.approx(VDD, abs=1e-4)
    assert ring.window_span(time, np.where(time < 2e-9, volts, 0.5), 2.1e-9, 4e-9) == (0.5, 0.5)


def test_window_span_refuses_empty_or_garbled_input():
    time, volts = clock(2.0e9)
    with pytest.raises(MeasureError):
        ring.window_span(time, volts, 3e-9, 2e-9)
    with pytest.raises(MeasureError):
        ring.window_span(time, volts, 6e-9, 7e-9)
    with pytest.raises(MeasureError):
        ring.window_span(time[:-1], volts, 0.0, 5e-9)


def test_a_short_window_names_the_ring_node_span():
    run, calls = fake_ring({0.2: 3.0e9, 0.35: 3.6e9})
    waves, segments, _ = run(1.0)
    waves["v(ph0)"] = 0.357 + (waves["v(ck0)"] / VDD) * (0.731 - 0.357)
    waves["v(ck0)"] = np.where(waves["time"] > segments[0][1], VDD, waves["v(ck0)"])
    with pytest.raises(ring.BenchError, match=r"VCTRL at 0\.200 V.*PH0 spans 0\.357 to 0\.731 V"):
        ring.read_band(5, (0.2, 0.35), VDD, waves, segments, 1.0)


def test_deck_records_the_ring_node():
    segments, stop, step = ring.plan(5, (0.2, 0.35))
    record = next(line for line in ring.deck("band05", 5, segments, stop, step, VDD).splitlines() if line.startswith("wrdata"))
    assert record.split()[2:] == ["v(CK0)", "v(CK90)", "i(Vring)", "v(PH0)", "v(VGM)"]


def test_a_ring_that_never_starts_fails_after_two_runs():
    run, calls = fake_ring({0.2: 3.0e9, 0.35: 3.6e9}, started=False)
    with pytest.raises(ring.BenchError):
        ring.measure_band(5, (0.2, 0.35), VDD, 1.0, run)
    assert calls == [1.0, 0.5]
