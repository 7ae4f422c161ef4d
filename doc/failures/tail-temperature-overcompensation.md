# pll_tail: ring frequency rising when hot

## 1. Observation

The first split tail, with the slow part taken from the ring's own reference as it was (20 rvt fins against 16 slvt fins over 11.9 kΩ), gave a ring frequency at VDD/2 that rose by 5.5% from -40 to 125 °C at tt and by 6.9% at ss (ring bench), against 2.4% and 3.3% for the previous tail.

## 2. Cause

The fast follower's Vgs falls by about 50 mV from -40 to 125 °C, which adds about 0.43 mA to the tail at every VCTRL. Together with a slow part that holds its current within 3% over temperature, the tail current at VDD/2 rose by 22%, where about 15% holds the frequency.

## 3. Fix

The reference's slvt device NR4 was cut to 5 fins and RR to 7.6 kΩ. The threshold step between NR3 and NR4 then carries a PTAT term of opposite sign, and the slow current falls by about a fifth from -40 to 125 °C. The tail current at VDD/2 rises by 15% over that range, and the ring's drift at VDD/2 is 1.7% at tt and 3.2% at ss.
