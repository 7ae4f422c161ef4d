# Noise testbench: ring deck without the tail cell

Once the ring's tail became the cell pll_tail beside pll_vco, the noise bench
stopped at its ring deck with "pll_vco: no net for the ports VGM", after the
loop point's band runs had already been simulated. The deck still placed
pll_vco with a VCTRL port and nothing drove the starved tail.

The ring deck now places the tail and the ring joined at VGM, with VCTRL held
at the lock point and BYP low. With the tail first frozen beside the ring, the
noise bench at tt on 3eb5a7d (schematic) gave 1.6336 ps against 1.635 ps before
the split. The tail's devices now come from a .noise run of the tail alone
with VGM held.
