# pll_div: feedback counter

## 1. Design

pll_div divides the buffered ring phase PH0 by N = 8 to 16 for the phase detector. It is the programmable down-counter with three-cycle reload of H.-H. Chang and J.-C. Wu, "A 723-MHz 17.2-mW CMOS Programmable Counter" (IEEE Journal of Solid-State Circuits, 1998), Section II, carried to ASAP7 FinFET logic at 0.70 V. Five ripple stages count down. An end-of-count detector fires on state 00010, and a one-bit register clocked by CLK turns the detection into a reload pulse that forces the stages to N. The reload work is spread over three clock cycles, so no single cycle holds more than a clock-to-Q delay and one gate.

The cell is one flat transistor-level schematic of 244 devices, all lvt with l = 20 nm. It has no dynamic node, so it holds its state at any clock frequency and from any start state.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 0.70 V ±5% |
| VSS | supply | ground |
| CLK | input | buffered PH0, 2 to 4 GHz in the loop, edges of 15 to 25 ps |
| N0 to N4 | input | divide ratio in binary, 8 to 16 (16 is 10000), static while counting |
| FB | output | divided clock, the PFD uses its rising edge |

CLK drives two 2-fin inverters (the local clock pairs of bit 0 and of the register). A dummy load on the other three phase buffers should match this input.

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

FB is the reload signal LD through two inverters. It rises after the CLK edge that follows the end-of-count state and stays high for exactly one CLK period, so its duty cycle is 1/N (12.5% at N = 8, 6.25% at N = 16). Its rising edge is timed by the register alone and lags CLK by about 60 ps at ss. The falling edge carries no information.

### 3.3 Reload

The three cycles of the reload are as follows:

1. Edge k brings bit 0 low. The detector output EOCB (NAND3 of QB0, Y and LDB) falls, where Y reports 0001 on bits 4 to 1 and settled during the previous cycle.
2. Edge k + 1 clocks EOCB into the register. LDB falls, which forces EOCB high again at once, and LD forces every stage to its bit of N. The force takes the rest of this cycle and need not finish in it.
3. Edge k + 2 finds LD high, so the stages ignore it. The register samples EOCB high, LDB rises and the force is removed before edge k + 3, which counts N down to N - 1.

### 3.4 Start-up

Every state of the five stages is a legal count. From state 1 or 0 the counter wraps to 31 and runs down, so the first reload comes within 32 cycles of power-up. A register that powers up in reload clears itself on the next edge.

## 4. Circuit

### 4.1 Counter stage

Each bit is a static master-slave toggle flip-flop made of transmission gates, OAI21 forward gates and clocked keepers. QB, the slave storage node, feeds the master input, so the flip-flop toggles on every rising edge of its clock. A local inverter pair makes both clock phases of the bit.

While LD is high, the slave gate forces Q to Ni and the master gate forces its output to the complement, so both latches hold the loaded value whatever the phase of the stage clock. When LD falls, the stage keeps Ni if its clock is high and takes the toggled value into the master if its clock is low. Either way the next rising edge counts down from N. Four gates decode the force from LD, LDBB and Ni (NAND2, NOR2 and two inverters).

### 4.2 Detector, register and buffers

The detector forms Y from bits 4 to 1 with two NAND2 and a NOR2, and combines QB0, Y and LDB in a NAND3 with QB0 next to the output. The register is a static master-slave D flip-flop with its own clock pair on CLK. LDB drives the NAND3 and an inverter that makes LD for the five NAND2 of the force decode. A second inverter makes LDBB for the five NOR2, and a third drives FB.

### 4.3 Sizes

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
| Register, LD buffers, FB driver | 2 | fan-out of five gates each, FB drives the PFD input |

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
| 1 and 2 fin devices, l = 20 nm, lvt | the counter needs 12 GHz at ss, and its power is about 15 µW at 4 GHz against a budget of 1.2 mW |

## 6. Timing

The delays below were read from an early counter bench run at ss, 0.665 V, 125 °C, wire_scale 1.0 and 5 GHz, N = 16, with a two-inverter stand-in for pll_buf. Only the first row depends on the clock edge.

