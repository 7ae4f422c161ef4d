# ------------------------------------------------------------------------------
# test_impulse.py: edges, kicks and impulse sensitivity arithmetic
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import impulse
from pllbench.measure import MeasureError, crossings

VDD = 0.7
PERIOD = 250e-12



def ring_wave(period=PERIOD, stop=5e-9, step=1.25e-12, delay=0.0):
    """A skewed clock with sharp edges whose crossings of VDD/2 fall exactly at delay + k period / 2."""
    time = np.arange(0, stop, step)
    angle = 2 * math.pi * (time - delay) / period
    return time, VDD / 2 * (1 + np.tanh(4 * np.sin(angle + 0.5 * np.sin(angle))))


# ------------------------------------------------------------------------------
# Edges and kicks
# ------------------------------------------------------------------------------

def test_fine_crossings_are_exact_to_a_femtosecond_at_200_points_a_cycle():
    time, volts = ring_wave(delay=0.6e-12)
    rising = impulse.fine_crossings(time, volts, VDD / 2, "rise")
    falling = impulse.fine_crossings(time, volts, VDD / 2, "fall")
    expected = 0.6e-12 + PERIOD * np.arange(rising.size)
    error = np.max(np.abs(rising - expected)[1:])
    assert error < 0.02e-15
    assert np.max(np.abs(falling - (expected[:falling.size] + PERIOD / 2))) < 0.02e-15
    # the first crossing has no sample before it and stays a straight-line one
    assert np.max(np.abs(crossings(time, volts, VDD / 2, "rise") - expected)[1:]) > 10 * error


def test_fine_crossings_refuse_garbled_samples():
    time, volts = ring_wave()
    with pytest.raises(MeasureError):
        impulse.fine_crossings(time[:-1], volts, VDD / 2)
    broken = volts.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        impulse.fine_crossings(time, broken, VDD / 2)
    with pytest.raises(MeasureError):
        impulse.fine_crossings(time, volts, VDD / 2, "both")


def test_edge_departures_pair_edges_in_order():
    reference = 1e-9 + PERIOD * np.arange(40)
    kicked = reference + np.where(reference > 5e-9, 300e-15, 0.0)
    times, departures = impulse.edge_departures(reference, kicked, 0.5e-9)
    assert departures[times < 5e-9] == pytest.approx(0.0, abs=1e-20)
    assert departures[times > 5.1e-9] == pytest.approx(300e-15, rel=1e-9)


def test_edge_departures_fail_on_a_lost_edge_or_a_drift_past_half_a_period():
    reference = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(MeasureError):
        impulse.edge_departures(reference, np.delete(reference, [10, 11]), 0.5e-9)
    with pytest.raises(MeasureError):
        impulse.edge_departures(reference, reference + 0.6 * PERIOD, 0.5e-9)


def train_of_edges(kicks, shifts, decay=0.0, stop=12e-9):
    """Eight edges a period; each kick moves later edges by its shift, plus a remainder that decays."""
    times = np.arange(0.3e-9, stop, PERIOD / 8)
    departures = np.zeros_like(times)
    for kick, shift in zip(kicks, shifts):
        later = times > kick
        departures[later] += shift * (1 + decay * np.exp(-(times[later] - kick) / (0.5 * PERIOD)))
    return times, departures


def test_kick_shifts_recover_each_kick_in_both_signs():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD
    shifts = np.array([300, -200, 150, -400, 50, 0, -20, 700]) * 1e-15
    times, departures = train_of_edges(kicks, shifts)
    assert impulse.kick_shifts(times, departures, kicks, PERIOD) == pytest.approx(shifts, abs=1e-20)


def test_kick_shifts_wait_for_the_remainder_to_settle():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD
    shifts = np.full(8, 500e-15)
    times, departures = train_of_edges(kicks, shifts, decay=1.0)
    measured = impulse.kick_shifts(times, departures, kicks, PERIOD)
    assert measured == pytest.approx(shifts, rel=0.02)


