# Loop bench: the stand-in's FB edge is slower than the counter's

## Observation

At tt, N = 16, the loop bench's settling run settled at +2.12 ps with a lock
error of 5.17 ps, where the whole loop on transistors (`make loop-full`)
settled at +4.41 ps with 7.02 ps. The settling run with the counter on
transistors, clocked from a stand-in ring, read +4.63 ps and 7.55 ps, while
its UP and DN pulses matched the bench's to 0.1 ps (trial runs, schematic,
outside the sign-off; attempts on the settling run against the whole loop).

## Cause

The stand-in `beh_ring_counter` makes FB from a tanh whose gain keeps the edge
as steep as a square wave at FB's rate: 28.8 ps from 0.1 V to 0.6 V, against
9.4 ps for the counter's 2-fin output inverter (9.3 ps in the whole loop). The
phase error is read at VDD/2 on both PFD inputs, and with the slower edge the
reading moves by about 2.4 ps for the same pulses at the pump.

## Fix

A settling run whose stand-in drives a copy of the counter's FB inverter
into the FB net read +4.55 ps and 7.52 ps, within 0.14 ps and 0.5 ps of the
whole loop. It is not in the bench yet: it needs the first FB edge from a
short run of the same deck (the driver's delay moves the start by about 7 ps),
and it reads the settled offset over the static_offset row's 4 ps at tt, so
it lands with a repair of the PFD and pump offset. Until then the pending
line `loop-full-comparison` says that the bench's static offset reads about
2.4 ps low at tt.
