# pll_vco: ring held in the equal-output state by a weak latch

## 1. Observation

Transients of the ring started from the equal-output state (stage outputs (1,1), (0,0), (1,1), (0,0)) with EN rising at 100 ps. With the latch inverters at half the main inverter, every trial stayed at a DC point and never oscillated. The table below gives the runs, all at band 15.

| Latch against main inverter | Latch rail switches | Result |
|---|---|---|
| 0.5, latch source on its own rail | 3 times the latch | dead at tt, stage 0 outputs both at 0.594 V |
| 0.5, latch source on the starved rail VGM | 2 times the latch | dead at every corner, stage 0 outputs at 0.645 V, VGM at 0.145 V |
| 0.75 | 2 times the latch | dead at tt, at ss and at ff 125 °C, 4.8 mA static at tt |
| 0.75 | 4 times the latch | no oscillation within 2 ns at ss 125 °C at either window end |
| 0.875 | 4 times the latch | starts at tt, ss and ff, -40 and 125 °C, both window ends |

## 2. Cause

In the equal-output state every main inverter agrees with its input, and only the latch pulls the (1,1) stages down and the (0,0) stages up. The latch NMOS shares the starved rail VGM with the main inverters, so the static current of that fight lifts VGM, weakens the latch further, and leaves the outputs near the rail where the latch gain is below one. The state is then a stable DC point. Series resistance of the latch rail switches makes this worse.

## 3. Fix

The latch is sized equal to the main inverter (128 and 160 fins) and its rail switches at four times the latch devices (512 and 640 fins). This gives one step of margin over the last failing ratio of 0.75. The ring bench starts every run from the equal-output state, even bands at VCTRL = 0.20 V and odd bands at VDD - 0.20 V, and fails if a run does not oscillate. Growth from the balanced state takes up to 1.4 ns from the EN edge (band 0, ss), because the bank capacitance slows it.
