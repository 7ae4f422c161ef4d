# Lock time at ss

The lock_time row asks for a phase error within 10 ps no later than 2 µs after
the end of calibration, at every corner and N.

## Attempt 1: the loop as built

Run: the model bench in `signoff run signoff/pll.toml` on a clean clone (model,
with parameters from block simulations of the schematic and the controller RTL
in the loop).

| Corner | Worst lock time | N | Lock point | V_mid |
|---|---|---|---|---|
| tt | 1.54 µs | | | 0.350 V |
| ss | 2.38 µs | 14 | 0.426 V | 0.333 V |
| ff | 0.89 µs | | | 0.367 V |

The row is missed at ss by 0.38 µs, and at ss three of the nine ratios take
longer than 2 µs (N = 8, 11 and 14). An earlier model run at ss, made before
the pump's cold fix, gave 2.27 µs at N = 12, whose phase error started at the
release at +2.2 ns (the FB phase is arbitrary then), was pulled to -0.9 ns
within 0.1 µs, and then decayed with a time constant of about 0.39 µs to 10 ps
at 2.24 µs. That slow tail carries the charge that C1 needs to move from V_mid
to the lock point. Its sum over the REF cycles is C1·ΔV/Icp, so its amplitude
grows with the distance of the lock point from V_mid and its length with R·C1,
which is 1.44 times the typical value at ss. At N = 14 the lock point lies
93 mV above V_mid. The model bench at ff with R and C at 1.2 (a crossing) also
takes 2.24 µs, and at ss with R and C at 0.8 only 0.87 µs, which fits the same
cause.

The cause lies in the release preset and the band step, not in the loop's
dynamics, which meet the bandwidth and peaking rows at every corner. The next
attempts are a release preset nearer the lock point, estimated from the two
trim counts (the preset can be held at V_lo or V_hi for a time that the counts
give before the release), and a finer band step at ss.

## Attempt 2: release from the preset nearest the lock estimate

The controller now picks the release preset from the two trim counts. The lock
point lies where the straight line through (V_lo, c_lo) and (V_hi, c_hi) reaches
the target count 1024, at the fraction x = (1024 - c_lo)/Δcount of the way from
V_lo to V_hi. The release holds V_lo when x < 1/4, V_hi when x > 3/4 and V_mid
otherwise, so the charge that C1 still needs after the release comes from at
most about 38 mV inside the trim span, where it came from up to 93 mV. This is
the "lock estimate" of the plan's release step, built with the three levels
that the preset already has. Two logic cases (release_from_v_hi and
release_from_v_lo) check the choice with a straight ring whose lock point lies
70 mV above and below V_mid, and every calibration case checks the level held
in the release step against the counts.

Before the change, runs of the model alone (the static parameter sets of the
logic bench, started at each preset with three FB phases) gave the lock time's
two parts at ss: with VCTRL started at the lock point itself the initial phase
error alone takes 1.34 to 1.52 µs, and every 10 mV of distance adds about
0.15 µs near the lock point (0.38 µs for each factor of e of distance further
out). The nearest of the three levels gave at most 2.00 µs in that run.

Run: the model bench at ss alone (`signoff sim signoff/pll.toml model --corner ss`),
model with parameters from block simulations of the schematic, controller RTL
in the loop.

| N | Band | Lock point | Release from | Lock time |
|---|---|---|---|---|
| 8 | 11 | 0.370 V | V_mid | 1.896 µs |
| 9 | 12 | 0.350 V | V_mid | 1.796 µs |
| 10 | 13 | 0.311 V | V_mid | 1.744 µs |
| 11 | 13 | 0.376 V | V_mid | 1.796 µs |
| 12 | 14 | 0.304 V | V_mid | 1.900 µs |
| 13 | 14 | 0.359 V | V_mid | 1.964 µs |
| 14 | 14 | 0.426 V | V_hi | 1.904 µs |
| 15 | 15 | 0.307 V | V_mid | 1.816 µs |
| 16 | 15 | 0.357 V | V_mid | 1.872 µs |

(The release level of each row follows from the line through its counts;
N = 14, whose lock point lies beyond V_hi, is the only one at ss that leaves
V_mid.) The worst is 1.964 µs at N = 13, which meets the 2 µs row with 36 ns to
spare. Bandwidth and peaking do not change (5.51 to 9.41 MHz, 0.72 dB at ss).

The margin is thin. The next lever, held back, is C1: the model alone at
0.9 × C1 (65 pF) gives 1.80 µs at ss with the nearest preset, and raises the
worst peaking at ff from 1.13 to 1.24 dB (0.85 × C1: 1.70 µs and 1.31 dB). It
spends peaking margin that the mismatch rows of the trim will need, so it waits
until those rows are built.

At the crossing of ff with R and C at 1.2 (`signoff sim signoff/pll.toml model
--corner ff --at res_scale=1.2 --at cap_scale=1.2`, model) the release from the
nearest preset takes the worst lock time from 2.24 to 2.17 µs (N = 11, lock point
24 mV above V_mid, released from V_mid). R·C1 is 1.44 times typical there, as at
ss, and the lock points of six of the nine ratios lie 13 to 35 mV above V_mid,
inside the middle half of the trim span. The crossing is not a row of CI and is
listed in `signoff/pending`.

## Attempt 3 input: the ring with plate holders

With the compensated ring tail, the model bench at ss gave 1.92 µs
(`signoff sim signoff/pll.toml model --corner ss`, model). Holding the off
plates of the band bank at VDD lowered band 15 at ss and its gain at VDD/2
(4.05 to 3.31 GHz/V), and the model bench then gave 2.00 µs at N = 10 and
2.10 µs at N = 14, whose lock points lie 37 and 34 mV below V_mid
(`signoff sim signoff/pll.toml model --corner tt,ss,ff`, model, with the lock
time kept to reference edges that have a feedback partner). The row is missed
again and listed in `signoff/pending`. The loop bench's lock error at ss rose
from 9.56 to 14.3 ps for the same slow tail. The C1 lever above was not run on
this ring.