def test_kick_shifts_refuse_unordered_kicks_and_empty_windows():
    kicks = 1e-9 + np.arange(4) * 2.1 * PERIOD
    times, departures = train_of_edges(kicks, np.zeros(4))
    with pytest.raises(MeasureError):
        impulse.kick_shifts(times, departures, kicks[::-1], PERIOD)
    with pytest.raises(MeasureError):
        impulse.kick_shifts(times, departures, 1e-9 + np.arange(4) * 1.1 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        impulse.kick_shifts(times[:10], departures[:10], kicks, PERIOD)
    with pytest.raises(MeasureError):
        impulse.kick_shifts(times, departures[:-1], kicks, PERIOD)


def test_kick_charges_integrate_each_gaussian_with_its_sign():
    time = np.arange(0, 3e-9, 0.5e-12)
    kicks = np.array([1e-9, 2e-9])
    planned = np.array([2e-15, -5e-15])
    current = sum(charge / (2e-12 * math.sqrt(math.pi)) * np.exp(-((time - kick) / 2e-12) ** 2)
                  for kick, charge in zip(kicks, planned))
    assert impulse.kick_charges(time, current, kicks, PERIOD, planned) == pytest.approx(planned, rel=1e-6)
    with pytest.raises(MeasureError, match="planned"):
        impulse.kick_charges(time, -current, kicks, PERIOD, planned)
    with pytest.raises(MeasureError, match="planned"):
        impulse.kick_charges(time, 2 * current, kicks, PERIOD, planned)
    with pytest.raises(MeasureError):
        impulse.kick_charges(time, current, kicks, PERIOD, [2e-15, 0.0])
    with pytest.raises(MeasureError):
        impulse.kick_charges(time, current, kicks, PERIOD, planned[:1])


def drifting_run(kicks, steps, ramp, stop=8e-9):
    """Edges of a kicked run, eight a period, and their departures: a ramp from the first kick and a step at each."""
    times = np.arange(0.3e-9, stop, PERIOD / 8)
    departures = ramp * np.clip(times - kicks[0], 0.0, None)
    for kick, step in zip(kicks, steps):
        departures += np.where(times > kick, step, 0.0)
    return times, departures


def test_kick_phases_follow_a_kicked_run_that_drifts():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD + 0.1 * PERIOD
    steps = np.array([0.8, -0.6, 0.9, -0.7, 0.5, -0.4, 0.6, -0.5]) * 1e-12
    ramp = 2e-4
    times, departures = drifting_run(kicks, steps, ramp)
    expected = ramp * (kicks - kicks[0]) + np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    found = impulse.kick_departures(times, departures, kicks, PERIOD)
    assert found == pytest.approx(expected, abs=1e-18)

    # the reference rises at 1 ns plus whole periods; each kick sits its departure earlier in the kicked cycle
    rising = 1e-9 + PERIOD * np.arange(40)
    phases = impulse.kick_phases(kicks, found, rising, PERIOD)
    truth = 2 * math.pi * np.mod((kicks - expected - 1e-9) / PERIOD, 1.0)
    assert phases == pytest.approx(truth, abs=1e-6)
    plain = impulse.cycle_phases(kicks, rising)
    assert np.max(np.abs(plain - truth)) > 0.04


def test_kick_phases_fail_past_one_percent_of_a_period():
    kicks = 1e-9 + np.arange(8) * (2 + 1 / 8) * PERIOD + 0.1 * PERIOD
    times, departures = drifting_run(kicks, np.full(8, 0.5e-12), 0.0)
    found = impulse.kick_departures(times, departures, kicks, PERIOD)
    assert found[-1] == pytest.approx(3.5e-12, abs=1e-18)
    rising = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(MeasureError, match="1%"):
        impulse.kick_phases(kicks, found, rising, PERIOD)
    with pytest.raises(MeasureError, match="1%"):
        impulse.kick_phases(kicks, -found, rising, PERIOD)
    impulse.kick_phases(kicks[:5], found[:5], rising, PERIOD)

    # the kick named is the one of the largest departure, first or last
    drift = np.array([2.6, 0.1, 0.0, 0.2, -3.1]) * 1e-12
    with pytest.raises(MeasureError, match=r"-3\.100 ps .* at 3\.1500"):
        impulse.kick_phases(kicks[:5], drift, rising, PERIOD)
    with pytest.raises(MeasureError, match=r"-3\.100 ps .* at 1\.0250"):
        impulse.kick_phases(kicks[:5], drift[::-1], rising, PERIOD)
    with pytest.raises(MeasureError):
        impulse.kick_phases(kicks[:5], np.array([0.0, np.nan, 0.0, 0.0, 0.0]), rising, PERIOD)
    with pytest.raises(MeasureError):
        impulse.kick_departures(times, departures[:-1], kicks, PERIOD)


def test_cycle_phases_count_from_the_rising_edge():
    rising = 1e-9 + PERIOD * np.arange(5)
    phases = impulse.cycle_phases(rising[1] + np.array([0.0, 0.25, 0.5]) * PERIOD, rising)
    assert phases == pytest.approx([0.0, math.pi / 2, math.pi])
    with pytest.raises(MeasureError):
        impulse.cycle_phases([rising[-1] + 1e-12], rising)


def test_sensitivity_is_negative_for_later_edges_and_sorted_by_phase():
    phases = np.linspace(0, 2 * math.pi, 10, endpoint=False)[::-1]
    shifts = np.full(10, 100e-15)
    charges = np.full(10, 2e-15)
    sorted_phases, values = impulse.sensitivity(phases, shifts, charges, PERIOD)
    assert np.all(np.diff(sorted_phases) > 0)
    assert values == pytest.approx(np.full(10, -2 * math.pi * 100e-15 / PERIOD / 2e-15))
    with pytest.raises(MeasureError):
        impulse.sensitivity(phases[:5], shifts[:5], charges[:5], PERIOD)
    # a negative charge that makes the edges earlier has the same sensitivity
    assert impulse.sensitivity(phases, -shifts, -charges, PERIOD)[1] == pytest.approx(values)
    with pytest.raises(MeasureError):
        impulse.sensitivity(phases, shifts, np.where(np.arange(10) == 3, 0.0, charges), PERIOD)


# ------------------------------------------------------------------------------
# Sensitivity and phase noise
# ------------------------------------------------------------------------------

def test_a_sinusoidal_sensitivity_has_its_known_rms_and_mean():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False) + 0.05
    values = 0.8 * np.sin(phases + 0.3) + 0.1
    rms, mean = impulse.cycle_moments(phases, values)
    assert rms == pytest.approx(math.sqrt(0.8 ** 2 / 2 + 0.1 ** 2), rel=1e-9)
    assert mean == pytest.approx(0.1, abs=1e-12)


