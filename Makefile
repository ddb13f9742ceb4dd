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

# Render every leaf to SVG, framed on its own drawing
# The selection box leaves out free text, so the size comments are framed from the file's T lines,
# at a generous 30 units a character and 55 a line for size 1.
SCHEMATICS := $(patsubst xschem/%.sch,build/schematics/%.svg,$(wildcard xschem/*.sch))
SVG_MARGIN := 40
SVG_SIZE := 1600
SVG_FRAME := set fd [open [xschem get schname]]; set sch [read $$fd]; close $$fd; set problems {}; \
	if {![string match "v \{xschem version=*" $$sch]} {lappend problems "not an xschem schematic"}; \
	foreach {all symbol} [regexp -all -inline {\nC \{([^\}]+)\}} $$sch] { \
		if {![file exists [abs_sym_path $$symbol]]} {lappend problems "symbol $$symbol not found"} \
	}; \
	xschem select_all; lassign [xschem get bbox_selected] x1 y1 x2 y2; xschem unselect_all; \
	foreach {all body tx ty rot hs vs} [regexp -all -inline {\nT \{((?:[^\\{}]|\\.)*)\} (\S+) (\S+) (\d) \d (\S+) (\S+)} $$sch] { \
		set lines [split $$body \n]; set chars 0; \
		foreach line $$lines {set chars [expr {max($$chars, [string length $$line])}]}; \
		set tall [expr {[llength $$lines] * $$vs * 55}]; set reach [expr {max($$chars * $$hs * 30, $$tall)}]; \
		set x1 [expr {min($$x1, $$tx - ($$rot == 0 ? 0 : $$reach))}]; set x2 [expr {max($$x2, $$tx + $$reach)}]; \
		set y1 [expr {min($$y1, $$ty - ($$rot == 0 ? 0 : $$reach))}]; set y2 [expr {max($$y2, $$ty + ($$rot == 0 ? $$tall : $$reach))}] \
	}; \
	set w [expr {$$x2 - $$x1 + 2 * $(SVG_MARGIN)}]; set h [expr {$$y2 - $$y1 + 2 * $(SVG_MARGIN)}]; \
	set scale [expr {$(SVG_SIZE).0 / max($$w, $$h)}]; \
	if {[llength $$problems]} { \
		set fd [open [file rootname $$env(SVG_OUT)].log a]; puts $$fd [join $$problems \n]; close $$fd \
	} else { \
		xschem print svg $$env(SVG_OUT) [expr {round($$w * $$scale)}] [expr {round($$h * $$scale)}] \
		[expr {$$x1 - $(SVG_MARGIN)}] [expr {$$y1 - $(SVG_MARGIN)}] [expr {$$x2 + $(SVG_MARGIN)}] [expr {$$y2 + $(SVG_MARGIN)}] \
	}

.PHONY: schematics
schematics: $(SCHEMATICS)

build/schematics/%.svg: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/schematics $(XSCHEM_HOME)
	@rm -f $@
	@echo "render $<"
	@SVG_OUT=$@ xschem --rcfile xschem/xschemrc -x -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command '$(SVG_FRAME)' $< > build/schematics/$*.log 2>&1
	@if grep -qi "error\|not found" build/schematics/$*.log || ! test -s $@; then \
		cat build/schematics/$*.log; echo "$<: no SVG written"; rm -f $@; exit 1; fi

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

# Run the tests, every bench at every corner, then the margins and the datasheet from that run
# Signoff's exit status decides the check. The margins and the datasheet are built after it whatever
# its verdict, and fail the check only where they cannot be built. Signoff empties its report folder
# as it starts, so the record of the run is written there once it ends.
RUN ?= make check
REPORT := build/signoff/bustar
# Benches that write the same deck over the same files share one simulation within the run
SIMCACHE := $(CURDIR)/build/simcache
check: setup netlist model
	$(PYTHON) -m pytest -q tests
	rm -rf $(SIMCACHE)
	@revision=$$(git rev-parse --short HEAD) || { echo "check: not a git work tree"; exit 1; }; \
	changes=$$(git status --porcelain -- . ':!doc/margins.md' ':!doc/datasheet.md' ':!doc/plots' | cut -c4- | paste -sd, - | sed 's/,/, /g'); \
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	echo "signoff run $(CONFIG) on revision $$revision"; \
	BUSTAR_SIMCACHE=$(SIMCACHE) signoff run $(CONFIG); verdict=$$?; \
	echo "signoff run ended with exit status $$verdict"; \
	rm -rf $(SIMCACHE); \
	built=1; \
	if [ -d $(REPORT) ]; then \
		printf 'revision = %s\nchanges = %s\nrun = %s\nstarted = %s\n' \
			"$$revision" "$${changes:-none}" "$(RUN)" "$$started" > $(REPORT)/run.txt && \
		$(MAKE) --no-print-directory -k margins datasheet && built=0; \
	fi; \
	if [ $$built -ne 0 ]; then echo "check: the margins or the datasheet cannot be built from this run"; fi; \
	if [ $$verdict -ne 0 ]; then exit $$verdict; fi; \
	exit $$built

# Draw the tuning and lock plots from the last osc and loop runs of signoff sim at tt, while designing
# The datasheet draws its own into doc/plots from the sign-off run that it names.
SIM := build/signoff
plots:
	$(PYTHON) -m bustar.plots --tuning $(SIM)/bustar.sim.osc/spec/osc/tt/tuning.csv --loop $(SIM)/bustar.sim.loop/spec/loop/tt \
		--out build/plots

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI,
# on a committed revision exported under build/crossings
REVISION ?= HEAD
.PHONY: crossings
crossings:
	$(PYTHON) -m bustar.crossings --config $(CONFIG) --revision $(REVISION) --python $(PYTHON) \
		--out build/crossings --doc doc/crossings.md

# Take the control logic through the stock OpenROAD flow
.PHONY: flow
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

# Tabulate the last signoff run's margins, and build the datasheet from it
.PHONY: margins datasheet
margins:
	$(PYTHON) -m bustar.margins --report $(REPORT) --config $(CONFIG) --out doc/margins.md

datasheet:
	$(PYTHON) -m bustar.datasheet --report $(REPORT) --config $(CONFIG) --out doc/datasheet.md

clean:
	rm -rf build
