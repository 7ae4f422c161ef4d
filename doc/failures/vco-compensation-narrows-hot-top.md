# pll_vco: compensated tail narrows the top of the window at 125 °C

## 1. Observation

With the tail current made of the threshold-difference reference and the
follower V-to-I alone (RC 7k, reference share 12.5 µA, the bank as drawn
before), the frequency at VDD/2 held within 5% from -40 to 125 °C at ss and ff.
The fine range did not: at ss, 125 °C, 0.665 V band 15 rose by only 11.9% from
VDD/2 to the top of the window against 24.5% at -40 °C. The rebalanced band
bank, whose steps are about 13.5% at ss, needs more than that.

## 2. Cause

The follower adds the current that compensates the ring as an offset, the fall
of its Vgs over RC, which is the same at every VCTRL. When hot, the tail
current is about 20% higher while its slope against VCTRL is not, so its
relative slope falls, and the ring, whose frequency grows more slowly with
current when hot, narrows the top of the window further.

## 3. Fix

A direct control part NDIR (lvt, gate on VCTRL, drain on VGM) was added beside
the mirrored tail, and the follower's share was cut (RC 8.5k, reference share
20 µA), which keeps the slope at VDD/2 near 2.2 /V on the tail current. The
square-law rise of NDIR adds slope at the top of the window, so at ss, 125 °C,
0.665 V band 15 now gains 15.0% up and loses 14.4% down, and the reach there is
14.6% against steps of 13.3%.
