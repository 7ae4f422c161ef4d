# pll_tail: the reference's start stops the time step during a supply ramp

## 1. Observation

The tail bench's start run stopped with "Timestep too small ... trouble with node xtail.na" at 0.32 ns of a 1 ns supply ramp at tt, and with a 20 ns ramp at about 0.4 V of supply at ff and at ss, -40 °C. Adding the 2 GOhm shunt of the other decks, or gear integration, did not help at every corner.

## 2. Cause

PB and NA carry only gate and wire capacitance. When the start-up device kicks the reference's loop at a low supply, the loop's gain is high and its nodes switch within femtoseconds, faster than the time step can follow.

## 3. Fix

A 0.5 pF capacitor from PB to VDD (CPB) holds the mirror gate, the usual dominant pole of this reference. The start run passed at tt, ss, ff, ss at -40 °C and ff at 125 °C with a 20 ns ramp. CPB changes no DC value and slows the reference's start by about 20 ns.
