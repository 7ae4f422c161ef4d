# ------------------------------------------------------------------------------
# test_pump.py: checks of the pump bench measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench import pump
from pllbench.measure import MeasureError
from pllbench.waves import WaveError


# ------------------------------------------------------------------------------
# Current against VCTRL
# ------------------------------------------------------------------------------

def ramp(slope_per_volt, centre=0.35, current=35e-6):
    volts = np.linspace(0.2, 0.5, 121)
    return volts, current * (1 + slope_per_volt * (volts - centre))


def test_spread_of_a_linear_current():
    volts, amps = ramp(0.5)
    assert pump.spread_pct(volts, amps, 0.35, 0.29, 0.41) == pytest.approx(3.0, rel=1e-6)
    assert pump.spread_pct(volts, amps, 0.35, 0.2, 0.5) == pytest.approx(7.5, rel=1e-6)


def test_spread_takes_the_worst_side():
    volts = np.linspace(0.2, 0.5, 121)
    low_side = np.where(volts < 0.35, 35e-6 * (1 - 0.4 * (0.35 - volts)), 35e-6)
    high_side = np.where(volts > 0.35, 35e-6 * (1 - 0.4 * (volts - 0.35)), 35e-6)
    low_side[0] = 35e-6 * 0.9
    high_side[-1] = 35e-6 * 0.9
    assert pump.spread_pct(volts, low_side, 0.35, 0.2, 0.5) == pytest.approx(10.0, rel=1e-6)
    assert pump.spread_pct(volts, high_side, 0.35, 0.2, 0.5) == pytest.approx(10.0, rel=1e-6)


def test_spread_refuses_a_range_outside_the_sweep():
    volts, amps = ramp(0.5)
    with pytest.raises(MeasureError):
        pump.spread_pct(volts, amps, 0.35, 0.1, 0.5)


def test_spread_refuses_a_reversed_current():
    volts, amps = ramp(0.5)
    with pytest.raises(MeasureError):
        pump.spread_pct(volts, -amps, 0.35, 0.2, 0.5)


def test_value_at_refuses_a_garbled_sweep():
    with pytest.raises(MeasureError):
        pump.value_at([0.2, 0.3, 0.25], [1, 2, 3], 0.25)
    with pytest.raises(MeasureError):
        pump.value_at([0.2, 0.3], [1, 2, 3], 0.25)


def test_mismatch_in_both_orders():
    assert pump.mismatch_pct(36e-6, 34e-6) == pytest.approx(200 / 35.0)
    assert pump.mismatch_pct(34e-6, 36e-6) == pytest.approx(200 / 35.0)
    with pytest.raises(MeasureError):
        pump.mismatch_pct(35e-6, -35e-6)


def test_worst_leak_over_sweeps_and_points():
    volts = np.linspace(0.2, 0.5, 121)
    small = np.full_like(volts, 1e-9)
    large = np.where(volts > 0.45, -6e-9, 2e-9)
    points = [0.2, 0.35, 0.5]
    assert pump.worst_leak(volts, [small, large], points) == pytest.approx(6e-9)
    assert pump.worst_leak(volts, [large, small], points) == pytest.approx(6e-9)
    with pytest.raises(MeasureError):
        pump.worst_leak(volts, [], points)


# ------------------------------------------------------------------------------
# Pulses and charge
# ------------------------------------------------------------------------------

def pulse(begin, width, time):
    return np.where((time >= begin) & (time < begin + width), 0.7, 0.0)


def test_pulse_width_high_and_low():
    time = np.arange(0, 1e-9, 0.1e-12)
    high = pulse(200e-12, 45e-12, time)
    assert pump.pulse_widths(time, high, 0.35, 0, 1e-9)[0] == pytest.approx(45e-12, abs=0.2e-12)
    assert pump.pulse_widths(time, 0.7 - high, 0.35, 0, 1e-9, "low")[0] == pytest.approx(45e-12, abs=0.2e-12)


