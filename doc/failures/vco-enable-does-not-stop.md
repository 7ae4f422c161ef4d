# pll_vco: EN low did not stop the ring

## 1. Observation

A transient at tt with band 13 and VCTRL = 0.50 V ran the ring from the equal-output state and pulled EN low at 3 ns. With a 32-fin pull-up on PH0, the ring kept running and drew 2.5 to 3.0 mA for the 3 ns that followed.

## 2. Cause

EN low turns the latches off and turns on the pull-up on PH0. Without the latches the eight main inverters form one loop with an even number of inversions, which carries a pair of travelling edges for a long time. A 32-fin PMOS cannot hold PH0 high against its 128-fin pull-down, so the edges pass through it.

## 3. Fix

The pull-up is 192 fins, so it overcomes the pull-down on the starved rail. The ring then stops within 0.5 ns in the state (1,1), (0,0), (1,1), (0,0) at tt (VCTRL = 0.50 V), at ff, -40 °C, 0.735 V (0.535 V) and at ss, 125 °C, 0.665 V (0.465 V). The operating point with EN low draws 17 nA from the ring supply at ff, -40 °C. Always-off PMOS devices of the same size on PH90, PH180 and PH270 give every phase the same drain load.
