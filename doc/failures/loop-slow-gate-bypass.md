# Loop bench: the ring creeps with the slow gate off its settled value

## 1. Observation

With every block on transistors for 500 ns at tt, the loop locked with 8.27 ps
of error against the settling run's 5.32 ps, and the open ring crept by about
-13 ppm per 100 ns. Every ring and core deck of the loop bench printed its slow
gate (xtail.ng) at the start 0.0186 mV above its DC value with EN high.

## 2. Cause

Each deck's own operating point has EN low, so the tail's enable switches
close the filter's bypass and the slow gate starts at the filter's input (ND).
With EN high and the bypass open the gate settles lower, by the drop of the
output device's (NT, 900 fins) gate current across RF, with the filter's time
constant of 2.5 µs. The controller runs tens of microseconds with the bypass
open before the release, so on the chip the gate has settled there.

Closing the bypass until about 20 ns before the loop starts, as the controller
does through its start step, does not cure it. A ring deck run by hand at tt
(tail, ring and buffers, band 8 at VCTRL 0.350 V, bypass closed until 30 ns,
then open, 130 ns, 2 ps step) gave the means below over 1 ns.

| Time | Slow gate NG | Filter input ND | Ring |
|---|---|---|---|
| 10 ns, bypass closed | 294.3034 mV | 294.2896 mV | 2.567938 GHz |
| 29.5 ns, bypass closed | 294.2978 mV | 294.2866 mV | 2.567794 GHz |
| 35 ns, bypass open | 294.2964 mV | 294.2739 mV | 2.567772 GHz |
| 129 ns, bypass open | 294.2949 mV | 294.2738 mV | 2.567742 GHz |

With the bypass closed the gate follows ND through the switches (about 380 Ω,
so about 38 ns with CF), and opening the bypass lowers ND by 13 µV. After the
opening the gate still falls by 1.6 µV per 100 ns and the ring by about 12 ppm
per 100 ns. The gate's slope times 2.5 µs puts its settled value at about
294.255 mV, within 1 µV of the DC value with EN high (294.2540 mV), so the
closed bypass leaves it about 40 µV high, twice as far as the open one did.

## 3. Fix

Each ring and core deck of the loop bench now starts the slow gate at its DC
value with EN high (an operating point of its own, run once for each set of
codes) through `.ic`, and keeps the bypass open. The transient's operating
point still has EN low, but the switches open at the ring's enable (60 ps),
before the gate can move by more than a few nV. The bench prints the gate's
distance from that value at each run's start (slow_gate_start_mv) and, from
the gate's drift over the ten transistor cycles, the distance of its settled
value in the running ring (cycles_slow_gate_running_mv).
