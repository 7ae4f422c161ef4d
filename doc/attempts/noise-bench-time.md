# Noise bench CPU time

The CI allocation gives the noise bench 5 CPU minutes at tt, and its entry in
the sign-off configuration allows 20 minutes of wall time. Every device and
source stays in the accounting in each attempt below.

The decks of the noise bench run at tt on 3a9ec58 were rerun one at a time by
hand (ngspice, one thread, load average about 7 on the machine's 8 cores) to
find where the time goes.

| Deck | CPU (s) |
|---|---|
| ring_kicked | 118.7 |
| ring_reference | 99.6 |
| ring_stepped | 27.9 |
| ring_frozen (64 instants) | 20.1 |
| counter_edges | 4.8 |
| ring_state | 4.6 |
| pfd_edges | 3.9 |
| counter_frozen_held | 2.8 |
| pump_noise, tail_noise | 0.5 |

The kicked and reference runs are two thirds of the bench, and their length
is set by the kick trains: 40 kicks on PH0, a train on each of VGM, LP and LN,
and 12 on the switched-in plate, each kick about 2 periods after the last.

## Attempt 1: as built

`signoff sim signoff/pll.toml noise --corner tt` on 93c60d4 (schematic):
bench_cpu_s 294.8 s at a load average of 7 to 10, and 358.3 s for the same
bench on 3a9ec58 at a load average rising from 1 to 7. Jitter 2.1955 ps.

## Attempt 2: phase in the kicked run's own cycle, kicks of alternate sign

The same command on d18fa64: 302.0 s at a load average near 8. Jitter
2.2175 ps. The alternate signs do not change the run's length.

## Attempt 3: twelve kicks on each rail

The sensitivity of VGM, LP and LN is nearly flat over the cycle (rms within 2%
of the mean's size), so each rail takes 12 kicks in place of 20, which
shortens the kicked and reference runs by about a fifth. The same command on
9f1f535: 268.1 s at a load average near 7. Jitter 2.2186 ps, and the rails'
sensitivities moved by 0.2% (LN) to 1.5% (LP). No quiet machine was available,
so the time on one was not measured.

A rerun of the same command on e119521, whose changes since 9f1f535 touch no
deck or figure, printed every figure as before and took 258.1 s at a load
average of 7 to 9. The entry's 20 minutes stay above twice the CPU time.
