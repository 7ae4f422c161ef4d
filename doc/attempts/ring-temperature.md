# Ring gain over temperature

## 1. Design

The loop is trimmed at whatever temperature the die has at calibration, and it
must keep its bandwidth when the die then warms or cools over the whole range.
The pump's I times R is flat within 3%, so the loop gain follows the ring's
gain at the lock point. The ring's gain must therefore hold over temperature,
not only its frequency.

The schematic keeps the compensated tail of attempt 2: the
threshold-difference reference (NBN1, NBN2, RB) and the follower V-to-I (NC1,
RC), summed in the diode NTD and mirrored 1:65 into NT, with the lvt direct
device NDIR (40 fins) on VGM. It holds the frequency at VDD/2 within 3.3 to
3.9% over temperature and meets every ring row, but its gain at VDD/2 falls
1.6 to 1.7 times from -40 to 125 °C, so the drift bandwidth rows are missed.

The best candidate found (attempt 4, H) gives the V-to-I a slope that rises
when hot. The follower current is copied from the slvt diode NCP1 twice: 1:1
by the slvt NCP2, which is nearly flat in temperature, and by an lvt copy NCP3,
whose share grows about three times over the range because its threshold step
to NCP1 shrinks against kT/q. The reference share is made to fall by about a
quarter over the range, so that the sum at VDD/2 rises only by what the ring
needs to hold its frequency in band 15. It meets every drift row at ss and ff,
but it moves band 0 by 8 to 11% over temperature and narrows the top of the
window when hot (section 4), so it was not drawn into the schematic. Its sizes
against the schematic are given below.

| Device | Schematic | H | Reason in H |
|---|---|---|---|
| NBN2 | slvt, 100n, 16 fins | 3 fins | the reference falls by about a quarter from -40 to 125 °C |
| NBP3 | lvt, 500n, 64 fins | 130 fins | reference share, about four times the reference |
| NCP3 | none | lvt, 80n, 300 fins | copy of the V-to-I current whose share rises about three times when hot |
| NDIR | lvt, 40n, 40 fins | none | added current when hot without adding slope |
| NT | lvt, 40n, 650 fins | 590 fins | keeps band 0 off the foot of its curve at ff, 125 °C, 0.735 V |

## 2. Cause of the gain drift

The gain was measured by transient runs of the ring bench's deck
(`pllbench.ring.deck`) on the schematic netlist, in band 15, with VCTRL in nine
steps from 0.2 V to VDD - 0.2 V and the corner's model card, res_scale and
cap_scale. These runs are not a signoff sim command. The tail current is the
mean supply current of the ring in each window. The ratios at VDD/2 of the
compensated tail (attempt 2) are given below, cold over hot.

| Corner | VDD | kvco, GHz/V | df/dI, GHz/mA | dI/dV, mA/V | f at VDD/2, GHz |
|---|---|---|---|---|---|
| ss | 0.665 V | 7.92 / 4.92 (1.61) | 1.52 / 1.12 (1.35) | 5.23 / 4.39 (1.19) | 3.84 / 3.74 |
| ss | 0.735 V | 8.53 / 5.30 (1.61) | 1.38 / 1.00 (1.38) | 6.22 / 5.31 (1.17) | 4.28 / 4.09 |
| ff | 0.665 V | 11.61 / 6.89 (1.68) | 1.36 / 0.97 (1.41) | 8.54 / 7.15 (1.19) | 5.90 / 5.64 |
| ff | 0.735 V | 12.15 / 7.25 (1.68) | 1.23 / 0.86 (1.43) | 9.90 / 8.40 (1.18) | 6.51 / 6.10 |

The larger part is the ring's own df/dI, which falls by 1.35 to 1.43 times at
the same frequency. About 1.2 of it comes from the 15 to 18% more current
that the ring needs when hot, and the rest from the ring saturating more in
current when hot. The tail adds 1.17 to 1.19, because the follower's Vgs fall
adds the compensating current as an offset while the slope 1/RC stays flat,
so the relative slope of the tail current falls by 1.28 times (DC runs of the
tail with VGM held). Two of the suspected parts were ruled out in the same
runs. Without NDIR the ratio is 1.53 to 1.62, and with NT at 80n (1040 fins,
NTD 16 fins) it is 1.61 to 1.68, so neither the square-law device nor the
mirror's compliance sets it.

