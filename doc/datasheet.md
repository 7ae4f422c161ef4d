# rococo-clock: clock PLL datasheet

## 1. Description

rococo-clock is an integer-N charge-pump PLL on the ASAP7 predictive 7 nm kit.
It multiplies a 250 MHz reference by N = 8 to 16 and delivers 2.0 to 4.0 GHz in
four quadrature phases (CLK0, CLK90, CLK180, CLK270) from a 0.70 V ±5% supply
over -40 to 125 °C. A four-stage pseudo-differential ring with a 4-bit band bank
covers the range, and a replica-referenced gain trim sets the pump current to
hold the loop bandwidth at 8 MHz whatever the band, N, the bias and the passive
spread. A reference-clocked controller runs the start-up, band search, trim and
lock detection. The design is pre-layout: every figure below comes from the
schematic (transistor netlists with estimated wire loads), from a behavioural
stand-in fitted to the schematic, or from the edge-by-edge loop model whose
parameters are simulated from the schematic at the same corner, and each says
which.

## 2. Blocks

The block diagram is shown below. The controller drives the band, trim, N,
presets, enables and HOLD of the analog core and counts FB against REF.

```
REF ─► refbuf ─► PFD ═UP,DN═► CP ─┬─► VCTRL ─► tail ─► ring ─► buf x4 ─► CLK0 CLK90 CLK180 CLK270
                  ▲               │    ▲                ▲ band[3:0]   │
                  │ FB            LF  preset            │             │ CLK0
                  └──── counter ÷N (Chang-Wu, 5 bit) ◄──┼─────────────┘
bias ─► pump unit current, preset current              │
pll_ctrl (REF domain): band, trim, N, presets, enables, HOLD, BYP ◄── FB, PHASE_FLAG, registers
```

The analog core `spice/pll_core.spice` joins the leaf cells listed below. Each
leaf is an xschem schematic under `sch/`.

| Cell | Ports | Function |
|---|---|---|
| pll_bias | VDD VSS EN IBN_CP IBN_PRE | threshold-difference beta multiplier, 10 µA sinks with I·R flat over temperature |
| pll_refbuf | VDD VSS IN OUT | two inverters that square the reference |
| pll_pfd | VDD VSS REF FB EN UP UPB DN DNB | NAND-latch tri-state PFD, outputs from the latched state, reset pulse 43 ps at tt |
| pll_flag | VDD VSS REF FB UP DN FLAG | phase error flag, set for a reference cycle whose error exceeds a fixed delay of about 250 ps at tt (section 6.12) |
| pll_cp | VDD VSS UP UPB DN DNB EN T0..T4 IBN VCTRL | source-switched pump, dummy branch, binary trim of 1 to 31 × 2.5 µA, degenerated input diode with separate UP and DN references, bias kept on while EN is low so that the first cycle after the enable gives its full charge |
| pll_lf | VCTRL VSS | 4 kΩ in series with 72 pF, and 1.8 pF in shunt |
| pll_preset | VDD VSS IBN EN SEL_LO SEL_HI D0..D4 DNEG VCTRL | V_mid ± I_t·R_th with R_th = 5 kΩ and I_t = 15 µA for the trim, and a signed release DAC of 31 steps of I_t/16 either side of V_mid (D0..D4 the magnitude, DNEG the sign), switched onto VCTRL |
| pll_tail | VDD VSS EN BYP VCTRL VGM | the ring's starved rail: a slow part from its own threshold-difference reference, filtered at 64 kHz (25 kΩ, 100 pF) with a bypass switch closed while BYP is high or EN is low, into NT; and a fast V-to-I, (VCTRL - Vgs)/(240 Ω + 1/gm), copied 1:4 into VGM |
| pll_vco | VDD VSS EN VGM B0..B3 PH0 PH90 PH180 PH270 | four stages with cross-coupled latches on the starved rail VGM, 16 bands, quadrature from stages 0 and 2 |
| pll_buf | VDD VSS IN OUT | inverter chain, one for each phase, 20 fF load |
| pll_div | VDD VSS CLK HOLD N0..N4 FB | Chang-Wu 5-bit down-counter, end of count on 00010, one-bit reload register; HOLD high keeps it loaded with FB low, through a two-stage synchronizer on CLK, and the first FB edge after HOLD falls comes N CLK edges after the first CLK edge that follows the fall |

The counter is clocked by CLK0. CLK90, CLK180 and CLK270 each carry a dummy of
the counter's clock input (two 2-fin inverters), so the four phases see equal
loads. The phase flag pll_flag sits beside the PFD on the same REF (ref_sq)
and FB nets and leaves the core as PHASE_FLAG for the controller's phase check. The counter is written up in the counter note (`doc/counter.md`).

## 3. Loop

The loop parameters are given below at the typical corner and N = 16.

| Parameter | Value |
|---|---|
| Reference, N, output | 250 MHz, 8 to 16, 2.0 to 4.0 GHz in 250 MHz steps |
| Filter | R = 4 kΩ, C1 = 72 pF, C2 = 1.8 pF, each ±20% over corners |
| Pump | code × 2.5 µA, code 1 to 31 |
| Presets | V_mid = VDD/2, ± I_t·R_th = ± 75 mV for the trim; release DAC V_mid + d·I_t·R_th/16, d clamped to ±19 |
| Open-loop crossover, target | 5.3 MHz (closed-loop bandwidth 8 MHz) |
| Trim constant K | 2046 = 2·M·T_ref·(I_t/I_unit)·(R_th/R)·ω_c with M = 1024 |

The trim counts the divided clock over M reference cycles at V_mid - 75 mV and
at V_mid + 75 mV. Because the preset step is a copy of the pump's unit current
through a resistor of the filter's type, the count difference is proportional to
Kvco·I_unit·R/N, and the code K/Δcount gives a crossover of
K·(I_unit/I_t)·(R/R_th)/(2·M·T_ref) whatever Kvco, N, the bias current and R.

## 4. Controller

The controller `rtl/pll_ctrl.sv` runs on REF. Its reset is asserted
asynchronously by RST_N and released through two flip-flops on REF. FB is
counted by a 12-bit Gray counter in its own domain, whose reset release is
synchronised to FB. The Gray count and PHASE_FLAG are sampled on the falling
REF edge through two flip-flops, because in lock the FB edges sit near the
rising edge. A count over a window is the difference of two samples.

PHASE_FLAG comes from a sampler next to the PFD. One flip-flop takes UP on the
rising edge of REF delayed by t_d, another takes DN on the rising edge of FB
delayed by t_d, and the flag is their OR. t_d is about 250 ps at tt and lies
between 100 and 500 ps at every corner. The flag is therefore high for a cycle
in which FB is late or early by more than about t_d less the PFD's reset pulse.
It changes t_d plus the flip-flop's clock to output after the REF or FB edge
and holds until the next sample, so it is stable at the falling REF edge. The controller's layout through the stock ORFS flow, its constraints
and its routed timing at the slow and fast Liberty are given in the flow note
(`doc/flow.md`).

### 4.1 Sequence

After reset, and after a restart, a valid write to NDIV or a loss of lock with
auto-recalibration set, the controller runs the steps below. Times are in
reference cycles of 4 ns.

| Step | Action | Cycles |
|---|---|---|
| Start | Bias and ring on, pump off, preset at V_mid. The resistor of the ring tail's filter stays bypassed until the last 64 cycles, so it is back in 64 cycles before the band search starts and 128 before its first count | 1024 |
| Band search | Binary over four bits at V_mid, each band settled for 64 cycles and counted over 256; a bit is kept when the count is at most 256. Band 0 is counted if no bit was kept, then the neighbour (band + 1 below 256, band - 1 otherwise), which is kept only when its count is strictly nearer 256 | 5 or 6 × (64 + 256) |
| Gain trim | Preset at V_lo for 1024, count over 1024; the same at V_hi. Δcount = c_hi - c_lo, code = ⌊(2K + Δcount) / (2·Δcount)⌋ with K = 2046, by successive approximation | 4096 |
| Span guard | A lock estimate beyond the trim span by more than a quarter of it moves the band by one towards it, and the trim is run again, once a calibration | 0 or 4096 |
| Release | Preset to the lock estimate through the release DAC, with the counter held (HOLD high). Then, on one rising REF edge, the preset is released, HOLD falls and CAL_DONE is set, and the pump is enabled on the falling edge that follows | 1024 |
| Lock detection | Windows of 64 cycles, the first opened 3 cycles after the release. A window is good when its count is exactly 64 and PHASE_FLAG was low at every falling REF edge in it. LOCK after 4 good windows in a row, loss of lock after 2 that are not | 64 a window |

Calibration takes about 8,300 cycles (33 µs), or 12,400 (50 µs) when the span
guard trims again. With override set the band search and trim are skipped and
BAND_OVR and TRIM_OVR are used. A TRIM_OVR of 0 is applied as code 1 and sets
cal_fail with cause 5, and the loop is still released.

The lock estimate is where the straight line through (V_lo, c_lo) and
(V_hi, c_hi) reaches 1024, at the fraction x = (1024 - c_lo)/Δcount of the way
from V_lo to V_hi. The release DAC sets V_mid + d·I_t·R_th/16 with
d = 16·(2x - 1), rounded half away from zero by successive approximation over
the first 6 cycles of the release step, during which the DAC stays at code 0.
The code is clamped to ±19. The trim step I_t·R_th reaches up to 108 mV at
125 °C, and at VDD = 0.665 V the control window leaves 132 mV either side of
V_mid, so 19 steps (128 mV) is the most that stays inside it. With override
set the release is from code 0 (V_mid).

The span guard acts at the end of the V_hi count, on the exact estimate x
rather than the rounded code. For x > 1.25 (d > 24) the ring is too slow in its
band and the next band up is taken, and for x < -0.25 (d < -24) the next band
down. Band 15 can only move to band 14, and band 0 to band 1. Such a move is
made only if the band search counted that inner neighbour on the far side of the
kept band (faster than band 15, or slower than band 0), as in a bank whose end
bands are swapped. Otherwise there is nowhere to go and the calibration goes on
as without the guard. The first trim's code is not computed when the guard
moves, so a trim-range fail can only come from the trim that is released. The
guard is spent until the next calibration, and BAND[4] reads 1 after it has
moved the band.

The counter is held through the release step, so the loop closes with an FB
phase under one CLK0 cycle. The pump is enabled half a period after the REF
edge that releases HOLD, because a pump enabled on that edge could reach the
PFD before the edge itself and hold UP for a whole period. The first FB edge
then comes one period after the release, and the Gray count reaches the REF
domain 2.5 cycles after an edge, so the first window opens 3 cycles after the
release and counts 64 in lock. The 4 µs timeout runs from the release.

The fail causes are given below. A failing calibration holds the ring on, so a
clock is still available.

| Cause | Code | Condition | Then |
|---|---|---|---|
| above range | 1 | no lock 1000 cycles (4 µs) after release, band 15, last window short of 64 | pump off, preset at V_mid |
| below range | 2 | the same with band 0 and the last window over 64 | pump off, preset at V_mid |
| no lock | 3 | no lock 1000 cycles after release otherwise | pump off, preset at V_mid |
| no tuning | 4 | Δcount ≤ 0 | no release, pump off, preset at V_mid |
| trim range | 5 | the rounded code above 31 or below 1, clamped, or TRIM_OVR = 0 with override | the loop is still released |

### 4.2 Ports

The ports of pll_ctrl are listed below. Every output but reg_rdata is a
register in the REF domain, en_pump on the falling edge and the others on the
rising edge. reg_rdata is not registered: it is decoded from reg_addr and the
registers, so it follows reg_addr within the same cycle. The controller never
sets a DAC bit together with sel_lo or sel_hi.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | reset, asserted low asynchronously, released on REF |
| fb | in | 1 | divided clock from the core |
| phase_flag | in | 1 | PHASE_FLAG of the core, FB late or early beyond the sampler's delay, sampled on the falling REF edge |
| reg_write, reg_addr, reg_wdata | in | 1, 4, 8 | synchronous register write on REF |
| reg_rdata | out | 8 | register read of reg_addr, combinational from reg_addr and the registers |
| en_bias, en_vco, en_preset | out | 1 | block enables of the core |
| en_pump | out | 1 | pump enable, from the falling REF edge |
| sel_lo, sel_hi | out | 1 | trim preset selects V_lo and V_hi (the release DAC when both are low) |
| dac_mag | out | 5 | release DAC magnitude m, D0..D4 (0 outside the release step) |
| dac_neg | out | 1 | release DAC sign, DNEG (level V_mid - m·I_t·R_th/16 when high) |
| hold | out | 1 | counter hold, HOLD (high through the release step only) |
| tail_bypass | out | 1 | bypass of the ring tail filter's resistor, BYP (high in reset, while en_vco is low and through the start step but its last 64 cycles) |
| band | out | 4 | band code B0..B3 |
| trim | out | 5 | pump code T0..T4 |
| ndiv | out | 5 | divide ratio N0..N4 |
| lock, cal_done, cal_fail | out | 1 | status |

