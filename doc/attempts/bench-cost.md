# Cost of the ring, counter and quadrature benches

The CI budget needs the ring bench near 1 CPU minute a run (14 runs), the
counter near 2 (5 runs, and the planted end-of-count fault reruns it at tt, ss
and ff) and the quadrature bench near 4 (one run), with every figure kept at
its accuracy. Every run below is from the schematic through `signoff sim` at
one condition (`--corner` with `--at temp`, `--at vdd` and `--at wire_scale`),
on a machine loaded to a load average of 7 to 12 on its 8 cores by other
runs, so the CPU times read up to 1.7 times high. The points are the time
points that the runs wrote.

## Ring bench

Each run of the ring bench costs about 2.5 ms of CPU a time point, and the
step is capped at the expected slowest period over 120. The 16 band runs of
the sweep hold 61% of the points at tt, the three runs that wait 7 ns for the
bank's plates 33%, and the drift runs at VDD/2 the rest.

### Attempt 1: fewer points a cycle

Bands 0, 13 and 15 at tt were run at the bottom, middle and top of the
window with the step at 1/480, 1/120, 1/80, 1/60 and 1/40 of the expected
period. Against the run at 1/480, the bench's 1/120 reads 0.03% to 0.23% slow
(worst in band 0 at the top of the window), 1/80 reads 0.10% to 0.42% slow and
1/40 up to 0.83% slow. Every coarser step costs accuracy in f_min, f_max and
the reaches, so the step was kept.

### Attempt 2: windows sized from the band below

The windows after the first in each band run were sized from the period of
the band below at the bottom of the window, which bounds every level of the
band, with the first window, the start and the step unchanged. At tt bands 3
and 7 then held two rising edges in a window of 2.6 such periods and were run
twice, and the run took 104 s against 119 s. A window needs three whole
periods to hold three rising edges at any phase, and windows of 3.3 periods
of the band below make the sweep only 1.5% to 3.2% shorter at tt, ss and ss
at -40 °C (computed from the band tables of those runs), because the
expected periods of the upper bands are already close to the ring's own. The
sweep was left as it was.

### Attempt 3: drift runs sized from the corner's own curve (kept)

At ss and at ss, -40 °C the drift run over the whole window in band 15 at the
other temperature end held two edges in its first window (VCTRL = 0.2 V) and
was made twice, the second time with a coarser step. Its windows are now
sized from the chosen band at 0.2 V at the corner, over 0.8. The run at ss
took 88.3 s against 96.2 s with no second run, and its cold frequencies of
band 15 (3.6811 GHz at VDD/2) equal those of the ss, -40 °C run's own sweep,
where the second run had read 3.6788 GHz.

## Counter bench

A search run costs one run of the deck a ratio once the first rungs bracket
the counter's limit within 5%. The first ratio was searched from a ladder of
2, 4, 8 and 16 GHz and two brackets, three runs and 45 ns of clock at ss.

### Attempt 1: stored brackets with the 2 GHz rung (not kept)

The bench held the bracket of each ratio from the last run at each condition
of the sign-off configuration and started there, with the 2 GHz rung kept
below the bracket at N = 8. At ss the counter then stopped giving FB edges in
the 11.81 GHz rung, which follows the 2 GHz rung, after dividing right there
when that rung followed the 4 GHz lead-in. Near its limit the counter depends
on the frequency it comes from, so the search read 11.49 GHz.

### Attempt 2: stored brackets with the 2 and 4 GHz rungs (kept)

N = 8 runs 2 and 4 GHz and then its bracket, in one run, and the other ratios
run their brackets after the 4 GHz lead-in, as they were found. Every figure
at tt, ss, ss at -40 °C and ff was unchanged. The saving is the 8 GHz rung and
the two bracket runs of N = 8, which leaves the points of the bench 3% lower
at tt and 12% lower at ss and at ss, -40 °C. The rest is the eight runs of N = 9
to 16, the power run from power-up and the HOLD run.

The N - 1 cycles before the first FB edge still run at 4 GHz, about a quarter
of each search run. They were not moved to the rung's frequency, which would
add a start from reload at full speed to what each rung tests. This was not
run.

## Quadrature bench

The 24 offset samples hold about 80% of the bench's points. The nominal ring
and seeds 15, 20 and 24 at tt were run with each change alone.

| Change | Largest change of a spacing error | Frequency | CPU a sample |
|---|---|---|---|
| none (16 cycles, 80 points a cycle, 4 ns start) | | 3.999634 GHz nominal | 6.8 to 9.2 s |
| 8 measured cycles (kept) | 0.0022 ps | +0.009% | 5.1 to 7.0 s |
| 50 points a cycle | 0.0143 ps (seed 20) | -0.12% | 4.8 to 6.7 s |
| start 2.5 ns after the enable | 0.0078 ps (seed 15) | +0.03% | 5.6 to 8.1 s |
| 8 cycles from 3 ns after the enable | 0.0101 ps (seed 24) | +0.03% | 4.4 to 6.3 s |

Only the shorter average was taken, because the coarser step moves the
nominal ring's frequency by more than the 0.1% to which its VCTRL is searched.