A tail whose offset and slope both rise by the same factor keeps the relative
slope, and then only the ring's saturation is left. Candidate H goes
further, with a slope that rises by more than the current, to cancel part of
the ring's saturation too.

## 3. Attempts

### Attempt 1: tail as first drawn

The ring at a fixed VCTRL moved by 15 to 17% over the temperature range, the
drift bench gave drift_window -200 mV, bandwidths from 1.49 to 12.7 MHz and up
to 3.8 dB of peaking, and band 15 at ss stepped 24.5% against a half-window
reach of 12.2% (design review case R3-1).

### Attempt 2: compensated tail

The threshold-difference reference (10 µA), the follower V-to-I (RC 8.5 kΩ)
and NDIR (lvt, 40 fins) held the frequency at VDD/2 within 3.3 to 3.9% over
the range. The figures of this attempt are given below, all on the schematic.

| Run | Figures |
|---|---|
| `signoff sim signoff/pll.toml ring --corner ss` (and tt, ff) | every ring row met; ss f_min 0.911 GHz, f_max 4.328 GHz, 1.26 mW; ff f_max 8.40 GHz; tt 1.64 mW; ss band step 13.6% against 14.5% reach |
| `signoff sim signoff/pll.toml model --corner ss` (model) | bandwidth 7.89 to 9.12 MHz, peaking 0.58 dB, lock time 1.92 µs, secant error 4.89%, window margin 77 mV, counter_margin 1.25 |
| `signoff sim signoff/pll.toml drift --corner ss` and `--corner ff` (model) | drift bandwidth 4.58 to 13.9 MHz (missed at both ends), drift_peaking 1.49 dB, drift_window 13 mV |

The kvco in band 15 at VDD/2 was 7.92 GHz/V cold and 4.92 GHz/V hot at ss,
0.665 V, and 11.61 against 6.89 GHz/V at ff. At ss the trim codes were 6 to 7
when trimmed cold and 9 to 11 when trimmed hot.

### Attempt 3: slope copy, falling reference and an rvt direct device

NCP3 (lvt, 192 fins) was added beside NCP2, NBN2 was cut to 4 fins with NBP3
at 113 fins, and NDIR became an rvt device of 80 fins, whose gm in weak
inversion at VDD/2 doubles from -40 to 125 °C. The kvco in band 15 at VDD/2
(transient runs as in section 2) was 7.91 / 6.48 GHz/V at ss, 0.665 V (1.22),
9.15 / 7.12 at ss, 0.735 V (1.29), 11.53 / 8.73 at ff, 0.665 V (1.32) and
13.16 / 9.26 at ff, 0.735 V (1.42). The drift bench gave the figures below
(model, parameters from block simulations of the schematic).

| Run | Bandwidth | Peaking | Window |
|---|---|---|---|
| `signoff sim signoff/pll.toml drift --corner ss --out build/work/d80_ss` | 6.14 to 11.22 MHz | 0.67 dB | 94.7 mV |
| `signoff sim signoff/pll.toml drift --corner ff --out build/work/d80_ff` | 4.46 to 10.66 MHz | 1.52 dB | 2.0 mV |

The gain ratio fell from 1.6 to 1.7 to about 1.3, but the rvt device raised
the gain when cold near the top of the window, where it grows fastest, so the
runs trimmed hot and locked cold still reached 11.2 MHz at ss. At ff, 0.735 V,
N = 8 locked band 0 at 0.202 V, on the foot of the curve, with 4.46 MHz and
1.52 dB.

### Attempt 4: no direct device, stronger slope copy, smaller tail

NDIR was dropped, NCP3 grew and the reference was made to fall further. The
candidates are listed below, each run by
`signoff sim signoff/pll.toml drift --corner ss,ff -j 3 --out build/work/<name>`
(c192 by `--corner ss --out build/work/c192_ss`), all from the model with
parameters from block simulations of the schematic.

