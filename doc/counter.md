# pll_div: feedback counter

## 1. Design

pll_div divides the buffered ring phase PH0 by N = 8 to 16 for the phase detector. It is the programmable down-counter with three-cycle reload of H.-H. Chang and J.-C. Wu, "A 723-MHz 17.2-mW CMOS Programmable Counter" (IEEE Journal of Solid-State Circuits, 1998), Section II, carried to ASAP7 FinFET logic at 0.70 V. Five ripple stages count down. An end-of-count detector fires on state 00010, and a one-bit register clocked by CLK turns the detection into a reload pulse that forces the stages to N. The reload work is spread over three clock cycles, so no single cycle holds more than a clock-to-Q delay and one gate.

A HOLD input keeps the counter loaded with N and FB low. The controller holds the counter through the release step of the calibration and lets it go on the REF edge that closes the loop, so the first FB edge lands one reference period later, within one CLK0 cycle plus the counter's delay of the next REF edge, and the loop closes with a phase error under one CLK0 cycle (Clock PLL for the DRAM controller PHY: architecture, section 4, and design review case R4-4). Released at an arbitrary FB phase, up to ±2 ns, the phase error alone would take 1.3 to 1.5 µs of the lock time at ss. HOLD is sampled by two flip-flops on CLK before it reaches the force, because the controller changes it on the REF edge, asynchronously to CLK.

The cell is one flat transistor-level schematic of 284 devices, all lvt with l = 20 nm. It has no dynamic node, so it holds its state at any clock frequency and from any start state.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 0.70 V ±5% |
| VSS | supply | ground |
| CLK | input | buffered PH0, 2 to 4 GHz in the loop, edges of 15 to 25 ps |
| HOLD | input | high keeps the counter loaded with N and FB low, may change anywhere in a CLK cycle |
| N0 to N4 | input | divide ratio in binary, 8 to 16 (16 is 10000), static while counting |
| FB | output | divided clock, the PFD uses its rising edge |

CLK drives two 2-fin inverters (the local clock pairs of bit 0 and of the register), as before HOLD was added. A dummy load on the other three phase buffers should match this input. HOLD drives one 1-fin inverter.

## 3. Operation

### 3.1 Count sequence

Stage i toggles on the rising edge of bit i - 1, and bit 0 toggles on every rising edge of CLK. The counter therefore runs down by one on each CLK edge. From 3 to 2 only bit 0 changes, so the detector sees 00010 one clock-to-Q delay after the edge, without waiting for a ripple. The states after successive rising CLK edges are given below, with edge k the one that brings the count to 2.

| Edge | Count | Register output LDB | FB |
|---|---|---|---|
| k | 2 | high | low |
| k + 1 | forced to N | low (reload) | rises |
| k + 2 | held at N | high | falls |
| k + 3 | N - 1 | high | low |
| ... | ... | high | low |
| k + N | 2 | high | low |

The count runs N, N, N - 1, ..., 3, 2, which is N cycles, so FB has exactly one rising edge every N CLK cycles for every N from 8 to 16.

### 3.2 FB edge and duty cycle

FB is the register output LDB through one inverter. It rises after the CLK edge that follows the end-of-count state and stays high for exactly one CLK period, so its duty cycle is 1/N (12.5% at N = 8, 6.25% at N = 16). Its rising edge is timed by the register alone and lags CLK by about 42 ps at ss (section 6). The falling edge carries no information. HOLD does not reach FB.

### 3.3 Reload

The three cycles of the reload are as follows:

1. Edge k brings bit 0 low. The detector output EOCB (NAND3 of QB0, Y and LDB) falls, where Y reports 0001 on bits 4 to 1 and settled during the previous cycle.
2. Edge k + 1 clocks EOCB into the register. LDB falls, which forces EOCB high again at once, and LD forces every stage to its bit of N. The force takes the rest of this cycle and need not finish in it.
3. Edge k + 2 finds LD high, so the stages ignore it. The register samples EOCB high, LDB rises and the force is removed before edge k + 3, which counts N down to N - 1.

