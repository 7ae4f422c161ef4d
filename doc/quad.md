# quad: quadrature spacing bench

## 1. Method

The quad bench (`pllbench/quad.py`, bench `quad`) measures how far the four
buffered phases stand from exact quarters of a period when every transistor of
the ring, its tail and the four phase buffers carries a threshold offset. It
runs the deck of the ring bench: pll_tail, pll_vco and four pll_buf, each
buffer loaded with 20 fF for the next stage and 1 fF for the counter's clock
input on CLK0 or its dummy on the other three phases, with the 0.15 fF wire
loads. The ring is open-loop and untrimmed. The band and VCTRL are found once
on the nominal ring and held for every sample.

The band is the one that the controller's band search picks for 4.0 GHz at
N = 16, found with the loop bench's search over the four band bits and the
neighbouring band, on counts of the ring's frequency with VCTRL at V_mid. The
bench holds no preset, so VDD/2 stands in for V_mid (the model bench's
parameter set at tt has the preset at 0.34996 V). Each count is taken from a
ring-bench run that waits 7 ns for the bank's off plates to settle. VCTRL is then read from a quadratic through
five points of the chosen band's tuning curve and corrected by secant steps
until the nominal sample runs within 0.1% of 4.0 GHz. At tt the search picks
band 13 and VCTRL = 0.37364 V.

Each sample run starts from its operating point with EN low and the ring in
its latched equal-output state, and EN rises at 50 ps through two kit
inverters, as in the ring bench. The tail's slow gate starts at its DC value
with EN high, as an operating point of the same deck with the tail's enable
high shows for every sample (section 3). The run waits 4 ns for the start transient and
then takes the rising crossings of CLK0, CLK90, CLK180 and CLK270 at VDD/2 over
8 whole cycles of CLK0. Integration is trapezoidal with the step capped at
3.125 ps, 80 points a cycle at 4 GHz. In a trial of the nominal deck and of one
offset sample over 16 ns the spacing error had settled within 2.5 ns of the
enable, and a cap of a two-hundredth of a period moved the nominal figure by
0.003 ps. Averaged over 8 cycles in place of 16, the spacing errors of the
nominal ring and of seeds 15, 20 and 24 moved by 0.0022 ps at most.

For each cycle the four spacings 0 to 90, 90 to 180, 180 to 270 and 270 to the
next 0 are taken. Every other phase must rise exactly once inside the cycle,
in order, and no spacing may reach half the cycle, or the bench fails. Each
spacing is averaged over the 8 cycles. The spacing error of a sample is the
largest departure of a mean spacing from a quarter of that sample's own mean
period, and the row's figure is the worst over the samples.

## 2. Offsets and seeds

Every transistor of pll_tail (23), pll_vco (116) and each of the four pll_buf
instances (4 each), 155 in all, gets a `delvtrand` offset of 20 mV sigma for
one fin divided by the square root of its fin count. Each instance draws from
streams keyed by the seed and by its own instance and device names, so the
four buffers differ from one another. The seeds are 1 to 24, named in the
bench. The nominal sample carries no offsets. Two samples run at a time, each
in one ngspice thread.

## 3. Results

The figures below come from the schematic, from
`signoff sim signoff/pll.toml quad --corner tt --at temp=25 --at vdd=0.7 --at wire_scale=1.0`
on the commit that averages over 8 cycles (tt, 0.70 V, 25 °C), with the
machine's 8 cores shared by other runs at a load average of about 8. The
last three rows come from three earlier runs of the bench over 16 cycles with
`--cells pll_buf`, `--cells pll_vco` and `--cells pll_tail`, which put
offsets on the named cell alone, started by hand as
`build/venv/bin/python -m pllbench.quad --cells ...` with the model header,
cell netlist and ngspice start-up file of that run.

| Figure | Value | Meaning |
|---|---|---|
| spacing_error_ps | 3.123 ps | worst sample, limit 4 ps (stretch row quadrature) |
| spacing_error_seed | 15 | its seed, 0 to 90 long by 3.123 ps |
| spacing_error_mean_ps | 1.471 ps | mean over the 24 samples |
| spacing_spread_ps | 0.690 ps | sample standard deviation (n - 1) of the 24 samples' spacing errors, nominal left out |
| nominal_spacing_error_ps | 0.132 ps | nominal ring, no offsets |
| nominal_frequency_ghz | 4.00001 GHz | nominal ring at band 13, VCTRL = 0.37359 V |
| frequency_min_ghz, frequency_max_ghz | 3.582, 4.393 GHz | slowest and fastest sample at the held VCTRL |
| frequency_spread_pct | 4.86% | sample standard deviation over the mean of the samples' frequencies |
| slow_gate_start_mv | 0.0198 mV | largest start of the tail's slow gate from its DC value with EN high |
| bench_cpu_s | 175.3 s | ngspice CPU time of the whole bench, against 232.8 s over 16 cycles in a run under the same load |
| pll_buf offsets alone | 2.821 ps | worst sample (seed 20), mean 1.422 ps |
| pll_vco offsets alone | 1.001 ps | worst sample (seed 24), mean 0.446 ps |
| pll_tail offsets alone | 0.146 ps | worst sample (seed 2), mean 0.130 ps, frequency 3.583 to 4.404 GHz |

Over 16 cycles the same bench gave 3.125 ps (seed 15), a mean of 1.472 ps and
a nominal error of 0.131 ps at VCTRL = 0.37364 V. The stretch row is met with
0.88 ps to spare. The buffers' offsets set most of
the error. The rising edge of each clock passes through the buffer's first
pull-down, a 3-fin device of 11.5 mV sigma, and its 20-fin output pull-up. The
ring's own offsets add about a third as much, and the tail's move the
frequency by about 10% either way while leaving the spacing at its nominal
value. In the nominal ring 0 to 90 is 0.13 ps long, a figure that the finer
step leaves unchanged. The row holds the worst of 24 samples and says nothing
of a larger population.

The bench takes 175.3 s of ngspice CPU time at tt on the loaded machine, within
the 4 minutes that the architecture allows it.

## 4. What the bench leaves out

The bench prints these omissions in its log:

- Current-factor mismatch. Only threshold offsets are drawn.
- Mismatch of passives. R and C are ideal, so the bank capacitors and the tail's resistors match exactly.
- The counter's clock input and its three dummies, which are 1 fF capacitors as in the ring bench, without devices or offsets.
- The bench's own enable inverters, which carry no offsets.
- The loop. VCTRL is an ideal source through 1 kΩ held at the nominal value, so each sample runs at its own frequency instead of being pulled back to 4 GHz, and there is no pump ripple or supply noise.
- Layout. The wire loads are the 0.15 fF estimates.
- Every corner, supply and temperature but tt.
