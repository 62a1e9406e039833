# Netlists come from the xschem sources only; nothing under build/ is edited by hand.
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists layout picture plots test signoff wake check clean crossings extremes falsewakes logic

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when runs start together
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dco.gds

build/layout/dco.gds: layout/dco.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco.tcl >build/layout/dco.log 2>&1 </dev/null
	@grep -q '^wrote build/layout/dco.gds' build/layout/dco.log || { tail -20 build/layout/dco.log; exit 1; }
	@! grep -q 'problems occurred' build/layout/dco.log || { grep -i 'error' build/layout/dco.log; exit 1; }

picture: build/layout/dco.gds layout/picture.py
	klayout -zz -r layout/picture.py

# The datasheet's curves, from the run folders that `signoff run signoff/codawake.toml` leaves
plots:
	$(PYTHON) doc/plots.py build/signoff/codawake

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/dco.toml; dco=$$?; signoff run signoff/codawake.toml; top=$$?; test $$dco -eq 0 -a $$top -eq 0

wake: netlists layout
	@echo "Calibration search, then the whole receiver quiet and under a -50 dBm burst, at tt."
	@echo "About 10 to 15 minutes on one core; runs in build/signoff/codawake.sim.wake/spec/wake/tt"
	signoff sim signoff/codawake.toml wake --corner tt --samples 0 -j 1

clean:
	rm -rf build

# CI's command: tests, the whole sign-off of both configurations, the open items, and the false-wake budget on the
# model's figures, which signoff's goals cannot read.
# The drawn DCO's sign-off runs beside the receiver's, since it holds only three simulations.
check: netlists layout
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; cat signoff/pending
	signoff run signoff/dco.toml >build/signoff-dco.log 2>&1 & drawn=$$!; \
	signoff run signoff/codawake.toml; top=$$?; \
	wait $$drawn; dco=$$?; cat build/signoff-dco.log; \
	$(PYTHON) -m codawake.budget build/signoff/codawake; budget=$$?; \
	test $$dco -eq 0 -a $$top -eq 0 -a $$budget -eq 0

# Each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md)
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
JOBS ?= 4
crossings: netlists layout
	signoff sim crossings/crossings.toml startup loop s11 ifchain dco --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings

# The wake bench's eight mismatch samples at the two extreme corners, outside CI (README, quiet in mismatch)
extremes: netlists layout
	signoff sim signoff/codawake.toml wake --corner ss_cold,ff_hot --samples 8 -j $(JOBS) --out build/signoff/extremes

# The model bench at one corner and the false-wake budget on its figures, the planted threshold fault's check.
# The budget reads the figures, so a run that printed none fails there.
FAULT_CORNER ?= tt
falsewakes: netlists layout
	-signoff sim signoff/codawake.toml model --corner $(FAULT_CORNER) --samples 0 -j 1 >build/falsewakes.log 2>&1
	$(PYTHON) -m codawake.budget build/signoff/codawake.sim.model --corners $(FAULT_CORNER)

# CALIBRATION LOGIC
# The bench reads the logic's own registers, so Verilator keeps them public.
logic: build/logic/Vcal_fsm

build/logic/Vcal_fsm: rtl/cal_fsm.sv benches/logic/harness.cpp
	@mkdir -p build/logic
	verilator --cc --exe --build -j 1 -Wall --public-flat-rw --top-module cal_fsm --Mdir build/logic/obj \
	    -o ../Vcal_fsm -CFLAGS "-O1 -std=c++17" rtl/cal_fsm.sv benches/logic/harness.cpp >build/logic/build.log 2>&1 \
	    || { tail -30 build/logic/build.log; exit 1; }
