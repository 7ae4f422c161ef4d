# Cost of the model, drift and mismatch benches

Section 6 of the architecture (Clock PLL for the DRAM controller PHY:
architecture) allocates 3 CPU minutes to each run of the model
bench, 2.5 to each drift run and 2 to each mismatch run, so that a clean
`.ci/run` fits about 150 CPU minutes on two cores. The runs of edcd559 took 4
to 6 minutes each. This note records what was cut and what each bench still
spends.

## 1. Where the time went

Single runs were made with `signoff sim signoff/pll.toml BENCH --corner C
--out ...` (schematic, on 3a9ec58) on the 8-core machine while other
simulations shared it (load average 6 to 12), so every time reads high. The
time of each deck is the wall time from its deck file to its log, and that of
the calibrations the CPU time of the nine runs repeated alone. The model run at
tt spent its time as follows.

| Part | Time (s) |
|---|---|
| Pump bench's pulse run (PFD reset and static offset) | 69 |
| Ring, 16 bands at five levels, band 15 run twice | 146 |
| Counter margin at N = 8, 12 and 16 | 63 |
| Nine calibrations in Icarus around the loop model | 58 |
| Presets and release DAC operating points | 19 |
| Pump sweeps | 9 |

Each calibration spent about 2 s importing scipy in the simulator's Python and
the rest mostly in the loop model's numpy calls on single values. The preset
and DAC decks held `.op` in the netlist and `op` in the control section, so a
batch run solved the operating point twice and printed every node.

## 2. Changes

The figures of every run are the same to the last printed digit, and the
calibration records of the model bench are the same byte for byte.

1. The loop model evaluates its filter state, phase integral, ring curve and
   pump tables in plain floats. The steps are numpy's own, so the results are
   the same to the bit, which the tests check against the array forms.
2. A parameter file carries each band's spline, so the simulator's Python
   reads it back without scipy. A saved spline that does not pass through its
   own points fails.
3. The ring is simulated only in the bands that an analysis reads. The drift
   and mismatch benches simulate a band when the static analysis first asks
   for it. The model bench simulates band 15 (with VCTRL at VDD too, for the
   counter's margin), then the bands of the whole-window counts, and a
   calibration that stops on any other band has that band simulated and is run
   again. A band's deck is the same whenever it runs. With `PLL_ALL_BANDS=1`
   the model bench simulates every band, as a parameter set for the logic
   bench's test cases needs.
4. The preset and DAC decks ask for their operating point once, in the
   control section.

## 3. Result

The CPU time of each run before and after is given below, as the bench printed
it (`bench_cpu_s`), on the shared machine of section 1 (load average 5 to 12). The bands column gives
the bands simulated after the change.

| Bench | Corner | Before (s) | After (s) | Bands |
|---|---|---|---|---|
| model | tt | 333.2 | 244.6 | 4 to 15 |
| model | ss | 281.9 | 211.4 | 8 to 15 |
| model | ff | 296.1 | 261.5 | 0 to 10, 12, 15 |
| model | ss, doubled wires | 284.4 | 211.7 | 8 to 15 |
| drift | ss, 0.665 V | 223.3 | 124.2 | 8 to 15 at each end |
| drift | ff, 0.735 V | 222.1 | 164.2 | 0 to 10 and 12 at each end |
| mismatch | tt | 207.1 | 154.9 | 4 to 14 |
| mismatch | ss | 219.6 | 142.7 | 8 to 15 |

Because the load changed between those runs, three were repeated in pairs,
the commit before the change and the change itself started together on the
same machine (load average 3.5 to 6), with the results below.

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| model | tt | 306.3 | 237.1 |
| drift | ss, 0.665 V | 251.5 | 157.5 |
| mismatch | tt | 222.1 | 160.6 |

With every band simulated (`PLL_ALL_BANDS=1`) the model run at tt took
253.0 s and wrote a parameter set whose ring curves and other values equal
those of the run before the change.

The figures of the rows that these runs gate are listed below, each identical
before and after (model, from block simulations of the schematic).

| Run | Figures |
|---|---|
| model, tt | bandwidth 7.236 to 8.101 MHz, peaking 0.7167 dB, lock time 0.956 µs |
| model, ss | bandwidth 7.300 to 8.511 MHz, peaking 0.5558 dB, lock time 1.288 µs |
| model, ff | bandwidth 5.918 to 7.833 MHz, peaking 1.148 dB, lock time 0.764 µs |
| drift, ss, 0.665 V | bandwidth 4.678 to 11.50 MHz, peaking 0.7486 dB, window margin 46.17 mV |
| drift, ff, 0.735 V | bandwidth 5.116 to 10.06 MHz, peaking 1.283 dB, window margin 50.67 mV |
| mismatch, tt | bandwidth 6.433 to 8.791 MHz, peaking 0.7766 dB, ratio sigma 3.219% |
| mismatch, ss | bandwidth 6.199 to 8.778 MHz, peaking 0.6190 dB, ratio sigma 2.603% |

The other figures of these runs (secant error, counter margin and delay,
release distance, lock detection, window margin, trim codes, seeds) are also
unchanged, and so are those of the model run at ss with doubled wire loads.
The drift runs at ss, 0.735 V (141.9 s, bands 8 to 15) and at ff, 0.665 V
(197.1 s, bands 0 to 12) were made after the change only, and give the figures
of the sign-off run of cbfec59 (5.44 to 11.27 MHz, 0.68 dB and 111.0 mV, and
5.50 to 9.91 MHz, 1.21 dB and 69.4 mV). The planted pump fault was not rerun.

## 4. What is left

The model bench still spends about a quarter of its time in the pump bench's
pulse run and a quarter in the counter's margin runs, which belong to those
benches' functions. Band 15 is run twice at every corner in the model bench,
and in the drift bench where it is read, because its first plan expects at
least 2.6 GHz times the process speed, which band 15 does not reach with
VCTRL at 0.20 V.
