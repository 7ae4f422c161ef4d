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

## Attempt 4: release DAC at the lock estimate, counter held

The release now comes from a signed DAC on the preset's I_t injection, set to
the lock estimate of the two trim counts, V_lo + x·(V_hi - V_lo) with
x = (1024 - c_lo)/Δcount. The code is d = 16·(2x - 1) in steps of I_t·R_th/16
about V_mid, clamped to ±19 to keep the level inside the control window at
0.665 V. The counter is held through the release step. HOLD and the preset are
released on one rising REF edge and the pump is enabled on the following
falling edge, and the first lock window opens three cycles after the release
(design review, rows R4-4 to R4-6). The DAC levels in the model are
V_mid + d·(V_hi - V_lo)/32, because the preset's DAC is not yet measured by a
block simulation.

Runs: the model bench at each corner (`signoff sim signoff/pll.toml model
--corner tt`, `ss` and `ff`), model with parameters from block simulations of
the schematic at the corner and the controller RTL in Icarus in the loop. The
distance is VCTRL at the release edge less the lock point.

| Corner | Worst lock time | N | Worst release distance | N | Bandwidth | Peaking |
|---|---|---|---|---|---|---|
| tt | 0.948 µs | 15 | 3.5 mV | 15 | 7.76 to 8.76 MHz | 0.75 dB |
| ss | 1.120 µs | 8 | 3.7 mV | 8 | 7.91 to 9.29 MHz | 0.58 dB |
| ff | 0.724 µs | 8 | 17.5 mV | 8 | 6.17 to 8.50 MHz | 1.21 dB |

Each ratio at ss is listed below.

| N | Band | Lock point | DAC code | Release distance | Lock time |
|---|---|---|---|---|---|
| 8 | 9 | 0.3435 V | +3 | +3.7 mV | 1.120 µs |
| 9 | 11 | 0.3141 V | -4 | +0.3 mV | 0.692 µs |
| 10 | 12 | 0.2954 V | -8 | +0.3 mV | 0.676 µs |
| 11 | 12 | 0.3579 V | +6 | +3.3 mV | 1.084 µs |
| 12 | 13 | 0.3548 V | +5 | +1.7 mV | 0.932 µs |
| 13 | 14 | 0.3240 V | -2 | -0.2 mV | 0.380 µs |
| 14 | 15 | 0.2984 V | -8 | -2.6 mV | 0.816 µs |
| 15 | 15 | 0.3480 V | +3 | -0.8 mV | 0.076 µs |
| 16 | 15 | 0.3991 V | +14 | -0.4 mV | 0.088 µs |

The lock_time row is met at every corner with at least 0.88 µs to spare, and
the 1.5 µs aim is met. The worst release distance inside the trim span is a few
millivolts, the rounding of the code and the straight line's error, and the
remaining lock time of up to about 1.1 µs follows it. At ff, N = 8 locks in
band 0 at 0.259 V on the foot of the curve, where the line asks for more than
19 steps below V_mid, so the code is clamped and the release lies 17.5 mV above
the lock point. That ratio still locks in 0.72 µs. The same runs at doubled
wire loads gave 0.99, 1.08 and 0.72 µs.

The crossing of ff with R and C at 1.2 (`signoff sim signoff/pll.toml model
--corner ff --at res_scale=1.2 --at cap_scale=1.2`) gave no figure. Its ring
run stopped because band 15 did not oscillate with VCTRL at 0.20 V, a block
simulation of the ring that precedes the loop model. In its place the ff
parameter set of the run above was taken with R, C1 and C2 of the filter
multiplied by 1.2 and the rest unchanged (model, from block simulations of the
schematic at ff, filter scaled by hand, controller RTL in Icarus in the loop).
Its worst lock time is 1.104 µs at N = 8 (the clamped release, 17.6 mV above
the lock point), and the other ratios take 0.06 to 0.84 µs. Its bandwidth
figures do not stand for the crossing, since the presets were not measured
with the scaled resistors.

The ring's buffer then stopped switching at that crossing, not the ring: the
ring's low level there reached the buffer's threshold, and the buffer's first
inverter was redrawn (`doc/failures/vco-crossing-band15-start.md`). With it the
crossing runs to its end: lock_time 1.764 µs, release distance 5.5 mV,
bandwidth 7.93 to 8.70 MHz, peaking 0.53 dB (`signoff sim signoff/pll.toml model
--corner ff --at res_scale=1.2 --at cap_scale=1.2`, model, from block
simulations of the schematic, controller RTL in the loop). The row's limit is
met there, but not the 1.5 µs aim, because R·C1 is 1.44 times typical. The
same buffer gave 1.176 µs at ss. The measured DAC levels replaced the straight
line in the model after the runs in the tables above; the model bench at ss
with them gave 1.128 µs before the buffer change.
