# Loop bench: VCTRL kicked by the fast V-to-I at the ring's enable

## 1. Observation

With the fast V-to-I switched off while EN was low, the loop bench's ten transistor cycles disagreed with the model by 67% of the start at tt, 65% at ss and 47% at ff (limit 20%), while the settling run still locked (5.3 ps at tt). The transistor phase error ran from -63.5 to +20.8 ps over the ten cycles. VCTRL rose by 4.4 mV within 0.5 ns of the ring's enable and decayed over about 10 ns into C1, and a ring run alone showed no creep (3.99574 to 3.99559 GHz from 5 to 55 ns).

## 2. Cause

At the enable NV1's drain rose from about 0 to 0.45 V and its source from 0 to 0.16 V. Through the gate capacitance of 512 fins this put about 8 fC onto VCTRL, whose 1.8 pF shunt capacitor took it first. The previous tail's devices on VCTRL were 16 and 40 fins.

## 3. Fix

The fast part stays on while EN is low, so its nodes do not move at the enable. The stopped ring draws no current from VGM, and the V-to-I draws about 1 mA from VDD with EN low at VDD/2.