### 3.4 Start-up

Every state of the five stages is a legal count. From state 1 or 0 the counter wraps to 31 and runs down, so the first reload comes within 32 cycles of power-up. A register that powers up in reload clears itself on the next edge, and a HOLD synchronizer that powers up holding clears itself within two edges while HOLD is low.

### 3.5 Hold and release

HOLD is sampled on the rising CLK edges. Just after the second edge after HOLD rises, every stage is forced to N in the same way as in a reload, while the register stays idle because the count never reaches 2. FB then stays low for as long as HOLD is high. An FB edge whose end of count came before the force may still appear in the two cycles after HOLD rises.

The release is timed as follows, with e0 the first rising CLK edge after HOLD falls:

| Edge | Synchronizer | Count | FB |
|---|---|---|---|
| e0 | first stage samples HOLD low | held at N | low |
| e0 + 1 | second stage samples it, the force is removed after the edge | held at N | low |
| e0 + 2 | | N - 1 | low |
| e0 + N | | 2 | low |
| e0 + N + 1 | | forced to N (reload) | rises |

The first FB edge therefore follows the CLK edge e0 + N, exactly N cycles after e0, which is where the next FB edge would have come had e0 been a reload edge. The force always lets go just after a rising edge, as it does at the end of a reload, so the first period after a release is whole whatever the phase at which HOLD fell. The sampling instant lies a few picoseconds after the CLK edge at the pins (section 7.2). A fall within that window may be taken by either edge, which moves the first FB edge by one whole cycle and never makes a short one, and the second stage gives the first a whole cycle to settle from a metastable state.

## 4. Circuit

### 4.1 Counter stage

Each bit is a static master-slave toggle flip-flop made of transmission gates, OAI21 forward gates and clocked keepers. QB, the slave storage node, feeds the master input, so the flip-flop toggles on every rising edge of its clock. A local inverter pair makes both clock phases of the bit.

While LD is high, the slave gate forces Q to Ni and the master gate forces its output to the complement, so both latches hold the loaded value whatever the phase of the stage clock. When LD falls, the stage keeps Ni if its clock is high and takes the toggled value into the master if its clock is low. Either way the next rising edge counts down from N. Four gates decode the force from LD, LDBB and Ni (NAND2, NOR2 and two inverters). LD is high during a reload and while the synchronized HOLD is high.

### 4.2 Detector, register and buffers

The detector forms Y from bits 4 to 1 with two NAND2 and a NOR2, and combines QB0, Y and LDB in a NAND3 with QB0 next to the output. The register is a static master-slave D flip-flop with its own clock pair on CLK. LDB drives the NAND3, the FB driver (an inverter) and a NAND2 of LDB and HOLDB2 that makes LD for the five NAND2 of the force decode. An inverter makes LDBB from LD for the five NOR2.

HOLD takes the force path through that NAND2, which replaced the inverter that made LD from LDB, so the path has no more gates than before. The NAND2 has LDB next to its output, because LDB ends every reload, and its series devices have 2 fins each. The force is removed 42 ps after the CLK edge at ss (section 6), and the speed search finds the same f_max as before HOLD was added (section 7.2). FB is taken from LDB rather than from LDBB, so that HOLD never reaches FB.

### 4.3 HOLD synchronizer

HOLD passes through an inverter and two static master-slave D flip-flops of the register's design, whose output HOLDB2 is low while the counter is held. The two flip-flops have their own 1-fin clock pair driven from CKR, the register's internal clock, so CLK sees the same load as before. Their clock lags CKR by two inverters, which delays only the removal of the force after a release (section 6). The sampling instant at the pins sits where the HOLD inverter and the master's setup meet that lag (section 3.5).

### 4.4 Sizes

The device sizes and their reasons are listed below. The schematic carries the same reasons beside the devices.

