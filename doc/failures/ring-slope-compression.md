# pll_tail: the ring's slope off the trim's secant by 8% at tt and 12.6% at ss

## 1. Observation

With the fast V-to-I's input at 512 slvt fins of 40 nm and RV at 450 Ω, the ring bench gave slope errors of +7.4% and -8.1% at V_mid -/+ 50 mV against the secant over V_mid +- 75 mV at tt (band 13), and +11.6% and -12.6% at ss (band 15), against the 5% of the ring_slope row.

## 2. Cause

The tail current was nearly linear in VCTRL, but the ring's frequency grows more slowly than its tail current, because VGM falls and the swing grows as the current rises (at tt, f rises as about the 0.63th power of the current at VDD/2). The slope therefore falls by about 15% over 100 mV, more when hot. The 512-fin input ran in weak inversion, where its 1/gm, about 100 Ω, is small against RV and gives little curvature of its own.

## 3. Fix

The input is 200 slvt fins at 200 nm with RV at 260 Ω, so that its 1/gm is near RV at VDD/2 and its current rises faster than linearly with VCTRL, and NT is 850 fins to keep the bands' mid-frequencies. The slope errors are within 3% at tt, ss and ff (ring bench). The attempts on the way are recorded in the attempts note on the ring's slope; the ss, -40 °C crossing is left at -8.9%.
