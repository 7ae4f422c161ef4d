# pll_tail: enable switch in the fast V-to-I's drain

## 1. Observation

With a 96-fin lvt PMOS between the mirror diode NV3 and the follower NV1, gated by ENB, the tail current stopped rising above VCTRL = 0.45 V at tt, 25 °C (slope 0.3 mA/V at VDD - 0.2 V against 5.9 mA/V at VDD/2).

## 2. Cause

The switch's source sat on the diode node PV at about 0.44 V, so its gate drive was only 0.44 V. It dropped 170 mV at 0.35 V of VCTRL, and NV1 left saturation near the top of the window.

## 3. Fix

The switch was moved to the sources of both mirror PMOS devices, where it had the full gate drive and dropped about 5 mV, and then removed with the enable of the fast part (loop cycles: VCTRL kicked at the ring's enable). The V-to-I now has no switch.
