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
T {Tail current: a threshold-difference reference and a follower V-to-I, summed in one diode and mirrored into the tail} 0 -1480 0 0 0.3 0.3 {}
T {At a fixed tail current the ring slows by 8 to 17% from -40 to 125 C, because its devices run above their zero-temperature-coefficient point. The follower's Vgs falls by about 50 mV over that range, which adds the tail current that cancels it.} 0 -1440 0 0 0.2 0.2 {}
T {Both parts are set by resistors and threshold differences, so the tail current does not follow VDD; the frequency moves with VDD only through VDD/2, where the loop is trimmed.} 0 -1410 0 0 0.2 0.2 {}
T {The reference and the follower stay on with EN low (about 35 uA), so that the tail is up within a nanosecond of EN. EN only closes NSW and releases ND.} 0 -1380 0 0 0.2 0.2 {}
T {Flicker noise: every always-on device of the reference and the V-to-I is 80n to 500n long; the tail and its diode stay at 40n, twice the minimum, since at 80n the tail would hang 1040 fins on VGM.} 0 -1350 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -1200 0 0 {name=NBP1 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 420 -1230 0 0 {name=lt1 lab=VDD}
C {lab_pin.sym} 380 -1200 0 0 {name=lt2 lab=PB}
C {lab_pin.sym} 420 -1170 0 0 {name=lt3 lab=NA}
C {lab_pin.sym} 420 -1200 0 0 {name=lt4 lab=VDD}
T {reference mirror, equal to NBP2} 470 -1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -1200 0 0 {name=NBP2 model=pmos_lvt l=500n nfin=32}
C {lab_pin.sym} 20 -1230 0 0 {name=lt5 lab=VDD}
C {lab_pin.sym} -20 -1200 0 0 {name=lt6 lab=PB}
C {lab_pin.sym} 20 -1170 0 0 {name=lt7 lab=PB}
C {lab_pin.sym} 20 -1200 0 0 {name=lt8 lab=VDD}
T {reference mirror diode, 32 fins at 500n as in the bias cell} 70 -1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -1200 0 0 {name=NBP3 model=pmos_lvt l=500n nfin=64}
C {lab_pin.sym} 820 -1230 0 0 {name=lt9 lab=VDD}
C {lab_pin.sym} 780 -1200 0 0 {name=lt10 lab=PB}
C {lab_pin.sym} 820 -1170 0 0 {name=lt11 lab=NDS}
C {lab_pin.sym} 820 -1200 0 0 {name=lt12 lab=VDD}
T {fixed part: twice the reference, 20 uA} 870 -1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -950 0 0 {name=NC1 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1220 -980 0 0 {name=lt13 lab=PD}
C {lab_pin.sym} 1180 -950 0 0 {name=lt14 lab=VCTRL}
C {lab_pin.sym} 1220 -920 0 0 {name=lt15 lab=XC}
C {lab_pin.sym} 1220 -950 0 0 {name=lt16 lab=VSS}
T {follower: (VCTRL - Vgs)/RC, VCTRL sees one gate; 16 fins put Vgs near 0.2 V, whose fall when hot sets the compensation} 1270 -960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -1200 0 0 {name=NCP1 model=pmos_slvt l=80n nfin=96}
C {lab_pin.sym} 1220 -1230 0 0 {name=lt17 lab=VDD}
C {lab_pin.sym} 1180 -1200 0 0 {name=lt18 lab=PD}
C {lab_pin.sym} 1220 -1170 0 0 {name=lt19 lab=PD}
C {lab_pin.sym} 1220 -1200 0 0 {name=lt20 lab=VDD}
T {V-to-I diode: slvt at 96 fins holds PD within 0.2 V of VDD, so NC1 stays saturated at the top of the window at 0.665 V} 1270 -1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -1200 0 0 {name=NCP2 model=pmos_slvt l=80n nfin=96}
C {lab_pin.sym} 1620 -1230 0 0 {name=lt21 lab=VDD}
C {lab_pin.sym} 1580 -1200 0 0 {name=lt22 lab=PD}
C {lab_pin.sym} 1620 -1170 0 0 {name=lt23 lab=NDS}
C {lab_pin.sym} 1620 -1200 0 0 {name=lt24 lab=VDD}
T {copy of the V-to-I current, 1:1} 1670 -1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 -1200 0 0 {name=NSW model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2020 -1230 0 0 {name=lt25 lab=NDS}
C {lab_pin.sym} 1980 -1200 0 0 {name=lt26 lab=ENB}
C {lab_pin.sym} 2020 -1170 0 0 {name=lt27 lab=ND}
C {lab_pin.sym} 2020 -1200 0 0 {name=lt28 lab=VDD}
T {EN low: opens the sum, and the two mirror outputs rest at VDD with no current} 2070 -1210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 -1200 0 0 {name=NBS1 model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 2420 -1230 0 0 {name=lt29 lab=VDD}
C {lab_pin.sym} 2380 -1200 0 0 {name=lt30 lab=VSS}
C {lab_pin.sym} 2420 -1170 0 0 {name=lt31 lab=SU}
C {lab_pin.sym} 2420 -1200 0 0 {name=lt32 lab=VDD}
T {start-up pull-up, under 0.5 uA, loses to NBS2 once NA passes about 0.2 V} 2470 -1210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -950 0 0 {name=NBN1 model=nmos_rvt l=100n nfin=20}
C {lab_pin.sym} 20 -980 0 0 {name=lt33 lab=NA}
C {lab_pin.sym} -20 -950 0 0 {name=lt34 lab=NA}
C {lab_pin.sym} 20 -920 0 0 {name=lt35 lab=VSS}
C {lab_pin.sym} 20 -950 0 0 {name=lt36 lab=VSS}
T {rvt diode; 20 against 16 fins as in the bias cell} 70 -960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -950 0 0 {name=NBN2 model=nmos_slvt l=100n nfin=16}
C {lab_pin.sym} 420 -980 0 0 {name=lt37 lab=PB}
C {lab_pin.sym} 380 -950 0 0 {name=lt38 lab=NA}
C {lab_pin.sym} 420 -920 0 0 {name=lt39 lab=NR}
C {lab_pin.sym} 420 -950 0 0 {name=lt40 lab=VSS}
T {slvt: I*RB = Vgs(rvt) - Vgs(slvt), 10 uA and flat in temperature} 470 -960 0 0 0.2 0.2 {}
C {sym/res.sym} 800 -950 0 0 {name=RB value="\{11.9k*res_scale\}"}
C {lab_pin.sym} 800 -980 0 0 {name=lt41 lab=NR}
C {lab_pin.sym} 800 -920 0 0 {name=lt42 lab=VSS}
T {sets 10 uA from the rvt-slvt threshold step} 840 -910 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 -950 0 0 {name=RC value="\{8.5k*res_scale\}"}
C {lab_pin.sym} 1600 -980 0 0 {name=lt43 lab=XC}
C {lab_pin.sym} 1600 -920 0 0 {name=lt44 lab=VSS}
T {V-to-I gain: 2.2 /V on the tail current at VDD/2, with NDIR} 1640 -910 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 -950 0 0 {name=NBS2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2020 -980 0 0 {name=lt45 lab=SU}
C {lab_pin.sym} 1980 -950 0 0 {name=lt46 lab=NA}
C {lab_pin.sym} 2020 -920 0 0 {name=lt47 lab=VSS}
C {lab_pin.sym} 2020 -950 0 0 {name=lt48 lab=VSS}
T {start-up sense on NA} 2070 -960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 -950 0 0 {name=NBK model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 -980 0 0 {name=lt49 lab=PB}
C {lab_pin.sym} 2380 -950 0 0 {name=lt50 lab=SU}
C {lab_pin.sym} 2420 -920 0 0 {name=lt51 lab=NA}
C {lab_pin.sym} 2420 -950 0 0 {name=lt52 lab=VSS}
T {kick: PB down, NA up while SU is high} 2470 -960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -700 0 0 {name=NTD model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 20 -730 0 0 {name=lt53 lab=ND}
C {lab_pin.sym} -20 -700 0 0 {name=lt54 lab=ND}
C {lab_pin.sym} 20 -670 0 0 {name=lt55 lab=VSS}
C {lab_pin.sym} 20 -700 0 0 {name=lt56 lab=VSS}
T {tail diode, 1:65 to NT} 70 -710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -700 0 0 {name=NTK model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 420 -730 0 0 {name=lt57 lab=ND}
C {lab_pin.sym} 380 -700 0 0 {name=lt58 lab=ENB}
C {lab_pin.sym} 420 -670 0 0 {name=lt59 lab=VSS}
C {lab_pin.sym} 420 -700 0 0 {name=lt60 lab=VSS}
T {EN low: ND to VSS, so the tail is off} 470 -710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 -700 0 0 {name=NT model=nmos_lvt l=40n nfin=650}
C {lab_pin.sym} 820 -730 0 0 {name=lt61 lab=VGM}
C {lab_pin.sym} 780 -700 0 0 {name=lt62 lab=ND}
C {lab_pin.sym} 820 -670 0 0 {name=lt63 lab=VSS}
C {lab_pin.sym} 820 -700 0 0 {name=lt64 lab=VSS}
T {tail, 650 fins: about 1.8 mA at VDD/2 at ss, 125 C, where VGM keeps 0.19 V for the top of the window} 870 -710 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -700 0 0 {name=NDIR model=nmos_lvt l=40n nfin=40}
C {lab_pin.sym} 1220 -730 0 0 {name=lt65 lab=VGM}
C {lab_pin.sym} 1180 -700 0 0 {name=lt66 lab=VCTRL}
C {lab_pin.sym} 1220 -670 0 0 {name=lt67 lab=VSS}
C {lab_pin.sym} 1220 -700 0 0 {name=lt68 lab=VSS}
T {direct control part, 40 fins: its square-law rise keeps the top of the window as wide as the bottom at 125 C} 1270 -710 0 0 0.2 0.2 {}
T {Enable} 0 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -300 0 0 {name=NE1 model=pmos_lvt l=40n nfin=12}
C {lab_pin.sym} 20 -330 0 0 {name=le1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=le2 lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=le3 lab=ENB}
C {lab_pin.sym} 20 -300 0 0 {name=le4 lab=VDD}
C {sym/nfet.sym} 0 -180 0 0 {name=NE2 model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 20 -210 0 0 {name=le5 lab=ENB}
C {lab_pin.sym} -20 -180 0 0 {name=le6 lab=EN}
C {lab_pin.sym} 20 -150 0 0 {name=le7 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=le8 lab=VSS}
