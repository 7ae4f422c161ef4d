v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=EN}
C {ipin.sym} -800 -640 0 0 {name=p4 lab=BYP}
C {ipin.sym} -800 -620 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -800 -600 0 0 {name=p6 lab=VGM}
T {Ring tail: a slow part filtered below 100 kHz and a fast resistor-set V-to-I, both sinking from VGM} 0 -1900 0 0 0.3 0.3 {}
T {The slow part sets the frequency at VDD/2 and takes nothing from VCTRL. Its noise above the filter corner is that of RF and NT alone.} 0 -1860 0 0 0.2 0.2 {}
T {The fast part copies (VCTRL - Vgs)/RV into VGM at 1:4 with no filter, so the loop sees all of the ring's gain. NV1's own 1/gm is kept near RV, so its current rises faster than linearly with VCTRL and cancels the ring's compression, which holds the slope at VDD/2 +- 50 mV within 3% of the trim's secant at tt, ss and ff.} 0 -1830 0 0 0.2 0.2 {}
T {Both parts stay on with EN low, so CF is charged before EN rises and the V-to-I's nodes do not move at the EN edge: switching NV1's drain and source there kicked VCTRL by 4.4 mV. The stopped ring draws no current from VGM.} 0 -1800 0 0 0.2 0.2 {}
T {Reference: threshold difference over RR, 10 uA at tt} 0 -1700 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -1600 0 0 {name=NR1 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 20 -1630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -1600 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -1570 0 0 {name=l3 lab=NA}
C {lab_pin.sym} 20 -1600 0 0 {name=l4 lab=VDD}
T {reference mirror, equal to NR2} 70 -1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -1600 0 0 {name=NR2 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 420 -1630 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -1600 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 -1570 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 420 -1600 0 0 {name=l8 lab=VDD}
T {mirror diode, 32 fins at 500n for low flicker noise} 470 -1610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 -1600 0 0 {name=NR3 model=nmos_rvt l=100n nfin=20}
C {lab_pin.sym} 820 -1630 0 0 {name=l9 lab=NA}
C {lab_pin.sym} 780 -1600 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 820 -1570 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -1600 0 0 {name=l12 lab=VSS}
T {rvt diode, 20 against 16 fins as in the bias cell} 870 -1610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -1600 0 0 {name=NR4 model=nmos_slvt l=100n nfin=5}
C {lab_pin.sym} 1220 -1630 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 1180 -1600 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 1220 -1570 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1220 -1600 0 0 {name=l16 lab=VSS}
T {slvt at 5 fins against 20: the threshold step less a PTAT term, so the slow current falls by about a fifth from -40 to 125 C and offsets NV1's rise} 1270 -1610 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 -1600 0 0 {name=RR value="\{7.6k*res_scale\}"}
C {lab_pin.sym} 1600 -1630 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 1600 -1570 0 0 {name=l18 lab=VSS}
T {sets 10 uA at tt, 25 C} 1640 -1560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 -1600 0 0 {name=NR5 model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 2020 -1630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1980 -1600 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2020 -1570 0 0 {name=l21 lab=SU}
C {lab_pin.sym} 2020 -1600 0 0 {name=l22 lab=VDD}
T {start-up pull-up, under 0.5 uA} 2070 -1610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 -1600 0 0 {name=NR6 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 -1630 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 2380 -1600 0 0 {name=l24 lab=NA}
C {lab_pin.sym} 2420 -1570 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2420 -1600 0 0 {name=l26 lab=VSS}
T {start-up sense on NA} 2470 -1610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 -1600 0 0 {name=NR7 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2820 -1630 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 2780 -1600 0 0 {name=l28 lab=SU}
C {lab_pin.sym} 2820 -1570 0 0 {name=l29 lab=NA}
C {lab_pin.sym} 2820 -1600 0 0 {name=l30 lab=VSS}
T {kick: PB down, NA up while SU is high} 2870 -1610 0 0 0.2 0.2 {}
C {sym/cap.sym} 3200 -1600 0 0 {name=CPB value="\{0.5p*cap_scale\}"}
C {lab_pin.sym} 3200 -1630 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 3200 -1570 0 0 {name=l201 lab=PB}
T {0.5 pF on the mirror gate: with PB at gate capacitance alone the reference's loop switched faster than the time step at 0.4 V of a supply ramp (ff and ss, -40 C)} 3240 -1560 0 0 0.2 0.2 {}
T {Slow part: mirror, filter with its bypass, and NT} 0 -1400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -1300 0 0 {name=NS1 model=pmos_lvt l=500n nfin=312}
C {lab_pin.sym} 20 -1330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 -1300 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 20 -1270 0 0 {name=l33 lab=ND}
C {lab_pin.sym} 20 -1300 0 0 {name=l34 lab=VDD}
T {312 fins: 9.75 times the reference (82 uA at tt), so the bypassed filter charges CF to its DC value in about 0.4 us: 52 fins left 3.3% of the slow current at cycle 1024} 70 -1310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -1300 0 0 {name=NS2 model=nmos_lvt l=40n nfin=60}
C {lab_pin.sym} 420 -1330 0 0 {name=l35 lab=ND}
C {lab_pin.sym} 380 -1300 0 0 {name=l36 lab=ND}
C {lab_pin.sym} 420 -1270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 -1300 0 0 {name=l38 lab=VSS}
T {diode, 60 fins at the current density of NT (900 fins, 1:15)} 470 -1310 0 0 0.2 0.2 {}
C {sym/res.sym} 800 -1300 0 0 {name=RF value="\{25k*res_scale\}"}
C {lab_pin.sym} 800 -1330 0 0 {name=l39 lab=ND}
C {lab_pin.sym} 800 -1270 0 0 {name=l40 lab=NG}
T {with CF a corner of 64 kHz, 100 kHz at R and C times 0.8; its noise on NG stays under 2 nV/rtHz at 1 MHz} 840 -1260 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 -1300 0 0 {name=CF value="\{100p*cap_scale\}"}
C {lab_pin.sym} 1200 -1330 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 1200 -1270 0 0 {name=l42 lab=VSS}
T {filter capacitor, returned to VSS beside NT} 1240 -1260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 -1300 0 0 {name=NF1 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1620 -1330 0 0 {name=l43 lab=ND}
C {lab_pin.sym} 1580 -1300 0 0 {name=l44 lab=BYP}
C {lab_pin.sym} 1620 -1270 0 0 {name=l45 lab=NG}
C {lab_pin.sym} 1620 -1300 0 0 {name=l46 lab=VSS}
T {bypass while BYP is high: slvt at 16 fins, because lvt at 4 fins was near RF at ss, 125 C, where NG at 0.27 V leaves the PMOS off and the NMOS weak} 1670 -1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 -1300 0 0 {name=NF2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2020 -1330 0 0 {name=l47 lab=NG}
C {lab_pin.sym} 1980 -1300 0 0 {name=l48 lab=BYPB}
C {lab_pin.sym} 2020 -1270 0 0 {name=l49 lab=ND}
C {lab_pin.sym} 2020 -1300 0 0 {name=l50 lab=VDD}
T {PMOS half of the same switch} 2070 -1310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 -1300 0 0 {name=NF3 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2420 -1330 0 0 {name=l51 lab=ND}
C {lab_pin.sym} 2380 -1300 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 2420 -1270 0 0 {name=l53 lab=NG}
C {lab_pin.sym} 2420 -1300 0 0 {name=l54 lab=VSS}
T {bypass while EN is low, in parallel, so no series node floats} 2470 -1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 -1300 0 0 {name=NF4 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 2820 -1330 0 0 {name=l55 lab=NG}
C {lab_pin.sym} 2780 -1300 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 2820 -1270 0 0 {name=l57 lab=ND}
C {lab_pin.sym} 2820 -1300 0 0 {name=l58 lab=VDD}
T {PMOS half of the EN switch} 2870 -1310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 -1300 0 0 {name=NT model=nmos_lvt l=40n nfin=900}
C {lab_pin.sym} 3220 -1330 0 0 {name=l59 lab=VGM}
C {lab_pin.sym} 3180 -1300 0 0 {name=l60 lab=NG}
C {lab_pin.sym} 3220 -1270 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 3220 -1300 0 0 {name=l62 lab=VSS}
T {slow tail, 900 fins, about 1.23 mA at tt: with the fast part it puts 4 GHz at ss at 0.42 V in band 15 and band 0 at 0.2 V at ff at 1.83 GHz; saturated with VGM at 0.19 V at ss, 125 C} 3270 -1310 0 0 0.2 0.2 {}
T {Fast part: (VCTRL - Vgs)/RV, copied 1:4 into VGM} 0 -1100 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 -1000 0 0 {name=NV1 model=nmos_slvt l=200n nfin=200}
C {lab_pin.sym} 20 -1030 0 0 {name=l63 lab=PV}
C {lab_pin.sym} -20 -1000 0 0 {name=l64 lab=VCTRL}
C {lab_pin.sym} 20 -970 0 0 {name=l65 lab=XS}
C {lab_pin.sym} 20 -1000 0 0 {name=l66 lab=VSS}
T {slvt, 200 fins at 200n: 1/gm near RV at VDD/2, so the slope error against the secant is under 3% at tt, ss and ff (512 fins at 40n left 8.1% at tt and 12.6% at ss); the gate area is twice that of 512 fins at 40n, for flicker noise; it still conducts at 0.2 V at ss, -40 C} 70 -1010 0 0 0.2 0.2 {}
C {sym/res.sym} 400 -1000 0 0 {name=RV value="\{240*res_scale\}"}
C {lab_pin.sym} 400 -1030 0 0 {name=l67 lab=XS}
C {lab_pin.sym} 400 -970 0 0 {name=l68 lab=VSS}
T {with NV1's 1/gm, sets about 7 mA/V on the tail at VDD/2 through the 1:4 copy, for a half-window reach above the band step at ss} 440 -960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -1000 0 0 {name=NV3 model=pmos_slvt l=40n nfin=384}
C {lab_pin.sym} 1220 -1030 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l70 lab=PV}
C {lab_pin.sym} 1220 -970 0 0 {name=l71 lab=PV}
C {lab_pin.sym} 1220 -1000 0 0 {name=l72 lab=VDD}
T {diode: slvt at 384 fins keeps 0.14 V across NV1 at the top of the window at ss, so the slope there stays within 10% of VDD/2} 1270 -1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -1000 0 0 {name=NV4 model=pmos_slvt l=40n nfin=384}
C {lab_pin.sym} 1620 -1030 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1580 -1000 0 0 {name=l74 lab=PV}
C {lab_pin.sym} 1620 -970 0 0 {name=l75 lab=NN}
C {lab_pin.sym} 1620 -1000 0 0 {name=l76 lab=VDD}
T {copy, 1:1} 1670 -1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -1000 0 0 {name=NV5 model=nmos_lvt l=40n nfin=160}
C {lab_pin.sym} 2020 -1030 0 0 {name=l77 lab=NN}
C {lab_pin.sym} 1980 -1000 0 0 {name=l78 lab=NN}
C {lab_pin.sym} 2020 -970 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 -1000 0 0 {name=l80 lab=VSS}
T {diode, 1:4 to NV6} 2070 -1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 -1000 0 0 {name=NV6 model=nmos_lvt l=40n nfin=640}
C {lab_pin.sym} 2420 -1030 0 0 {name=l81 lab=VGM}
C {lab_pin.sym} 2380 -1000 0 0 {name=l82 lab=NN}
C {lab_pin.sym} 2420 -970 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2420 -1000 0 0 {name=l84 lab=VSS}
T {fast tail, 640 fins: under 2 uA a fin, saturated with VGM at 0.19 V} 2470 -1010 0 0 0.2 0.2 {}
T {Enable} 0 -800 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -700 0 0 {name=NE1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -730 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 20 -670 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 20 -700 0 0 {name=l88 lab=VDD}
T {drives the EN bypass} 70 -710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -700 0 0 {name=NE2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 420 -730 0 0 {name=l89 lab=ENB}
C {lab_pin.sym} 380 -700 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 420 -670 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 -700 0 0 {name=l92 lab=VSS}
C {sym/pfet.sym} 800 -700 0 0 {name=NE3 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 -730 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l94 lab=BYP}
C {lab_pin.sym} 820 -670 0 0 {name=l95 lab=BYPB}
C {lab_pin.sym} 820 -700 0 0 {name=l96 lab=VDD}
T {BYP complement for NF2} 870 -710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -700 0 0 {name=NE4 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1220 -730 0 0 {name=l97 lab=BYPB}
C {lab_pin.sym} 1180 -700 0 0 {name=l98 lab=BYP}
C {lab_pin.sym} 1220 -670 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -700 0 0 {name=l100 lab=VSS}
