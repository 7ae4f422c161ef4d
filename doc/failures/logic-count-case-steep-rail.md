# Logic bench: the count-alone case no longer one edge short

## 1. Observation

In the clean-clone sign-off run of 8cd40b7 the logic bench failed one case, count_alone_blocks_lock. The controller did not lock and set cal_fail, as it must, but the case's own check of its stimulus failed: the windows after the first half of the lock timeout counted 62 and 63 FB edges, not 63 in every window, so the case no longer showed that the count alone keeps the loop from lock.

## 2. Cause

The case scales the tt ring so that band 15 falls one edge a window (1/64) short of N·f_ref at the pump's upper rail, 0.700 V. The parameter sets of the logic bench were regenerated on the split tail (make model-cases), whose fast V-to-I keeps the ring's slope up to the top of the window. VCTRL still crept from 0.672 to 0.699 V through the late windows, and on the steeper curve that moved the ring by about 1%, so the count fell to 62 in most windows.

## 3. Fix

The case holds the ring's frequency constant from the top of the control window (0.50 V) on, the way the ring table already holds its end values outside its span, and scales it one edge a window short there. The late windows then count 63 in every window, the controller ends with cal_fail (cause 1), and the logic bench passes all 26 cases (`signoff sim signoff/pll.toml logic --corner tt`). The case now checks that no lock was asserted before it checks its stimulus, so the planted lock-window fault (63 to 65 taken as good) fails it with the message "lock asserted on windows of 55, 59, 62, 63, 63, 63, 63", run by hand on a patched copy.
