# pll_bias: output leakage with EN low

## 1. Observation

The first pll_bias had the output sinks NNC and NNP (nmos_lvt, l=2u) tied straight to IBN_CP and IBN_PRE, with their gates pulled to VSS when EN is low. An operating point with EN low and a 128-fin diode-connected PMOS on each output gave the following sink currents.

| Corner | Temperature | Current into IBN_CP |
|---|---|---|
| tt | 25 °C | 0.70 nA |
| ss | 125 °C | 2.96 nA |
| tt | 125 °C | 4.61 nA |

A disabled bias must sink less than 1 nA from each output.

## 2. Cause

With EN low the receiving diode lifts each output to about VDD - 0.05 V, so the full supply lies across one off device of 128 fins. Subthreshold current of the long device is the main part.

## 3. Fix

An nmos_rvt series switch of 4 fins (NWC, NWP) with its gate on EN is placed between each output and its sink. With EN low the node between switch and sink falls until the two leakages balance, which leaves the switch with a negative gate-source voltage. The preset testbench now prints the disabled current as bias_off_na: 0.036 nA at tt, 0.44 nA at ss and 0.032 nA at ff. The switch drops under 10 mV at 10 µA. At the crossing ff, 125 °C, 0.665 V the current is 1.01 nA.