def test_pulse_width_reads_the_edges_in_order():
    time = np.arange(0, 1e-9, 0.1e-12)
    volts = pulse(200e-12, 45e-12, time) + pulse(600e-12, 90e-12, time)
    widths = pump.pulse_widths(time, volts, 0.35, 0, 1e-9)
    assert widths == pytest.approx([45e-12, 90e-12], abs=0.2e-12)


def test_pulse_width_refuses_a_missing_or_endless_pulse():
    time = np.arange(0, 1e-9, 0.1e-12)
    with pytest.raises(MeasureError):
        pump.pulse_widths(time, np.zeros_like(time), 0.35, 0, 1e-9)
    with pytest.raises(MeasureError):
        pump.pulse_widths(time, pulse(800e-12, 1e-9, time), 0.35, 0, 1e-9)


def test_charge_of_a_current_pulse():
    time = np.linspace(0, 4e-9, 4001)
    amps = np.where((time > 1e-9) & (time <= 1.05e-9), 35e-6, 0.0)
    assert pump.charge(time, amps, 0.5e-9, 3.5e-9) == pytest.approx(35e-6 * 50e-12, rel=0.03)
    assert pump.charge(time, -amps, 0.5e-9, 3.5e-9) == pytest.approx(-35e-6 * 50e-12, rel=0.03)
    with pytest.raises(MeasureError):
        pump.charge(time, amps, 3e-9, 5e-9)


def test_zero_charge_delay_and_sign():
    delays = np.array([-20e-12, 0.0, 20e-12])
    charges = 35e-6 * (delays - 3e-12)
    offset, slope = pump.zero_charge_delay(delays, charges)
    assert offset == pytest.approx(3e-12)
    assert slope == pytest.approx(35e-6)
    offset, _ = pump.zero_charge_delay(delays[::-1], charges[::-1])
    assert offset == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        pump.zero_charge_delay(delays, -charges)
    with pytest.raises(MeasureError):
        pump.zero_charge_delay([0.0], [1e-15])


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_read_sweep(tmp_path):
    path = tmp_path / "up.dat"
    path.write_text(" v-sweep i(vctrl)\n 2.0e-01 -3.5e-05\n 2.5e-01 -3.4e-05\n")
    data = pump.read_sweep(path, ["i(vctrl)"])
    assert data["sweep"] == pytest.approx([0.2, 0.25])
    assert data["i(vctrl)"] == pytest.approx([-3.5e-5, -3.4e-5])


def test_read_sweep_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(WaveError):
        pump.read_sweep(tmp_path / "none.dat", ["i(vctrl)"])
    path = tmp_path / "bad.dat"
    path.write_text(" v-sweep i(vctrl)\n 2.0e-01 nan\n 2.5e-01 x\n")
    with pytest.raises(WaveError):
        pump.read_sweep(path, ["i(vctrl)"])
    path.write_text(" v-sweep i(other)\n 2.0e-01 1\n 2.5e-01 2\n")
    with pytest.raises(WaveError):
        pump.read_sweep(path, ["i(vctrl)"])


# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

def cycle_currents(charges, period=4e-9, first=3.5e-9, width=100e-12):
    """Rectangular current pulses that carry the given charge just after each REF edge."""
    time = np.arange(0, first + len(charges) * period, 1e-12)
    amps = np.zeros_like(time)
    edges = first + period * np.arange(len(charges))
    for edge, amount in zip(edges, charges):
        amps[(time >= edge) & (time < edge + width)] = amount / width
    return time, amps, edges


def test_cycle_charges_read_each_cycle():
    charges = [-1.7e-15, -3.9e-15, -4.2e-15]
    time, amps, edges = cycle_currents(charges)
    assert pump.cycle_charges(time, amps, edges) == pytest.approx(charges, rel=0.02)


def test_cycle_charges_refuse_an_edge_past_the_run():
    time, amps, edges = cycle_currents([-3.9e-15, -3.9e-15])
    with pytest.raises(MeasureError):
        pump.cycle_charges(time, amps, np.append(edges, edges[-1] + 4e-9))


def test_share_of_settled_keeps_the_sign():
    shares = pump.share_of_settled([-1.95e-15, 0.78e-15, -3.9e-15], -3.9e-15)
    assert shares == pytest.approx([50.0, -20.0, 100.0])