### 4.3 Registers

The register map is given below. Unused bits read 0.

| Register | Address | Bits | Reset | Function |
|---|---|---|---|---|
| CTRL | 0x0 | [0] enable, [1] restart, [2] auto_recal, [3] override | 0x01 | restart is written as 1 and reads 0 |
| NDIV | 0x1 | [4:0] N | 16 | a write outside 8 to 16 is rejected and sets bad write; a valid write restarts calibration |
| BAND_OVR | 0x2 | [3:0] | 8 | band used with override |
| TRIM_OVR | 0x3 | [4:0] | 9 | code used with override |
| STATUS | 0x4 | [0] lock, [1] cal_done, [2] cal_fail, [5:3] cause, [6] loss of lock, [7] bad write | 0x00 | bits 6 and 7 are sticky and cleared by writing 1 |
| BAND | 0x5 | [3:0] band, [4] retrim | 0 | band of the last calibration; retrim is 1 when the span guard moved the band and trimmed again |
| TRIM | 0x6 | [4:0] | 0 | code of the last calibration, after the clamp |
| DELTA | 0x7 | [7:0] | 0 | Δcount of the last trim, low byte |
| DELTA_HI | 0x8 | [3:0] | 0 | Δcount bits 11 to 8 |

A write to a read-only or unmapped address is ignored and sets bad write. After
an override calibration BAND and TRIM hold the codes applied (TRIM reads 1 for
a TRIM_OVR of 0), retrim reads 0 and DELTA reads 0, because nothing was
counted. After a no-tuning fail TRIM and DELTA read 0.

## 5. Loop model

The loop model (`pllmodel/`) advances the loop from event to event: REF and FB
edges at the PFD, the end of the PFD's reset pulse and the counter's end of
count. Between events the pump current is constant, so the filter state has an
exact solution. With no preset the charge on C1 + C2 grows by I·t, and the
voltage across R relaxes towards I·R·C1/(C1 + C2) with the time constant
R·C1·C2/(C1 + C2). With a preset on, the preset's Thevenin source joins VCTRL
and the two filter voltages follow the exponential modes of that network. The
preset is V_mid, V_lo, V_hi or a release DAC code d, whose level is taken
straight between the codes measured when the parameter set gives them
(preset_dac_volts) and is V_mid + d·(V_hi - V_lo)/32 otherwise. While HOLD is
high the counter gives no end of count; after it falls the count starts at the
ring's next CLK0 edge. The
ring's phase is the integral of its band's f(VCTRL) over that solution, taken
by five-point Gauss-Legendre quadrature, and the counter fires every N ring
cycles. The PFD is a tri-state detector whose second input edge starts its
reset pulse. UP drives the sum of the UP currents of the code's bits, DN the
sum of their DN currents, each scaled by the measured charge gain ratio, and
the pump's leakage flows all the time.

Every parameter comes from a block simulation at the corner, listed below.
Nothing is typed in but the reference frequency.

| Parameter | Simulation |
|---|---|
| R, C1, C2 | AC impedance of pll_lf at 1 kHz and 100 GHz, checked at 1 MHz |
| UP and DN current of each bit against VCTRL, leakage enabled and disabled | DC sweeps of pll_cp with its bias and the disabled presets, 10 mV steps from 0 to VDD |
| PFD reset pulse, PFD skew | the pump bench's pulse run; the skew makes the model's charge-zero delay equal to the measured static offset |
| charge gain ratio | the same run: slope of the charge a cycle over errors of -50 to 50 ps, over the mean of the UP and DN currents of code 14 at V_mid from the sweeps |
| V_mid, V_lo, V_hi, preset source resistance | operating points of pll_preset on its own loaded filter, with and without 1 µA into VCTRL |
| f(VCTRL) of each band | the loaded ring at VCTRL = 0.20 V, the quarter points, V_mid and VDD - 0.20 V |
| counter delay | CLK0 edge to FB at N = 16 |

The model bench (`pllbench/model.py`, bench `model`) makes these runs at its
corner, writes the set to `model_parameters.json` in its run folder, and then
runs the controller in Icarus around the model for every N from 8 to 16:
calibration, release and 4 µs after release. The bandwidth and peaking are
those of the loop sampled at the reference edges, at the trimmed code and the
lock point. Each REF edge puts one charge packet, the pump current at the lock
point times the phase error, into the exact response of the filter, and the
ring turns it into phase at its slope there. The closed loop from reference
phase to output phase is evaluated up to half the reference rate, and it
follows the edge model's own small-step response within 1%. The lock time runs
from release to the REF edge after which the phase error stays within 10 ps for
at least 50 cycles. The
bench also prints the trim secant over the slope at the lock point, the lock
point's margin inside the control window and the counter margin over the
ring's top frequency (band 15 with VCTRL at VDD), and for every N the release
DAC code and the distance of VCTRL at the release edge from the lock point,
whose worst is release_distance_mv. The counter margin is the
highest multiple of the ring's top, among 1.0 and 1.25, that the counter
divides correctly at N = 8, 12 and 16, so it is a lower bound; the counter
bench itself runs every N to its own f_max.

The logic bench takes the parameter sets `tests/cases/model_tt.json`,
`model_ss.json` and `model_ff.json`, which `make model-cases` writes from the
model bench at each corner.

## 6. Results

The generated tables of this section, of sections 6.3, 6.7 to 6.9, 7 and 8
come from one sign-off run of the design: the release run `signoff run
signoff/pll.toml --release` on a clean clone of f70a29a with an empty HOME
(schematic, or model from block simulations of the schematic, as each table
says). Its circuits are those of the clean-clone `.ci/run` of cbfec59, whose
figures it repeats, with the flow and quadrature benches added. Its verdict and the rows left open are given in section 9.

<!-- results: begin -->
The table is generated by `tools/results.py` from the clean-clone two-core .ci/run of f7dd67d. Each figure is the worst over the corners and conditions that its row names.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| range_low | ≤ 2 GHz | 1.827 GHz | ff | schematic, ring bench | met |
| range_high | ≥ 4 GHz | 4.263 GHz | ss | schematic, ring bench | met |
| band_overlap | ≥ 3 % | 40.49 % | ss | schematic, ring bench | met |
| range_low_crossed | ≤ 2 GHz | 1.827 GHz | ff temp=-40 vdd=0.735 | schematic, ring bench | met |
| range_high_crossed | ≥ 4 GHz | 4.263 GHz | ss temp=125 vdd=0.665 | schematic, ring bench | met |
| band_overlap_crossed | ≥ 3 % | 40.49 % | ss temp=125 vdd=0.665 | schematic, ring bench | met |
| range_low_wire2 | ≤ 2 GHz | 1.825 GHz | ff wire_scale=2.0 | schematic, ring bench | met |
| range_high_wire2 | ≥ 4 GHz | 4.232 GHz | ss wire_scale=2.0 | schematic, ring bench | met |
| band_overlap_wire2 | ≥ 3 % | 40.59 % | ss wire_scale=2.0 | schematic, ring bench | met |
| counter_speed | ≥ 5 GHz | 11.81 GHz | ss | schematic, counter bench | met |
| counter_speed_cold | ≥ 5 GHz | 14.05 GHz | ss temp=-40 | schematic, counter bench | met |
| counter_speed_wire2 | ≥ 5 GHz | 8.724 GHz | ss wire_scale=2.0 | schematic, counter bench | met |
| bandwidth_low | ≥ 5.2 MHz | 6.046 MHz | ff | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| bandwidth_high | ≤ 10.8 MHz | 8.568 MHz | ss | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| peaking | ≤ 1.5 dB | 1.129 dB | ff | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| lock_time | ≤ 2 us | 1.216 us | ss | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| jitter | ≤ 4 ps | 2.217 ps | tt | estimate from the schematic's impulse sensitivity and .noise (BSIM-CMG default noise), shaped by the model | met |
| lock_typical | ≤ 10 ps | 5.17 ps | tt | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| lock_corners | ≤ 10 ps | 5.17 ps | tt | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| reference_spur | ≤ -33 dBc | -72.66 dBc | ff | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| power | ≤ 20 mW | 2.636 mW | tt | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| reference_spur_wire2 | ≤ -33 dBc | -72.63 dBc | ss wire_scale=2.0 | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met (stretch) |
| model_agreement | ≤ 20 % | 4.271 % | ss | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| quadrature | ≤ 4 ps | 3.123 ps | tt | schematic, ring and buffer bench with fixed-seed threshold offsets | met (stretch) |
| logic_bench | ≤ 0 | 0  | tt | controller RTL in Icarus, around the model | met |
| logic_cases | ≥ 10 | 34  | tt | controller RTL in Icarus, around the model | met |
| reset_test | ≤ 0 | 0  | tt | controller RTL in Icarus, around the model | met |
| setup_slack | ≥ 0 ns | 0.0201 ns | tt | controller through the ORFS asap7 flow, routed, timed at the slow and fast Liberty | met |
| hold_slack | ≥ 0 ns | 0.0206 ns | tt | controller through the ORFS asap7 flow, routed, timed at the slow and fast Liberty | met |
| timing_derate | ≥ 5 % | 5 % | tt | controller through the ORFS asap7 flow, routed, timed at the slow and fast Liberty | met |
| unconstrained | ≤ 0 | 0  | tt | controller through the ORFS asap7 flow, routed, timed at the slow and fast Liberty | met |
| route_violations | ≤ 0 | 0  | tt | controller through the ORFS asap7 flow, routed, timed at the slow and fast Liberty | met |
| pfd_charge_range | ≤ 10 % | 2.731 % | ff | schematic, pump bench (PFD and pump, FB at the counter's high time) | met |
| flag_threshold_low | ≥ 100 ps | 183.6 ps | ff | schematic, flag bench (PFD loaded by the pump, phase flag cell) | met |
| flag_threshold_high | ≤ 500 ps | 365.4 ps | ss | schematic, flag bench (PFD loaded by the pump, phase flag cell) | met |
| flag_false | ≤ 0 | 0  | tt | schematic, flag bench (PFD loaded by the pump, phase flag cell) | met |
| flag_clear | ≥ 1 | 1  | tt | schematic, flag bench (PFD loaded by the pump, phase flag cell) | met |
| static_offset | ≥ -4 ps, ≤ 4 ps | 1.251 ps | ss | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| static_offset_wire2 | ≥ -4 ps, ≤ 4 ps | 2.522 ps | ss wire_scale=2.0 | schematic loop bench (settling run with the fitted ring and counter; power from ten cycles on transistors) | met |
| drift_bandwidth_low | ≥ 5.2 MHz | 4.678 MHz | ss vdd=0.665 | model, from block simulations of the schematic at both temperature ends | not met |
| drift_bandwidth_high | ≤ 10.8 MHz | 11.5 MHz | ss vdd=0.665 | model, from block simulations of the schematic at both temperature ends | not met |
| drift_peaking | ≤ 1.5 dB | 1.283 dB | ff vdd=0.735 | model, from block simulations of the schematic at both temperature ends | met |
| drift_window | ≥ 0 mV | 46.17 mV | ss vdd=0.665 | model, from block simulations of the schematic at both temperature ends | met |
| mismatch_bandwidth_low | ≥ 5.2 MHz | 6.199 MHz | ss | model, from block simulations of the schematic with fixed-seed threshold offsets | met |
| mismatch_bandwidth_high | ≤ 10.8 MHz | 8.791 MHz | tt | model, from block simulations of the schematic with fixed-seed threshold offsets | met |
| mismatch_peaking | ≤ 1.5 dB | 0.7766 dB | tt | model, from block simulations of the schematic with fixed-seed threshold offsets | met |
| bandwidth_low_wire2 | ≥ 5.2 MHz | 7.194 MHz | ss wire_scale=2.0 | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| bandwidth_high_wire2 | ≤ 10.8 MHz | 8.57 MHz | ss wire_scale=2.0 | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| peaking_wire2 | ≤ 1.5 dB | 0.5612 dB | ss wire_scale=2.0 | model, from block simulations of the schematic at the corner, controller RTL in the loop | met |
| ring_slope | ≤ 5 % | 3.239 % | ss | schematic, ring bench | met |
| tail_vctrl_gain | ≤ 1.02 | 1  | tt | schematic, tail bench (DC and AC with VGM held, start from a supply ramp) | met |
| tail_vctrl_gain_low | ≥ 0.9804 | 1  | tt | schematic, tail bench (DC and AC with VGM held, start from a supply ramp) | met |
| tail_start | ≤ 0.1 % | 0.00586 % | ff | schematic, tail bench (DC and AC with VGM held, start from a supply ramp) | met |
<!-- results: end -->

### 6.1 Oscillator

The ring's tuning curves at tt from the ring bench of the sign-off run are shown
below (`doc/img/tuning_tt.png`, generated by `tools/plots.py`). Each band is
measured at VCTRL = 0.20 V, VDD/2 and VDD - 0.20 V, every run starting from the
equal-output latched state through the EN edge.

![Ring tuning at tt](img/tuning_tt.png)

The ring's tail (pll_tail) sinks two currents from the starved rail VGM.

- The slow part sets the bands' mid-frequencies and takes nothing from VCTRL.
  A threshold-difference reference (an rvt diode of 20 fins against an slvt
  device of 5 fins over 7.6 kΩ, 10 µA at tt) is copied into a 60-fin diode at
  ND, low-pass filtered at 64 kHz by RF (25 kΩ) and CF (100 pF, returned to
  VSS), and mirrored from the filtered gate NG into NT (900 fins, 1.23 mA at
  tt). Above the corner only RF and NT add noise, about 1.4 nV/√Hz on NG at
  1 MHz at the last noise run (section 6.8). A switch across RF is closed while
  EN is low and while BYP is high, so CF is charged before the ring starts
  and through the start step: the controller raises BYP with the ring's
  enable and lowers it 64 reference cycles before the band search (section
  4.1).
- The fast part is a V-to-I, (VCTRL - Vgs)/(RV + 1/gm), with an slvt input of
  200 fins at 200 nm and RV of 240 Ω, copied 1:1 by a PMOS mirror and 1:4 by
  an NMOS mirror into VGM, with no filter, so the loop sees all of the ring's
  gain: 7.5 mA/V at VDD/2 at tt, 5.5 at ss and 10.7 at ff (tail bench). The
  input's own 1/gm is near RV at VDD/2, so its current rises a little faster
  than linearly with VCTRL, which cancels the ring's compression (the ring's
  frequency grows about as the 0.63th power of its tail current). With a
  512-fin input in weak inversion the slope at VDD/2 +- 50 mV was 8 to 12.6%
  off the trim's secant; it is within 3% at the three corners now (attempts
  note on the ring's slope).

