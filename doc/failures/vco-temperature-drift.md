# Ring drift over temperature after the trim

With the trim made at one end of the temperature range and the loop run at the
other, the drift bench (model, block simulations of the schematic at -40 and
125 °C) finds no lock point at all for two or three ratios at ss, and lock
points down to 0.006 V for others, where the bandwidth falls to 0.5 MHz and the
peaking rises to 4.6 dB. The ring's frequency at a fixed VCTRL moves by 15 to
17% over the range, while a band's fine range leaves only about 12% either
side of V_mid at ss, so the band kept at one end no longer reaches the target
at the other.

The fix lies in the ring: a frequency at fixed VCTRL that moves less than what
the fine range leaves after half a band step, for example with a
temperature-compensated tail current or a V-to-I control with a resistor. The
drift rows stay pending until it is made.
