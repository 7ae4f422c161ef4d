# Charge pump: nodes between two off devices at ff, -40 °C

## 1. Observation

The loop bench at ff (`signoff sim signoff/pll.toml loop --corner ff`) stopped in its first deck, which solves pll_bias, pll_preset and pll_lf for each preset beside a disabled pll_cp (EN and every trim bit low). ngspice reported a singular matrix in xcp_mid, gmin and source stepping both failed, and every node came out as NaN. A deck of the disabled pump alone, with 10 µA drawn from IBN and VCTRL on a source, failed the same way, as did the pump with EN high at codes 0, 1 and 31. With `.option rshunt=1e10` these decks solved, and the loop bench now puts that shunt in every deck, so it no longer shows the fault.

## 2. Cause

The nodes below are held only by the leakage of the devices on either side of them. At ff and -40 °C each of these devices passes well under 1 pA, and the OSDI models add no gmin, so Newton has next to no conductance at these nodes. The table gives each node, the state in which it floats and the two devices.

| Node | Floats when | Between |
|---|---|---|
| G*b*_s0 | EN low and T*b* low | NG*b*n0 and NG*b*n1 of the bit-enable NAND |
| SPM*b* | bit off, UP low | NSWP*b* and NP*b*, gate on VDD |
| SNM*b* | bit off, DN low | NSWN*b* and NN*b*, gate on VSS |
| SPD*b* | bit off, UP high | NSWPD*b* and NPD*b* |
| SND*b* | bit off, DN high | NSWND*b* and NND*b* |
| NSWD | EN low | NRN and the diode NNDIO, with BN on VSS |
| CSW | EN low | NRC and NCPY, which cuts off as CSW falls |
| FM, FT, VDUM | EN low | the follower's devices, with the tail off |

The pulses made the off bits worse than their DC solution shows. An off bit's SPM was pulled to VDD by its switch at every UP pulse and then decayed by leakage only, and its SNM likewise stayed at VSS after every DN pulse. In the pump bench's pulse run at ss, SPM4 of the unused bit 4 averaged 0.64 V against a 0.665 V supply, so its mirror sat near zero gate-source voltage, which at ss is about 6 nA a unit into VCTRL. This did not show in the static leakage figure, but it did in the static offset at ss.

## 3. Fix

Every such node gets a device that is on in the state where the node would float, and that pulls towards a rail reached by no conducting path in that state. An off bit's SPM and SNM go to the far rails, so that its mirrors are reverse biased towards VCTRL. Its dummy source nodes go to the rails of their own switches. The devices are listed below, for each bit *b*.

| Device | Type and size | Node, held at | Gate, on when |
|---|---|---|---|
| NG*b*p2 | pmos_lvt, 1 fin, l=40n | G*b*_s0, VDD | EN, EN low |
| NOFFP*b* | nmos_rvt, 1 fin, l=160n | SPM*b*, VSS | EB*b*, bit off |
| NOFFN*b* | pmos_rvt, 1 fin, l=320n | SNM*b*, VDD | E*b*, bit off |
| NOFFPD*b* | pmos_rvt, 1 fin, l=160n | SPD*b*, VDD | E*b*, bit off |
| NOFFND*b* | nmos_rvt, 1 fin, l=160n | SND*b*, VSS | EB*b*, bit off |
| NCSWOFF | nmos_lvt, 1 fin, l=40n | CSW, VSS | ENB, EN low |
| NFMOFF, NFTOFF, NDUMOFF | pmos_lvt, 1 fin, l=40n | FM, FT and VDUM, VDD | EN, EN low |

The gate of NRN, the replica of the NMOS switch, is moved from EN to VDD, as NRD's is on VSS, so NSWD stays on VSS with EN low. NRC and NBNOFF still cut the copy current. The lengths of NOFFP and NOFFN are set by their leakage when the bit is on (30 pA and 55 pA at ss, of opposite sign), since they only ever hold leakage. VDUM now waits at VDD while EN is low. At tt and code 14 it comes within 5 mV of VCTRL 63 ns after EN rises, against 38 ns from its old floating level of 0.46 V, and the step on VCTRL at the enable stays at 0.1 mV.

Parking an on bit's SPM and SNM on VCTRL between pulses was also tried, through a switch on UPB (or DN) to a node that is VCTRL for an on bit and the far rail for an off bit. The operating point then solved at every code, but each pulse had to start the source node from VCTRL, so the source-node charge followed VCTRL. At ff the static offset became -4.95 ps at VCTRL = 0.20 V and +9.25 ps at 0.535 V, against +1.09 ps and +5.85 ps, and the charge gain fell by 8%. A park through a 4 µm device lay between the two. An on bit's SPM and SNM are therefore left to float between pulses, as before. With EN high and a code set, an operating point at ff, -40 °C still needs the shunt, which the pump bench keeps. The loop bench solves its operating points with the pump off.

## 4. Results

The operating points below were run at ff, -40 °C without a shunt, on the preset deck that the loop bench writes and on the pump alone with 10 µA drawn from IBN and VCTRL on a source at VDD/2.

| Deck | Before | After |
|---|---|---|
| Loop presets, three copies | no DC solution | V_mid 0.36750 V, V_lo 0.29156 V, V_hi 0.44242 V |
| Pump alone, EN low | no DC solution | solved |
| Pump alone, EN high, code 0 | no DC solution | solved |
| Pump alone, EN high, code 1 or 31 | no DC solution | no DC solution |

The pump bench (`signoff sim signoff/pll.toml pump --corner tt,ss,ff`) gave the figures below. Only those that moved are listed.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| leak_na | 1.54 | 1.73 | 7.26 | 3.32 | 1.66 | 1.90 |
| static_offset_ps | 1.92 | 3.17 | -4.41 | 1.76 | 3.79 | 3.66 |
| updn_mismatch_pct | 0.54 | 0.54 | 0.38 | 0.28 | 1.13 | 1.13 |
| pfd_dn_extra_ps | 4.86 | 4.66 | 5.62 | 5.41 | 4.57 | 4.48 |

Pump current, its change over the window, the PFD reset pulse and the charge gain moved by 0.8% or less. The bench's leak_na carries its own rshunt, which puts 10 GΩ on each device's inner nodes as well, so every inner node at the potential of VCTRL adds VCTRL/10 GΩ. Without the shunt the worst idle or disabled leakage of the same sweeps is 0.23 nA before and 0.28 nA after at tt, and 8.26 nA before and 4.12 nA after at ss. At code 31, where every bit is on, it is 8.50 nA before and 8.62 nA after at ss and VDD/2.
