# rococo-clock

rococo-clock is the clock PLL of a DRAM controller PHY. It is an integer-N
charge-pump PLL on the ASAP7 predictive 7 nm kit that multiplies a 250 MHz
reference by N = 8 to 16 and delivers 2.0 to 4.0 GHz in four quadrature phases
for the strobe path, from a 0.70 V ±5% supply over -40 to 125 °C. A ring
oscillator with a 4-bit capacitor band bank covers the range. After power-up a
reference-clocked controller selects the band and trims the pump current with a
replica-referenced gain trim, and the loop then locks with a closed-loop
bandwidth of 8 MHz.

```
REF ─► refbuf ─► PFD ═UP,DN═► CP ─┬─► VCTRL ─► ring ─► buf x4 ─► CLK0 CLK90 CLK180 CLK270
                  ▲               │     ▲       ▲ band[3:0]   │
                  │ FB            LF  preset    │             │ CLK0
                  └──── counter ÷N (Chang-Wu, 5 bit) ◄─────────┘
bias ─► pump unit current, preset current
```

The presets of the trim are V_mid ± I_t·R_th, where I_t is a copy of the
pump's unit current and R_th a resistor of the filter's type. The count
difference between the two presets is then proportional to Kvco·I_unit·R/N,
and the pump code K/Δcount sets the crossover with only a mirror ratio, a
resistor ratio and digital constants left, so the bias spread, the resistor
spread, Kvco and N are trimmed out together.

## Results

<!-- results: begin -->
<!-- results: end -->

## Use

Two commands do all the set-up on a fresh clone. The first runs the main job,
the transistor loop at the typical corner, and the second passes the tests.

    make loop
    make test

`make test` builds the netlists, runs the pytest cases and then
`signoff run signoff/pll.toml`, which must be on PATH. `signoff` is the
project's sign-off tool and is needed to build the figures above. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN
has failed only on rows listed in `signoff/pending`, each with its reason, and
is not signed off. The other tools needed are xschem, ngspice with the ASAP7
models under `$PDK_ROOT`, GNU make and Python 3 with venv. The Python packages
of `requirements.txt` are installed into `build/venv` by the Makefile.

| Command | Does |
|---|---|
| `make netlist` | netlists the leaf cells from `sch/` into `build/netlist/`, with wire loads |
| `make ring`, `make counter`, `make pump`, `make preset`, `make loop` | one bench at one corner (`CORNER=tt` by default) |
| `make test` | pytest, then the whole sign-off |

## Layout of the tree

| Folder | Holds |
|---|---|
| `sch/` | xschem schematics of the leaf cells |
| `spice/` | `pll_core.spice`, the analog core above the leaf cells |
| `pllbench/` | the benches and their measurements (Python, run by signoff) |
| `benches/` | behavioural stand-ins for the development loop bench |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, counter note, failures and attempts |
| `tools/` | netlister and plot generator |
| `tests/` | pytest cases, with the project's own inputs in `tests/cases/` |