def test_share_of_settled_refuses_a_garbled_reference():
    with pytest.raises(MeasureError):
        pump.share_of_settled([-3.9e-15], 0.0)
    with pytest.raises(MeasureError):
        pump.share_of_settled([-3.9e-15], float("nan"))
    with pytest.raises(MeasureError):
        pump.share_of_settled([], -3.9e-15)
    with pytest.raises(MeasureError):
        pump.share_of_settled([np.nan, -3.9e-15], -3.9e-15)


def test_worst_departure_in_both_orders():
    assert pump.worst_departure([97.0, 104.0, 100.0]) == pytest.approx(4.0)
    assert pump.worst_departure([104.0, 97.0, 100.0]) == pytest.approx(4.0)
    assert pump.worst_departure([-44.0, 100.0]) == pytest.approx(144.0)
    with pytest.raises(MeasureError):
        pump.worst_departure([])


def test_kick_is_the_difference_of_the_two_runs():
    time = np.linspace(0, 4e-9, 4001)
    reference = np.full_like(time, 1e-9)
    enabled = reference + np.where((time > 1.5e-9) & (time <= 1.6e-9), -5e-6, 0.0)
    assert pump.kick((time, enabled), (time, reference), 1.4e-9, 3.3e-9) == pytest.approx(-0.5e-15, rel=0.02)
    assert pump.kick((time, reference), (time, enabled), 1.4e-9, 3.3e-9) == pytest.approx(0.5e-15, rel=0.02)
    with pytest.raises(MeasureError):
        pump.kick((time, enabled), (time, reference), 1.4e-9, 5e-9)


def test_enable_schedule_keeps_the_kick_before_the_first_pulse():
    enable, first, (start, stop) = pump.enable_schedule()
    assert start < enable < stop < first - pump.ENABLE_LEAD
    assert first - enable == pytest.approx(pump.REF_PERIOD / 2)


def test_enable_deck_differs_only_in_the_enable():
    enabled = pump.enable_deck(0.7, from_start=False).splitlines()
    reference = pump.enable_deck(0.7, from_start=True).splitlines()
    changed = [(a, b) for a, b in zip(enabled, reference) if a != b]
    assert len(enabled) == len(reference) and len(changed) == 1
    assert changed[0][0].startswith("Ven en_src 0 PWL(") and changed[0][1] == "Ven en_src 0 0.7"


# ------------------------------------------------------------------------------
# Counter's FB high time
# ------------------------------------------------------------------------------

def counter_waves(ratio, period, rise_lag, fall_lag, polarity=1):
    """Clock edges every period and FB high from rise_lag after edge ratio - 1 to fall_lag after edge ratio."""
    clock = 50e-12 + period * np.arange(ratio + 2)
    time = np.arange(0, clock[-1] + period, 0.5e-12)
    high = (time >= clock[ratio - 1] + rise_lag) & (time < clock[ratio] + fall_lag)
    fb = np.where(high, 0.7, 0.0)
    return time, (fb if polarity > 0 else 0.7 - fb), clock


def test_fb_high_time_of_one_clock_period():
    time, fb, clock = counter_waves(16, 250e-12, 30e-12, 33e-12)
    assert pump.fb_high_time(time, fb, 0.35, clock, 16) == pytest.approx(253e-12, abs=1e-12)
    time, fb, clock = counter_waves(8, 500e-12, 30e-12, 26e-12)
    assert pump.fb_high_time(time, fb, 0.35, clock, 8) == pytest.approx(496e-12, abs=1e-12)


def test_fb_high_time_refuses_an_inverted_or_misplaced_pulse():
    time, fb, clock = counter_waves(16, 250e-12, 30e-12, 33e-12, polarity=-1)
    with pytest.raises(MeasureError):
        pump.fb_high_time(time, fb, 0.35, clock, 16)
    time, fb, clock = counter_waves(16, 250e-12, 30e-12, 33e-12)
    with pytest.raises(MeasureError):
        pump.fb_high_time(time, fb, 0.35, clock, 15)
    with pytest.raises(MeasureError):
        pump.fb_high_time(time, fb, 0.35, clock[:10], 16)


