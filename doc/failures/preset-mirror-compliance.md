# pll_preset: preset step low at the slow corner

## 1. Observation

The first pll_preset mirrored I_t from a 128-fin diode with 50 mV of source degeneration into 192-fin push and pull sources, and steered them through 8-fin switches. The preset testbench gave a step below the expected 1.5 × I(IBN) × R_th, most of all at ss.

| Corner | preset_step_mv | Expected from ibias_ua | Error |
|---|---|---|---|
| tt | 70.85 | 73.1 | -3.1% |
| ss | 67.71 | 71.6 | -5.4% |
| ff | 72.33 | 74.1 | -2.4% |

The trim cancels a fixed mirror ratio, but not one that moves by 3% between corners.

## 2. Cause

At V_hi the push source has its drain at VDD/2 + 75 mV plus the switch drop, which left about 0.17 V across the device at ss (0.665 V). That is close to the edge of saturation for a 2 µm device at this current density, and the diode side sits at a much larger drain voltage. The pull sink sees the same at V_lo.

## 3. Fix

The switch drop was cut by 24-fin steering switches, degeneration was lowered to 30 mV, and the fin counts were doubled (256-fin diode, 384-fin sources). The lower current density lowers the saturation voltage, and the extra fins recover the matching lost to the smaller degeneration. With the testbench diode on IBN_CP made equal to the preset diode, the step error against 1.5 × ibias × R_th is now -1.2% at tt, -1.4% at ss and -1.0% at ff. The push and pull paths together contribute 1.6% sigma over 40 fixed seeds.
