# Pump-to-I_t ratio under mismatch

## 1. Design

The trim holds the crossover only while the pump current and the preset step
current I_t keep their ratio. The pump's input chain as first drawn put IBN on a
40-fin diode (NDIO) that was the reference of the UP bits and also fed the DN
reference (NCPY into NNDIO), so its offset reached UP and DN alike. The
rebuilt chain puts IBN on a long degenerated diode (NDIN, 512 fins at 2 µm),
whose copies feed an UP reference (NDIO, 320 fins) and a DN reference (NNDIO,
160 fins) of 32 units each at the bits' own current density. The offsets of
the two references then reach one side each. The bias sinks (NNO, NNC, NNP)
and the preset mirrors were given four times their fins, the preset mirrors at
4 µm. The feed devices NNS and NCD carry 1.8% and 2.3% more than eight times
their diodes, which holds the pump-to-I_t ratio of the first chain within 0.3%
at every corner, so the nominal trim is unchanged.

The mismatch model is a threshold offset `delvtrand` on every transistor of
pll_bias, pll_cp and pll_preset, of 20 mV sigma for one fin divided by the
square root of the fin count, over the 32 fixed seeds of the mismatch bench.
Each sample is calibrated as the controller does and locked in the model at
every N. The ratio sigma is that of the mean of UP and DN of code 9 at V_mid
over V_hi - V_lo. The ring is the one signed off in the last release, because
the ring schematic was being redrawn at the same time.

## 2. Attempts

The results of each variant are given below. All figures are from the model,
with parameters from block simulations of the schematic.

| Variant | Corner | Ratio sigma | UP / DN sigma | Worst bandwidth | Worst peaking | Nominal bandwidth |
|---|---|---|---|---|---|---|
| 0, as first drawn | tt | 4.93% | 4.01% / 7.42% | 6.513 to 10.384 MHz (seeds 25, 7) | 0.836 dB | 7.482 to 9.228 MHz |
| 0, as first drawn | ss | 3.94% | 3.20% / 5.89% | 4.776 to 10.051 MHz (seeds 25, 1) | 0.785 dB | 5.500 to 9.400 MHz |
| 1, rebuilt chain | tt | 3.22% | 3.66% / 4.82% | 6.721 to 9.887 MHz (seeds 25, 22) | 0.820 dB | 7.662 to 9.305 MHz |
| 1, rebuilt chain | ss | 2.60% | 2.95% / 3.92% | 4.986 to 9.760 MHz (seeds 8, 22) | 0.764 dB | 5.651 to 8.885 MHz |

Commands, each from a copy of the tree with the released ring (variant 0 also
with the released bias, pump and preset):

    signoff sim signoff/pll.toml mismatch --corner tt --out build/work/mismatch/base_tt
    signoff sim signoff/pll.toml mismatch --corner ss --out build/work/mismatch/base_ss
    signoff sim signoff/pll.toml mismatch --corner tt --out build/work/mismatch/final_tt
    signoff sim signoff/pll.toml mismatch --corner ss --out build/work/mismatch/final_ss

First-order sensitivities at tt (one `alter` of `delvtrand` a device, same
sigma per device) gave the ratio sigma as 5.8% for variant 0 and 3.2% for
variant 1, which agrees with the samples within their spread (about 12% of the
sigma for 32 samples). They place the variance of variant 1 as given below.

| Devices | Share of the variance |
|---|---|
| bit sources and switches of code 9 (NN3, NP3, NN0, NP0) | 55% |
| input chain of the pump (NNDIO, NDIN, NDIO, NNB, NCU and the rest) | 24% |
| preset mirrors (NPM, NPT, NPC, NNM, NNT) | 11% |
| bias sinks (NNC, NNP) | 10% |

