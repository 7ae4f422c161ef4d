# ------------------------------------------------------------------------------
# measure.py: edges, periods and frequencies of sampled waveforms
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, volts, level, edge="rise"):
    """Times at which volts crosses level, linearly interpolated; edge is rise or fall."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and volts must be equal arrays of two samples or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    over = volts - level if edge == "rise" else level - volts
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    share = over[at] / (over[at] - over[at + 1])
    return time[at] + (time[at + 1] - time[at]) * share


def frequency(time, volts, level, after=0.0, least_cycles=3):
    """Mean frequency from rising crossings after a time; fewer than least_cycles cycles raises."""
    edges = crossings(time, volts, level, "rise")
    edges = edges[edges >= after]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {after:.3g} s; the signal does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])
