# Ring bench: no operating point at ss, -40 °C with the slow tail on

## 1. Observation

With the split tail, the ring bench's band 12 deck at ss, -40 °C, 0.735 V found no operating point (every node NaN, transient operating point failed), while the other fifteen bands and every other corner solved.

## 2. Cause

While EN is low the slow part stays on, so NT holds VGM at VSS with the ring stopped, where the previous tail had NT off. The deck's Newton iterations then failed at -40 °C for some sizes of the devices on VGM: NV6 at 600 fins or NT split in two solved, NV6 at 640 fins or as two of 320 did not, and holding NN, PV and PS at VSS while EN was low did not help. Gmin and iteration limits did not help. Holding NT's gate low while EN is low solved it, but it would discharge CF, so the ring would not start for about a microsecond.

## 3. Fix

The ring bench's decks carry the same shunt of 2 GΩ on every node as the loop and model decks. Every band then solves. The leakage figure takes the shunts' currents on vcs and VCTRL out of the source current.
