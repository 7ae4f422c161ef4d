# Loop bench: the ring's start kicks the tail's slow gate

## 1. Observation

The whole loop on transistors (`make loop-full`, tt, N = 16) settled with an
offset of +5.13 ps and +6.05 ps with doubled wires, where the loop bench's
settling run read +2.12 ps, and every core deck started its slow gate within
0.0001 mV of its DC value with EN high. Three of the parts that the settling
run leaves out were measured at tt with doubled wire loads (schematic, decks
written by hand from the loop bench's own):

| Part | Deck | Result |
|---|---|---|
| Counter's FB edge | pump bench's small errors with FB through a copy of the counter's output stage in place of the reference buffer | static offset +1.55 ps against +2.29 ps |
| Ring's coupling onto VCTRL | whole core, pump off, VCTRL held at 0.3759 V, mean current of the holding source from 11 to 19 ns | 10.077 nA with the ring, 10.079 nA with the ring out and VGM held at its mean |
| Slow gate | the same deck for 60 ns | gate 34.3 µV above its DC value within 0.5 ns of the ring's enable, ring 4.000199 GHz at 10 to 20 ns and 4.000181 GHz at 40 to 50 ns |

A slower FB edge lowers the offset, and the ring adds no DC current onto
VCTRL. With the slow gate held at its DC value through a 1 S source until
15 ns, the same deck ran at 3.999266 GHz and 3.999272 GHz over the same
windows, with the gate within 0.6 µV of its DC value.

## 2. Cause

The tail's output device NT (900 fins) has its gate on the slow filter (RF
25 kΩ, CF 100 pF) and its drain on VGM. The ring's enable lifts VGM from 0 to
about 0.24 V within 0.5 ns, and NT's gate-drain capacitance kicks the gate by
about 34 µV, which moves the ring by 233 ppm and relaxes over the filter's
2.5 µs. A loop that follows a falling frequency holds a steady phase error in
proportion to the rate, and the tail fit reads it as part of the static
offset. The settling run holds VGM with a source and its stand-in ring has no
slow gate, so it never sees the kick. On the chip the bypass is closed at the
ring's enable and the controller calibrates for tens of microseconds before
the release, so the kick is gone by then.

## 3. Fix

Every core deck of the loop bench (the open-loop runs, the ten transistor
cycles and the whole loop) holds the slow gate at its DC value through a 1 S
bench source until the PFD and pump are enabled at 3 ns, then lets it go. The
ring runs of the band search and trim are unchanged. The first open-loop run
now comes within 8 ppm of the ring runs' estimate at tt, against 245 ppm
before.

`make loop-full` at tt then settled at +4.41 ps with a lock error of 7.02 ps,
and at +5.40 ps and 8.15 ps with doubled wires, against +5.13, 7.54, +6.05 and
8.64 ps before. The loop bench at tt, ss and ff kept its settling-run figures
(settled offset +2.12, +1.25 and +1.38 ps), and its ten cycles agreed with the
model within 0.86%, 5.75% and 1.76% (0.94%, 5.75% and 1.86% before). The kick
was about 0.7 ps of the whole loop's 3 ps gap to the settling run, and the
rest is still open (datasheet, loop section).
