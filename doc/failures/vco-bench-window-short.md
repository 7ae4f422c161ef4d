# Ring testbench: too few cycles in band 0 at ss

## 1. Observation

The ring testbench failed at ss, 125 °C, 0.665 V with "band 1 with VCTRL at 0.200 V: only 2 rising edges", and at the other ss crossings in band 0.

## 2. Cause

Each run is sized in cycles of an expected slowest frequency. The expected value for band 0 was 0.68 GHz, while the ring gives 0.63 GHz there after the band capacitors were enlarged. Start-up from the equal-output state also took up to 2.6 ns and ate into the first window.

## 3. Fix

Runs are sized from 0.52 GHz for band 0 and 2.6 GHz for band 15 at ss, scaled up by 1.4 at tt and 1.8 at ff. The first window opens one expected period after the first edge of the buffered PH0 and allows two expected periods for start-up. A window with fewer than two whole cycles still fails the run.
