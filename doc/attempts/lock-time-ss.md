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
