# Logic harness: FB and monitors driven a period late

## 1. Observation

With the counter held through the release step and the first lock window
opened three REF cycles after the release, the controller around the model
counted 63 FB edges in its first window, where the counter on silicon gives
64, and LOCK came after five windows instead of four.

## 2. Cause

The harness ran the model for a whole REF period once it had read the
controller's outputs at a rising edge, and drove every FB edge and every UP
and DN monitor level one period after its time in the model. The controller
therefore saw the analog loop one cycle late. In lock this shifts every FB
edge by a period and leaves the window counts unchanged, but the first FB edge
after HOLD falls reached the Gray counter one cycle after the first window had
opened.

## 3. Fix

The harness advances the model in half periods: to the falling REF edge after
reading the outputs at a rising edge, and to the next rising edge after reading
en_pump at the falling edge, where the controller changes it. FB edges and
monitor levels are driven at their own times in the model, no earlier than one
simulator step after the read. FB pulses are 200 ps wide, under half the
shortest FB period, so that a pulse can be ended before the next edge is known.
The case lock_after_four_windows of the logic bench checks the first window's
count and LOCK at exactly 3 + 4 × 64 cycles after the release.