def test_fb_high_time_refuses_a_pulse_that_never_ends():
    time, fb, clock = counter_waves(8, 500e-12, 30e-12, 30e-12)
    fb[time > clock[8] - 100e-12] = 0.7
    with pytest.raises(MeasureError):
        pump.fb_high_time(time, fb, 0.35, clock, 8)


# ------------------------------------------------------------------------------
# Charge over the phase error range
# ------------------------------------------------------------------------------

PERIOD = pump.REF_PERIOD
ICP = 36e-6


def test_windows_open_before_the_first_edge_of_each_cycle():
    reference = 4e-9 + PERIOD * np.arange(4)
    feedback = reference[:-1] + np.array([-3.5e-9, 0.0, 3.5e-9])
    windows = pump.cycle_windows(reference, feedback)
    assert windows[0] == pytest.approx((0.4e-9, 7.9e-9))
    assert windows[1] == pytest.approx((7.9e-9, 11.9e-9))
    assert windows[2] == pytest.approx((11.9e-9, 15.9e-9))


def test_windows_refuse_a_cycle_that_runs_into_the_next():
    reference = 4e-9 + PERIOD * np.arange(3)
    with pytest.raises(MeasureError):
        pump.cycle_windows(reference, reference[:-1] + np.array([3.5e-9, -3.5e-9]))
    with pytest.raises(MeasureError):
        pump.cycle_windows(reference, reference[:-1] + np.array([3.8e-9, 0.0]))
    with pytest.raises(MeasureError):
        pump.cycle_windows(reference, reference)


ERRORS = np.array([-3.5e-9, -1e-9, -50e-12, 0.0, 50e-12, 1e-9, 3.5e-9])


def test_charge_on_the_line_deviates_nowhere():
    assert pump.line_deviation_pct(ERRORS, ICP * ERRORS, ICP, ICP) == pytest.approx(np.zeros(ERRORS.size), abs=1e-9)


def test_deviation_of_a_steeper_line_both_signs():
    deviation = pump.line_deviation_pct(ERRORS, 1.05 * ICP * ERRORS, ICP, ICP)
    assert deviation[[0, 1, 5, 6]] == pytest.approx([5.0] * 4)
    assert deviation[[2, 4]] == pytest.approx([2.5] * 2)


def test_deviation_takes_each_sign_its_own_current():
    up, down = 37e-6, 35e-6
    charges = np.where(ERRORS >= 0, up, down) * ERRORS
    assert pump.line_deviation_pct(ERRORS, charges, up, down) == pytest.approx(np.zeros(ERRORS.size), abs=1e-9)
    swapped = pump.line_deviation_pct(ERRORS, charges, down, up)
    assert swapped[-1] == pytest.approx(2 / 35 * 100)
    assert swapped[0] == pytest.approx(2 / 37 * 100)


def test_flat_charge_beyond_a_cut_fails_the_limit():
    cut = 250e-12
    charges = ICP * np.clip(ERRORS, -cut, cut)
    deviation = pump.line_deviation_pct(ERRORS, charges, ICP, ICP)
    assert deviation[[0, 6]] == pytest.approx([100 * (1 - cut / 3.5e-9)] * 2)
    assert deviation[[1, 5]] == pytest.approx([75.0] * 2)
    assert deviation.max() > 10


def test_small_errors_are_judged_against_the_floor():
    # a 3 ps offset at 0 and 50 ps is 3 % of the line's charge at 100 ps
    charges = ICP * (ERRORS - 3e-12)
    deviation = pump.line_deviation_pct(ERRORS, charges, ICP, ICP)
    assert deviation[[2, 3, 4]] == pytest.approx([3.0] * 3)
    assert deviation[6] == pytest.approx(3 / 3500 * 100)


