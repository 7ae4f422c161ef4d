# rococo-clock: clock PLL datasheet

## 1. Description

rococo-clock is an integer-N charge-pump PLL on the ASAP7 predictive 7 nm kit.
It multiplies a 250 MHz reference by N = 8 to 16 and delivers 2.0 to 4.0 GHz in
four quadrature phases (CLK0, CLK90, CLK180, CLK270) from a 0.70 V ±5% supply
over -40 to 125 °C. A four-stage pseudo-differential ring with a 4-bit band bank
covers the range, and a replica-referenced gain trim sets the pump current so
that the loop bandwidth is 8 MHz whatever the band, N, the bias and the passive
spread. The design is pre-layout: every figure below comes from the schematic
(transistor netlists with estimated wire loads) or, where marked, from a
behavioural stand-in fitted to the schematic.

## 2. Blocks

The analog core `spice/pll_core.spice` joins the leaf cells listed below. Each
leaf is an xschem schematic under `sch/`.

| Cell | Ports | Function |
|---|---|---|
| pll_bias | VDD VSS EN IBN_CP IBN_PRE | threshold-difference beta multiplier, 10 µA sinks with I·R flat over temperature |
| pll_refbuf | VDD VSS IN OUT | two inverters that square the reference |
| pll_pfd | VDD VSS REF FB EN UP UPB DN DNB | NAND-latch tri-state PFD, reset delay about 40 ps at tt |
| pll_cp | VDD VSS UP UPB DN DNB EN T0..T4 IBN VCTRL | source-switched pump, dummy branch, binary trim of 1 to 31 × 2.5 µA |
| pll_lf | VCTRL VSS | 4 kΩ in series with 72 pF, and 1.8 pF in shunt |
| pll_preset | VDD VSS IBN EN SEL_LO SEL_HI VCTRL | V_mid ± I_t·R_th with R_th = 5 kΩ and I_t = 15 µA, switched onto VCTRL |
| pll_vco | VDD VSS EN VCTRL B0..B3 PH0 PH90 PH180 PH270 | four stages with cross-coupled latches, 16 bands, quadrature from stages 0 and 2 |
| pll_buf | VDD VSS IN OUT | inverter chain, one for each phase, 20 fF load |
| pll_div | VDD VSS CLK N0..N4 FB | Chang-Wu 5-bit down-counter, end of count on 00010, one-bit reload register |

The counter is clocked by CLK0. CLK90, CLK180 and CLK270 each carry a dummy of
the counter's clock input (two 2-fin inverters), so the four phases see equal
loads. The counter is written up in the counter note (`doc/counter.md`).

## 3. Loop

The loop parameters are given below at the typical corner and N = 16.

| Parameter | Value |
|---|---|
| Reference, N, output | 250 MHz, 8 to 16, 2.0 to 4.0 GHz in 250 MHz steps |
| Filter | R = 4 kΩ, C1 = 72 pF, C2 = 1.8 pF, each ±20% over corners |
| Pump | code × 2.5 µA, code 1 to 31 |
| Presets | V_mid = VDD/2, ± I_t·R_th = ± 75 mV |
| Open-loop crossover, target | 5.3 MHz (closed-loop bandwidth 8 MHz) |
| Trim constant K | 2046 = 2·M·T_ref·(I_t/I_unit)·(R_th/R)·ω_c with M = 1024 |

The trim counts the divided clock over M reference cycles at V_mid - 75 mV and
at V_mid + 75 mV. Because the preset step is a copy of the pump's unit current
through a resistor of the filter's type, the count difference is proportional to
Kvco·I_unit·R/N, and the code K/Δcount gives a crossover of
K·(I_unit/I_t)·(R/R_th)/(2·M·T_ref) whatever Kvco, N, the bias current and R.

## 4. Results

<!-- results: begin -->
<!-- results: end -->

## 5. Transistor loop

The loop bench (`pllbench/loop.py`) calibrates on transistors and then closes
the loop at N = 16. At its corner it takes V_mid, V_lo and V_hi from the
operating points of pll_bias and pll_preset, each on its own loaded filter. It
then runs the loaded ring (ring, four buffers with 20 fF loads, counter and
dummies) for 6 ns at each band that the band search asks for, counts as the
controller would over 256 reference cycles, and keeps the band whose count is
nearer 256 after a binary search and one neighbouring band. Two more runs at
V_lo and V_hi in that band give Δcount over 1024 cycles and the pump code
K/Δcount. A quadratic through the three frequencies in the band gives a first
lock voltage, and two open-loop runs of the whole core (pump off, 14 ns) refine
it and give the counter's clock-to-FB delay and the reference path delay.

A loop of the whole core on transistors runs at about 6 ns of simulated time a
minute at tt, so 500 ns would take about 80 minutes, well over the 30 minutes a
corner allowed. The bench therefore uses the two-run form:

- The settling run keeps pll_bias, pll_refbuf, pll_pfd, pll_cp, pll_lf and
  pll_preset on transistors and replaces the ring, buffers and counter by a
  stand-in (`beh_ring_counter`) whose frequency is the quadratic fitted to the
  loaded ring at this corner, moved onto the measured open-loop point, and
  whose divided clock lags by the measured counter delay. It starts from the
  lock voltage with the reference aligned to the first divided edge, takes a
  100 ps reference phase step at 100 ns and runs to 500 ns. Lock error, static
  offset and the reference spur come from this run.
- Ten reference cycles then run with every block on transistors, started at the
  lock voltage with the reference 60 ps late. They show the count (CLK0 edges
  in each FB period), the sign of the correction (VCTRL falls while FB leads)
  and the supply power of the whole core with four buffered phases.

Every loop run caps the time step at 2 ps, below the 5 ps of the plan, because
ngspice lost the time step at a reference edge with a 5 ps cap (see the failure
note on the loop bench). The whole-transistor run is kept as the make target
`loop-full`.

LOOP_FIGURES

## 6. Bench times

BENCH_TIMES

## 7. Open items

Every row and part not met or not built is listed with its reason in
`signoff/pending`, which CI prints. The model, noise, quadrature, logic and flow
benches, the controller and three of the four planted faults are not built. The
design review table (`doc/design_review.rst`) names the open cases.