In variant 0 the input chain held 65% of the variance. The bit sources alone
give 2.4%, so the ratio cannot fall much below 3% without larger bit sources,
which the static offset and the source-node charge limit
(see the failure note on the pump's source-node offset).

No second or third variant was drawn. A second one was sized on paper with the
two references at 160 µA each: it would lower the ratio sigma at tt to about
3.0% for another 160 µA, and it would not move the ss row, for the reason
given in section 3.

## 3. Row not met with the earlier ring

The row mismatch_bandwidth_low is met at tt (6.721 MHz) and missed at ss
(4.986 MHz against 5.2 MHz). The other two rows are met at both corners. At ss
the nominal loop already sits at 5.65 MHz (5.51 MHz with the controller RTL in
the model bench), because the trim's secant over V_lo to V_hi differs from the
slope at the lock point by up to 41% there (design review case R3-2). The bias
spread moves the preset step by 6% (sigma) in each sample, which the trim
cancels in the mean but not in the rounding of the code. The worst sample
(seed 8) has a 3% larger step, so its code falls from 10 to 9 at N = 8, and a
ratio 4.5% low. Variant 0 gave 4.776 MHz at ss. The row needs the smaller
preset step with the longer count of case R3-2 before it can be met.

## 4. Other figures of variant 1

The pump and preset benches were rerun at each corner (schematic).

| Figure | tt | ss | ff | Before |
|---|---|---|---|---|
| Pump current UP / DN at code 14 (µA) | 36.12 / 36.27 | 30.14 / 29.91 | 45.61 / 46.04 | 35.40 / 35.59 at tt |
| Current change over V_mid ± 60 mV (%) | 1.34 | 1.44 | 1.30 | 1.34, 1.44, 1.30 |
| Current change over the window (%) | 3.99 | 4.15 | 4.31 | 3.99, 4.13, 4.32 |
| UP/DN mismatch at V_mid (%) | 0.39 | 0.76 | 0.93 | 0.54, 0.28, 1.13 |
| Pump leakage onto VCTRL (nA) | 1.73 | 3.33 | 1.90 | 1.73, 3.32, 1.90 |
| Static offset of PFD and pump (ps) | 3.33 | 1.72 | 3.75 | 3.17, 1.76, 3.66 |
| Preset step (mV) | 76.08 | 75.57 | 76.96 | 74.51, 73.68, 75.46 |
| Bias current (µA) | 10.20 | 8.47 | 12.86 | 10.05, 8.30, 12.70 |
| Bias I·R drift, -40 to 125 °C (%) | 3.19 | 2.76 | 3.33 | 2.75, 2.21, 2.91 |
| Bias start (ns) | 18.2 | 18.8 | 17.4 | 12.4 at ff |

The step and the pump current both rose by about 1.6% with the bias current,
because the bias diode's lower density lowers its drain and raises the copy's
current, so the ratio holds. The static offset first rose by 0.9 ps, which a
gate capacitor on the UP reference mended (see the failure note on the
reference offset). The model bench with variant 1 gave 5.650 to 9.177 MHz,
0.707 dB and 1.92 µs of lock time at ss, and 6.913 to 8.901 MHz, 1.118 dB and
0.89 µs at ff, all within their rows.

Commands:

    signoff sim signoff/pll.toml pump --corner tt --out build/work/mismatch/v1c_pump_tt
    signoff sim signoff/pll.toml preset --corner tt --out build/work/mismatch/final_preset_tt
    signoff sim signoff/pll.toml model --corner ss --out build/work/mismatch/t_model_ss

and the same at the other corners.

## 5. With the compensated ring

The ring's compensated tail brought the trim's secant at ss within 5% of the
slope at the lock point, and with it the nominal loop at ss to 7.89 to
9.12 MHz. The mismatch bench was run again on variant 1 with that ring
(`signoff sim signoff/pll.toml mismatch --corner tt` and `--corner ss`, model,
parameters from block simulations of the schematic), and every mismatch row is
met. The figures are given below.

| Corner | Ratio sigma | UP / DN sigma | Worst bandwidth | Worst peaking | Nominal bandwidth |
|---|---|---|---|---|---|
| tt | 3.22% | 3.66% / 4.82% | 6.866 to 9.414 MHz (seeds 21, 23) | 0.809 dB | 7.748 to 8.539 MHz |
| ss | 2.60% | 2.95% / 3.92% | 7.547 to 9.451 MHz (seeds 2, 22) | 0.594 dB | 7.889 to 9.116 MHz |

The ratio sigma at tt stays 0.2% above the plan's 3%, which is listed in
`signoff/pending`.
