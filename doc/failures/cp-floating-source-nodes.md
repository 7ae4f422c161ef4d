# Charge pump: operating point and time step lost at ff

## Observation

In the pump bench at ff (-40 °C) the DC sweep with EN low failed with "Transient op failed, timestep too small", and every node voltage was NaN. The same happened with EN high and code 0. The pulse transient at ff then lost its time step (6e-24 s) at the first REF edge with a 5 ps cap on the step.

## Cause

With every bit off, SNM and SPM sit between an off switch and an off current source. At -40 °C both leak well under 1 pA, and the OSDI devices get no gmin, so the node is not defined in DC. In the transient, the operating point of the PFD settles at the metastable point of its reset loop (UQ 0.40 V, RB 0.38 V at ff), and the first set edge then fails to converge with the 5 ps cap.

## Fix

Both decks of the bench set `rshunt=1e10`, which adds under 0.1 nA to the leakage figure and under 1 aC to a cycle's charge. The pulse transient runs with a 2 ps cap on the step, which passes at all three corners in under 70 s. Neither change touches the cells.
