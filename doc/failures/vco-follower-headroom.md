# pll_vco: V-to-I follower out of saturation at the top of the window

## 1. Observation

The first V-to-I of the compensated tail fed the follower NC1 from a PMOS
diode of 32 slvt fins at 200n. In DC runs of the tail alone (VGM held at
0.22 V) the tail current rose by only 2% from VCTRL = 0.40 V to 0.465 V at ss,
125 °C, 0.665 V, and the hot-over-cold ratio of the current fell from 1.32 at
0.2 V to 1.02 at the top of the window. In ring runs the half-window reach at
125 °C fell to 10 to 12%.

## 2. Cause

At 20 µA the diode held PD at 0.33 to 0.36 V, while the follower's source XC
rose to 0.26 to 0.30 V at the top of the window. With 60 to 90 mV across it,
NC1 left saturation, so the tail current stopped following VCTRL there, first
when hot.

## 3. Fix

The diode and its copy NCP2 were made 96 slvt fins at 80n. PD now sits at
0.45 V at 0.665 V, so NC1 keeps over 0.15 V of drain-source voltage across the
whole window at every corner.
