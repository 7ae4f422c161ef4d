# Charge pump: stiffer mirror references moved the static offset by +0.9 ps

## 1. Observation

After the pump's input chain was rebuilt for matching (IBN on a long degenerated diode, copied into an UP reference and a DN reference of 32 units each), the pump bench gave a zero-charge delay of 4.07 ps at tt, 2.49 ps at ss and 4.47 ps at ff, against 3.17, 1.76 and 3.66 ps before. The design review budgets 4 ps.

## 2. Cause

The bit gates GP and GN reach their references through the bits' transmission gates, and every UP or DN edge kicks them through the mirror devices' gate capacitance. The references now carry 80 µA where they carried 10 µA (UP) and 20 µA (DN), so their impedance fell about eightfold on the UP side and fourfold on the DN side, and the two sides recover from the kick in a different proportion than before. A 1 pF capacitor added to the DN reference BN alone moved the offset by a further +0.73 ps at tt, and the same capacitor on the UP reference BP moved it by -0.77 ps, which places the cause on the reference nodes and not on the DC currents (UP/DN mismatch 0.40% at tt, 0.54% before).

## 3. Fix

A gate capacitor of about 0.5 pF (NCBP, nmos_lvt l=1u, 340 fins) holds BP. Its effect saturates near 0.25 pF. The pump bench now gives 3.33 ps at tt, 1.72 ps at ss and 3.75 ps at ff. The capacitor does not change the DC chain, so the mismatch figures are unchanged.
