v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym/pfet.sym} 200 200 0 0 {name=NPE model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=VDD}
T {logic inverter, 2 fins} 240 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 200 0 0 {name=NNE model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 640 170 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 600 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 640 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l8 lab=VSS}
T {logic inverter, 2 fins} 660 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 200 0 0 {name=NPH model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=SEL_HI}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=SHB}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=VDD}
T {logic inverter, 2 fins} 1080 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 200 0 0 {name=NNH model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=SHB}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=SEL_HI}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=VSS}
T {logic inverter, 2 fins} 1500 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 200 0 0 {name=NPL model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=SEL_LO}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=SLB}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=VDD}
T {logic inverter, 2 fins} 1920 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 200 0 0 {name=NNL model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=SLB}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=SEL_LO}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=VSS}
T {logic inverter, 2 fins} 2340 240 0 0 0.2 0.2 {}
C {sym/res.sym} 200 460 0 0 {name=RPM value="\{3k*res_scale\}"}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 200 490 0 0 {name=l26 lab=SPM}
T {degeneration, 30 mV at 10 uA} 240 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 460 0 0 {name=NPM model=pmos_lvt l=4u nfin=1024}
C {lab_pin.sym} 640 430 0 0 {name=l27 lab=SPM}
C {lab_pin.sym} 600 460 0 0 {name=l28 lab=IBN}
C {lab_pin.sym} 640 490 0 0 {name=l29 lab=IBN}
C {lab_pin.sym} 640 460 0 0 {name=l30 lab=VDD}
T {diode on IBN: 1024 fins at 4u, 30 mV degeneration; its offset is the whole step's, and fins rather than degeneration keep the mirror matched with 0.2 V of drain headroom; at 2u the copies' drain voltages added 2% to the step} 660 500 0 0 0.2 0.2 {}
C {sym/res.sym} 1040 460 0 0 {name=RPT value="\{2k*res_scale\}"}
C {lab_pin.sym} 1040 430 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1040 490 0 0 {name=l32 lab=SPT}
T {degeneration, 30 mV at 15 uA} 1080 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 460 0 0 {name=NPT model=pmos_lvt l=4u nfin=1536}
C {lab_pin.sym} 1480 430 0 0 {name=l33 lab=SPT}
C {lab_pin.sym} 1440 460 0 0 {name=l34 lab=IBN}
C {lab_pin.sym} 1480 490 0 0 {name=l35 lab=TP}
C {lab_pin.sym} 1480 460 0 0 {name=l36 lab=VDD}
T {push source: 3/2 of NPM, 15 uA, 1536 fins at 4u for matching} 1500 500 0 0 0.2 0.2 {}
C {sym/res.sym} 1880 460 0 0 {name=RPC value="\{2k*res_scale\}"}
C {lab_pin.sym} 1880 430 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1880 490 0 0 {name=l38 lab=SPC}
T {degeneration, 30 mV at 15 uA} 1920 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 460 0 0 {name=NPC model=pmos_lvt l=4u nfin=1536}
C {lab_pin.sym} 2320 430 0 0 {name=l39 lab=SPC}
C {lab_pin.sym} 2280 460 0 0 {name=l40 lab=IBN}
C {lab_pin.sym} 2320 490 0 0 {name=l41 lab=NM}
C {lab_pin.sym} 2320 460 0 0 {name=l42 lab=VDD}
T {copy for the pull path: 3/2 of NPM, 15 uA, 1536 fins at 4u for matching} 2340 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 720 0 0 {name=NNM model=nmos_lvt l=4u nfin=1536}
C {lab_pin.sym} 220 690 0 0 {name=l43 lab=NM}
C {lab_pin.sym} 180 720 0 0 {name=l44 lab=NM}
C {lab_pin.sym} 220 750 0 0 {name=l45 lab=SNM}
C {lab_pin.sym} 220 720 0 0 {name=l46 lab=VSS}
T {pull mirror diode, 15 uA, 1536 fins at 4u for matching} 240 760 0 0 0.2 0.2 {}
C {sym/res.sym} 620 720 0 0 {name=RNM value="\{2k*res_scale\}"}
C {lab_pin.sym} 620 690 0 0 {name=l47 lab=SNM}
C {lab_pin.sym} 620 750 0 0 {name=l48 lab=VSS}
T {degeneration, 30 mV at 15 uA} 660 760 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 720 0 0 {name=NNT model=nmos_lvt l=4u nfin=1536}
C {lab_pin.sym} 1060 690 0 0 {name=l49 lab=TN}
C {lab_pin.sym} 1020 720 0 0 {name=l50 lab=NM}
C {lab_pin.sym} 1060 750 0 0 {name=l51 lab=SNT}
C {lab_pin.sym} 1060 720 0 0 {name=l52 lab=VSS}
T {pull sink: 1/1 of NNM, 15 uA} 1080 760 0 0 0.2 0.2 {}
C {sym/res.sym} 1460 720 0 0 {name=RNT value="\{2k*res_scale\}"}
C {lab_pin.sym} 1460 690 0 0 {name=l53 lab=SNT}
C {lab_pin.sym} 1460 750 0 0 {name=l54 lab=VSS}
T {degeneration, 30 mV at 15 uA} 1500 760 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 720 0 0 {name=NSH model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1900 690 0 0 {name=l55 lab=TP}
C {lab_pin.sym} 1860 720 0 0 {name=l56 lab=SHB}
C {lab_pin.sym} 1900 750 0 0 {name=l57 lab=MID}
C {lab_pin.sym} 1900 720 0 0 {name=l58 lab=VDD}
T {SEL_HI: push into MID; 24 fins keep the drop near 10 mV} 1920 760 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 720 0 0 {name=NSHD model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2320 690 0 0 {name=l59 lab=TP}
C {lab_pin.sym} 2280 720 0 0 {name=l60 lab=SEL_HI}
C {lab_pin.sym} 2320 750 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2320 720 0 0 {name=l62 lab=VDD}
T {dummy: TP rests one Vth above VSS} 2340 760 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 980 0 0 {name=NSL model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 950 0 0 {name=l63 lab=TN}
C {lab_pin.sym} 180 980 0 0 {name=l64 lab=SEL_LO}
C {lab_pin.sym} 220 1010 0 0 {name=l65 lab=MID}
C {lab_pin.sym} 220 980 0 0 {name=l66 lab=VSS}
T {SEL_LO: pull from MID; 24 fins keep the drop near 10 mV} 240 1020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 980 0 0 {name=NSLD model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 640 950 0 0 {name=l67 lab=TN}
C {lab_pin.sym} 600 980 0 0 {name=l68 lab=SLB}
C {lab_pin.sym} 640 1010 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 640 980 0 0 {name=l70 lab=VSS}
T {dummy: TN rests one Vth below VDD} 660 1020 0 0 0.2 0.2 {}
C {sym/res.sym} 1040 980 0 0 {name=RT value="\{10k*res_scale\}"}
C {lab_pin.sym} 1040 950 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1040 1010 0 0 {name=l72 lab=MID}
T {upper half of the divider} 1080 1020 0 0 0.2 0.2 {}
C {sym/res.sym} 1460 980 0 0 {name=RD value="\{10k*res_scale\}"}
C {lab_pin.sym} 1460 950 0 0 {name=l73 lab=MID}
C {lab_pin.sym} 1460 1010 0 0 {name=l74 lab=VSS}
T {lower half of the divider} 1500 1020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 980 0 0 {name=NTN model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1900 950 0 0 {name=l75 lab=MID}
C {lab_pin.sym} 1860 980 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 1900 1010 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 1900 980 0 0 {name=l78 lab=VSS}
T {32 fins: 0.55 k on at ss, leakage near 0.2 nA at ss 125 C} 1920 1020 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 980 0 0 {name=NTP model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 2320 950 0 0 {name=l79 lab=MID}
C {lab_pin.sym} 2280 980 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 2320 1010 0 0 {name=l81 lab=VCTRL}
C {lab_pin.sym} 2320 980 0 0 {name=l82 lab=VDD}
T {32 fins, matched to NTN} 2340 1020 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1240 0 0 {name=NPI0 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 1210 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 180 1240 0 0 {name=l84 lab=D0}
C {lab_pin.sym} 220 1270 0 0 {name=l85 lab=D0B}
C {lab_pin.sym} 220 1240 0 0 {name=l86 lab=VDD}
T {logic inverter, 2 fins} 240 1280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 1240 0 0 {name=NNI0 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 640 1210 0 0 {name=l87 lab=D0B}
C {lab_pin.sym} 600 1240 0 0 {name=l88 lab=D0}
C {lab_pin.sym} 640 1270 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 640 1240 0 0 {name=l90 lab=VSS}
T {logic inverter, 2 fins} 660 1280 0 0 0.2 0.2 {}
C {sym/res.sym} 1040 1240 0 0 {name=RPD0 value="\{32k*res_scale\}"}
C {lab_pin.sym} 1040 1210 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1040 1270 0 0 {name=l92 lab=SPD0}
T {degeneration, 30 mV at 1/16 of I_t, as RPT} 1080 1280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 1240 0 0 {name=NPD0 model=pmos_lvt l=1u nfin=24}
C {lab_pin.sym} 1480 1210 0 0 {name=l93 lab=SPD0}
C {lab_pin.sym} 1440 1240 0 0 {name=l94 lab=IBN}
C {lab_pin.sym} 1480 1270 0 0 {name=l95 lab=TPD0}
C {lab_pin.sym} 1480 1240 0 0 {name=l96 lab=VDD}
T {D0 push source, 1/16 of I_t: 24 fins at 1u keep the fins per length and degeneration of NPT, so the ratio holds over corners and temperature; at 4u the DAC's gate tunnelling took 1.2% of the IBN current and shrank the trim step} 1500 1280 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 1240 0 0 {name=NND0 model=nmos_lvt l=1u nfin=24}
C {lab_pin.sym} 1900 1210 0 0 {name=l97 lab=TND0}
C {lab_pin.sym} 1860 1240 0 0 {name=l98 lab=NM}
C {lab_pin.sym} 1900 1270 0 0 {name=l99 lab=SND0}
C {lab_pin.sym} 1900 1240 0 0 {name=l100 lab=VSS}
T {D0 pull sink, 1/16 of I_t from NNM: 24 fins at 1u, the fins per length and degeneration of NNT} 1920 1280 0 0 0.2 0.2 {}
C {sym/res.sym} 2300 1240 0 0 {name=RND0 value="\{32k*res_scale\}"}
C {lab_pin.sym} 2300 1210 0 0 {name=l101 lab=SND0}
C {lab_pin.sym} 2300 1270 0 0 {name=l102 lab=VSS}
T {degeneration, 30 mV at 1/16 of I_t, as RNT} 2340 1280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1500 0 0 {name=NSP0 model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} 220 1470 0 0 {name=l103 lab=TPD0}
C {lab_pin.sym} 180 1500 0 0 {name=l104 lab=D0B}
C {lab_pin.sym} 220 1530 0 0 {name=l105 lab=UBUS}
C {lab_pin.sym} 220 1500 0 0 {name=l106 lab=VDD}
T {D0 onto the push bus: 6 fins, scaled with the bit, 3 mV at ss with MID at the top code} 240 1540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 1500 0 0 {name=NSPD0 model=pmos_lvt l=40n nfin=6}
C {lab_pin.sym} 640 1470 0 0 {name=l107 lab=TPD0}
C {lab_pin.sym} 600 1500 0 0 {name=l108 lab=D0}
C {lab_pin.sym} 640 1530 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 640 1500 0 0 {name=l110 lab=VDD}
T {dump: an off bit's TPD0 rests one Vth above VSS, so NSP0 is reverse biased and leaks nothing into MID} 660 1540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 1500 0 0 {name=NSN0 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1060 1470 0 0 {name=l111 lab=DBUS}
C {lab_pin.sym} 1020 1500 0 0 {name=l112 lab=D0}
C {lab_pin.sym} 1060 1530 0 0 {name=l113 lab=TND0}
C {lab_pin.sym} 1060 1500 0 0 {name=l114 lab=VSS}
T {D0 onto the pull bus: 6 fins, 2 mV at ss with MID at the bottom code} 1080 1540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 1500 0 0 {name=NSND0 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1480 1470 0 0 {name=l115 lab=TND0}
C {lab_pin.sym} 1440 1500 0 0 {name=l116 lab=D0B}
C {lab_pin.sym} 1480 1530 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1480 1500 0 0 {name=l118 lab=VSS}
T {dump: an off bit's TND0 rests one Vth below VDD, so NSN0 is reverse biased} 1500 1540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 1500 0 0 {name=NPI1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1900 1470 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1860 1500 0 0 {name=l120 lab=D1}
C {lab_pin.sym} 1900 1530 0 0 {name=l121 lab=D1B}
C {lab_pin.sym} 1900 1500 0 0 {name=l122 lab=VDD}
T {logic inverter, 2 fins} 1920 1540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 1500 0 0 {name=NNI1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2320 1470 0 0 {name=l123 lab=D1B}
C {lab_pin.sym} 2280 1500 0 0 {name=l124 lab=D1}
C {lab_pin.sym} 2320 1530 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2320 1500 0 0 {name=l126 lab=VSS}
T {logic inverter, 2 fins} 2340 1540 0 0 0.2 0.2 {}
C {sym/res.sym} 200 1760 0 0 {name=RPD1 value="\{16k*res_scale\}"}
C {lab_pin.sym} 200 1730 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 200 1790 0 0 {name=l128 lab=SPD1}
T {degeneration, 30 mV at 2/16 of I_t, as RPT} 240 1800 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 1760 0 0 {name=NPD1 model=pmos_lvt l=1u nfin=48}
C {lab_pin.sym} 640 1730 0 0 {name=l129 lab=SPD1}
C {lab_pin.sym} 600 1760 0 0 {name=l130 lab=IBN}
C {lab_pin.sym} 640 1790 0 0 {name=l131 lab=TPD1}
C {lab_pin.sym} 640 1760 0 0 {name=l132 lab=VDD}
T {D1 push source, 2/16 of I_t: 48 fins at 1u keep the fins per length and degeneration of NPT, so the ratio holds over corners and temperature; at 4u the DAC's gate tunnelling took 1.2% of the IBN current and shrank the trim step} 660 1800 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 1760 0 0 {name=NND1 model=nmos_lvt l=1u nfin=48}
C {lab_pin.sym} 1060 1730 0 0 {name=l133 lab=TND1}
C {lab_pin.sym} 1020 1760 0 0 {name=l134 lab=NM}
C {lab_pin.sym} 1060 1790 0 0 {name=l135 lab=SND1}
C {lab_pin.sym} 1060 1760 0 0 {name=l136 lab=VSS}
T {D1 pull sink, 2/16 of I_t from NNM: 48 fins at 1u, the fins per length and degeneration of NNT} 1080 1800 0 0 0.2 0.2 {}
C {sym/res.sym} 1460 1760 0 0 {name=RND1 value="\{16k*res_scale\}"}
C {lab_pin.sym} 1460 1730 0 0 {name=l137 lab=SND1}
C {lab_pin.sym} 1460 1790 0 0 {name=l138 lab=VSS}
T {degeneration, 30 mV at 2/16 of I_t, as RNT} 1500 1800 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 1760 0 0 {name=NSP1 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 1900 1730 0 0 {name=l139 lab=TPD1}
C {lab_pin.sym} 1860 1760 0 0 {name=l140 lab=D1B}
C {lab_pin.sym} 1900 1790 0 0 {name=l141 lab=UBUS}
C {lab_pin.sym} 1900 1760 0 0 {name=l142 lab=VDD}
T {D1 onto the push bus: 12 fins, scaled with the bit, 3 mV at ss with MID at the top code} 1920 1800 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 1760 0 0 {name=NSPD1 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 2320 1730 0 0 {name=l143 lab=TPD1}
C {lab_pin.sym} 2280 1760 0 0 {name=l144 lab=D1}
C {lab_pin.sym} 2320 1790 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 2320 1760 0 0 {name=l146 lab=VDD}
T {dump: an off bit's TPD1 rests one Vth above VSS, so NSP1 is reverse biased and leaks nothing into MID} 2340 1800 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 2020 0 0 {name=NSN1 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 220 1990 0 0 {name=l147 lab=DBUS}
C {lab_pin.sym} 180 2020 0 0 {name=l148 lab=D1}
C {lab_pin.sym} 220 2050 0 0 {name=l149 lab=TND1}
C {lab_pin.sym} 220 2020 0 0 {name=l150 lab=VSS}
T {D1 onto the pull bus: 12 fins, 2 mV at ss with MID at the bottom code} 240 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 2020 0 0 {name=NSND1 model=nmos_lvt l=40n nfin=12}
C {lab_pin.sym} 640 1990 0 0 {name=l151 lab=TND1}
C {lab_pin.sym} 600 2020 0 0 {name=l152 lab=D1B}
C {lab_pin.sym} 640 2050 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 640 2020 0 0 {name=l154 lab=VSS}
T {dump: an off bit's TND1 rests one Vth below VDD, so NSN1 is reverse biased} 660 2060 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 2020 0 0 {name=NPI2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 1990 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1020 2020 0 0 {name=l156 lab=D2}
C {lab_pin.sym} 1060 2050 0 0 {name=l157 lab=D2B}
C {lab_pin.sym} 1060 2020 0 0 {name=l158 lab=VDD}
T {logic inverter, 2 fins} 1080 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 2020 0 0 {name=NNI2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1480 1990 0 0 {name=l159 lab=D2B}
C {lab_pin.sym} 1440 2020 0 0 {name=l160 lab=D2}
C {lab_pin.sym} 1480 2050 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1480 2020 0 0 {name=l162 lab=VSS}
T {logic inverter, 2 fins} 1500 2060 0 0 0.2 0.2 {}
C {sym/res.sym} 1880 2020 0 0 {name=RPD2 value="\{8k*res_scale\}"}
C {lab_pin.sym} 1880 1990 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1880 2050 0 0 {name=l164 lab=SPD2}
T {degeneration, 30 mV at 4/16 of I_t, as RPT} 1920 2060 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 2020 0 0 {name=NPD2 model=pmos_lvt l=1u nfin=96}
C {lab_pin.sym} 2320 1990 0 0 {name=l165 lab=SPD2}
C {lab_pin.sym} 2280 2020 0 0 {name=l166 lab=IBN}
C {lab_pin.sym} 2320 2050 0 0 {name=l167 lab=TPD2}
C {lab_pin.sym} 2320 2020 0 0 {name=l168 lab=VDD}
T {D2 push source, 4/16 of I_t: 96 fins at 1u keep the fins per length and degeneration of NPT, so the ratio holds over corners and temperature; at 4u the DAC's gate tunnelling took 1.2% of the IBN current and shrank the trim step} 2340 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 2280 0 0 {name=NND2 model=nmos_lvt l=1u nfin=96}
C {lab_pin.sym} 220 2250 0 0 {name=l169 lab=TND2}
C {lab_pin.sym} 180 2280 0 0 {name=l170 lab=NM}
C {lab_pin.sym} 220 2310 0 0 {name=l171 lab=SND2}
C {lab_pin.sym} 220 2280 0 0 {name=l172 lab=VSS}
T {D2 pull sink, 4/16 of I_t from NNM: 96 fins at 1u, the fins per length and degeneration of NNT} 240 2320 0 0 0.2 0.2 {}
C {sym/res.sym} 620 2280 0 0 {name=RND2 value="\{8k*res_scale\}"}
C {lab_pin.sym} 620 2250 0 0 {name=l173 lab=SND2}
C {lab_pin.sym} 620 2310 0 0 {name=l174 lab=VSS}
T {degeneration, 30 mV at 4/16 of I_t, as RNT} 660 2320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 2280 0 0 {name=NSP2 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1060 2250 0 0 {name=l175 lab=TPD2}
C {lab_pin.sym} 1020 2280 0 0 {name=l176 lab=D2B}
C {lab_pin.sym} 1060 2310 0 0 {name=l177 lab=UBUS}
C {lab_pin.sym} 1060 2280 0 0 {name=l178 lab=VDD}
T {D2 onto the push bus: 24 fins, scaled with the bit, 3 mV at ss with MID at the top code} 1080 2320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 2280 0 0 {name=NSPD2 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1480 2250 0 0 {name=l179 lab=TPD2}
C {lab_pin.sym} 1440 2280 0 0 {name=l180 lab=D2}
C {lab_pin.sym} 1480 2310 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1480 2280 0 0 {name=l182 lab=VDD}
T {dump: an off bit's TPD2 rests one Vth above VSS, so NSP2 is reverse biased and leaks nothing into MID} 1500 2320 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 2280 0 0 {name=NSN2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1900 2250 0 0 {name=l183 lab=DBUS}
C {lab_pin.sym} 1860 2280 0 0 {name=l184 lab=D2}
C {lab_pin.sym} 1900 2310 0 0 {name=l185 lab=TND2}
C {lab_pin.sym} 1900 2280 0 0 {name=l186 lab=VSS}
T {D2 onto the pull bus: 24 fins, 2 mV at ss with MID at the bottom code} 1920 2320 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 2280 0 0 {name=NSND2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2320 2250 0 0 {name=l187 lab=TND2}
C {lab_pin.sym} 2280 2280 0 0 {name=l188 lab=D2B}
C {lab_pin.sym} 2320 2310 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2320 2280 0 0 {name=l190 lab=VSS}
T {dump: an off bit's TND2 rests one Vth below VDD, so NSN2 is reverse biased} 2340 2320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 2540 0 0 {name=NPI3 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 2510 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 180 2540 0 0 {name=l192 lab=D3}
C {lab_pin.sym} 220 2570 0 0 {name=l193 lab=D3B}
C {lab_pin.sym} 220 2540 0 0 {name=l194 lab=VDD}
T {logic inverter, 2 fins} 240 2580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 2540 0 0 {name=NNI3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 640 2510 0 0 {name=l195 lab=D3B}
C {lab_pin.sym} 600 2540 0 0 {name=l196 lab=D3}
C {lab_pin.sym} 640 2570 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 640 2540 0 0 {name=l198 lab=VSS}
T {logic inverter, 2 fins} 660 2580 0 0 0.2 0.2 {}
C {sym/res.sym} 1040 2540 0 0 {name=RPD3 value="\{4k*res_scale\}"}
C {lab_pin.sym} 1040 2510 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1040 2570 0 0 {name=l200 lab=SPD3}
T {degeneration, 30 mV at 8/16 of I_t, as RPT} 1080 2580 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 2540 0 0 {name=NPD3 model=pmos_lvt l=1u nfin=192}
C {lab_pin.sym} 1480 2510 0 0 {name=l201 lab=SPD3}
C {lab_pin.sym} 1440 2540 0 0 {name=l202 lab=IBN}
C {lab_pin.sym} 1480 2570 0 0 {name=l203 lab=TPD3}
C {lab_pin.sym} 1480 2540 0 0 {name=l204 lab=VDD}
T {D3 push source, 8/16 of I_t: 192 fins at 1u keep the fins per length and degeneration of NPT, so the ratio holds over corners and temperature; at 4u the DAC's gate tunnelling took 1.2% of the IBN current and shrank the trim step} 1500 2580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 2540 0 0 {name=NND3 model=nmos_lvt l=1u nfin=192}
C {lab_pin.sym} 1900 2510 0 0 {name=l205 lab=TND3}
C {lab_pin.sym} 1860 2540 0 0 {name=l206 lab=NM}
C {lab_pin.sym} 1900 2570 0 0 {name=l207 lab=SND3}
C {lab_pin.sym} 1900 2540 0 0 {name=l208 lab=VSS}
T {D3 pull sink, 8/16 of I_t from NNM: 192 fins at 1u, the fins per length and degeneration of NNT} 1920 2580 0 0 0.2 0.2 {}
C {sym/res.sym} 2300 2540 0 0 {name=RND3 value="\{4k*res_scale\}"}
C {lab_pin.sym} 2300 2510 0 0 {name=l209 lab=SND3}
C {lab_pin.sym} 2300 2570 0 0 {name=l210 lab=VSS}
T {degeneration, 30 mV at 8/16 of I_t, as RNT} 2340 2580 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 2800 0 0 {name=NSP3 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 220 2770 0 0 {name=l211 lab=TPD3}
C {lab_pin.sym} 180 2800 0 0 {name=l212 lab=D3B}
C {lab_pin.sym} 220 2830 0 0 {name=l213 lab=UBUS}
C {lab_pin.sym} 220 2800 0 0 {name=l214 lab=VDD}
T {D3 onto the push bus: 48 fins, scaled with the bit, 3 mV at ss with MID at the top code} 240 2840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 2800 0 0 {name=NSPD3 model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 640 2770 0 0 {name=l215 lab=TPD3}
C {lab_pin.sym} 600 2800 0 0 {name=l216 lab=D3}
C {lab_pin.sym} 640 2830 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 640 2800 0 0 {name=l218 lab=VDD}
T {dump: an off bit's TPD3 rests one Vth above VSS, so NSP3 is reverse biased and leaks nothing into MID} 660 2840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 2800 0 0 {name=NSN3 model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 1060 2770 0 0 {name=l219 lab=DBUS}
C {lab_pin.sym} 1020 2800 0 0 {name=l220 lab=D3}
C {lab_pin.sym} 1060 2830 0 0 {name=l221 lab=TND3}
C {lab_pin.sym} 1060 2800 0 0 {name=l222 lab=VSS}
T {D3 onto the pull bus: 48 fins, 2 mV at ss with MID at the bottom code} 1080 2840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 2800 0 0 {name=NSND3 model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 1480 2770 0 0 {name=l223 lab=TND3}
C {lab_pin.sym} 1440 2800 0 0 {name=l224 lab=D3B}
C {lab_pin.sym} 1480 2830 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1480 2800 0 0 {name=l226 lab=VSS}
T {dump: an off bit's TND3 rests one Vth below VDD, so NSN3 is reverse biased} 1500 2840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 2800 0 0 {name=NPI4 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1900 2770 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 1860 2800 0 0 {name=l228 lab=D4}
C {lab_pin.sym} 1900 2830 0 0 {name=l229 lab=D4B}
C {lab_pin.sym} 1900 2800 0 0 {name=l230 lab=VDD}
T {logic inverter, 2 fins} 1920 2840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 2800 0 0 {name=NNI4 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2320 2770 0 0 {name=l231 lab=D4B}
C {lab_pin.sym} 2280 2800 0 0 {name=l232 lab=D4}
C {lab_pin.sym} 2320 2830 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 2320 2800 0 0 {name=l234 lab=VSS}
T {logic inverter, 2 fins} 2340 2840 0 0 0.2 0.2 {}
C {sym/res.sym} 200 3060 0 0 {name=RPD4 value="\{2k*res_scale\}"}
C {lab_pin.sym} 200 3030 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 200 3090 0 0 {name=l236 lab=SPD4}
T {degeneration, 30 mV at 16/16 of I_t, as RPT} 240 3100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 3060 0 0 {name=NPD4 model=pmos_lvt l=1u nfin=384}
C {lab_pin.sym} 640 3030 0 0 {name=l237 lab=SPD4}
C {lab_pin.sym} 600 3060 0 0 {name=l238 lab=IBN}
C {lab_pin.sym} 640 3090 0 0 {name=l239 lab=TPD4}
C {lab_pin.sym} 640 3060 0 0 {name=l240 lab=VDD}
T {D4 push source, 16/16 of I_t: 384 fins at 1u keep the fins per length and degeneration of NPT, so the ratio holds over corners and temperature; at 4u the DAC's gate tunnelling took 1.2% of the IBN current and shrank the trim step} 660 3100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 3060 0 0 {name=NND4 model=nmos_lvt l=1u nfin=384}
C {lab_pin.sym} 1060 3030 0 0 {name=l241 lab=TND4}
C {lab_pin.sym} 1020 3060 0 0 {name=l242 lab=NM}
C {lab_pin.sym} 1060 3090 0 0 {name=l243 lab=SND4}
C {lab_pin.sym} 1060 3060 0 0 {name=l244 lab=VSS}
T {D4 pull sink, 16/16 of I_t from NNM: 384 fins at 1u, the fins per length and degeneration of NNT} 1080 3100 0 0 0.2 0.2 {}
C {sym/res.sym} 1460 3060 0 0 {name=RND4 value="\{2k*res_scale\}"}
C {lab_pin.sym} 1460 3030 0 0 {name=l245 lab=SND4}
C {lab_pin.sym} 1460 3090 0 0 {name=l246 lab=VSS}
T {degeneration, 30 mV at 16/16 of I_t, as RNT} 1500 3100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 3060 0 0 {name=NSP4 model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 1900 3030 0 0 {name=l247 lab=TPD4}
C {lab_pin.sym} 1860 3060 0 0 {name=l248 lab=D4B}
C {lab_pin.sym} 1900 3090 0 0 {name=l249 lab=UBUS}
C {lab_pin.sym} 1900 3060 0 0 {name=l250 lab=VDD}
T {D4 onto the push bus: 96 fins, scaled with the bit, 3 mV at ss with MID at the top code} 1920 3100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2300 3060 0 0 {name=NSPD4 model=pmos_lvt l=40n nfin=96}
C {lab_pin.sym} 2320 3030 0 0 {name=l251 lab=TPD4}
C {lab_pin.sym} 2280 3060 0 0 {name=l252 lab=D4}
C {lab_pin.sym} 2320 3090 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2320 3060 0 0 {name=l254 lab=VDD}
T {dump: an off bit's TPD4 rests one Vth above VSS, so NSP4 is reverse biased and leaks nothing into MID} 2340 3100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 3320 0 0 {name=NSN4 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 220 3290 0 0 {name=l255 lab=DBUS}
C {lab_pin.sym} 180 3320 0 0 {name=l256 lab=D4}
C {lab_pin.sym} 220 3350 0 0 {name=l257 lab=TND4}
C {lab_pin.sym} 220 3320 0 0 {name=l258 lab=VSS}
T {D4 onto the pull bus: 96 fins, 2 mV at ss with MID at the bottom code} 240 3360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 3320 0 0 {name=NSND4 model=nmos_lvt l=40n nfin=96}
C {lab_pin.sym} 640 3290 0 0 {name=l259 lab=TND4}
C {lab_pin.sym} 600 3320 0 0 {name=l260 lab=D4B}
C {lab_pin.sym} 640 3350 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 640 3320 0 0 {name=l262 lab=VSS}
T {dump: an off bit's TND4 rests one Vth below VDD, so NSN4 is reverse biased} 660 3360 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 3320 0 0 {name=NUE model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1060 3290 0 0 {name=l263 lab=UBUS}
C {lab_pin.sym} 1020 3320 0 0 {name=l264 lab=ENB}
C {lab_pin.sym} 1060 3350 0 0 {name=l265 lab=UE}
C {lab_pin.sym} 1060 3320 0 0 {name=l266 lab=VDD}
T {push bus on with EN: 192 fins, 3 mV at ss with 31/16 of I_t} 1080 3360 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 3320 0 0 {name=NUS model=pmos_lvt l=40n nfin=192}
C {lab_pin.sym} 1480 3290 0 0 {name=l267 lab=UE}
C {lab_pin.sym} 1440 3320 0 0 {name=l268 lab=DNEG}
C {lab_pin.sym} 1480 3350 0 0 {name=l269 lab=MID}
C {lab_pin.sym} 1480 3320 0 0 {name=l270 lab=VDD}
T {push bus into MID with DNEG low: 192 fins, 3 mV} 1500 3360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 3320 0 0 {name=NUED model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1900 3290 0 0 {name=l271 lab=UBUS}
C {lab_pin.sym} 1860 3320 0 0 {name=l272 lab=ENB}
C {lab_pin.sym} 1900 3350 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 1900 3320 0 0 {name=l274 lab=VSS}
T {takes the set bits' current to VSS with EN low, so MID stays at V_mid behind the open switch; rvt and 1 fin, because it leaks out of MID while the bus is on} 1920 3360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 3320 0 0 {name=NUSD model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2320 3290 0 0 {name=l275 lab=UE}
C {lab_pin.sym} 2280 3320 0 0 {name=l276 lab=DNEG}
C {lab_pin.sym} 2320 3350 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 2320 3320 0 0 {name=l278 lab=VSS}
T {takes the push current with DNEG high and holds UE with EN low; rvt, 1 fin} 2340 3360 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 3580 0 0 {name=NDE model=nmos_lvt l=40n nfin=192}
C {lab_pin.sym} 220 3550 0 0 {name=l279 lab=DE}
C {lab_pin.sym} 180 3580 0 0 {name=l280 lab=EN}
C {lab_pin.sym} 220 3610 0 0 {name=l281 lab=DBUS}
C {lab_pin.sym} 220 3580 0 0 {name=l282 lab=VSS}
T {pull bus on with EN: 192 fins, 2 mV at ss with 31/16 of I_t} 240 3620 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 3580 0 0 {name=NDS model=nmos_lvt l=40n nfin=192}
C {lab_pin.sym} 640 3550 0 0 {name=l283 lab=MID}
C {lab_pin.sym} 600 3580 0 0 {name=l284 lab=DNEG}
C {lab_pin.sym} 640 3610 0 0 {name=l285 lab=DE}
C {lab_pin.sym} 640 3580 0 0 {name=l286 lab=VSS}
T {pull bus from MID with DNEG high: 192 fins, 2 mV} 660 3620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 3580 0 0 {name=NDED model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 3550 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1020 3580 0 0 {name=l288 lab=EN}
C {lab_pin.sym} 1060 3610 0 0 {name=l289 lab=DBUS}
C {lab_pin.sym} 1060 3580 0 0 {name=l290 lab=VDD}
T {feeds the set bits' sinks from VDD with EN low; rvt, 1 fin} 1080 3620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 3580 0 0 {name=NDSD model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1480 3550 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 1440 3580 0 0 {name=l292 lab=DNEG}
C {lab_pin.sym} 1480 3610 0 0 {name=l293 lab=DE}
C {lab_pin.sym} 1480 3580 0 0 {name=l294 lab=VDD}
T {feeds the pull bus with DNEG low and holds DE with EN low; rvt, 1 fin} 1500 3620 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=IBN}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=SEL_LO}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=SEL_HI}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=D0}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=D1}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=D2}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=D3}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=D4}
C {ipin.sym} -300 -180 0 0 {name=p12 lab=DNEG}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=VCTRL}
T {V_mid = VDD/2 through 5k (RT parallel RD); SEL_HI pushes and SEL_LO pulls I_t = 1.5 x IBN = 15 uA, giving V_mid +/- 75 mV} -300 -100 0 0 0.25 0.25 {}
T {Release DAC: with EN high and both selects low, MID moves by s m I_t R_th / 16, where m = 16 D4 + 8 D3 + 4 D2 + 2 D1 + D0 and s = -1 with DNEG high} -300 -60 0 0 0.25 0.25 {}
T {Every DAC bit always runs and is steered to its bus or to a dump. The buses join MID behind the switch, so the DAC adds no leakage onto VCTRL, and with EN low they go to the rails} -300 -20 0 0 0.25 0.25 {}
T {The trim's own sources, switches and selects are left as they were; D4 has copies of NPT and NNT, so that code +16 or -16 matches V_hi or V_lo only to their mismatch} -300 20 0 0 0.25 0.25 {}
T {The divider stays on with EN low, so the open switch sees at most 0.13 V across it and leaks little into VCTRL} -300 60 0 0 0.25 0.25 {}
T {Sigma of the preset step against the IBN current: 1.0% with the mirrors at 4u and four times the fins, where they gave 1.8% (20 mV/sqrt(nfin) threshold offsets, first-order sensitivities at tt)} -300 100 0 0 0.25 0.25 {}
