# ------------------------------------------------------------------------------
# test_measure.py: edges and frequency of sampled signals
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pllbench.measure import MeasureError, crossings, frequency


def sine(frequency_hz=1e9, stop=10e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency_hz * time)


def test_rising_and_falling_edges_of_a_sine():
    time, volts = sine()
    rising = crossings(time, volts, 0.35, "rise")
    falling = crossings(time, volts, 0.35, "fall")
    assert np.allclose(rising[:3], [1e-9, 2e-9, 3e-9], atol=1e-14)
    assert np.allclose(falling[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-14)


def test_interpolation_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 0.2, 1.0])
    assert crossings(time, volts, 0.6, "rise") == pytest.approx([1.5])


def test_frequency_of_a_known_sine():
    time, volts = sine(2.5e9)
    assert frequency(time, volts, 0.35) == pytest.approx(2.5e9, rel=1e-6)


def test_frequency_after_a_start_time():
    time, volts = sine(1e9)
    volts = np.where(time < 5e-9, 0.0, volts)
    assert frequency(time, volts, 0.35, after=5.5e-9) == pytest.approx(1e9, rel=1e-6)


def test_flat_signal_does_not_oscillate():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(time, np.full(100, 0.35), 0.35)


@pytest.mark.parametrize("time, volts", [([0, 1, 2], [0, 1]), ([0], [0])])
def test_garbled_arrays_raise(time, volts):
    with pytest.raises(MeasureError):
        crossings(time, volts, 0.5)


def test_unknown_edge_raises():
    time, volts = sine()
    with pytest.raises(MeasureError):
        crossings(time, volts, 0.35, "up")
