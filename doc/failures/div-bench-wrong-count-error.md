# Counter bench: a wrong count stopped the bench

## Seen

In the clean-clone sign-off run, the planted end-of-count fault (the NAND3's bit-0 input on Q0, a counter that divides by N - 1) made the counter bench stop with an error at its first run at ss. The first FB edge came about 450 ps early at 2 GHz, the bottom of the search. counter_speed then had no figure instead of a failing one, so the fault was not counted as caught (design review case R4-10).

## Cause

The bench treated a wrong count as a broken run. The period check raised an error when the first FB edge did not follow its own clock edge, and the search raised another when the lowest rung failed.

## Fix

A first FB edge that does not lie within the clock period after its edge now fails every period of the run, and a failing lowest rung ends the search with f_max = 0. The bench prints `f_max_ghz = 0` with the ratio, the lowest failing frequency and the count of the first failing period, and exits 0. It exits non-zero only when a simulation fails or an input to a measurement is missing. With the fault planted, the bench at ss now prints f_max_ghz = 0 and fail_count = 7 at N = 8 (counter note, section 7.2).
