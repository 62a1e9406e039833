# Netlists come from the xschem sources only; nothing under build/ is edited by hand.
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists test signoff wake check clean crossings

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when runs start together
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/codawake.toml

wake: netlists
	@echo "Calibration search, then the whole receiver quiet and under a -50 dBm burst, at tt."
	@echo "About 5 minutes on one core; runs in build/signoff/codawake.sim.wake/spec/wake/tt"
	signoff sim signoff/codawake.toml wake --corner tt --samples 0 -j 1

clean:
	rm -rf build

# CI's command: tests, the whole sign-off, and the open items
check: netlists
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; cat signoff/pending
	signoff run signoff/codawake.toml

# Each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md)
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
JOBS ?= 4
crossings: netlists
	signoff sim crossings/crossings.toml startup loop s11 ifchain dco --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings
