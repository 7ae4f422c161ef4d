# Loop bench: ngspice loses the time step on the reference

## 1. Observation

The open-loop run of the whole core at tt stopped at 5.9875 ns with "Timestep too small" (trouble with node ven_vco#branch), exactly at the start of the first falling edge of the PWL reference. Moving the edges by 0.3 ns moved the stop with them, and the same stop came with a PULSE source, with gear integration, with rshunt and with itl4 = 100. A run of the ring, its buffers and the counter alone stopped the same way when an unconnected PULSE source was added, so the reference path itself was not at fault.

After the reference became a smooth expression, the ten-cycle transistor run still stopped at a reference edge (trouble with node ref, then ref_mid) with the time step capped at 5 ps. The same run at doubled wire loads went through.

## 2. Cause

A PWL or PULSE breakpoint that falls within rounding of a regular time point leaves ngspice a step of about 1e-24 s to reach it. With the ring on transistors the step is at its 5 ps cap most of the time, so this happens. Separately, a 200 ohm resistor from an ideal source into the reference buffer's gate made a node with a time constant near 0.1 ps, which trapezoidal integration handled badly at 5 ps steps.

## 3. Fix

Every stimulus of the loop bench is a smooth B-source expression of time with no breakpoints. The reference expression drives two kit inverters in the bench, whose output is the source impedance. The settling run with the fitted stand-in stopped the same way at 5 ps once the pump was enabled from the operating point, so every loop run caps the step at 2 ps, as the pump bench does.

## 4. Step of the settling run

The settling run, whose ring and counter are the smooth stand-in, was later run
over its first 160 ns, through the 100 ps step, with the cap at 2, 3 and 4 ps.
At 4 ps it lost the time step at ff at 2.9 ns (trouble with node ref_mid). At
3 ps it ran at tt, ss and ff, and its phase errors lay within 0.33 ps of the
2 ps run at tt, for 29% less CPU time. The settling run therefore caps the step
at 3 ps, and every run with the ring on transistors keeps 2 ps.

