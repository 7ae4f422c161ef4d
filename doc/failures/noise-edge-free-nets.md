# Noise testbench: free nets of the PFD's frozen decks

## 1. Observation

With every net of a cell held, the noise of a device on a net that does not
switch (the supply of a NAND's idle input, the bottom of a stack) never
reaches the crossing net's holding source, so those devices went uncounted.
Leaving every non-crossing net of the PFD free at each crossing gave
"Transient op failed, timestep too small ... trouble with node p_un1" at the
second crossing, and the reset chain (RX2, RX3, RB) settled up to 0.7 V away
from the edge run at the last two crossings. Holding every net that strayed
then cut off 18 devices, among them the bottom devices of the NAND stacks.
Ties of 1 Ω in place of the free nets failed in the same way, while the deck
with every net held by a source converged.

## 2. Cause

A net downstream of a gate held at mid-supply follows that gate at once in an
operating point, where in the edge run it has not yet moved. The reset loop
of the PFD (UQ, RX0 to RX3, RB) inverts round its length, so with its nets
free and UN2 held at mid-supply it has no operating point near the edge run.
Holding whatever strayed also held the stack nodes below the crossing gate,
which follow their gates at once and carry the bottom devices' noise.

## 3. Fix

Each crossing has a deck of its own. The ports, the crossing net and every
gate net in motion are held; a net that has rested at a rail for 20 ps and
every stack node are free, tied to their value in the edge run through 1 MΩ
without noise. A gate net driven by a device whose gate sits in mid-transition
(20% to 80% of VDD) is held from the start, which breaks the reset loop. A
free net that still strays by more than 25 mV is held and the deck runs again.
In the noise bench at tt on f443779 (schematic) every device of the PFD reaches a crossing, and the four counter
devices that do not (the reload register's RA to RB inverter and two keepers)
are left out with a bound of 0.17 ps.
