# pll_tail: half-window reach under the band step at ss

## 1. Observation

With RV at 520 Ω the ring bench at ss, 125 °C, 0.665 V gave a half-window reach of 13.5% against a largest band step of 14.6%, so a lock point half a band step from VDD/2 could fall outside the window.

## 2. Cause

The fast part gave 4.7 mA/V at VDD/2 at ss (with R at 1.2 times nominal) against 5.1 mA/V for the previous tail, whose direct device added a square-law rise near the top of the window. The tail current at VDD/2 was held where it was, so the relative tuning range fell.

## 3. Fix

RV is 450 Ω, about 7 mA/V on the tail at VDD/2 at tt. The reach at ss is 15.8% against a step of 14.8%, and 27.7% against 18.0% at ss, -40 °C, 0.665 V.
