# Loop bench: reference not aligned with the counter's first edge

## 1. Observation

The first closed-loop run with behavioural blocks started with 1.28 ns of phase error and needed most of the 500 ns to pull in, although the reference had been placed on the first feedback edge of the open-loop run. The divided clock was already 3% slow at its second edge.

Later, with every block on transistors and the PFD and pump enabled from the operating point, the ten-cycle run started with the feedback 1.8 ns ahead of the reference. Its first feedback edge came at 2.62 ns, against 4.37 ns in the open-loop run at the same control voltage.

## 2. Cause

In the first case the counter's first edge came with no reference edge before it, so the PFD held DN for a whole reference period and pulled VCTRL down by about 70 mV through C2. In the second case the operating point with the pump enabled is a different solution, and the counter's latches took another state from it, so the first feedback edge moved. Enabling the pump after the operating point also kicks VCTRL by about 0.8 mV through the pump's switches.

## 3. Fix

The PFD and pump are off at the operating point, as in the open-loop runs, so the counter starts from the same state, and they are enabled half a reference period before the first feedback edge. The reference is placed so that its first edge reaches the PFD with that feedback edge. In the settling run of the sign-off at tt the enable leaves 50 ps of phase error, which the loop brings within 10 ps of zero in 45 ns, well before the reference step at 100 ns.

## 4. Later

Enabling the pump in the run was itself found to disturb the first cycles, and
the settling run's first FB edge was timed at the wrong rate. The PFD and pump
are now on from the operating point, and the reference is aligned to the first
FB edge of a run of the same deck (see "Loop bench: pump enabled in the run
gives too little DN charge" and "Loop bench: settling run started off
alignment").
