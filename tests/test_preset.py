# ------------------------------------------------------------------------------
# test_preset.py: measurements of the preset testbench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench.measure import MeasureError
from pllbench.preset import (drift_pct, preset_levels, read_points, start_time, value_at,
                             worst_leak)

LOG = """
Circuit: * points
POINT mid 1.25e-05 9.9e-06
v(vctrl) = 3.500125e-01
POINT lo -0.0731 9.9e-06
POINT hi 0.0742 9.9e-06
"""


# ------------------------------------------------------------------------------
# Log points
# ------------------------------------------------------------------------------

def test_points_are_read_by_name():
    points = read_points(LOG, ["mid", "lo", "hi"], 2)
    assert points["lo"] == [-0.0731, 9.9e-06]
    assert points["hi"][0] == pytest.approx(0.0742)


def test_missing_point_raises():
    with pytest.raises(MeasureError, match="cold"):
        read_points(LOG, ["mid", "cold"], 2)


def test_garbled_point_raises():
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35 failed\n", ["mid"], 2)
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35\n", ["mid"], 2)
    with pytest.raises(MeasureError):
        read_points("POINT mid 0.35 nan\n", ["mid"], 2)


def test_repeated_point_raises():
    with pytest.raises(MeasureError, match="twice"):
        read_points(LOG + "POINT mid 0 0\n", ["mid"], 2)


# ------------------------------------------------------------------------------
# Preset levels
# ------------------------------------------------------------------------------

def test_step_and_offset():
    step, offset = preset_levels(0.351, 0.276, 0.424, 0.70)
    assert step == pytest.approx(74.0)
    assert offset == pytest.approx(1.0)


def test_offset_sign_follows_mid():
    assert preset_levels(0.349, 0.274, 0.424, 0.70)[1] == pytest.approx(-1.0)


def test_swapped_presets_raise():
    with pytest.raises(MeasureError, match="order"):
        preset_levels(0.35, 0.425, 0.275, 0.70)


def test_mid_outside_supply_raises():
    with pytest.raises(MeasureError):
        preset_levels(0.80, 0.75, 0.85, 0.70)


# ------------------------------------------------------------------------------
# Leakage and drift
# ------------------------------------------------------------------------------

def test_worst_leak_in_both_orders():
    assert worst_leak([0.4e-9, -1.5e-9]) == pytest.approx(1.5)
    assert worst_leak([-1.5e-9, 0.4e-9]) == pytest.approx(1.5)
    assert worst_leak([2.0e-9, -0.3e-9]) == pytest.approx(2.0)


def test_worst_leak_without_values_raises():
    with pytest.raises(MeasureError):
        worst_leak([])
    with pytest.raises(MeasureError):
        worst_leak([1e-9, np.nan])


def test_drift_sign_and_size():
    assert drift_pct(10e-6, 11e-6) == pytest.approx(10.0)
    assert drift_pct(11e-6, 10e-6) == pytest.approx(-100 / 11)


def test_drift_of_dead_bias_raises():
    with pytest.raises(MeasureError):
        drift_pct(0.0, 10e-6)
    with pytest.raises(MeasureError):
        drift_pct(10e-6, -1e-9)


# ------------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------------

def start_waves(current_of):
    time = np.linspace(0, 200e-9, 20001)
    enable = np.clip((time - 20e-9) / 20e-12, 0, 1) * 0.7
    return time, enable, current_of(time)


def test_start_of_exponential_rise():
    # 90% of 10 uA is reached 5 ns * ln 10 after the rise begins at 25 ns.
    time, enable, current = start_waves(
        lambda t: np.where(t > 25e-9, 10e-6 * (1 - np.exp(-(t - 25e-9) / 5e-9)), 0.0))
    expected = 25e-9 + 5e-9 * np.log(10) - 20.01e-9
    assert start_time(time, enable, current, 10e-6, 0.7) == pytest.approx(expected, abs=0.05e-9)


def test_start_takes_the_last_rise_after_a_dip():
    def current(t):
        first = np.where((t > 22e-9) & (t < 40e-9), 10e-6, 0.0)
        second = np.where(t >= 60e-9, 10e-6 * np.clip((t - 60e-9) / 10e-9, 0, 1), 0.0)
        return first + second
    time, enable, wave = start_waves(current)
    assert start_time(time, enable, wave, 10e-6, 0.7) == pytest.approx(69e-9 - 20.01e-9, abs=0.05e-9)


def test_start_without_enable_edge_raises():
    time, _, current = start_waves(lambda t: np.full_like(t, 10e-6))
    with pytest.raises(MeasureError, match="enable edge"):
        start_time(time, np.zeros_like(time), current, 10e-6, 0.7)
    falling = 0.7 - start_waves(lambda t: t)[1]
    with pytest.raises(MeasureError, match="enable edge"):
        start_time(time, falling, current, 10e-6, 0.7)


def test_start_with_wrong_sign_or_unsettled_current_raises():
    time, enable, current = start_waves(lambda t: np.where(t > 25e-9, 10e-6, 0.0))
    with pytest.raises(MeasureError):
        start_time(time, enable, -current, -10e-6, 0.7)
    with pytest.raises(MeasureError, match="2%"):
        start_time(time, enable, 0.5 * current, 10e-6, 0.7)


# ------------------------------------------------------------------------------
# Settling sample
# ------------------------------------------------------------------------------

def test_value_at_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    volts = np.array([0.35, 0.30, 0.28])
    assert value_at(time, volts, 1.5e-6) == pytest.approx(0.29)


def test_value_outside_waveform_raises():
    with pytest.raises(MeasureError, match="outside"):
        value_at(np.array([0.0, 1e-6]), np.array([0.35, 0.30]), 2.05e-6)
