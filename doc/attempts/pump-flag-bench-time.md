# Pump and flag bench time

The pump bench runs in CI since the pfd_charge_range row was added, with an aim
of about 1 CPU minute a corner, and CI gives the flag bench 2 CPU minutes a
corner. Both decks hold PFD, flag cell, pump, bias and drivers (about 430
devices), and both cap the time step at 2 ps, so their cost is set by the
simulated time: about 2.4 s of CPU a nanosecond at tt on the loaded machine
(load 7 to 8 on 8 cores).

## Attempt 1: a longer time step

Trial runs of the pump bench's pulse deck at tt and ss (schematic, new PFD):

| Deck | Step cap | Result |
|---|---|---|
| PWL edges | 10 ps, 25 ps | time step lost at the first REF edge (tt) |
| tanh edges | 10 ps, 20 ps | time step lost at the first REF edge (tt) |
| tanh edges, gear integration | 10 ps | time step lost at the first REF edge (tt) |
| tanh edges | 5 ps | runs at tt (reset pulse 0.8 ps long, offset 0.13 ps short of the 2 ps run), time step lost at ss |
| tanh edges, a 2 ps grid of breakpoints for 400 ps after each edge, 20 ps between | 20 ps | time step lost 270 ps after the first edge's grid (tt) |

Removing parts from a 3 ns trial deck at 10 ps showed that the PFD alone with
its driver loses the step, and that the deck without the PFD runs. The
operating point of the PFD is a proper reset state. Neither `itl4=100`,
`gmin=1e-15`, `chgtol=1e-16` nor `uic` helped. KLU and `bypass=1` left the CPU
time of a 5 ns trial unchanged (11.3 to 11.7 s), because the device models take
the time, not the matrix. The cap stays at 2 ps.

## Attempt 2: fewer and shorter runs

Pump bench: the pulse run and the enable runs were left out of the bench. The
reset pulse, static offset and charge gain come from the small errors of the
charge range deck, and the enable runs (about twice the rest) run with
`make pump-enable`. The range deck holds thirteen cycles, ±1 and ±3.5 ns at
N = 8 and 16 and the five small errors, with the first FB edge 0.3 ns into
the run. It took 134 to 159 CPU s a corner on the loaded machine, against 303 s
at tt for the bench before (at a load of 13).

Flag bench: the check cases and the first three probes of each sign share one
run, every later run halves each bracket with one probe a sign and no warm-up
cycle, and a run ends 0.6 reference periods after its last REF edge. The
bracket reaches 3.7 ps as before, in 95 ns of simulated time against 168 ns.
The runs took 217 (tt), 261 (ss) and 228 (ff) CPU s on the loaded machine,
against 342 to 400 s quiet and 7.8 to 8.1 CPU minutes in the CI run of edcd559
before. The bench's time limit is 10 minutes and the pump bench's 6.

Neither bench reaches its aim. A cheaper flag bench needs either a shorter
reference period in the search runs, which the thresholds do not depend on but
which the bench would no longer share with the loop, or a PFD load without the
pump's 180 devices; neither was done.
