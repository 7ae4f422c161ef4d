# pll_preset: VCTRL settling within 512 reference cycles

## 1. Observation

The preset testbench steps the preset from V_mid to V_lo into the loop filter (4 kΩ in series with 72 pF, 1.8 pF in shunt, all scaled) and prints the remaining error at 512 reference cycles (2.048 µs) as preset_settle_mv. The error must be under 1 mV.

| Corner | preset_settle_mv |
|---|---|
| tt | 2.07 |
| ss | 5.30 |
| ff | 0.37 |

## 2. Cause

C1 charges through the Thevenin resistance of the divider, the switch and the series resistor of the filter, so the time constant is (5 kΩ + 0.5 kΩ + 4 kΩ) × 72 pF = 0.68 µs at tt and 0.98 µs at ss, not the 0.36 µs of R_th × C1 alone. VCTRL carries 5/9 of the C1 error. The time to reach 1 mV is about 2.5 µs at tt and 3.6 µs at ss. The step from V_lo to V_hi is twice as large and needs about one time constant more.

## 3. Status

The preset cannot settle faster with I_t = 15 µA and R_th = 5 kΩ, because a lower R_th needs a larger I_t for the same 75 mV, and the 4 kΩ of the filter stays in the path whatever R_th is. The miss remains open. A settling step of 1024 reference cycles meets 1 mV at every corner (0.6 mV at ss for the step from V_mid).

## 4. Release DAC

The release step is also 1024 reference cycles (4.096 µs), and its levels reach farther than the trim's. The preset testbench (`signoff sim signoff/pll.toml preset --corner tt,ss,ff`, schematic) steps the DAC from code 0 to each extreme code on the same loaded filter and prints the time until VCTRL stays within 1 mV of the code's operating point. A trial deck on the same testbench started the step where the trim ends, at V_hi, and went to the code nearest the bottom of the control window. It gives the longest step that the controller can make.

| Step | tt | ss | ff |
|---|---|---|---|
| V_mid to code +31 (dac_settle_up_ns) | 2959 ns | 4201 ns | 1888 ns |
| V_mid to code -31 (dac_settle_down_ns) | 2951 ns | 4217 ns | 1888 ns |
| V_hi to the window's bottom (code -31 at tt, -28 at ss) | 3227 ns | 4594 ns | |
| Residue after 1024 cycles of the step from V_hi | 0.27 mV | 1.68 mV | |

At ss the release level is not within 1 mV after 1024 cycles for the far codes. The switch is not what limits it. Worked by hand with R_th and the filter's R at 1.2 times and C1 at 1.2 times, the time constant without any switch is 0.93 µs, and 1 mV of a 140 mV step then takes 4.07 µs. The miss remains open in the preset. The step from V_hi to the bottom of the window needs 1149 reference cycles at ss and 807 at tt, so the release step must be lengthened to settle within 1 mV at ss.
