# ------------------------------------------------------------------------------
# transfer.py: linear loop transfer, bandwidth and peaking
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class TransferError(ValueError):
    pass


def filter_impedance(s, r, c1, c2):
    """Z(s) of R in series with C1, all in shunt with C2."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency_hz, icp, kvco, divide, r, c1, c2, delay=0.0):
    """G(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / s / N, with a pure delay for the sampling PFD.

    icp in A, kvco in Hz per V; delay in s (half a reference period models the
    sample and hold of a charge pump).
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("divide", divide), ("r", r), ("c1", c1), ("c2", c2)):
        if not value > 0:
            raise TransferError(f"{name} must be positive, not {value!r}")
    s = 2j * math.pi * np.asarray(frequency_hz, float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (divide * s) * np.exp(-s * delay)


def closed_loop(frequency_hz, *loop, **options):
    gain = open_loop(frequency_hz, *loop, **options)
    return gain / (1 + gain)


def crossover_hz(icp, kvco, divide, r, c1, c2, delay=0.0):
    """Frequency at which |G| falls through 1."""
    def excess(log_f):
        return abs(open_loop(10 ** log_f, icp, kvco, divide, r, c1, c2, delay)) - 1
    grid = np.linspace(3, 10, 701)
    values = np.array([excess(point) for point in grid])
    falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if falls.size == 0:
        raise TransferError("the open-loop gain never falls through 1 between 1 kHz and 10 GHz")
    index = falls[0]
    return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-9)


def bandwidth_and_peaking(icp, kvco, divide, r, c1, c2, delay=0.0):
    """(-3 dB frequency of the closed loop in Hz, peaking in dB) of a type-II loop."""
    def magnitude(log_f):
        return abs(closed_loop(10 ** log_f, icp, kvco, divide, r, c1, c2, delay=delay))

    grid = np.linspace(3, 10, 2801)
    values = np.abs(closed_loop(10 ** grid, icp, kvco, divide, r, c1, c2, delay=delay))
    if abs(values[0] - 1) > 1e-3:
        raise TransferError(f"the closed loop does not pass 1 at low frequency ({values[0]:.4g})")
    peak = int(np.argmax(values))
    low, high = grid[max(peak - 1, 0)], grid[min(peak + 1, grid.size - 1)]
    best = minimize_scalar(lambda log_f: -magnitude(log_f), bounds=(low, high), method="bounded",
                           options={"xatol": 1e-9})
    peaking_db = 20 * math.log10(max(-best.fun, values[peak], 1.0))

    limit = 1 / math.sqrt(2)
    below = np.flatnonzero((values[:-1] >= limit) & (values[1:] < limit))
    below = below[below >= peak - 1]
    if below.size == 0:
        raise TransferError("the closed loop never falls 3 dB below 10 GHz")
    index = below[0]
    edge = brentq(lambda log_f: magnitude(log_f) - limit, grid[index], grid[index + 1], xtol=1e-10)
    return 10 ** edge, peaking_db
