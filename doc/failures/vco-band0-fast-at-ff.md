# pll_vco: band 0 above 2 GHz at ff, -40 °C

## 1. Observation

The first sizing had a unit band capacitor of 17 fF, a fixed load of 32 fF per node and a control tail of 256 lvt fins. It gave the frequencies below at the window ends, from transients of the ring with its buffers.

| Condition | Band 0 at 0.20 V | Band 15 at VDD - 0.20 V |
|---|---|---|
| tt | 1.22 GHz | 6.43 GHz |
| ss, 125 °C, 0.665 V | not run | 4.19 GHz |
| ff, -40 °C, 0.735 V | 2.13 GHz | not run |

Band 0 missed the specification's 2.0 GHz at ff.

## 2. Cause

The bank capacitors scale with cap_scale while the device capacitance does not, and the devices also speed up at ff. Band 0 at 0.20 V is 1.74 times faster at ff, -40 °C, 0.735 V than at tt, and band 15 at the top of the window is 0.65 times as fast at ss. The span at tt must therefore exceed 5.3 to 1, against the 5.25 to 1 of the first sizing.

## 3. Fix

The unit capacitor was raised to 21 fF and the fixed load lowered to 28 fF. The control tail was split into 128 lvt and 96 slvt fins, which keeps the fine range and evens the gain over the window. With the final netlist the tt span is 1.06 to 6.60 GHz, band 0 reaches 1.85 GHz at ff and band 15 reaches 4.36 GHz at ss, the two ends that set the limits.
