# Charge pump: shared source switch bent the trim

## Observation

With one UP switch (12 rvt fins) and one DN switch (8 rvt fins) shared by all five bits, the pump bench passed at code 14, but the same DC sweep at ss gave 20.4 µA at code 7, 31.1 µA at code 14 and 39.8 µA at code 23, against 2.5 µA a unit.

## Cause

The switch drop grows with the code (32 mV at code 7, 66 mV at code 23 at ss), while the switch replica in the diode branch holds the drop of code 14 only. A mirror device at a gm/Id near 20 turns each 10 mV of source error into about 20% of current.

## Fix

Each bit has its own UP, DN and dummy switches with one rvt fin a unit, like the replica in the diode branch, so the drop is the same at every code. At ss the pump now gives 2.11 µA a unit at code 7, 2.10 at code 14 and 2.10 at code 23. The idle leakage rose from 3.5 nA to 7.3 nA at ss, because the off switches of all 31 units now leak into VCTRL through their current sources.
