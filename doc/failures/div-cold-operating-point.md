# Counter bench: no operating point at -40 °C

## Seen

The counter bench at ss with temp = -40 stopped in its first run (`n8_run1`) with "Transient op failed, timestep too small". The same deck ran at ss and 125 °C. A deck holding pll_div alone, with its clock tied low, gave NaN on every inner node of the DC solution at -40 °C for the tt, ss and ff models alike, and solved at -20 °C. Gmin stepping, source stepping, `rshunt` and looser tolerances did not help. Single inverters, NAND stacks and transmission gates solved alone at -40 °C, so no one device bias was found to cause it.

With the operating point skipped, the first transient steps then stalled on the bench's drive inverters (`trouble with node "drive1"`) with a 10 ps maximum step, at -40 °C and also at tt from the operating point. At ff with a 5 ps step the run still stalled at 2.1 ns, in the 2 GHz rung of `n8_run1`.

## Cause

The NaN comes from the kit's compiled transistor model at the cold end. The transient stalls sit on the first inverters of the bench, next to the ideal source. Moving the source levels 2 mV inside the rails cured the ff run of N = 8, but the run of N = 9 then stalled at 0.36 ns with a 5 ps step and ran through with 2.5 ps.

## Fix

The bench skips the operating point (`uic`) below 0 °C and starts from zero on every node. The reload register is given its reload state by `.ic` on RC and LDB, which is a legal state of the register. FB edges before the first clock edge are power-up artifacts and are dropped. The clock source stays 2 mV inside the rails. The maximum step is 5 ps, and 2.5 ps below 0 °C, which doubles the CPU time of the cold runs. The counter schematic is unchanged.
