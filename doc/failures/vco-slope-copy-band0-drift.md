# pll_vco: slope copy overcompensates band 0 over temperature

## 1. Observation

With the V-to-I slope made to rise when hot (candidate H of
doc/attempts/ring-temperature.md), the drift bench met every row at ss and ff,
but the ring bench printed drift_pct of 6.9 to 10.8% at every corner, against
3.3 to 3.9% before. Band 15 at VDD/2 moved by only -1.3 to +2.2%, while band 0
ran 8 to 11% faster at 125 °C than at -40 °C. At ss, 125 °C, 0.665 V the top
band also stepped 15.2% against a half-window reach of 13.8%.

## 2. Cause

The tail current at VDD/2 now rises by about 24% from -40 to 125 °C, which is
what band 15 needs. Every band sees the same tail current, so band 0, whose
frequency at a fixed current falls less when hot than that of band 15 (it
carries the whole bank and saturates less), runs fast when hot. Without the
square-law NDIR the top of the window at 125 °C narrows again, and the smaller
NT lets the ring saturate less, which widens the step into band 15.

## 3. Fix

Not found yet. The compensation must depend less on the band, for example a
rise of the tail current that is split between the fine range and a band
dependent part, or a ring whose slowdown at a fixed current does not depend on
its load. Until then the schematic keeps the compensated tail.