def test_cycle_moments_refuse_a_gap_or_unsorted_phases():
    phases = np.linspace(0, math.pi, 20, endpoint=False)
    with pytest.raises(MeasureError):
        impulse.cycle_moments(phases, np.ones(20))
    with pytest.raises(MeasureError):
        impulse.cycle_moments(np.linspace(0, 2 * math.pi, 20, endpoint=False)[::-1], np.ones(20))


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    values = np.cos(phases)
    assert impulse.periodic_interpolate(phases, values, [2 * math.pi, -2 * math.pi + phases[3]]) == \
        pytest.approx([1.0, values[3]])


def test_phase_noise_of_a_sinusoidal_sensitivity_matches_hajimiri_and_lee():
    # Gamma = 0.8 cos x over q_max = 100 fC, white current 1e-22 A^2/Hz at every instant
    q_max, density, amplitude = 100e-15, 1e-22, 0.8
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    sensitivities = amplitude * np.cos(phases) / q_max
    white, flicker = impulse.device_terms(sensitivities, np.full(32, density), np.zeros(32))
    offset = 1e6
    expected = (amplitude ** 2 / 2) / q_max ** 2 * density / (2 * (2 * math.pi * offset) ** 2)
    assert impulse.free_running_phase_noise([offset], white, flicker, 1e6)[0] == pytest.approx(expected, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_flicker_follows_the_mean_of_the_sensitivity():
    q_max, density = 100e-15, 4e-22
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    sensitivities = (0.2 + 0.8 * np.cos(phases)) / q_max
    _, flicker = impulse.device_terms(sensitivities, np.zeros(32), np.full(32, density))
    assert flicker == pytest.approx((0.2 / q_max) ** 2 * density, rel=1e-9)
    # a flicker density that is on only half the cycle keeps a quarter of the term
    half = np.where(phases < math.pi, density, 0.0)
    _, gated = impulse.device_terms(np.full(32, 0.2 / q_max), np.zeros(32), half)
    assert gated == pytest.approx(flicker / 4, rel=1e-9)


def test_phase_noise_terms_refuse_garbled_densities():
    with pytest.raises(MeasureError):
        impulse.device_terms(np.ones(8), -np.ones(8), np.ones(8))
    with pytest.raises(MeasureError):
        impulse.device_terms(np.ones(8), np.ones(7), np.ones(8))
    with pytest.raises(MeasureError):
        impulse.free_running_phase_noise([1e6], 1.0, 1.0, 1e6, exponent=2.0)


def test_flicker_exponent_of_one_over_f():
    assert impulse.flicker_exponent(1e5, 1e-20, 1e6, 1e-21) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        impulse.flicker_exponent(1e6, 1e-20, 1e5, 1e-21)


# ------------------------------------------------------------------------------
# Frequency modulation
# ------------------------------------------------------------------------------

def stepped_edges(windows, period=PERIOD, stop=12e-9):
    """Eight edges a period whose departures grow at -amps * sensitivity / f while each step is on."""
    times = np.arange(0.3e-9, stop, period / 8)
    departures = np.zeros_like(times)
    for on, off, amps, hertz_per_amp in windows:
        inside = np.clip(times, on, off) - on
        departures -= amps * hertz_per_amp * period * inside
    return times, departures


def test_step_sensitivities_give_each_steps_hertz_per_amp_in_both_signs():
    steps = [(2e-9, 3.5e-9, 10e-6, -1.0e12), (3.5e-9, 5e-9, 10e-6, 0.3e12), (5e-9, 6.5e-9, 1e-6, 2.0e12)]
    times, departures = stepped_edges(steps)
    windows = [(on + 2 * PERIOD, off - 0.25 * PERIOD, amps) for on, off, amps, _ in steps]
    found = impulse.step_sensitivities(times, departures, windows, 1 / PERIOD)
    assert found == pytest.approx([-1.0e12, 0.3e12, 2.0e12], rel=1e-9)
    reordered = impulse.step_sensitivities(times, departures, windows[::-1], 1 / PERIOD)
    assert reordered == pytest.approx([2.0e12, 0.3e12, -1.0e12], rel=1e-9)


def test_step_sensitivities_refuse_short_windows_zero_steps_and_garbled_edges():
    times, departures = stepped_edges([(2e-9, 3.5e-9, 10e-6, 1e12)])
    with pytest.raises(MeasureError):
        impulse.step_sensitivities(times, departures, [(2.5e-9, 2.6e-9, 10e-6)], 1 / PERIOD)
    with pytest.raises(MeasureError):
        impulse.step_sensitivities(times, departures, [(2.5e-9, 3.4e-9, 0.0)], 1 / PERIOD)
    with pytest.raises(MeasureError):
        impulse.step_sensitivities(times[:-1], departures, [(2.5e-9, 3.4e-9, 10e-6)], 1 / PERIOD)
    broken = departures.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        impulse.step_sensitivities(times, broken, [(2.5e-9, 3.4e-9, 10e-6)], 1 / PERIOD)


def test_fm_phase_noise_of_a_white_current_falls_as_one_over_f_squared():
    # 1 MHz/uA and 1e-19 A^2/Hz: 316 Hz/rtHz of frequency noise, L(1 MHz) = 1e24 * 1e-19 / 2e12
    found = impulse.fm_phase_noise([1e6, 2e6], [1e-19, 1e-19], -1e12)
    assert found == pytest.approx([5e-8, 1.25e-8], rel=1e-12)
    with pytest.raises(MeasureError):
        impulse.fm_phase_noise([1e6], [-1e-19], 1e12)
    with pytest.raises(MeasureError):
        impulse.fm_phase_noise([0.0], [1e-19], 1e12)
    with pytest.raises(MeasureError):
        impulse.fm_phase_noise([1e6, 2e6], [1e-19], 1e12)
