# ------------------------------------------------------------------------------
# test_edges.py: phase error, lock and spur figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench.edges import lock_figures, phase_errors, spur_dbc, spur_from_phase
from pllbench.measure import MeasureError

PERIOD = 4e-9


def test_late_feedback_is_a_positive_error():
    reference = np.arange(10) * PERIOD
    pairs = phase_errors(reference, reference + 30e-12, PERIOD)
    assert np.allclose(pairs[:, 1], 30e-12)
    pairs = phase_errors(reference, reference - 30e-12, PERIOD)
    assert np.allclose(pairs[:, 1], -30e-12)


def test_each_reference_edge_takes_its_nearest_feedback_edge():
    reference = np.array([0.0, 4e-9, 8e-9])
    feedback = np.array([-3.9e-9, 0.1e-9, 4.2e-9, 7.7e-9])
    pairs = phase_errors(reference, feedback, PERIOD)
    assert np.allclose(pairs[:, 1], [0.1e-9, 0.2e-9, -0.3e-9])


def test_no_edges_raise():
    with pytest.raises(MeasureError):
        phase_errors([], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        phase_errors([0.0], [2.5e-9], PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_figures_pick_the_worst_magnitude(order):
    previous = [1e-12] * 10
    last = [2e-12, -7e-12, 3e-12, 1e-12, 0, 0, 0, 0, 0, 0][::order]
    worst, worst_previous, mean = lock_figures(previous + last)
    assert worst == pytest.approx(7e-12)
    assert worst_previous == pytest.approx(1e-12)
    assert mean == pytest.approx(-1e-12)


def test_lock_figures_need_twenty_cycles():
    with pytest.raises(MeasureError):
        lock_figures([0.0] * 19)


def modulated_edges(beta, carrier=4e9, offset=250e6, cycles=161, drift=0.0):
    index = np.arange(cycles)
    ideal = index / carrier
    return ideal + beta / (2 * math.pi * carrier) * np.sin(2 * math.pi * offset * ideal + 0.3) + drift * index


@pytest.mark.parametrize("beta", [1e-3, 1e-2])
def test_spur_of_a_known_modulation(beta):
    assert spur_dbc(modulated_edges(beta), 250e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_spur_ignores_a_frequency_offset():
    assert spur_dbc(modulated_edges(1e-2, drift=1e-15), 250e6) == pytest.approx(-46.02, abs=0.05)


def test_doubled_modulation_is_six_db_higher():
    assert spur_dbc(modulated_edges(2e-3), 250e6) - spur_dbc(modulated_edges(1e-3), 250e6) == pytest.approx(6.02, abs=0.05)


def test_spur_needs_whole_offset_periods():
    with pytest.raises(MeasureError):
        spur_dbc(modulated_edges(1e-3, cycles=40), 250e6)


def modulated_phase(beta, carrier=4e9, offset=250e6, span=40e-9, points=4001):
    time = np.linspace(0, span, points)
    return time, carrier * time + beta / (2 * math.pi) * np.sin(2 * math.pi * offset * time + 1.1)


@pytest.mark.parametrize("beta", [1e-3, 2e-2])
def test_spur_from_a_known_phase(beta):
    time, phase = modulated_phase(beta)
    assert spur_from_phase(time, phase, 250e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_spur_from_phase_doubles_by_six_db():
    low = spur_from_phase(*modulated_phase(1e-3), 250e6)
    high = spur_from_phase(*modulated_phase(2e-3), 250e6)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_spur_from_phase_rejects_short_or_garbled_input():
    time, phase = modulated_phase(1e-3, span=10e-9)
    with pytest.raises(MeasureError):
        spur_from_phase(time, phase, 250e6)
    with pytest.raises(MeasureError):
        spur_from_phase(time[::-1], phase, 250e6)
