# pll_tail: level-shifted fast V-to-I

## 1. Observation

The first fast V-to-I raised VCTRL by a PMOS source follower (32 slvt fins at 10 µA) before an NMOS follower over 650 Ω. In DC runs of the V-to-I alone with VGM held at 0.24 V, its source node stopped following VCTRL above about 0.42 V at ss, -40 °C, 0.665 V, and the slope at VDD - 0.2 V fell to 0.7 mA/V. The current at VDD/2 also fell from -40 to 125 °C at every corner (1.54 to 1.31 mA at tt).

## 2. Cause

The PMOS follower needs VCTRL plus its |Vgs| plus the drop of its current source below VDD, which is more than 0.665 V at the top of the window when cold. Its |Vgs| in weak inversion falls by about 0.1 V from -40 to 125 °C, more than the NMOS follower's Vgs, so the offset between VCTRL and the resistor rose when hot.

## 3. Fix

The fast part is a single slvt follower NV1 of 512 fins on VCTRL. At that width its Vgs stays near 0.2 V, so it still conducts at 0.2 V at ss, -40 °C (0.17 mA there), and its fall when hot raises the fast current by about as much as the ring needs at VDD/2.
