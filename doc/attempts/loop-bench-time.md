# Loop bench CPU time

The plan gives the loop bench 15 CPU minutes a run on a quiet machine, four
runs in CI (tt, ss, ff, and ss with doubled wire loads), with every figure, run
and check kept.

## Attempt 1: profile of the bench as built

Run: `signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0`
(schematic, the design before this work), on the shared 8-core machine with a
load average of 6 to 13. The bench printed 1909.9 s of ngspice CPU
(31.8 minutes). The ngspice log does not print its CPU time in batch mode, so
the bench now prints the CPU time of each run (`# NAME: s of ngspice CPU`,
from the children's rusage). The next run of the bench (same load, the changes
of attempt 2 but the ring runs, the first open-loop run and the band count
already cut) gave the split below.

| Run | Simulated | Devices | CPU (s) |
|---|---|---|---|
| presets, operating points | | 160 | under 1 |
| ring runs, 6 (band search and trim) | 6 ns each | 160 | 6 each, 37 in all |
| slow gate operating points, 2 | | | 8 |
| first open-loop run of the core | 13 ns | 920 | 110 |
| second open-loop run of the core | 19 ns | 920 | 156 |
| settling run (stand-in ring and counter) | 500 ns | 490 | 870 |
| model's block runs | | | under 10 |
| first FB edge of the core (align) | 10 ns | 920 | 84 |
| ten transistor cycles | 52.6 ns | 920 | 418 |
| whole bench | | | 1762 |

Every run is held at its time-step cap for nearly all of its points (the
settling run wrote 166,677 points over 500 ns at a 3 ps cap, the open-loop run
9,510 over 19 ns at 2 ps), so the CPU time is the simulated time over the cap
times the device count. The settling run alone takes half the bench.

## Attempt 2: cuts that keep every figure

- The ring runs of the band search and trim carry the counter's clock input
  dummy on CLK0 in place of the counter (280 devices that load nothing on
  CLK0). At tt the band (13), its count (243), Δcount (313) and the code (7)
  stayed the same, and the gain moved from 8.0515 to 8.0525 GHz/V. A ring run
  fell from about 23 s of wall time to 6 s of CPU.
- A band that the band search has counted is not run again (the neighbouring
  band was band 14, counted in the binary search).
- The first open-loop run stops at 13 ns instead of 19 ns. It only places the
  second run, which now also no longer needs to land on the target, because
  every loop run starts where the moved fit gives 4 GHz.
- The run that found the first FB edge for the ten transistor cycles is
  dropped. The second open-loop run's first FB edge came 0.20 ps after it at
  tt, since the decks differ only in the pump's enable before that edge, and
  the ten cycles now print and check their alignment instead.

These remove about 250 s of CPU at tt at the same load. The settling run
(870 s) is left as it was. The bench is still over 15 minutes, and the
settling run alone takes 14.5 minutes at this load. It can only be cut by its
time-step cap (3 ps, the others are at 2 ps), by fewer devices (the phase flag
is 105 of its 490) or by a shorter run, none of which was tried here.

The final runs, with the PFD's latched outputs, printed 1819 s (tt), 1783 s
(ss), 1880 s (ff) and 1751 s (ss, doubled wires) at a load average of 2 to 6,
the settling run 942 to 966 s and the ten cycles 404 to 501 s of it. The
pending list carries the budget as loop-cpu-budget.

## Attempt 3: a longer time step in the settling run

Trials of the settling deck at tt with doubled wire loads, 40 ns of it
(nine reference cycles), on the 8-core machine at a load average of 4 to 5.
The deck as the bench writes it, at its 3 ps cap, took 114.9 s for 13,343 time
points and 32,503 Newton iterations, of which 102.6 s went to the device
models and 5.0 s to the matrix factor.

| Change to the deck | Result |
|---|---|
| cap 10 ps | time step lost at 8.99 ns (node ref_mid) |
| cap 20 ps, 50 ps | time step lost at the first REF edge (0.86 ns, 0.83 ns) |
| cap 10 ps, gear integration | lost at 0.86 ns |
| cap 10 ps, `itl4=100` | lost at 0.97 ns |
| cap 10 ps, PWL reference in place of the B-source | lost at 0.88 ns |
| as above, and a stand-in whose phase source does not read `time` | lost at 0.88 ns (10 ps) and 0.90 ns (20 ps) |
| cap 20 ps, `trtol=0.1 chgtol=1e-18` | runs: 30,270 points and 10,650 rejected, 355.2 s |
| cap 50 ps, `trtol=0.1 chgtol=1e-18` | lost at 32.8 ns after 285.8 s |
| cap 3 ps, `reltol=3e-3` | 123.9 s, 31,834 iterations |

Parts of the deck at a 20 ps cap, 6 ns: the reference driver and the
reference buffer alone run with a PWL or PULSE reference and lose the step
with the B-source one. The stand-in alone runs, and so does the PFD without FB
edges. The stand-in with the PFD loses the step at the first REF edge, also
with its FB through two kit inverters, and the stand-in with the flag at
0.11 ns. Every loss is fourteen rejected steps in a row, from the cap down to
about 1e-23 s, so once a PFD or flag transition falls inside a long step no
shorter step converges from there. This is the behaviour seen in the pump and
flag decks (pump and flag bench time, attempt 1). A tight truncation-error
control does shorten the steps at the edges, but it costs three times the
points of the fixed cap. The cap stays at 3 ps.

## Attempt 4: the flag's input load in place of the flag

The 40 ns trial above without the flag took 89.0 s against 114.9 s, 22.5% less
with the same time points. The flag's four inputs each drive one inverter of
2 fins, whose outputs feed the flag's delay lines and a transmission gate, so
a dummy of those inverters with their loads would keep the PFD's load. The
plan keeps every block but the ring, buffers and counter on transistors in the
settling run, so the dummy was not put in.

## Where the bench stands

The settling run is 500 ns of about 490 devices at a 3 ps cap, and the ten
transistor cycles 53 ns of about 920 devices at 2 ps. Neither cap can be
raised (attempt 3 and the pump and flag bench's attempt 1), and the plan fixes
the length of both runs and the blocks on transistors. In the final runs of
attempt 2 the two took 1350 to 1470 CPU s a corner together (settling run 942
to 966 s, ten cycles 404 to 501 s), so a run of this bench cannot reach the
plan's 15 minutes on this machine. The remaining cuts are the first open-loop
run (about 130 s) and the flag dummy of attempt 4 (about 200 s). Without the
first run, the ten cycles would start off alignment by the ring runs' preset
error over the 12 ns to the first FB edge (329 ppm at tt with doubled wires,
about 4 ps).
