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
was made twice, the second time with a coarser step (failure note on the drift
run made twice). Sizing all five windows of that run from the chosen band at
0.2 V at the corner, over 0.8, cost 88.3 s at ss against 96.2 s. Sizing the
first window alone, which is kept, moves the gain points less. Run side by
side with the bench as it was, under the same load (load average about 5):

| Condition | CPU before (s) | CPU after (s) | Figures that moved |
|---|---|---|---|
| tt | 116.7 | 114.6 | gain_cold_ghz_per_v 9.5443 to 9.5295, gain_ratio 1.4112 to 1.4093 |
| ss | 107.6 | 93.8 | drift_low_pct 2.485 to 2.527, drift_pct 5.942 to 5.992, gain_cold_ghz_per_v 9.0229 to 9.0439 |

Every other figure of the bench was the same to its printed digits. At ss the
moved figures come from the cold end, which the bench before read from its
second, coarser run, and the cold run now reads band 15 at VDD/2 within 0.01%
of the ss, -40 °C bench's own sweep. At tt the first window of the drift runs
is 8% longer than before. The gain figures are slopes of a quadratic through
points 25 mV apart and moved by +0.07%, -0.18% and -0.16% over the three
window sizes tried at tt, which is their accuracy. At ss, -40 °C (run apart,
load 5 to 10) the bench took 97.8 s against 103.2 s and the drift figures moved
from the hot end's second run in the same way (drift_low_pct 3.833 to 3.800).

At ff the planned first window is already the longer one, so every deck of
the bench is the same as before and every figure is unchanged. Those same
decks took 92.3 s and 116.8 s in two runs an hour apart, which shows the
spread of CPU times on the shared machine.

The saving at tt is within the spread of the CPU times, so the ring bench
stays near the 1.6 CPU minutes a run of the last quiet sign-off run, against
the 1 minute of the allocation.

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
of the bench was unchanged at each condition below. The saving is the 8 GHz
rung and the two bracket runs of N = 8. The rest is the eight runs of N = 9 to
16, the power run from power-up and the HOLD run.

| Condition | Points before | Points after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| tt | 28737 | 27873 | 163.0 | 126.4 |
| ss, side by side | 43781 | 38337 | 215.2 | 187.1 |
| ss, -40 °C | 70949 | 62349 | 279.9 | 257.1 |
| ss, wire_scale 2.0 | 48025 | 42381 | 215.5 | 196.2 |
| ff | 49477 | 47989 | 193.2 | 201.8 |

Apart from the ss pair, the runs before and after were made at different times
under load averages from 5 to 12, which moves the CPU time by more than the
3% saving at tt and ff. The counter stays over its 2 minutes a run at ss and
at the cold conditions, where the step is held to 2.5 ps.

The N - 1 cycles before the first FB edge still run at 4 GHz, about a quarter
of each search run. They were not moved to the rung's frequency, which would
add a start from reload at full speed to what each rung tests. This was not
run.

## Tail bench

The tail bench took 4.1 s at tt after these changes (it runs one ring start
through the ring bench's functions, whose plan is unchanged for it), under
the 0.3 minutes of its allocation, and was left as it was.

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
nominal ring's frequency by more than the 0.1% to which its VCTRL is searched,
and the earlier starts move a spacing error by more than the 0.003 ps of a
finer step. The whole bench at tt then took 175.3 s against 232.8 s (73472
points against 94272, load average about 8 for both). Its worst spacing error
read 3.1232 ps against 3.1254 ps (seed 15 both times), the mean 1.4713 ps
against 1.4717 ps and the nominal 0.1318 ps against 0.1313 ps, with VCTRL at
0.37359 V against 0.37364 V after the same secant step.
