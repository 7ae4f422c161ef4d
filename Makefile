# ------------------------------------------------------------------------------
# Makefile: netlists, benches, tests and sign-off of the clock PLL
# ------------------------------------------------------------------------------

PYTHON   := build/venv/bin/python
CELLS    := pll_bias pll_refbuf pll_pfd pll_cp pll_lf pll_preset pll_vco pll_buf pll_div
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER   ?= tt

.PHONY: all venv netlist loop loop-full ring counter pump preset test signoff clean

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
loop ring counter pump preset: netlist
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# Whole loop on transistors, about 80 CPU minutes at tt
loop-full: netlist
	LOOP_FULL=1 signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/signoff/loop_full

# Tests and sign-off
test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pll.toml

signoff: netlist
	signoff run signoff/pll.toml

clean:
	rm -rf build/netlist build/signoff build/bench
