# Charge pump: bias and dummy node recovered slowly after the enable

## 1. Observation

The controller enables the pump on the falling REF edge after the release, so
the loop's first cycles run with a pump that has just been enabled. With EN low
the pump grounded its DN reference (BN) and its dummy follower's tail, and held
the dummy node at VDD. In a deck of pll_bias, pll_refbuf, pll_pfd, pll_cp,
pll_lf and pll_preset at tt (schematic, code 9, VCTRL at 0.35 V), BN rose from
0.24 V 4 ns after the enable to 0.33 V 54 ns after it, against 0.358 V with EN
high, and the enable edge dipped VCTRL by 0.19 mV (see "Loop bench: pump
enabled in the run gives too little DN charge", section 2).

The pump bench now has an enable run, described in section 3. On the old pump
it gave the figures below (schematic, code 14, FB 100 ps ahead of REF). The
first cycle after the enable gave net UP charge where the settled pump gives
net DN charge.

| Figure | tt | ss | ff |
|---|---|---|---|
| Net charge of cycle 1, % of settled | -44.4 | -60.6 | -35.0 |
| Net charge of cycle 2, % of settled | -20.3 | -34.3 | -11.4 |
| Net charge of cycle 5, % of settled | 19.3 | 8.5 | 27.2 |
| Charge of the enable edge (fC) | -0.56 | -0.54 | -0.61 |

## 2. Cause

EN gated the whole pump. NRC cut the DN feed and NBNOFF grounded BN, and the
follower's tail (NFT) hangs on BN, so VDUM sat at VDD through NDUMOFF. After the
enable, BN had to be charged through NCD, whose source node CSW also started
from VSS, and VDUM had to fall by 0.35 V on about 1 pF from the 5 µA tail. Each
bit's enable also moved GP from VDD to BP and GN from VSS to BN, and that gate
swing reached VCTRL through the output devices' overlap capacitance.

## 3. Fix

The bias chain and the dummy follower no longer see EN. NRC has its gate on
VSS like its replicas, and NBNOFF, NCSWOFF, NFMOFF, NFTOFF and NDUMOFF are
removed. Each bit is selected by its T bit alone (NS*b*, NSI*b*), so GP and GN
sit at BP and BN whenever the bit is on, whatever EN is. With EN low the
pump's state is its idle state between pulses: the PFD holds UP and DN low,
and NHUP, NHUPB, NHDN and NHDNB hold the switch drive at the same levels, so
each bit's current runs into the dummy branch.

An on bit's SPM and SNM float between pulses, and at ff and -40 °C a floating
node has no operating point (see "Charge pump: nodes between two off devices
at ff, -40 °C"). While EN is low they are therefore parked on VCTRL by NPKP*b*
and NPKN*b*, which are on only while the bit is on and EN is low (NAND of T*b*
and ENB). Parked there the mirror has no drain-source voltage and carries no
current, and the first pulse after the enable starts its source node near the
level it reaches in a settled cycle. Left floating, they gave 102.6% of the
settled charge in the first cycle at tt, as much as a pump enabled from the
operating point. Holding them on the far rails was also tried. The first cycle then gave 94.9% of the settled charge at
tt, and with the mirror gates at BP and BN the reversed mirrors leaked 946 nA
at the top of the window at ss. The two park devices are of equal size, so
their gate edges at the enable cancel on VCTRL.

The enable run drives the PFD through the bench's own reference buffers, with
FB 100 ps ahead of REF in every cycle, and integrates the current into the
VCTRL source over each reference cycle. In one run EN rises half a period
before the first REF edge, and in the other the PFD and pump are enabled from
the operating point. The settled charge is the tenth cycle of the second run.
The charge of the enable edge is the difference of the two runs from 0.1 ns
before the EN edge to 0.1 ns before the first FB edge.

## 4. Results

The pump bench (`signoff sim signoff/pll.toml pump --corner tt,ss,ff`,
schematic) gave the figures below after the fix.

| Figure | tt | ss | ff |
|---|---|---|---|
| enable_cycle1_pct | 100.8 | 100.3 | 100.7 |
| enable_cycle2_pct | 100.1 | 100.1 | 100.0 |
| enable_cycle5_pct | 100.0 | 100.0 | 100.0 |
| enable_settled_fc | -3.902 | -3.167 | -4.982 |
| enable_kick_fc | 0.009 | 0.022 | 0.006 |

The pump that is enabled from the operating point gives 103% of the settled
charge in its first cycle at tt, because its source nodes start from their DC
levels, so a pump enabled after a wait at EN low now starts closer to the
settled cycle than one that was never off. With EN low, BN, BP and VDUM now
sit at exactly their levels with EN high (0.358 V, 0.383 V and 0.350 V at tt,
code 9, VCTRL at 0.35 V). An operating point of the disabled pump alone at ff
and -40 °C, with 10 µA drawn from IBN and no shunt, solves at codes 0, 9, 14
and 31.

The pump draws the same supply current with EN low as with EN high, because
the bias chain, the follower and the bit currents stay on. In an operating
point of pll_bias and the pump at tt and code 9, the supply current is
260.5 µA in both states, against 149.0 µA with EN low before. The enabled
pump's power is unchanged, and the bias is on with the pump disabled only
through the calibration.

The disabled pump's leakage onto VCTRL is now that of the idle pump, the off
current of the UP and DN switches through the biased mirrors. Without the
bench's shunt the worst over the window is 0.21 nA at tt and 4.30 nA at ss,
against 0.28 nA and 4.13 nA before (idle and disabled together). The bench's
leak_na rose from 1.73 to 2.75 nA at tt and from 1.90 to 3.11 nA at ff,
because the parked source nodes sit at VCTRL and each of them draws
VCTRL/10 GΩ through the shunt. The pump currents moved by under 0.3% and the
static offset by 0.05 ps or less, as listed below.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| icp_up_ua / icp_dn_ua | 36.12 / 36.27 | 36.12 / 36.27 | 30.14 / 29.91 | 30.14 / 29.91 | 45.61 / 46.04 | 45.61 / 46.04 |
| icp_dev_mid_pct | 1.34 | 1.34 | 1.44 | 1.44 | 1.30 | 1.30 |
| icp_dev_window_pct | 3.99 | 3.99 | 4.15 | 4.15 | 4.31 | 4.31 |
| updn_mismatch_pct | 0.39 | 0.40 | 0.76 | 0.75 | 0.93 | 0.94 |
| leak_na | 1.73 | 2.75 | 3.33 | 3.28 | 1.90 | 3.11 |
| pfd_reset_ps | 40.2 | 40.2 | 56.3 | 56.2 | 29.5 | 29.5 |
| pfd_dn_extra_ps | 4.66 | 4.64 | 5.40 | 5.37 | 4.48 | 4.46 |
| static_offset_ps | 3.33 | 3.38 | 1.72 | 1.77 | 3.75 | 3.79 |
| charge_gain_ua | 36.57 | 36.56 | 30.61 | 30.60 | 46.58 | 46.60 |
