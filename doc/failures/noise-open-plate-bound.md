# Noise testbench: open bank plates bounded too loosely

## 1. Observation

Bounding each open plate of the ring by its stage node's sensitivity plus the
largest over the cycle gave 0.60 ps for the 48 devices on the 24 open plates
at tt, band 13 (noise bench, schematic). Most of it was the flicker noise of
the 1-fin pull-ups NPH, which carry the plates' AC current when they swing
above VDD. Against a total near 2 ps, which the filtered tail aims at, that is
close to a tenth of the jitter power. A single 5 fC kick on PH0_C0 settled
within three periods at 80% of the stage node's shift, and did not drift back
over the next eight periods.

## 2. Cause

The bound allowed any mean for the plate's sensitivity, and the flicker term
is the square of that mean. A slow current into an open plate returns through
its pull-up, so the plate's mean sensitivity is set by what the plate's own
DC level does to the ring, not by the stage node's.

## 3. Fix

The stepped run adds a 1 µA step into one open plate of each bank of PH0,
and the plate's bound is its stage node's departure from its mean plus the
size of that step's sensitivity (2 pi times the frequency change per amp).
In the noise bench at tt on f443779 (schematic) the bound fell to 0.24 ps, of a total bound of 0.29 ps.
