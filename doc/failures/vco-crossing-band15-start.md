# Ring: band 15 does not start at VCTRL = 0.20 V at the ff crossing with R and C at 1.2

## 1. Observation

The model bench at ff with res_scale = 1.2 and cap_scale = 1.2
(`signoff sim signoff/pll.toml model --corner ff --at res_scale=1.2 --at
cap_scale=1.2`) stopped in its ring run: band 15 with VCTRL at 0.20 V gave only
one rising edge after 1.23 ns, so the ring did not oscillate, and no loop
figure was made. The same bench at ff with nominal R and C measured band 15 at
0.20 V and ran to the end.

## 2. Cause

Not yet established. The two runs differ only in the scale of the ideal
resistors and capacitors, which in pll_vco are the bias resistors RB and RC
and the band bank's capacitors. The ring run's log shows gmin stepping through
a singular matrix at an inner node of the ring before the transient.

## 3. Fix

Open. The start of the ring at the bottom of the control window at this
crossing must be mended in the ring itself. Until then the crossing gives no
figure from the model bench, and the lock-time note gives an estimate from the
ff parameter set with the filter scaled by hand.
