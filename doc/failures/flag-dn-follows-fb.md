# pll_flag: DN cannot be sampled after the FB edge

## 1. Observation

The first pll_flag sampled UP on REF delayed by the cell's delay line and DN on FB delayed by a copy of it. With a uniform line of nine 160 nm stages after the input inverter (t_d about 365 ps at tt) the flag bench's check run left the flag clear at an FB-early error of 1000 ps, while the FB-late error of 1000 ps set it. With seven such stages (about 300 ps) the same case was only just caught at tt.

## 2. Cause

The PFD's DN output is taken from the set node of its DN flip-flop (DN2), which follows FB while FB is high. DN therefore falls when FB falls, one ring period (250 to 500 ps in lock) after the FB edge, even though the flip-flop stays set until REF arrives. A sampler clocked later than the FB high time sees DN low whatever the error. Note that this also limits the PFD's DN pulse, and so the pump's DN charge, to the FB high time for FB-early errors larger than one ring period. UP is not affected in practice, because REF is high for half a reference period.

## 3. Fix

The FB-side sampler now takes the reference itself. An inverter on the second stage of the REF delay line gives RS, which is high once REF has arrived, and sampler D takes RS on the delayed FB edge. A cycle is flagged if REF is still absent t_d after FB. DN drives only a dummy inverter, so UP and DN keep equal loads, and the FB delay line carries a dummy of the RS inverter, so both lines keep equal delays.

## 4. Other failures on the way

- With a uniform chain of 160 nm stages, a 100 ps FB pulse (one period at the ring's top at ff) did not reach the end of the line at tt and ss, which would leave a stale flag while FB is short. The stages are now skewed (120 nm on the edge that follows the rising input, 160 nm on the other), so each stage widens the pulse, and a 100 ps pulse leaves the line at least 137 ps wide at every corner in a trial run of the cell alone.
- A skew of 120 nm against 200 to 320 nm made the cell's operating point fail (every node NaN, gmin and source stepping failed) at tt and ff, both alone and in the flag bench. The 120 nm and 160 nm pair solves at tt, ss and ff.

## 5. Later change of the PFD

The PFD now drives UP and DN from the latched outputs of its flip-flops, so DN lasts until the reset whatever the FB high time (doc/failures/pfd-latched-outputs-reset.md, pump bench row pfd_charge_range). The flag keeps sampling the delayed reference on the FB side, which needs no change, and DN still drives only the dummy.
