# pll_tail: the slow current far from its DC value at cycle 1024

## 1. Observation

The tail bench's start run at tt (supply up from zero over 20 ns, EN 5 ns later, the filter's resistor bypassed until cycle 960) left the slow current 3.3% below its DC value at cycle 1024, against the 0.1% of the tail_start row. The slow gate rose almost linearly, 0.17 V after 1 µs and 0.29 V after 4 µs.

## 2. Cause

With the bypass closed, CF hangs on ND, and the only current that charges it is NS1's, 13.7 µA from a 52-fin copy of the reference into the 10-fin diode NS2. Charging 100 pF to 0.29 V takes about 2 µs at that current, and the diode's own settling comes after it. The bypass removes RF but not this slew.

## 3. Fix

NS1 is 312 fins and NS2 60 fins, six times both, so ND sits at the same current density and voltage and the charging current is 82 µA. The slow current is within 0.01% of its DC value at cycle 1024 at tt, ss, ff, ss at -40 °C and ff at 125 °C (tail bench start runs and the same deck at the crossings). The extra 68 µA costs 48 µW at tt.
