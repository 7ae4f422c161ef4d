* ------------------------------------------------------------------------------
* pll_core.spice: analog core of the clock PLL
* ------------------------------------------------------------------------------
* Codes and enables are ports, driven by the controller. The four phases are
* buffered alike. CLK0 clocks the counter, and the three other phases carry a
* dummy of the counter's clock input so that all four see the same load. The
* phase flag beside the PFD sees the same REF and FB and raises PHASE_FLAG for
* a reference cycle whose UP or DN pulse outlasts its fixed delay.
* The release DAC code (D0 to D4, DNEG) sets the preset between the trim levels,
* and HOLD keeps the counter loaded through the release. BYP shorts the
* resistor of the ring tail's slow filter while EN_VCO is low and through the
* start step but its last 64 reference cycles.

* counter clock input dummy: the counter's two input clock inverters
.subckt pll_div_clock_dummy VDD VSS CLK
Nfirst_p  first  CLK   VDD VDD pmos_lvt l=20n nfin=2
Nfirst_n  first  CLK   VSS VSS nmos_lvt l=20n nfin=2
Nsecond_p second CLK   VDD VDD pmos_lvt l=20n nfin=2
Nsecond_n second CLK   VSS VSS nmos_lvt l=20n nfin=2
Nload_p   third  first VDD VDD pmos_lvt l=20n nfin=2
Nload_n   third  first VSS VSS nmos_lvt l=20n nfin=2
Cwire_first  first  VSS {0.15f*wire_scale}
Cwire_second second VSS {0.15f*wire_scale}
Cwire_third  third  VSS {0.15f*wire_scale}
.ends pll_div_clock_dummy

.subckt pll_core VDD VSS REF EN_BIAS EN_VCO EN_PUMP EN_PRESET SEL_LO SEL_HI
+ D0 D1 D2 D3 D4 DNEG HOLD BYP
+ B0 B1 B2 B3 T0 T1 T2 T3 T4 N0 N1 N2 N3 N4
+ CLK0 CLK90 CLK180 CLK270 FB PHASE_FLAG

* bias and reference
xbias    VDD VSS EN_BIAS ibn_cp ibn_pre                         pll_bias
xrefbuf  VDD VSS REF ref_sq                                     pll_refbuf

* phase detector, pump, filter, presets
xpfd     VDD VSS ref_sq FB EN_PUMP up upb dn dnb                 pll_pfd
xcp      VDD VSS up upb dn dnb EN_PUMP T0 T1 T2 T3 T4 ibn_cp vctrl pll_cp
xlf      vctrl VSS                                              pll_lf
xpreset  VDD VSS ibn_pre EN_PRESET SEL_LO SEL_HI D0 D1 D2 D3 D4 DNEG vctrl pll_preset

* oscillator and phase buffers
xtail    VDD VSS EN_VCO BYP vctrl vgm                          pll_tail
xvco     VDD VSS EN_VCO vgm B0 B1 B2 B3 ph0 ph90 ph180 ph270    pll_vco
xbuf0    VDD VSS ph0   CLK0                                     pll_buf
xbuf90   VDD VSS ph90  CLK90                                    pll_buf
xbuf180  VDD VSS ph180 CLK180                                   pll_buf
xbuf270  VDD VSS ph270 CLK270                                   pll_buf

* phase flag
xflag    VDD VSS ref_sq FB up dn PHASE_FLAG                     pll_flag

* feedback counter
xdiv     VDD VSS CLK0 HOLD N0 N1 N2 N3 N4 FB                    pll_div

* counter clock dummies
xdummy90  VDD VSS CLK90  pll_div_clock_dummy
xdummy180 VDD VSS CLK180 pll_div_clock_dummy
xdummy270 VDD VSS CLK270 pll_div_clock_dummy

* wire loads of the nets that join blocks and leave the core
Cwire_ref_sq ref_sq VSS {0.15f*wire_scale}
Cwire_up     up     VSS {0.15f*wire_scale}
Cwire_upb    upb    VSS {0.15f*wire_scale}
Cwire_dn     dn     VSS {0.15f*wire_scale}
Cwire_dnb    dnb    VSS {0.15f*wire_scale}
Cwire_vctrl  vctrl  VSS {0.15f*wire_scale}
Cwire_vgm    vgm    VSS {0.15f*wire_scale}
Cwire_ibn_cp ibn_cp VSS {0.15f*wire_scale}
Cwire_ibn_pr ibn_pre VSS {0.15f*wire_scale}
Cwire_ph0    ph0    VSS {0.15f*wire_scale}
Cwire_ph90   ph90   VSS {0.15f*wire_scale}
Cwire_ph180  ph180  VSS {0.15f*wire_scale}
Cwire_ph270  ph270  VSS {0.15f*wire_scale}
Cwire_ref    REF    VSS {0.15f*wire_scale}
Cwire_fb     FB     VSS {0.15f*wire_scale}
Cwire_hold   HOLD   VSS {0.15f*wire_scale}
Cwire_clk0   CLK0   VSS {0.15f*wire_scale}
Cwire_clk90  CLK90  VSS {0.15f*wire_scale}
Cwire_clk180 CLK180 VSS {0.15f*wire_scale}
Cwire_clk270 CLK270 VSS {0.15f*wire_scale}
Cwire_flag   PHASE_FLAG VSS {0.15f*wire_scale}
.ends pll_core
