# Settling run against the whole loop

The plan asks that the loop bench's settling run (ring, buffers and counter
as the fitted stand-in `beh_ring_counter`, every other block on transistors)
come within 1 ps of the whole loop on transistors (`make loop-full`) at tt,
N = 16. Every run below is from the schematic at tt with nominal wire loads,
outside the sign-off, on one 8-core machine. The settling-run trials start
from one stored calibration (band 13, code 7, V_lock 0.37367 V, the counter's
FB delay 28.19 ps and high time 251.2 ps), the same as that of the loop bench
at tt in the clean-clone `.ci/run` of 4f73307, whose settling run they
reproduce to every printed digit when run unchanged.

| Run | lock_error_ps | static_offset_ps | settled_offset_ps |
|---|---|---|---|
| Whole loop, `make loop-full` on 4f73307 (same figures as on f7dd67d) | 7.02 | 6.84 | +4.41 |
| Settling run of the loop bench, `.ci/run` of 4f73307 | 5.17 | 4.97 | +2.12 |

## Attempt 1: the slow gate held through the ring's start kick (kept)

The core decks hold the tail's slow gate at its DC value until the pump's
enable (failure note on the slow gate's start kick). The whole loop went from
+5.13 to +4.41 ps, the settling run stayed at +2.12 ps: the gap went from
3.0 to 2.3 ps.

## Attempt 2: parts of the whole loop one at a time

Recorded in the datasheet's loop section: a copy of the counter's output
stage in the pump deck (offset +1.55 ps against +2.29 ps), the ring's DC
current onto VCTRL (10.077 nA with the ring, 10.079 nA without), the
stand-in's control lagging VCTRL by 30, 100 and 300 ps (+2.12, +2.12,
+2.13 ps) and the whole loop with the counter's digital stand-in (+2.91 ps).
None of the first three accounts for the gap; the last points at the counter.

## Attempt 3: the counter on transistors in the settling run

The settling deck with the counter (`pll_div`), the four clock buffers and the
three clock-input dummies of `pll_core` on transistors, clocked from a stand-in
ring with four phases that follows the same fitted quadratic in VCTRL, and
the reference aligned to the first FB edge of a 10 ns run of the same deck:

| Figure | This run | Whole loop |
|---|---|---|
| lock_error_ps | 7.55 | 7.02 |
| static_offset_ps | 7.37 | 6.84 |
| settled_offset_ps | +4.63 | +4.41 |
| UP and DN widths over the last ten cycles (ps) | 49.93 and 57.17 | not recorded |

The run took 3020 s of wall time on one core for its 500 ns, three times the
settling run. The bench's settling run reads UP and DN 49.83 and 57.18 ps wide:
the pulses at the pump are the same to 0.1 ps, while the phase error read at
the PFD's inputs moves by 2.4 ps.

## Attempt 4: the FB edge

FB's rising edge over the last cycles, time from its VDD/2 crossing to each
level (ps):

| Level | Stand-in (bench's settling run) | Counter, attempt 3 | Whole loop |
|---|---|---|---|
| 0.1 V | -13.63 | -4.16 | -3.91 |
| 0.3 V | -2.27 | -0.83 | -0.76 |
| 0.4 V | +2.33 | +0.86 | +0.82 |
| 0.6 V | +15.19 | +5.26 | +5.39 |

The stand-in's FB edge is about three times slower than the counter's. Its
gain keeps it as steep as a square wave at FB's rate, not as steep as the
counter's 2-fin output inverter makes it. The settling run with its FB
changed, from the same stored calibration:

| Change | lock_error_ps | static_offset_ps | settled_offset_ps | start_error_ps |
|---|---|---|---|---|
| none, step cap 3 ps (the bench) | 5.17 | 4.97 | +2.12 | +0.10 |
| none, step cap 2 ps | 5.20 | 4.99 | +2.21 | +0.39 |
| stand-in's FB gain times 4, ideal source | 8.14 | 7.89 | +5.14 | +0.08 |
| stand-in drives a copy of the counter's FB inverter (2 fins), gain times 4 | 7.52 | 7.31 | +4.55 | +6.90 |
| as above, gain as it was | 6.91 | 6.72 | +4.19 | +11.02 |

With the counter's own FB inverter driving the FB net from a stand-in edge of
about the counter's rate, the settling run comes within 0.14 ps of the whole
loop's settled offset and 0.5 ps of its lock error. In these two runs the lag
was not shortened by the inverter's delay, so they start 6.9 and 11.0 ps off
alignment; the bench would take the first FB edge from a short run of the
same deck, as the whole loop does. A steeper ideal edge reads higher still, so
the reading at VDD/2 depends on the edge's shape: the PFD answers FB at a
level other than VDD/2 (inferred from these runs; the PFD's input threshold
was not measured).

## Where it stands

The gap is the stand-in's FB edge, and the settling run that reads like the
whole loop has the stand-in drive a copy of the counter's FB inverter. That
settling run reads +4.55 ps at tt, over the 4 ps of the static_offset row,
as the whole loop does (+4.41 ps). The bench keeps its present stand-in, whose
+2.12 ps is low by about 2.4 ps, until the PFD and pump give a settled offset
under 4 ps with the counter's edge; the pending line `loop-full-comparison`
holds both. The loop's UP pulse is 7.2 ps narrower than its DN pulse in every
run here, while the pump bench, whose two inputs are driven alike, reads a
static offset of 1.92 ps and DN 1.41 ps longer than UP at zero error: the
difference between the PFD's REF and FB paths as the loop drives them is where
the offset is to be sought.
