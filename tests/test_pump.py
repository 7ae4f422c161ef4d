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
