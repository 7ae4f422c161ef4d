# Lock time at ss

The lock_time row asks for a phase error within 10 ps no later than 2 µs after
the end of calibration, at every corner and N.

## Attempt 1: the loop as built

Run: `make model-cases` (model bench at tt, ss and ff; model, with parameters
from block simulations of the schematic and the controller RTL in the loop).

| Corner | Worst lock time | N | Lock point | V_mid |
|---|---|---|---|---|
| tt | 1.50 µs | 13 | 0.384 V | 0.350 V |
| ss | 2.27 µs | 12 | 0.303 V | 0.333 V |
| ff | 0.87 µs | 16 | 0.394 V | 0.367 V |

The row is missed at ss by 0.27 µs. The phase error at ss, N = 12, starts at
the release at +2.2 ns (the FB phase is arbitrary then), is pulled to -0.9 ns
within 0.1 µs, and then decays with a time constant of about 0.39 µs to 10 ps
at 2.24 µs. That slow tail carries the charge that C1 needs to move from V_mid
to the lock point. Its sum over the REF cycles is C1·ΔV/Icp, so its amplitude
grows with the distance of the lock point from V_mid (29 mV here) and its
length with R·C1, which is 1.44 times the typical value at ss. The band search
leaves the lock point within half a band step of V_mid, which at ss is up to
75 mV.

The cause lies in the release preset and the band step, not in the loop's
dynamics, which meet the bandwidth and peaking rows at every corner. The next
attempts are a release preset nearer the lock point, estimated from the two
trim counts, and a finer band step at ss.
