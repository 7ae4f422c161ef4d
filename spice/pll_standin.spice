* ------------------------------------------------------------------------------
* behavioural_blocks.spice: stand-ins with the ports of the leaf cells
* ------------------------------------------------------------------------------
* Development bench only. Each stand-in has its cell's ports and the name
* beh_CELL, so the loop deck swaps one block at a time by renaming instances.

* tail: hands VCTRL on to the stand-in ring as its control
.subckt beh_pll_tail VDD VSS EN BYP VCTRL VGM
Vpass VGM VCTRL 0
.ends beh_pll_tail

* ring: phase integrator, four square phases, controlled through VGM
.subckt beh_pll_vco VDD VSS EN VGM B0 B1 B2 B3 PH0 PH90 PH180 PH270 f0=4e9 kvco=4e9 v0=0.35
Cphase phase VSS 1
Rphase phase VSS 1e15
* The phase integrates from zero because the source is off during the operating point.
Bfreq VSS phase I = (v(EN) > 0.5*v(VDD) && time > 0) ? f0 + kvco*(v(VGM) - v0) : 0
B0    PH0   VSS V = v(VDD)*(0.5 + 0.5*tanh(8*sin(2*pi*v(phase))))
B90   PH90  VSS V = v(VDD)*(0.5 + 0.5*tanh(8*sin(2*pi*(v(phase) - 0.25))))
B180  PH180 VSS V = v(VDD)*(0.5 - 0.5*tanh(8*sin(2*pi*v(phase))))
B270  PH270 VSS V = v(VDD)*(0.5 - 0.5*tanh(8*sin(2*pi*(v(phase) - 0.25))))
.ends beh_pll_vco

* counter: divide by 16 as four toggle stages
.subckt beh_pll_div VDD VSS CLK HOLD N0 N1 N2 N3 N4 FB
Aclock [CLK HOLD] [clock hold] clock_in
Ahigh  high high_source
Astage1 high clock    null hold q1 q1b toggle
Astage2 high q1b      null hold q2 q2b toggle
Astage3 high q2b      null hold q3 q3b toggle
Astage4 high q3b      null hold q4 q4b toggle
Aout   [q4] [FB] fb_out
.model clock_in     adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model high_source  d_pullup
.model toggle       d_tff (clk_delay=7.5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-13 fall_delay=1e-13)
.model fb_out       dac_bridge (out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends beh_pll_div

* phase detector: two flip-flops with a delayed reset
.subckt beh_pll_pfd VDD VSS REF FB EN UP UPB DN DNB
Ain  [REF FB EN] [ref_d fb_d en_d] pfd_in
Ahigh high high_source
Aup  high ref_d null reset up_d upb_d reset_flop
Adn  high fb_d  null reset dn_d dnb_d reset_flop
Aboth [up_d dn_d] both both_gate
Aen  en_d en_n enable_inverter
Areset [both en_n] reset reset_gate
Aout [up_d upb_d dn_d dnb_d] [UP UPB DN DNB] pfd_out
.model pfd_in          adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model high_source     d_pullup
.model reset_flop      d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-13 fall_delay=1e-13)
.model both_gate       d_and (rise_delay=40e-12 fall_delay=1e-12)
.model enable_inverter d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model reset_gate      d_or (rise_delay=1e-13 fall_delay=1e-13)
.model pfd_out         dac_bridge (out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends beh_pll_pfd

* pump: binary-weighted current, switched by UP and DN
.subckt beh_pll_cp VDD VSS UP UPB DN DNB EN T0 T1 T2 T3 T4 IBN VCTRL unit=2.5u
Bpump VSS VCTRL I = (v(EN) > 0.5*v(VDD)) * unit * ((v(T0) > 0.35) + 2*(v(T1) > 0.35) + 4*(v(T2) > 0.35)
+ + 8*(v(T3) > 0.35) + 16*(v(T4) > 0.35)) * ((v(UP) > 0.35) - (v(DN) > 0.35))
Rload IBN VDD 10k
.ends beh_pll_cp

* bias: two fixed sinks
.subckt beh_pll_bias VDD VSS EN IBN_CP IBN_PRE
Icp  IBN_CP  VSS 10u
Ipre IBN_PRE VSS 10u
.ends beh_pll_bias

* presets: ideal divider behind a switch
.subckt beh_pll_preset VDD VSS IBN EN SEL_LO SEL_HI D0 D1 D2 D3 D4 DNEG VCTRL
Rload IBN VDD 10k
Bmid VCTRL VSS I = (v(EN) > 0.35) * (v(VCTRL) - 0.5*v(VDD) - 0.075*((v(SEL_HI) > 0.35) - (v(SEL_LO) > 0.35))
+ - 0.075/16*(1 - 2*(v(DNEG) > 0.35))*((v(D0) > 0.35) + 2*(v(D1) > 0.35) + 4*(v(D2) > 0.35) + 8*(v(D3) > 0.35)
+ + 16*(v(D4) > 0.35))) / 5k
.ends beh_pll_preset

* buffers
.subckt beh_pll_refbuf VDD VSS IN OUT
Bout OUT VSS V = v(VDD)*(0.5 + 0.5*tanh(30*(v(IN) - 0.5*v(VDD))))
.ends beh_pll_refbuf

.subckt beh_pll_buf VDD VSS IN OUT
Bout OUT VSS V = v(VDD)*(0.5 + 0.5*tanh(30*(v(IN) - 0.5*v(VDD))))
.ends beh_pll_buf

* ring and counter lumped: the divided clock taken straight from the phase.
* f(V) is the quadratic fitted to the loaded ring, lag is the counter's
* clock-to-output delay and width its FB high time, both in input cycles.
.subckt beh_ring_counter VDD VSS EN VCTRL FB PHASE f0=4e9 k1=4e9 k2=0 v0=0.35 divide=16 lag=0 width=1
Cphase PHASE VSS 1
Rphase PHASE VSS 1e15
Bfreq VSS PHASE I = (v(EN) > 0.5*v(VDD) && time > 0) ? f0 + k1*(v(VCTRL) - v0) + k2*(v(VCTRL) - v0)*(v(VCTRL) - v0) : 0
* FB rises at 3/4 of a division and stays high for width cycles. The gain over
* sin(pi*width/divide) keeps its edges as steep as those of a square wave.
Bfb   FB    VSS V = v(VDD)*(0.5 + 0.5*tanh(40/sin(pi*width/divide)*(cos(2*pi*(v(PHASE) - lag)/divide
+ + pi/2 - pi*width/divide) - cos(pi*width/divide))))
.ends beh_ring_counter
