# ------------------------------------------------------------------------------
# parameters.py: block parameters of the loop model
# ------------------------------------------------------------------------------

import json
import numbers
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class ParameterError(ValueError):
    pass


class Curve:
    """A cubic spline through measured points, continued by straight lines past its ends.

    Evaluated by hand, because the loop model calls it some ten thousand times a
    reference microsecond and scipy's own call costs more than the arithmetic.
    """

    def __init__(self, volts, values):
        spline = CubicSpline(np.asarray(volts, float), np.asarray(values, float))
        self.knots = spline.x
        self.coefficients = spline.c
        self.ends = (self.knots[0], self.knots[-1])
        self.end_values = (float(spline(self.knots[0])), float(spline(self.knots[-1])))
        self.end_slopes = (float(spline(self.knots[0], 1)), float(spline(self.knots[-1], 1)))

    def __call__(self, volts):
        volts = np.asarray(volts, float)
        low, high = self.ends
        inside = np.minimum(np.maximum(volts, low), high)
        index = np.minimum(np.searchsorted(self.knots, inside, "right") - 1, self.knots.size - 2)
        offset = inside - self.knots[index]
        c = self.coefficients[:, index]
        value = ((c[0] * offset + c[1]) * offset + c[2]) * offset + c[3]
        if volts.min() < low:
            value = value + np.minimum(volts - low, 0.0) * self.end_slopes[0]
        if volts.max() > high:
            value = value + np.maximum(volts - high, 0.0) * self.end_slopes[1]
        return value

    def slope(self, volts):
        low, high = self.ends
        inside = min(max(float(volts), low), high)
        index = min(max(int(np.searchsorted(self.knots, inside)) - 1, 0), self.knots.size - 2)
        offset = inside - self.knots[index]
        c = self.coefficients[:, index]
        return float((3 * c[0] * offset + 2 * c[1]) * offset + c[2])


BANDS      = 16
BITS       = 5
DAC_CODES  = 31             # release DAC codes run -31 to 31
TABLE_STEP = 0.5e-3


@dataclass
class Parameters:
    """What the loop model needs of each block, as measured at one corner.

    Currents are magnitudes in A on a grid of VCTRL in V; leakage is the signed
    current into VCTRL. Ring frequencies are in Hz, one row a band.
    """

    corner:          str
    vdd:             float
    f_ref:           float
    r_ohm:           float
    c1_f:            float
    c2_f:            float
    pump_volts:      list
    up_amps:         list            # [bit][point]
    down_amps:       list            # [bit][point]
    leak_on_amps:    list            # pump enabled and idle
    leak_off_amps:   list            # pump disabled
    pfd_reset_s:     float | None
    pfd_skew_s:      float | None    # FB path minus REF path inside the PFD
    ring_volts:      list
    ring_hz:         list            # [band][point]
    fb_delay_s:      float | None    # CLK0 edge to the FB pin
    preset_volts:    dict            # mid, lo, hi
    preset_ohm:      float
    preset_dac_volts: dict | None = None    # release DAC level of each measured code, keys "-31" to "31"
    source:          dict = field(default_factory=dict)
    charge_gain_ratio: float = 1.0   # charge a cycle per second of error, small errors, over the static current

    def __post_init__(self):
        self.check()
        self._pump_volts = np.asarray(self.pump_volts, float)
        self._up = np.asarray(self.up_amps, float)
        self._down = np.asarray(self.down_amps, float)
        self._leak_on = np.asarray(self.leak_on_amps, float)
        self._leak_off = np.asarray(self.leak_off_amps, float)
        self._codes = {}
        self._ring = [Curve(self.ring_volts, row) for row in self.ring_hz]

        # The loop model asks for f(VCTRL) some ten times an FB edge, so each curve is also
        # tabulated every 0.5 mV from 0.1 V below ground to 0.1 V above VDD; between those
        # points the straight line is within a few hertz of the spline.
        self._table_volts = np.arange(-0.1, self.vdd + 0.1 + TABLE_STEP / 2, TABLE_STEP)
        self._table = np.array([curve(self._table_volts) for curve in self._ring])

    # ------------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------------

    def check(self):
        for name in ("vdd", "f_ref", "r_ohm", "c1_f", "c2_f", "preset_ohm"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        # A set for the static analysis alone leaves the edge timing out.
        timing = [self.pfd_reset_s, self.pfd_skew_s, self.fb_delay_s]
        if any(value is not None for value in timing):
            if any(not isinstance(value, (int, float)) or not np.isfinite(value) for value in timing):
                raise ParameterError("pfd_reset_s, pfd_skew_s and fb_delay_s must be finite numbers, or all None")
            if self.pfd_reset_s <= 0:
                raise ParameterError(f"pfd_reset_s must be positive, not {self.pfd_reset_s!r}")
        pump_volts = np.asarray(self.pump_volts, float)
        ring_volts = np.asarray(self.ring_volts, float)
        for name, volts in (("pump_volts", pump_volts), ("ring_volts", ring_volts)):
            if volts.ndim != 1 or volts.size < 4 or np.any(np.diff(volts) <= 0):
                raise ParameterError(f"{name} must rise through four points or more")
        for name in ("up_amps", "down_amps"):
            table = np.asarray(getattr(self, name), float)
            if table.shape != (BITS, pump_volts.size) or not np.all(np.isfinite(table)):
                raise ParameterError(f"{name} must hold {BITS} rows of {pump_volts.size} finite currents")
        for name in ("leak_on_amps", "leak_off_amps"):
            table = np.asarray(getattr(self, name), float)
            if table.shape != pump_volts.shape or not np.all(np.isfinite(table)):
                raise ParameterError(f"{name} must hold {pump_volts.size} finite currents")
        ring = np.asarray(self.ring_hz, float)
        if ring.shape != (BANDS, ring_volts.size) or not np.all(ring > 0):
            raise ParameterError(f"ring_hz must hold {BANDS} rows of {ring_volts.size} positive frequencies")
        if set(self.preset_volts) != {"mid", "lo", "hi"}:
            raise ParameterError("preset_volts must give mid, lo and hi")
        if not self.preset_volts["lo"] < self.preset_volts["mid"] < self.preset_volts["hi"]:
            raise ParameterError("the presets must rise from lo through mid to hi")
        if self.preset_dac_volts is not None:
            dac_table(self.preset_dac_volts)
        ratio = self.charge_gain_ratio
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not 0.5 < ratio < 1.5:
            raise ParameterError(f"charge_gain_ratio must lie between 0.5 and 1.5, not {ratio!r}")

    # ------------------------------------------------------------------------------
    # Block responses
    # ------------------------------------------------------------------------------

    def pump_currents(self, code, vctrl):
        """(UP, DN) current magnitudes of a trim code at a control voltage, held flat past the sweep.

        The static currents are scaled by the charge gain ratio, so a pulse carries the charge that the PFD and pump give.
        """
        if code not in self._codes:
            if not 0 <= code < 1 << BITS:
                raise ParameterError(f"code {code} is outside 0 to 31")
            weights = np.array([(code >> bit) & 1 for bit in range(BITS)], float) * self.charge_gain_ratio
            self._codes[code] = (weights @ self._up, weights @ self._down)
        up, down = self._codes[code]
        return float(np.interp(vctrl, self._pump_volts, up)), float(np.interp(vctrl, self._pump_volts, down))

    def preset_level(self, preset):
        return preset_level(self, preset)

    def leakage(self, vctrl, pump_on):
        return float(np.interp(vctrl, self._pump_volts, self._leak_on if pump_on else self._leak_off))

    def frequency(self, band, vctrl):
        """Ring frequency of a band; straight lines continue the curve past the measured points.

        VCTRL beyond 0.1 V outside the rails is held at that edge of the table.
        """
        return np.maximum(np.interp(vctrl, self._table_volts, self._table[band]), 1e6)

    def gain(self, band, vctrl):
        """Ring gain df/dV in Hz per V."""
        return self._ring[band].slope(vctrl)

    # ------------------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------------------

    def to_json(self, path, **extra):
        data = asdict(self) | extra
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}")
        known = {name for name in cls.__dataclass_fields__}
        missing = known - set(data) - {"source", "preset_dac_volts", "charge_gain_ratio"}
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(sorted(missing))}")
        return cls(**{name: value for name, value in data.items() if name in known})