| Devices | Fins | Reason |
|---|---|---|
| Clock pairs | 2 | each drives two transmission gates and two keepers |
| Transmission gates | 2 | bit 0 toggles at full rate through them |
| OAI21 forward gates | 2 | stack of two in each path, in the toggle loop |
| Clocked keepers | 1 | off while the gate drives, only hold the node |
| Force decode | 1 | N is static and the force has a whole cycle |
| Y logic (NAND2) | 1 | bits 4 to 1 settle during the cycle before the end of count |
| Y NOR2, EOC NAND3 | 2 | single-cycle path from QB0 |
| Register, LD NAND2 (LDB side and both series devices), LDBB buffer, FB driver | 2 | fan-out of five gates each, FB drives the PFD input |
| LD NAND2 pull-up on HOLDB2 | 1 | only pulls LD up when HOLD is taken |
| HOLD inverter, synchronizer clock pair and flip-flops | 1 | HOLD changes once per release and has two cycles to settle |

## 5. Changes from the original

The original is a six-stage counter in 0.8 µm CMOS at 5 V, with static flip-flops and gates. The changes made for this design are given below.

| Change | Reason |
|---|---|
| Five stages instead of six | N stops at 16, and five bits reach 31 |
| End of count on 00010 instead of 000010 | the same state, one bit shorter |
| Bit-0 term moved into the last gate of the detector (NAND3 of QB0, Y, LDB) | the single-cycle path becomes clock-to-QB0 plus one gate, and the upper-bit NAND and NOR settle during the previous cycle |
| QB taken from the slave storage node | it switches one gate before Q, which shortens both the toggle loop and the detector path |
| Transmission-gate latches with clocked keepers | full swing at 0.665 V with no ratioed fight, and no dynamic node to droop at 2 GHz and 125 °C |
| Reload forces both latches of every stage through OAI21 gates | the release is glitch-free at either phase of a ripple stage's clock, so the stage never counts an extra edge |
| Local clock pair in each stage | each ripple stage needs both phases of its own clock, skewed by one inverter only |
| Active-low register output fed straight back to the detector | the feedback that clears the end-of-count is one NAND3 delay |
| FB is the one-period reload pulse, with no divide-by-two | the PFD uses only the rising edge |
| 1 and 2 fin devices, l = 20 nm, lvt | the counter needs 12 GHz at ss, and its power is 13 to 21 µW at 4 GHz against a budget of 1.2 mW |
| HOLD input through a two-stage synchronizer into the force, FB from LDB | the controller holds the counter through the release so that the loop closes with a phase error under one CLK0 cycle, and HOLD falls anywhere in a CLK cycle |

## 6. Timing

The delays below were read from a run of the counter bench's deck by hand (deck `timing`, schematic) at ss, 0.665 V, 125 °C, wire_scale 1.0 and 5 GHz, N = 16, reload start, with the drawn pll_buf. The HOLD rows come from the bench's HOLD deck run the same way (deck `hold_timing`, 4 GHz). Every delay is taken from the rising CLK edge at the pin, at half the supply.

| Path | Delay |
|---|---|
| CLK to the internal clock of bit 0 (CK0) | 16 ps |
| CLK to the internal clock of the register (CKR) | 17 ps |
| CLK to QB0 | 22 ps |
| End-of-count path, CLK to EOCB (budget 110 ps) | 34 ps |
| CLK at k + 1 to LDB falling | 28 ps |
| CLK at k + 1 to FB rising | 42 ps |
| CLK at k + 2 to LD falling (force removed from the NAND2) | 42 ps |
| CLK at k + 2 to LDBB rising (force removed from the NOR2) | 52 ps |
| CLK to the synchronizer's clock (CKS) | 38 ps |
| CLK at e0 + 1 to HOLDB2 rising | 54 ps |
| CLK at e0 + 1 to LD falling | 67 ps |
| CLK at e0 + 1 to LDBB rising | 77 ps |

