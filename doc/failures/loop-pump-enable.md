# Loop bench: pump enabled in the run gives too little DN charge

## 1. Observation

The ten cycles on transistors started 2.5 ns after the ring's enable, with
the pump enabled half a period before the first FB edge and the reference
60 ps late. VCTRL rose by 0.35 mV over the first two cycles although FB led,
and the phase error grew from -59.6 to -74.4 ps before it shrank to -55.8 ps
(sign-off run of the loop bench at tt, schematic). The bench passed, because it
compared only the first and last errors.

## 2. Cause

Three effects add up.

- The ring had not finished its start. Alone at a fixed VCTRL it runs 0.6%
  fast 2 to 3 ns after its enable, 0.01% fast at 8 ns, and its frequency still
  falls by about 50 ppm between 8 and 13 ns (open-loop runs of the loop bench
  at tt, schematic).
- The pump's enable edge couples its output devices' gates onto VCTRL. In a
  deck of pll_bias, pll_refbuf, pll_pfd, pll_cp, pll_lf and pll_preset at tt
  (schematic, code 9, VCTRL at 0.35 V, no REF or FB edges), VCTRL dips by
  0.19 mV within 1 ns of the enable and then relaxes into C1 with R·C2. The net
  charge is about 0.3 fC.
- With EN low the pump grounds its DN bias (BN) and leaves the dummy node at
  VDD. In the same deck BN rises from 0.24 V 4 ns after the enable to 0.33 V
  54 ns after it, against 0.358 V at the operating point with EN high, and the
  dummy node falls from 0.70 V to 0.51 V over that time. With FB 67 ps ahead of
  REF from the first cycle, the deck gains net UP charge for five cycles after
  the enable. With the first edges 30 ns after the enable, the net DN charge of
  each of the next six cycles is 40% to 70% of that with the pump on from the
  operating point. This is the wrong-way rise.

## 3. Fix

The PFD and pump are on from the operating point in every closed-loop deck,
so neither the enable edge nor the bias recovery reaches the loop. Because the
counter's state at the operating point depends on the pump's enable, a 6 ns
run of the same deck without a reference gives the first FB edge, and the
reference is aligned to it at the PFD. The reference steps 60 ps late at the
first REF edge that comes 10 ns or more after the ring's enable, and the ten
counted cycles start there. The open-loop runs read
the ring's frequency and the counter's delay after 8 ns.

The model is started half a period before the first counted REF edge from the
run's VCTRL, filter node, FB phase and REF edge. `cycles_agreement_pct` is the
largest difference of the phase error at each counted REF edge, model against
transistors, as a share of the 60 ps step, and the bench fails above 20%.

The table gives the ten cycles of loop bench runs (schematic) after the fix.
VCTRL now falls from the first counted cycle, by 0.60 mV over two cycles at
tt.

| Corner | cycles_align_error_ps | cycles_error_first_ps | cycles_error_last_ps | cycles_vctrl_change_mv | cycles_agreement_pct |
|---|---|---|---|---|---|
| tt | -0.001 | -65.40 | -5.22 | -0.319 | 7.17 |
| ss | 0.036 | -67.69 | -3.76 | -0.578 | 3.61 |
| ff | -0.067 | -51.65 | 1.23 | -0.048 | 5.61 |
| ss, doubled wire loads | 0.016 | -66.77 | -0.51 | -0.528 | 2.85 |

The first counted error differs from -60 ps by what the loop has not yet
corrected of the ring's start in the two cycles before the step.

In the loop itself the pump is enabled at the release, so the slow recovery of
BN was a property of pll_cp that the loop bench no longer showed. pll_cp now
keeps its bias and dummy branch on while EN is low and gates only the bit
switches (`cp-enable-bias-recovery.md`), and the pump bench prints the charge
of the first cycles after the enable.

With the counter's HOLD synchronizer the counter's latches solved at the
operating point with FB high when HOLD was low, and the PFD started with DN
half on: VCTRL fell 5 mV in the first 0.7 ns, the ring ran 0.4% slow, and the
first counted error read -31 ps (loop bench at tt, schematic). Holding the
counter from the operating point mended tt, but at ff the held counter's latches
still solved with FB high, and the clean-clone sign-off run's cycles at ff and
at ss with doubled wires started at -35 and -48 ps with VCTRL 6 mV low, which
failed the correction-sign check. Every core deck now holds the counter until
3.5 ns and enables the PFD and pump at 3 ns, after the held counter has pulled
FB low (by 1 ns at ss and ff) and before its first edge (about 7.6 ns). With the
pump's bias kept on while disabled, the enable costs no charge.

Holding the counter to 3.5 ns moved its first FB edge to about 7.8 ns, and the
open-loop runs, which stopped at 15 ns and read the counter after 8 ns, then
saw one FB edge instead of two and stopped the bench at tt (clean-clone run of
fdb26e7). They now run to 19 ns.