Both parts stay on while EN is low, so the V-to-I's nodes do not move at the
EN edge and the stopped ring draws nothing from VGM. Both are set by resistors
and threshold differences, so the tail current does not follow VDD. The
band bank of 11.5, 24.5, 51.3 and 107.5 fF is weighted above binary, so that
the steps from band 7 up stay inside the half-window reach.

The tail bench (`pllbench/tail.py`, bench `tail`, schematic) holds VGM at the
ring's own average and prints the tail current per volt of VCTRL at 1 kHz
over that at 10 MHz, and a start run: the supply rises over 20 ns with CF
discharged, EN rises 5 ns later, the bypass opens at cycle 960 and the slow
current's distance from its DC value is read at cycle 1024. The ring is then
started in band 13 from the state that the run ends in. Its figures (`signoff
sim signoff/pll.toml tail --corner C`):

| Figure | tt | ss | ff |
|---|---|---|---|
| Tail current at VDD/2, of which slow (mA) | 2.20, 1.23 | 1.66, 0.89 | 3.11, 1.72 |
| Tail current per volt of VCTRL at VDD/2 (mA/V) | 7.49 | 5.48 | 10.66 |
| Gain at 1 kHz over gain at 10 MHz | 1.0000 | 1.0000 | 1.0000 |
| Slow current at cycle 1024, from its DC value (%) | 0.005 | 0.006 | 0.006 |
| Slow gate at cycle 1024, from its DC value (mV) | -0.0001 | +0.0029 | -0.0024 |
| Ring start from that state, band 13 (ns) | 0.46 | 0.62 | 0.34 |

Every ring deck starts at the EN edge from an operating point with EN low.
The bypass is closed there, so the slow gate starts at ND's value; each deck
prints its distance from the DC value with EN high (an operating point of
the same deck with the tail's enable raised). In the clean-clone sign-off
run of cbfec59 that distance was at most 0.024 mV in every deck of the ring,
tail, model, drift, mismatch, loop and noise benches.

The ring bench's figures at each corner are given below (schematic,
`signoff sim signoff/pll.toml ring --corner C` on the drawn tail, nominal
conditions of each corner; the band is the one nearest 4 GHz at VDD/2). The
slope errors are the slopes at VDD/2 - 50 mV and + 50 mV over the secant from
VDD/2 - 75 mV to + 75 mV, the trim's presets; the reaches are the least
relative distances from VDD/2 to the bottom and to the top of the window over
the bands. Drift is the frequency change from -40 to 125 °C at the corner's
process and supply (at VDD/2 the largest of bands 0, 15 and the chosen band),
and the gains are the slopes at the VCTRL where each temperature end gives the
chosen band's frequency at VDD/2 and 25 °C.

| Figure | tt | ss | ff |
|---|---|---|---|
| f at VDD/2, band 0 / band 15 (GHz) | 1.62 / 4.70 | 1.06 / 3.49 | 2.63 / 6.39 |
| Band nearest 4 GHz | 13 | 15 | 8 |
| Ring gain at VDD/2 in that band (GHz/V) | 8.25 | 6.48 | 8.58 |
| Slope errors at VDD/2 - / + 50 mV (%) | -1.75 / -0.93 | +0.05 / -3.24 | -0.40 / -1.60 |
| Largest band step (%) | 15.4 | 15.1 | 14.6 |
| Least reach, bottom / top half of the window (%) | 35.6 / 28.0 | 28.3 / 22.1 | 42.5 / 30.9 |
| Drift -40 to 125 °C at 0.2 V / VDD/2 / VDD - 0.2 V (%) | -2.2 / -8.1 / -14.4 | -2.5 / -5.9 / -13.4 | -4.5 / -10.7 / -15.9 |
| Gain at a fixed frequency, -40 °C / 125 °C (GHz/V) | 9.54 / 6.76 at 3.80 GHz | 9.02 / 6.44 at 3.55 GHz | 8.67 / 6.07 at 3.76 GHz |
| Ratio of the two gains | 1.41 | 1.40 | 1.43 |
| Ring power in the chosen band at VDD/2 (mW) | 1.95 | 1.40 | 2.90 |
| Start from the equal-output state, slowest band (ns) | 0.80 | 1.24 | 0.53 |
| VCTRL leakage with EN low (nA) | 0.04 | 0.07 | 0.02 |

At the crossings of the same runs the slope errors are within 5.1% except at
-40 °C and 0.665 V, where they reach -6.6% at tt, -8.2% at ss and -5.7% at ff
(at VDD/2 - 50 mV); the gain ratio lies between 1.40 and 1.47; the drift at
VDD/2 reaches -11.4% (ff, 125 °C crossing, 0.735 V), and no crossing has a
reach nearer its band step than the ss corner itself, 22.1% against 15.1%.

At -40 °C and 0.665 V the input sits near its threshold at the bottom of the
window and the curve turns expansive; the crossing is listed in
`signoff/pending`. The gain at a fixed frequency falls by 1.40 to 1.47 times
from cold to hot, against 1.6 to 2 with the previous tail; the pump's
temperature share that the drift rows wait for is to be sized to that ratio
(section 6.5). The bottom plate of each bank capacitor whose switch is off is
held at VDD by a 1-fin PMOS on the same switch line. Left floating, the plates
charged over some 30 ns after the ring started and moved its frequency by
700 ppm, which the loop bench's transistor cycles took for a phase error
(failure note on the floating plates).

### 6.2 Pump, presets and bias

The pump bench holds the project's row pfd_charge_range, described below with
the PFD. No row reads the preset bench. The figures below come from
`signoff sim signoff/pll.toml pump` and `signoff sim signoff/pll.toml preset`
at each corner (schematic), run on the pump whose input chain was rebuilt for
mismatch (section 6.7). The pump's static figures and the PFD's reset pulse and
static offset are from the pump bench on the PFD with its outputs on the
latched state, with pll_flag as the PFD's load. The enable figures are from the
earlier PFD with the UP and DN monitors as its load, because the enable runs now
run only with `make pump-enable`, which has not been run since.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| Pump current UP / DN at code 14 (µA) | 36.12 / 36.27 | 30.14 / 29.91 | 45.61 / 46.04 | |
| Current change over V_mid ± 60 mV (%) | 1.34 | 1.44 | 1.30 | 5 |
| Current change over the window (%) | 3.99 | 4.15 | 4.31 | 10 |
| UP/DN mismatch at V_mid (%) | 0.39 | 0.76 | 0.93 | 5 |
| Pump leakage onto VCTRL, bench with its shunt (nA) | 2.75 | 3.28 | 3.11 | 8 |
| Net DN charge of the 1st / 2nd / 5th cycle after the enable (% of settled) | 100.8 / 100.1 / 100.0 | 100.3 / 100.1 / 100.0 | 100.7 / 100.0 / 100.0 | |
| Charge of the enable edge onto VCTRL (fC) | 0.009 | 0.022 | 0.006 | |
| PFD reset pulse at zero error (ps) | 42.9 | 58.4 | 32.9 | |
| Static offset of PFD and pump (ps) | 1.92 | -0.39 | 2.39 | |
| V_lo / V_mid / V_hi (V) | 0.2732 / 0.3500 / 0.4253 | 0.2560 / 0.3325 / 0.4071 | 0.2897 / 0.3675 / 0.4437 | |
| Preset step (mV) | 76.08 | 75.57 | 76.96 | 75 |
| Preset residue after 512 cycles (mV) | 2.13 | 5.47 | 0.38 | 1 |
| Preset switch leakage (nA) | 0.06 | 0.23 | 0.10 | 2 |
| Release DAC step, fitted (mV) | 4.72 | 4.66 | 4.78 | 4.69 |
| Release DAC level at -31 / +31 (V) | 0.2026 / 0.4933 | 0.1872 / 0.4725 | 0.2178 / 0.5126 | |
| Release DAC settling to 1 mV, V_mid to ±31 (ns) | 2959 | 4217 | 1888 | 4096 |
| Release DAC source / sink V_DS at ±31 (mV) | 170.5 / 167.8 | 154.6 / 151.7 | 187.3 / 183.3 | |
| Bias current (µA) | 10.20 | 8.47 | 12.86 | |
| Bias I·R drift, -40 to 125 °C (%) | 3.19 | 2.76 | 3.33 | ±10 |
| Disabled bias leakage (nA) | 0.05 | 0.39 | 0.05 | 1 |

