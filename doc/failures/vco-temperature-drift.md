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
the fine range leaves after half a band step. The tail is now a
threshold-difference reference and a follower V-to-I with a resistor, whose
Vgs fall when hot adds the current that the ring needs, so the frequency at
VDD/2 moves by 3.3 to 3.9% over the range and every lock point stays inside
the window. The ring's gain still falls when hot, which is the subject of the
failure note on the oscillator gain over temperature.
