v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pll_cp: source-switched charge pump, 5-bit trim, dummy branch} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=UP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=UPB}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=DN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=DNB}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=T0}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=T1}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=T2}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=T3}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=T4}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=IBN}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=VCTRL}
T {Bias: IBN into a long degenerated diode, copied 8 times into the UP reference (NDIO) and the DN reference (NNDIO), 32 units each} -20 -455 0 0 0.22 0.22 {}
T {Sigma of the code-9 current against the preset step, 20 mV for one fin over sqrt(nfin): 3.2% at tt and 2.6% at ss over 32 fixed seeds. With IBN on a 40-fin diode shared by UP and DN it was 4.9% at tt, 65% of the variance in NDIO, NCPY and NNDIO; the chain now holds a quarter and the bit sources half.} -20 -420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -200 0 0 {name=NRDI model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 20 -230 0 0 {name=l578 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l579 lab=DSI}
C {lab_pin.sym} -20 -200 0 0 {name=l580 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l581 lab=VDD}
T {replica of NRC at an eighth of its current, 10 mV} -30 -155 0 0 0.15 0.15 {}
C {sym/res.sym} 260 -200 0 0 {name=RDIN value="\{5k*res_scale\}"}
C {lab_pin.sym} 260 -230 0 0 {name=l582 lab=DSI}
C {lab_pin.sym} 260 -170 0 0 {name=l583 lab=SDI}
T {degeneration, 50 mV at 10 uA} 280 -155 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 -200 0 0 {name=NDIN model=pmos_lvt l=2u nfin=512}
C {lab_pin.sym} 540 -230 0 0 {name=l584 lab=SDI}
C {lab_pin.sym} 540 -170 0 0 {name=l585 lab=IBN}
C {lab_pin.sym} 500 -200 0 0 {name=l586 lab=IBN}
C {lab_pin.sym} 540 -200 0 0 {name=l587 lab=VDD}
T {input diode: its offset reaches UP and DN alike, so 512 fins at 2u} 490 -155 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 -200 0 0 {name=NRU model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 800 -230 0 0 {name=l588 lab=VDD}
C {lab_pin.sym} 800 -170 0 0 {name=l589 lab=DSU}
C {lab_pin.sym} 760 -200 0 0 {name=l590 lab=VSS}
C {lab_pin.sym} 800 -200 0 0 {name=l591 lab=VDD}
T {replica of NRC, as NRDI} 750 -155 0 0 0.15 0.15 {}
C {sym/res.sym} 1040 -200 0 0 {name=RCU value="\{5k*res_scale\}"}
C {lab_pin.sym} 1040 -230 0 0 {name=l592 lab=DSU}
C {lab_pin.sym} 1040 -170 0 0 {name=l593 lab=SCU}
T {degeneration, as RDIN} 1060 -155 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 -200 0 0 {name=NCU model=pmos_lvt l=2u nfin=512}
C {lab_pin.sym} 1320 -230 0 0 {name=l594 lab=SCU}
C {lab_pin.sym} 1320 -170 0 0 {name=l595 lab=NB}
C {lab_pin.sym} 1280 -200 0 0 {name=l596 lab=IBN}
C {lab_pin.sym} 1320 -200 0 0 {name=l597 lab=VDD}
T {UP feed: NDIN copied once} 1270 -155 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 -200 0 0 {name=NNB model=nmos_lvt l=2u nfin=256}
C {lab_pin.sym} 1580 -230 0 0 {name=l598 lab=NB}
C {lab_pin.sym} 1580 -170 0 0 {name=l599 lab=SNB}
C {lab_pin.sym} 1540 -200 0 0 {name=l600 lab=NB}
C {lab_pin.sym} 1580 -200 0 0 {name=l601 lab=VSS}
T {UP feed diode, 256 fins at 2u} 1530 -155 0 0 0.15 0.15 {}
C {sym/res.sym} 1820 -200 0 0 {name=RNB value="\{10k*res_scale\}"}
C {lab_pin.sym} 1820 -230 0 0 {name=l602 lab=SNB}
C {lab_pin.sym} 1820 -170 0 0 {name=l603 lab=VSS}
T {degeneration, 100 mV at 10 uA} 1840 -155 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NENIp model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l604 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l605 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l606 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l607 lab=VDD}
T {enable complement} -30 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 0 0 0 {name=NENIn model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l608 lab=ENB}
C {lab_pin.sym} 280 30 0 0 {name=l609 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l610 lab=EN}
C {lab_pin.sym} 280 0 0 0 {name=l611 lab=VSS}
T {enable complement} 230 45 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 0 0 0 {name=NRC model=pmos_rvt l=40n nfin=128}
C {lab_pin.sym} 540 -30 0 0 {name=l612 lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l613 lab=CSW}
C {lab_pin.sym} 500 0 0 0 {name=l614 lab=ENB}
C {lab_pin.sym} 540 0 0 0 {name=l615 lab=VDD}
T {enable switch: 128 fins drop 10 mV at 80 uA} 490 45 0 0 0.15 0.15 {}
C {sym/res.sym} 780 0 0 0 {name=RCD value="\{611*res_scale\}"}
C {lab_pin.sym} 780 -30 0 0 {name=l616 lab=CSW}
C {lab_pin.sym} 780 30 0 0 {name=l617 lab=SCD}
T {degeneration, 50 mV, scaled with NCD} 800 45 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=NCD model=pmos_lvt l=2u nfin=4190}
C {lab_pin.sym} 1060 -30 0 0 {name=l618 lab=SCD}
C {lab_pin.sym} 1060 30 0 0 {name=l619 lab=BN}
C {lab_pin.sym} 1020 0 0 0 {name=l620 lab=IBN}
C {lab_pin.sym} 1060 0 0 0 {name=l621 lab=VDD}
T {DN feed: 4190 fins with 611 ohm, 8.18 x NDIN, 82 uA into NNDIO; the extra 2.3% holds the ratio as NNS does and keeps DN within 1% of UP} 1010 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=NNDIO model=nmos_lvt l=320n nfin=160}
C {lab_pin.sym} 1320 -30 0 0 {name=l622 lab=BN}
C {lab_pin.sym} 1320 30 0 0 {name=l623 lab=NSWD}
C {lab_pin.sym} 1280 0 0 0 {name=l624 lab=BN}
C {lab_pin.sym} 1320 0 0 0 {name=l625 lab=VSS}
T {DN reference: 32 units at 500 nA a fin} 1270 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 0 0 0 {name=NRN model=nmos_rvt l=40n nfin=32}
C {lab_pin.sym} 1580 -30 0 0 {name=l626 lab=NSWD}
C {lab_pin.sym} 1580 30 0 0 {name=l627 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l628 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l629 lab=VSS}
T {switch replica, 1 fin a unit, always on} 1530 45 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 0 0 0 {name=NNS model=nmos_lvt l=2u nfin=2085}
C {lab_pin.sym} 1840 -30 0 0 {name=l630 lab=BP}
C {lab_pin.sym} 1840 30 0 0 {name=l631 lab=SNS}
C {lab_pin.sym} 1800 0 0 0 {name=l632 lab=NB}
C {lab_pin.sym} 1840 0 0 0 {name=l633 lab=VSS}
T {UP feed: 2085 fins against 256 with 1.228k against 10k, 8.14 x NNB, 81 uA out of NDIO; the extra 1.8% holds the pump-to-I_t ratio of the earlier chain, which the drain voltages of NCU and of the preset copies lower by 2%} 1790 45 0 0 0.15 0.15 {}
C {sym/res.sym} 2080 0 0 0 {name=RNS value="\{1.228k*res_scale\}"}
C {lab_pin.sym} 2080 -30 0 0 {name=l634 lab=SNS}
C {lab_pin.sym} 2080 30 0 0 {name=l635 lab=VSS}
T {degeneration, 100 mV, scaled with NNS} 2100 45 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 200 0 0 {name=NRD model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 540 170 0 0 {name=l636 lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l637 lab=DSW}
C {lab_pin.sym} 500 200 0 0 {name=l638 lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l639 lab=VDD}
T {switch replica: 1 fin a unit, as in every bit} 490 245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 200 0 0 {name=NDIO model=pmos_lvt l=160n nfin=320}
C {lab_pin.sym} 800 170 0 0 {name=l640 lab=DSW}
C {lab_pin.sym} 800 230 0 0 {name=l641 lab=BP}
C {lab_pin.sym} 760 200 0 0 {name=l642 lab=BP}
C {lab_pin.sym} 800 200 0 0 {name=l643 lab=VDD}
T {UP reference: 32 units at 250 nA a fin} 750 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 200 0 0 {name=NCBP model=nmos_lvt l=1u nfin=340}
C {lab_pin.sym} 1060 170 0 0 {name=l644 lab=VSS}
C {lab_pin.sym} 1060 230 0 0 {name=l645 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l646 lab=BP}
C {lab_pin.sym} 1060 200 0 0 {name=l647 lab=VSS}
T {gate capacitor on the UP reference, about 0.5 pF: the stiffer references moved the static offset up by 0.9 ps, and this brings it back to 3.3 ps at tt} 1010 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 200 0 0 {name=NBNOFF model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l648 lab=BN}
C {lab_pin.sym} 20 230 0 0 {name=l649 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l650 lab=ENB}
C {lab_pin.sym} 20 200 0 0 {name=l651 lab=VSS}
T {holds BN low when off} -30 245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 200 0 0 {name=NCSWOFF model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 170 0 0 {name=l652 lab=CSW}
C {lab_pin.sym} 280 230 0 0 {name=l653 lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l654 lab=ENB}
C {lab_pin.sym} 280 200 0 0 {name=l655 lab=VSS}
T {holds CSW low when off, 1 fin} 230 245 0 0 0.15 0.15 {}
T {Off levels: an off bit holds SPM and SNM on the far rails, which cuts its mirrors off from VCTRL, and its dummy source nodes on their own rails. An on bit's SPM and SNM float between pulses, because parking them on VCTRL made the static offset follow VCTRL.} 2060 305 0 0 0.2 0.2 {}
T {Bit 0: weight 1} -20 305 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 400 0 0 {name=NG0p0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l38 lab=EB0}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=T0}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=VDD}
T {bit enable} -30 445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 400 0 0 {name=NG0p1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 430 0 0 {name=l42 lab=EB0}
C {lab_pin.sym} 240 400 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 280 400 0 0 {name=l44 lab=VDD}
C {sym/nfet.sym} 520 400 0 0 {name=NG0n0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l45 lab=EB0}
C {lab_pin.sym} 540 430 0 0 {name=l46 lab=G0_s0}
C {lab_pin.sym} 500 400 0 0 {name=l47 lab=T0}
C {lab_pin.sym} 540 400 0 0 {name=l48 lab=VSS}
C {sym/nfet.sym} 780 400 0 0 {name=NG0n1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=G0_s0}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 800 400 0 0 {name=l52 lab=VSS}
C {sym/pfet.sym} 1040 400 0 0 {name=NI0p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1060 430 0 0 {name=l54 lab=E0}
C {lab_pin.sym} 1020 400 0 0 {name=l55 lab=EB0}
C {lab_pin.sym} 1060 400 0 0 {name=l56 lab=VDD}
C {sym/nfet.sym} 1300 400 0 0 {name=NI0n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l57 lab=E0}
C {lab_pin.sym} 1320 430 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l59 lab=EB0}
C {lab_pin.sym} 1320 400 0 0 {name=l60 lab=VSS}
C {sym/nfet.sym} 1560 400 0 0 {name=NTP0n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 370 0 0 {name=l61 lab=GP0}
C {lab_pin.sym} 1580 430 0 0 {name=l62 lab=BP}
C {lab_pin.sym} 1540 400 0 0 {name=l63 lab=E0}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=VSS}
T {gate to BP} 1530 445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 400 0 0 {name=NTP0p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 370 0 0 {name=l65 lab=BP}
C {lab_pin.sym} 1840 430 0 0 {name=l66 lab=GP0}
C {lab_pin.sym} 1800 400 0 0 {name=l67 lab=EB0}
C {lab_pin.sym} 1840 400 0 0 {name=l68 lab=VDD}
C {sym/pfet.sym} 0 600 0 0 {name=NUP0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l70 lab=GP0}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=E0}
C {lab_pin.sym} 20 600 0 0 {name=l72 lab=VDD}
T {gate off} -30 645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 600 0 0 {name=NTN0n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l73 lab=GN0}
C {lab_pin.sym} 280 630 0 0 {name=l74 lab=BN}
C {lab_pin.sym} 240 600 0 0 {name=l75 lab=E0}
C {lab_pin.sym} 280 600 0 0 {name=l76 lab=VSS}
T {gate to BN} 230 645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 600 0 0 {name=NTN0p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=BN}
C {lab_pin.sym} 540 630 0 0 {name=l78 lab=GN0}
C {lab_pin.sym} 500 600 0 0 {name=l79 lab=EB0}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=VDD}
C {sym/nfet.sym} 780 600 0 0 {name=NDW0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l81 lab=GN0}
C {lab_pin.sym} 800 630 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 760 600 0 0 {name=l83 lab=EB0}
C {lab_pin.sym} 800 600 0 0 {name=l84 lab=VSS}
T {gate off} 750 645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 600 0 0 {name=NSWP0 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1060 630 0 0 {name=l86 lab=SPM0}
C {lab_pin.sym} 1020 600 0 0 {name=l87 lab=UPB}
C {lab_pin.sym} 1060 600 0 0 {name=l88 lab=VDD}
T {UP switch: 1 rvt fin a unit, so its drop matches the diode's replica at every code} 1010 645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 600 0 0 {name=NSWPD0 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1320 630 0 0 {name=l90 lab=SPD0}
C {lab_pin.sym} 1280 600 0 0 {name=l91 lab=UP}
C {lab_pin.sym} 1320 600 0 0 {name=l92 lab=VDD}
T {dummy switch} 1270 645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1560 600 0 0 {name=NSWN0 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1580 570 0 0 {name=l93 lab=SNM0}
C {lab_pin.sym} 1580 630 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1540 600 0 0 {name=l95 lab=DN}
C {lab_pin.sym} 1580 600 0 0 {name=l96 lab=VSS}
T {DN switch} 1530 645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 600 0 0 {name=NSWND0 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1840 570 0 0 {name=l97 lab=SND0}
C {lab_pin.sym} 1840 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1800 600 0 0 {name=l99 lab=DNB}
C {lab_pin.sym} 1840 600 0 0 {name=l100 lab=VSS}
T {dummy switch} 1790 645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 800 0 0 {name=NP0 model=pmos_lvt l=160n nfin=10}
C {lab_pin.sym} 20 770 0 0 {name=l101 lab=SPM0}
C {lab_pin.sym} 20 830 0 0 {name=l102 lab=VCTRL}
C {lab_pin.sym} -20 800 0 0 {name=l103 lab=GP0}
C {lab_pin.sym} 20 800 0 0 {name=l104 lab=VDD}
T {1 units: l=160n keeps Id within 4% over the window} -30 845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 800 0 0 {name=NPD0 model=pmos_lvt l=160n nfin=10}
C {lab_pin.sym} 280 770 0 0 {name=l105 lab=SPD0}
C {lab_pin.sym} 280 830 0 0 {name=l106 lab=VDUM}
C {lab_pin.sym} 240 800 0 0 {name=l107 lab=GP0}
C {lab_pin.sym} 280 800 0 0 {name=l108 lab=VDD}
T {dummy} 230 845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 800 0 0 {name=NN0 model=nmos_lvt l=320n nfin=5}
C {lab_pin.sym} 540 770 0 0 {name=l109 lab=VCTRL}
C {lab_pin.sym} 540 830 0 0 {name=l110 lab=SNM0}
C {lab_pin.sym} 500 800 0 0 {name=l111 lab=GN0}
C {lab_pin.sym} 540 800 0 0 {name=l112 lab=VSS}
T {1 units: same gate area as the PMOS unit} 490 845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 800 0 0 {name=NND0 model=nmos_lvt l=320n nfin=5}
C {lab_pin.sym} 800 770 0 0 {name=l113 lab=VDUM}
C {lab_pin.sym} 800 830 0 0 {name=l114 lab=SND0}
C {lab_pin.sym} 760 800 0 0 {name=l115 lab=GN0}
C {lab_pin.sym} 800 800 0 0 {name=l116 lab=VSS}
T {dummy} 750 845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 400 0 0 {name=NG0p2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 370 0 0 {name=l465 lab=VDD}
C {lab_pin.sym} 2100 430 0 0 {name=l466 lab=G0_s0}
C {lab_pin.sym} 2060 400 0 0 {name=l467 lab=EN}
C {lab_pin.sym} 2100 400 0 0 {name=l468 lab=VDD}
T {stack node held while EN is low, 1 fin} 2050 445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 800 0 0 {name=NOFFP0 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1060 770 0 0 {name=l469 lab=SPM0}
C {lab_pin.sym} 1060 830 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l471 lab=EB0}
C {lab_pin.sym} 1060 800 0 0 {name=l472 lab=VSS}
T {SPM on VSS when off: 1 fin, 160n for 30 pA at ss when on} 1010 845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 800 0 0 {name=NOFFN0 model=pmos_rvt l=320n nfin=1}
C {lab_pin.sym} 1320 770 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} 1320 830 0 0 {name=l474 lab=SNM0}
C {lab_pin.sym} 1280 800 0 0 {name=l475 lab=E0}
C {lab_pin.sym} 1320 800 0 0 {name=l476 lab=VDD}
T {SNM on VDD when off: 320n for 55 pA at ss when on, near the 30 pA of NOFFP} 1270 845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 800 0 0 {name=NOFFPD0 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1580 770 0 0 {name=l477 lab=VDD}
C {lab_pin.sym} 1580 830 0 0 {name=l478 lab=SPD0}
C {lab_pin.sym} 1540 800 0 0 {name=l479 lab=E0}
C {lab_pin.sym} 1580 800 0 0 {name=l480 lab=VDD}
T {SPD on VDD when off} 1530 845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 800 0 0 {name=NOFFND0 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1840 770 0 0 {name=l481 lab=SND0}
C {lab_pin.sym} 1840 830 0 0 {name=l482 lab=VSS}
C {lab_pin.sym} 1800 800 0 0 {name=l483 lab=EB0}
C {lab_pin.sym} 1840 800 0 0 {name=l484 lab=VSS}
T {SND on VSS when off} 1790 845 0 0 0.15 0.15 {}
T {Bit 1: weight 2} -20 905 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 1000 0 0 {name=NG1p0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l118 lab=EB1}
C {lab_pin.sym} -20 1000 0 0 {name=l119 lab=T1}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=VDD}
T {bit enable} -30 1045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1000 0 0 {name=NG1p1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 280 1030 0 0 {name=l122 lab=EB1}
C {lab_pin.sym} 240 1000 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 280 1000 0 0 {name=l124 lab=VDD}
C {sym/nfet.sym} 520 1000 0 0 {name=NG1n0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 970 0 0 {name=l125 lab=EB1}
C {lab_pin.sym} 540 1030 0 0 {name=l126 lab=G1_s0}
C {lab_pin.sym} 500 1000 0 0 {name=l127 lab=T1}
C {lab_pin.sym} 540 1000 0 0 {name=l128 lab=VSS}
C {sym/nfet.sym} 780 1000 0 0 {name=NG1n1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 970 0 0 {name=l129 lab=G1_s0}
C {lab_pin.sym} 800 1030 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l131 lab=EN}
C {lab_pin.sym} 800 1000 0 0 {name=l132 lab=VSS}
C {sym/pfet.sym} 1040 1000 0 0 {name=NI1p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 970 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1060 1030 0 0 {name=l134 lab=E1}
C {lab_pin.sym} 1020 1000 0 0 {name=l135 lab=EB1}
C {lab_pin.sym} 1060 1000 0 0 {name=l136 lab=VDD}
C {sym/nfet.sym} 1300 1000 0 0 {name=NI1n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 970 0 0 {name=l137 lab=E1}
C {lab_pin.sym} 1320 1030 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l139 lab=EB1}
C {lab_pin.sym} 1320 1000 0 0 {name=l140 lab=VSS}
C {sym/nfet.sym} 1560 1000 0 0 {name=NTP1n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 970 0 0 {name=l141 lab=GP1}
C {lab_pin.sym} 1580 1030 0 0 {name=l142 lab=BP}
C {lab_pin.sym} 1540 1000 0 0 {name=l143 lab=E1}
C {lab_pin.sym} 1580 1000 0 0 {name=l144 lab=VSS}
T {gate to BP} 1530 1045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1000 0 0 {name=NTP1p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 970 0 0 {name=l145 lab=BP}
C {lab_pin.sym} 1840 1030 0 0 {name=l146 lab=GP1}
C {lab_pin.sym} 1800 1000 0 0 {name=l147 lab=EB1}
C {lab_pin.sym} 1840 1000 0 0 {name=l148 lab=VDD}
C {sym/pfet.sym} 0 1200 0 0 {name=NUP1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l150 lab=GP1}
C {lab_pin.sym} -20 1200 0 0 {name=l151 lab=E1}
C {lab_pin.sym} 20 1200 0 0 {name=l152 lab=VDD}
T {gate off} -30 1245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1200 0 0 {name=NTN1n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l153 lab=GN1}
C {lab_pin.sym} 280 1230 0 0 {name=l154 lab=BN}
C {lab_pin.sym} 240 1200 0 0 {name=l155 lab=E1}
C {lab_pin.sym} 280 1200 0 0 {name=l156 lab=VSS}
T {gate to BN} 230 1245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 1200 0 0 {name=NTN1p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l157 lab=BN}
C {lab_pin.sym} 540 1230 0 0 {name=l158 lab=GN1}
C {lab_pin.sym} 500 1200 0 0 {name=l159 lab=EB1}
C {lab_pin.sym} 540 1200 0 0 {name=l160 lab=VDD}
C {sym/nfet.sym} 780 1200 0 0 {name=NDW1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 1170 0 0 {name=l161 lab=GN1}
C {lab_pin.sym} 800 1230 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 760 1200 0 0 {name=l163 lab=EB1}
C {lab_pin.sym} 800 1200 0 0 {name=l164 lab=VSS}
T {gate off} 750 1245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1200 0 0 {name=NSWP1 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1060 1170 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1060 1230 0 0 {name=l166 lab=SPM1}
C {lab_pin.sym} 1020 1200 0 0 {name=l167 lab=UPB}
C {lab_pin.sym} 1060 1200 0 0 {name=l168 lab=VDD}
C {sym/pfet.sym} 1300 1200 0 0 {name=NSWPD1 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1320 1170 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1320 1230 0 0 {name=l170 lab=SPD1}
C {lab_pin.sym} 1280 1200 0 0 {name=l171 lab=UP}
C {lab_pin.sym} 1320 1200 0 0 {name=l172 lab=VDD}
C {sym/nfet.sym} 1560 1200 0 0 {name=NSWN1 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l173 lab=SNM1}
C {lab_pin.sym} 1580 1230 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 1540 1200 0 0 {name=l175 lab=DN}
C {lab_pin.sym} 1580 1200 0 0 {name=l176 lab=VSS}
C {sym/nfet.sym} 1820 1200 0 0 {name=NSWND1 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1840 1170 0 0 {name=l177 lab=SND1}
C {lab_pin.sym} 1840 1230 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1800 1200 0 0 {name=l179 lab=DNB}
C {lab_pin.sym} 1840 1200 0 0 {name=l180 lab=VSS}
C {sym/pfet.sym} 0 1400 0 0 {name=NP1 model=pmos_lvt l=160n nfin=20}
C {lab_pin.sym} 20 1370 0 0 {name=l181 lab=SPM1}
C {lab_pin.sym} 20 1430 0 0 {name=l182 lab=VCTRL}
C {lab_pin.sym} -20 1400 0 0 {name=l183 lab=GP1}
C {lab_pin.sym} 20 1400 0 0 {name=l184 lab=VDD}
T {2 units: l=160n keeps Id within 4% over the window} -30 1445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1400 0 0 {name=NPD1 model=pmos_lvt l=160n nfin=20}
C {lab_pin.sym} 280 1370 0 0 {name=l185 lab=SPD1}
C {lab_pin.sym} 280 1430 0 0 {name=l186 lab=VDUM}
C {lab_pin.sym} 240 1400 0 0 {name=l187 lab=GP1}
C {lab_pin.sym} 280 1400 0 0 {name=l188 lab=VDD}
T {dummy} 230 1445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 1400 0 0 {name=NN1 model=nmos_lvt l=320n nfin=10}
C {lab_pin.sym} 540 1370 0 0 {name=l189 lab=VCTRL}
C {lab_pin.sym} 540 1430 0 0 {name=l190 lab=SNM1}
C {lab_pin.sym} 500 1400 0 0 {name=l191 lab=GN1}
C {lab_pin.sym} 540 1400 0 0 {name=l192 lab=VSS}
T {2 units: same gate area as the PMOS unit} 490 1445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 1400 0 0 {name=NND1 model=nmos_lvt l=320n nfin=10}
C {lab_pin.sym} 800 1370 0 0 {name=l193 lab=VDUM}
C {lab_pin.sym} 800 1430 0 0 {name=l194 lab=SND1}
C {lab_pin.sym} 760 1400 0 0 {name=l195 lab=GN1}
C {lab_pin.sym} 800 1400 0 0 {name=l196 lab=VSS}
T {dummy} 750 1445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 1000 0 0 {name=NG1p2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 970 0 0 {name=l485 lab=VDD}
C {lab_pin.sym} 2100 1030 0 0 {name=l486 lab=G1_s0}
C {lab_pin.sym} 2060 1000 0 0 {name=l487 lab=EN}
C {lab_pin.sym} 2100 1000 0 0 {name=l488 lab=VDD}
T {stack node held while EN is low, 1 fin} 2050 1045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 1400 0 0 {name=NOFFP1 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l489 lab=SPM1}
C {lab_pin.sym} 1060 1430 0 0 {name=l490 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l491 lab=EB1}
C {lab_pin.sym} 1060 1400 0 0 {name=l492 lab=VSS}
T {SPM on VSS when off} 1010 1445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 1400 0 0 {name=NOFFN1 model=pmos_rvt l=320n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l493 lab=VDD}
C {lab_pin.sym} 1320 1430 0 0 {name=l494 lab=SNM1}
C {lab_pin.sym} 1280 1400 0 0 {name=l495 lab=E1}
C {lab_pin.sym} 1320 1400 0 0 {name=l496 lab=VDD}
T {SNM on VDD when off} 1270 1445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 1400 0 0 {name=NOFFPD1 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1580 1370 0 0 {name=l497 lab=VDD}
C {lab_pin.sym} 1580 1430 0 0 {name=l498 lab=SPD1}
C {lab_pin.sym} 1540 1400 0 0 {name=l499 lab=E1}
C {lab_pin.sym} 1580 1400 0 0 {name=l500 lab=VDD}
T {SPD on VDD when off} 1530 1445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 1400 0 0 {name=NOFFND1 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1840 1370 0 0 {name=l501 lab=SND1}
C {lab_pin.sym} 1840 1430 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} 1800 1400 0 0 {name=l503 lab=EB1}
C {lab_pin.sym} 1840 1400 0 0 {name=l504 lab=VSS}
T {SND on VSS when off} 1790 1445 0 0 0.15 0.15 {}
T {Bit 2: weight 4} -20 1505 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 1600 0 0 {name=NG2p0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l198 lab=EB2}
C {lab_pin.sym} -20 1600 0 0 {name=l199 lab=T2}
C {lab_pin.sym} 20 1600 0 0 {name=l200 lab=VDD}
T {bit enable} -30 1645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 1600 0 0 {name=NG2p1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 280 1630 0 0 {name=l202 lab=EB2}
C {lab_pin.sym} 240 1600 0 0 {name=l203 lab=EN}
C {lab_pin.sym} 280 1600 0 0 {name=l204 lab=VDD}
C {sym/nfet.sym} 520 1600 0 0 {name=NG2n0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l205 lab=EB2}
C {lab_pin.sym} 540 1630 0 0 {name=l206 lab=G2_s0}
C {lab_pin.sym} 500 1600 0 0 {name=l207 lab=T2}
C {lab_pin.sym} 540 1600 0 0 {name=l208 lab=VSS}
C {sym/nfet.sym} 780 1600 0 0 {name=NG2n1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l209 lab=G2_s0}
C {lab_pin.sym} 800 1630 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 760 1600 0 0 {name=l211 lab=EN}
C {lab_pin.sym} 800 1600 0 0 {name=l212 lab=VSS}
C {sym/pfet.sym} 1040 1600 0 0 {name=NI2p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1060 1630 0 0 {name=l214 lab=E2}
C {lab_pin.sym} 1020 1600 0 0 {name=l215 lab=EB2}
C {lab_pin.sym} 1060 1600 0 0 {name=l216 lab=VDD}
C {sym/nfet.sym} 1300 1600 0 0 {name=NI2n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l217 lab=E2}
C {lab_pin.sym} 1320 1630 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1280 1600 0 0 {name=l219 lab=EB2}
C {lab_pin.sym} 1320 1600 0 0 {name=l220 lab=VSS}
C {sym/nfet.sym} 1560 1600 0 0 {name=NTP2n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 1570 0 0 {name=l221 lab=GP2}
C {lab_pin.sym} 1580 1630 0 0 {name=l222 lab=BP}
C {lab_pin.sym} 1540 1600 0 0 {name=l223 lab=E2}
C {lab_pin.sym} 1580 1600 0 0 {name=l224 lab=VSS}
T {gate to BP} 1530 1645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 1600 0 0 {name=NTP2p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 1570 0 0 {name=l225 lab=BP}
C {lab_pin.sym} 1840 1630 0 0 {name=l226 lab=GP2}
C {lab_pin.sym} 1800 1600 0 0 {name=l227 lab=EB2}
C {lab_pin.sym} 1840 1600 0 0 {name=l228 lab=VDD}
C {sym/pfet.sym} 0 1800 0 0 {name=NUP2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l230 lab=GP2}
C {lab_pin.sym} -20 1800 0 0 {name=l231 lab=E2}
C {lab_pin.sym} 20 1800 0 0 {name=l232 lab=VDD}
T {gate off} -30 1845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 1800 0 0 {name=NTN2n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l233 lab=GN2}
C {lab_pin.sym} 280 1830 0 0 {name=l234 lab=BN}
C {lab_pin.sym} 240 1800 0 0 {name=l235 lab=E2}
C {lab_pin.sym} 280 1800 0 0 {name=l236 lab=VSS}
T {gate to BN} 230 1845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 1800 0 0 {name=NTN2p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l237 lab=BN}
C {lab_pin.sym} 540 1830 0 0 {name=l238 lab=GN2}
C {lab_pin.sym} 500 1800 0 0 {name=l239 lab=EB2}
C {lab_pin.sym} 540 1800 0 0 {name=l240 lab=VDD}
C {sym/nfet.sym} 780 1800 0 0 {name=NDW2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l241 lab=GN2}
C {lab_pin.sym} 800 1830 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 760 1800 0 0 {name=l243 lab=EB2}
C {lab_pin.sym} 800 1800 0 0 {name=l244 lab=VSS}
T {gate off} 750 1845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 1800 0 0 {name=NSWP2 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1060 1770 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1060 1830 0 0 {name=l246 lab=SPM2}
C {lab_pin.sym} 1020 1800 0 0 {name=l247 lab=UPB}
C {lab_pin.sym} 1060 1800 0 0 {name=l248 lab=VDD}
C {sym/pfet.sym} 1300 1800 0 0 {name=NSWPD2 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1320 1770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1320 1830 0 0 {name=l250 lab=SPD2}
C {lab_pin.sym} 1280 1800 0 0 {name=l251 lab=UP}
C {lab_pin.sym} 1320 1800 0 0 {name=l252 lab=VDD}
C {sym/nfet.sym} 1560 1800 0 0 {name=NSWN2 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1580 1770 0 0 {name=l253 lab=SNM2}
C {lab_pin.sym} 1580 1830 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1540 1800 0 0 {name=l255 lab=DN}
C {lab_pin.sym} 1580 1800 0 0 {name=l256 lab=VSS}
C {sym/nfet.sym} 1820 1800 0 0 {name=NSWND2 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1840 1770 0 0 {name=l257 lab=SND2}
C {lab_pin.sym} 1840 1830 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1800 1800 0 0 {name=l259 lab=DNB}
C {lab_pin.sym} 1840 1800 0 0 {name=l260 lab=VSS}
C {sym/pfet.sym} 0 2000 0 0 {name=NP2 model=pmos_lvt l=160n nfin=40}
C {lab_pin.sym} 20 1970 0 0 {name=l261 lab=SPM2}
C {lab_pin.sym} 20 2030 0 0 {name=l262 lab=VCTRL}
C {lab_pin.sym} -20 2000 0 0 {name=l263 lab=GP2}
C {lab_pin.sym} 20 2000 0 0 {name=l264 lab=VDD}
T {4 units: l=160n keeps Id within 4% over the window} -30 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2000 0 0 {name=NPD2 model=pmos_lvt l=160n nfin=40}
C {lab_pin.sym} 280 1970 0 0 {name=l265 lab=SPD2}
C {lab_pin.sym} 280 2030 0 0 {name=l266 lab=VDUM}
C {lab_pin.sym} 240 2000 0 0 {name=l267 lab=GP2}
C {lab_pin.sym} 280 2000 0 0 {name=l268 lab=VDD}
T {dummy} 230 2045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 2000 0 0 {name=NN2 model=nmos_lvt l=320n nfin=20}
C {lab_pin.sym} 540 1970 0 0 {name=l269 lab=VCTRL}
C {lab_pin.sym} 540 2030 0 0 {name=l270 lab=SNM2}
C {lab_pin.sym} 500 2000 0 0 {name=l271 lab=GN2}
C {lab_pin.sym} 540 2000 0 0 {name=l272 lab=VSS}
T {4 units: same gate area as the PMOS unit} 490 2045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2000 0 0 {name=NND2 model=nmos_lvt l=320n nfin=20}
C {lab_pin.sym} 800 1970 0 0 {name=l273 lab=VDUM}
C {lab_pin.sym} 800 2030 0 0 {name=l274 lab=SND2}
C {lab_pin.sym} 760 2000 0 0 {name=l275 lab=GN2}
C {lab_pin.sym} 800 2000 0 0 {name=l276 lab=VSS}
T {dummy} 750 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 1600 0 0 {name=NG2p2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l505 lab=VDD}
C {lab_pin.sym} 2100 1630 0 0 {name=l506 lab=G2_s0}
C {lab_pin.sym} 2060 1600 0 0 {name=l507 lab=EN}
C {lab_pin.sym} 2100 1600 0 0 {name=l508 lab=VDD}
T {stack node held while EN is low, 1 fin} 2050 1645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 2000 0 0 {name=NOFFP2 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1060 1970 0 0 {name=l509 lab=SPM2}
C {lab_pin.sym} 1060 2030 0 0 {name=l510 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=l511 lab=EB2}
C {lab_pin.sym} 1060 2000 0 0 {name=l512 lab=VSS}
T {SPM on VSS when off} 1010 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2000 0 0 {name=NOFFN2 model=pmos_rvt l=320n nfin=1}
C {lab_pin.sym} 1320 1970 0 0 {name=l513 lab=VDD}
C {lab_pin.sym} 1320 2030 0 0 {name=l514 lab=SNM2}
C {lab_pin.sym} 1280 2000 0 0 {name=l515 lab=E2}
C {lab_pin.sym} 1320 2000 0 0 {name=l516 lab=VDD}
T {SNM on VDD when off} 1270 2045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2000 0 0 {name=NOFFPD2 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1580 1970 0 0 {name=l517 lab=VDD}
C {lab_pin.sym} 1580 2030 0 0 {name=l518 lab=SPD2}
C {lab_pin.sym} 1540 2000 0 0 {name=l519 lab=E2}
C {lab_pin.sym} 1580 2000 0 0 {name=l520 lab=VDD}
T {SPD on VDD when off} 1530 2045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 2000 0 0 {name=NOFFND2 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1840 1970 0 0 {name=l521 lab=SND2}
C {lab_pin.sym} 1840 2030 0 0 {name=l522 lab=VSS}
C {lab_pin.sym} 1800 2000 0 0 {name=l523 lab=EB2}
C {lab_pin.sym} 1840 2000 0 0 {name=l524 lab=VSS}
T {SND on VSS when off} 1790 2045 0 0 0.15 0.15 {}
T {Bit 3: weight 8} -20 2105 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 2200 0 0 {name=NG3p0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l278 lab=EB3}
C {lab_pin.sym} -20 2200 0 0 {name=l279 lab=T3}
C {lab_pin.sym} 20 2200 0 0 {name=l280 lab=VDD}
T {bit enable} -30 2245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2200 0 0 {name=NG3p1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 2170 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 280 2230 0 0 {name=l282 lab=EB3}
C {lab_pin.sym} 240 2200 0 0 {name=l283 lab=EN}
C {lab_pin.sym} 280 2200 0 0 {name=l284 lab=VDD}
C {sym/nfet.sym} 520 2200 0 0 {name=NG3n0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 2170 0 0 {name=l285 lab=EB3}
C {lab_pin.sym} 540 2230 0 0 {name=l286 lab=G3_s0}
C {lab_pin.sym} 500 2200 0 0 {name=l287 lab=T3}
C {lab_pin.sym} 540 2200 0 0 {name=l288 lab=VSS}
C {sym/nfet.sym} 780 2200 0 0 {name=NG3n1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 2170 0 0 {name=l289 lab=G3_s0}
C {lab_pin.sym} 800 2230 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 760 2200 0 0 {name=l291 lab=EN}
C {lab_pin.sym} 800 2200 0 0 {name=l292 lab=VSS}
C {sym/pfet.sym} 1040 2200 0 0 {name=NI3p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 2170 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 1060 2230 0 0 {name=l294 lab=E3}
C {lab_pin.sym} 1020 2200 0 0 {name=l295 lab=EB3}
C {lab_pin.sym} 1060 2200 0 0 {name=l296 lab=VDD}
C {sym/nfet.sym} 1300 2200 0 0 {name=NI3n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 2170 0 0 {name=l297 lab=E3}
C {lab_pin.sym} 1320 2230 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=l299 lab=EB3}
C {lab_pin.sym} 1320 2200 0 0 {name=l300 lab=VSS}
C {sym/nfet.sym} 1560 2200 0 0 {name=NTP3n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 2170 0 0 {name=l301 lab=GP3}
C {lab_pin.sym} 1580 2230 0 0 {name=l302 lab=BP}
C {lab_pin.sym} 1540 2200 0 0 {name=l303 lab=E3}
C {lab_pin.sym} 1580 2200 0 0 {name=l304 lab=VSS}
T {gate to BP} 1530 2245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2200 0 0 {name=NTP3p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 2170 0 0 {name=l305 lab=BP}
C {lab_pin.sym} 1840 2230 0 0 {name=l306 lab=GP3}
C {lab_pin.sym} 1800 2200 0 0 {name=l307 lab=EB3}
C {lab_pin.sym} 1840 2200 0 0 {name=l308 lab=VDD}
C {sym/pfet.sym} 0 2400 0 0 {name=NUP3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 20 2430 0 0 {name=l310 lab=GP3}
C {lab_pin.sym} -20 2400 0 0 {name=l311 lab=E3}
C {lab_pin.sym} 20 2400 0 0 {name=l312 lab=VDD}
T {gate off} -30 2445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 2400 0 0 {name=NTN3n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 2370 0 0 {name=l313 lab=GN3}
C {lab_pin.sym} 280 2430 0 0 {name=l314 lab=BN}
C {lab_pin.sym} 240 2400 0 0 {name=l315 lab=E3}
C {lab_pin.sym} 280 2400 0 0 {name=l316 lab=VSS}
T {gate to BN} 230 2445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 2400 0 0 {name=NTN3p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 2370 0 0 {name=l317 lab=BN}
C {lab_pin.sym} 540 2430 0 0 {name=l318 lab=GN3}
C {lab_pin.sym} 500 2400 0 0 {name=l319 lab=EB3}
C {lab_pin.sym} 540 2400 0 0 {name=l320 lab=VDD}
C {sym/nfet.sym} 780 2400 0 0 {name=NDW3 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 2370 0 0 {name=l321 lab=GN3}
C {lab_pin.sym} 800 2430 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 760 2400 0 0 {name=l323 lab=EB3}
C {lab_pin.sym} 800 2400 0 0 {name=l324 lab=VSS}
T {gate off} 750 2445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 2400 0 0 {name=NSWP3 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1060 2370 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 1060 2430 0 0 {name=l326 lab=SPM3}
C {lab_pin.sym} 1020 2400 0 0 {name=l327 lab=UPB}
C {lab_pin.sym} 1060 2400 0 0 {name=l328 lab=VDD}
C {sym/pfet.sym} 1300 2400 0 0 {name=NSWPD3 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1320 2370 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 1320 2430 0 0 {name=l330 lab=SPD3}
C {lab_pin.sym} 1280 2400 0 0 {name=l331 lab=UP}
C {lab_pin.sym} 1320 2400 0 0 {name=l332 lab=VDD}
C {sym/nfet.sym} 1560 2400 0 0 {name=NSWN3 model=nmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1580 2370 0 0 {name=l333 lab=SNM3}
C {lab_pin.sym} 1580 2430 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 1540 2400 0 0 {name=l335 lab=DN}
C {lab_pin.sym} 1580 2400 0 0 {name=l336 lab=VSS}
C {sym/nfet.sym} 1820 2400 0 0 {name=NSWND3 model=nmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1840 2370 0 0 {name=l337 lab=SND3}
C {lab_pin.sym} 1840 2430 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 1800 2400 0 0 {name=l339 lab=DNB}
C {lab_pin.sym} 1840 2400 0 0 {name=l340 lab=VSS}
C {sym/pfet.sym} 0 2600 0 0 {name=NP3 model=pmos_lvt l=160n nfin=80}
C {lab_pin.sym} 20 2570 0 0 {name=l341 lab=SPM3}
C {lab_pin.sym} 20 2630 0 0 {name=l342 lab=VCTRL}
C {lab_pin.sym} -20 2600 0 0 {name=l343 lab=GP3}
C {lab_pin.sym} 20 2600 0 0 {name=l344 lab=VDD}
T {8 units: l=160n keeps Id within 4% over the window} -30 2645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2600 0 0 {name=NPD3 model=pmos_lvt l=160n nfin=80}
C {lab_pin.sym} 280 2570 0 0 {name=l345 lab=SPD3}
C {lab_pin.sym} 280 2630 0 0 {name=l346 lab=VDUM}
C {lab_pin.sym} 240 2600 0 0 {name=l347 lab=GP3}
C {lab_pin.sym} 280 2600 0 0 {name=l348 lab=VDD}
T {dummy} 230 2645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 2600 0 0 {name=NN3 model=nmos_lvt l=320n nfin=40}
C {lab_pin.sym} 540 2570 0 0 {name=l349 lab=VCTRL}
C {lab_pin.sym} 540 2630 0 0 {name=l350 lab=SNM3}
C {lab_pin.sym} 500 2600 0 0 {name=l351 lab=GN3}
C {lab_pin.sym} 540 2600 0 0 {name=l352 lab=VSS}
T {8 units: same gate area as the PMOS unit} 490 2645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 2600 0 0 {name=NND3 model=nmos_lvt l=320n nfin=40}
C {lab_pin.sym} 800 2570 0 0 {name=l353 lab=VDUM}
C {lab_pin.sym} 800 2630 0 0 {name=l354 lab=SND3}
C {lab_pin.sym} 760 2600 0 0 {name=l355 lab=GN3}
C {lab_pin.sym} 800 2600 0 0 {name=l356 lab=VSS}
T {dummy} 750 2645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 2200 0 0 {name=NG3p2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l525 lab=VDD}
C {lab_pin.sym} 2100 2230 0 0 {name=l526 lab=G3_s0}
C {lab_pin.sym} 2060 2200 0 0 {name=l527 lab=EN}
C {lab_pin.sym} 2100 2200 0 0 {name=l528 lab=VDD}
T {stack node held while EN is low, 1 fin} 2050 2245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 2600 0 0 {name=NOFFP3 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1060 2570 0 0 {name=l529 lab=SPM3}
C {lab_pin.sym} 1060 2630 0 0 {name=l530 lab=VSS}
C {lab_pin.sym} 1020 2600 0 0 {name=l531 lab=EB3}
C {lab_pin.sym} 1060 2600 0 0 {name=l532 lab=VSS}
T {SPM on VSS when off} 1010 2645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 2600 0 0 {name=NOFFN3 model=pmos_rvt l=320n nfin=1}
C {lab_pin.sym} 1320 2570 0 0 {name=l533 lab=VDD}
C {lab_pin.sym} 1320 2630 0 0 {name=l534 lab=SNM3}
C {lab_pin.sym} 1280 2600 0 0 {name=l535 lab=E3}
C {lab_pin.sym} 1320 2600 0 0 {name=l536 lab=VDD}
T {SNM on VDD when off} 1270 2645 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 2600 0 0 {name=NOFFPD3 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1580 2570 0 0 {name=l537 lab=VDD}
C {lab_pin.sym} 1580 2630 0 0 {name=l538 lab=SPD3}
C {lab_pin.sym} 1540 2600 0 0 {name=l539 lab=E3}
C {lab_pin.sym} 1580 2600 0 0 {name=l540 lab=VDD}
T {SPD on VDD when off} 1530 2645 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 2600 0 0 {name=NOFFND3 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1840 2570 0 0 {name=l541 lab=SND3}
C {lab_pin.sym} 1840 2630 0 0 {name=l542 lab=VSS}
C {lab_pin.sym} 1800 2600 0 0 {name=l543 lab=EB3}
C {lab_pin.sym} 1840 2600 0 0 {name=l544 lab=VSS}
T {SND on VSS when off} 1790 2645 0 0 0.15 0.15 {}
T {Bit 4: weight 16} -20 2705 0 0 0.22 0.22 {}
C {sym/pfet.sym} 0 2800 0 0 {name=NG4p0 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 20 2830 0 0 {name=l358 lab=EB4}
C {lab_pin.sym} -20 2800 0 0 {name=l359 lab=T4}
C {lab_pin.sym} 20 2800 0 0 {name=l360 lab=VDD}
T {bit enable} -30 2845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 2800 0 0 {name=NG4p1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 2770 0 0 {name=l361 lab=VDD}
C {lab_pin.sym} 280 2830 0 0 {name=l362 lab=EB4}
C {lab_pin.sym} 240 2800 0 0 {name=l363 lab=EN}
C {lab_pin.sym} 280 2800 0 0 {name=l364 lab=VDD}
C {sym/nfet.sym} 520 2800 0 0 {name=NG4n0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 2770 0 0 {name=l365 lab=EB4}
C {lab_pin.sym} 540 2830 0 0 {name=l366 lab=G4_s0}
C {lab_pin.sym} 500 2800 0 0 {name=l367 lab=T4}
C {lab_pin.sym} 540 2800 0 0 {name=l368 lab=VSS}
C {sym/nfet.sym} 780 2800 0 0 {name=NG4n1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 2770 0 0 {name=l369 lab=G4_s0}
C {lab_pin.sym} 800 2830 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 760 2800 0 0 {name=l371 lab=EN}
C {lab_pin.sym} 800 2800 0 0 {name=l372 lab=VSS}
C {sym/pfet.sym} 1040 2800 0 0 {name=NI4p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 2770 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 1060 2830 0 0 {name=l374 lab=E4}
C {lab_pin.sym} 1020 2800 0 0 {name=l375 lab=EB4}
C {lab_pin.sym} 1060 2800 0 0 {name=l376 lab=VDD}
C {sym/nfet.sym} 1300 2800 0 0 {name=NI4n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 2770 0 0 {name=l377 lab=E4}
C {lab_pin.sym} 1320 2830 0 0 {name=l378 lab=VSS}
C {lab_pin.sym} 1280 2800 0 0 {name=l379 lab=EB4}
C {lab_pin.sym} 1320 2800 0 0 {name=l380 lab=VSS}
C {sym/nfet.sym} 1560 2800 0 0 {name=NTP4n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 2770 0 0 {name=l381 lab=GP4}
C {lab_pin.sym} 1580 2830 0 0 {name=l382 lab=BP}
C {lab_pin.sym} 1540 2800 0 0 {name=l383 lab=E4}
C {lab_pin.sym} 1580 2800 0 0 {name=l384 lab=VSS}
T {gate to BP} 1530 2845 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 2800 0 0 {name=NTP4p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 2770 0 0 {name=l385 lab=BP}
C {lab_pin.sym} 1840 2830 0 0 {name=l386 lab=GP4}
C {lab_pin.sym} 1800 2800 0 0 {name=l387 lab=EB4}
C {lab_pin.sym} 1840 2800 0 0 {name=l388 lab=VDD}
C {sym/pfet.sym} 0 3000 0 0 {name=NUP4 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 20 3030 0 0 {name=l390 lab=GP4}
C {lab_pin.sym} -20 3000 0 0 {name=l391 lab=E4}
C {lab_pin.sym} 20 3000 0 0 {name=l392 lab=VDD}
T {gate off} -30 3045 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 3000 0 0 {name=NTN4n model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 280 2970 0 0 {name=l393 lab=GN4}
C {lab_pin.sym} 280 3030 0 0 {name=l394 lab=BN}
C {lab_pin.sym} 240 3000 0 0 {name=l395 lab=E4}
C {lab_pin.sym} 280 3000 0 0 {name=l396 lab=VSS}
T {gate to BN} 230 3045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 520 3000 0 0 {name=NTN4p model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 540 2970 0 0 {name=l397 lab=BN}
C {lab_pin.sym} 540 3030 0 0 {name=l398 lab=GN4}
C {lab_pin.sym} 500 3000 0 0 {name=l399 lab=EB4}
C {lab_pin.sym} 540 3000 0 0 {name=l400 lab=VDD}
C {sym/nfet.sym} 780 3000 0 0 {name=NDW4 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 800 2970 0 0 {name=l401 lab=GN4}
C {lab_pin.sym} 800 3030 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 760 3000 0 0 {name=l403 lab=EB4}
C {lab_pin.sym} 800 3000 0 0 {name=l404 lab=VSS}
T {gate off} 750 3045 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 3000 0 0 {name=NSWP4 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1060 2970 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 1060 3030 0 0 {name=l406 lab=SPM4}
C {lab_pin.sym} 1020 3000 0 0 {name=l407 lab=UPB}
C {lab_pin.sym} 1060 3000 0 0 {name=l408 lab=VDD}
C {sym/pfet.sym} 1300 3000 0 0 {name=NSWPD4 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1320 2970 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 1320 3030 0 0 {name=l410 lab=SPD4}
C {lab_pin.sym} 1280 3000 0 0 {name=l411 lab=UP}
C {lab_pin.sym} 1320 3000 0 0 {name=l412 lab=VDD}
C {sym/nfet.sym} 1560 3000 0 0 {name=NSWN4 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1580 2970 0 0 {name=l413 lab=SNM4}
C {lab_pin.sym} 1580 3030 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1540 3000 0 0 {name=l415 lab=DN}
C {lab_pin.sym} 1580 3000 0 0 {name=l416 lab=VSS}
C {sym/nfet.sym} 1820 3000 0 0 {name=NSWND4 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1840 2970 0 0 {name=l417 lab=SND4}
C {lab_pin.sym} 1840 3030 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 1800 3000 0 0 {name=l419 lab=DNB}
C {lab_pin.sym} 1840 3000 0 0 {name=l420 lab=VSS}
C {sym/pfet.sym} 0 3200 0 0 {name=NP4 model=pmos_lvt l=160n nfin=160}
C {lab_pin.sym} 20 3170 0 0 {name=l421 lab=SPM4}
C {lab_pin.sym} 20 3230 0 0 {name=l422 lab=VCTRL}
C {lab_pin.sym} -20 3200 0 0 {name=l423 lab=GP4}
C {lab_pin.sym} 20 3200 0 0 {name=l424 lab=VDD}
T {16 units: l=160n keeps Id within 4% over the window} -30 3245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 260 3200 0 0 {name=NPD4 model=pmos_lvt l=160n nfin=160}
C {lab_pin.sym} 280 3170 0 0 {name=l425 lab=SPD4}
C {lab_pin.sym} 280 3230 0 0 {name=l426 lab=VDUM}
C {lab_pin.sym} 240 3200 0 0 {name=l427 lab=GP4}
C {lab_pin.sym} 280 3200 0 0 {name=l428 lab=VDD}
T {dummy} 230 3245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 520 3200 0 0 {name=NN4 model=nmos_lvt l=320n nfin=80}
C {lab_pin.sym} 540 3170 0 0 {name=l429 lab=VCTRL}
C {lab_pin.sym} 540 3230 0 0 {name=l430 lab=SNM4}
C {lab_pin.sym} 500 3200 0 0 {name=l431 lab=GN4}
C {lab_pin.sym} 540 3200 0 0 {name=l432 lab=VSS}
T {16 units: same gate area as the PMOS unit} 490 3245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 780 3200 0 0 {name=NND4 model=nmos_lvt l=320n nfin=80}
C {lab_pin.sym} 800 3170 0 0 {name=l433 lab=VDUM}
C {lab_pin.sym} 800 3230 0 0 {name=l434 lab=SND4}
C {lab_pin.sym} 760 3200 0 0 {name=l435 lab=GN4}
C {lab_pin.sym} 800 3200 0 0 {name=l436 lab=VSS}
T {dummy} 750 3245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 2800 0 0 {name=NG4p2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 2770 0 0 {name=l545 lab=VDD}
C {lab_pin.sym} 2100 2830 0 0 {name=l546 lab=G4_s0}
C {lab_pin.sym} 2060 2800 0 0 {name=l547 lab=EN}
C {lab_pin.sym} 2100 2800 0 0 {name=l548 lab=VDD}
T {stack node held while EN is low, 1 fin} 2050 2845 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1040 3200 0 0 {name=NOFFP4 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1060 3170 0 0 {name=l549 lab=SPM4}
C {lab_pin.sym} 1060 3230 0 0 {name=l550 lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=l551 lab=EB4}
C {lab_pin.sym} 1060 3200 0 0 {name=l552 lab=VSS}
T {SPM on VSS when off} 1010 3245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1300 3200 0 0 {name=NOFFN4 model=pmos_rvt l=320n nfin=1}
C {lab_pin.sym} 1320 3170 0 0 {name=l553 lab=VDD}
C {lab_pin.sym} 1320 3230 0 0 {name=l554 lab=SNM4}
C {lab_pin.sym} 1280 3200 0 0 {name=l555 lab=E4}
C {lab_pin.sym} 1320 3200 0 0 {name=l556 lab=VDD}
T {SNM on VDD when off} 1270 3245 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 3200 0 0 {name=NOFFPD4 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1580 3170 0 0 {name=l557 lab=VDD}
C {lab_pin.sym} 1580 3230 0 0 {name=l558 lab=SPD4}
C {lab_pin.sym} 1540 3200 0 0 {name=l559 lab=E4}
C {lab_pin.sym} 1580 3200 0 0 {name=l560 lab=VDD}
T {SPD on VDD when off} 1530 3245 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1820 3200 0 0 {name=NOFFND4 model=nmos_rvt l=160n nfin=1}
C {lab_pin.sym} 1840 3170 0 0 {name=l561 lab=SND4}
C {lab_pin.sym} 1840 3230 0 0 {name=l562 lab=VSS}
C {lab_pin.sym} 1800 3200 0 0 {name=l563 lab=EB4}
C {lab_pin.sym} 1840 3200 0 0 {name=l564 lab=VSS}
T {SND on VSS when off} 1790 3245 0 0 0.15 0.15 {}
T {Dummy node follower: 5T amplifier in unity gain, 5 uA tail} -20 3305 0 0 0.22 0.22 {}
C {sym/nfet.sym} 0 3400 0 0 {name=NFI1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 3370 0 0 {name=l437 lab=FM}
C {lab_pin.sym} 20 3430 0 0 {name=l438 lab=FT}
C {lab_pin.sym} -20 3400 0 0 {name=l439 lab=VCTRL}
C {lab_pin.sym} 20 3400 0 0 {name=l440 lab=VSS}
T {input on VCTRL: 4 fins keep gate leakage low} -30 3445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 260 3400 0 0 {name=NFI2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 280 3370 0 0 {name=l441 lab=VDUM}
C {lab_pin.sym} 280 3430 0 0 {name=l442 lab=FT}
C {lab_pin.sym} 240 3400 0 0 {name=l443 lab=VDUM}
C {lab_pin.sym} 280 3400 0 0 {name=l444 lab=VSS}
C {sym/pfet.sym} 520 3400 0 0 {name=NFL1 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 540 3370 0 0 {name=l445 lab=VDD}
C {lab_pin.sym} 540 3430 0 0 {name=l446 lab=FM}
C {lab_pin.sym} 500 3400 0 0 {name=l447 lab=FM}
C {lab_pin.sym} 540 3400 0 0 {name=l448 lab=VDD}
T {mirror load} 490 3445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 3400 0 0 {name=NFL2 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 800 3370 0 0 {name=l449 lab=VDD}
C {lab_pin.sym} 800 3430 0 0 {name=l450 lab=VDUM}
C {lab_pin.sym} 760 3400 0 0 {name=l451 lab=FM}
C {lab_pin.sym} 800 3400 0 0 {name=l452 lab=VDD}
C {sym/nfet.sym} 1040 3400 0 0 {name=NFT model=nmos_lvt l=320n nfin=10}
C {lab_pin.sym} 1060 3370 0 0 {name=l453 lab=FT}
C {lab_pin.sym} 1060 3430 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 1020 3400 0 0 {name=l455 lab=BN}
C {lab_pin.sym} 1060 3400 0 0 {name=l456 lab=VSS}
T {tail, 2 units} 1010 3445 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 3400 0 0 {name=NCDUM model=nmos_lvt l=1u nfin=680}
C {lab_pin.sym} 1280 3400 0 0 {name=l457 lab=VDUM}
C {lab_pin.sym} 1320 3370 0 0 {name=l458 lab=VSS}
C {lab_pin.sym} 1320 3400 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 1320 3430 0 0 {name=l460 lab=VSS}
T {gate capacitor, about 1 pF at 0.35 V: holds VDUM while one dummy is off during a pulse} 1270 3445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1560 3400 0 0 {name=NFMOFF model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1580 3370 0 0 {name=l565 lab=VDD}
C {lab_pin.sym} 1580 3430 0 0 {name=l566 lab=FM}
C {lab_pin.sym} 1540 3400 0 0 {name=l567 lab=EN}
C {lab_pin.sym} 1580 3400 0 0 {name=l568 lab=VDD}
T {FM held at VDD when off, 1 fin} 1530 3445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1820 3400 0 0 {name=NFTOFF model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1840 3370 0 0 {name=l569 lab=VDD}
C {lab_pin.sym} 1840 3430 0 0 {name=l570 lab=FT}
C {lab_pin.sym} 1800 3400 0 0 {name=l571 lab=EN}
C {lab_pin.sym} 1840 3400 0 0 {name=l572 lab=VDD}
T {FT held at VDD when off} 1790 3445 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2080 3400 0 0 {name=NDUMOFF model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2100 3370 0 0 {name=l573 lab=VDD}
C {lab_pin.sym} 2100 3430 0 0 {name=l574 lab=VDUM}
C {lab_pin.sym} 2060 3400 0 0 {name=l575 lab=EN}
C {lab_pin.sym} 2100 3400 0 0 {name=l576 lab=VDD}
T {VDUM held at VDD when off} 2050 3445 0 0 0.15 0.15 {}
