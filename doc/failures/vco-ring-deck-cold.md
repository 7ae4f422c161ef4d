# Ring and counter deck: no operating point at ff, -40 °C

## 1. Observation

The loop bench measures the loaded ring (pll_vco, four pll_buf and pll_div at N = 16) in one transient for each band, started from its operating point with EN low. At ff, -40 °C, once the preset deck solved, this deck found no operating point without a shunt. ngspice named xvco.enb as the node in trouble, with every node of the deck at NaN. With `.option rshunt=1e10` the deck solved in 5 s and band 8 ran at 3.8 GHz.

## 2. Cause

xvco.enb is only the first node of the list. Each cell was solved alone at ff, -40 °C, without a shunt, and the results are given below.

| Deck | Operating point |
|---|---|
| pll_vco, bands 0, 8 and 15, EN low and EN high | solved in under 1 s |
| pll_div, CLK low, N = 16 | no DC solution after 150 s |
| ring deck, band 8 | no DC solution, trouble reported at xvco.enb |

The counter holds about thirty inner nodes of its latch and gate stacks (SETB*k*_N, MB*k*_N, MA*k*_KP, Q*k*_P, QB*k*_KN and others) between two off devices while CLK is low, which matches the counter's own cold operating point note. pll_div was not changed here.

In pll_vco with EN low, the latch rails LN and LP were held only through the latch devices, since both rail switches are off (LN at 0.68 V and LP at 0.03 V at ff, -40 °C). They solved, but they are the same kind of node as those of the pump.

## 3. Fix

N86 (pmos_lvt, 1 fin) holds LN at VDD with its gate on ENI, and N87 (nmos_lvt, 1 fin) holds LP at VSS with its gate on ENB, so both are on only while EN is low. One fin carries the leakage of the latch devices with 11 mV of drop at ss, 125 °C. The switched bank nodes of an unselected band capacitor sit on their bank switch, whose source is VSS, and were left as they are. A hold there would put its channel in series with the capacitor that the band has switched out.

The ring deck still needs a shunt for the counter. The loop bench now puts `.option rshunt=1e10` in every deck, and the counter bench starts its cold runs with `uic`.

## 4. Results

The ring bench at ff (`signoff sim signoff/pll.toml ring --corner ff`) gave the figures below before and after N86 and N87.

| Figure | Before | After |
|---|---|---|
| f_min_ghz | 1.8519 | 1.8509 |
| f_max_ghz | 9.5529 | 9.5529 |
| overlap_min_pct | 19.625 | 19.631 |
| kvco_ghz_per_v | 7.419 | 7.401 |
| ring_power_mw | 3.289 | 3.288 |
| start_ns_max | 0.519 | 0.521 |
| vctrl_leakage_na | 0.057 | 0.057 |

At the row crossings of the same run (ff with 125 °C and 0.665 V), the least band overlap is 12.387% against 12.394% before, and the longest start is 0.739 ns against 0.737 ns.