def test_deviation_refuses_garbled_input():
    with pytest.raises(MeasureError):
        pump.line_deviation_pct(ERRORS, ICP * ERRORS[:-1], ICP, ICP)
    with pytest.raises(MeasureError):
        pump.line_deviation_pct(ERRORS, np.append(ICP * ERRORS[:-1], np.nan), ICP, ICP)
    with pytest.raises(MeasureError):
        pump.line_deviation_pct(ERRORS, ICP * ERRORS, -ICP, ICP)
    with pytest.raises(MeasureError):
        pump.line_deviation_pct([], [], ICP, ICP)


def test_worst_by_ratio_in_both_orders():
    assert pump.worst_by_ratio([8, 16, 8, 16], [2.0, 7.0, 9.0, 1.0]) == {8: 9.0, 16: 7.0}
    assert pump.worst_by_ratio([16, 8, 16, 8], [1.0, 9.0, 7.0, 2.0]) == {8: 9.0, 16: 7.0}
    with pytest.raises(MeasureError):
        pump.worst_by_ratio([8, 16], [2.0])
    with pytest.raises(MeasureError):
        pump.worst_by_ratio([8, 16], [2.0, np.nan])


def test_range_schedule_covers_each_ratio_and_keeps_the_cycles_apart():
    highs = {8: 500e-12, 16: 250e-12}
    schedule = pump.range_schedule(highs)
    for ratio in highs:
        errors = sorted(error for error, _, of in schedule if of == ratio)
        assert -3.5e-9 in errors and 3.5e-9 in errors
    errors = [error for error, _, _ in schedule]
    assert errors == sorted(errors)
    reference = pump.START + 3.5e-9 + PERIOD * np.arange(len(schedule) + 1)
    feedback = reference[:-1] + np.array(errors)
    pump.cycle_windows(reference, feedback)
    falls = feedback + np.array([high for _, high, _ in schedule])
    assert np.all(feedback[1:] > falls[:-1])


def test_edge_source_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        pump.edge_source("ref", "ref_src", 0.7, [1e-9, 5e-9], [2e-9])


def small_cycle_waves(up_width, down_width, upb_width):
    windows = [(k * PERIOD, (k + 1) * PERIOD) for k in range(5)]
    time = np.arange(0, 5 * PERIOD, 0.5e-12)
    begin = 2 * PERIOD + 1e-9
    waves = {"time": time, "v(up)": pulse(begin, up_width, time), "v(dn)": pulse(begin, down_width, time),
             "v(upb)": 0.7 - pulse(begin, upb_width, time)}
    return windows, waves


def test_small_signal_figures_of_known_pulses_and_line():
    errors = np.array([-50e-12, -20e-12, 0.0, 20e-12, 50e-12])
    charges = ICP * (errors - 3e-12)
    charges[[0, 4]] += 0.1e-15   # bent beyond 20 ps, which the offset must not see
    windows, waves = small_cycle_waves(43e-12, 45e-12, 43.5e-12)
    figures = pump.small_signal(errors, charges, windows, waves, 0.7)
    assert figures["static_offset_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["charge_gain_ua"] == pytest.approx(36.0, rel=1e-6)
    assert figures["pfd_reset_ps"] == pytest.approx(43.0, abs=0.6)
    assert figures["pfd_dn_extra_ps"] == pytest.approx(1.5, abs=0.6)
    windows, waves = small_cycle_waves(45e-12, 43e-12, 45e-12)
    figures = pump.small_signal(errors, charges, windows, waves, 0.7)
    assert figures["pfd_reset_ps"] == pytest.approx(43.0, abs=0.6)
    assert figures["pfd_dn_extra_ps"] == pytest.approx(-2.0, abs=0.6)


def test_small_signal_needs_a_zero_cycle_and_a_rising_charge():
    errors = np.array([-50e-12, -20e-12, 10e-12, 20e-12, 50e-12])
    windows, waves = small_cycle_waves(43e-12, 45e-12, 43.5e-12)
    with pytest.raises(MeasureError):
        pump.small_signal(errors, ICP * errors, windows, waves, 0.7)
    errors[2] = 0.0
    with pytest.raises(MeasureError):
        pump.small_signal(errors, -ICP * errors, windows, waves, 0.7)