| Name | NCP3 | NBN2 | NBP3 | NT | NDIR | Bandwidth, ss | Bandwidth, ff | Window, ff 0.735 V |
|---|---|---|---|---|---|---|---|---|
| c192 (ss only) | 192 | 4 | 113 | 650 | none | 6.09 to 11.87 MHz | | |
| c256 | 256 | 3 | 130 | 650 | none | 5.98 to 10.93 MHz | 5.98 to 10.07 MHz | -12.6 mV |
| F | 256 | 3 | 115 | 650 | rvt 40 | 6.54 to 11.71 MHz | 5.32 to 11.24 MHz | 10.4 mV |
| G | 256 | 3 | 130 | 600 | none | 6.34 to 10.94 MHz | 6.77 to 9.62 MHz | 12.6 mV |
| H | 300 | 3 | 130 | 590 | none | 5.97 to 10.61 MHz | 6.24 to 9.87 MHz | 11.3 mV |

The runs trimmed hot and locked cold set the upper end, and they lock higher
in the window when the ring is faster hot than cold. The reference share
(NBP3) trades this against band 0 at ff, 125 °C, 0.735 V, whose lock point
falls below the window when the bottom of the window carries more current.
A smaller NT moves every band down by the same fraction, which clears band 0
at ff and leaves f_max at ss, 125 °C above 4 GHz. H is the candidate of section 1.

