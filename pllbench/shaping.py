# ------------------------------------------------------------------------------
# shaping.py: loop shaping, integration and timing noise
# ------------------------------------------------------------------------------

import math

import numpy as np

from .measure import MeasureError

F_LOW            = 10e3        # integration band
F_HIGH           = 125e6
GRID_PER_DECADE  = 40


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def frequency_grid(low=F_LOW, high=F_HIGH, per_decade=GRID_PER_DECADE):
    if not 0 < low < high:
        raise MeasureError("the grid needs 0 < low < high")
    points = max(int(math.ceil(math.log10(high / low) * per_decade)), 2) + 1
    return np.geomspace(low, high, points)


def integrate_density(frequency, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high, a power law between grid points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("frequency and density must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the density must be finite and not negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise MeasureError(f"the band {low:.4g} to {high:.4g} Hz is not inside the grid "
                           f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[~np.isfinite(values)] = 0.0
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 1e-300 or s2 <= 1e-300:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_from_timing(frequency, timing_density, low=F_LOW, high=F_HIGH):
    """RMS jitter in s of a one-sided timing density in s^2/Hz, over the band."""
    return math.sqrt(integrate_density(frequency, timing_density, low, high))


def timing_from_phase_noise(phase_noise, carrier):
    """One-sided timing density in s^2/Hz of a single-sideband phase noise L (a ratio, not dB)."""
    phase_noise = np.asarray(phase_noise, float)
    if not carrier > 0 or np.any(phase_noise < 0):
        raise MeasureError("the carrier must be positive and L not negative")
    return 2 * phase_noise / (2 * math.pi * carrier) ** 2


def phase_noise_from_timing(timing_density, carrier):
    """Single-sideband L in dBc/Hz of a one-sided timing density."""
    timing_density = np.asarray(timing_density, float)
    if not carrier > 0 or np.any(timing_density <= 0):
        raise MeasureError("the carrier and the timing density must be positive")
    return 10 * np.log10(timing_density * (2 * math.pi * carrier) ** 2 / 2)


def on_grid(frequency, density, grid):
    """A density interpolated in log-log onto the grid, which must lie inside its frequencies."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise MeasureError("the noise sweep does not cover the integration band")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))

# ------------------------------------------------------------------------------
# Shaping
# ------------------------------------------------------------------------------

def loop_shapes(frequency, loop):
    """|H|^2 of the reference path and |1 - H|^2 of the oscillator path of the sampled loop."""
    return np.abs(loop.closed_loop(frequency)) ** 2, np.abs(loop.error(frequency)) ** 2


def gated_current(white, flicker, duty):
    """Density of a noise current that flows for a share duty of each reference cycle.

    White noise keeps duty of its density, while flicker noise, which hardly
    changes within a cycle, keeps duty squared.
    """
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if not 0 < duty <= 1:
        raise MeasureError(f"a duty of {duty!r} is not a share of the cycle")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("densities must not be negative")
    return duty * white + duty ** 2 * flicker


def edge_timing(white, flicker, current, slew, vdd):
    """(variance in s^2, flicker timing density in s^2/Hz) of one switching node's edge.

    Noise charge collected while the node slews from its rail to mid-supply
    moves the crossing by charge / current. The time taken is vdd / 2 / slew,
    so white noise adds white * time / 2 / current^2 and flicker noise
    flicker * time^2 / current^2.
    """
    if not current > 0 or not slew > 0 or not vdd > 0:
        raise MeasureError("current, slew and supply must be positive")
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("densities must not be negative")
    window = vdd / 2 / slew
    return white * window / 2 / current ** 2, flicker * (window / current) ** 2


def sampled_white(variance, rate):
    """One-sided density of a white timing sequence with one value a cycle of rate."""
    if not rate > 0 or variance < 0:
        raise MeasureError("the rate must be positive and the variance not negative")
    return 2 * variance / rate
