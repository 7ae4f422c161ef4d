=============================
Clock PLL design review table
=============================

1. Scope
========

The architecture was reviewed by reading it against the requirements and the
locked limits, before any circuit was drawn. Each fault below was shown with a
failing case, and the plan was changed to remove it. No limit was eased. A
second reading of the plan added the cases R2-1 to R2-4, which were then run on
the blocks where the blocks exist. The block benches then showed the cases
B-1 to B-5, where the drawn blocks differ from the plan. A reading of the built
bias and trim chain and of the loop bench, with short ngspice runs where
reading gave no number, added R3-1 to R3-6. A reading of the sign-off logs and
waveforms of the calibrated loop over corners added R4-1 to R4-19. A review of
the built specification, with the whole loop on transistors, the PFD driven at
the counter's real FB high time and the sign-off timed on a loaded machine,
added R5-1 to R5-16. The last
column names the test, bench or run that covers each case, or the key under
which it waits in ``signoff/pending``.

2. Faults and fixes
===================

The table lists each failing case with its severity and fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - A filter of 8 kΩ, 16 pF and 0.52 pF with a 6.75 MHz crossover closes at 9.36 MHz because the C2 pole lifts the response, and a +15% trim error then passes 10.8 MHz.
     - high
     - Crossover 5.3 MHz, zero at fc/10, pole at 4·fc: 4 kΩ, 72 pF, 1.8 pF, 35 µA. Trim error held to ±22%, 5.7 to 10.5 MHz.
     - Rows bandwidth_low and bandwidth_high (model bench, every corner and N); pytest of the bandwidth measurement on the first filter, which reads 9.38 MHz against 9.36 MHz.
   * - DR-02
     - At ff, R and C at 0.8 move the zero to fc/3.6 while the trim holds fc, giving 1.54 dB of peaking, 2.0 dB with a -32% trim.
     - high
     - Zero at fc/10 and pole at 4·fc keep peaking at or below 1.21 dB over R and C ±20% and trim ±22%.
     - Row peaking (model bench, every corner and N); the passives-against-transistors crossings of ``make crossings``.
   * - DR-03
     - A four-step binary band search can stop a full band step from the target; at ss, N = 15, lock then needs VCTRL = 0.183 V, outside the window.
     - high
     - A fifth count on the neighbouring band keeps the band whose count is nearer M, so lock lies within half a band step of V_mid.
     - The controller's band search; logic-bench cases band_gap_sweep with the ss and ff sets, which print the worst lock VCTRL; the model bench prints window_margin_mv; the ring bench prints band_step_max_pct against half_window_reach_pct.
   * - DR-04
     - End bands were judged at V_mid, so an ss ring with f_max between 4.0 and 4.4 GHz passes range_high but fails calibration, and band 0 was never counted.
     - high
     - The neighbouring count measures band 0, and an end band fails only when lock is not detected within 4 µs of release.
     - Logic-bench cases above_range and below_range (cal_fail with cause 1 and 2, pump off, VCTRL back at V_mid). In the drawn ring band 15 is the fastest, so above range is judged on band 15 and below range on band 0.
   * - DR-05
     - The bank capacitors follow cap_scale and the device capacitance does not, so at ss the top band step grows to 15% while the window shrinks, and overlap falls to 2.2%.
     - high
     - Fine range at least 25% of f over the window at tt and 21% at ss, span 1.35 to 5.4 GHz at tt.
     - Rows band_overlap, band_overlap_crossed and band_overlap_wire2 (ring bench).
   * - DR-06
     - At ss, 50 nA of leakage over a trimmed 22.8 µA pump and 5% mismatch give a static offset of 10.8 ps against the 10 ps lock limit.
     - high
     - 35 µA pump with 4 kΩ, and leakage onto VCTRL under 15 nA at 125 °C so the offset stays under 4 ps.
     - Pump bench prints leak_na and static_offset_ps; the loop bench prints static_offset_ps beside lock_error_ps.
   * - DR-07
     - A preset 0.4% off frequency leaves 21 ps of error after 400 ns because the slow tail has the R·C1 time constant of 288 ns.
     - high
     - VCTRL preset to the lock voltage found by two short open-loop transistor runs, a 100 ps step at 100 ns and a 500 ns run.
     - Loop bench prints preset_error_ppm and previous_error_ps beside lock_error_ps; rows lock_typical and lock_corners.
   * - DR-08
     - At 100 time points a period, the 400 ns transistor loop takes 27 to 56 minutes a corner.
     - medium
     - 5 ps maximum step and a 40 minute bench limit, timed at tt first; the two-run form where a corner passes 30 minutes.
     - Loop bench prints bench_cpu_s; bench times are recorded in the datasheet.
   * - DR-09
     - A code K/Δcount above 31 was clamped and counted as success; cold with R +20% needs code 35.
     - medium
     - Weak-inversion bias keeps the code range 7 to 23, and a code outside 1 to 31 sets cal_fail (trim range) while the loop is still released.
     - Logic-bench cases trim_range_high and trim_range_low (code clamped to 31 and 1, cause 5, loop released and locked).
   * - DR-10
     - A lock detector that accepts ±1 count a window reports lock 1.6% off frequency and never flags loss of lock.
     - medium
     - Lock after 4 windows of exactly 64, loss of lock after 2 windows that are not.
     - The controller's lock detector; logic-bench cases rail_short_no_lock and rail_short_loss_of_lock at 0.3% and 0.5%, count_alone_blocks_lock, and override with ±50 ps of FB jitter (lock held); the planted fault ``lock_window_tolerance``.
   * - DR-11
     - A ring at -96 dBc/Hz at 6 MHz gives 3.8 ps in total against 4 ps.
     - medium
     - Ring target -99 dBc/Hz at 6 MHz, ring power up to 2 mW.
     - Row jitter (pending: ``noise-bench``).
   * - DR-12
     - The bandwidth stack took ±5% for pump current although the window allowed 10%.
     - low
     - Pump current within 5% over V_mid ± 60 mV and 10% over the window.
     - Pump bench prints icp_dev_mid_pct and icp_dev_window_pct at every corner.
   * - DR-13
     - Released on band 0 with the target out of reach, VCTRL runs to the rail, and a counter that miscounts there makes the loop run away.
     - medium
     - The counter divides correctly up to the ring's band-0 frequency with VCTRL at the pump's upper rail, at every corner.
     - Model bench prints counter_margin over band 15 with VCTRL at VDD at every corner; the counter bench prints f_max_ghz for every N.
   * - R2-1
     - Four pseudo-differential stages have a static state with equal outputs in each stage, which only the latches oppose, and a ring bench started differentially would never show it.
     - high
     - Latches sized against the main inverters so that the equal-output state is unstable; every ring-bench run starts from it through the EN edge.
     - Ring bench, every band and both window ends at every corner.
   * - R2-2
     - A loop 0.3% slow slips a reference cycle every 5.2 windows, so four windows of exactly 64 still occur and lock is reported.
     - high
     - Add a phase check to the lock detector: each reference cycle whose UP or DN pulse exceeds a set width is flagged, and flagged cycles block lock and, repeated, signal loss of lock.
     - The controller flags a REF cycle whose UP or DN is still high at the falling REF edge; logic-bench cases rail_short_no_lock and rail_short_loss_of_lock at 0.3% and 0.5%, where the flag catches windows that count exactly 64.
   * - R2-3
     - Trimmed at -40 °C and heated to 125 °C, a bias with I·R proportional to U_T raises pump current times R by 1.71, and the bandwidth leaves 10.8 MHz.
     - high
     - A threshold-difference beta multiplier whose I·R moves by under 3% from -40 to 125 °C, with the replica trim kept.
     - Preset bench prints ibias_ir_drift_pct at every corner; drift bench rows drift_bandwidth_low, drift_bandwidth_high, drift_peaking and drift_window at ss and ff and both supply ends (window and peaking met; bandwidth rows pending, R3-1).
   * - R2-4
     - Threshold mismatch of 20 mV for one fin gives about 11% sigma on the ratio of pump and preset currents with 16-fin mirrors, against a ±3% budget.
     - high
     - Mirror devices sized from the ratio budget, and pump, preset and bias benches run with fixed-seed offsets into the model's bandwidth rows.
     - Mismatch bench (32 fixed seeds of ``delvtrand`` on bias, pump and presets) and its rows mismatch_bandwidth_low, mismatch_bandwidth_high and mismatch_peaking at tt and ss, all met; ratio sigma 3.22% at tt and 2.60% at ss (``mismatch-ratio``).
   * - B-1
     - The bias was drawn as a threshold-difference beta multiplier (an rvt diode against an slvt device) in place of the weak-inversion one, to meet R2-3. Its I·R drifts by under 3% from -40 to 125 °C.
     - medium
     - The change of bias is itself a change of the plan and must get the same review as the plan.
     - Preset bench prints ibias_ir_drift_pct; review of the changed bias pending (``review-bias``).
   * - B-2
     - The preset settles VCTRL through R_th, the switch and the filter's own 4 kΩ, about 0.68 µs, so 512 reference cycles leave 2.1 mV at tt and 5.3 mV at ss against 1 mV.
     - medium
     - The sequencer gives each preset 1024 reference cycles to settle, which leaves under 1 mV at every corner.
     - Preset bench prints preset_settle_mv; the controller settles each preset for 1024 cycles, which the logic bench checks in every calibration.
   * - B-3
     - The drawn ring has an oscillator gain near 1.7·f per volt (6.9 GHz/V at 4.07 GHz at tt) against 1.0·f per volt in the plan, so the trim code sits near 9 at tt and lower at ff, against 14 in the plan.
     - medium
     - The trim constant K follows from ratios and counts alone, so the crossover stays as planned; the code quantisation step grows to about ±6% at code 8. A smaller pump unit current would restore the code range.
     - Loop bench prints trim_code and kvco_ghz_per_v; model bench prints trim_code_min and trim_code_max and rows bandwidth_low and bandwidth_high.
   * - B-4
     - The pump's unit sources give a ratio sigma of about 7% (UP) and 10% (DN) against the preset's I_t at code 14, computed from 20 mV for one fin, against the ±3% of the bandwidth budget.
     - high
     - Larger mirrors halve the sigma but double the static offset; the trade is still open.
     - Mismatch bench and rows as for R2-4; the pump's input chain was rebuilt and the bit sources alone give 2.4% (``mismatch-ratio``).
   * - B-5
     - The loop run with every block on transistors takes about 80 minutes a corner (6 ns of simulated time a minute), well past 30 minutes.
     - medium
     - The two-run form: a settling run with the ring and counter as a stand-in fitted at the corner, and ten reference cycles on transistors started in lock.
     - Loop bench; the whole-transistor run is the make target ``loop-full``, whose result is recorded in the datasheet.
   * - R3-1
     - Calibrated cold and run hot at ss, 0.665 V, N = 16, band 14 reaches only 3.59 GHz at VDD - 0.2 V, so lock is lost; calibrated hot at ff and cooled, lock moves to 0.196 V where the loop gain is a fifth of its target. The ring moves 15 to 17% over temperature at a fixed VCTRL, against a half-window reach of 12%.
     - high
     - The ring's frequency at fixed VCTRL must move over the temperature range by less than what the fine range leaves after half a band step, and the top band steps must stay within the half-window reach.
     - Ring bench prints drift_pct, band_step_max_pct and half_window_reach_pct at every corner and crossing (3.3 to 3.9% drift; steps within the reach). Drift bench rows at ss and ff, both supply ends: window and peaking met, bandwidth rows missed because the ring's gain still falls 1.6 to 2 times when hot; pending after four recorded attempts (doc/attempts/ring-temperature.md).
   * - R3-2
     - The trim measures a secant over V_mid ± 75 mV of an S-shaped tuning curve: +11.7% against the slope at lock at tt, N = 16, and 20% under it on the foot of band 0 at ff, N = 8.
     - high
     - Halve the preset step with a longer count, and lower band 0 at ff.
     - Model bench prints secant_error_max_pct at every corner and each ratio's secant over slope: 3.97% at tt and 4.89% at ss with the compensated ring, 29.5% at ff, N = 8 in band 0 (``secant-trim``).
   * - R3-3
     - A successive approximation that truncates K/Δcount loses up to 12.9% of the loop gain (6.89 becomes 6 at ff, N = 8).
     - medium
     - Round half up, comparing 2·code·Δcount with 2K + Δcount.
     - Logic-bench case trim_code_every_delta checks every Δcount from 1 to 4095 against the rounded quotient.
   * - R3-4
     - The loop bench cannot trim at ff: its preset and ring decks lack the shunt option of its other decks, so the preset operating point fails at the pump's dummy gate node, and the ring deck at the ring's enable.
     - high
     - Every deck of the loop and model benches carries the same options, and the nodes that float when the pump or ring is off are held in the circuit.
     - Rows lock_corners and reference_spur at ff.
   * - R3-5
     - The pump-to-I_t ratio is not matched: 7.4% and 11% sigma at code 9, about 8% on the loop gain.
     - high
     - Enlarge and degenerate the DC devices, or take the preset step from the pump's own sources.
     - Pump input chain rebuilt (NDIN degenerated, separate UP and DN references); mismatch bench rows met at tt and ss; ratio sigma 3.22% at tt (``mismatch-ratio``).
   * - R3-6
     - The ten transistor cycles printed their count and correction sign, but a wrong count or a reversed correction still let the lock rows pass.
     - high
     - The loop bench fails unless every FB period of the ten cycles holds exactly N CLK0 edges, the correction has the right sign and the error shrinks.
     - ``pllbench.loop.check_cycles`` and its pytest cases with a wrong count, a reversed correction and a growing error.
   * - R4-1
     - The loop bench's settling run starts far from alignment (-95 ps at tt, -258 ps at ss, -285 ps at ss with doubled wires), and the slow R·C1 tail of that start adds to the step's, so lock_corners reads 14.3 ps at ss.
     - high
     - Start the settling run with the reference aligned to the stand-in's first FB edge at the PFD within 10 ps, and print the start error.
     - Rows lock_typical and lock_corners; the loop bench's start_error_ps at every corner; pytest of the alignment in tests/test_loop.py.
   * - R4-2
     - The ten transistor cycles start 2.5 ns after the ring's enable, while the ring still runs 1.6% fast, and VCTRL rises by 0.35 mV after the pump's enable, the wrong way. The gate compares only the end points and passes.
     - high
     - Enable the ring at least 10 ns before the first counted REF edge with the counter aligned, start the model from the state after the pump's enable, and fail when the two differ by more than 20% of the 60 ps start at any REF edge.
     - Loop bench figure cycles_agreement_pct at every corner; pytest of the agreement.
   * - R4-3
     - Bandwidth and peaking come from a continuous loop with half a reference period of delay, which reads 6 to 9% above the edge model's own small-step response.
     - high
     - Compute the rows from the loop as a sampled system, one charge packet a reference edge into the exact filter response.
     - pytest of the sampled transfer against the edge model's small-step response within 1% and against a loop known in closed form; model, drift, mismatch and noise benches use it.
   * - R4-4
     - Lock time at ss is 2.04 to 2.10 µs, because the release preset's distance from the lock point and the start phase decay on the same slow pole.
     - high
     - Release from the lock estimate of the two trim counts through a signed current DAC on the preset's injection, with the counter held through the release.
     - Model bench prints release_distance_mv beside the lock time for every N; row lock_time at tt, ss and ff; logic cases on the DAC code; preset bench prints the DAC's steps, headroom and settling.
   * - R4-5
     - With the counter held, a pump enabled on the rising REF edge that releases HOLD can take that edge, and UP then stays high for a whole period (about 55 mV on C2 at ss).
     - medium
     - Release HOLD and the preset on the rising edge and enable the pump on the following falling edge.
     - Logic case on the order of the three changes.
   * - R4-6
     - With the counter held, the first 64-cycle lock window after release counts 61 FB edges, so LOCK needs five windows.
     - low
     - Start the first window three reference cycles after the release.
     - Logic case with the loop released at its lock point: LOCK after exactly four windows.
   * - R4-7
     - A preset step that follows a pump current rising 1.6 to 2 times over temperature reaches 98 to 108 mV at 125 °C, where the preset sources lose headroom and the secant error grows to 10 to 13%.
     - medium
     - Size the step at the hot end, rescale K and lengthen the trim count to M = 2048.
     - Open: waits for the pump's temperature share (``secant-trim``).
   * - R4-8
     - The bandwidth stack has no temperature term; with ±15% for it the sampled loop spans 4.88 to 10.99 MHz, and codes at the temperature ends run as low as 5.
     - high
     - Halve I_unit and double K, take the smaller step of R4-7, and hold the temperature term within about ±10%.
     - Open: drift rows (``pll:spec:drift_bandwidth_low``, ``pll:spec:drift_bandwidth_high``).
   * - R4-9
     - The binary band search cannot return to a band that it counted: with bands 14 and 15 swapped at ss, N = 16 locks 46 mV above the control window after 3.69 µs.
     - low
     - After the trim, a lock estimate outside the trim span by more than a quarter of it moves one band towards it and trims again, once.
     - Built: the guard trims again once on the next band when x > 1.25 or x < -0.25 (BAND[4] reads 1 after it moved); logic cases span_guard_swapped_bands (bands 14 and 15 swapped at ss, N = 16: second trim on band 14, lock at 0.419 V inside the window 1.29 µs after release), span_guard_quiet (never fires on the tt, ss and ff sets at N = 8 and 16) and span_guard_rule.
   * - R4-10
     - The planted end-of-count fault makes the counter divide by N - 1, and the counter bench stops with an error instead of a figure, so the fault is not counted as caught.
     - medium
     - A counter that divides wrongly at every tried frequency is a measured result, printed as an f_max of zero with the ratio and count that failed.
     - Planted fault eoc_bit0_polarity caught by counter_speed; pytest of the zero figure in tests/test_counter.py.
   * - R4-11
     - The lock detector's phase check samples UP and DN at the falling REF edge, so it flags only errors beyond half a period; LOCK stayed high for 224 cycles with the FB edge up to 1.44 ns from REF.
     - medium
     - Flag a reference cycle whose UP or DN is still high a short, fixed delay after the REF edge, by a sampler next to the PFD.
     - Built: pll_flag beside the PFD samples UP on REF delayed by about 250 ps and the reference on FB delayed alike, and the controller counts flagged cycles per window; flag bench rows flag_threshold_low, flag_threshold_high, flag_false and flag_clear at tt, ss and ff (187 to 365 ps); logic cases flag_ring_jump (LOCK falls 124 cycles after the error passes 250 ps), override with ±50 ps FB jitter (lock held) and the 0.3% and 0.5% rail cases.
   * - R4-12
     - TRIM_OVR = 0 reaches the pump as code 0 with no fail cause, an override calibration leaves the result registers at the last automatic values, and the register read port is combinational.
     - low
     - Clamp an override code of 0 to 1 with cause 5, state in the map what the result registers hold after an override, and make the port table true.
     - Built: override code 0 drives code 1 with cal_fail and cause 5; BAND and TRIM hold the applied codes and DELTA reads 0 after an override; the datasheet's port table says which outputs are registered; logic cases override_code_zero and override_results.
   * - R4-13
     - The compensated tail mirrors its reference and follower (about 36 µA) 1:65 into the tail through an unfiltered node that the VCTRL path shares; the locked loop gets about 8.7 ps of jitter from them.
     - high
     - Split the tail: a slow part filtered below the loop bandwidth and a fast V-to-I path without a high-ratio mirror.
     - Built: pll_tail with a slow part filtered at 64 kHz and a fast V-to-I copied 1:4; row jitter reads 2.20 ps at tt with every device counted, the tail's groups printed as sources (noise bench).
   * - R4-14
     - The noise bench left 90 devices out as band switches, among them the tail's reference, follower and mirror, so it printed 1.69 ps where the tail's bias alone gives about 8.7 ps.
     - high
     - Count every device of every cell that the bench names; bound anything left out from its own sensitivity and fail when the bounds pass a tenth of the total.
     - Noise bench: every transistor and resistor of its ten cells counted in one source or left out with a printed bound, the tail through .noise with VGM held and the ring's measured frequency change per amp of VGM, and the bench fails when the bounds pass a tenth of the jitter power; pytest of the groups, the ledger's fail path and a resistor-biased diode mirrored 1:50. With the split tail row jitter reads 2.20 ps at tt (sign-off run of cbfec59).
   * - R4-15
     - A fast path that is a plain lvt device on VCTRL bends the tuning curve (-28% to +21% against the secant at tt, band 13) and cuts the lower half-window reach below the band step.
     - high
     - Set the fast path's slope with a resistor over the whole window, with an input that conducts down to 0.2 V at ss and -40 °C, copied into the tail at 1:4 or less.
     - Built: (VCTRL - Vgs)/(240 Ω + 1/gm) with a 200-fin slvt input at 200 nm, copied 1:4; row ring_slope (3.2% at worst at tt, ss and ff) and both reaches printed by the ring bench at the corners and crossings; at -40 °C and 0.665 V the slope error reaches 8.2% at ss (``ring-slope-cold-crossing``).
   * - R4-16
     - A 100 kHz filter on the tail's slow part built of 1 MΩ and 1.6 pF puts 12.9 nV/√Hz on the tail's gate at 1 MHz, about 5.2 ps locked.
     - high
     - At 100 kHz, R at most 30 kΩ and C at least 53 pF, returned to VSS.
     - Built: RF 25 kΩ and CF 100 pF returned to VSS, 64 kHz; the noise bench prints the slow gate's noise at 1 and 6 MHz (1.46 and 0.24 nV/√Hz at tt, sign-off run of cbfec59).
   * - R4-17
     - With the slow part's filter uncharged the ring does not start, and the filter charges with a time constant of 1.6 to 2.3 µs.
     - high
     - A switch across the filter's resistor, closed while EN is low and through the start step; every ring deck starts from an operating point with EN high.
     - Built: bypass switches across RF closed while EN is low or BYP is high, the controller's BYP output falling 64 cycles before the band search (logic case); tail bench start runs at tt, ss and ff leave the slow current within 0.006% at cycle 1024 (row tail_start) and start the ring from that state; every ring deck prints the slow gate's distance from its DC value with EN high.
   * - R4-18
     - Today 65 to 82% of the ring's gain comes through the follower behind the tail's mirror; filtered, the trim would count slow gain that the loop's crossover does not see.
     - high
     - The slow part takes no VCTRL; its temperature slope comes from a source that VCTRL does not drive.
     - Built: the slow part takes nothing from VCTRL; row tail_vctrl_gain: 1 kHz over 10 MHz gain 1.0000 at tt, ss and ff (tail bench).
   * - R4-19
     - A plain fast device's temperature drift depends on VCTRL, so a slow part that holds the frequency at V_mid leaves -8.6% at 0.5 V, and the gain falls 1.15 to 2.0 times depending on the lock point.
     - high
     - Use the resistor-set fast path of R4-15 with the slow part's relative temperature slope, and size the pump's temperature share to the new ring's gain ratio.
     - Partly built: the fast path is resistor-set, but its current falls when hot, so the drift from -40 to 125 °C is -2.2 to -4.5% at 0.2 V, -5.9 to -10.7% at VDD/2 and -13.4 to -15.9% at VDD - 0.2 V (ring bench at the corners); the gain at a fixed frequency falls 1.40 to 1.47 times. The pump's temperature share is not built: drift rows (``pll:spec:drift_bandwidth_low``, ``pll:spec:drift_bandwidth_high``).

   * - R5-1
     - The sign-off's cost does not fit a two-core machine: the release run took 233 CPU minutes and the loop bench 21 to 41 CPU minutes a run, and on a machine loaded twice over the loop at tt and the flow passed their time limits.
     - high
     - An allocation of about 150 CPU minutes, CI timed on two cores within 90 minutes of wall time, each bench's limit at least twice its CPU time, with no row, corner or fault left out.
     - Partly met: every bench's limit is at least twice its CPU time, and the model, drift, mismatch, noise, quadrature, counter, ring and flag benches were made cheaper with every figure unchanged or within its accuracy (doc/attempts/bench-cost.md, model-bench-cost.md, noise-bench-time.md, pump-flag-bench-time.md). The loop bench still takes 25.6 to 27.0 CPU minutes a run against 15, and a longer time step loses the step at the PFD's transitions (doc/attempts/loop-bench-time.md). The clean-clone ``.ci/run`` of f7dd67d took 123.5 minutes of wall time and 239.7 CPU minutes on two cores (datasheet, bench times; ``ci-budget``).
   * - R5-2
     - A temperature share that holds Icp·Kvco within ±15% still fails bandwidth_low at ff, N = 8, and the codes of 5 to 9 give ±10% of quantisation.
     - high
     - A share within ±10% over corners, supplies, bands and N, with I_unit 1.25 µA, K doubled, a step of at most 65 mV at 125 °C and M = 2048.
     - Open: the share is not built (``pll:spec:drift_bandwidth_low``, ``pll:spec:drift_bandwidth_high``).
   * - R5-3
     - Output dividers stopped from the REF domain at one instant cut a high pulse, a release on CLK0 opens CLK270 inside its high time, a bypass clocked by CLK0 never starts with the ring off, and the /2 latches load two phases alone.
     - high
     - A gate on each phase enabled in its own clock, the stop acknowledged into REF, a glitch-free two-clock selector and dummy loads.
     - Open: the output dividers are not built (``output-dividers``).
   * - R5-4
     - A frequency set calibrated cold and selected hot misses its lock point by 55 to 60 mV, so a relock passes 5 µs.
     - high
     - Count FB for 256 cycles at the stored code and correct it with the stored counts per step, and speed the preset while a switch settles.
     - Open: the frequency sets are not built (``frequency-sets``).
   * - R5-5
     - A restart for one set would recalibrate all four and drop a good clock for 133 to 200 µs.
     - medium
     - Calibrate the active set alone, mark another set stale on a write, hold requests during a calibration.
     - Open: the frequency sets are not built (``frequency-sets``).
   * - R5-6
     - The noise bench placed each kick against the unkicked run's edges while the kicked run fell behind, so the latch devices read 2.3 times low in power and the ring 0.9 dB low at 1 MHz.
     - medium
     - Take each kick's phase from the kicked run's own cycle and fail when the departure passes 1% of a period.
     - Built: the departure at each kick is taken from a line through the settled edges before it, kicks alternate in sign, and the bench fails above 1% (``kick_departure_pct``, 0.51% at tt); pytest cases of a drifting kicked run with a known answer and of departures above 1%. A replay of the earlier run with the correction alone gave the latches 2.5 times the power and the ring -92.84 dBc/Hz at 1 MHz; row jitter reads 2.219 ps at tt (noise bench, schematic).
   * - R5-7
     - The release DAC's clamp and the span guard leave a gap: at ss with the ring 2.5% slow, N = 16 is released 18 mV under the lock point and takes 2.05 µs.
     - medium
     - Set the clamp from the control window at the hot end and flag a clamped release.
     - Open (``release-clamp-gap``).
   * - R5-8
     - On each exit from tracking the preset and the pump drive VCTRL together for 2 ns.
     - low
     - Enable the preset on the falling REF edge that turns the pump off.
     - Open (``preset-pump-overlap``).
   * - R5-9
     - With auto-recalibration off, a permanent loss of lock leaves the controller tracking, and setting auto_recal later does not restart it.
     - low
     - Restart when auto_recal is written while the loss bit is set.
     - Open (``auto-recal-restart``).
   * - R5-10
     - The PFD drove UP and DN from its set nodes, so DN ended when FB fell: with FB at the counter's real high time the net charge was flat at -8.23 fC from -250 ps to -3.5 ns at N = 16.
     - high
     - UP and DN from the latched outputs; the pump bench drives FB at the counter's high time; the stand-in's FB takes it too.
     - Built: pll_pfd takes UP and DN from UQ and DQ, with the reset path's two delay inverters removed (reset pulse 42.9, 58.4 and 32.9 ps at tt, ss and ff). Row pfd_charge_range (pump bench, N = 8 and 16 at the counter's measured FB high time, ±3.5 ns): 2.06, 2.28 and 2.73% against 10%, where the earlier PFD read 94% at tt. The flag rows stay met. The loop's stand-in FB is high for the counter's measured high time (``fb_high_ps``).
   * - R5-11
     - The loop bench could not run at N = 8, because N was fixed and the stand-in's start phase was 4.5 ring cycles.
     - low
     - N a bench option and the start phase scaled with N.
     - Built: ``make loop N=8`` (LOOP_N, 8 to 16) with the start phase at 0.28 of the division; the run at N = 8 is recorded in the datasheet's loop section.
   * - R5-12
     - The pump's charge within ±50 ps gave 36.5 to 38.2 µA against a static current of 41.3 µA, while the model took the static current.
     - low
     - Print the small-signal charge gain beside the static current, and have the model take it or explain the difference.
     - Built: at the same code the charge gain lies within -0.1 to +1.6% of the static current (36.33 against 36.20 µA at tt, code 14); the 8% of the review compared code 14 with code 16. The model scales its pump currents by the measured ratio (1.006 to 1.022).
   * - R5-13
     - The lock_time row is one release per N; over eight release phases the worst at ss is 1.344 µs.
     - low
     - The model bench takes the worst of eight release phases.
     - Open (``lock-time-release-phases``).
   * - R5-14
     - The settling run read the lock error 36% low against the whole loop on transistors, partly because the ring crept -13 ppm per 100 ns while its slow gate settled from the operating point.
     - high
     - Start the slow gate settled, compare it with its value in a running ring, and show the settling run within 1 ps of the whole loop.
     - Partly built: a trial with the bypass closed until 30 ns left the slow gate 42 µV off and the ring still creeping 12 ppm per 100 ns, because the operating point with EN low closes the bypass and the gate settles lower by NT's gate current across RF. Every ring and core deck therefore starts the slow gate at its DC value with EN high, through ``.ic``, with the bypass open (doc/failures/loop-slow-gate-bypass.md). The ring's enable then kicks the gate by about 34 µV through NT's gate-drain capacitance, so every core deck also holds the gate at its DC value until the pump's enable (doc/failures/loop-slow-gate-kick.md): ``cycles_slow_gate_running_mv`` -0.0004 mV at tt. ``make loop-full`` at tt now reads a lock error of 7.02 ps and a settled offset of +4.41 ps (8.15 ps and +5.40 ps with doubled wires) against the settling run's 5.17 ps and +2.12 ps, so the settling run is not yet within 1 ps of the whole loop (``loop-full-comparison``).
   * - R5-15
     - Lock error and static offset measured the step's tail: every trace still fell by about 1.1 ps per 100 ns at 500 ns.
     - medium
     - Fit the tail, print the settled offset, find its sources and hold it under 4 ps at every corner.
     - Partly built: rows static_offset (tt, ss, ff) and static_offset_wire2 (ss, doubled wires), ±4 ps, from an offset plus exponential fitted from 150 ns after the step; pytest cases of the fit. Leakage onto VCTRL (1.15 to 1.4 nA) gives about 0.3 ps, and the rest comes from the DN pulse lasting 7 to 10 ps longer than UP. The whole loop's settled offset, +4.41 ps at tt, passes 4 ps. Of its extra 2.3 ps, the counter's FB edge and the ring's coupling onto VCTRL were measured and do not account for it, nor does a lag of up to 300 ps in the stand-in's control (``loop-full-comparison``).
   * - R5-16
     - ``make loop-full`` passed the loop bench's 80 minute limit, so the whole loop had no recorded figure.
     - low
     - A limit of its own, outside CI, at least 1.5 times its run.
     - Built: bench loop_full (180 minutes, no rows, so ``signoff run`` leaves it out), run by ``make loop-full`` at tt with nominal and doubled wires; its figures are in the datasheet's loop section.