The drift rows of H are given below, from the runs
`signoff sim signoff/pll.toml drift --corner ss,ff -j 3 --out build/work/H`
(model, parameters from block simulations of the schematic with H's tail).

| Corner | VDD | Bandwidth | Peaking | Window margin |
|---|---|---|---|---|
| ss | 0.665 V | 5.97 to 10.61 MHz | 0.68 dB | 72.7 mV |
| ss | 0.735 V | 6.96 to 10.48 MHz | 0.62 dB | 107.3 mV |
| ff | 0.665 V | 6.73 to 9.87 MHz | 1.14 dB | 55.0 mV |
| ff | 0.735 V | 6.24 to 9.48 MHz | 1.20 dB | 11.3 mV |

The ring bench of H, `signoff sim signoff/pll.toml ring --corner tt,ss,ff -j 3
--out build/work/H_ring` (schematic with H's tail), met range_low, range_high
and band_overlap with their crossed and wire2 rows. Its printed figures are
given below, with the band step and reach pairs that fail marked. The
nominal ss run is at 125 °C, 0.665 V and the nominal ff run at -40 °C,
0.735 V, so those crossings are not repeated.

| Run | f_min | f_max | Overlap | Step / reach | kvco | Power | Start | drift_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 1.115 GHz | 6.117 GHz | 42.5% | 14.4 / 19.9% | 4.34 GHz/V | 1.60 mW | 0.70 ns | 9.5% |
| ss | 0.819 GHz | 4.395 GHz | 27.5% | 15.2 / 13.8% (fails) | 4.17 GHz/V | 1.30 mW | 1.10 ns | 8.1% |
| ff | 1.713 GHz | 8.154 GHz | 43.2% | 10.2 / 17.8% | 5.02 GHz/V | 2.12 mW | 0.46 ns | 10.6% |
| tt, -40 °C, 0.665 V | 1.105 GHz | 5.907 GHz | 35.1% | 13.4 / 15.8% | 3.50 GHz/V | 1.29 mW | 0.63 ns | 9.5% |
| tt, -40 °C, 0.735 V | 1.150 GHz | 6.725 GHz | 46.9% | 14.8 / 19.8% | 4.12 GHz/V | 1.68 mW | 0.60 ns | 10.8% |
| tt, 125 °C, 0.665 V | 1.196 GHz | 5.448 GHz | 27.8% | 12.3 / 13.4% | 3.98 GHz/V | 1.63 mW | 0.81 ns | 8.1% |
| tt, 125 °C, 0.735 V | 1.292 GHz | 6.167 GHz | 33.9% | 12.8 / 15.0% | 3.86 GHz/V | 2.14 mW | 0.83 ns | 10.2% |
| ss, -40 °C, 0.665 V | 0.769 GHz | 4.758 GHz | 36.7% | 17.1 / 17.3% | 3.60 GHz/V | 1.05 mW | 0.84 ns | 8.7% |
| ss, -40 °C, 0.735 V | 0.802 GHz | 5.424 GHz | 51.4% | 16.5 / 22.6% | 3.56 GHz/V | 1.36 mW | 0.80 ns | 9.6% |
| ss, 125 °C, 0.735 V | 0.872 GHz | 5.001 GHz | 40.3% | 14.6 / 17.1% | 3.87 GHz/V | 1.74 mW | 1.37 ns | 9.3% |
| ff, -40 °C, 0.665 V | 1.643 GHz | 7.345 GHz | 33.3% | 12.9 / 14.1% | 4.08 GHz/V | 1.65 mW | 0.48 ns | 8.8% |
| ff, 125 °C, 0.665 V | 1.791 GHz | 6.627 GHz | 25.5% | 11.4 / 10.6% (fails) | 4.40 GHz/V | 2.04 mW | 0.60 ns | 6.9% |
| ff, 125 °C, 0.735 V | 1.955 GHz | 7.448 GHz | 28.8% | 11.4 / 12.5% | 4.64 GHz/V | 2.79 mW | 0.56 ns | 9.5% |
| ss, wire_scale 2 | 0.819 GHz | 4.363 GHz | 28.5% | 14.8 / 13.9% (fails) | 4.16 GHz/V | 1.30 mW | 1.11 ns | 8.1% |

The model bench of H, `signoff sim signoff/pll.toml model --corner tt,ss,ff
-j 3 --out build/work/H_model` (model, parameters from block simulations of
the schematic with H's tail), gave the figures below.

| Corner | Bandwidth | Peaking | Lock time | Secant error | Window margin | counter_margin | Codes |
|---|---|---|---|---|---|---|---|
| tt | 7.67 to 8.72 MHz | 0.76 dB | 1.41 µs | 4.28% | 130.1 mV | 1.25 | 6 to 8 |
| ss | 7.75 to 8.63 MHz | 0.59 dB | 2.06 µs (fails) | 7.23% (fails) | 84.7 mV | 1.25 | 7 to 10 |
| ff | 6.37 to 8.44 MHz | 1.18 dB | 0.89 µs | 8.69% (fails) | 77.2 mV | 1.25 | 5 to 7 |

The kvco in band 15 at VDD/2 of H (transient runs as in section 2) is
7.30 / 6.10 GHz/V at ss, 0.665 V (1.20), 7.57 / 6.27 at ss, 0.735 V (1.21),
10.08 / 7.88 at ff, 0.665 V (1.28) and 10.27 / 7.79 at ff, 0.735 V (1.32),
cold over hot.

## 4. Rows not met

The schematic is left with the compensated tail of attempt 2, so the rows
drift_bandwidth_low and drift_bandwidth_high stay missed at ss and ff (4.58 to
13.9 MHz, design review case R3-1).

H meets every drift row, but not the ring's own figures nor two model rows.
The tail current at VDD/2 of H rises by about 24% from -40 to 125 °C, which is what band 15
needs, and every band sees the same current. Band 0 slows less at a fixed
current when hot, so it runs 8 to 11% faster at 125 °C than at -40 °C and
drift_pct reaches 6.9 to 10.8% against 3.3 to 3.9% before, more than the fine
range leaves after half a band step. Without the square-law NDIR the top of
the window at 125 °C narrows again, and the top band step at ss, 125 °C,
0.665 V (15.2%, 14.8% with doubled wire loads) and at ff, 125 °C, 0.665 V
(11.4%) exceeds the half-window reach (13.8%, 13.9% and 10.6%). A tail that
holds the gain needs its temperature rise to depend less on the band, for
example a band bank whose steps are rebalanced for the new current, or part
of the compensation in the bank instead of the tail. The curve of H is also
less straight around VDD/2: without NDIR the hot curve bends over at the top
of the window, so the trim's secant differs from the slope at the lock point by
7.2% at ss and 8.7% at ff (limit 5%), and at ss the lock time grows to
2.06 µs (limit 2.0 µs). The failure notes
vco-gain-temperature.md and vco-slope-copy-band0-drift.md hold the causes.

## 5. Plate holders

After these attempts the bank's off plates were given 1-fin PMOS holders to
VDD (failure note on the floating plates). The ring bench at tt, ss and ff
(`signoff sim signoff/pll.toml ring --corner tt,ss,ff`, schematic) then gave a
drift at VDD/2 of 0.45 to 3.3% at the nominal corners and up to 6.4% over the
crossings, every step inside its half-window reach, and a gain in band 15 at
ss, 125 °C of 3.31 GHz/V against 6.51 GHz/V at -40 °C. The drift bench of the
sign-off run gives the drift rows of this schematic.
