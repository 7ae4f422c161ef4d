# Ring testbench: time step lost in slow bands at ss, -40 °C

## 1. Observation

Runs of band 0 at ss, -40 °C, 0.735 V stopped with "Timestep too small ...
trouble with node vctrl" 20 to 54 ns into the run, with the ring as drawn before
the compensated tail as well as after it. The runs had windows sized for a ring
0.6 times as fast as the bench's own plan, so the largest time step was 27 ps.

## 2. Cause

The bench set the largest step to 1/120 of the expected slowest period, so a
slower plan allowed a coarser step. The kit's models lose the step in a running
ring at 27 ps at this corner. A smooth control voltage, 10 Ω instead of 1 kΩ in
front of VCTRL and 1.8 pF on VCTRL each left the failure in place. The same deck
ran to its end with a 13 ps step.

## 3. Fix

The largest step is capped at 15 ps (MAX_STEP in pllbench/ring.py), which only
bounds the slow bands at ss. The control voltage is now a sum of tanh steps
through a zero-volt source, as recommended for ring transients, and the
leakage operating point reads that source.
