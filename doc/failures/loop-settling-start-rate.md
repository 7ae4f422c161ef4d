# Loop bench: settling run started off alignment

## 1. Observation

The settling run of the loop bench was meant to start with the reference
aligned to the stand-in's first FB edge at the PFD, but its first phase error
was -95 ps at tt, -258 ps at ss and -285 ps at ss with doubled wire loads
(sign-off run of the loop bench, schematic). The slow R·C1 tail of that start
added to the tail of the 100 ps step, so lock_corners read 14.3 ps at ss
against 6.9 ps at tt.

## 2. Cause

The bench timed the stand-in's first FB edge, and the lag that stands for the
counter's delay, with `f0` of the fit. After the fit is moved onto the
open-loop point, `f0` is the fitted frequency at v0 (V_mid), while the stand-in
runs at the lock voltage. The lock voltage lies 16 mV above V_mid at tt and
more at ss, so the stand-in ran 3% to 9% faster than the bench assumed, and
its first FB edge came early by that share of the 12 ring cycles before it.

With the rate taken at the lock voltage, the same run at tt started 0.5 ps from
alignment, but the phase error then drifted to -17 ps within eight cycles (a
loop bench run at tt, schematic). The pump's enable, placed half a period
before the first FB edge, left the pump with too little DN current for tens of
cycles (see "Loop bench: pump enabled in the run gives too little DN charge").

## 3. Fix

`stand_in_start` times the first FB edge with the fitted curve at the preset
VCTRL, and the lag uses the same rate. The stand-in's phase is set at the
operating point 4.5 ring cycles past an FB fall, so FB is low there and first
rises 3.5 ring cycles into the run. The PFD and pump are on from the operating
point. The bench prints `start_error_ps`, the phase error at the first REF
edge, and fails when it exceeds 10 ps.

The table gives the start and the lock error of loop bench runs (schematic)
before and after the fix.

| Run (loop bench, schematic) | start_error_ps | lock_error_ps | static_offset_ps |
|---|---|---|---|
| tt, sign-off run before the fix | -95 | 6.91 | |
| ss, sign-off run before the fix | -258 | 14.33 | |
| tt, rate at the lock voltage, pump enabled in the run | 0.52 | 4.52 | 4.27 |
| tt, rate at the lock voltage, pump on from the operating point | 0.13 | 4.46 | 4.23 |
| ss, the same | 0.49 | 6.69 | 6.32 |
| ff, the same | -0.09 | 4.40 | 4.02 |
| ss with doubled wire loads, the same | 0.99 | 10.02 | 9.73 |

At tt the last ten cycles hold what is left of the step's tail, since the
error before the step stays within 0.7 ps of zero. At ss the loop settles to
+6.7 ps within 80 ns of the start, before the step, and to +11.3 ps with
doubled wire loads, so there the lock error is mostly the loop's static phase
offset at that corner. No row gates the lock error with doubled wire loads.
