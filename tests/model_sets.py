# ------------------------------------------------------------------------------
# model_sets.py: small parameter sets with known answers
# ------------------------------------------------------------------------------

import numpy as np

from pllmodel.parameters import Parameters


def linear_set(kvco_share=1.6, unit=2.5e-6, down_share=1.0, skew=0.0, leak=0.0, band_step=0.06, reset=40e-12):
    """Flat pump bits, straight ring curves about 0.35 V, ideal filter of the plan."""
    pump_volts = np.linspace(0.0, 0.7, 15)
    up = [[unit * (1 << bit)] * pump_volts.size for bit in range(5)]
    down = [[unit * (1 << bit) * down_share] * pump_volts.size for bit in range(5)]
    ring_volts = np.linspace(0.1, 0.6, 6)
    ring = [[2.0e9 * (1 + band_step) ** band * (1 + kvco_share * (volts - 0.35)) for volts in ring_volts]
            for band in range(16)]
    return Parameters(corner="tt", vdd=0.7, f_ref=250e6, r_ohm=4e3, c1_f=72e-12, c2_f=1.8e-12,
                      pump_volts=pump_volts.tolist(), up_amps=up, down_amps=down,
                      leak_on_amps=[leak] * pump_volts.size, leak_off_amps=[leak] * pump_volts.size,
                      pfd_reset_s=reset, pfd_skew_s=skew, ring_volts=ring_volts.tolist(), ring_hz=ring,
                      fb_delay_s=30e-12, preset_volts={"mid": 0.35, "lo": 0.275, "hi": 0.425}, preset_ohm=5e3)
