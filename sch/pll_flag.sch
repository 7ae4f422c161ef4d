v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_flag: phase error flag beside the PFD} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=UP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -180 0 0 {name=p7 lab=FLAG}
T {REF delay: one input inverter, eleven skewed long-gate stages, REF sense tap} -20 -95 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 0 0 0 {name=NRD0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=RD0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=REF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2 fins like the PFD inputs, one equal gate load on REF and FB} -30 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=NRD0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=RD0}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=REF}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 520 0 0 0 {name=NRD1p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=RD1}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=RD0}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {1 fin, 120 nm on the edge that follows REF rising, about 29 ps a stage at tt} 490 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 0 0 0 {name=NRD1n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=RD1}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=RD0}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {160 nm on the other edge, so every stage widens the pulse} 750 45 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=NRD2p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=RD2}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=RD1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {sym/nfet.sym} 1300 0 0 0 {name=NRD2n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=RD2}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=RD1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sym/pfet.sym} 1560 0 0 0 {name=NRD3p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=RD3}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=RD2}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {sym/nfet.sym} 1820 0 0 0 {name=NRD3n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=RD3}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=RD2}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
C {sym/pfet.sym} 0 200 0 0 {name=NRD4p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=RD4}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=RD3}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sym/nfet.sym} 260 200 0 0 {name=NRD4n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=RD4}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=RD3}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
C {sym/pfet.sym} 520 200 0 0 {name=NRD5p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=RD5}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=RD4}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {sym/nfet.sym} 780 200 0 0 {name=NRD5n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=RD5}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=RD4}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VSS}
C {sym/pfet.sym} 1040 200 0 0 {name=NRD6p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=RD6}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=RD5}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {sym/nfet.sym} 1300 200 0 0 {name=NRD6n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=RD6}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=RD5}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VSS}
C {sym/pfet.sym} 1560 200 0 0 {name=NRD7p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 230 0 0 {name=l58 lab=RD7}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=RD6}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VDD}
C {sym/nfet.sym} 1820 200 0 0 {name=NRD7n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=RD7}
C {lab_pin.sym} 1840 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1800 200 0 0 {name=l63 lab=RD6}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {sym/pfet.sym} 0 400 0 0 {name=NRD8p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=RD8}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=RD7}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sym/nfet.sym} 260 400 0 0 {name=NRD8n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=RD8}
C {lab_pin.sym} 280 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l71 lab=RD7}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=VSS}
C {sym/pfet.sym} 520 400 0 0 {name=NRD9p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l74 lab=RD9}
C {lab_pin.sym} 500 400 0 0 {name=l75 lab=RD8}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=VDD}
C {sym/nfet.sym} 780 400 0 0 {name=NRD9n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=RD9}
C {lab_pin.sym} 800 430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l79 lab=RD8}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=VSS}
C {sym/pfet.sym} 1040 400 0 0 {name=NRD10p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 430 0 0 {name=l82 lab=RD10}
C {lab_pin.sym} 1020 400 0 0 {name=l83 lab=RD9}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=VDD}
C {sym/nfet.sym} 1300 400 0 0 {name=NRD10n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=RD10}
C {lab_pin.sym} 1320 430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l87 lab=RD9}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=VSS}
C {sym/pfet.sym} 1560 400 0 0 {name=NRD11p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 430 0 0 {name=l90 lab=RD11}
C {lab_pin.sym} 1540 400 0 0 {name=l91 lab=RD10}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=VDD}
C {sym/nfet.sym} 1820 400 0 0 {name=NRD11n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=RD11}
C {lab_pin.sym} 1840 430 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1800 400 0 0 {name=l95 lab=RD10}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=VSS}
C {sym/pfet.sym} 0 600 0 0 {name=NRSp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=RS}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=RD2}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
T {REF sense off the second stage, RS high once REF is in} -30 645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 600 0 0 {name=NRSn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=RS}
C {lab_pin.sym} 280 630 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l103 lab=RD2}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=VSS}
T {FB delay: a copy of the REF delay, its tap a dummy} -20 905 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 1000 0 0 {name=NFD0p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l106 lab=FD0}
C {lab_pin.sym} -20 1000 0 0 {name=l107 lab=FB}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=VDD}
T {same as NRD0, so the PFD sees no added skew} -30 1045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1000 0 0 {name=NFD0n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 970 0 0 {name=l109 lab=FD0}
C {lab_pin.sym} 280 1030 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l111 lab=FB}
C {lab_pin.sym} 280 1000 0 0 {name=l112 lab=VSS}
C {sym/pfet.sym} 520 1000 0 0 {name=NFD1p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 540 1030 0 0 {name=l114 lab=FD1}
C {lab_pin.sym} 500 1000 0 0 {name=l115 lab=FD0}
C {lab_pin.sym} 540 1000 0 0 {name=l116 lab=VDD}
T {a 100 ps FB pulse, one period at the ring's top, still passes at ss} 490 1045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1000 0 0 {name=NFD1n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 970 0 0 {name=l117 lab=FD1}
C {lab_pin.sym} 800 1030 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l119 lab=FD0}
C {lab_pin.sym} 800 1000 0 0 {name=l120 lab=VSS}
C {sym/pfet.sym} 1040 1000 0 0 {name=NFD2p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1060 1030 0 0 {name=l122 lab=FD2}
C {lab_pin.sym} 1020 1000 0 0 {name=l123 lab=FD1}
C {lab_pin.sym} 1060 1000 0 0 {name=l124 lab=VDD}
C {sym/nfet.sym} 1300 1000 0 0 {name=NFD2n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 970 0 0 {name=l125 lab=FD2}
C {lab_pin.sym} 1320 1030 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l127 lab=FD1}
C {lab_pin.sym} 1320 1000 0 0 {name=l128 lab=VSS}
C {sym/pfet.sym} 1560 1000 0 0 {name=NFD3p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 970 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 1030 0 0 {name=l130 lab=FD3}
C {lab_pin.sym} 1540 1000 0 0 {name=l131 lab=FD2}
C {lab_pin.sym} 1580 1000 0 0 {name=l132 lab=VDD}
C {sym/nfet.sym} 1820 1000 0 0 {name=NFD3n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 970 0 0 {name=l133 lab=FD3}
C {lab_pin.sym} 1840 1030 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1800 1000 0 0 {name=l135 lab=FD2}
C {lab_pin.sym} 1840 1000 0 0 {name=l136 lab=VSS}
C {sym/pfet.sym} 0 1200 0 0 {name=NFD4p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l138 lab=FD4}
C {lab_pin.sym} -20 1200 0 0 {name=l139 lab=FD3}
C {lab_pin.sym} 20 1200 0 0 {name=l140 lab=VDD}
C {sym/nfet.sym} 260 1200 0 0 {name=NFD4n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l141 lab=FD4}
C {lab_pin.sym} 280 1230 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 240 1200 0 0 {name=l143 lab=FD3}
C {lab_pin.sym} 280 1200 0 0 {name=l144 lab=VSS}
C {sym/pfet.sym} 520 1200 0 0 {name=NFD5p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 540 1230 0 0 {name=l146 lab=FD5}
C {lab_pin.sym} 500 1200 0 0 {name=l147 lab=FD4}
C {lab_pin.sym} 540 1200 0 0 {name=l148 lab=VDD}
C {sym/nfet.sym} 780 1200 0 0 {name=NFD5n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 1170 0 0 {name=l149 lab=FD5}
C {lab_pin.sym} 800 1230 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 760 1200 0 0 {name=l151 lab=FD4}
C {lab_pin.sym} 800 1200 0 0 {name=l152 lab=VSS}
C {sym/pfet.sym} 1040 1200 0 0 {name=NFD6p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 1170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l154 lab=FD6}
C {lab_pin.sym} 1020 1200 0 0 {name=l155 lab=FD5}
C {lab_pin.sym} 1060 1200 0 0 {name=l156 lab=VDD}
C {sym/nfet.sym} 1300 1200 0 0 {name=NFD6n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l157 lab=FD6}
C {lab_pin.sym} 1320 1230 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l159 lab=FD5}
C {lab_pin.sym} 1320 1200 0 0 {name=l160 lab=VSS}
C {sym/pfet.sym} 1560 1200 0 0 {name=NFD7p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 1170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1580 1230 0 0 {name=l162 lab=FD7}
C {lab_pin.sym} 1540 1200 0 0 {name=l163 lab=FD6}
C {lab_pin.sym} 1580 1200 0 0 {name=l164 lab=VDD}
C {sym/nfet.sym} 1820 1200 0 0 {name=NFD7n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 1170 0 0 {name=l165 lab=FD7}
C {lab_pin.sym} 1840 1230 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1800 1200 0 0 {name=l167 lab=FD6}
C {lab_pin.sym} 1840 1200 0 0 {name=l168 lab=VSS}
C {sym/pfet.sym} 0 1400 0 0 {name=NFD8p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l170 lab=FD8}
C {lab_pin.sym} -20 1400 0 0 {name=l171 lab=FD7}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=VDD}
C {sym/nfet.sym} 260 1400 0 0 {name=NFD8n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 280 1370 0 0 {name=l173 lab=FD8}
C {lab_pin.sym} 280 1430 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 240 1400 0 0 {name=l175 lab=FD7}
C {lab_pin.sym} 280 1400 0 0 {name=l176 lab=VSS}
C {sym/pfet.sym} 520 1400 0 0 {name=NFD9p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 540 1430 0 0 {name=l178 lab=FD9}
C {lab_pin.sym} 500 1400 0 0 {name=l179 lab=FD8}
C {lab_pin.sym} 540 1400 0 0 {name=l180 lab=VDD}
C {sym/nfet.sym} 780 1400 0 0 {name=NFD9n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 800 1370 0 0 {name=l181 lab=FD9}
C {lab_pin.sym} 800 1430 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 760 1400 0 0 {name=l183 lab=FD8}
C {lab_pin.sym} 800 1400 0 0 {name=l184 lab=VSS}
C {sym/pfet.sym} 1040 1400 0 0 {name=NFD10p model=pmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1060 1430 0 0 {name=l186 lab=FD10}
C {lab_pin.sym} 1020 1400 0 0 {name=l187 lab=FD9}
C {lab_pin.sym} 1060 1400 0 0 {name=l188 lab=VDD}
C {sym/nfet.sym} 1300 1400 0 0 {name=NFD10n model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l189 lab=FD10}
C {lab_pin.sym} 1320 1430 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l191 lab=FD9}
C {lab_pin.sym} 1320 1400 0 0 {name=l192 lab=VSS}
C {sym/pfet.sym} 1560 1400 0 0 {name=NFD11p model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1580 1430 0 0 {name=l194 lab=FD11}
C {lab_pin.sym} 1540 1400 0 0 {name=l195 lab=FD10}
C {lab_pin.sym} 1580 1400 0 0 {name=l196 lab=VDD}
C {sym/nfet.sym} 1820 1400 0 0 {name=NFD11n model=nmos_lvt l=160n nfin=1}
C {lab_pin.sym} 1840 1370 0 0 {name=l197 lab=FD11}
C {lab_pin.sym} 1840 1430 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1800 1400 0 0 {name=l199 lab=FD10}
C {lab_pin.sym} 1840 1400 0 0 {name=l200 lab=VSS}
C {sym/pfet.sym} 0 1600 0 0 {name=NFSp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l202 lab=FS}
C {lab_pin.sym} -20 1600 0 0 {name=l203 lab=FD2}
C {lab_pin.sym} 20 1600 0 0 {name=l204 lab=VDD}
T {dummy of NRS, so both delays carry the same load} -30 1645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1600 0 0 {name=NFSn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l205 lab=FS}
C {lab_pin.sym} 280 1630 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 240 1600 0 0 {name=l207 lab=FD2}
C {lab_pin.sym} 280 1600 0 0 {name=l208 lab=VSS}
T {UP input and DN dummy} -20 1905 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 2000 0 0 {name=NUIp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1970 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l210 lab=UX}
C {lab_pin.sym} -20 2000 0 0 {name=l211 lab=UP}
C {lab_pin.sym} 20 2000 0 0 {name=l212 lab=VDD}
T {2 fins on UP, matched by NDI on DN} -30 2045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2000 0 0 {name=NUIn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1970 0 0 {name=l213 lab=UX}
C {lab_pin.sym} 280 2030 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 240 2000 0 0 {name=l215 lab=UP}
C {lab_pin.sym} 280 2000 0 0 {name=l216 lab=VSS}
C {sym/pfet.sym} 520 2000 0 0 {name=NDIp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1970 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 540 2030 0 0 {name=l218 lab=DX}
C {lab_pin.sym} 500 2000 0 0 {name=l219 lab=DN}
C {lab_pin.sym} 540 2000 0 0 {name=l220 lab=VDD}
T {dummy load only, the FB side samples the delayed reference} 490 2045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2000 0 0 {name=NDIn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1970 0 0 {name=l221 lab=DX}
C {lab_pin.sym} 800 2030 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 760 2000 0 0 {name=l223 lab=DN}
C {lab_pin.sym} 800 2000 0 0 {name=l224 lab=VSS}
T {Sampler U: UX on the rising edge of RD11} -20 2305 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 2400 0 0 {name=NUC1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 20 2430 0 0 {name=l226 lab=UCN}
C {lab_pin.sym} -20 2400 0 0 {name=l227 lab=RD11}
C {lab_pin.sym} 20 2400 0 0 {name=l228 lab=VDD}
T {local clock pair, 2 fins for sharp pass gate edges} -30 2445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2400 0 0 {name=NUC1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2370 0 0 {name=l229 lab=UCN}
C {lab_pin.sym} 280 2430 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 240 2400 0 0 {name=l231 lab=RD11}
C {lab_pin.sym} 280 2400 0 0 {name=l232 lab=VSS}
C {sym/pfet.sym} 520 2400 0 0 {name=NUC2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2370 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 540 2430 0 0 {name=l234 lab=UCP}
C {lab_pin.sym} 500 2400 0 0 {name=l235 lab=UCN}
C {lab_pin.sym} 540 2400 0 0 {name=l236 lab=VDD}
C {sym/nfet.sym} 780 2400 0 0 {name=NUC2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2370 0 0 {name=l237 lab=UCP}
C {lab_pin.sym} 800 2430 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 760 2400 0 0 {name=l239 lab=UCN}
C {lab_pin.sym} 800 2400 0 0 {name=l240 lab=VSS}
C {sym/nfet.sym} 1040 2400 0 0 {name=NUM1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2370 0 0 {name=l241 lab=UX}
C {lab_pin.sym} 1060 2430 0 0 {name=l242 lab=UM}
C {lab_pin.sym} 1020 2400 0 0 {name=l243 lab=UCN}
C {lab_pin.sym} 1060 2400 0 0 {name=l244 lab=VSS}
T {2-fin pass gates overdrive the 1-fin keepers} 1010 2445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2400 0 0 {name=NUM1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 2370 0 0 {name=l245 lab=UM}
C {lab_pin.sym} 1320 2430 0 0 {name=l246 lab=UX}
C {lab_pin.sym} 1280 2400 0 0 {name=l247 lab=UCP}
C {lab_pin.sym} 1320 2400 0 0 {name=l248 lab=VDD}
C {sym/pfet.sym} 1560 2400 0 0 {name=NUM2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2370 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1580 2430 0 0 {name=l250 lab=UMB}
C {lab_pin.sym} 1540 2400 0 0 {name=l251 lab=UM}
C {lab_pin.sym} 1580 2400 0 0 {name=l252 lab=VDD}
C {sym/nfet.sym} 1820 2400 0 0 {name=NUM2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 2370 0 0 {name=l253 lab=UMB}
C {lab_pin.sym} 1840 2430 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1800 2400 0 0 {name=l255 lab=UM}
C {lab_pin.sym} 1840 2400 0 0 {name=l256 lab=VSS}
C {sym/pfet.sym} 0 2600 0 0 {name=NUM3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 20 2630 0 0 {name=l258 lab=UMF}
C {lab_pin.sym} -20 2600 0 0 {name=l259 lab=UMB}
C {lab_pin.sym} 20 2600 0 0 {name=l260 lab=VDD}
T {1-fin keeper} -30 2645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2600 0 0 {name=NUM3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 2570 0 0 {name=l261 lab=UMF}
C {lab_pin.sym} 280 2630 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 240 2600 0 0 {name=l263 lab=UMB}
C {lab_pin.sym} 280 2600 0 0 {name=l264 lab=VSS}
C {sym/nfet.sym} 520 2600 0 0 {name=NUM4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2570 0 0 {name=l265 lab=UMF}
C {lab_pin.sym} 540 2630 0 0 {name=l266 lab=UM}
C {lab_pin.sym} 500 2600 0 0 {name=l267 lab=UCP}
C {lab_pin.sym} 540 2600 0 0 {name=l268 lab=VSS}
C {sym/pfet.sym} 780 2600 0 0 {name=NUM4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 2570 0 0 {name=l269 lab=UM}
C {lab_pin.sym} 800 2630 0 0 {name=l270 lab=UMF}
C {lab_pin.sym} 760 2600 0 0 {name=l271 lab=UCN}
C {lab_pin.sym} 800 2600 0 0 {name=l272 lab=VDD}
C {sym/nfet.sym} 1040 2600 0 0 {name=NUS1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2570 0 0 {name=l273 lab=UMB}
C {lab_pin.sym} 1060 2630 0 0 {name=l274 lab=US}
C {lab_pin.sym} 1020 2600 0 0 {name=l275 lab=UCP}
C {lab_pin.sym} 1060 2600 0 0 {name=l276 lab=VSS}
C {sym/pfet.sym} 1300 2600 0 0 {name=NUS1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 2570 0 0 {name=l277 lab=US}
C {lab_pin.sym} 1320 2630 0 0 {name=l278 lab=UMB}
C {lab_pin.sym} 1280 2600 0 0 {name=l279 lab=UCN}
C {lab_pin.sym} 1320 2600 0 0 {name=l280 lab=VDD}
C {sym/pfet.sym} 1560 2600 0 0 {name=NUS2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2570 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1580 2630 0 0 {name=l282 lab=UQ}
C {lab_pin.sym} 1540 2600 0 0 {name=l283 lab=US}
C {lab_pin.sym} 1580 2600 0 0 {name=l284 lab=VDD}
C {sym/nfet.sym} 1820 2600 0 0 {name=NUS2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 2570 0 0 {name=l285 lab=UQ}
C {lab_pin.sym} 1840 2630 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 1800 2600 0 0 {name=l287 lab=US}
C {lab_pin.sym} 1840 2600 0 0 {name=l288 lab=VSS}
C {sym/pfet.sym} 0 2800 0 0 {name=NUS3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 20 2830 0 0 {name=l290 lab=USF}
C {lab_pin.sym} -20 2800 0 0 {name=l291 lab=UQ}
C {lab_pin.sym} 20 2800 0 0 {name=l292 lab=VDD}
C {sym/nfet.sym} 260 2800 0 0 {name=NUS3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 2770 0 0 {name=l293 lab=USF}
C {lab_pin.sym} 280 2830 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 240 2800 0 0 {name=l295 lab=UQ}
C {lab_pin.sym} 280 2800 0 0 {name=l296 lab=VSS}
C {sym/nfet.sym} 520 2800 0 0 {name=NUS4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2770 0 0 {name=l297 lab=USF}
C {lab_pin.sym} 540 2830 0 0 {name=l298 lab=US}
C {lab_pin.sym} 500 2800 0 0 {name=l299 lab=UCN}
C {lab_pin.sym} 540 2800 0 0 {name=l300 lab=VSS}
C {sym/pfet.sym} 780 2800 0 0 {name=NUS4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 2770 0 0 {name=l301 lab=US}
C {lab_pin.sym} 800 2830 0 0 {name=l302 lab=USF}
C {lab_pin.sym} 760 2800 0 0 {name=l303 lab=UCP}
C {lab_pin.sym} 800 2800 0 0 {name=l304 lab=VDD}
T {Sampler D: RS on the rising edge of FD11} -20 3105 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 3200 0 0 {name=NDC1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3170 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 20 3230 0 0 {name=l306 lab=DCN}
C {lab_pin.sym} -20 3200 0 0 {name=l307 lab=FD11}
C {lab_pin.sym} 20 3200 0 0 {name=l308 lab=VDD}
T {sized as sampler U} -30 3245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 3200 0 0 {name=NDC1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 3170 0 0 {name=l309 lab=DCN}
C {lab_pin.sym} 280 3230 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 240 3200 0 0 {name=l311 lab=FD11}
C {lab_pin.sym} 280 3200 0 0 {name=l312 lab=VSS}
C {sym/pfet.sym} 520 3200 0 0 {name=NDC2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3170 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 540 3230 0 0 {name=l314 lab=DCP}
C {lab_pin.sym} 500 3200 0 0 {name=l315 lab=DCN}
C {lab_pin.sym} 540 3200 0 0 {name=l316 lab=VDD}
C {sym/nfet.sym} 780 3200 0 0 {name=NDC2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 3170 0 0 {name=l317 lab=DCP}
C {lab_pin.sym} 800 3230 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 760 3200 0 0 {name=l319 lab=DCN}
C {lab_pin.sym} 800 3200 0 0 {name=l320 lab=VSS}
C {sym/nfet.sym} 1040 3200 0 0 {name=NDM1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3170 0 0 {name=l321 lab=RS}
C {lab_pin.sym} 1060 3230 0 0 {name=l322 lab=DM}
C {lab_pin.sym} 1020 3200 0 0 {name=l323 lab=DCN}
C {lab_pin.sym} 1060 3200 0 0 {name=l324 lab=VSS}
C {sym/pfet.sym} 1300 3200 0 0 {name=NDM1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 3170 0 0 {name=l325 lab=DM}
C {lab_pin.sym} 1320 3230 0 0 {name=l326 lab=RS}
C {lab_pin.sym} 1280 3200 0 0 {name=l327 lab=DCP}
C {lab_pin.sym} 1320 3200 0 0 {name=l328 lab=VDD}
C {sym/pfet.sym} 1560 3200 0 0 {name=NDM2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 3170 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 1580 3230 0 0 {name=l330 lab=DMB}
C {lab_pin.sym} 1540 3200 0 0 {name=l331 lab=DM}
C {lab_pin.sym} 1580 3200 0 0 {name=l332 lab=VDD}
C {sym/nfet.sym} 1820 3200 0 0 {name=NDM2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 3170 0 0 {name=l333 lab=DMB}
C {lab_pin.sym} 1840 3230 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 1800 3200 0 0 {name=l335 lab=DM}
C {lab_pin.sym} 1840 3200 0 0 {name=l336 lab=VSS}
C {sym/pfet.sym} 0 3400 0 0 {name=NDM3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 20 3430 0 0 {name=l338 lab=DMF}
C {lab_pin.sym} -20 3400 0 0 {name=l339 lab=DMB}
C {lab_pin.sym} 20 3400 0 0 {name=l340 lab=VDD}
C {sym/nfet.sym} 260 3400 0 0 {name=NDM3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 3370 0 0 {name=l341 lab=DMF}
C {lab_pin.sym} 280 3430 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 240 3400 0 0 {name=l343 lab=DMB}
C {lab_pin.sym} 280 3400 0 0 {name=l344 lab=VSS}
C {sym/nfet.sym} 520 3400 0 0 {name=NDM4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 3370 0 0 {name=l345 lab=DMF}
C {lab_pin.sym} 540 3430 0 0 {name=l346 lab=DM}
C {lab_pin.sym} 500 3400 0 0 {name=l347 lab=DCP}
C {lab_pin.sym} 540 3400 0 0 {name=l348 lab=VSS}
C {sym/pfet.sym} 780 3400 0 0 {name=NDM4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 3370 0 0 {name=l349 lab=DM}
C {lab_pin.sym} 800 3430 0 0 {name=l350 lab=DMF}
C {lab_pin.sym} 760 3400 0 0 {name=l351 lab=DCN}
C {lab_pin.sym} 800 3400 0 0 {name=l352 lab=VDD}
C {sym/nfet.sym} 1040 3400 0 0 {name=NDS1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 3370 0 0 {name=l353 lab=DMB}
C {lab_pin.sym} 1060 3430 0 0 {name=l354 lab=DS}
C {lab_pin.sym} 1020 3400 0 0 {name=l355 lab=DCP}
C {lab_pin.sym} 1060 3400 0 0 {name=l356 lab=VSS}
C {sym/pfet.sym} 1300 3400 0 0 {name=NDS1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 3370 0 0 {name=l357 lab=DS}
C {lab_pin.sym} 1320 3430 0 0 {name=l358 lab=DMB}
C {lab_pin.sym} 1280 3400 0 0 {name=l359 lab=DCN}
C {lab_pin.sym} 1320 3400 0 0 {name=l360 lab=VDD}
C {sym/pfet.sym} 1560 3400 0 0 {name=NDS2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 3370 0 0 {name=l361 lab=VDD}
C {lab_pin.sym} 1580 3430 0 0 {name=l362 lab=DQ}
C {lab_pin.sym} 1540 3400 0 0 {name=l363 lab=DS}
C {lab_pin.sym} 1580 3400 0 0 {name=l364 lab=VDD}
C {sym/nfet.sym} 1820 3400 0 0 {name=NDS2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 3370 0 0 {name=l365 lab=DQ}
C {lab_pin.sym} 1840 3430 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 1800 3400 0 0 {name=l367 lab=DS}
C {lab_pin.sym} 1840 3400 0 0 {name=l368 lab=VSS}
C {sym/pfet.sym} 0 3600 0 0 {name=NDS3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3570 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l370 lab=DSF}
C {lab_pin.sym} -20 3600 0 0 {name=l371 lab=DQ}
C {lab_pin.sym} 20 3600 0 0 {name=l372 lab=VDD}
C {sym/nfet.sym} 260 3600 0 0 {name=NDS3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 3570 0 0 {name=l373 lab=DSF}
C {lab_pin.sym} 280 3630 0 0 {name=l374 lab=VSS}
C {lab_pin.sym} 240 3600 0 0 {name=l375 lab=DQ}
C {lab_pin.sym} 280 3600 0 0 {name=l376 lab=VSS}
C {sym/nfet.sym} 520 3600 0 0 {name=NDS4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 3570 0 0 {name=l377 lab=DSF}
C {lab_pin.sym} 540 3630 0 0 {name=l378 lab=DS}
C {lab_pin.sym} 500 3600 0 0 {name=l379 lab=DCN}
C {lab_pin.sym} 540 3600 0 0 {name=l380 lab=VSS}
C {sym/pfet.sym} 780 3600 0 0 {name=NDS4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 3570 0 0 {name=l381 lab=DS}
C {lab_pin.sym} 800 3630 0 0 {name=l382 lab=DSF}
C {lab_pin.sym} 760 3600 0 0 {name=l383 lab=DCP}
C {lab_pin.sym} 800 3600 0 0 {name=l384 lab=VDD}
T {Output: FLAG high for UP still high or REF still low} -20 3905 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 4000 0 0 {name=NOp0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3970 0 0 {name=l385 lab=VDD}
C {lab_pin.sym} 20 4030 0 0 {name=l386 lab=FX}
C {lab_pin.sym} -20 4000 0 0 {name=l387 lab=UQ}
C {lab_pin.sym} 20 4000 0 0 {name=l388 lab=VDD}
T {NAND of UQ and DQ, either low sets FLAG} -30 4045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 4000 0 0 {name=NOp1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 3970 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 280 4030 0 0 {name=l390 lab=FX}
C {lab_pin.sym} 240 4000 0 0 {name=l391 lab=DQ}
C {lab_pin.sym} 280 4000 0 0 {name=l392 lab=VDD}
C {sym/nfet.sym} 520 4000 0 0 {name=NOn0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3970 0 0 {name=l393 lab=FX}
C {lab_pin.sym} 540 4030 0 0 {name=l394 lab=O_s0}
C {lab_pin.sym} 500 4000 0 0 {name=l395 lab=UQ}
C {lab_pin.sym} 540 4000 0 0 {name=l396 lab=VSS}
C {sym/nfet.sym} 780 4000 0 0 {name=NOn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 3970 0 0 {name=l397 lab=O_s0}
C {lab_pin.sym} 800 4030 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 760 4000 0 0 {name=l399 lab=DQ}
C {lab_pin.sym} 800 4000 0 0 {name=l400 lab=VSS}
C {sym/pfet.sym} 1040 4000 0 0 {name=NOp2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 3970 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 1060 4030 0 0 {name=l402 lab=O_s0}
C {lab_pin.sym} 1020 4000 0 0 {name=l403 lab=DQ}
C {lab_pin.sym} 1060 4000 0 0 {name=l404 lab=VDD}
T {holds O_s0 at VDD while NOn1 is off, so it never floats between two off devices} 1010 4045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 4000 0 0 {name=NOB1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 3970 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 1320 4030 0 0 {name=l406 lab=FXB}
C {lab_pin.sym} 1280 4000 0 0 {name=l407 lab=FX}
C {lab_pin.sym} 1320 4000 0 0 {name=l408 lab=VDD}
C {sym/nfet.sym} 1560 4000 0 0 {name=NOB1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 3970 0 0 {name=l409 lab=FXB}
C {lab_pin.sym} 1580 4030 0 0 {name=l410 lab=VSS}
C {lab_pin.sym} 1540 4000 0 0 {name=l411 lab=FX}
C {lab_pin.sym} 1580 4000 0 0 {name=l412 lab=VSS}
C {sym/pfet.sym} 1820 4000 0 0 {name=NOB2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 3970 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} 1840 4030 0 0 {name=l414 lab=FLAG}
C {lab_pin.sym} 1800 4000 0 0 {name=l415 lab=FXB}
C {lab_pin.sym} 1840 4000 0 0 {name=l416 lab=VDD}
T {2 fins drive the 1 fF controller input and its wire} 1790 4045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 4200 0 0 {name=NOB2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 4170 0 0 {name=l417 lab=FLAG}
C {lab_pin.sym} 20 4230 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} -20 4200 0 0 {name=l419 lab=FXB}
C {lab_pin.sym} 20 4200 0 0 {name=l420 lab=VSS}