The release DAC is monotonic at every corner, and its largest single step
(30 to 31) is 5.8 to 12.7% short of the ideal because its sources lose headroom
near the top of the window. The controller clamps the code to ±19, so the
extreme steps are not used. From V_mid to ±31 the DAC takes 4.2 µs at ss to
settle to 1 mV, just over the 1024-cycle release step, and about 1.7 mV can
remain from V_hi to the far end at ss. The model carries the preset's settling
in its lock time. Before the pump's bias was kept on while EN is low, the first
cycle after the enable gave -35 to -61% of its settled DN charge, because the
DN bias had been grounded (failure note on the pump's enable). The leakage with
the bench's shunt rose because the bit source nodes are now parked on VCTRL
while the pump is off; without the shunt the pump leaks 0.21 nA at tt and
4.30 nA at ss.

The preset does not settle to 1 mV in 512 reference cycles at tt and ss,
because the filter's own 4 kΩ adds to R_th. The sequencer must give each preset
1024 cycles, which the controller does. The pump bench's leakage carries the
bench's 10 GΩ shunt on every inner node. The bias's I·R moves by 2.8
to 3.3% over temperature, slightly more than the 3% that the plan gives it. It
moved 2.2 to 2.9% before the bias sinks were drawn four times larger for
mismatch. The drift rows of section 6.5 carry this drift with the ring's.

The PFD takes UP and DN from the latched state of its flip-flops (UQ and DQ),
so each pulse lasts until the reset whatever the high time of REF and FB. It
took them from the set nodes before, which follow REF and FB, so DN ended when
FB fell and UP when REF fell (design review R5-10). The added load on UQ and DQ
lengthened the reset loop, and the two delay inverters of the reset were
removed to keep the pulse near 40 ps (failure note
`doc/failures/pfd-latched-outputs-reset.md`). The reset pulse grew by 2.1 to
3.4 ps at the three corners, and no dead zone appears, because every pulse
reaches its full width at zero error.

The pump bench measures the counter's FB high time in a short run of pll_div
from a start in reload, at 2 GHz for N = 8 and 4 GHz for N = 16. It then drives
PFD, pump and filter (VCTRL held at V_mid, code 14) through one deck of cycles,
each FB edge late or early by its error, in rising order of error so that every
FB edge comes after the previous cycle's reset. A cycle's charge is the
integral of the pump's current into VCTRL from 100 ps before its first edge to
100 ps before the next cycle's. It is compared with the static current's line
(the UP current at V_mid times the error for FB late, the DN current for FB
early). The deviation is taken in % of the line's charge at the error, and for
errors under 100 ps in % of its charge at 100 ps, so that the static offset
does not dominate near zero. The small-signal charge gain is the slope of the
charge over the errors of -50 to 50 ps, and the static offset the charge-zero
error of the line through -20, 0 and 20 ps. The results of each corner are given
below.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Counter's FB high time, N = 8 at 2 GHz (ps) | 501.1 | 501.1 | 500.8 | |
| Counter's FB high time, N = 16 at 4 GHz (ps) | 251.1 | 251.1 | 250.8 | |
| Charge off the static line, N = 8, worst over ±1 and ±3.5 ns (%) | 1.83 | 2.24 | 1.66 | |
| Charge off the static line, N = 16, worst over ±1, ±3.5 ns and the small errors (%) | 2.06 | 2.28 | 2.73 | |
| pfd_charge_range, worst (%) | 2.06 | 2.28 | 2.73 | at most 10 |
| Small-signal charge gain (µA) | 36.33 | 29.99 | 46.56 | |
| Mean static current, UP and DN (µA) | 36.20 | 30.03 | 45.83 | |
| Charge gain over static current | 1.004 | 0.999 | 1.016 | |
| Bench CPU time (s), machine at a load of 5 to 8 | 158.9 | 141.9 | 133.5 | |

The charge per cycle follows the line to within 2.8% from -3.5 to 3.5 ns at
both N and every corner. With the earlier PFD the same measure gave a flat
-8.23 fC from -250 ps to -3.5 ns at N = 16 (R5-10), 94% off the line at
-3.5 ns. The same deck with the earlier PFD at tt (a trial run with the FB
high times above) gave -7.52 fC at -3.5 ns for N = 16, -17.29 fC for N = 8 and
+72 fC at +3.5 ns, so the row reads 94% and fails. Beyond 1 ns the charge lies
0.7 to 2.3% above the line at both signs, because the pump's current runs
slightly above its DC value during a long pulse.

The small-signal charge gain lies within -0.1% and +1.6% of the static current
at the same code. The 8% gap of design review R5-12 compares the bench's charge
gain at code 14 (36.5 µA at tt) with the static current of code 16 (41.3 µA,
16/14 of code 14's); at the same code there is none to explain. The model
nevertheless takes the measured ratio, at no extra cost, because the model bench
already runs the pulse run for the reset pulse and offset: every pump current of
the model is scaled by the charge gain over the mean static current of code 14
(section 5). The model bench, whose pump sweeps carry the disabled presets on
VCTRL, gave ratios of 1.006 to 1.022, and the bandwidth and lock time rows stay
met. The figures below come from `signoff sim signoff/pll.toml model --corner X`
at ff, tt and ss (model from block simulations of the schematic, both wire
scales). The tables of section 6.3 come from the two-core run of f7dd67d.

| Row | Limit | tt | ss | ff | Earlier worst (edcd559) |
|---|---|---|---|---|---|
| bandwidth_low (MHz) | at least 5.2 | 7.33 | 7.35 | 6.05 | 5.92 at ff |
| bandwidth_high (MHz) | at most 10.8 | 8.21 | 8.57 | 8.01 | 8.51 at ss |
| peaking (dB) | at most 1.5 | 0.71 | 0.55 | 1.13 | 1.15 at ff |
| lock_time (µs) | at most 2 | 0.908 | 1.216 | 0.78 | 1.288 at ss |
| Charge gain ratio taken | | 1.012 | 1.006 | 1.022 | none |

With doubled wire loads the same runs gave 6.09 MHz at least (ff),
8.57 MHz at most (ss), 1.12 dB (ff) and 1.468 µs (ss). Each model run took
295 to 332 CPU s at a load of 5 to 8, against 5.4 to 6.0 CPU minutes in the CI
run of edcd559, because the pulse run kept its six cycles.

The bench leaves out its enable runs, which cost about twice the rest, so that
it can run in CI with the row. It took 134 to 159 CPU s a corner on a machine
at a load of 5 to 8, over the aim of about 1 CPU minute, because ASAP7 loses the
time step at the PFD with a step cap above 2 ps (attempts note
`doc/attempts/pump-flag-bench-time.md`).

### 6.3 Loop model

The loop's dynamics after calibration come from the model bench (section 5).
The worst figure over N at each corner is given below.

<!-- model: begin -->
The model figures below are generated by `tools/results.py` from the model bench in the clean-clone two-core .ci/run of f7dd67d (model, with parameters from block simulations of the schematic).

| Figure | tt | ss | ff | Meaning |
|---|---|---|---|---|
| bandwidth_min_mhz (MHz) | 7.334 | 7.35 | 6.046 | least closed-loop bandwidth over N |
| bandwidth_max_mhz (MHz) | 8.212 | 8.568 | 8.014 | greatest closed-loop bandwidth over N |
| peaking_db (dB) | 0.7103 | 0.5534 | 1.129 | worst peaking over N |
| lock_time_us (µs) | 0.908 | 1.216 | 0.78 | worst time from release to a phase error within 10 ps |
| lock_detect_max_us (µs) | 1.292 | 1.292 | 1.548 | worst time from release to LOCK |
| release_distance_mv (mV) | 3.049 | 4.397 | 24.4 | largest distance of the release level from the lock point |
| secant_error_max_pct (%) | 3.388 | 10.66 | 32.02 | worst trim secant against the slope at lock |
| window_margin_mv (mV) | 126 | 46.18 | 50.66 | least distance of the lock point inside the control window |
| trim_code_min | 6 | 7 | 5 | least trim code over N |
| trim_code_max | 7 | 9 | 6 | greatest trim code over N |
| ring_top_ghz (GHz) | 6.95 | 4.85 | 9.607 | band 15 with VCTRL at VDD |
| counter_margin | 1.25 | 1.25 | 1.25 | highest tried multiple of the ring's top that the counter divides |
| bench_cpu_s (s) | 264.8 | 254.4 | 268.4 | CPU time of the whole bench |

Each ratio at tt, as the model bench printed it:

```
N =  8  band  5  code  6  delta  349  v_lock 0.3481 V  bandwidth 7.905 MHz  peaking 0.675 dB  lock 0.876 us  release DAC  -1 at   -2.9 mV from v_lock  detect 1.292 us  secant/slope 0.9708
N =  9  band  7  code  6  delta  352  v_lock 0.3554 V  bandwidth 7.982 MHz  peaking 0.671 dB  lock 0.172 us  release DAC  +1 at   -0.7 mV from v_lock  detect 1.292 us  secant/slope 0.9712
N = 10  band  8  code  6  delta  339  v_lock 0.3386 V  bandwidth 7.662 MHz  peaking 0.690 dB  lock 0.908 us  release DAC  -3 at   -3.0 mV from v_lock  detect 1.292 us  secant/slope 0.9718
N = 11  band  9  code  6  delta  332  v_lock 0.3602 V  bandwidth 7.487 MHz  peaking 0.700 dB  lock 0.116 us  release DAC  +2 at   -0.7 mV from v_lock  detect 1.292 us  secant/slope 0.9718
N = 12  band 10  code  6  delta  327  v_lock 0.3616 V  bandwidth 7.356 MHz  peaking 0.709 dB  lock 0.876 us  release DAC  +2 at   -2.2 mV from v_lock  detect 1.036 us  secant/slope 0.9728
N = 13  band 11  code  6  delta  327  v_lock 0.3712 V  bandwidth 7.334 MHz  peaking 0.710 dB  lock 0.712 us  release DAC  +5 at   +2.4 mV from v_lock  detect 1.292 us  secant/slope 0.9769
N = 14  band 12  code  6  delta  327  v_lock 0.3459 V  bandwidth 7.385 MHz  peaking 0.707 dB  lock 0.400 us  release DAC  -1 at   -0.8 mV from v_lock  detect 1.292 us  secant/slope 0.9683
N = 15  band 13  code  6  delta  333  v_lock 0.3437 V  bandwidth 7.549 MHz  peaking 0.697 dB  lock 0.588 us  release DAC  -1 at   +1.5 mV from v_lock  detect 1.036 us  secant/slope 0.9661
N = 16  band 13  code  7  delta  311  v_lock 0.3740 V  bandwidth 8.212 MHz  peaking 0.659 dB  lock 0.244 us  release DAC  +5 at   -0.4 mV from v_lock  detect 1.036 us  secant/slope 0.9810
```
<!-- model: end -->

The bandwidth, peaking and lock_time rows are met at every corner. The lock
time is set by the slow tail that moves C1 from the release level to the lock
point, so the release is made through the DAC at the lock estimate of the two
trim counts, with the counter held (section 4.1). With the release DAC the
model bench gave a worst lock time of 0.948 µs at tt, 1.120 µs at ss and
0.724 µs at ff, and a worst release distance from the lock point of 3.5, 3.7
and 17.5 mV, the last at ff, N = 8, where the code is clamped
(`signoff sim signoff/pll.toml model` at each corner, model with parameters
from block simulations of the schematic, controller RTL in the loop). The
attempts are recorded in the note on lock time at ss.
The secant of the trim lies within 5% of the slope at the lock point at tt and
ss with the compensated ring. At ff it is 29.5% above it at N = 8, where
2.0 GHz locks in band 0 at 0.26 V, below V_lo, on the foot of the curve (case
R3-2 of the design review, listed as secant-trim). Band 0 cannot be lowered
there without a wider bank, because band 15 must still reach 4 GHz at ss with
every step inside the half-window reach.

### 6.4 Logic bench

The logic bench (`pllbench/logic.py`, bench `logic`) runs the controller RTL in
Icarus 13 under cocotb around the loop model, with the model's parameter sets
of tests/cases, and the reset test in Icarus. Its cases are listed below with
the figures they check. Every case is self-checking. Every calibration checks the step lengths, the
release DAC code against the one that the trim counts c_lo and Δcount give,
HOLD through the release step, the tail bypass from the start of the sequence
to the last 64 cycles of the start step and low from there, and the order of
the release: preset off, HOLD low and CAL_DONE on one rising edge, the pump on
the next falling edge. The testbench reads the sequencer's state beside the
outputs to find the start of the band search. The model has no tail filter,
so tail_bypass does not reach it. The testbench stops with an error at any
cycle where tail_bypass is low while en_vco is low. PHASE_FLAG is driven from
the model's own record of the flag sampler (t_d = 250 ps), 30 ps after each
sample.

| Case | Checks |
|---|---|
| lock_n16_then_n12_written_in_lock | calibration and lock at N = 16, the band nearest 256 counts, the code against the rounded quotient, then N written in lock, a new calibration and lock at N = 12 |
| lock_n8_written_during_search | N written during the band search restarts calibration, lock at N = 8; bad writes of 7, 17, read-only and unmapped addresses flagged and ignored |
| reset_during_gain_trim | reset in the middle of the trim, outputs at their reset values, a clean new calibration |
| release_dac_inside_span, release_dac_above_span, release_dac_below_span | a straight ring with its lock point 40 mV above, 85 mV above and 85 mV below V_mid: the DAC code of the line through the trim presets (9, 18 and -18), VCTRL at release within 2 mV of the code's level and within half a step and 2 mV of the lock point, and lock |
| release_dac_clamp | the lock point 105 mV above V_mid (a code of 22 before the clamp, inside the span guard's 24): code 19, and lock |
| release_order | HOLD high over exactly the 1024 cycles before the release, no FB edge while held, the first FB edge about a period after the release, the pump on 2 ns after it |
| lock_after_four_windows | a ring released at its lock point (code 0 at V_mid): LOCK exactly 3 + 4 × 64 cycles after the release, every window counting 64 |
| tail_bypass | the tail bypass high in reset and while the ring is disabled, falling exactly 64 cycles before the band search starts (128 before its first count) after reset, after the restart bit and after the enable is set again, and low through the band search, trim, release and lock |
| above_range, below_range | a ring that cannot reach the target: cal_fail with cause 1 (band 15) and 2 (band 0), pump off, VCTRL back at V_mid |
| no_tuning | a ring that falls with VCTRL: cause 4, the pump never enabled |
| trim_range_high, trim_range_low | quotients above 31 and below 1: code clamped to 31 and 1, cause 5, the loop released and locked |
| trim_code_every_delta | the code against the rounded quotient for every Δcount from 1 to 4095, with the span guard marked spent so that every count pair reaches the divider |
| rail_short_no_lock, rail_short_loss_of_lock | the loop 0.3% and 0.5% short of the target at the pump's rail: no lock, and loss of lock flagged at the window that the phase flag gives |
| count_alone_blocks_lock | PHASE_FLAG held low with the loop one FB edge a window short: the count alone keeps LOCK low |
| band_gap_sweep (ss, ff) | the target placed in every gap between adjacent bands: the worst lock VCTRL inside the control window |
| override | BAND_OVR and TRIM_OVR used, no search, lock held over 8 windows with ±50 ps of FB jitter, which reaches the PFD, the flag sampler and the FB pin alike |
| override_code_zero | TRIM_OVR = 0: code 1 on the pump from the end of the start step, TRIM reads 1, DELTA 0, cal_fail with cause 5, and the loop released |
| override_results | an automatic calibration, then an override one: BAND and TRIM read the override's codes, DELTA 0 and retrim 0 |
| flag_ring_jump | override band 11, code 4, N = 11 at ss, the ring scaled to lock 30 mV above V_mid, then a 2% jump of its curve in lock: LOCK falls within 2 × 64 + 3 cycles of the first REF edge whose phase error passes 250 ps, at the window that the driven flag gives |
| span_guard_swapped_bands | bands 14 and 15 swapped at ss, N = 16: the search keeps band 15, the guard moves to band 14 and trims again, BAND reads 14 with retrim, no fail, and LOCK within 2 µs of the release with VCTRL inside the control window |
| span_guard_quiet (tt, ss, ff) | the monotonic bank at N = 8 and 16: one trim, retrim 0, and x from the counts inside -0.25 to 1.25 |
| span_guard_rule | the guard's choice for counts at x = 1.25 and -0.25 and just past them, at band 8, at both end bands with the inner neighbour on either side, and once spent |
| restart | the restart bit and the enable restart calibration, the tail bypass through each start step |
| auto_recalibration | a loss of lock with auto-recalibration set restarts calibration, with the tail bypass through its start step, and locks again |

### 6.5 Trimmed at one temperature end

The drift bench (`pllbench/model.py --drift`, bench `drift`, model) simulates
the ring, pump, presets and filter at -40 °C and at 125 °C at the corner's
process and supply, calibrates with the counts that the controller would take
at one end, and finds the lock point, bandwidth and peaking with the blocks at
the other end, for every N. Its four rows belong to the project's
configuration. The table below is read from the drift folders of the
clean-clone sign-off run of cbfec59 (model, from block simulations of the
schematic).

| Corner, VDD | Trimmed cold, run hot | Trimmed hot, run cold | Worst peaking | Window margin |
|---|---|---|---|---|
| ss, 0.665 V | 4.68 to 6.30 MHz, codes 5 to 6 | 9.80 to 11.50 MHz, codes 7 to 9 | 0.75 dB | 46.2 mV |
| ss, 0.735 V | 5.44 to 6.59 MHz, codes 5 to 6 | 9.11 to 11.27 MHz, codes 6 to 8 | 0.68 dB | 111.0 mV |
| ff, 0.665 V | 5.50 to 6.37 MHz, codes 5 to 6 | 7.49 to 9.91 MHz, codes 6 to 7 | 1.21 dB | 69.4 mV |
| ff, 0.735 V | 5.12 to 6.05 MHz, codes 5 to 6 | 7.11 to 10.06 MHz, codes 6 to 7 | 1.28 dB | 50.7 mV |

Every lock point stays inside the control window and the peaking within its
limit, so drift_window and drift_peaking are met. The bandwidth still moves
with the ring's gain, which falls by 1.40 to 1.47 times from cold to hot at a
fixed frequency (ring bench, section 6.1, over the corners and crossings).
drift_bandwidth_low is missed at ss, 0.665 V (4.68 MHz, N = 16, band 15) and
at ff, 0.735 V (5.12 MHz), and drift_bandwidth_high at ss at both supplies
(11.50 MHz at 0.665 V, N = 16). Only ff at 0.665 V meets both. With the
previous tail the gain ratio was 1.6 to 2 and the rows read 4.40 and
13.4 MHz. The remedy planned is a temperature share in the pump's current
that follows this ratio (design review R4-8 and R4-19), which is not built,
so the rows stay in `signoff/pending`. The attempts note on the ring's gain
over temperature records the four earlier tails.

### 6.6 Crossings

Each block's shortest bench and the model bench were run once at the crossings
that the specification's ranges allow, with `make crossings` (which runs
`signoff sim signoff/pll.toml ring counter pump preset model --corner C --at
...` at each crossing, schematic, and the model from block simulations of the
schematic) on the circuits of the sign-off run of cbfec59. The main figures
are given below.

| Bench | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C × 0.8 | ff, R and C × 1.2 |
|---|---|---|---|---|
| ring: f_min, f_max (GHz), least overlap (%) | 0.835, 4.87, 51.9 | 1.694, 6.35, 41.8 | 1.270, 5.19, 36.3 | 1.080, 6.51, 80.4 |
| ring: slope error over the secant (%) | 8.2, missed | 3.5 | 4.9 | 2.3 |
| counter: f_max, worst over N (GHz) | 14.05 | 16.0 | 11.8 | 16.0 |
| pump: window change, UP/DN mismatch (%), leakage (nA) | 3.48, 0.89, 2.44 | 4.29, 0.67, 4.35 | 5.17, 0.59, 3.28 | 4.41, 1.05, 3.13 |
| preset: step (mV), residue after 512 cycles (mV) | 73.0, 5.25 | 76.7, 0.40 | 71.2, 0.42 | 78.7, 5.33 |
| model: bandwidth (MHz), peaking (dB), lock time (µs) | 6.99 to 8.39, 0.57, 1.70 | 6.89 to 7.69, 1.02, 0.51 | 7.45 to 7.87, 0.97, 0.52 | 7.20 to 8.50, 0.56, 1.20 |

Every row that these benches hold was met at every crossing but two. The
ring's slope at ss and -40 °C lies 8.2% off the trim's secant, which
`signoff/pending` lists (section 6.1). At ss with R and C at 0.8 the counter
bench's cold run (counter_speed_cold, -40 °C on top of the crossing) did not
finish within the bench's time limit on a machine running two other sign-off
runs, so that figure is missing there. The presets leave 5.3 mV after 512
cycles at two crossings, which is why the controller settles each preset for
1024 cycles.

### 6.7 Threshold-offset samples

The mismatch bench (`pllbench/mismatch.py`, bench `mismatch`, model) draws a
threshold offset `delvtrand` on every transistor of pll_bias, pll_cp and
pll_preset, of 20 mV sigma for one fin divided by the square root of the fin
count, for each of 32 fixed seeds (1 to 32, named in the bench). Each sample's
pump, presets and bias are simulated at the corner, calibrated as the
controller does and locked in the model at every N, with the ring and filter
of the corner. The rows mismatch_bandwidth_low, mismatch_bandwidth_high and
mismatch_peaking of the project's configuration hold the worst sample at tt and
ss to the specification's bandwidth and peaking limits.

The trim holds the crossover only while the pump current and the preset step
current keep their ratio. The pump's input chain was rebuilt so that the
offsets of its DC devices no longer reach the UP and DN sources together
(the attempts note on the pump-to-I_t ratio gives the variants and the share of
each device group). The figures of the sign-off run are given below.

<!-- mismatch: begin -->
The figures below are generated by `tools/results.py` from the mismatch bench in the clean-clone two-core .ci/run of f7dd67d (model, with parameters from block simulations of the schematic with fixed-seed threshold offsets).

| Figure | tt | ss | Meaning |
|---|---|---|---|
| bandwidth_min_mhz (MHz) | 6.433 | 6.199 | least bandwidth of any sample over N |
| bandwidth_min_seed | 25 | 2 | its seed |
| bandwidth_max_mhz (MHz) | 8.791 | 8.778 | greatest bandwidth of any sample over N |
| bandwidth_max_seed | 11 | 12 | its seed |
| peaking_db (dB) | 0.7766 | 0.619 | worst peaking of any sample |
| window_margin_mv (mV) | 126 | 46.17 | least distance of a lock point inside the control window |
| ratio_sigma_pct (%) | 3.219 | 2.603 | sigma of the pump-to-I_t ratio at code 9 |
| ratio_up_sigma_pct (%) | 3.661 | 2.949 | the same for UP alone |
| ratio_dn_sigma_pct (%) | 4.823 | 3.924 | the same for DN alone |
| nominal_bandwidth_min_mhz (MHz) | 7.236 | 7.299 | least bandwidth without offsets |
| nominal_bandwidth_max_mhz (MHz) | 8.101 | 8.511 | greatest bandwidth without offsets |
| samples | 32 | 32 | seeds run |
| bench_cpu_s (s) | 145 | 132 | CPU time of the whole bench |
<!-- mismatch: end -->

The longer sweep `make mismatch-seeds CORNER=C` runs the same bench over seeds
33 to 64 and 65 to 96, one set a run, so that each set fits the bench's time
limit (`PLL_SEEDS` names the set). Its last runs, on the circuits of the
sign-off run of cbfec59, gave the figures below, with the sign-off run's
seeds 1 to 32 beside them (model, from block simulations of the schematic with
fixed-seed threshold offsets). Every set meets the three mismatch rows.

| Corner, seeds | Bandwidth (MHz) | Peaking (dB) | Window margin (mV) | Ratio sigma (%) | CPU (s) |
|---|---|---|---|---|---|
| tt, 1 to 32 | 6.43 to 8.79 | 0.78 | 126.0 | 3.22 | 196 |
| tt, 33 to 64 | 6.44 to 9.12 | 0.78 | 126.0 | 3.12 | 198 |
| tt, 65 to 96 | 6.58 to 9.04 | 0.76 | 126.0 | 2.61 | 197 |
| ss, 1 to 32 | 6.20 to 8.78 | 0.62 | 46.2 | 2.60 | 188 |
| ss, 33 to 64 | 6.28 to 9.16 | 0.61 | 46.2 | 2.60 | 196 |
| ss, 65 to 96 | 6.40 to 8.80 | 0.61 | 46.2 | 2.15 | 187 |

Over the 96 seeds the pump-to-I_t ratio's sigma is about 3.0% at tt and 2.5%
at ss, the root mean square of the three sets, against the plan's 3%.

### 6.8 Noise

The integrated jitter is an estimate from simulated sensitivities and device
noise, not a measurement of a noisy transient, which ngspice cannot give for a
random jitter. The noise bench (`pllbench/noise.py`, bench `noise`, tt) counts
every transistor and resistor of the ten cells that it names, each in one
source, at the band and code that the controller's search finds at N = 16
(4 GHz). Each source is carried to the output phase by the closed-loop transfer
of the loop sampled at the reference edges (section 5) and integrated from
10 kHz to 125 MHz.

The ring's impulse sensitivity comes from small charge kicks in one transient:
40 on a stage output, 12 on each rail (VGM and the latch rails LP and LN) and
12 on the plate of each bank that the band code switches in. The rails'
sensitivity is nearly flat over the cycle, so fewer kicks serve there. The
kicks of a train alternate in sign, so that the kicked run stays within about
one kick's shift of an unkicked reference run. Each kick's shift is the step
in the departure of the kicked run's edges from the reference's, and its phase
is taken in the kicked run's own cycle, with the departure at the kick (a
straight line through the settled edges before it) subtracted from its time.
The bench fails when that departure passes 1% of a period at any kick, and
prints the largest as kick_departure_pct. A third run steps a DC current into
VGM, into each static net of the ring (ENB, ENI, SW0 to SW3) and into each
open plate, and gives the ring's frequency change per amp there.
The device noise comes from `.noise` at 64 instants of the running cycle with
every node held at its value there, each source taken between the two
terminals that it joins (the channel between drain and source, gate tunnelling
between the gate and the drain, source or body). The time-variant model of
Hajimiri and Lee combines the two for each device (white noise through the rms
of the sensitivity, flicker noise through its mean).

The tail reaches the ring only through its current into VGM. Its devices come
from `.noise` of the tail alone with VGM held at the ring's level, each
device's share of the current into that source times the ring's frequency
change per amp of VGM. The step and the mean of the kicks on VGM must agree
within 10% or the bench stops, and Kvco over the tail's transconductance is
printed beside them. The tail's devices are grouped by name in one table at
the top of the bench, given below, and a device of the tail that the table
does not name stops the bench.

| Group | Devices |
|---|---|
| slow | NR*, RR*, NS* |
| filter | RF, NF* |
| fast | NV*, RV |
| nt | NT |
| enable | NE* |

The pump source is `.noise` of the pump current with UP and DN both on, with
the bias and the idle preset, gated by the reset pulse. The PFD, reference
buffer, counter and output buffer add the timing noise of each node that
crosses mid-supply in their path, from its noise current over its charging
current. At each crossing the nets that rest at a rail are left free, tied to
their value through 1 MΩ without noise, so that a device on a static net
reaches the edge through the gates it drives.

A device whose sensitivity is not measured is left out with a bound from its
own noise, which the bench prints. These are the devices of the open bank
plates, bounded by their stage node's sensitivity about its mean plus the
plate's own step, and the few counter devices whose nets move through the path
without crossing, bounded as if their noise entered the path's most sensitive
crossing. The bench fails when the bounds pass a tenth of the total jitter
power. The ASAP7 model cards have an empty noise section, so every device's
thermal and flicker noise is the BSIM-CMG default, and the estimate rests on
those defaults.

<!-- noise: begin -->
The noise figures below are generated by `tools/results.py` from the noise bench at tt in the clean-clone two-core .ci/run of f7dd67d (an estimate from the schematic's sensitivities and the BSIM-CMG default device noise, shaped by the model's closed-loop transfer).

| Figure | Value | Source |
|---|---|---|
| jitter_ring_ps | 0.7503 ps | ring devices, high-passed by the loop |
| jitter_ring_stages_ps | 0.3908 ps | ring stage devices |
| jitter_ring_latches_ps | 0.6104 ps | ring latch devices |
| jitter_ring_banks_ps | 0.1175 ps | switched-in bank plates of the ring |
| jitter_ring_control_ps | 0.154 ps | ring enables and band switch drivers |
| jitter_tail_slow_ps | 0.2337 ps | tail's reference and slow mirror |
| jitter_tail_filter_ps | 0.3967 ps | tail's filter resistor and bypass switch |
| jitter_tail_fast_ps | 1.396 ps | tail's V-to-I |
| jitter_tail_nt_ps | 0.4006 ps | tail device NT |
| jitter_tail_enable_ps | 1.373e-05 ps | tail's enable |
| jitter_filter_ps | 1.366 ps | filter resistor |
| jitter_pump_ps | 0.3624 ps | pump, bias and idle preset devices |
| jitter_pfd_ps | 0.1629 ps | PFD |
| jitter_counter_ps | 0.08554 ps | counter |
| jitter_refbuf_ps | 0.01479 ps | reference buffer |
| jitter_buffer_ps | 0.02184 ps | output buffer |
| jitter_ps | 2.217 ps | total, 10 kHz to 125 MHz at 4 GHz |
| ring_pn_1mhz_dbc | -92.8 dBc/Hz | free-running ring devices at 1 MHz offset |
| ring_pn_6mhz_dbc | -108.5 dBc/Hz | free-running ring devices at 6 MHz offset |
| oscillator_pn_1mhz_dbc | -84.67 dBc/Hz | free-running ring and tail at 1 MHz offset |
| oscillator_pn_6mhz_dbc | -101.7 dBc/Hz | free-running ring and tail at 6 MHz offset |
| tail_gate_1mhz_nv_per_rthz | 1.46 nV/√Hz | noise on the tail's slow gate at 1 MHz |
| tail_gate_6mhz_nv_per_rthz | 0.2408 nV/√Hz | noise on the tail's slow gate at 6 MHz |
| ring_flicker_corner_mhz | 0.03133 MHz | ring's flicker corner |
| devices_left_out | 52 | devices left out with a bound |
| left_out_bound_ps | 0.2861 ps | most that the devices left out can add |
| bench_cpu_s | 264.7 s | CPU time of the whole bench |
<!-- noise: end -->

Earlier builds read each kick's phase against the reference's edges while the
kicked run, whose kicks all had one sign, fell up to 61 ps behind it (review
case R5-6). The table below compares the three states of the bench, each from
`signoff sim signoff/pll.toml noise --corner tt` on the same schematics (an
estimate from the schematic's sensitivities and the BSIM-CMG default device
noise). The split of the bench into modules (93c60d4) printed every figure
exactly as 3a9ec58 did. Kicks placed in the kicked run's own cycle (d18fa64)
raise the ring's latch devices and take the ring's phase noise at 1 MHz from
-93.67 to -92.84 dBc/Hz. Twelve kicks on each rail (9f1f535) move the total by
0.05%. The CPU times were measured at a load average of 6 to 10 on the
machine's 8 cores, where they can read up to 1.7 times high.

| Source | 93c60d4 | d18fa64 | 9f1f535 |
|---|---|---|---|
| ring stages | 0.3943 ps (3.23%) | 0.3894 ps (3.08%) | 0.3908 ps (3.10%) |
| ring latches | 0.5177 ps (5.56%) | 0.6100 ps (7.57%) | 0.6104 ps (7.57%) |
| ring banks | 0.1224 ps (0.31%) | 0.1060 ps (0.23%) | 0.1175 ps (0.28%) |
| ring control | 0.1489 ps (0.46%) | 0.1494 ps (0.45%) | 0.1540 ps (0.48%) |
| tail slow | 0.2337 ps (1.13%) | 0.2337 ps (1.11%) | 0.2337 ps (1.11%) |
| tail filter | 0.3967 ps (3.27%) | 0.3967 ps (3.20%) | 0.3967 ps (3.20%) |
| tail fast | 1.396 ps (40.4%) | 1.396 ps (39.7%) | 1.396 ps (39.6%) |
| tail NT | 0.4006 ps (3.33%) | 0.4007 ps (3.26%) | 0.4006 ps (3.26%) |
| loop filter | 1.366 ps (38.7%) | 1.366 ps (38.0%) | 1.366 ps (37.9%) |
| pump | 0.3500 ps (2.54%) | 0.3500 ps (2.49%) | 0.3500 ps (2.49%) |
| PFD | 0.2018 ps (0.845%) | 0.2018 ps (0.828%) | 0.2018 ps (0.827%) |
| counter | 0.0855 ps (0.152%) | 0.0855 ps (0.149%) | 0.0855 ps (0.149%) |
| output buffer | 0.0218 ps (0.010%) | 0.0218 ps (0.010%) | 0.0218 ps (0.010%) |
| reference buffer | 0.0148 ps (0.005%) | 0.0148 ps (0.004%) | 0.0148 ps (0.004%) |
| jitter | 2.1955 ps | 2.2175 ps | 2.2186 ps |
| ring at 1 MHz, free running | -93.67 dBc/Hz | -92.84 dBc/Hz | -92.80 dBc/Hz |
| largest departure at a kick | not printed | 0.72% | 0.51% |
| bench CPU | 294.8 s | 302.0 s | 268.1 s |

The tail's enable adds 1.4e-05 ps. Within the ring's latches the NMOS devices
rise from 0.279 to 0.444 ps (2.5 times the power) and the PMOS devices fall
from 0.436 to 0.418 ps.

The phase noise at the output by source is shown below
(`doc/img/phase_noise_tt.png`, generated by `tools/plots.py --noise` from the
run folder of the tt run on 9f1f535 above). Every device of the
ten cells is in it, the tail's groups among the sources.

![Phase noise by source at tt](img/phase_noise_tt.png)

### 6.9 Doubled wire loads

No analog block is drawn on this kit, so the layout step is taken as every
0.15 fF wire load of the schematic doubled. The figures below put the counter's
speed, the counter margin over the ring's top, the band overlap, the ring's
gain, the reference spur and the trimmed loop's bandwidth and peaking at
doubled wire loads beside their nominal values. The counter, ring and spur
figures are schematic, and the margin, bandwidth and peaking come from the
model with block simulations at doubled wire loads. The rows
counter_speed_wire2, range_low_wire2, range_high_wire2, band_overlap_wire2 and
reference_spur_wire2 of the specification and bandwidth_low_wire2,
bandwidth_high_wire2 and peaking_wire2 of the project's configuration judge
them (section 6).

<!-- wire: begin -->
The figures below are generated by `tools/results.py` from the clean-clone two-core .ci/run of f7dd67d, each from one bench at one corner with the nominal wire loads and with every wire load doubled.

| Figure | Bench, corner | Nominal | Doubled wires | Meaning |
|---|---|---|---|---|
| f_max_ghz | counter, ss | 11.81 GHz | 8.724 GHz | counter speed, worst over N |
| counter_margin | model, ss | 1.25 | 1.25 | multiple of the ring's top that the counter divides |
| overlap_min_pct | ring, tt | 57.58 % | 57.72 % | least band overlap |
| overlap_min_pct | ring, ss | 40.49 % | 40.59 % | least band overlap |
| overlap_min_pct | ring, ff | 71.41 % | 71.25 % | least band overlap |
| kvco_ghz_per_v | ring, tt | 8.255 GHz/V | 8.212 GHz/V | ring gain at VDD/2 in the band of 4 GHz |
| kvco_ghz_per_v | ring, ss | 6.476 GHz/V | 6.43 GHz/V | ring gain at VDD/2 in the band of 4 GHz |
| kvco_ghz_per_v | ring, ff | 8.582 GHz/V | 8.557 GHz/V | ring gain at VDD/2 in the band of 4 GHz |
| spur_dbc | loop, ss | -73.53 dBc | -72.63 dBc | reference spur |
| bandwidth_min_mhz | model, ss | 7.35 MHz | 7.194 MHz | least bandwidth after trim over N |
| bandwidth_max_mhz | model, ss | 8.568 MHz | 8.57 MHz | greatest bandwidth after trim over N |
| peaking_db | model, ss | 0.5534 dB | 0.5612 dB | worst peaking after trim over N |
<!-- wire: end -->

### 6.10 Quadrature

The quad bench (`pllbench/quad.py`, bench `quad`, schematic) runs the ring, its
tail and the four phase buffers at 4 GHz, untrimmed, with a fixed-seed
threshold offset on every transistor (20 mV sigma for one fin, divided by the
square root of the fin count, seeds 1 to 24). The band and VCTRL come from the
nominal ring (band 13, 0.37364 V at tt) and are held for every sample. The
spacing error of a sample is the largest departure of a mean adjacent phase
spacing over 8 cycles (16 in the release run) from a quarter of its own period. The method is given in
full in the quadrature note (`doc/quad.md`). The figures below come from the
quad bench at tt in the release run of f70a29a (section 9).

| Figure | Value |
|---|---|
| Spacing error, worst sample (stretch row quadrature, at most 4 ps) | 3.125 ps, seed 15, met |
| Mean and standard deviation over the 24 samples | 1.472 ps, 0.691 ps |
| Nominal ring, no offsets | 0.131 ps |
| Sample frequencies at the held VCTRL | 3.58 to 4.39 GHz |
| CPU time | 265 s |

The longer sweep `make quad-seeds` runs the bench over seeds 25 to 48, 49 to 72
and 73 to 96, one set a run. Its last runs, on the same circuits, read worst
samples of 2.86, 3.93 and 3.03 ps (seeds 46, 67 and 87), so the worst of 96
samples is 3.93 ps, under the 4 ps limit by a small margin. A first try of 64
seeds in one run stopped at the bench's 10 minute limit and gave no figure.
Offsets on the buffers alone give most of the error (2.82 ps worst of 24),
the ring's own about a third as much (1.00 ps) and the tail's almost none.

### 6.11 Controller layout

The controller goes through the stock ORFS flow on asap7 with the project's
configuration and constraints (`flow/`), and the flow bench
(`pllbench/flow.py`, bench `flow`) times the routed design with OpenRCX
parasitics at the slow and the fast Liberty, one corner at a time, with a 5%
derate. The settings, constraints and method are given in the flow note
(`doc/flow.md`). The figures below come from the flow bench run by
`signoff sim signoff/pll.toml flow` on commit 143acaf (routed layout with
extracted parasitics and the kit's Liberty).

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack (ns) | 0.0201 | 0.2616 | setup_slack ≥ 0, met |
| Hold slack (ns) | 0.0567 | 0.0206 | hold_slack ≥ 0, met |
| Derate applied, late and early (%) | 5.00 | 5.00 | timing_derate ≥ 5, met |
| Unconstrained endpoints | 0 | 0 | unconstrained ≤ 0, met |
| Route violations | 0 | | route_violations ≤ 0, met |

The block has 3,380 cells (428.55 µm²) and 0.178 mW of vectorless power at
250 MHz at the typical Liberty, against the 0.3 mW of the power budget. The
bench took 573 CPU seconds. The planted fault of this step leaves the SDC's
derate out, and the timing_derate row catches it. The kit's DRC deck and LVS
are not run on the routed block. The routed layout is shown below
(`doc/img/ctrl_layout.png`, generated by `tools/layout_png.py` from the flow's
GDS of the same commit).

![Routed controller](img/ctrl_layout.png)

### 6.12 Phase flag

pll_flag flags a reference cycle whose phase error is larger than a fixed
delay, so that the controller can count lost-phase cycles in the REF domain.
REF (ref_sq) and FB each pass an input inverter of 2 fins and eleven skewed
long-gate stages of 1 fin. Sampler U takes UP on the delayed REF edge and is
set when FB comes so late that the PFD has not yet reset UP. Sampler D takes a
buffered copy of REF (RS, tapped from the second stage of the REF line) on the
delayed FB edge and is set when REF has not yet arrived. FLAG is the NAND of
the two samples, buffered to drive the controller's input. Both samplers are
static master-slave flip-flops, so the flag holds for the whole cycle and is
rewritten by every REF and FB edge.

DN is not sampled. When the flag was drawn, the PFD's DN output fell with FB,
one ring period after the FB edge (failure note `doc/failures/flag-dn-follows-fb.md`),
and the REF sample was kept after the PFD's outputs were moved to its latched
state (section 6.2). DN drives a dummy inverter, so UP and DN carry equal loads,
and REF and FB see the same 2-fin input each. The delay stages use 120 nm devices on the edge that
follows the rising input and 160 nm devices on the other, so each stage widens
the pulse. A 100 ps FB pulse (one period at the ring's top at ff) left the FB
line 137 to 161 ps wide at tt, ss and ff in a trial run of the cell alone, and
the delay of the line was 334 ps at tt, 456 ps at ss and 252 ps at ff.

The flag bench (`signoff sim signoff/pll.toml flag --corner X`, schematic)
drives REF and FB through pll_refbuf into the PFD, loaded by pll_cp at code 14
with its bias as in the pump bench, and loads FLAG with 1 fF and its wire. FB
is a 250 ps pulse, one period at 4 GHz. The first run holds errors of 0, +50,
-50, +1000 and -1000 ps, each large error followed by a zero cycle, and then
three probes of each sign between 50 and 1000 ps. Six more runs of two cycles
each halve the bracket of each sign with one probe, to 3.7 ps. A threshold
below is the smallest error that set the flag. The results of each corner are
given below, from the PFD with its outputs on the latched state (section 6.2).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Threshold, FB late (ps) | 250.4 | 350.6 | 183.6 | |
| Threshold, FB early (ps) | 265.2 | 365.4 | 198.4 | |
| Least threshold (ps) | 250.4 | 350.6 | 183.6 | at least 100 |
| Greatest threshold (ps) | 265.2 | 365.4 | 198.4 | at most 500 |
| Flagged cycles at 0 and ±50 ps | 0 | 0 | 0 | 0 |
| Flag clear after each flagged cycle | yes | yes | yes | yes |
| Bench CPU time (s), machine at a load of 5 to 8 | 216.8 | 260.5 | 228.4 | |

Each figure comes from `signoff sim signoff/pll.toml flag --corner X` on the
schematic. The FB-early thresholds are those of the earlier PFD, because the
REF sample does not see the PFD, and the FB-late thresholds are 3.7 to 7.4 ps
lower, one or two steps of the bracket. The earlier bench, with a check run and
four search runs of three probes, took 342 to 400 CPU s on a quiet machine and
7.8 to 8.1 CPU minutes in the CI run of edcd559 (section 8). The new one is
over the 2 CPU minutes that CI gives it (attempts note
`doc/attempts/pump-flag-bench-time.md`).

The flag cell took the place of the two UP and DN monitors as the PFD's load
in the pump and noise decks. The pump bench at tt gave a PFD reset pulse of
40.14 ps and a static offset of 3.25 ps, against 40.2 ps and 3.38 ps with the
monitors (section 6.2), and the noise bench at tt gave a jitter of 2.1955 ps,
against 2.1955 ps from the same bench with the monitors. The noise bench counts
no device of pll_flag, as it counted none of the monitors, because neither
reaches VCTRL.

Before the PFD's outputs were moved to the latched state, the flag bench was also run once at two crossings (`make crossings` now runs
it with the other short benches). Slow and cold (ss, -40 °C) gave 250.4 ps FB
late and 268.9 ps FB early, and fast, hot and at low supply (ff, 125 °C,
0.665 V) gave 298.6 and 302.3 ps, with no false flag and a clear flag after
each flagged cycle in both. Each took about 8 CPU minutes. The bench was not
run with doubled wire loads or with threshold offsets.

## 7. Transistor loop

The loop bench (`pllbench/loop.py`) calibrates on transistors and then closes
the loop at N = 16 (`make loop N=8` runs another ratio outside the sign-off;
the bench reads it from LOOP_N). At its corner it takes V_mid, V_lo and V_hi
from the operating points of pll_bias and pll_preset, each on its own loaded
filter. It then runs the loaded ring (tail, ring, four buffers with 20 fF
loads, and on CLK0 the counter's clock input dummy of the core) for 6 ns at
each band that the band search asks for, counts as the controller would over
256 reference cycles, and keeps the band whose count is nearer 256 after a
binary search and one neighbouring band. A band already counted is not run
again. Two more runs at V_lo and V_hi in that band give Δcount over 1024
cycles and the pump code K/Δcount. A quadratic through the three frequencies
in the band gives a first lock voltage, and two open-loop runs of the whole
core (pump off, 13 ns and 19 ns) refine it. They read the ring's frequency
after 8 ns, once its start has passed, and the second gives the counter's
clock-to-FB delay, its FB high time, the mean of VGM and the reference path
delay. The quadratic is moved onto the second open-loop point, and every loop
run starts at the voltage where it gives 4 GHz. The release DAC stays at code
0 and HOLD stays low in every deck of this bench.

Every ring and core deck starts the tail's slow gate at its DC value with EN
high, from an operating point of its own, through `.ic`. The deck's own
operating point has EN low, which closes the filter's bypass and would start
the gate about 19 µV above its settled value at tt, and the ring would creep
by about -13 ppm per 100 ns with the 2.5 µs filter (failure note on the slow
gate). Closing the bypass until shortly before the loop starts, as the
controller's start step does, left the gate 40 µV high in a trial, so the
bypass stays open.

The ring's enable then lifts VGM from 0 to about 0.24 V within 0.5 ns, and
the gate-drain capacitance of the tail's output device kicks the slow gate by
about 34 µV, which relaxes over the filter's 2.5 µs. On the chip the
controller calibrates for tens of microseconds with the ring running before
the release, so the kick has gone by then. Every core deck (the open-loop
runs, the ten transistor cycles and the whole loop) therefore holds the slow
gate at its DC value through a bench source of 1 S until the PFD and pump are
enabled at 3 ns, and lets it go from there (failure note on the slow gate's
start kick). The ring runs of the band search and trim keep the kick. The
bench prints the gate's distance at each run's start (slow_gate_start_mv) and,
from its drift over the ten transistor cycles, the distance of its settled
value in the running ring (cycles_slow_gate_running_mv).

A loop of the whole core on transistors runs at about 6 ns of simulated time a
minute at tt, so the bench uses the two-run form:

- The settling run keeps pll_bias, pll_refbuf, pll_pfd, pll_flag, pll_cp,
  pll_lf, pll_preset and pll_tail on transistors and replaces the ring,
  buffers and counter by a stand-in (`beh_ring_counter`). Its frequency is the
  moved quadratic, its FB lags by the measured counter delay and stays high
  for the measured FB high time (one CLK0 period), and the tail's VCTRL input
  is kept as a load with VGM held at its open-loop mean. It starts with the
  reference aligned to the stand-in's first FB edge at the PFD and the
  stand-in's phase 0.28 of a division past an FB fall, and the bench prints
  that start error (start_error_ps) and fails above 10 ps. The run takes a
  100 ps reference phase step at 100 ns and runs to 500 ns. Lock error, the
  settled offset, the reference spur and what each block puts onto VCTRL come
  from this run.
- Ten reference cycles then run with every block on transistors. The counter
  is held from the operating point until 3.5 ns and the PFD and pump are
  enabled at 3 ns, once the held counter has cleared FB. The reference is
  aligned at the PFD to the first FB edge of the second open-loop run, whose
  deck differs only in the pump's enable before that edge, and steps 60 ps
  late at the first REF edge at least 10 ns after the ring's enable. The bench
  prints the alignment (cycles_align_error_ps) and fails above 10 ps. The
  cycles show the count (CLK0 edges in each FB period), the sign of the
  correction (VCTRL falls while FB leads) and the supply power of the whole
  core with four buffered phases. The bench fails unless every FB period of
  these cycles holds exactly 16 CLK0 edges, VCTRL moves the way that shrinks
  the error, and the error shrinks. The model is started half a period before
  the first counted edge from the run's VCTRL, filter node, FB phase and REF
  edge, and cycles_agreement_pct is the largest difference of the phase error
  at each REF edge, model against transistors, as a share of the 60 ps start.
  The bench fails above 20%.
- After the settling run the model (section 5) is started from the run's
  state half a reference period before the step, and step_agreement_pct is the
  largest difference of the phase error at each REF edge after the step,
  model against settling run, as a share of the 100 ps step.

Lock error is the worst phase error over the last ten cycles, and so still
holds the step's slow tail, which falls by about 1.3 ps per 100 ns at 500 ns.
The bench therefore fits the phase error at the REF edges from 150 ns after
the step (once the loop's fast modes have gone) to the end with an offset plus
a decaying exponential. For each time constant the offset and amplitude are a
linear least-squares fit. The time constant is searched between 0.5 and 1.5
times R·C1 at the corner and comes out at about 0.91 R·C1 (262 ns at tt). The
offset is settled_offset_ps, which the rows static_offset and
static_offset_wire2 hold within ±4 ps.

The runs with the ring on transistors cap the time step at 2 ps, because
ngspice lost the time step at a reference edge with a 5 ps cap. The settling
run, whose ring is the smooth stand-in, caps it at 3 ps: over the step its
phase errors lie within 0.33 ps of a 2 ps run, and at 4 ps it lost the time
step at ff (see the failure note on the loop bench). The whole-transistor run
is the bench `loop_full` with a limit of its own (180 minutes), which no row
names, so the sign-off does not run it. `make loop-full` runs it at tt
(`WIRE=2.0` for doubled wire loads) and prints the lock verdict with the
settled offset.

<!-- loop: begin -->
The loop figures below are generated by `tools/results.py` from the loop bench at tt in the clean-clone two-core .ci/run of f7dd67d (schematic).

| Figure | Value | Meaning | Run |
|---|---|---|---|
| trim_code | 7 | pump code K/Δcount | transistor calibration runs |
| kvco_ghz_per_v | 8.052 GHz/V | ring gain at V_mid in the chosen band | transistor calibration runs |
| preset_error_ppm | -12.14 ppm | open-loop frequency error at the second open-loop point | second open-loop run |
| fb_high_ps | 251.2 ps | FB high time of the counter, taken by the stand-in | second open-loop run |
| start_error_ps | 0.09513 ps | phase error at the settling run's first REF edge | settling run |
| lock_error_ps | 5.17 ps | worst phase error, last ten reference cycles | settling run |
| previous_error_ps | 5.649 ps | worst phase error, the ten cycles before | settling run |
| static_offset_ps | 4.965 ps | mean phase error, last ten cycles | settling run |
| settled_offset_ps | 2.117 ps | offset of the exponential fitted to the step's tail | settling run |
| tail_amplitude_ps | 6.833 ps | amplitude of the fitted tail at its first edge | settling run |
| tail_time_constant_ns | 257.9 ns | time constant of the fitted tail | settling run |
| up_width_ps | 49.83 ps | mean UP pulse width, last ten cycles | settling run |
| dn_width_ps | 57.18 ps | mean DN pulse width, last ten cycles | settling run |
| spur_dbc | -75.51 dBc | reference spur | settling run |
| cycles_align_error_ps | -0.3053 ps | first FB edge of the ten cycles against the aligned reference | ten cycles on transistors |
| cycles_count_min | 16 | least CLK0 edges in an FB period | ten cycles on transistors |
| cycles_count_max | 16 | most CLK0 edges in an FB period | ten cycles on transistors |
| cycles_error_first_ps | -60.27 ps | phase error at the first cycle (reference 60 ps late) | ten cycles on transistors |
| cycles_error_last_ps | -4.024 ps | phase error at the last cycle | ten cycles on transistors |
| cycles_vctrl_change_mv | -0.3466 mV | VCTRL change over the ten cycles | ten cycles on transistors |
| cycles_agreement_pct | 0.8644 % | model against the ten cycles at each REF edge, share of the 60 ps start | ten cycles on transistors and model |
| power_mw | 2.636 mW | supply power at 4 GHz, four buffered phases | ten cycles on transistors |
| step_agreement_pct | 3.442 % | model against the settling run after the 100 ps step, share of the step | settling run and model |
| bench_cpu_s | 1614 s | ngspice CPU time of the whole bench | all runs |
<!-- loop: end -->

The loop bench ran at each corner of the loop rows in the clean-clone two-core
`.ci/run` of f7dd67d (schematic, settling run with the fitted ring and
counter). Its figures are given below.

| Figure | tt | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| Band, code | 13, 7 | 15, 8 | 8, 6 | 15, 8 |
| start_error_ps | 0.09 | 0.36 | -0.05 | 0.96 |
| lock_error_ps | 5.17 | 4.26 | 4.70 | 5.50 |
| settled_offset_ps | 2.12 | 1.25 | 1.38 | 2.52 |
| Tail time constant (ns) | 257 | 308 | 174 | 304 |
| spur_dbc | -75.5 | -73.5 | -72.7 | -72.6 |
| step_agreement_pct | 3.44 | 4.27 | 3.17 | 4.81 |
| cycles_align_error_ps | -0.31 | -1.94 | -0.19 | -2.48 |
| cycles_agreement_pct | 0.86 | 5.75 | 1.76 | 6.75 |
| power_mw | 2.64 | 2.32 | 3.57 | 2.36 |
| Preset leakage onto VCTRL (nA) | -0.58 | -0.70 | -0.59 | -0.72 |
| Tail control input onto VCTRL (nA) | -0.20 | -0.26 | -0.20 | -0.27 |
| UP / DN width in lock (ps) | 49.8 / 57.2 | 63.4 / 73.1 | 39.4 / 47.4 | 78.4 / 87.3 |
| bench_cpu_s | 1614 | 1620 | 1568 | 1534 |

The settled offset is small next to the lock error, which still holds 5 to
11 ps of the step's tail at the fit's start. The leakage onto VCTRL (presets,
the tail's control input and the bench's 2 GΩ shunt on VCTRL and the filter
node) is 1.15 to 1.4 nA, worth 0.3 ps at the pump's current, so most of the
offset comes from the PFD and pump: the DN pulse is 7 to 10 ps wider than the
UP pulse at every corner. The pump's mean current over the last cycles
(14 to 18 nA) mostly carries the step's tail into C1 and is not leakage. At tt
the bench before this work (same command, design of the start of the work)
gave a lock error of 5.08 ps and a fitted offset of 1.86 ps. The slow gate in
the running ring settles within 4.3 µV of its DC value at every corner.


The loop bench was also run at N = 8 (`make loop N=8` at tt, nominal wires,
schematic, settling run with the fitted ring and counter, outside the
sign-off, on the design of this datasheet's results table). It trimmed in band 5
with code 6, locked with an error of 4.88 ps and a settled offset of 1.63 ps
(tail time constant 260 ns), a spur of -81.9 dBc and 2.33 mW, counted 8 CLK0
edges in every FB period of the ten transistor cycles, and agreed with the
model within 1.4% over the ten cycles and 3.5% after the step. The counter's
FB high time was 501 ps. The bench took 2269 s of ngspice CPU on an 8-core
machine at a load average of about 8.

The whole loop on transistors (`make loop-full`, bench loop_full, every
block on transistors for 500 ns with the 100 ps step at 100 ns, N = 16, tt,
schematic, outside the sign-off) was run at both wire scales on f7dd67d, on an
8-core machine at a load average of about 5. Its figures are given below
beside the settling run of the loop bench at tt in the two-core `.ci/run` of
the same commit.

| Figure | Settling run, tt | Whole loop, tt | Whole loop, tt, doubled wires |
|---|---|---|---|
| lock_error_ps | 5.17 | 7.02 | 8.15 |
| settled_offset_ps | 2.12 | 4.41 | 5.40 |
| static_offset_ps (mean of the last ten cycles) | 4.97 | 6.84 | 7.95 |
| Tail time constant (ns) | 258 | 254 | 257 |
| spur_dbc | -75.5 | -77.2 | -76.4 |
| step_agreement_pct (model against the run) | 3.44 | 2.40 | 2.02 |
| start_error_ps | 0.10 | -0.05 | 0.02 |
| Bench ngspice CPU (min) | 27 | 78 | 77 |

The whole loop locks within the 10 ps limit at both wire scales. Holding the
tail's slow gate through the ring's start kick (section 7, failure note on the
slow gate's start kick) took its settled offset from +5.13 to +4.41 ps and
its lock error from 7.54 to 7.02 ps (+6.05 to +5.40 ps and 8.64 to 8.15 ps
with doubled wires). The settling run still reads 1.9 ps less lock error and
2.3 ps less settled offset than the whole loop, against the 1 ps that the plan
asks for, and the whole loop's settled offset passes the 4 ps that the
static_offset rows hold on the settling run. The pending line
`loop-full-comparison` holds this.

The parts of the whole loop that the settling run leaves out were tried one
at a time at tt (schematic, runs outside the sign-off), with the results
below.

| Trial | Result |
|---|---|
| Pump bench's small errors with FB through a copy of the counter's output stage | static offset +1.55 ps against +2.29 ps through the reference buffer |
| Whole core with the pump off and VCTRL held, current into VCTRL with the ring running and with the ring out | 10.077 and 10.079 nA |
| Settling run with the stand-in's control lagging VCTRL by 30, 100 and 300 ps | settled offset +2.12, +2.12 and +2.13 ps |
| Whole loop with the counter replaced by its digital stand-in (four toggle stages, 50% duty FB) | settled offset +2.91 ps, lock error 8.11 ps, tail 370 ns |

The counter's own FB edge lowers the offset, the ring puts no DC current onto
VCTRL, and the ring's control lag changes nothing. With the counter on its
digital stand-in the whole loop settles 1.5 ps lower, so most of the gap lies
with the transistor counter in the loop, though not with its output edge
alone. The settling run with the counter on transistors, clocked from a
stand-in ring, then read a settled offset of +4.63 ps and a lock error of
7.55 ps, and the cause is the stand-in's FB edge, about three times slower
than the counter's: with the stand-in driving a copy of the counter's FB
inverter the settling run reads +4.55 ps and 7.52 ps (trial runs at tt,
schematic, outside the sign-off; attempts on the settling run against the
whole loop). The bench keeps its stand-in for now, so its static_offset
figures read about 2.4 ps low at tt; the pending line `loop-full-comparison`
says so.

The lock transient of the settling run at tt in the sign-off run of section 6 is shown below (`doc/img/lock_tt.png`, generated by `tools/plots.py`, schematic with the fitted ring and counter).

![Lock transient at tt, settling run](img/lock_tt.png)

## 8. Bench times

The sign-off must end within 90 minutes of wall time on a two-core machine,
about 150 CPU minutes, and the plan allocates CPU minutes to each bench (a
run's figure times the runs in CI). The table below sets the allocation
against the ngspice, model and flow CPU that each bench printed in the clean-clone two-core `.ci/run` of f7dd67d (`time taskset -c 0,1 bash .ci/run`, empty HOME),
summed over its runs. The planted faults rerun their rows after these.

| Bench | Runs | Allocated (CPU min) | Printed (CPU min) |
|---|---|---|---|
| ring | 14 | 14 | 25.8 |
| counter | 5 | 8 (4 runs) | 20.1 |
| pump | 3 | none | 6.6 |
| flag | 3 | 6 | 10.2 |
| tail | 3 | 0.9 | 0.1 |
| loop | 4 | 60 | 105.6 |
| model | 4 | 12 | 16.4 |
| drift | 4 | 10 | 9.4 |
| noise | 1 | 5 | 4.4 |
| mismatch | 2 | 4 | 4.6 |
| quad | 1 | 4 | 2.9 |
| logic | 1 | 3 | 1.6 |
| flow | 1 | 11 | 9.2 |
| output dividers | not built | 4 | |
| planted faults | 4 | 7 | not printed (12.5 minutes of wall time) |
| all benches | | 149 | 216.9 |

As `time` printed for the whole command, the run took 123.5 minutes of wall
time and 239.7 CPU minutes (user) on two cores of an 8-core machine, while
loop runs outside it shared the other cores at a load average of about 5. It
is over the 90 minutes that the plan asks for and over CI's 120. The loop
bench alone printed 105.6 CPU minutes, 25.6 to 27.0 a run, against 60, and the
ring and counter benches are about twice their allocation. A run of the loop
bench cannot reach 15 minutes on this machine, because its settling run and
ten transistor cycles keep their length and blocks and no longer time step
holds at the PFD's transitions (loop bench time, attempts 3 and 4). The
pending lines `ci-budget` and `loop-cpu-budget` hold this.

<!-- times: begin -->
The ngspice CPU time of each bench run is generated by `tools/results.py` from the clean-clone two-core .ci/run of f7dd67d. A run that stopped early prints no time and is left out.

| Bench | Condition | CPU (min) |
|---|---|---|
| counter | ff | 4.1 |
| counter | ss | 3.7 |
| counter | ss_temp_-40 | 5.5 |
| counter | ss_wire_scale_2.0 | 4.3 |
| counter | tt | 2.6 |
| drift | ff_vdd_0.665 | 2.8 |
| drift | ff_vdd_0.735 | 2.6 |
| drift | ss_vdd_0.665 | 1.9 |
| drift | ss_vdd_0.735 | 2.1 |
| flag | ff | 3.2 |
| flag | ss | 3.8 |
| flag | tt | 3.2 |
| flow | tt | 9.2 |
| logic | tt | 1.6 |
| loop | ff | 26.1 |
| loop | ss | 27.0 |
| loop | ss_wire_scale_2.0 | 25.6 |
| loop | tt | 26.9 |
| mismatch | ss | 2.2 |
| mismatch | tt | 2.4 |
| model | ff | 4.5 |
| model | ss | 4.2 |
| model | ss_wire_scale_2.0 | 3.2 |
| model | tt | 4.4 |
| noise | tt | 4.4 |
| pump | ff | 2.2 |
| pump | ss | 2.3 |
| pump | tt | 2.1 |
| quad | tt | 2.9 |
| ring | ff | 1.7 |
| ring | ff_temp_-40_vdd_0.665 | 1.9 |
| ring | ff_temp_-40_vdd_0.735 | 1.7 |
| ring | ff_temp_125_vdd_0.665 | 2.0 |
| ring | ff_temp_125_vdd_0.735 | 2.1 |
| ring | ff_wire_scale_2.0 | 2.0 |
| ring | ss | 1.6 |
| ring | ss_temp_-40_vdd_0.665 | 1.8 |
| ring | ss_temp_-40_vdd_0.735 | 1.8 |
| ring | ss_temp_125_vdd_0.665 | 1.7 |
| ring | ss_temp_125_vdd_0.735 | 1.6 |
| ring | ss_wire_scale_2.0 | 2.0 |
| ring | tt | 1.8 |
| ring | tt_wire_scale_2.0 | 2.0 |
| tail | ff | 0.0 |
| tail | ss | 0.0 |
| tail | tt | 0.0 |
<!-- times: end -->

## 9. Open items

The two-core `.ci/run` of f7dd67d ended SIGNOFF FAIL. Its spec rows ended
OPEN, and of the four planted faults three were caught. With pump bit 3 at
half its fins, bandwidth_low read 5.34 MHz at ss against its 5.2 MHz floor,
so no row went from pass to fail, where the clean-clone run of edcd559, before
the PFD's latched outputs, caught it. The fault stays as it is and is listed as
a miss in `signoff/pending` (`pll:faults:pump_bit3_half`). A clean-clone `.ci/run` of 4f73307 (the
same benches, with that miss listed), run with an empty HOME under
`taskset -c 2-7` on the 8-core machine while two single-core trial runs held
the other two cores, ended SIGNOFF OPEN with exit status 0 in 61.9 minutes of
wall time: spec 49 of 51 (the two drift rows), faults 3 of 4 with
pump_bit3_half shown as the listed miss, and 772 pytest cases passed.

The two drift rows, which the pump's temperature share is
planned to meet (design review R4-8, R4-19 and R5-2), are the only rows that
fail, and both are pending:

| Row | Figure | Limit |
|---|---|---|
| drift_bandwidth_low | 4.68 MHz at ss, 0.665 V | at least 5.2 MHz |
| drift_bandwidth_high | 11.50 MHz at ss, 0.665 V | at most 10.8 MHz |

The project's own items that no row holds are listed with their reasons in
`signoff/pending`, which CI prints. The largest are the sign-off's cost, which
does not yet fit a two-core machine (section 8), and the whole loop on
transistors, whose settled offset lies 2.3 ps above the settling run's and
passes 4 ps (section 7). The others are the ring's slope at the -40 °C,
0.665 V crossings, the secant at ss and ff where 4 GHz and 2 GHz lock in the
end bands (R3-2), the pump-to-I_t ratio's sigma against the plan's 3%, the
counter's cold operating point, the release DAC's settling, the logic bench's
parameter sets, which predate the PFD's latched outputs, the controller's
faults found at the last review (R5-7, R5-8, R5-9 and R5-13), and the
frequency sets and output dividers of the modes beyond the specification. The
design review table (`doc/design_review.rst`) names the run or case for each
review case.

The last release run (`signoff run signoff/pll.toml --release`, clean clone of
f70a29a) ended SIGNOFF FAIL on the same two drift rows. No release run has been
made on this design.
