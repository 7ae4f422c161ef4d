# pll_preset: VCTRL settling within 512 reference cycles

## 1. Observation

The preset testbench steps the preset from V_mid to V_lo into the loop filter (4 kΩ in series with 72 pF, 1.8 pF in shunt, all scaled) and prints the remaining error at 512 reference cycles (2.048 µs) as preset_settle_mv. The error must be under 1 mV.

| Corner | preset_settle_mv |
|---|---|
| tt | 2.07 |
| ss | 5.30 |
| ff | 0.37 |

## 2. Cause

C1 charges through the Thevenin resistance of the divider, the switch and the series resistor of the filter, so the time constant is (5 kΩ + 0.5 kΩ + 4 kΩ) × 72 pF = 0.68 µs at tt and 0.98 µs at ss, not the 0.36 µs of R_th × C1 alone. VCTRL carries 5/9 of the C1 error. The time to reach 1 mV is about 2.5 µs at tt and 3.6 µs at ss. The step from V_lo to V_hi is twice as large and needs about one time constant more.

## 3. Status

The preset cannot settle faster with I_t = 15 µA and R_th = 5 kΩ, because a lower R_th needs a larger I_t for the same 75 mV, and the 4 kΩ of the filter stays in the path whatever R_th is. The miss remains open. A settling step of 1024 reference cycles meets 1 mV at every corner (0.6 mV at ss for the step from V_mid).