# ------------------------------------------------------------------------------
# Release DAC
# ------------------------------------------------------------------------------

def is_dac_code(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool) and -DAC_CODES <= value <= DAC_CODES


def dac_table(table):
    """(codes, volts) of a measured DAC table, checked: two codes or more, levels rising with the code."""
    if not isinstance(table, dict) or len(table) < 2:
        raise ParameterError("preset_dac_volts must map two or more DAC codes to volts")
    pairs = []
    for key, value in table.items():
        if not isinstance(key, str) or not re.fullmatch(r"-?\d+", key) or not is_dac_code(int(key)):
            raise ParameterError(f"preset_dac_volts has the key {key!r}, not a code from -{DAC_CODES} to {DAC_CODES}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ParameterError(f"preset_dac_volts gives {value!r} for code {key}, not a finite level")
        pairs.append((int(key), float(value)))
    pairs.sort()
    codes = np.array([code for code, _ in pairs], float)
    volts = np.array([level for _, level in pairs])
    if np.any(np.diff(codes) == 0):
        raise ParameterError("preset_dac_volts gives one code twice")
    if np.any(np.diff(volts) <= 0):
        raise ParameterError("the levels of preset_dac_volts must rise with the code")
    return codes, volts


def preset_level(parameters, preset):
    """Source level of a preset: mid, lo, hi, or a release DAC code.

    A code takes the measured table when there is one, straight between its codes
    and along its end segments past them, and otherwise V_mid + d·(V_hi - V_lo)/32.
    """
    volts = parameters.preset_volts
    if isinstance(preset, str):
        return volts[preset]
    if not is_dac_code(preset):
        raise ParameterError(f"the preset {preset!r} is neither mid, lo, hi nor a DAC code")
    table = getattr(parameters, "preset_dac_volts", None)
    if table is None:
        return volts["mid"] + preset * (volts["hi"] - volts["lo"]) / 32
    codes, levels = dac_table(table)
    index = min(max(int(np.searchsorted(codes, preset)) - 1, 0), codes.size - 2)
    share = (preset - codes[index]) / (codes[index + 1] - codes[index])
    return float(levels[index] + share * (levels[index + 1] - levels[index]))