A ripple never passes through 00010, because every state within a ripple has bit 0 set, so a ripple may take more than one period without a false end of count. The speed limit is the two-cycle path from the count of 4. The edge that makes it 3 starts a ripple through bits 0, 1 and 2, and Y, then EOCB, must settle before the register samples two edges later. In a bench run at ss, N = 8 and 12.6 GHz, bit 2 was still high one period after that edge, the register missed the end of count and the count wrapped. The path is the same for every ratio.

## 7. Verification

### 7.1 Counter bench

The bench (`pllbench.counter`) drives CLK from a PWL source through two kit inverters (2 and 6 fins) and pll_buf, with 20 fF and a wire load on CLK as in the loop. FB is loaded with 1 fF and a wire load. N is tied to VDD and VSS in the deck, and HOLD to VSS for the speed search and the power run. The counter starts in reload (LDB held low by an initial condition, the synchronizer not holding), so its FB edges follow clock edges N, 2N and so on.

Each run is a ladder of frequency rungs after N - 1 cycles at 4 GHz (or at the first rung, if lower). Each rung holds three whole FB periods and ends with the cycle that opens at its last FB edge's clock edge. A period passes when its closing FB edge follows its own clock edge by the latency of the first FB edge, within half a clock period, so a count of N ± 1, a missing or an extra FB edge all fail it. A first FB edge that does not lie within the clock period after edge N - 1 fails every period of the run. A rung passes when its three periods pass, the rungs below it pass and every source edge reached CLK. The bench holds, for each corner and crossing of the sign-off configuration, the bracket that the last search found at each ratio (the last passing and the first failing rung). Each ratio starts from its bracket with two rungs, or one at the 16 GHz top, and N = 8 also keeps its rung at 2 GHz below them, so an unchanged counter closes in one run a ratio. A bracket whose rungs both pass is widened upward, and one whose lower rung fails is searched again from a ladder of four rungs up from 2 GHz. Under any other condition the first ratio is searched from 2 to 16 GHz in four rungs, then in brackets of three rungs until the last pass and the first fail are within 5%, and the other ratios start from the previous result with two rungs and widen only if needed. The log lists each ratio's bracket to 1 kHz, from which the stored brackets are refreshed after a change to pll_div or pll_buf. Power is the counter's supply power at 4 GHz and N = 16, from a power-up start, over three FB periods after the first reload, with the count checked.

A counter that divides wrongly down to 2 GHz, the bottom of the search, is a measured result. The bench then prints `f_max_ghz = 0`, the ratio (`n_worst`), the lowest failing frequency (`fail_ghz`) and the clock cycles of the first period that failed (`fail_count`), searches no further ratio and exits 0, so that counter_speed fails on its figure. The bench exits non-zero when a simulation fails or an input to a measurement is missing.

The HOLD check runs once at N = 16 and 4 GHz (lower if N = 16 does not divide right there). HOLD is high from the start, falls early in a CLK cycle, rises again three and a half cycles after the first FB edge, is held for eight cycles and falls late in a cycle. The falls are placed at 0.35 and 0.85 of the cycle at the pins and must be measured within 0.2 to 0.5 and 0.7 to 0.97 of it, or the bench stops. The figures are given below.

| Figure | Meaning | Required |
|---|---|---|
| hold_first_count_early, hold_first_count_late | CLK cycles from the first CLK edge after HOLD falls to the CLK edge that the next FB edge follows | N |
| hold_fb_edges | FB edges from the third CLK edge after HOLD rises until it falls | 0 |
| hold_phase_early, hold_phase_late | fall of HOLD as a share of its CLK cycle | within the windows above |

A wrong HOLD figure makes the bench exit non-zero after printing every figure, unless the counter already divides wrongly (f_max_ghz = 0), in which case counter_speed reports it and the HOLD check is not run.

Runs below 0 °C skip the operating point, which the models cannot find at -40 °C, and start from zero on every node. The clock source stays 2 mV inside the rails and the maximum step is 5 ps, and 2.5 ps below 0 °C, because the models stall the transient otherwise (see the note "Counter bench: no operating point at -40 °C").

