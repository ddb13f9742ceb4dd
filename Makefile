# BUSTAR build, benches and tests

PYTHON ?= python3
CONFIG := signoff/bustar.toml
CORNER ?= tt
BENCH ?= loop
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

LEAVES := $(patsubst xschem/%.sch,build/netlist/%.sp,$(wildcard xschem/*.sch))
ASSEMBLIES := $(patsubst spice/%.sp,build/netlist/%.sp,$(wildcard spice/*.sp))

.PHONY: all netlist bench test signoff plots clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(LEAVES) $(ASSEMBLIES)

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

# Run one bench at one corner while designing
bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

plots: netlist
	$(PYTHON) -m bustar.plots

clean:
	rm -rf build
