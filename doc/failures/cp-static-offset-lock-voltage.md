# Charge pump: static offset at the loop's lock point at ss

## 1. Observation

The loop bench's settling run gave a static phase offset of +6.3 ps at ss and
+9.7 ps at ss with doubled wire loads, against +4.0 ps at ff. The plan holds
the static offset under 4 ps. At ss the loop trims to band 15 and code 11 and
locks at VCTRL = 0.397 V, 65 mV above V_mid, and with doubled wire loads at
0.403 V.

## 2. Cause

The pump bench's pulse run was repeated with the code and VCTRL of each
corner's lock point (schematic, after the enable fix of "Charge pump: bias and
dummy node recovered slowly after the enable"). The table gives the zero-charge
delay of the PFD and pump (positive when FB lags REF).

| Corner | Code | VCTRL (V) | Wire loads | pfd_reset_ps | pfd_dn_extra_ps | static_offset_ps |
|---|---|---|---|---|---|---|
| tt | 9 | 0.366 | ×1 | 40.2 | 4.61 | 3.79 |
| ss | 11 | 0.3325 | ×1 | 56.3 | 5.35 | 1.84 |
| ss | 11 | 0.397 | ×1 | 56.3 | 5.35 | 3.83 |
| ss | 11 | 0.3325 | ×2 | 71.6 | 6.68 | 3.69 |
| ss | 11 | 0.397 | ×2 | 71.6 | 6.69 | 6.14 |
| ff | 6 | 0.371 | ×1 | 29.6 | 4.43 | 4.75 |

At ss the offset of the PFD and pump rises by 2.0 ps from V_mid to the lock
point. The pump's DN current is 0.75% below UP at V_mid and 1.9% above it at
0.397 V (static sweep of the pump bench at ss), and this difference acts over
the whole reset overlap of 56 ps. Doubled wire loads lengthen the overlap to
72 ps and the DN extra to 6.7 ps, which adds a further 2.3 ps. The idle
leakage at ss (3.5 nA into VCTRL at 0.397 V) moves the lock point the other
way, by about -0.6 ps at code 11.

The PFD and pump therefore account for +3.8 ps of the loop's +6.3 ps at ss and
+6.1 ps of its +9.7 ps with doubled wire loads. The remaining 2.5 to 3.6 ps does
not come from the PFD and pump as the pump bench drives them, where REF and FB
both pass through a pll_refbuf. In the settling run FB reaches the PFD from
the stand-in's ideal source and REF through the reference buffer.

## 3. Fix

No fix has been made in the pump. A smaller offset at the lock point needs a
flatter UP/DN ratio over VCTRL (higher output resistance of the bit mirrors,
which the source-node charge limits, see "Charge pump: source-node charge gave
a static offset of -12 to -23 ps") or a shorter reset overlap at ss in the
PFD. Neither is a small change, and the lock_corners row is met at 5.8 ps.
