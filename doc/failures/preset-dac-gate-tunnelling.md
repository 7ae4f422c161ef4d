# pll_preset: release DAC shrinks the trim step

## 1. Observation

The first release DAC drew its push sources and pull sinks at 4 µm, with 96 fins for each unit of I_t/16 (2976 fins on each side), so that every bit had the fins per length of NPT and NNT. The preset testbench at tt (`signoff sim signoff/pll.toml preset --corner tt`, schematic) then gave a smaller trim step, although the trim's own devices were unchanged.

| Figure at tt | Before the DAC | DAC at 4 µm |
|---|---|---|
| preset_step_mv | 76.084 | 75.141 |
| v_lo (V) | 0.27318 | 0.27416 |
| v_hi (V) | 0.42535 | 0.42444 |

## 2. Cause

The ASAP7 cards model gate tunnelling (`igcmod=1`), and it scales with gate area. With their gates on IBN, the DAC's sources took about 130 nA of tunnelling current from that node, so NPM, the diode that sets I_t, carried 10.035 µA instead of 10.163 µA in an operating point of the testbench's first deck at tt, run by hand. The sinks did the same on NM. Both halves of the step shrank by 1.2%. Because tunnelling does not scale with the bias current, this error is not a mirror ratio and the trim does not cancel it.

## 3. Fix

The DAC devices are drawn at 1 µm with a quarter of the fins (24 fins a unit). The fins per length, and with them the current density, gate voltage and degeneration, stay those of NPT and NNT, and the gate area falls 16 times. The ratio to I_t still holds to first order over corners. The current loss between V_mid and the top of the window was the same at 1, 2 and 4 µm (3.43 to 3.47% at ss, from a DC sweep of VCTRL held by a source with code +31, on the testbench's fixture run by hand), so the shorter length costs no compliance.

The preset testbench gave the following trim figures after the fix (schematic).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| preset_step_mv | 76.084 | 76.061 | 75.568 | 75.517 | 76.959 | 76.949 |
| preset_offset_mv | -0.0002 | -0.0020 | -0.0003 | -0.0054 | -0.0001 | -0.0013 |
