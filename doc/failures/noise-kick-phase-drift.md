# Noise testbench: kick phases taken against the unkicked run

## 1. Observation

The kicked run of the noise bench fell behind the unkicked reference as its
kicks added up, because every kick of a train had the same sign. At the kicks
it lay -1.6 to +11.4 ps behind on PH0, +9.3 to +34.4 ps on VGM and up to
+61.5 ps by the last train (the plate PH0_C1), a quarter of a period. Each
kick's phase was still read against the reference's rising edges, so the
sensitivity of every train after the first was placed early in the cycle by
the departure. Where the sensitivity is steep (the PH0 edge) this read low.

Rerunning the analysis of the tt run on 93c60d4 (schematic) with each kick
placed against the kicked run's own cycle, on the same simulation files, gave
the figures below.

| Figure | As run | Phase corrected |
|---|---|---|
| NMOS latch devices | 0.279 ps | 0.443 ps (2.5 times the power) |
| PMOS latch devices | 0.436 ps | 0.417 ps |
| ring devices at 1 MHz, free running | -93.67 dBc/Hz | -92.84 dBc/Hz |
| jitter | 2.1955 ps | 2.2172 ps |

## 2. Cause

A kick's settled shift is measured from the step in the departure between the
edges before and after it, which does not depend on how far the run has
drifted. Its phase does, and a departure of D moves it by 2 pi D / T.

## 3. Fix

The departure at each kick is taken from a straight line through the settled
edges before it, and the kick is placed against the reference at its time
less that departure. The kicks of each train alternate in sign, so that the
shifts of neighbours nearly cancel and the kicked run stays within about one
shift of the reference. The bench fails when the departure at any kick passes
1% of a period, and prints the largest (kick_departure_pct).

In the noise bench at tt on d18fa64 (schematic) the largest departure was
1.80 ps (0.72% of a period), on LN. The jitter read 2.2175 ps, the ring's
devices -92.84 dBc/Hz at 1 MHz and the NMOS latch devices 0.444 ps, within
0.2% in power of the corrected rerun above. The plate train, whose phase had
been a quarter of a period out, now gives 0.106 ps for the bank devices
against 0.122 ps.
