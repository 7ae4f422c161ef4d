v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_pfd: NAND latch phase-frequency detector with delayed reset} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=REF}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=UP}
C {opin.sym} -400 -180 0 0 {name=p7 lab=UPB}
C {opin.sym} -400 -160 0 0 {name=p8 lab=DN}
C {opin.sym} -400 -140 0 0 {name=p9 lab=DNB}
T {Flip-flop U: D tied high, clocked by REF, cleared by RB} -20 -95 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 0 0 0 {name=NU1p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=UN1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=UN4}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sym/pfet.sym} 260 0 0 0 {name=NU1p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=UN1}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=UN2}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sym/nfet.sym} 520 0 0 0 {name=NU1n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=UN1}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=U1_s0}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=UN4}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sym/nfet.sym} 780 0 0 0 {name=NU1n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=U1_s0}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=UN2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sym/pfet.sym} 1040 0 0 0 {name=NU2p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=UN2}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=UN1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {set path} 1010 45 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 0 0 0 {name=NU2p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=UN2}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=REF}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sym/pfet.sym} 1560 0 0 0 {name=NU2p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1580 30 0 0 {name=l26 lab=UN2}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=RB}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {sym/nfet.sym} 1820 0 0 0 {name=NU2n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=UN2}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=U2_s0}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=UN1}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
C {sym/nfet.sym} 0 200 0 0 {name=NU2n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=U2_s0}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=U2_s1}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=REF}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sym/nfet.sym} 260 200 0 0 {name=NU2n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=U2_s1}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=RB}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
C {sym/pfet.sym} 520 200 0 0 {name=NU3p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=UN3}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=UN2}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {sym/pfet.sym} 780 200 0 0 {name=NU3p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=UN3}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=REF}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=VDD}
C {sym/pfet.sym} 1040 200 0 0 {name=NU3p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=UN3}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=UN4}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {sym/nfet.sym} 1300 200 0 0 {name=NU3n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=UN3}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=U3_s0}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=UN2}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=VSS}
C {sym/nfet.sym} 1560 200 0 0 {name=NU3n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=U3_s0}
C {lab_pin.sym} 1580 230 0 0 {name=l58 lab=U3_s1}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=REF}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=VSS}
C {sym/nfet.sym} 1820 200 0 0 {name=NU3n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=U3_s1}
C {lab_pin.sym} 1840 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1800 200 0 0 {name=l63 lab=UN4}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=VSS}
C {sym/pfet.sym} 0 400 0 0 {name=NU4p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=UN4}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=UN3}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 260 400 0 0 {name=NU4p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 430 0 0 {name=l70 lab=UN4}
C {lab_pin.sym} 240 400 0 0 {name=l71 lab=RB}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=VDD}
C {sym/nfet.sym} 520 400 0 0 {name=NU4n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=UN4}
C {lab_pin.sym} 540 430 0 0 {name=l74 lab=U4_s0}
C {lab_pin.sym} 500 400 0 0 {name=l75 lab=UN3}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=VSS}
C {sym/nfet.sym} 780 400 0 0 {name=NU4n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=U4_s0}
C {lab_pin.sym} 800 430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l79 lab=RB}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=VSS}
C {sym/pfet.sym} 1040 400 0 0 {name=NU5p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 430 0 0 {name=l82 lab=UQ}
C {lab_pin.sym} 1020 400 0 0 {name=l83 lab=UN2}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=VDD}
C {sym/pfet.sym} 1300 400 0 0 {name=NU5p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 430 0 0 {name=l86 lab=UQ}
C {lab_pin.sym} 1280 400 0 0 {name=l87 lab=UQB}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=VDD}
C {sym/nfet.sym} 1560 400 0 0 {name=NU5n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=UQ}
C {lab_pin.sym} 1580 430 0 0 {name=l90 lab=U5_s0}
C {lab_pin.sym} 1540 400 0 0 {name=l91 lab=UN2}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=VSS}
C {sym/nfet.sym} 1820 400 0 0 {name=NU5n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=U5_s0}
C {lab_pin.sym} 1840 430 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1800 400 0 0 {name=l95 lab=UQB}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=VSS}
C {sym/pfet.sym} 0 600 0 0 {name=NU6p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=UQB}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=UQ}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
C {sym/pfet.sym} 260 600 0 0 {name=NU6p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 280 630 0 0 {name=l102 lab=UQB}
C {lab_pin.sym} 240 600 0 0 {name=l103 lab=UN3}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=VDD}
C {sym/pfet.sym} 520 600 0 0 {name=NU6p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 540 630 0 0 {name=l106 lab=UQB}
C {lab_pin.sym} 500 600 0 0 {name=l107 lab=RB}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=VDD}
C {sym/nfet.sym} 780 600 0 0 {name=NU6n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 570 0 0 {name=l109 lab=UQB}
C {lab_pin.sym} 800 630 0 0 {name=l110 lab=U6_s0}
C {lab_pin.sym} 760 600 0 0 {name=l111 lab=UQ}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=VSS}
C {sym/nfet.sym} 1040 600 0 0 {name=NU6n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=U6_s0}
C {lab_pin.sym} 1060 630 0 0 {name=l114 lab=U6_s1}
C {lab_pin.sym} 1020 600 0 0 {name=l115 lab=UN3}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=VSS}
C {sym/nfet.sym} 1300 600 0 0 {name=NU6n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=U6_s1}
C {lab_pin.sym} 1320 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l119 lab=RB}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=VSS}
T {Flip-flop D: D tied high, clocked by FB, cleared by RB} -20 705 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 800 0 0 {name=ND1p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l122 lab=DN1}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=DN4}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=VDD}
C {sym/pfet.sym} 260 800 0 0 {name=ND1p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 280 830 0 0 {name=l126 lab=DN1}
C {lab_pin.sym} 240 800 0 0 {name=l127 lab=DN2}
C {lab_pin.sym} 280 800 0 0 {name=l128 lab=VDD}
C {sym/nfet.sym} 520 800 0 0 {name=ND1n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 770 0 0 {name=l129 lab=DN1}
C {lab_pin.sym} 540 830 0 0 {name=l130 lab=D1_s0}
C {lab_pin.sym} 500 800 0 0 {name=l131 lab=DN4}
C {lab_pin.sym} 540 800 0 0 {name=l132 lab=VSS}
C {sym/nfet.sym} 780 800 0 0 {name=ND1n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 770 0 0 {name=l133 lab=D1_s0}
C {lab_pin.sym} 800 830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l135 lab=DN2}
C {lab_pin.sym} 800 800 0 0 {name=l136 lab=VSS}
C {sym/pfet.sym} 1040 800 0 0 {name=ND2p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1060 830 0 0 {name=l138 lab=DN2}
C {lab_pin.sym} 1020 800 0 0 {name=l139 lab=DN1}
C {lab_pin.sym} 1060 800 0 0 {name=l140 lab=VDD}
T {set path} 1010 845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 800 0 0 {name=ND2p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 770 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1320 830 0 0 {name=l142 lab=DN2}
C {lab_pin.sym} 1280 800 0 0 {name=l143 lab=FB}
C {lab_pin.sym} 1320 800 0 0 {name=l144 lab=VDD}
C {sym/pfet.sym} 1560 800 0 0 {name=ND2p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 770 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 830 0 0 {name=l146 lab=DN2}
C {lab_pin.sym} 1540 800 0 0 {name=l147 lab=RB}
C {lab_pin.sym} 1580 800 0 0 {name=l148 lab=VDD}
C {sym/nfet.sym} 1820 800 0 0 {name=ND2n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 770 0 0 {name=l149 lab=DN2}
C {lab_pin.sym} 1840 830 0 0 {name=l150 lab=D2_s0}
C {lab_pin.sym} 1800 800 0 0 {name=l151 lab=DN1}
C {lab_pin.sym} 1840 800 0 0 {name=l152 lab=VSS}
C {sym/nfet.sym} 0 1000 0 0 {name=ND2n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 970 0 0 {name=l153 lab=D2_s0}
C {lab_pin.sym} 20 1030 0 0 {name=l154 lab=D2_s1}
C {lab_pin.sym} -20 1000 0 0 {name=l155 lab=FB}
C {lab_pin.sym} 20 1000 0 0 {name=l156 lab=VSS}
C {sym/nfet.sym} 260 1000 0 0 {name=ND2n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 970 0 0 {name=l157 lab=D2_s1}
C {lab_pin.sym} 280 1030 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l159 lab=RB}
C {lab_pin.sym} 280 1000 0 0 {name=l160 lab=VSS}
C {sym/pfet.sym} 520 1000 0 0 {name=ND3p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 970 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 540 1030 0 0 {name=l162 lab=DN3}
C {lab_pin.sym} 500 1000 0 0 {name=l163 lab=DN2}
C {lab_pin.sym} 540 1000 0 0 {name=l164 lab=VDD}
C {sym/pfet.sym} 780 1000 0 0 {name=ND3p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 970 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 800 1030 0 0 {name=l166 lab=DN3}
C {lab_pin.sym} 760 1000 0 0 {name=l167 lab=FB}
C {lab_pin.sym} 800 1000 0 0 {name=l168 lab=VDD}
C {sym/pfet.sym} 1040 1000 0 0 {name=ND3p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 970 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1060 1030 0 0 {name=l170 lab=DN3}
C {lab_pin.sym} 1020 1000 0 0 {name=l171 lab=DN4}
C {lab_pin.sym} 1060 1000 0 0 {name=l172 lab=VDD}
C {sym/nfet.sym} 1300 1000 0 0 {name=ND3n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 970 0 0 {name=l173 lab=DN3}
C {lab_pin.sym} 1320 1030 0 0 {name=l174 lab=D3_s0}
C {lab_pin.sym} 1280 1000 0 0 {name=l175 lab=DN2}
C {lab_pin.sym} 1320 1000 0 0 {name=l176 lab=VSS}
C {sym/nfet.sym} 1560 1000 0 0 {name=ND3n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 970 0 0 {name=l177 lab=D3_s0}
C {lab_pin.sym} 1580 1030 0 0 {name=l178 lab=D3_s1}
C {lab_pin.sym} 1540 1000 0 0 {name=l179 lab=FB}
C {lab_pin.sym} 1580 1000 0 0 {name=l180 lab=VSS}
C {sym/nfet.sym} 1820 1000 0 0 {name=ND3n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 970 0 0 {name=l181 lab=D3_s1}
C {lab_pin.sym} 1840 1030 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1800 1000 0 0 {name=l183 lab=DN4}
C {lab_pin.sym} 1840 1000 0 0 {name=l184 lab=VSS}
C {sym/pfet.sym} 0 1200 0 0 {name=ND4p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l186 lab=DN4}
C {lab_pin.sym} -20 1200 0 0 {name=l187 lab=DN3}
C {lab_pin.sym} 20 1200 0 0 {name=l188 lab=VDD}
C {sym/pfet.sym} 260 1200 0 0 {name=ND4p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1170 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 280 1230 0 0 {name=l190 lab=DN4}
C {lab_pin.sym} 240 1200 0 0 {name=l191 lab=RB}
C {lab_pin.sym} 280 1200 0 0 {name=l192 lab=VDD}
C {sym/nfet.sym} 520 1200 0 0 {name=ND4n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1170 0 0 {name=l193 lab=DN4}
C {lab_pin.sym} 540 1230 0 0 {name=l194 lab=D4_s0}
C {lab_pin.sym} 500 1200 0 0 {name=l195 lab=DN3}
C {lab_pin.sym} 540 1200 0 0 {name=l196 lab=VSS}
C {sym/nfet.sym} 780 1200 0 0 {name=ND4n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1170 0 0 {name=l197 lab=D4_s0}
C {lab_pin.sym} 800 1230 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 760 1200 0 0 {name=l199 lab=RB}
C {lab_pin.sym} 800 1200 0 0 {name=l200 lab=VSS}
C {sym/pfet.sym} 1040 1200 0 0 {name=ND5p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1170 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l202 lab=DQ}
C {lab_pin.sym} 1020 1200 0 0 {name=l203 lab=DN2}
C {lab_pin.sym} 1060 1200 0 0 {name=l204 lab=VDD}
C {sym/pfet.sym} 1300 1200 0 0 {name=ND5p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1170 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1320 1230 0 0 {name=l206 lab=DQ}
C {lab_pin.sym} 1280 1200 0 0 {name=l207 lab=DQB}
C {lab_pin.sym} 1320 1200 0 0 {name=l208 lab=VDD}
C {sym/nfet.sym} 1560 1200 0 0 {name=ND5n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l209 lab=DQ}
C {lab_pin.sym} 1580 1230 0 0 {name=l210 lab=D5_s0}
C {lab_pin.sym} 1540 1200 0 0 {name=l211 lab=DN2}
C {lab_pin.sym} 1580 1200 0 0 {name=l212 lab=VSS}
C {sym/nfet.sym} 1820 1200 0 0 {name=ND5n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 1170 0 0 {name=l213 lab=D5_s0}
C {lab_pin.sym} 1840 1230 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1800 1200 0 0 {name=l215 lab=DQB}
C {lab_pin.sym} 1840 1200 0 0 {name=l216 lab=VSS}
C {sym/pfet.sym} 0 1400 0 0 {name=ND6p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l218 lab=DQB}
C {lab_pin.sym} -20 1400 0 0 {name=l219 lab=DQ}
C {lab_pin.sym} 20 1400 0 0 {name=l220 lab=VDD}
C {sym/pfet.sym} 260 1400 0 0 {name=ND6p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1370 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 280 1430 0 0 {name=l222 lab=DQB}
C {lab_pin.sym} 240 1400 0 0 {name=l223 lab=DN3}
C {lab_pin.sym} 280 1400 0 0 {name=l224 lab=VDD}
C {sym/pfet.sym} 520 1400 0 0 {name=ND6p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1370 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 540 1430 0 0 {name=l226 lab=DQB}
C {lab_pin.sym} 500 1400 0 0 {name=l227 lab=RB}
C {lab_pin.sym} 540 1400 0 0 {name=l228 lab=VDD}
C {sym/nfet.sym} 780 1400 0 0 {name=ND6n0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1370 0 0 {name=l229 lab=DQB}
C {lab_pin.sym} 800 1430 0 0 {name=l230 lab=D6_s0}
C {lab_pin.sym} 760 1400 0 0 {name=l231 lab=DQ}
C {lab_pin.sym} 800 1400 0 0 {name=l232 lab=VSS}
C {sym/nfet.sym} 1040 1400 0 0 {name=ND6n1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 1370 0 0 {name=l233 lab=D6_s0}
C {lab_pin.sym} 1060 1430 0 0 {name=l234 lab=D6_s1}
C {lab_pin.sym} 1020 1400 0 0 {name=l235 lab=DN3}
C {lab_pin.sym} 1060 1400 0 0 {name=l236 lab=VSS}
C {sym/nfet.sym} 1300 1400 0 0 {name=ND6n2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 1370 0 0 {name=l237 lab=D6_s1}
C {lab_pin.sym} 1320 1430 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l239 lab=RB}
C {lab_pin.sym} 1320 1400 0 0 {name=l240 lab=VSS}
T {Reset: NAND of both outputs, gated by EN} -20 1505 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 1600 0 0 {name=NR0p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l242 lab=RX0}
C {lab_pin.sym} -20 1600 0 0 {name=l243 lab=UQ}
C {lab_pin.sym} 20 1600 0 0 {name=l244 lab=VDD}
T {both set: reset pulse 43 ps at tt, the delay is the latch outputs' load} -30 1645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1600 0 0 {name=NR0p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1570 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 280 1630 0 0 {name=l246 lab=RX0}
C {lab_pin.sym} 240 1600 0 0 {name=l247 lab=DQ}
C {lab_pin.sym} 280 1600 0 0 {name=l248 lab=VDD}
C {sym/nfet.sym} 520 1600 0 0 {name=NR0n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1570 0 0 {name=l249 lab=RX0}
C {lab_pin.sym} 540 1630 0 0 {name=l250 lab=R0_s0}
C {lab_pin.sym} 500 1600 0 0 {name=l251 lab=UQ}
C {lab_pin.sym} 540 1600 0 0 {name=l252 lab=VSS}
C {sym/nfet.sym} 780 1600 0 0 {name=NR0n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1570 0 0 {name=l253 lab=R0_s0}
C {lab_pin.sym} 800 1630 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 760 1600 0 0 {name=l255 lab=DQ}
C {lab_pin.sym} 800 1600 0 0 {name=l256 lab=VSS}
C {sym/pfet.sym} 0 1800 0 0 {name=NR3p0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l274 lab=RX3}
C {lab_pin.sym} -20 1800 0 0 {name=l275 lab=RX0}
C {lab_pin.sym} 20 1800 0 0 {name=l276 lab=VDD}
T {EN low holds reset} -30 1845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1800 0 0 {name=NR3p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1770 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 280 1830 0 0 {name=l278 lab=RX3}
C {lab_pin.sym} 240 1800 0 0 {name=l279 lab=EN}
C {lab_pin.sym} 280 1800 0 0 {name=l280 lab=VDD}
C {sym/nfet.sym} 520 1800 0 0 {name=NR3n0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1770 0 0 {name=l281 lab=RX3}
C {lab_pin.sym} 540 1830 0 0 {name=l282 lab=R3_s0}
C {lab_pin.sym} 500 1800 0 0 {name=l283 lab=RX0}
C {lab_pin.sym} 540 1800 0 0 {name=l284 lab=VSS}
C {sym/nfet.sym} 780 1800 0 0 {name=NR3n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 1770 0 0 {name=l285 lab=R3_s0}
C {lab_pin.sym} 800 1830 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 760 1800 0 0 {name=l287 lab=EN}
C {lab_pin.sym} 800 1800 0 0 {name=l288 lab=VSS}
C {sym/pfet.sym} 1040 1800 0 0 {name=NR4p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 1770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 1060 1830 0 0 {name=l290 lab=RB}
C {lab_pin.sym} 1020 1800 0 0 {name=l291 lab=RX3}
C {lab_pin.sym} 1060 1800 0 0 {name=l292 lab=VDD}
T {drives six gates} 1010 1845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 1800 0 0 {name=NR4n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 1770 0 0 {name=l293 lab=RB}
C {lab_pin.sym} 1320 1830 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=l295 lab=RX3}
C {lab_pin.sym} 1320 1800 0 0 {name=l296 lab=VSS}
T {Outputs UP, UPB: two inverters against a pass gate and one} -20 1905 0 0 0.22 0.22 {}
T {from the latched state UQ, so UP lasts until the reset however short REF is} -30 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2000 0 0 {name=NUAp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1970 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l298 lab=UX}
C {lab_pin.sym} -20 2000 0 0 {name=l299 lab=UQ}
C {lab_pin.sym} 20 2000 0 0 {name=l300 lab=VDD}
C {sym/nfet.sym} 260 2000 0 0 {name=NUAn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1970 0 0 {name=l301 lab=UX}
C {lab_pin.sym} 280 2030 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 240 2000 0 0 {name=l303 lab=UQ}
C {lab_pin.sym} 280 2000 0 0 {name=l304 lab=VSS}
C {sym/pfet.sym} 520 2000 0 0 {name=NUBp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1970 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 540 2030 0 0 {name=l306 lab=UP}
C {lab_pin.sym} 500 2000 0 0 {name=l307 lab=UX}
C {lab_pin.sym} 540 2000 0 0 {name=l308 lab=VDD}
C {sym/nfet.sym} 780 2000 0 0 {name=NUBn model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1970 0 0 {name=l309 lab=UP}
C {lab_pin.sym} 800 2030 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 760 2000 0 0 {name=l311 lab=UX}
C {lab_pin.sym} 800 2000 0 0 {name=l312 lab=VSS}
C {sym/nfet.sym} 1040 2000 0 0 {name=NUTn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1970 0 0 {name=l313 lab=UY}
C {lab_pin.sym} 1060 2030 0 0 {name=l314 lab=UQ}
C {lab_pin.sym} 1020 2000 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1060 2000 0 0 {name=l316 lab=VSS}
T {matches one inverter} 1010 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2000 0 0 {name=NUTp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1970 0 0 {name=l317 lab=UQ}
C {lab_pin.sym} 1320 2030 0 0 {name=l318 lab=UY}
C {lab_pin.sym} 1280 2000 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1320 2000 0 0 {name=l320 lab=VDD}
C {sym/pfet.sym} 1560 2000 0 0 {name=NUCp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 1970 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 1580 2030 0 0 {name=l322 lab=UPB}
C {lab_pin.sym} 1540 2000 0 0 {name=l323 lab=UY}
C {lab_pin.sym} 1580 2000 0 0 {name=l324 lab=VDD}
C {sym/nfet.sym} 1820 2000 0 0 {name=NUCn model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 1970 0 0 {name=l325 lab=UPB}
C {lab_pin.sym} 1840 2030 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 1800 2000 0 0 {name=l327 lab=UY}
C {lab_pin.sym} 1840 2000 0 0 {name=l328 lab=VSS}
T {Outputs DN, DNB: two inverters against a pass gate and one} -20 2105 0 0 0.22 0.22 {}
T {from DQ, so DN lasts until the reset after FB falls} -30 2245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 2200 0 0 {name=NDAp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l330 lab=DX}
C {lab_pin.sym} -20 2200 0 0 {name=l331 lab=DQ}
C {lab_pin.sym} 20 2200 0 0 {name=l332 lab=VDD}
C {sym/nfet.sym} 260 2200 0 0 {name=NDAn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2170 0 0 {name=l333 lab=DX}
C {lab_pin.sym} 280 2230 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 240 2200 0 0 {name=l335 lab=DQ}
C {lab_pin.sym} 280 2200 0 0 {name=l336 lab=VSS}
C {sym/pfet.sym} 520 2200 0 0 {name=NDBp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 2170 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 540 2230 0 0 {name=l338 lab=DN}
C {lab_pin.sym} 500 2200 0 0 {name=l339 lab=DX}
C {lab_pin.sym} 540 2200 0 0 {name=l340 lab=VDD}
C {sym/nfet.sym} 780 2200 0 0 {name=NDBn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2170 0 0 {name=l341 lab=DN}
C {lab_pin.sym} 800 2230 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 760 2200 0 0 {name=l343 lab=DX}
C {lab_pin.sym} 800 2200 0 0 {name=l344 lab=VSS}
C {sym/nfet.sym} 1040 2200 0 0 {name=NDTn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2170 0 0 {name=l345 lab=DY}
C {lab_pin.sym} 1060 2230 0 0 {name=l346 lab=DQ}
C {lab_pin.sym} 1020 2200 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 1060 2200 0 0 {name=l348 lab=VSS}
T {matches one inverter} 1010 2245 0 0 0.15 0.15 {}
T {2-fin pull-down: DN ends 1.6 ps after UPB at tt, against the PMOS source-node charge} 490 2245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2200 0 0 {name=NDTp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 2170 0 0 {name=l349 lab=DQ}
C {lab_pin.sym} 1320 2230 0 0 {name=l350 lab=DY}
C {lab_pin.sym} 1280 2200 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1320 2200 0 0 {name=l352 lab=VDD}
C {sym/pfet.sym} 1560 2200 0 0 {name=NDCp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1580 2170 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 1580 2230 0 0 {name=l354 lab=DNB}
C {lab_pin.sym} 1540 2200 0 0 {name=l355 lab=DY}
C {lab_pin.sym} 1580 2200 0 0 {name=l356 lab=VDD}
C {sym/nfet.sym} 1820 2200 0 0 {name=NDCn model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1840 2170 0 0 {name=l357 lab=DNB}
C {lab_pin.sym} 1840 2230 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 1800 2200 0 0 {name=l359 lab=DY}
C {lab_pin.sym} 1840 2200 0 0 {name=l360 lab=VSS}
