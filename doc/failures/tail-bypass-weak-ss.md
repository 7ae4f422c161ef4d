# pll_tail: the filter's bypass near the value of RF at ss

## 1. Observation

With NS1 and NS2 enlarged (failure note on the start slew), the start run at ss, 125 °C still left the slow current 0.23% from its DC value at cycle 1024: ND had settled, but the slow gate lagged it by 0.11 mV when the bypass opened.

## 2. Cause

The bypass switches were lvt transmission gates of 4 fins. With ND and NG at 0.27 V and VDD at 0.665 V, the PMOS half is below its threshold and the NMOS half has about 0.4 V of gate drive at a high threshold, so the switch's resistance was of the order of RF and the bypass shortened the filter's time constant little.

## 3. Fix

NF1 to NF4 are slvt at 16 fins. The start residual at ss is 0.005%. Open, the switches are in parallel with RF; their channel noise is that of a resistance far above RF.
