# pll_vco: floating band-bank plates made the frequency creep

## 1. Observation

With the compensated tail, the loop bench at ss failed its check of the ten
transistor cycles: started with the reference 60 ps late, the phase error grew
from -59.8 to -78.4 ps instead of shrinking. The ring alone at the lock
voltage of band 15, pump off, ran at 3.9995 GHz from 5 to 10 ns after EN and at
4.0022 GHz from 55 to 60 ns, about 700 ppm faster, while the open-loop run that
sets the lock voltage measures the ring between 4.7 and 14 ns.

## 2. Cause

Node by node, the tail's reference, V-to-I and rails settled within 5 ns. The
bottom plate of a bank capacitor whose switch is off (PH0_C0 in band 15) has no
DC path but the off switch's junction and leakage. It was pumped by the ring's
swing from 0.10 V at 2 ns to 0.175 V at 36 ns, and the plate's capacitance to
the ring moved with it.

## 3. Fix

Each of the 32 plates has a 1-fin PMOS to VDD, gated by the same SW line as its
switch, so an off plate is held at VDD from the first cycle.
