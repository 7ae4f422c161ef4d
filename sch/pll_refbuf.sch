v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_refbuf: reference squaring buffer} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUT}
C {sym/pfet.sym} 0 0 0 0 {name=NAp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {first stage squares the edge} -30 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=NAn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 520 0 0 0 {name=NBp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {drives the PFD input gates} 490 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=NBn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
