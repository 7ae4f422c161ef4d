# Loop bench: no operating point for the ring and counter together at ff

## 1. Observation

With the temperature-compensated tail in pll_vco, the loop bench stopped at ff
(-40 °C, 0.735 V) in its first calibration run of the ring on transistors
(ring_band8) with "Transient op failed, timestep too small ... trouble with
node xvco.na". Gmin and source stepping both failed. The ring bench and the
model bench, whose decks hold the ring without the counter, ran at the same
corner, and so did the loop bench with the ring as it was before.

## 2. Cause

The counter holds about thirty latch and stack nodes between off devices
while CLK0 is idle, which is why the loop and model decks carry a shunt on
every node. The ring's new threshold-difference reference and its start-up
circuit add a self-biased loop of their own. The likely cause is that with
both in one deck at -40 °C a 10 GΩ shunt no longer fixes the idle nodes firmly
enough for Newton to converge. The same deck converged without the counter, and with the counter
at a shunt of 3 GΩ or less. A nodeset on the reference's nodes (NA, PB) and
larger iteration and stepping limits did not help.

## 3. Fix

Every deck of the loop and model benches now carries a 2 GΩ shunt
(`OPTIONS` in pllbench/spice.py), which adds 0.18 nA at mid-rail against
the pump's own 1.7 to 3.3 nA of leakage. The pump bench keeps its 10 GΩ for
the leakage figure. Holding the counter's idle nodes in the circuit remains
the proper fix and is listed in `signoff/pending`.
