# ------------------------------------------------------------------------------
# noise_point.py: loop point of the noise bench
# ------------------------------------------------------------------------------

import os

import numpy as np

from pllmodel.parameters import BITS, Curve

from . import blocks, ring
from .model import counted_calibration, lock_point

F_REF            = 250e6
DIVIDE           = 16


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Loop point
# ------------------------------------------------------------------------------

class MeasuredBands:
    """Ring curves of the bands that the calibration visits, each simulated when first asked for.

    It answers frequency() as the model's parameter set does, so the model's own
    calibration and lock point run on it, at the cost of the bands they visit.
    """

    def __init__(self, vdd, preset_volts, folder):
        self.vdd, self.preset_volts, self.folder = vdd, preset_volts, folder
        self.speed = ring.PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "ss"), 1.0)
        self.middle, self.curves = {}, {}

    def levels(self):
        presets = self.preset_volts
        return sorted({round(value, 4) for value in (blocks.WINDOW_GAP, presets["lo"], presets["mid"], presets["hi"],
                                                     self.vdd - blocks.WINDOW_GAP)})

    def curve(self, band):
        if band not in self.curves:
            levels = self.levels()
            found = ring.band_frequencies(band, levels, self.vdd, self.folder, self.speed,
                                          name=f"noise_band{band:02d}", options=blocks.OPTIONS)[0]
            values = [found[level] for level in levels]
            if np.any(np.diff(values) <= 0):
                raise NoiseError(f"band {band}: the ring's frequency does not rise with VCTRL")
            self.curves[band] = Curve(levels, values)
        return self.curves[band]

    def frequency(self, band, volts):
        if band in self.curves:
            return float(self.curves[band](volts))
        middle = self.preset_volts["mid"]
        if abs(volts - middle) > 1e-9:
            return float(self.curve(band)(volts))
        if band not in self.middle:
            found = ring.band_frequencies(band, [middle], self.vdd, self.folder, self.speed,
                                          name=f"noise_mid{band:02d}", options=blocks.OPTIONS)[0]
            self.middle[band] = found[round(middle, 4)]
        return self.middle[band]

    def gain(self, band, volts):
        return self.curve(band).slope(volts)


def loop_point(folder, vdd):
    """Band, code, lock point and the loop model's parameters at N = DIVIDE, found as the controller finds them."""
    v_mid, v_lo, v_hi, _ = blocks.preset_levels(folder, tag="noise")
    bands = MeasuredBands(vdd, {"mid": v_mid, "lo": v_lo, "hi": v_hi}, folder)
    band, code, fault = counted_calibration(bands, DIVIDE)
    v_lock = lock_point(bands, band, DIVIDE * F_REF)
    if v_lock is None:
        raise NoiseError(f"band {band} does not reach {DIVIDE * F_REF / 1e9:.3f} GHz between the rails")
    volts, up, down, _, _ = blocks.pump_tables(vdd, folder, tag="noise")
    weights = np.array([(code >> bit) & 1 for bit in range(BITS)], float)
    icp = 0.5 * sum(float(np.interp(v_lock, volts, weights @ table)) for table in (up, down))
    r, c1, c2 = blocks.filter_parameters(folder, tag="noise")
    return {"band": band, "code": code, "fault": fault, "v_lock": v_lock, "kvco": bands.gain(band, v_lock),
            "icp": icp, "r": r, "c1": c1, "c2": c2, "bands_run": sorted(set(bands.middle) | set(bands.curves))}
