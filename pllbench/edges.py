# ------------------------------------------------------------------------------
# edges.py: phase error, lock and spur figures from edge times
# ------------------------------------------------------------------------------

import math

import numpy as np

from .measure import MeasureError


def phase_errors(reference, feedback, period):
    """(reference edge, feedback minus reference) for each reference edge with a feedback edge within half a period."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    nearest = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else np.zeros(reference.size, int)
    pairs = []
    for edge, index in zip(reference, nearest):
        candidates = feedback[max(index - 1, 0):index + 1]
        error = candidates[np.argmin(np.abs(candidates - edge))] - edge
        if abs(error) < period / 2:
            pairs.append((edge, error))
    if not pairs:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(pairs)


def lock_figures(errors, cycles=10):
    """Worst error of the last cycles, of the cycles before them, and the mean of the last ones."""
    errors = np.asarray(errors, float)
    if errors.size < 2 * cycles:
        raise MeasureError(f"{errors.size} phase errors; {2 * cycles} are needed")
    last, previous = errors[-cycles:], errors[-2 * cycles:-cycles]
    return float(np.max(np.abs(last))), float(np.max(np.abs(previous))), float(np.mean(last))


def spur_dbc(edges, offset_hz, least_cycles=4):
    """Sideband level of the phase modulation at offset_hz, from the rising edges of a clock.

    The edge times are detrended by a straight line, so their residue is the
    phase deviation in seconds. Its component at offset_hz over a whole number
    of offset periods gives the peak deviation beta, and each sideband of a
    narrow-band phase modulation stands at 20 log10(beta / 2) below the carrier.
    """
    edges = np.asarray(edges, float)
    if edges.size < 16:
        raise MeasureError("too few edges for a spur")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    span = edges[-1] - edges[0]
    whole = math.floor(span * offset_hz + 1e-6)
    if whole < least_cycles:
        raise MeasureError(f"the edges span {span * offset_hz:.2f} offset periods; {least_cycles} are needed")
    edges = edges[edges <= edges[0] + whole / offset_hz + period / 2]
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    residue = edges - (intercept + slope * index)
    angle = 2 * math.pi * offset_hz * (edges - edges[0])
    weights = np.hanning(edges.size + 2)[1:-1]
    weights /= weights.mean()
    cosine = 2 * np.mean(weights * residue * np.cos(angle))
    sine = 2 * np.mean(weights * residue * np.sin(angle))
    beta = 2 * math.pi * math.hypot(cosine, sine) / slope
    if beta <= 0:
        raise MeasureError("no phase modulation at the offset")
    return 20 * math.log10(beta / 2)


def spur_from_phase(time, phase_cycles, offset_hz, least_cycles=4):
    """Sideband level at offset_hz of a clock given as its phase in cycles over time.

    The phase is resampled on an even grid over a whole number of offset
    periods and detrended by a straight line; its component at offset_hz is
    the peak deviation beta, as in spur_dbc.
    """
    time, phase = np.asarray(time, float), np.asarray(phase_cycles, float)
    if time.shape != phase.shape or time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("the phase needs matching, increasing samples")
    whole = math.floor((time[-1] - time[0]) * offset_hz + 1e-6)
    if whole < least_cycles:
        raise MeasureError(f"the phase spans {(time[-1] - time[0]) * offset_hz:.2f} offset periods; {least_cycles} are needed")
    grid = time[0] + np.arange(whole * 64) / (64 * offset_hz)
    sampled = np.interp(grid, time, phase)
    slope, intercept = np.polyfit(grid - grid[0], sampled, 1)
    residue = sampled - (intercept + slope * (grid - grid[0]))
    angle = 2 * math.pi * offset_hz * (grid - grid[0])
    beta = 2 * math.pi * 2 * math.hypot(np.mean(residue * np.cos(angle)), np.mean(residue * np.sin(angle)))
    if beta <= 0:
        raise MeasureError("no phase modulation at the offset")
    return 20 * math.log10(beta / 2)
