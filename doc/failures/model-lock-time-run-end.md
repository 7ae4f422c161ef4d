# Model bench: lock time lost at the end of the run

## 1. Observation

At ss, N = 16, the model bench printed "lock never" for a loop whose phase
error had stayed within 3.5 ps from 1.4 µs after release to the end of the
4 µs run.

## 2. Cause

The run ended two reference edges after the last feedback edge. Each
reference edge is paired with the nearest feedback edge, so those two were
paired with the last feedback edge, 4 and 8 ns away, and counted as errors
outside the lock band at the very end of the run.

## 3. Fix

Reference edges more than half a period after the last feedback edge are left
out of the lock time, with a test of a run whose feedback stops two edges
early (tests/test_model.py).
