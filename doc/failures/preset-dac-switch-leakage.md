# pll_preset: release DAC leaks into MID at code 0

## 1. Observation

A version of the release DAC without dumps switched each bit's source onto the push bus and each sink onto the pull bus, and left an unused bit's source with no path. The buses joined MID through the enable and sign switches. At ss the preset testbench (`signoff sim signoff/pll.toml preset --corner ss`, schematic) moved V_mid by +1.158 mV at code 0, against -0.0003 mV before the DAC, and V_lo and V_hi moved with it.

## 2. Cause

An unused source holds its drain at VDD with no current. Its switch (pmos_lvt, l=40n, gate at VDD) then has zero gate-source voltage and about 0.33 V across it. At ss and 125 °C such a device leaks 2.2 nA a fin (operating point of one device on the ss cards). The bit switches held 93 fins, so about 190 nA reached MID through the push bus, which is on whenever EN is high and DNEG low, code 0 included. Through the 6 kΩ Thevenin resistance at ss this is about 1.2 mV.

## 3. Fix

Every bit now runs all the time and is steered either onto its bus or into a dump, as the trim's own sources are. The push dump is a PMOS to VSS, so an unused bit's drain rests one threshold above VSS (0.16 V at ss). Its switch then has both terminals well below its gate, is biased off in reverse, and leaks practically nothing into MID. The pull side is the mirror image. The bus dumps, which leak out of MID while a bus is on, are single-fin rvt devices. With these changes the preset offset at ss is -0.0054 mV. The steering costs a supply current of 31/16 of I_t on each side, about 59 µA at tt from the measured step.

The same ss run also stopped once in the transient from code 0 to code +31 ("Timestep too small" on a node of the testbench's input driver, 1 ns after the step). That transient has run at every corner since the dumps were added.
