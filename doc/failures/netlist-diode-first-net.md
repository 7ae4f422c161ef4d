# Netlister: wire load written twice for a net first named by a diode

## 1. Observation

The first netlist of the compensated pll_vco had two lines
`Cwire_PB PB VSS {0.15f*wire_scale}`, and every ring run stopped at once with
"device already exists, bail out".

## 2. Cause

tools/netlist.py gathers the nets of each element line with a list comprehension
that tests each node against the nets found before that line. A diode-connected
device that is the first to name a net (NBP2, PB PB VDD VDD) names it twice in
one line, and both are kept.

## 3. Fix

The netlister now tests each node against the nets of its own line too, with a
test of a diode that first names its net (tests/test_netlist.py). In pll_vco
each diode's net is also first named by another device (NBP1 before NBP2, NC1
before NCP1, NSW before NTD).
