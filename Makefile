# BUSTAR build, benches and tests

PYTHON ?= python3
CONFIG := signoff/bustar.toml
CORNER ?= tt
BENCH ?= loop
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

LEAVES := $(patsubst xschem/%.sch,build/netlist/%.sp,$(wildcard xschem/*.sch))
ASSEMBLIES := $(patsubst spice/%.sp,build/netlist/%.sp,$(wildcard spice/*.sp))

.PHONY: all setup netlist model bench loop test check signoff plots clean
.DELETE_ON_ERROR:

all: netlist model

netlist: $(LEAVES) $(ASSEMBLIES)

# Build the behavioural blocks
model:
	$(MAKE) -C model

# Netlist one leaf cell
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $< > build/xschem/$*.log 2>&1
	@if grep -qi "error\|not found" build/xschem/$*.log; then cat build/xschem/$*.log; exit 1; fi
	@test -s $@

# Add wire loads
build/netlist/%.sp: build/xschem/%.spice bustar/netlist.py
	@mkdir -p build/netlist
	$(PYTHON) -m bustar.netlist $< $@

build/netlist/%.sp: spice/%.sp bustar/netlist.py
	@mkdir -p build/netlist
	$(PYTHON) -m bustar.netlist $< $@

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Run one bench at one corner while designing
bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the transistor loop at tt
loop: setup netlist
	signoff sim $(CONFIG) loop --corner tt

test: model
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# Run the tests, then every bench at every corner
check: setup netlist model
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# Redraw the datasheet plots from the last osc and loop runs at tt
SIM := build/signoff
plots:
	$(PYTHON) -m bustar.plots --tuning $(SIM)/bustar.sim.osc/spec/osc/tt/tuning.csv --loop $(SIM)/bustar.sim.loop/spec/loop/tt

clean:
	rm -rf build
