v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_lf: second-order passive loop filter} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {sym/res.sym} 0 0 0 0 {name=R1 value="\{4k*res_scale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ZERO}
T {zero at fc/10} -30 45 0 0 0.15 0.15 {}
C {sym/cap.sym} 260 0 0 0 {name=C1 value="\{72p*cap_scale\}"}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=ZERO}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=VSS}
T {integrating capacitor} 230 45 0 0 0.15 0.15 {}
C {sym/cap.sym} 520 0 0 0 {name=C2 value="\{1.8p*cap_scale\}"}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=VSS}
T {ripple pole at 4 fc} 490 45 0 0 0.15 0.15 {}