| Path | Delay |
|---|---|
| CLK to the internal clock of bit 0 and of the register | 21 ps |
| Internal clock to QB0 | 6 ps |
| QB0 to EOCB | 11 ps |
| End-of-count path, CLK to EOCB (budget 110 ps) | 38 ps |
| CLK to LDB falling | 31 ps |
| CLK to FB rising | 62 ps |
| CLK at k + 2 to force removed | 65 ps |

A ripple never passes through 00010, because every state within a ripple has bit 0 set, so a ripple may take more than one period without a false end of count. The speed limit is the two-cycle path from the count of 4. The edge that makes it 3 starts a ripple through bits 0, 1 and 2, and Y, then EOCB, must settle before the register samples two edges later. In a bench run at ss, N = 8 and 12.6 GHz, bit 2 was still high one period after that edge, the register missed the end of count and the count wrapped. The path is the same for every ratio.

## 7. Verification

### 7.1 Counter bench

The bench (`pllbench.counter`) drives CLK from a PWL source through two kit inverters (2 and 6 fins) and pll_buf, with 20 fF and a wire load on CLK as in the loop. FB is loaded with 1 fF and a wire load. N is tied to VDD and VSS in the deck. The counter starts in reload (LDB held low by an initial condition), so its FB edges follow clock edges N, 2N and so on.

Each run is a ladder of frequency rungs after N - 1 cycles at 4 GHz (or at the first rung, if lower). Each rung holds three whole FB periods and ends with the cycle that opens at its last FB edge's clock edge. A period passes when its closing FB edge follows its own clock edge by the latency of the first FB edge, within half a clock period, so a count of N ± 1, a missing or an extra FB edge all fail it. A rung passes when its three periods pass, the rungs below it pass and every source edge reached CLK. The first ratio (N = 8) is searched from 2 to 16 GHz in four rungs, then in brackets of three rungs until the last pass and the first fail are within 5%. The other ratios start from the previous result with two rungs and widen only if needed. Power is the counter's supply power at 4 GHz and N = 16, from a power-up start, over three FB periods after the first reload, with the count checked.

Runs below 0 °C skip the operating point, which the models cannot find at -40 °C, and start from zero on every node. The clock source stays 2 mV inside the rails and the maximum step is 5 ps, and 2.5 ps below 0 °C, because the models stall the transient otherwise (see the note "Counter bench: no operating point at -40 °C").

### 7.2 Results

The figures below are from the schematic, with the drawn pll_buf, run by the counter bench. The search stops at 16 GHz.

| Condition | f_max (GHz) | N = 8 | N = 16 | Worst N | Power at 4 GHz (µW) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt, 0.700 V, 25 °C | 16.0 (top of search) | 16.0 | 16.0 | tie (8) | 14.7 | 144 |
| ss, 0.665 V, 125 °C | 11.8 | 11.8 | 11.8 | tie (8) | 13.5 | 277 |
| ss, 0.665 V, -40 °C | 14.7 | 14.7 | 14.7 | tie (8) | 11.5 | 322 |
| ss, 125 °C, wire_scale 2.0 | 9.1 | 9.1 | 9.1 | tie (8) | 17.9 | 252 |
| ff, 0.735 V, -40 °C | 16.0 (top of search) | 16.0 | 16.0 | tie (8) | 17.4 | 252 |

At tt and ff every ratio divided right at 16 GHz, the top of the search, so those figures are lower bounds. At ss every ratio failed at the same rung, which fits the common two-cycle path of section 6. The specification requires 5 GHz at ss, cold and with doubled wire loads, and the architecture asks for 6 GHz at ff. A tie is reported as the lowest N. The CPU time of the search is above the 3 minutes a corner budgeted in the architecture at ss and ff, because of the 5 ps and 2.5 ps steps.

### 7.3 Not covered

The bench checks the ratios 8 to 16 only. Frequencies below the first rung of a ratio's search are not rerun for that ratio, except through N = 8, whose first rung is 2 GHz. Start-up from power-up is checked at N = 16 and 4 GHz only. Mismatch was not simulated.
