# Noise testbench: ring deck without the tail cell

Once the ring's tail became the cell pll_tail beside pll_vco, the noise bench
stopped at its ring deck with "pll_vco: no net for the ports VGM", after the
loop point's band runs had already been simulated. The deck still placed
pll_vco with a VCTRL port and nothing drove the starved tail.

The ring deck now places the tail and the ring opened, joined at VGM, with
VCTRL held at the lock point and BYP low. The tail is frozen at the same
instants as the ring, so that the tail devices on VGM (NT, NDIR) keep the
ring's sensitivity of VGM. The run at tt (build/signoff/noise_minimal, from
the schematic) gave 1.6336 ps, against 1.635 ps before the split.