### 7.2 Results

The figures below are from the schematic with the drawn pll_buf and the HOLD synchronizer, run by the counter bench through `signoff sim` (runs `counter_tt`, `counter_ss`, `counter_ss_wire2` and `counter_ff`; the ss runs at 125 °C and -40 °C came from the same invocation). The search stops at 16 GHz.

| Condition | f_max (GHz) | N = 8 | N = 16 | Worst N | Power at 4 GHz (µW) | HOLD counts (early, late) | HOLD phases | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.700 V, 25 °C | 16.0 (top of search) | 16.0 | 16.0 | tie (8) | 17.1 | 16, 16 | 0.39, 0.89 | 176 |
| ss, 0.665 V, 125 °C | 11.8 | 11.8 | 11.8 | tie (8) | 15.5 | 16, 16 | 0.35, 0.85 | 227 |
| ss, 0.665 V, -40 °C | 14.7 | 14.7 | 14.7 | tie (8) | 13.4 | 16, 16 | 0.37, 0.87 | 302 |
| ss, 125 °C, wire_scale 2.0 | 9.1 | 9.1 | 9.1 | tie (8) | 20.5 | 16, 16 | 0.34, 0.84 | 244 |
| ff, 0.735 V, -40 °C | 16.0 (top of search) | 16.0 | 16.0 | tie (8) | 20.2 | 16, 16 | 0.42, 0.92 | 209 |

No FB edge appeared while HOLD was in force in any run. The f_max figures are those of the counter before HOLD was added (11.81, 14.67 and 9.11 GHz at the three ss conditions). The power is 2 to 3 µW higher than before, from the synchronizer's clock pair and clocked devices, and remains far under the budget of 1.2 mW.

At tt and ff every ratio divided right at 16 GHz, the top of the search, so those figures are lower bounds. At ss every ratio failed at the same rung, which fits the common two-cycle path of section 6. The specification requires 5 GHz at ss, cold and with doubled wire loads, and the architecture asks for 6 GHz at ff. A tie is reported as the lowest N. The CPU time is above the 3 minutes a corner budgeted in the architecture at ss, because of the 5 ps and 2.5 ps steps. The HOLD run takes 15 s of it at ss (a run of its deck by hand).

The search from stored brackets (section 7.1) was run against the search from 2 GHz at tt, ss, ss at -40 °C, ss with doubled wires and ff, each pair through `signoff sim` at the one condition on a machine shared with other runs (load average 5 to 12 on 8 cores). Every figure of the bench was the same in each pair. The bench's time points fell by 3% at tt and ff, where every ratio divides at 16 GHz, and by 12% at the three ss conditions, where N = 8 needed three runs before.

With the planted end-of-count fault (the NAND3's bit-0 input on Q0) the bench at ss prints f_max_ghz = 0, n_worst = 8, fail_ghz = 2.000 and fail_count = 7, and exits 0 after 30 s of ngspice CPU, so counter_speed fails on its figure. Started from the stored brackets, it printed the same figures at tt after 23 s, from the 2 GHz rung of its first run.

In runs of the HOLD deck by hand at ss with the early fall moved (schematic), a fall 0.2 ps after a CLK edge at the pins was taken by that edge (first count 15) and falls from 12.5 ps after it were taken by the next one (first count 16).

### 7.3 Not covered

The bench checks the ratios 8 to 16 only. Frequencies below the first rung of a ratio's search are not rerun for that ratio, except through N = 8, whose first rung is 2 GHz. Started from its stored bracket, N = 8 runs at 2 GHz and at the bracket alone, with no rung between them. Start-up from power-up is checked at N = 16 and 4 GHz only, and HOLD at N = 16 and one frequency only. A fall of HOLD within the sampling window, and the metastability that it can cause, are not simulated. Mismatch was not simulated.
