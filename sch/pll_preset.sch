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
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=IBN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=EN}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=SEL_LO}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=SEL_HI}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VCTRL}
T {V_mid = VDD/2 through 5k (RT parallel RD); SEL_HI pushes and SEL_LO pulls I_t = 1.5 x IBN = 15 uA, giving V_mid +/- 75 mV} -300 60 0 0 0.25 0.25 {}
T {The divider stays on with EN low, so the open switch sees at most 0.13 V across it and leaks little into VCTRL} -300 100 0 0 0.25 0.25 {}
T {Sigma of the preset step against the IBN current: 1.0% with the mirrors at 4u and four times the fins, where they gave 1.8% (20 mV/sqrt(nfin) threshold offsets, first-order sensitivities at tt)} -300 140 0 0 0.25 0.25 {}
