v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=EN}
C {iopin.sym} -800 -640 0 0 {name=p4 lab=VGM}
C {ipin.sym} -800 -620 0 0 {name=p5 lab=B0}
C {ipin.sym} -800 -600 0 0 {name=p6 lab=B1}
C {ipin.sym} -800 -580 0 0 {name=p7 lab=B2}
C {ipin.sym} -800 -560 0 0 {name=p8 lab=B3}
C {opin.sym} -800 -540 0 0 {name=p9 lab=PH0}
C {opin.sym} -800 -520 0 0 {name=p10 lab=PH90}
C {opin.sym} -800 -500 0 0 {name=p11 lab=PH180}
C {opin.sym} -800 -480 0 0 {name=p12 lab=PH270}
T {Control and enable} 0 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {enable buffer: EN stays a light input while ENB and ENI drive the latch rail switches} 70 -310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -180 0 0 {name=N2 model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=VSS}
C {sym/pfet.sym} 400 -300 0 0 {name=N3 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=ENI}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sym/nfet.sym} 400 -180 0 0 {name=N4 model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=ENI}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=VSS}
C {sym/pfet.sym} 800 -300 0 0 {name=N5 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=B0}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=SW0}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=VDD}
T {2 fins, static: code 0 switches every capacitor in, so band 0 is the slowest} 870 -310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 -180 0 0 {name=N6 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 -210 0 0 {name=l21 lab=SW0}
C {lab_pin.sym} 780 -180 0 0 {name=l22 lab=B0}
C {lab_pin.sym} 820 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -180 0 0 {name=l24 lab=VSS}
C {sym/pfet.sym} 1100 -300 0 0 {name=N7 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1120 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 1120 -270 0 0 {name=l27 lab=SW1}
C {lab_pin.sym} 1120 -300 0 0 {name=l28 lab=VDD}
C {sym/nfet.sym} 1100 -180 0 0 {name=N8 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1120 -210 0 0 {name=l29 lab=SW1}
C {lab_pin.sym} 1080 -180 0 0 {name=l30 lab=B1}
C {lab_pin.sym} 1120 -150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -180 0 0 {name=l32 lab=VSS}
C {sym/pfet.sym} 1400 -300 0 0 {name=N9 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1420 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l34 lab=B2}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 lab=SW2}
C {lab_pin.sym} 1420 -300 0 0 {name=l36 lab=VDD}
C {sym/nfet.sym} 1400 -180 0 0 {name=N10 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1420 -210 0 0 {name=l37 lab=SW2}
C {lab_pin.sym} 1380 -180 0 0 {name=l38 lab=B2}
C {lab_pin.sym} 1420 -150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 -180 0 0 {name=l40 lab=VSS}
C {sym/pfet.sym} 1700 -300 0 0 {name=N11 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1720 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l42 lab=B3}
C {lab_pin.sym} 1720 -270 0 0 {name=l43 lab=SW3}
C {lab_pin.sym} 1720 -300 0 0 {name=l44 lab=VDD}
C {sym/nfet.sym} 1700 -180 0 0 {name=N12 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1720 -210 0 0 {name=l45 lab=SW3}
C {lab_pin.sym} 1680 -180 0 0 {name=l46 lab=B3}
C {lab_pin.sym} 1720 -150 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 -180 0 0 {name=l48 lab=VSS}
C {sym/nfet.sym} 800 100 0 0 {name=N16 model=nmos_lvt l=40n nfin=640}
C {lab_pin.sym} 820 70 0 0 {name=l61 lab=LN}
C {lab_pin.sym} 780 100 0 0 {name=l62 lab=ENI}
C {lab_pin.sym} 820 130 0 0 {name=l63 lab=VGM}
C {lab_pin.sym} 820 100 0 0 {name=l64 lab=VSS}
T {latch rail switches at four times the latch devices, so the latch keeps its strength} 870 90 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 100 0 0 {name=N86 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1620 70 0 0 {name=l421 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l422 lab=ENI}
C {lab_pin.sym} 1620 130 0 0 {name=l423 lab=LN}
C {lab_pin.sym} 1620 100 0 0 {name=l424 lab=VDD}
T {EN low: LN held high, so no latch rail floats; 1 fin against the leakage of the latch devices} 1670 90 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 250 0 0 {name=N87 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1620 220 0 0 {name=l425 lab=LP}
C {lab_pin.sym} 1580 250 0 0 {name=l426 lab=ENB}
C {lab_pin.sym} 1620 280 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 1620 250 0 0 {name=l428 lab=VSS}
T {LP held low, 1 fin} 1670 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 100 0 0 {name=N17 model=pmos_lvt l=40n nfin=800}
C {lab_pin.sym} 1220 70 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1220 130 0 0 {name=l67 lab=LP}
C {lab_pin.sym} 1220 100 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 0 350 0 0 {name=N18 model=pmos_lvt l=40n nfin=240}
C {lab_pin.sym} 20 320 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l70 lab=ENI}
C {lab_pin.sym} 20 380 0 0 {name=l71 lab=PH0}
C {lab_pin.sym} 20 350 0 0 {name=l72 lab=VDD}
T {EN low: latches off and PH0 pulled high over its 160-fin pull-down, so the ring stops in (1,1),(0,0),(1,1),(0,0) with no current; a quarter of this did not stop it} 70 340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 350 0 0 {name=N19 model=pmos_lvt l=40n nfin=240}
C {lab_pin.sym} 420 320 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 420 380 0 0 {name=l75 lab=PH180}
C {lab_pin.sym} 420 350 0 0 {name=l76 lab=VDD}
T {dummies, always off: the same drain load on every phase output} 470 340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 350 0 0 {name=N20 model=pmos_lvt l=40n nfin=240}
C {lab_pin.sym} 820 320 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 780 350 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 820 380 0 0 {name=l79 lab=PH90}
C {lab_pin.sym} 820 350 0 0 {name=l80 lab=VDD}
C {sym/pfet.sym} 1200 350 0 0 {name=N21 model=pmos_lvt l=40n nfin=240}
C {lab_pin.sym} 1220 320 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 350 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 380 0 0 {name=l83 lab=PH270}
C {lab_pin.sym} 1220 350 0 0 {name=l84 lab=VDD}
T {Stage 0: inputs crossed to close the ring} 0 580 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 700 0 0 {name=N22 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 670 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l86 lab=S3N}
C {lab_pin.sym} 20 730 0 0 {name=l87 lab=PH180}
C {lab_pin.sym} 20 700 0 0 {name=l88 lab=VDD}
T {main inverter, 1.25 times the NMOS for equal edges; 200 and 160 fins set the ring at 1.6 mW at 4 GHz at tt, whose current goes mostly to the latch fight} 70 690 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 820 0 0 {name=N23 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 790 0 0 {name=l89 lab=PH180}
C {lab_pin.sym} -20 820 0 0 {name=l90 lab=S3N}
C {lab_pin.sym} 20 850 0 0 {name=l91 lab=VGM}
C {lab_pin.sym} 20 820 0 0 {name=l92 lab=VSS}
T {source on the starved rail VGM} 70 810 0 0 0.2 0.2 {}
C {sym/pfet.sym} 500 700 0 0 {name=N24 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 670 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 480 700 0 0 {name=l94 lab=S3P}
C {lab_pin.sym} 520 730 0 0 {name=l95 lab=PH0}
C {lab_pin.sym} 520 700 0 0 {name=l96 lab=VDD}
C {sym/nfet.sym} 500 820 0 0 {name=N25 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 790 0 0 {name=l97 lab=PH0}
C {lab_pin.sym} 480 820 0 0 {name=l98 lab=S3P}
C {lab_pin.sym} 520 850 0 0 {name=l99 lab=VGM}
C {lab_pin.sym} 520 820 0 0 {name=l100 lab=VSS}
C {sym/pfet.sym} 0 1020 0 0 {name=N26 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 990 0 0 {name=l101 lab=LP}
C {lab_pin.sym} -20 1020 0 0 {name=l102 lab=PH180}
C {lab_pin.sym} 20 1050 0 0 {name=l103 lab=PH0}
C {lab_pin.sym} 20 1020 0 0 {name=l104 lab=VDD}
T {latch equal to the main inverter: at 0.75 the equal-output state stays stable at ss, 125 C} 70 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1140 0 0 {name=N27 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 1110 0 0 {name=l105 lab=PH0}
C {lab_pin.sym} -20 1140 0 0 {name=l106 lab=PH180}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=LN}
C {lab_pin.sym} 20 1140 0 0 {name=l108 lab=VSS}
C {sym/pfet.sym} 500 1020 0 0 {name=N28 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 990 0 0 {name=l109 lab=LP}
C {lab_pin.sym} 480 1020 0 0 {name=l110 lab=PH0}
C {lab_pin.sym} 520 1050 0 0 {name=l111 lab=PH180}
C {lab_pin.sym} 520 1020 0 0 {name=l112 lab=VDD}
C {sym/nfet.sym} 500 1140 0 0 {name=N29 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 1110 0 0 {name=l113 lab=PH180}
C {lab_pin.sym} 480 1140 0 0 {name=l114 lab=PH0}
C {lab_pin.sym} 520 1170 0 0 {name=l115 lab=LN}
C {lab_pin.sym} 520 1140 0 0 {name=l116 lab=VSS}
C {sym/cap.sym} 1000 700 0 0 {name=C1 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 1000 670 0 0 {name=l117 lab=PH0}
C {lab_pin.sym} 1000 730 0 0 {name=l118 lab=VSS}
T {fixed load, 27.5 fF: band 15 reaches 4.3 GHz at the top of the window at ss, 125 C, 0.665 V} 1070 690 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 900 0 0 {name=C2 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 1200 870 0 0 {name=l119 lab=PH0}
C {lab_pin.sym} 1200 930 0 0 {name=l120 lab=PH0_C0}
T {band bank of 11.5, 24.5, 51.3 and 107.5 fF: 2.13, 4.46 and 9.35 times the unit, above binary, give steps of about 13% from band 7 up at ss, where a binary bank puts 16% at the top} 1270 890 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1060 0 0 {name=N30 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1220 1030 0 0 {name=l121 lab=PH0_C0}
C {lab_pin.sym} 1180 1060 0 0 {name=l122 lab=SW0}
C {lab_pin.sym} 1220 1090 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 1060 0 0 {name=l124 lab=VSS}
T {0.76 fin a fF at minimum length, so R on times C stays 7 ps against stage delays of 20 ps or more} 1270 1050 0 0 0.2 0.2 {}
C {sym/cap.sym} 1400 900 0 0 {name=C3 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 1400 870 0 0 {name=l125 lab=PH0}
C {lab_pin.sym} 1400 930 0 0 {name=l126 lab=PH0_C1}
C {sym/nfet.sym} 1400 1060 0 0 {name=N31 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 1420 1030 0 0 {name=l127 lab=PH0_C1}
C {lab_pin.sym} 1380 1060 0 0 {name=l128 lab=SW1}
C {lab_pin.sym} 1420 1090 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1420 1060 0 0 {name=l130 lab=VSS}
C {sym/cap.sym} 1600 900 0 0 {name=C4 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 1600 870 0 0 {name=l131 lab=PH0}
C {lab_pin.sym} 1600 930 0 0 {name=l132 lab=PH0_C2}
C {sym/nfet.sym} 1600 1060 0 0 {name=N32 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 1620 1030 0 0 {name=l133 lab=PH0_C2}
C {lab_pin.sym} 1580 1060 0 0 {name=l134 lab=SW2}
C {lab_pin.sym} 1620 1090 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1060 0 0 {name=l136 lab=VSS}
C {sym/cap.sym} 1800 900 0 0 {name=C5 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 1800 870 0 0 {name=l137 lab=PH0}
C {lab_pin.sym} 1800 930 0 0 {name=l138 lab=PH0_C3}
C {sym/nfet.sym} 1800 1060 0 0 {name=N33 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 1820 1030 0 0 {name=l139 lab=PH0_C3}
C {lab_pin.sym} 1780 1060 0 0 {name=l140 lab=SW3}
C {lab_pin.sym} 1820 1090 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1820 1060 0 0 {name=l142 lab=VSS}
C {sym/cap.sym} 2100 700 0 0 {name=C6 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 2100 670 0 0 {name=l143 lab=PH180}
C {lab_pin.sym} 2100 730 0 0 {name=l144 lab=VSS}
C {sym/cap.sym} 2300 900 0 0 {name=C7 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 2300 870 0 0 {name=l145 lab=PH180}
C {lab_pin.sym} 2300 930 0 0 {name=l146 lab=PH180_C0}
C {sym/nfet.sym} 2300 1060 0 0 {name=N34 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2320 1030 0 0 {name=l147 lab=PH180_C0}
C {lab_pin.sym} 2280 1060 0 0 {name=l148 lab=SW0}
C {lab_pin.sym} 2320 1090 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 2320 1060 0 0 {name=l150 lab=VSS}
C {sym/cap.sym} 2500 900 0 0 {name=C8 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 2500 870 0 0 {name=l151 lab=PH180}
C {lab_pin.sym} 2500 930 0 0 {name=l152 lab=PH180_C1}
C {sym/nfet.sym} 2500 1060 0 0 {name=N35 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 2520 1030 0 0 {name=l153 lab=PH180_C1}
C {lab_pin.sym} 2480 1060 0 0 {name=l154 lab=SW1}
C {lab_pin.sym} 2520 1090 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2520 1060 0 0 {name=l156 lab=VSS}
C {sym/cap.sym} 2700 900 0 0 {name=C9 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 2700 870 0 0 {name=l157 lab=PH180}
C {lab_pin.sym} 2700 930 0 0 {name=l158 lab=PH180_C2}
C {sym/nfet.sym} 2700 1060 0 0 {name=N36 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 2720 1030 0 0 {name=l159 lab=PH180_C2}
C {lab_pin.sym} 2680 1060 0 0 {name=l160 lab=SW2}
C {lab_pin.sym} 2720 1090 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 2720 1060 0 0 {name=l162 lab=VSS}
C {sym/cap.sym} 2900 900 0 0 {name=C10 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 2900 870 0 0 {name=l163 lab=PH180}
C {lab_pin.sym} 2900 930 0 0 {name=l164 lab=PH180_C3}
C {sym/nfet.sym} 2900 1060 0 0 {name=N37 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 2920 1030 0 0 {name=l165 lab=PH180_C3}
C {lab_pin.sym} 2880 1060 0 0 {name=l166 lab=SW3}
C {lab_pin.sym} 2920 1090 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2920 1060 0 0 {name=l168 lab=VSS}
T {Stage 1, sized as stage 0} 0 1480 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 1600 0 0 {name=N38 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l170 lab=PH0}
C {lab_pin.sym} 20 1630 0 0 {name=l171 lab=S1N}
C {lab_pin.sym} 20 1600 0 0 {name=l172 lab=VDD}
C {sym/nfet.sym} 0 1720 0 0 {name=N39 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 1690 0 0 {name=l173 lab=S1N}
C {lab_pin.sym} -20 1720 0 0 {name=l174 lab=PH0}
C {lab_pin.sym} 20 1750 0 0 {name=l175 lab=VGM}
C {lab_pin.sym} 20 1720 0 0 {name=l176 lab=VSS}
C {sym/pfet.sym} 500 1600 0 0 {name=N40 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 1570 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l178 lab=PH180}
C {lab_pin.sym} 520 1630 0 0 {name=l179 lab=S1P}
C {lab_pin.sym} 520 1600 0 0 {name=l180 lab=VDD}
C {sym/nfet.sym} 500 1720 0 0 {name=N41 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 1690 0 0 {name=l181 lab=S1P}
C {lab_pin.sym} 480 1720 0 0 {name=l182 lab=PH180}
C {lab_pin.sym} 520 1750 0 0 {name=l183 lab=VGM}
C {lab_pin.sym} 520 1720 0 0 {name=l184 lab=VSS}
C {sym/pfet.sym} 0 1920 0 0 {name=N42 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 1890 0 0 {name=l185 lab=LP}
C {lab_pin.sym} -20 1920 0 0 {name=l186 lab=S1N}
C {lab_pin.sym} 20 1950 0 0 {name=l187 lab=S1P}
C {lab_pin.sym} 20 1920 0 0 {name=l188 lab=VDD}
C {sym/nfet.sym} 0 2040 0 0 {name=N43 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 2010 0 0 {name=l189 lab=S1P}
C {lab_pin.sym} -20 2040 0 0 {name=l190 lab=S1N}
C {lab_pin.sym} 20 2070 0 0 {name=l191 lab=LN}
C {lab_pin.sym} 20 2040 0 0 {name=l192 lab=VSS}
C {sym/pfet.sym} 500 1920 0 0 {name=N44 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 1890 0 0 {name=l193 lab=LP}
C {lab_pin.sym} 480 1920 0 0 {name=l194 lab=S1P}
C {lab_pin.sym} 520 1950 0 0 {name=l195 lab=S1N}
C {lab_pin.sym} 520 1920 0 0 {name=l196 lab=VDD}
C {sym/nfet.sym} 500 2040 0 0 {name=N45 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 2010 0 0 {name=l197 lab=S1N}
C {lab_pin.sym} 480 2040 0 0 {name=l198 lab=S1P}
C {lab_pin.sym} 520 2070 0 0 {name=l199 lab=LN}
C {lab_pin.sym} 520 2040 0 0 {name=l200 lab=VSS}
C {sym/cap.sym} 1000 1600 0 0 {name=C11 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 1000 1570 0 0 {name=l201 lab=S1P}
C {lab_pin.sym} 1000 1630 0 0 {name=l202 lab=VSS}
C {sym/cap.sym} 1200 1800 0 0 {name=C12 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 1200 1770 0 0 {name=l203 lab=S1P}
C {lab_pin.sym} 1200 1830 0 0 {name=l204 lab=S1P_C0}
C {sym/nfet.sym} 1200 1960 0 0 {name=N46 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1220 1930 0 0 {name=l205 lab=S1P_C0}
C {lab_pin.sym} 1180 1960 0 0 {name=l206 lab=SW0}
C {lab_pin.sym} 1220 1990 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 1960 0 0 {name=l208 lab=VSS}
C {sym/cap.sym} 1400 1800 0 0 {name=C13 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 1400 1770 0 0 {name=l209 lab=S1P}
C {lab_pin.sym} 1400 1830 0 0 {name=l210 lab=S1P_C1}
C {sym/nfet.sym} 1400 1960 0 0 {name=N47 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 1420 1930 0 0 {name=l211 lab=S1P_C1}
C {lab_pin.sym} 1380 1960 0 0 {name=l212 lab=SW1}
C {lab_pin.sym} 1420 1990 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1420 1960 0 0 {name=l214 lab=VSS}
C {sym/cap.sym} 1600 1800 0 0 {name=C14 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 1600 1770 0 0 {name=l215 lab=S1P}
C {lab_pin.sym} 1600 1830 0 0 {name=l216 lab=S1P_C2}
C {sym/nfet.sym} 1600 1960 0 0 {name=N48 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 1620 1930 0 0 {name=l217 lab=S1P_C2}
C {lab_pin.sym} 1580 1960 0 0 {name=l218 lab=SW2}
C {lab_pin.sym} 1620 1990 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1620 1960 0 0 {name=l220 lab=VSS}
C {sym/cap.sym} 1800 1800 0 0 {name=C15 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 1800 1770 0 0 {name=l221 lab=S1P}
C {lab_pin.sym} 1800 1830 0 0 {name=l222 lab=S1P_C3}
C {sym/nfet.sym} 1800 1960 0 0 {name=N49 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 1820 1930 0 0 {name=l223 lab=S1P_C3}
C {lab_pin.sym} 1780 1960 0 0 {name=l224 lab=SW3}
C {lab_pin.sym} 1820 1990 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1820 1960 0 0 {name=l226 lab=VSS}
C {sym/cap.sym} 2100 1600 0 0 {name=C16 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 2100 1570 0 0 {name=l227 lab=S1N}
C {lab_pin.sym} 2100 1630 0 0 {name=l228 lab=VSS}
C {sym/cap.sym} 2300 1800 0 0 {name=C17 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 2300 1770 0 0 {name=l229 lab=S1N}
C {lab_pin.sym} 2300 1830 0 0 {name=l230 lab=S1N_C0}
C {sym/nfet.sym} 2300 1960 0 0 {name=N50 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2320 1930 0 0 {name=l231 lab=S1N_C0}
C {lab_pin.sym} 2280 1960 0 0 {name=l232 lab=SW0}
C {lab_pin.sym} 2320 1990 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 2320 1960 0 0 {name=l234 lab=VSS}
C {sym/cap.sym} 2500 1800 0 0 {name=C18 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 2500 1770 0 0 {name=l235 lab=S1N}
C {lab_pin.sym} 2500 1830 0 0 {name=l236 lab=S1N_C1}
C {sym/nfet.sym} 2500 1960 0 0 {name=N51 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 2520 1930 0 0 {name=l237 lab=S1N_C1}
C {lab_pin.sym} 2480 1960 0 0 {name=l238 lab=SW1}
C {lab_pin.sym} 2520 1990 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2520 1960 0 0 {name=l240 lab=VSS}
C {sym/cap.sym} 2700 1800 0 0 {name=C19 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 2700 1770 0 0 {name=l241 lab=S1N}
C {lab_pin.sym} 2700 1830 0 0 {name=l242 lab=S1N_C2}
C {sym/nfet.sym} 2700 1960 0 0 {name=N52 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 2720 1930 0 0 {name=l243 lab=S1N_C2}
C {lab_pin.sym} 2680 1960 0 0 {name=l244 lab=SW2}
C {lab_pin.sym} 2720 1990 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 2720 1960 0 0 {name=l246 lab=VSS}
C {sym/cap.sym} 2900 1800 0 0 {name=C20 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 2900 1770 0 0 {name=l247 lab=S1N}
C {lab_pin.sym} 2900 1830 0 0 {name=l248 lab=S1N_C3}
C {sym/nfet.sym} 2900 1960 0 0 {name=N53 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 2920 1930 0 0 {name=l249 lab=S1N_C3}
C {lab_pin.sym} 2880 1960 0 0 {name=l250 lab=SW3}
C {lab_pin.sym} 2920 1990 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 2920 1960 0 0 {name=l252 lab=VSS}
T {Stage 2, sized as stage 0} 0 2380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 2500 0 0 {name=N54 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 2470 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} -20 2500 0 0 {name=l254 lab=S1P}
C {lab_pin.sym} 20 2530 0 0 {name=l255 lab=PH270}
C {lab_pin.sym} 20 2500 0 0 {name=l256 lab=VDD}
C {sym/nfet.sym} 0 2620 0 0 {name=N55 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 2590 0 0 {name=l257 lab=PH270}
C {lab_pin.sym} -20 2620 0 0 {name=l258 lab=S1P}
C {lab_pin.sym} 20 2650 0 0 {name=l259 lab=VGM}
C {lab_pin.sym} 20 2620 0 0 {name=l260 lab=VSS}
C {sym/pfet.sym} 500 2500 0 0 {name=N56 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 2470 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 480 2500 0 0 {name=l262 lab=S1N}
C {lab_pin.sym} 520 2530 0 0 {name=l263 lab=PH90}
C {lab_pin.sym} 520 2500 0 0 {name=l264 lab=VDD}
C {sym/nfet.sym} 500 2620 0 0 {name=N57 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 2590 0 0 {name=l265 lab=PH90}
C {lab_pin.sym} 480 2620 0 0 {name=l266 lab=S1N}
C {lab_pin.sym} 520 2650 0 0 {name=l267 lab=VGM}
C {lab_pin.sym} 520 2620 0 0 {name=l268 lab=VSS}
C {sym/pfet.sym} 0 2820 0 0 {name=N58 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 2790 0 0 {name=l269 lab=LP}
C {lab_pin.sym} -20 2820 0 0 {name=l270 lab=PH270}
C {lab_pin.sym} 20 2850 0 0 {name=l271 lab=PH90}
C {lab_pin.sym} 20 2820 0 0 {name=l272 lab=VDD}
C {sym/nfet.sym} 0 2940 0 0 {name=N59 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 2910 0 0 {name=l273 lab=PH90}
C {lab_pin.sym} -20 2940 0 0 {name=l274 lab=PH270}
C {lab_pin.sym} 20 2970 0 0 {name=l275 lab=LN}
C {lab_pin.sym} 20 2940 0 0 {name=l276 lab=VSS}
C {sym/pfet.sym} 500 2820 0 0 {name=N60 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 2790 0 0 {name=l277 lab=LP}
C {lab_pin.sym} 480 2820 0 0 {name=l278 lab=PH90}
C {lab_pin.sym} 520 2850 0 0 {name=l279 lab=PH270}
C {lab_pin.sym} 520 2820 0 0 {name=l280 lab=VDD}
C {sym/nfet.sym} 500 2940 0 0 {name=N61 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 2910 0 0 {name=l281 lab=PH270}
C {lab_pin.sym} 480 2940 0 0 {name=l282 lab=PH90}
C {lab_pin.sym} 520 2970 0 0 {name=l283 lab=LN}
C {lab_pin.sym} 520 2940 0 0 {name=l284 lab=VSS}
C {sym/cap.sym} 1000 2500 0 0 {name=C21 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 1000 2470 0 0 {name=l285 lab=PH90}
C {lab_pin.sym} 1000 2530 0 0 {name=l286 lab=VSS}
C {sym/cap.sym} 1200 2700 0 0 {name=C22 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 1200 2670 0 0 {name=l287 lab=PH90}
C {lab_pin.sym} 1200 2730 0 0 {name=l288 lab=PH90_C0}
C {sym/nfet.sym} 1200 2860 0 0 {name=N62 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1220 2830 0 0 {name=l289 lab=PH90_C0}
C {lab_pin.sym} 1180 2860 0 0 {name=l290 lab=SW0}
C {lab_pin.sym} 1220 2890 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 1220 2860 0 0 {name=l292 lab=VSS}
C {sym/cap.sym} 1400 2700 0 0 {name=C23 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 1400 2670 0 0 {name=l293 lab=PH90}
C {lab_pin.sym} 1400 2730 0 0 {name=l294 lab=PH90_C1}
C {sym/nfet.sym} 1400 2860 0 0 {name=N63 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 1420 2830 0 0 {name=l295 lab=PH90_C1}
C {lab_pin.sym} 1380 2860 0 0 {name=l296 lab=SW1}
C {lab_pin.sym} 1420 2890 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 1420 2860 0 0 {name=l298 lab=VSS}
C {sym/cap.sym} 1600 2700 0 0 {name=C24 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 1600 2670 0 0 {name=l299 lab=PH90}
C {lab_pin.sym} 1600 2730 0 0 {name=l300 lab=PH90_C2}
C {sym/nfet.sym} 1600 2860 0 0 {name=N64 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 1620 2830 0 0 {name=l301 lab=PH90_C2}
C {lab_pin.sym} 1580 2860 0 0 {name=l302 lab=SW2}
C {lab_pin.sym} 1620 2890 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1620 2860 0 0 {name=l304 lab=VSS}
C {sym/cap.sym} 1800 2700 0 0 {name=C25 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 1800 2670 0 0 {name=l305 lab=PH90}
C {lab_pin.sym} 1800 2730 0 0 {name=l306 lab=PH90_C3}
C {sym/nfet.sym} 1800 2860 0 0 {name=N65 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 1820 2830 0 0 {name=l307 lab=PH90_C3}
C {lab_pin.sym} 1780 2860 0 0 {name=l308 lab=SW3}
C {lab_pin.sym} 1820 2890 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1820 2860 0 0 {name=l310 lab=VSS}
C {sym/cap.sym} 2100 2500 0 0 {name=C26 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 2100 2470 0 0 {name=l311 lab=PH270}
C {lab_pin.sym} 2100 2530 0 0 {name=l312 lab=VSS}
C {sym/cap.sym} 2300 2700 0 0 {name=C27 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 2300 2670 0 0 {name=l313 lab=PH270}
C {lab_pin.sym} 2300 2730 0 0 {name=l314 lab=PH270_C0}
C {sym/nfet.sym} 2300 2860 0 0 {name=N66 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2320 2830 0 0 {name=l315 lab=PH270_C0}
C {lab_pin.sym} 2280 2860 0 0 {name=l316 lab=SW0}
C {lab_pin.sym} 2320 2890 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2320 2860 0 0 {name=l318 lab=VSS}
C {sym/cap.sym} 2500 2700 0 0 {name=C28 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 2500 2670 0 0 {name=l319 lab=PH270}
C {lab_pin.sym} 2500 2730 0 0 {name=l320 lab=PH270_C1}
C {sym/nfet.sym} 2500 2860 0 0 {name=N67 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 2520 2830 0 0 {name=l321 lab=PH270_C1}
C {lab_pin.sym} 2480 2860 0 0 {name=l322 lab=SW1}
C {lab_pin.sym} 2520 2890 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 2520 2860 0 0 {name=l324 lab=VSS}
C {sym/cap.sym} 2700 2700 0 0 {name=C29 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 2700 2670 0 0 {name=l325 lab=PH270}
C {lab_pin.sym} 2700 2730 0 0 {name=l326 lab=PH270_C2}
C {sym/nfet.sym} 2700 2860 0 0 {name=N68 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 2720 2830 0 0 {name=l327 lab=PH270_C2}
C {lab_pin.sym} 2680 2860 0 0 {name=l328 lab=SW2}
C {lab_pin.sym} 2720 2890 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 2720 2860 0 0 {name=l330 lab=VSS}
C {sym/cap.sym} 2900 2700 0 0 {name=C30 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 2900 2670 0 0 {name=l331 lab=PH270}
C {lab_pin.sym} 2900 2730 0 0 {name=l332 lab=PH270_C3}
C {sym/nfet.sym} 2900 2860 0 0 {name=N69 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 2920 2830 0 0 {name=l333 lab=PH270_C3}
C {lab_pin.sym} 2880 2860 0 0 {name=l334 lab=SW3}
C {lab_pin.sym} 2920 2890 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 2920 2860 0 0 {name=l336 lab=VSS}
T {Stage 3, sized as stage 0} 0 3280 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 3400 0 0 {name=N70 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 3370 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} -20 3400 0 0 {name=l338 lab=PH90}
C {lab_pin.sym} 20 3430 0 0 {name=l339 lab=S3N}
C {lab_pin.sym} 20 3400 0 0 {name=l340 lab=VDD}
C {sym/nfet.sym} 0 3520 0 0 {name=N71 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 3490 0 0 {name=l341 lab=S3N}
C {lab_pin.sym} -20 3520 0 0 {name=l342 lab=PH90}
C {lab_pin.sym} 20 3550 0 0 {name=l343 lab=VGM}
C {lab_pin.sym} 20 3520 0 0 {name=l344 lab=VSS}
C {sym/pfet.sym} 500 3400 0 0 {name=N72 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 3370 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 480 3400 0 0 {name=l346 lab=PH270}
C {lab_pin.sym} 520 3430 0 0 {name=l347 lab=S3P}
C {lab_pin.sym} 520 3400 0 0 {name=l348 lab=VDD}
C {sym/nfet.sym} 500 3520 0 0 {name=N73 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 3490 0 0 {name=l349 lab=S3P}
C {lab_pin.sym} 480 3520 0 0 {name=l350 lab=PH270}
C {lab_pin.sym} 520 3550 0 0 {name=l351 lab=VGM}
C {lab_pin.sym} 520 3520 0 0 {name=l352 lab=VSS}
C {sym/pfet.sym} 0 3720 0 0 {name=N74 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 20 3690 0 0 {name=l353 lab=LP}
C {lab_pin.sym} -20 3720 0 0 {name=l354 lab=S3N}
C {lab_pin.sym} 20 3750 0 0 {name=l355 lab=S3P}
C {lab_pin.sym} 20 3720 0 0 {name=l356 lab=VDD}
C {sym/nfet.sym} 0 3840 0 0 {name=N75 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 3810 0 0 {name=l357 lab=S3P}
C {lab_pin.sym} -20 3840 0 0 {name=l358 lab=S3N}
C {lab_pin.sym} 20 3870 0 0 {name=l359 lab=LN}
C {lab_pin.sym} 20 3840 0 0 {name=l360 lab=VSS}
C {sym/pfet.sym} 500 3720 0 0 {name=N76 model=pmos_lvt l=40n nfin=200}
C {lab_pin.sym} 520 3690 0 0 {name=l361 lab=LP}
C {lab_pin.sym} 480 3720 0 0 {name=l362 lab=S3P}
C {lab_pin.sym} 520 3750 0 0 {name=l363 lab=S3N}
C {lab_pin.sym} 520 3720 0 0 {name=l364 lab=VDD}
C {sym/nfet.sym} 500 3840 0 0 {name=N77 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 520 3810 0 0 {name=l365 lab=S3N}
C {lab_pin.sym} 480 3840 0 0 {name=l366 lab=S3P}
C {lab_pin.sym} 520 3870 0 0 {name=l367 lab=LN}
C {lab_pin.sym} 520 3840 0 0 {name=l368 lab=VSS}
C {sym/cap.sym} 1000 3400 0 0 {name=C31 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 1000 3370 0 0 {name=l369 lab=S3P}
C {lab_pin.sym} 1000 3430 0 0 {name=l370 lab=VSS}
C {sym/cap.sym} 1200 3600 0 0 {name=C32 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 1200 3570 0 0 {name=l371 lab=S3P}
C {lab_pin.sym} 1200 3630 0 0 {name=l372 lab=S3P_C0}
C {sym/nfet.sym} 1200 3760 0 0 {name=N78 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1220 3730 0 0 {name=l373 lab=S3P_C0}
C {lab_pin.sym} 1180 3760 0 0 {name=l374 lab=SW0}
C {lab_pin.sym} 1220 3790 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1220 3760 0 0 {name=l376 lab=VSS}
C {sym/cap.sym} 1400 3600 0 0 {name=C33 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 1400 3570 0 0 {name=l377 lab=S3P}
C {lab_pin.sym} 1400 3630 0 0 {name=l378 lab=S3P_C1}
C {sym/nfet.sym} 1400 3760 0 0 {name=N79 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 1420 3730 0 0 {name=l379 lab=S3P_C1}
C {lab_pin.sym} 1380 3760 0 0 {name=l380 lab=SW1}
C {lab_pin.sym} 1420 3790 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 1420 3760 0 0 {name=l382 lab=VSS}
C {sym/cap.sym} 1600 3600 0 0 {name=C34 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 1600 3570 0 0 {name=l383 lab=S3P}
C {lab_pin.sym} 1600 3630 0 0 {name=l384 lab=S3P_C2}
C {sym/nfet.sym} 1600 3760 0 0 {name=N80 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 1620 3730 0 0 {name=l385 lab=S3P_C2}
C {lab_pin.sym} 1580 3760 0 0 {name=l386 lab=SW2}
C {lab_pin.sym} 1620 3790 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 1620 3760 0 0 {name=l388 lab=VSS}
C {sym/cap.sym} 1800 3600 0 0 {name=C35 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 1800 3570 0 0 {name=l389 lab=S3P}
C {lab_pin.sym} 1800 3630 0 0 {name=l390 lab=S3P_C3}
C {sym/nfet.sym} 1800 3760 0 0 {name=N81 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 1820 3730 0 0 {name=l391 lab=S3P_C3}
C {lab_pin.sym} 1780 3760 0 0 {name=l392 lab=SW3}
C {lab_pin.sym} 1820 3790 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 1820 3760 0 0 {name=l394 lab=VSS}
C {sym/cap.sym} 2100 3400 0 0 {name=C36 value="\{27.5f*cap_scale\}"}
C {lab_pin.sym} 2100 3370 0 0 {name=l395 lab=S3N}
C {lab_pin.sym} 2100 3430 0 0 {name=l396 lab=VSS}
C {sym/cap.sym} 2300 3600 0 0 {name=C37 value="\{11.5f*cap_scale\}"}
C {lab_pin.sym} 2300 3570 0 0 {name=l397 lab=S3N}
C {lab_pin.sym} 2300 3630 0 0 {name=l398 lab=S3N_C0}
C {sym/nfet.sym} 2300 3760 0 0 {name=N82 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2320 3730 0 0 {name=l399 lab=S3N_C0}
C {lab_pin.sym} 2280 3760 0 0 {name=l400 lab=SW0}
C {lab_pin.sym} 2320 3790 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 2320 3760 0 0 {name=l402 lab=VSS}
C {sym/cap.sym} 2500 3600 0 0 {name=C38 value="\{24.5f*cap_scale\}"}
C {lab_pin.sym} 2500 3570 0 0 {name=l403 lab=S3N}
C {lab_pin.sym} 2500 3630 0 0 {name=l404 lab=S3N_C1}
C {sym/nfet.sym} 2500 3760 0 0 {name=N83 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 2520 3730 0 0 {name=l405 lab=S3N_C1}
C {lab_pin.sym} 2480 3760 0 0 {name=l406 lab=SW1}
C {lab_pin.sym} 2520 3790 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 2520 3760 0 0 {name=l408 lab=VSS}
C {sym/cap.sym} 2700 3600 0 0 {name=C39 value="\{51.3f*cap_scale\}"}
C {lab_pin.sym} 2700 3570 0 0 {name=l409 lab=S3N}
C {lab_pin.sym} 2700 3630 0 0 {name=l410 lab=S3N_C2}
C {sym/nfet.sym} 2700 3760 0 0 {name=N84 model=nmos_lvt l=20n nfin=39}
C {lab_pin.sym} 2720 3730 0 0 {name=l411 lab=S3N_C2}
C {lab_pin.sym} 2680 3760 0 0 {name=l412 lab=SW2}
C {lab_pin.sym} 2720 3790 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 2720 3760 0 0 {name=l414 lab=VSS}
C {sym/cap.sym} 2900 3600 0 0 {name=C40 value="\{107.5f*cap_scale\}"}
C {lab_pin.sym} 2900 3570 0 0 {name=l415 lab=S3N}
C {lab_pin.sym} 2900 3630 0 0 {name=l416 lab=S3N_C3}
C {sym/nfet.sym} 2900 3760 0 0 {name=N85 model=nmos_lvt l=20n nfin=81}
C {lab_pin.sym} 2920 3730 0 0 {name=l417 lab=S3N_C3}
C {lab_pin.sym} 2880 3760 0 0 {name=l418 lab=SW3}
C {lab_pin.sym} 2920 3790 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 2920 3760 0 0 {name=l420 lab=VSS}
T {Band bank plate holders} 3400 580 0 0 0.3 0.3 {}
T {A plate whose switch is off is held at VDD by a 1-fin PMOS on the same SW line. Left floating, it drifted over 30 ns after the ring started and moved the frequency by 700 ppm, which the loop took for a phase error.} 3400 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3400 800 0 0 {name=NPH0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 770 0 0 {name=lh0 lab=VDD}
C {lab_pin.sym} 3380 800 0 0 {name=lh1 lab=SW0}
C {lab_pin.sym} 3420 830 0 0 {name=lh2 lab=PH0_C0}
C {lab_pin.sym} 3420 800 0 0 {name=lh3 lab=VDD}
T {1 fin: holds the plate within a nanosecond, far below the ring period in load} 3470 790 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3700 800 0 0 {name=NPH1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 770 0 0 {name=lh4 lab=VDD}
C {lab_pin.sym} 3680 800 0 0 {name=lh5 lab=SW1}
C {lab_pin.sym} 3720 830 0 0 {name=lh6 lab=PH0_C1}
C {lab_pin.sym} 3720 800 0 0 {name=lh7 lab=VDD}
C {sym/pfet.sym} 4000 800 0 0 {name=NPH2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 770 0 0 {name=lh8 lab=VDD}
C {lab_pin.sym} 3980 800 0 0 {name=lh9 lab=SW2}
C {lab_pin.sym} 4020 830 0 0 {name=lh10 lab=PH0_C2}
C {lab_pin.sym} 4020 800 0 0 {name=lh11 lab=VDD}
C {sym/pfet.sym} 4300 800 0 0 {name=NPH3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 770 0 0 {name=lh12 lab=VDD}
C {lab_pin.sym} 4280 800 0 0 {name=lh13 lab=SW3}
C {lab_pin.sym} 4320 830 0 0 {name=lh14 lab=PH0_C3}
C {lab_pin.sym} 4320 800 0 0 {name=lh15 lab=VDD}
C {sym/pfet.sym} 3400 1050 0 0 {name=NPH4 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 1020 0 0 {name=lh16 lab=VDD}
C {lab_pin.sym} 3380 1050 0 0 {name=lh17 lab=SW0}
C {lab_pin.sym} 3420 1080 0 0 {name=lh18 lab=PH180_C0}
C {lab_pin.sym} 3420 1050 0 0 {name=lh19 lab=VDD}
C {sym/pfet.sym} 3700 1050 0 0 {name=NPH5 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 1020 0 0 {name=lh20 lab=VDD}
C {lab_pin.sym} 3680 1050 0 0 {name=lh21 lab=SW1}
C {lab_pin.sym} 3720 1080 0 0 {name=lh22 lab=PH180_C1}
C {lab_pin.sym} 3720 1050 0 0 {name=lh23 lab=VDD}
C {sym/pfet.sym} 4000 1050 0 0 {name=NPH6 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 1020 0 0 {name=lh24 lab=VDD}
C {lab_pin.sym} 3980 1050 0 0 {name=lh25 lab=SW2}
C {lab_pin.sym} 4020 1080 0 0 {name=lh26 lab=PH180_C2}
C {lab_pin.sym} 4020 1050 0 0 {name=lh27 lab=VDD}
C {sym/pfet.sym} 4300 1050 0 0 {name=NPH7 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 1020 0 0 {name=lh28 lab=VDD}
C {lab_pin.sym} 4280 1050 0 0 {name=lh29 lab=SW3}
C {lab_pin.sym} 4320 1080 0 0 {name=lh30 lab=PH180_C3}
C {lab_pin.sym} 4320 1050 0 0 {name=lh31 lab=VDD}
C {sym/pfet.sym} 3400 1300 0 0 {name=NPH8 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 1270 0 0 {name=lh32 lab=VDD}
C {lab_pin.sym} 3380 1300 0 0 {name=lh33 lab=SW0}
C {lab_pin.sym} 3420 1330 0 0 {name=lh34 lab=PH90_C0}
C {lab_pin.sym} 3420 1300 0 0 {name=lh35 lab=VDD}
C {sym/pfet.sym} 3700 1300 0 0 {name=NPH9 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 1270 0 0 {name=lh36 lab=VDD}
C {lab_pin.sym} 3680 1300 0 0 {name=lh37 lab=SW1}
C {lab_pin.sym} 3720 1330 0 0 {name=lh38 lab=PH90_C1}
C {lab_pin.sym} 3720 1300 0 0 {name=lh39 lab=VDD}
C {sym/pfet.sym} 4000 1300 0 0 {name=NPH10 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 1270 0 0 {name=lh40 lab=VDD}
C {lab_pin.sym} 3980 1300 0 0 {name=lh41 lab=SW2}
C {lab_pin.sym} 4020 1330 0 0 {name=lh42 lab=PH90_C2}
C {lab_pin.sym} 4020 1300 0 0 {name=lh43 lab=VDD}
C {sym/pfet.sym} 4300 1300 0 0 {name=NPH11 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 1270 0 0 {name=lh44 lab=VDD}
C {lab_pin.sym} 4280 1300 0 0 {name=lh45 lab=SW3}
C {lab_pin.sym} 4320 1330 0 0 {name=lh46 lab=PH90_C3}
C {lab_pin.sym} 4320 1300 0 0 {name=lh47 lab=VDD}
C {sym/pfet.sym} 3400 1550 0 0 {name=NPH12 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 1520 0 0 {name=lh48 lab=VDD}
C {lab_pin.sym} 3380 1550 0 0 {name=lh49 lab=SW0}
C {lab_pin.sym} 3420 1580 0 0 {name=lh50 lab=PH270_C0}
C {lab_pin.sym} 3420 1550 0 0 {name=lh51 lab=VDD}
C {sym/pfet.sym} 3700 1550 0 0 {name=NPH13 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 1520 0 0 {name=lh52 lab=VDD}
C {lab_pin.sym} 3680 1550 0 0 {name=lh53 lab=SW1}
C {lab_pin.sym} 3720 1580 0 0 {name=lh54 lab=PH270_C1}
C {lab_pin.sym} 3720 1550 0 0 {name=lh55 lab=VDD}
C {sym/pfet.sym} 4000 1550 0 0 {name=NPH14 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 1520 0 0 {name=lh56 lab=VDD}
C {lab_pin.sym} 3980 1550 0 0 {name=lh57 lab=SW2}
C {lab_pin.sym} 4020 1580 0 0 {name=lh58 lab=PH270_C2}
C {lab_pin.sym} 4020 1550 0 0 {name=lh59 lab=VDD}
C {sym/pfet.sym} 4300 1550 0 0 {name=NPH15 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 1520 0 0 {name=lh60 lab=VDD}
C {lab_pin.sym} 4280 1550 0 0 {name=lh61 lab=SW3}
C {lab_pin.sym} 4320 1580 0 0 {name=lh62 lab=PH270_C3}
C {lab_pin.sym} 4320 1550 0 0 {name=lh63 lab=VDD}
C {sym/pfet.sym} 3400 1800 0 0 {name=NPH16 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 1770 0 0 {name=lh64 lab=VDD}
C {lab_pin.sym} 3380 1800 0 0 {name=lh65 lab=SW0}
C {lab_pin.sym} 3420 1830 0 0 {name=lh66 lab=S1N_C0}
C {lab_pin.sym} 3420 1800 0 0 {name=lh67 lab=VDD}
C {sym/pfet.sym} 3700 1800 0 0 {name=NPH17 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 1770 0 0 {name=lh68 lab=VDD}
C {lab_pin.sym} 3680 1800 0 0 {name=lh69 lab=SW1}
C {lab_pin.sym} 3720 1830 0 0 {name=lh70 lab=S1N_C1}
C {lab_pin.sym} 3720 1800 0 0 {name=lh71 lab=VDD}
C {sym/pfet.sym} 4000 1800 0 0 {name=NPH18 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 1770 0 0 {name=lh72 lab=VDD}
C {lab_pin.sym} 3980 1800 0 0 {name=lh73 lab=SW2}
C {lab_pin.sym} 4020 1830 0 0 {name=lh74 lab=S1N_C2}
C {lab_pin.sym} 4020 1800 0 0 {name=lh75 lab=VDD}
C {sym/pfet.sym} 4300 1800 0 0 {name=NPH19 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 1770 0 0 {name=lh76 lab=VDD}
C {lab_pin.sym} 4280 1800 0 0 {name=lh77 lab=SW3}
C {lab_pin.sym} 4320 1830 0 0 {name=lh78 lab=S1N_C3}
C {lab_pin.sym} 4320 1800 0 0 {name=lh79 lab=VDD}
C {sym/pfet.sym} 3400 2050 0 0 {name=NPH20 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 2020 0 0 {name=lh80 lab=VDD}
C {lab_pin.sym} 3380 2050 0 0 {name=lh81 lab=SW0}
C {lab_pin.sym} 3420 2080 0 0 {name=lh82 lab=S1P_C0}
C {lab_pin.sym} 3420 2050 0 0 {name=lh83 lab=VDD}
C {sym/pfet.sym} 3700 2050 0 0 {name=NPH21 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 2020 0 0 {name=lh84 lab=VDD}
C {lab_pin.sym} 3680 2050 0 0 {name=lh85 lab=SW1}
C {lab_pin.sym} 3720 2080 0 0 {name=lh86 lab=S1P_C1}
C {lab_pin.sym} 3720 2050 0 0 {name=lh87 lab=VDD}
C {sym/pfet.sym} 4000 2050 0 0 {name=NPH22 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 2020 0 0 {name=lh88 lab=VDD}
C {lab_pin.sym} 3980 2050 0 0 {name=lh89 lab=SW2}
C {lab_pin.sym} 4020 2080 0 0 {name=lh90 lab=S1P_C2}
C {lab_pin.sym} 4020 2050 0 0 {name=lh91 lab=VDD}
C {sym/pfet.sym} 4300 2050 0 0 {name=NPH23 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 2020 0 0 {name=lh92 lab=VDD}
C {lab_pin.sym} 4280 2050 0 0 {name=lh93 lab=SW3}
C {lab_pin.sym} 4320 2080 0 0 {name=lh94 lab=S1P_C3}
C {lab_pin.sym} 4320 2050 0 0 {name=lh95 lab=VDD}
C {sym/pfet.sym} 3400 2300 0 0 {name=NPH24 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 2270 0 0 {name=lh96 lab=VDD}
C {lab_pin.sym} 3380 2300 0 0 {name=lh97 lab=SW0}
C {lab_pin.sym} 3420 2330 0 0 {name=lh98 lab=S3N_C0}
C {lab_pin.sym} 3420 2300 0 0 {name=lh99 lab=VDD}
C {sym/pfet.sym} 3700 2300 0 0 {name=NPH25 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 2270 0 0 {name=lh100 lab=VDD}
C {lab_pin.sym} 3680 2300 0 0 {name=lh101 lab=SW1}
C {lab_pin.sym} 3720 2330 0 0 {name=lh102 lab=S3N_C1}
C {lab_pin.sym} 3720 2300 0 0 {name=lh103 lab=VDD}
C {sym/pfet.sym} 4000 2300 0 0 {name=NPH26 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 2270 0 0 {name=lh104 lab=VDD}
C {lab_pin.sym} 3980 2300 0 0 {name=lh105 lab=SW2}
C {lab_pin.sym} 4020 2330 0 0 {name=lh106 lab=S3N_C2}
C {lab_pin.sym} 4020 2300 0 0 {name=lh107 lab=VDD}
C {sym/pfet.sym} 4300 2300 0 0 {name=NPH27 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 2270 0 0 {name=lh108 lab=VDD}
C {lab_pin.sym} 4280 2300 0 0 {name=lh109 lab=SW3}
C {lab_pin.sym} 4320 2330 0 0 {name=lh110 lab=S3N_C3}
C {lab_pin.sym} 4320 2300 0 0 {name=lh111 lab=VDD}
C {sym/pfet.sym} 3400 2550 0 0 {name=NPH28 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3420 2520 0 0 {name=lh112 lab=VDD}
C {lab_pin.sym} 3380 2550 0 0 {name=lh113 lab=SW0}
C {lab_pin.sym} 3420 2580 0 0 {name=lh114 lab=S3P_C0}
C {lab_pin.sym} 3420 2550 0 0 {name=lh115 lab=VDD}
C {sym/pfet.sym} 3700 2550 0 0 {name=NPH29 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 3720 2520 0 0 {name=lh116 lab=VDD}
C {lab_pin.sym} 3680 2550 0 0 {name=lh117 lab=SW1}
C {lab_pin.sym} 3720 2580 0 0 {name=lh118 lab=S3P_C1}
C {lab_pin.sym} 3720 2550 0 0 {name=lh119 lab=VDD}
C {sym/pfet.sym} 4000 2550 0 0 {name=NPH30 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4020 2520 0 0 {name=lh120 lab=VDD}
C {lab_pin.sym} 3980 2550 0 0 {name=lh121 lab=SW2}
C {lab_pin.sym} 4020 2580 0 0 {name=lh122 lab=S3P_C2}
C {lab_pin.sym} 4020 2550 0 0 {name=lh123 lab=VDD}
C {sym/pfet.sym} 4300 2550 0 0 {name=NPH31 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4320 2520 0 0 {name=lh124 lab=VDD}
C {lab_pin.sym} 4280 2550 0 0 {name=lh125 lab=SW3}
C {lab_pin.sym} 4320 2580 0 0 {name=lh126 lab=S3P_C3}
C {lab_pin.sym} 4320 2550 0 0 {name=lh127 lab=VDD}
