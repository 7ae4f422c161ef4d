v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -600 -340 0 0 {name=p4 lab=OUT}
C {sym/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {3/8 fins: threshold 0.385 V at ff, -40 C, above the ring's low level, which is its tail rail VGM and reaches 0.357 V with R at 1.2; about 1 fF on the ring node} 70 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 300 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 320 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
T {16/20 fins: 21 fF with edges near 10 ps, fanout 3 from the first inverter} 370 -70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
