# ------------------------------------------------------------------------------
# test_ring.py: measurements and decks of the ring bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import ring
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


def test_control_pwl_steps_between_windows():
    segments = [(0.2, 1e-9, 2e-9), (0.35, 3e-9, 4e-9), (0.5, 5e-9, 6e-9)]
    words = [float(word) for word in ring.control_pwl(segments).split()]
    times, volts = words[0::2], words[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert volts[0] == 0.2 and volts[-1] == 0.5
    assert np.interp(1.5e-9, times, volts) == pytest.approx(0.2)
    assert np.interp(3.5e-9, times, volts) == pytest.approx(0.35)
    assert np.interp(5.5e-9, times, volts, right=volts[-1]) == pytest.approx(0.5)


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


def test_leakage_is_read_or_refused():
    assert ring.leakage_amps("x\nvctrl_leak_amps: 1.5e-09\n") == pytest.approx(1.5e-9)
    with pytest.raises(SimulationError):
        ring.leakage_amps("no operating point here")
