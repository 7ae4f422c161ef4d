# ------------------------------------------------------------------------------
# test_shaping.py: integration band, loop shaping and timing noise
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pllbench import shaping
from pllbench.measure import MeasureError
from pllmodel.transfer import SampledLoop, TransferError

VDD = 0.7



def test_the_band_is_10_khz_to_125_mhz():
    assert (shaping.F_LOW, shaping.F_HIGH) == (10e3, 125e6)
    grid = shaping.frequency_grid()
    assert grid[0] == pytest.approx(10e3) and grid[-1] == pytest.approx(125e6)


def test_one_over_f_squared_integrates_in_closed_form():
    grid = shaping.frequency_grid()
    level, at = 1e-10, 1e6
    density = level * (at / grid) ** 2
    expected = level * at ** 2 * (1 / 10e3 - 1 / 125e6)
    assert shaping.integrate_density(grid, density) == pytest.approx(expected, rel=1e-9)
    # a band cut at half its top end, or a density doubled, would miss by far more than the tolerance
    assert abs(level * at ** 2 * (1 / 10e3 - 1 / 62.5e6) - expected) / expected > 1e-6
    assert shaping.integrate_density(grid, density, 10e3, 62.5e6) != pytest.approx(expected, rel=1e-9)


def test_white_noise_through_a_first_order_transfer_integrates_in_closed_form():
    grid = shaping.frequency_grid()
    white, pole = 3e-30, 8e6
    shaped = white / (1 + (grid / pole) ** 2)
    expected = white * pole * (math.atan(125e6 / pole) - math.atan(10e3 / pole))
    assert shaping.integrate_density(grid, shaped) == pytest.approx(expected, rel=1e-4)
    assert shaping.integrate_density(grid, 2 * shaped) == pytest.approx(2 * expected, rel=1e-4)


def test_flat_phase_noise_gives_its_known_jitter_with_both_sidebands():
    grid = shaping.frequency_grid()
    level, carrier = 1e-10, 4e9
    timing = shaping.timing_from_phase_noise(np.full(grid.size, level), carrier)
    expected = math.sqrt(2 * level * (125e6 - 10e3)) / (2 * math.pi * carrier)
    assert shaping.jitter_from_timing(grid, timing) == pytest.approx(expected, rel=1e-9)
    assert shaping.phase_noise_from_timing(timing, carrier) == pytest.approx(np.full(grid.size, -100.0))


def test_integration_refuses_a_band_outside_its_grid_or_garbled_densities():
    grid = shaping.frequency_grid()
    with pytest.raises(MeasureError):
        shaping.integrate_density(grid, np.ones(grid.size), 1e3, 125e6)
    with pytest.raises(MeasureError):
        shaping.integrate_density(grid, np.ones(grid.size), 10e3, 250e6)
    with pytest.raises(MeasureError):
        shaping.integrate_density(grid, -np.ones(grid.size))
    with pytest.raises(MeasureError):
        shaping.integrate_density(grid[::-1], np.ones(grid.size))
    with pytest.raises(MeasureError):
        shaping.integrate_density(grid, np.ones(grid.size - 1))


def test_loop_shapes_pass_the_reference_below_and_the_ring_above_the_bandwidth():
    loop = SampledLoop(22.5e-6, 6.5e9, 16, 4e3, 72e-12, 1.8e-12, 250e6)
    bandwidth, _ = loop.bandwidth_and_peaking()
    frequency = np.array([1e4, bandwidth, 125e6])
    reference, ring = shaping.loop_shapes(frequency, loop)
    assert reference[0] == pytest.approx(1.0, rel=1e-3) and reference[1] == pytest.approx(0.5, rel=1e-6)
    assert reference[2] < 0.01
    assert ring[0] < 1e-3 and ring[2] == pytest.approx(1.0, rel=0.05)
    with pytest.raises(TransferError):
        shaping.loop_shapes(np.array([1e4, 250e6]), loop)


def test_gated_current_keeps_duty_of_white_and_duty_squared_of_flicker():
    assert shaping.gated_current(1e-22, 0.0, 0.01) == pytest.approx(1e-24)
    assert shaping.gated_current(0.0, 1e-22, 0.01) == pytest.approx(1e-26)
    with pytest.raises(MeasureError):
        shaping.gated_current(1e-22, 0.0, 0.0)
    with pytest.raises(MeasureError):
        shaping.gated_current(-1e-22, 0.0, 0.5)


def test_edge_timing_and_sampled_white_noise():
    variance, flicker = shaping.edge_timing(2e-24, 1e-23, 40e-6, 0.05e12, VDD)
    window = VDD / 2 / 0.05e12
    assert variance == pytest.approx(2e-24 * window / 2 / 40e-6 ** 2)
    assert flicker == pytest.approx(1e-23 * (window / 40e-6) ** 2)
    assert shaping.sampled_white(variance, 250e6) == pytest.approx(2 * variance / 250e6)
    with pytest.raises(MeasureError):
        shaping.edge_timing(2e-24, 0.0, 0.0, 0.05e12, VDD)
