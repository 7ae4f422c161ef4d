# ------------------------------------------------------------------------------
# Makefile: netlists, benches, tests and sign-off of the clock PLL
# ------------------------------------------------------------------------------

PYTHON   := build/venv/bin/python
CELLS    := pll_bias pll_refbuf pll_pfd pll_flag pll_cp pll_lf pll_preset pll_tail pll_vco pll_buf pll_div
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER   ?= tt

.PHONY: all venv netlist loop loop-full ring tail counter pump pump-enable flag preset model drift logic noise mismatch quad crossings mismatch-seeds quad-seeds model-cases flow flow-png test signoff clean

all: netlist

# Python environment
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Leaf cells
netlist: venv $(NETLISTS)

build/netlist/%.spice: sch/%.sch tools/netlist.py $(wildcard sch/sym/*.sym) $(wildcard sch/*.sym)
	$(PYTHON) tools/netlist.py $< $@

# Benches at one corner
ring tail counter pump flag preset model drift logic noise mismatch quad: netlist
	signoff sim signoff/pll.toml $@ --corner $(CORNER) --out build/signoff/$@_$(CORNER)

# Main job: the transistor loop at one corner, with the nominal wire loads
# alone. The summary judges the lock, because signoff sim also fails on rows of
# the bench that are still open. N sets the loop's division (the rows run at 16).
N    ?= 16
WIRE ?= 1.0

loop: netlist
	LOOP_N=$(N) signoff sim signoff/pll.toml loop --corner $(CORNER) --at wire_scale=$(WIRE) --out build/signoff/loop_$(CORNER)_n$(N)_wire$(WIRE) || true
	$(PYTHON) tools/loop_summary.py build/signoff/loop_$(CORNER)_n$(N)_wire$(WIRE)/spec/loop/$(CORNER)_wire_scale_*/command.log --corner $(CORNER)

# Whole loop on transistors, about 85 CPU minutes at tt, under its own time limit
loop-full: netlist
	LOOP_N=$(N) signoff sim signoff/pll.toml loop_full --corner $(CORNER) --at wire_scale=$(WIRE) --out build/signoff/loop_full_$(CORNER)_n$(N)_wire$(WIRE) || true
	$(PYTHON) tools/loop_summary.py build/signoff/loop_full_$(CORNER)_n$(N)_wire$(WIRE)/spec/loop_full/$(CORNER)_wire_scale_*/command.log --corner $(CORNER) --full

# Pump bench with the enable runs, which CI leaves out for their time
pump-enable: netlist
	PUMP_ENABLE=1 signoff sim signoff/pll.toml pump --corner $(CORNER) --out build/signoff/pump_enable_$(CORNER)

# Each block's shortest bench at the crossings of the specification's ranges;
# a crossing that fails is kept in its log, so every crossing runs
CROSSING_BENCHES := ring counter pump preset model flag

crossings: netlist
	-signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 --out build/signoff/crossings/ss_cold
	-signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ff --at temp=125 --at vdd=0.665 --out build/signoff/crossings/ff_hot_low
	-signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ss --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/crossings/ss_passives_low
	-signoff sim signoff/pll.toml $(CROSSING_BENCHES) --corner ff --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/crossings/ff_passives_high

# Threshold-offset sweeps over more seeds than the benches' own, in sets that
# each fit the bench's time limit; a set is a range or a list (PLL_SEEDS)
MISMATCH_SEED_SETS ?= 33-64 65-96
QUAD_SEED_SETS     ?= 25-48 49-72 73-96

mismatch-seeds: netlist
	-for set in $(MISMATCH_SEED_SETS); do PLL_SEEDS=$$set signoff sim signoff/pll.toml mismatch --corner $(CORNER) --out build/signoff/mismatch_seeds_$(CORNER)_$$set; done

quad-seeds: netlist
	-for set in $(QUAD_SEED_SETS); do PLL_SEEDS=$$set signoff sim signoff/pll.toml quad --corner tt --out build/signoff/quad_seeds_$$set; done

# Model parameter sets of the logic bench, from the model bench at tt, ss and ff;
# the sets are taken whether or not the bench's rows are met
model-cases: netlist
	PLL_ALL_BANDS=1 signoff sim signoff/pll.toml model --corner tt,ss,ff --out build/signoff/model_cases || true
	$(PYTHON) tools/model_cases.py build/signoff/model_cases tests/cases

# Controller through the stock ORFS flow, timed at slow and fast Liberty, and
# the routed layout drawn from its GDS
flow: venv
	$(PYTHON) -m pllbench.flow

flow-png:
	$$PYTHON_EXE tools/layout_png.py

# Tests and sign-off
test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pll.toml

signoff: netlist
	signoff run signoff/pll.toml

clean:
	rm -rf build/netlist build/signoff build/bench build/flow build/work/flow
