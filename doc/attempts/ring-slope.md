# Ring slope against the trim's secant

The gain trim counts the secant between its presets at V_mid +- 75 mV, and the
loop's bandwidth follows the slope at the lock point, which lies within half a
band step of V_mid. The project's ring_slope row holds the slope at
V_mid -/+ 50 mV within 5% of that secant in the band nearest 4 GHz at tt, ss
and ff.

Every run below is a single band of the ring bench's fine run
(`pllbench.ring.band_frequencies` with the levels of the trim presets, the
slope points and VDD/2, plus 0.2 V and VDD - 0.2 V), schematic, at the
corner's supply, temperature and passives, with the tail's netlist edited
between runs. The bands are those nearest 4 GHz: 13 at tt, 15 at ss, 9 at ff,
14 at ss, -40 °C and 11 at ff, 125 °C. "Mid drift" is the change of the
frequency at VDD/2 in band 13 at tt from -40 to 125 °C, over its value at
25 °C. Errors are given at V_mid - 50 mV / V_mid + 50 mV.

## Attempt 1: the input at 512 fins of 40 nm, RV 450 Ω, NT 650 fins

| Corner | Errors (%) |
|---|---|
| tt | +7.44 / -8.10 |
| ss | +11.59 / -12.58 |
| ff | +6.55 / -6.92 |
| ss, -40 °C | +5.48 / -6.72 |
| ff, 125 °C | +9.30 / -9.57 |

Mid drift +1.1%. The row is missed at every corner: the curve is compressive
(failure note on the ring's slope).

## Attempt 2: fewer fins at 40 nm, so the input's 1/gm adds curvature

Inputs of 32 to 128 fins with RV from 170 to 400 Ω and NT from 650 to 1150
fins were run at tt, and the better ones at ss and ff. 48 fins with RV 220 Ω
and NT 850 fins gave -0.03 / -2.33 at tt, +1.35 / -4.28 at ss and
+1.02 / -2.88 at ff, with the bands' frequencies within 2% of attempt 1 at tt.
The input of 48 fins at 40 nm has a tenth of the gate area of attempt 1,
whose flicker noise the fast group of the noise bench carries unfiltered, so
the long-channel form of attempt 3 was taken instead. Every variant that
lifted the slow part to restore the mid-frequency (NT at 1000 fins or more)
raised band 0 at 0.2 V at ff by 10 to 23%, past the 2 GHz of range_low.

## Attempt 3: 200 fins at 200 nm, RV 260 Ω, NT 850 fins (drawn)

| Corner | Errors (%) |
|---|---|
| tt | -1.64 / -0.90 |
| ss | +0.02 / -2.89 |
| ff | -0.36 / -1.55 |
| ss, -40 °C | -8.89 / +4.71 |
| ff, 125 °C | +3.29 / -4.74 |

Mid drift -5.5%. The three corners of the row are met. At ss, -40 °C the
input sits near its threshold at the bottom of the window and the curve turns
expansive, so the slope at V_mid - 50 mV is 8.9% under the secant. Inputs of
96 to 480 fins at 40 to 200 nm trade the two ends against each other: those
that meet ss, -40 °C miss ss at 125 °C (96 slvt fins at 40 nm, RV 280 Ω:
-9.55% at ss).

## Attempt 4: a reference with a rising slow current, for the mid drift

The mid drift of attempt 3 comes from the fast part, whose current now falls
when hot. A reference diode of lvt instead of rvt (RR 3.5 kΩ), or rvt with an
lvt diode of 8 fins beside it (RR 4.2 kΩ, NT 950 fins), gave a mid drift of
+3.4% and +1.0% with the slope errors of attempt 3, but its slow current rises
when hot, and band 0 at 0.2 V at ff, 125 °C rose to 2.007 GHz, past the
2 GHz of range_low_crossed. The reference of attempt 3 was kept.

## Standing

The drawn tail is attempt 3 with NT at 900 fins and RV at 240 Ω: the model
bench on attempt 3 locked 4 GHz at ss in band 15 at 0.435 V, 100 mV above
V_mid, where the release preset lands 15 mV from the lock point and lock_time
read 1.98 µs. The 6% more slow current and 8% more fast gain put that lock
point near 0.42 V and band 0 at 0.2 V at ff at 1.83 GHz, with the slope errors
of attempt 3 within 0.4 points (single band runs as above). The ring_slope row
is met at tt, ss and ff with the drawn tail (the ring bench's figures are in
the datasheet). The ss, -40 °C crossing stays at
-8.9%, listed in `signoff/pending`.
