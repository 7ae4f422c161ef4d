# Ring: buffered phase stops at the bottom of the window at the ff crossing with R and C at 1.2

## 1. Observation

The model bench at ff (-40 °C, 0.735 V) with res_scale and cap_scale at 1.2
(`signoff sim signoff/pll.toml model --corner ff --at res_scale=1.2 --at
cap_scale=1.2 --at wire_scale=1.0`) stopped in its ring run. Band 15 with VCTRL
at 0.20 V gave a few rising edges of CK0 after EN and then almost none, so its
first window held one edge on the first run and again on the run with longer
windows. The ring testbench at the same crossing stopped in the same band. The
model bench at ff with the corner's own R and C (0.8) ran to the end.

## 2. Cause

The ring kept running and its buffer stopped. PH0, PH90, PH180 and PH270
toggled through the whole run, while CK0 followed only the first cycles.

The low level of every ring node is the starved rail VGM, which rises as the
tail current falls. At the bottom of the window the tail is almost all the
fixed part, whose current is inversely proportional to RB. With R at 1.2 the
ff devices need so little gate drive that VGM settles at 0.355 V, and the ring
nodes swing from there to VDD. The first inverter of pll_buf switched at
0.360 V at ff, -40 °C, 0.735 V, so at 2.9 GHz it no longer followed.

The first cycles came through because the enable edge disturbs the tail
reference. Its start-up node SU is pulled down to 0.15 V by the edge and
recovers to 0.39 V over about 3 ns through the weak start-up pull-up, and the
tail current is larger and VGM lower until then. Neither the length of the
windows nor the time step plays a part. The singular matrix that dynamic gmin
stepping reports at an inner node of N18 is harmless, since the operating
point it reaches is the EN-low state that the deck sets (every phase at VDD,
the tail off).

The steady state of band 15 with VCTRL held at 0.20 V is given in the
following table, from 8 ns transients of pll_vco with its four pll_buf
(schematic, ff, -40 °C, 0.735 V, figures from 6 to 8 ns, buffer as it was).

| res_scale | cap_scale | PH0 low | PH0 high | CK0 span | Ring | CK0 |
|---|---|---|---|---|---|---|
| 0.8 | 0.8 | 0.327 V | 0.732 V | 0.00 to 0.74 V | 4.31 GHz | switches |
| 1.0 | 1.0 | 0.344 V | 0.731 V | 0.01 to 0.74 V | 3.48 GHz | switches |
| 1.0 | 1.2 | 0.345 V | 0.731 V | 0.00 to 0.74 V | 3.29 GHz | switches |
| 1.2 | 1.0 | 0.357 V | 0.731 V | 0.70 to 0.74 V | 3.03 GHz | stopped |
| 1.2 | 1.2 | 0.357 V | 0.731 V | 0.71 to 0.74 V | 2.86 GHz | stopped |

The resistor scale alone decides the outcome. A larger tail at the bottom of
the window would mend it, but band 0 at 0.20 V at ff already reaches 1.80 GHz
against the 2.0 GHz limit, and the fixed part there is 1.5 times larger than
at R = 1.2.

## 3. Fix

The NMOS of the first inverter of pll_buf is reduced from 6 to 3 fins, against
8 PMOS fins, which raises its switching threshold above the ring's highest low
level. The thresholds from DC sweeps of pll_buf are given below (schematic).

| Condition | 6 fins | 3 fins |
|---|---|---|
| ff, -40 °C, 0.735 V | 0.360 V | 0.385 V |
| tt, 25 °C, 0.700 V | 0.348 V | 0.376 V |
| ss, 125 °C, 0.665 V | 0.340 V | 0.374 V |

Over the sign-off corners and crossings of the ring testbench the highest PH0
low level is 0.323 V, at ff (band 15 at 0.20 V), and 0.357 V at the crossing
with R at 1.2, so the margin to the threshold is at least 28 mV. With the fix
CK0 at the crossing switches rail to rail at 2.86 GHz in the steady state
above. The input load on each ring node falls by about 0.2 fF.

The ring testbench now also records PH0 and gives its span with every window
that falls short, so that a stopped ring can be told from a buffer that no
longer switches.

## 4. Results

The figures at the crossing of ff with R and C at 1.2 are listed below, each
with its run (schematic).

| Run | Figure | Without fix | With fix |
|---|---|---|---|
| ring bench, -40 °C, 0.735 V | f_min_ghz | stops in band 15 at 0.20 V (PH0 0.355 to 0.730 V) | 1.0116 |
| ring bench, -40 °C, 0.735 V | f_max_ghz | | 6.4478 |
| ring bench, -40 °C, 0.735 V | overlap_min_pct | | 88.286 |
| ring bench, four supply and temperature crossings | f_min_ghz (highest) | | 1.1953 |
| ring bench, four supply and temperature crossings | f_max_ghz (lowest) | | 5.3122 |
| ring bench, four supply and temperature crossings | overlap_min_pct (lowest) | | 26.435 |
| model bench | bandwidth_min_mhz, bandwidth_max_mhz | stops in band 15 at 0.20 V | 7.930, 8.703 |
| model bench | peaking_db | | 0.527 |
| model bench | lock_time_us | | 1.764 |
| model bench | release_distance_mv | | 5.530 |

The ring testbench with the fix at tt, ss and ff, at the supply and
temperature crossings of all three and with doubled wire loads gives the
worst figures below (schematic).

| Row | Worst | Where |
|---|---|---|
| range_low | 1.7959 GHz | ff |
| range_high | 4.3351 GHz | ss |
| band_overlap | 23.239 % | ss |
| range_low_crossed | 1.9638 GHz | ff, 125 °C, 0.735 V |
| range_high_crossed | 4.3351 GHz | ss, 125 °C, 0.665 V |
| band_overlap_crossed | 22.203 % | ff, 125 °C, 0.665 V |
| range_low_wire2 | 1.7948 GHz | ff, wire_scale 2.0 |
| range_high_wire2 | 4.3028 GHz | ss, wire_scale 2.0 |
| band_overlap_wire2 | 23.473 % | ss, wire_scale 2.0 |

The ring testbench without the fix at ff, 125 °C, 0.735 V gives 1.9623 GHz
for range_low_crossed, so the buffer moves that figure by 0.08 %.

The counter testbench takes its clock through pll_buf, and the slower fall of
the first inverter lowers its top frequency by about 4 % where it is not set
by the search step. Its rows before and after the fix are listed below
(schematic).

| Row | Where | Without fix | With fix |
|---|---|---|---|
| counter_speed | ss | 11.815 GHz | 11.815 GHz |
| counter_speed_cold | ss, -40 °C | 14.672 GHz | 14.05 GHz |
| counter_speed_wire2 | ss, wire_scale 2.0 | 9.11 GHz | 8.724 GHz |

The model bench with the fix at tt, ss and ff meets its rows, with
bandwidth from 5.845 MHz (ff) to 8.623 MHz (ss), peaking of 1.158 dB at ff
and a lock time of 1.176 µs at ss (model, from block simulations of the
schematic at each corner, controller RTL in the loop). Without the fix the
same bench at ss gives 7.362 to 8.620 MHz, 0.553 dB and 1.128 µs.
