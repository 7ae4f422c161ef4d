# Ring testbench: drift run of band 15 made twice at ss

## 1. Observation

At ss (125 °C, 0.665 V) and at ss, -40 °C the ring bench printed "band 15 with
VCTRL at 0.200 V: only 2 rising edges after 8.22e-09 s" for the drift run over
the whole window at the other temperature end, and ran it a second time with
windows for about 2.08 GHz. The figures of that end (drift_low_pct, drift_pct,
drift_high_pct and gain_cold_ghz_per_v at ss) then came from a run with a
coarser step than every other run of the bench. Its band 15 read 3.6788 GHz at
VDD/2 and -40 °C, where the ss, -40 °C run's own sweep read 3.6811 GHz.

## 2. Cause

The run's windows were sized in periods of the expected slowest frequency of
band 15, 2.6 GHz at ss, and the ring gave 2.69 to 2.79 GHz at 0.2 V. A window
of 2.6 periods then holds about 2.7 cycles, which is two or three rising edges
depending on the phase, and two are too few.

## 3. Fix

The first window of the drift runs over the window, at 0.2 V, is sized from
the chosen band's frequency at 0.2 V at the corner over 0.8, where that is
longer than the expected slowest period. It then holds three whole cycles for
a move of up to 7.7% between the temperature ends (4% was the largest seen).
The other windows and the step are still set by the expected slowest period.
At ss the run is now made once and reads band 15 at VDD/2 and -40 °C within
0.01% of the ss, -40 °C run's own sweep.
