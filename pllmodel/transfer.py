# ------------------------------------------------------------------------------
# transfer.py: sampled loop transfer, bandwidth and peaking
# ------------------------------------------------------------------------------

import math
from numbers import Real

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import brentq, minimize_scalar
from scipy.signal import lfilter

SEARCH_DECADES = 5             # the bandwidth search starts this far below half the reference rate
SEARCH_POINTS  = 2001


class TransferError(ValueError):
    pass


class SampledLoop:
    """The charge-pump loop seen at the reference edges.

    At each REF edge the pump puts a charge q = Icp·e on VCTRL, where e is the
    FB edge's lag in seconds. The filter (R and C1 in series, C2 in shunt)
    answers a unit charge with

        v(t) = 1/Ct + C1/(Ct·C2)·exp(-t/tau),    Ct = C1 + C2,    tau = R·C1·C2/Ct

    and the ring turns that into an FB advance, in seconds, of

        g(t) = Kvco/(N·f_ref)·∫v dt = Kvco/(N·f_ref)·[t/Ct + R·(C1/Ct)²·(1 - exp(-t/tau))].

    The FB edges that follow see it at t = n·T (T = 1/f_ref, n ≥ 1), so with
    a = exp(-T/tau), which is 0 when R or C2 is 0,

        L(z) = Icp·Kvco/(N·f_ref)·[T/Ct·z/(z - 1)² + R·(C1/Ct)²·(1 - a)·z/((z - 1)(z - a))]

    H(z) = L/(1 + L) carries the reference phase to the output phase, and
    E(z) = 1/(1 + L) the ring's own phase. Icp is in A, Kvco in Hz per V. The
    polynomials below are in z^-1, lowest power first.
    """

    def __init__(self, icp, kvco, divide, r, c1, c2, f_ref):
        positive = {"icp": icp, "kvco": kvco, "divide": divide, "c1": c1, "f_ref": f_ref}
        for name, value in (positive | {"r": r, "c2": c2}).items():
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) \
                    or value < 0 or (name in positive and value == 0):
                need = "a positive number" if name in positive else "a number of 0 or more"
                raise TransferError(f"{name} must be {need}, not {value!r}")
        self.f_ref = float(f_ref)
        period = 1 / self.f_ref
        total = c1 + c2
        tau = r * c1 * c2 / total
        a = math.exp(-period / tau) if tau > 0 else 0.0

        gain = icp * kvco / (divide * self.f_ref)
        ramp = period / total
        jump = r * (c1 / total) ** 2 * (1 - a)
        self.numerator = gain * np.array([0.0, ramp + jump, -(a * ramp + jump)])
        self.denominator = polynomial.polymul([1.0, -2.0, 1.0], [1.0, -a])
        self.characteristic = polynomial.polyadd(self.denominator, self.numerator)     # 1 + L

    # ------------------------------------------------------------------------------
    # Transfers
    # ------------------------------------------------------------------------------

    def open_loop(self, frequency_hz):
        """L on the unit circle, z = exp(j·2·pi·f/f_ref), for 0 < f <= f_ref/2."""
        frequency = np.asarray(frequency_hz, float)
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) \
                or np.any(frequency > 0.5 * self.f_ref * (1 + 1e-9)):
            raise TransferError(f"the sampled loop is evaluated above 0 and up to {0.5 * self.f_ref:.6g} Hz")
        w = np.exp(-2j * math.pi * frequency / self.f_ref)
        return polynomial.polyval(w, self.numerator) / polynomial.polyval(w, self.denominator)

    def closed_loop(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def error(self, frequency_hz):
        return 1 / (1 + self.open_loop(frequency_hz))

    def poles(self):
        """Roots in z of the closed loop's denominator."""
        return np.roots(np.trim_zeros(self.characteristic, "b"))

    def step_response(self, edges):
        """Output phase at REF edges 0 to edges - 1 after a unit reference step at edge 0."""
        return lfilter(self.numerator, self.characteristic, np.ones(int(edges)))

    # ------------------------------------------------------------------------------
    # Bandwidth and peaking
    # ------------------------------------------------------------------------------

    def bandwidth_and_peaking(self):
        """(-3 dB frequency of H in Hz, its largest magnitude in dB), searched up to half the reference rate."""
        # a pole on the unit circle within rounding counts as unstable
        largest = float(np.max(np.abs(self.poles())))
        if largest >= 1 - 1e-9:
            raise TransferError(f"the sampled loop is unstable, with a pole at |z| = {largest:.6f}")

        nyquist = 0.5 * self.f_ref
        grid = np.linspace(math.log10(nyquist) - SEARCH_DECADES, math.log10(nyquist), SEARCH_POINTS)

        def magnitude(log_f):
            return np.abs(self.closed_loop(10 ** np.minimum(log_f, grid[-1])))

        values = magnitude(grid)
        if abs(values[0] - 1) > 1e-3:
            raise TransferError(f"the closed loop does not pass 1 at low frequency ({values[0]:.4g})")

        peak = int(np.argmax(values))
        low, high = grid[max(peak - 1, 0)], grid[min(peak + 1, grid.size - 1)]
        best = minimize_scalar(lambda log_f: -magnitude(log_f), bounds=(low, high), method="bounded",
                               options={"xatol": 1e-9})
        peaking_db = 20 * math.log10(max(-best.fun, values[peak], 1.0))

        limit = 1 / math.sqrt(2)
        falls = np.flatnonzero((values[:-1] >= limit) & (values[1:] < limit))
        falls = falls[falls >= peak - 1]
        if falls.size == 0:
            raise TransferError("the closed loop does not fall 3 dB below half the reference rate")
        index = falls[0]
        edge = brentq(lambda log_f: magnitude(log_f) - limit, grid[index], grid[index + 1], xtol=1e-10)
        return 10 ** edge, peaking_db
