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
C {sym/pfet.sym} 1040 200 0 0 {name=NP1 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 1060 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 1060 230 0 0 {name=l11 lab=NA}
C {lab_pin.sym} 1060 200 0 0 {name=l12 lab=VDD}
T {core mirror: 32 fins and 500n keep Vsg near 0.43 V and the NN2 drain 0.15 V clear at ss} 1080 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1460 200 0 0 {name=NP2 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 1480 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1440 200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 1480 230 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 1480 200 0 0 {name=l16 lab=VDD}
T {core mirror diode, equal to NP1} 1500 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 200 0 0 {name=NN1 model=nmos_rvt l=100n nfin=20}
C {lab_pin.sym} 1900 170 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 1860 200 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 1900 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1900 200 0 0 {name=l20 lab=VSS}
T {rvt diode; 20 against 16 fins cancels the residual +3% drift of the flavour difference} 1920 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 200 0 0 {name=NN2 model=nmos_slvt l=100n nfin=16}
C {lab_pin.sym} 2320 170 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 2280 200 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 2320 230 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 2320 200 0 0 {name=l24 lab=VSS}
T {slvt: I*RB = Vgs(rvt) - Vgs(slvt), about 0.12 V and flat in temperature} 2340 240 0 0 0.2 0.2 {}
C {sym/res.sym} 200 460 0 0 {name=RB value="\{11.9k*res_scale\}"}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=NR}
C {lab_pin.sym} 200 490 0 0 {name=l26 lab=VSS}
T {sets 10 uA from the rvt-slvt threshold step} 240 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 460 0 0 {name=NPD model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 640 430 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 600 460 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 640 490 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 640 460 0 0 {name=l30 lab=VDD}
T {EN low: PB to VDD} 660 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 460 0 0 {name=NND1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 430 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 1020 460 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 1060 490 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1060 460 0 0 {name=l34 lab=VSS}
T {EN low: NA to VSS} 1080 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 460 0 0 {name=NND2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1480 430 0 0 {name=l35 lab=NO}
C {lab_pin.sym} 1440 460 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1480 490 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l38 lab=VSS}
T {EN low: output gates to VSS, 4 fins for the 15 pF of the sink gates} 1500 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1880 460 0 0 {name=NPS model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 1900 430 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1860 460 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 1900 490 0 0 {name=l41 lab=SU}
C {lab_pin.sym} 1900 460 0 0 {name=l42 lab=VDD}
T {weak pull-up, under 0.5 uA, loses to NNS once NA passes about 0.2 V} 1920 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 460 0 0 {name=NNS model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2320 430 0 0 {name=l43 lab=SU}
C {lab_pin.sym} 2280 460 0 0 {name=l44 lab=NA}
C {lab_pin.sym} 2320 490 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2320 460 0 0 {name=l46 lab=VSS}
T {start-up sense on NA} 2340 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 720 0 0 {name=NNSD model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 690 0 0 {name=l47 lab=SU}
C {lab_pin.sym} 180 720 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 220 750 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 220 720 0 0 {name=l50 lab=VSS}
T {EN low: start-up held off} 240 760 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 720 0 0 {name=NNK model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 640 690 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 600 720 0 0 {name=l52 lab=SU}
C {lab_pin.sym} 640 750 0 0 {name=l53 lab=NA}
C {lab_pin.sym} 640 720 0 0 {name=l54 lab=VSS}
T {kick: PB down, NA up while SU is high} 660 760 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 720 0 0 {name=NP3 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 1060 690 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 720 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 1060 750 0 0 {name=l57 lab=NO}
C {lab_pin.sym} 1060 720 0 0 {name=l58 lab=VDD}
T {copy of the core current into the output diode} 1080 760 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 720 0 0 {name=NNO model=nmos_lvt l=2u nfin=1024}
C {lab_pin.sym} 1480 690 0 0 {name=l59 lab=NO}
C {lab_pin.sym} 1440 720 0 0 {name=l60 lab=NO}
C {lab_pin.sym} 1480 750 0 0 {name=l61 lab=NSO}
C {lab_pin.sym} 1480 720 0 0 {name=l62 lab=VSS}
T {output diode, same as NNC and NNP; its offset is common to both sinks} 1500 760 0 0 0.2 0.2 {}
C {sym/res.sym} 1880 720 0 0 {name=RSO value="\{5k*res_scale\}"}
C {lab_pin.sym} 1880 690 0 0 {name=l63 lab=NSO}
C {lab_pin.sym} 1880 750 0 0 {name=l64 lab=VSS}
T {degeneration, 50 mV at 10 uA} 1920 760 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2300 720 0 0 {name=NNC model=nmos_lvt l=2u nfin=1024}
C {lab_pin.sym} 2320 690 0 0 {name=l65 lab=XC}
C {lab_pin.sym} 2280 720 0 0 {name=l66 lab=NO}
C {lab_pin.sym} 2320 750 0 0 {name=l67 lab=NSC}
C {lab_pin.sym} 2320 720 0 0 {name=l68 lab=VSS}
T {IBN_CP sink: 1024 fins at 2u and 50 mV degeneration give 0.7% sigma, which the pump-to-I_t ratio needs; degeneration beyond 50 mV would leave under 0.14 V across NNC at ss} 2340 760 0 0 0.2 0.2 {}
C {sym/res.sym} 200 980 0 0 {name=RSC value="\{5k*res_scale\}"}
C {lab_pin.sym} 200 950 0 0 {name=l69 lab=NSC}
C {lab_pin.sym} 200 1010 0 0 {name=l70 lab=VSS}
T {degeneration, 50 mV at 10 uA} 240 1020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 980 0 0 {name=NWC model=nmos_rvt l=80n nfin=6}
C {lab_pin.sym} 640 950 0 0 {name=l71 lab=IBN_CP}
C {lab_pin.sym} 600 980 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 640 1010 0 0 {name=l73 lab=XC}
C {lab_pin.sym} 640 980 0 0 {name=l74 lab=VSS}
T {rvt series switch, 6 fins at 80n: 0.85 nA with EN low at ff, 125 C, 0.665 V, where 4 fins at 40n gave 1.02 nA; drops 90 to 125 mV at 10 uA, which moves the sink current under 0.2%} 660 1020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 980 0 0 {name=NNP model=nmos_lvt l=2u nfin=1024}
C {lab_pin.sym} 1060 950 0 0 {name=l75 lab=XP}
C {lab_pin.sym} 1020 980 0 0 {name=l76 lab=NO}
C {lab_pin.sym} 1060 1010 0 0 {name=l77 lab=NSP}
C {lab_pin.sym} 1060 980 0 0 {name=l78 lab=VSS}
T {IBN_PRE sink, matched to NNC} 1080 1020 0 0 0.2 0.2 {}
C {sym/res.sym} 1460 980 0 0 {name=RSP value="\{5k*res_scale\}"}
C {lab_pin.sym} 1460 950 0 0 {name=l79 lab=NSP}
C {lab_pin.sym} 1460 1010 0 0 {name=l80 lab=VSS}
T {degeneration, 50 mV at 10 uA} 1500 1020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1880 980 0 0 {name=NWP model=nmos_rvt l=80n nfin=6}
C {lab_pin.sym} 1900 950 0 0 {name=l81 lab=IBN_PRE}
C {lab_pin.sym} 1860 980 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1900 1010 0 0 {name=l83 lab=XP}
C {lab_pin.sym} 1900 980 0 0 {name=l84 lab=VSS}
T {rvt series switch, matched to NWC} 1920 1020 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=IBN_CP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=IBN_PRE}
T {Threshold-difference beta multiplier: I*RB = Vgs(NN1, rvt) - Vgs(NN2, slvt), a work-function step, so the output current times RB moves under 3% over -40 to 125 C} -300 60 0 0 0.25 0.25 {}
T {IBN_CP and IBN_PRE each sink 10 uA into a diode-connected PMOS of the receiving block} -300 100 0 0 0.25 0.25 {}
T {Ratio sigma of IBN_CP to IBN_PRE: 1.0% from NNC and NNP at 1024 fins, where 256 fins gave 1.8% (20 mV/sqrt(nfin) threshold offsets, first-order sensitivities at tt)} -300 140 0 0 0.25 0.25 {}
