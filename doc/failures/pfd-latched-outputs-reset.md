# pll_pfd: reset pulse longer with the outputs on the latch

## Seen

When UP, UPB, DN and DNB were moved from the set nodes UN2 and DN2 to the latched outputs UQ and DQ, the pump bench's pulse run at tt gave a reset pulse of 50.3 ps against 40.1 ps before, with a static offset of 2.32 ps.

## Cause

UQ and DQ are driven by 2-fin NAND gates and now also carry the output inverter and the matching pass gate (2 fins each). Both edges of UQ and DQ are slower, and the reset loop runs through them (UQ and DQ set, reset NAND, RB, UQB, UQ cleared), so the pulse widens by the added delay twice.

## Fix

The two delay inverters between the reset NAND and the EN gate were removed, and the NAND of the reset now drives the EN gate directly. The extra load of the outputs gives the delay they gave. The reset pulse is 42.9 ps at tt with a static offset of 2.34 ps (pulse run of the pump bench, schematic). Three other trials were made at tt: latch output NANDs of 3 fins with the delay inverters kept gave 45.9 ps, and the removal together with a 3-fin EN gate or a 4-fin RB driver gave 42.7 and 42.0 ps, too little gain for the larger devices.
