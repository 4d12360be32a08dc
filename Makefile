# ----------------------------------------------------------------------
# Makefile                Builds and checks the Laboost residue stage
# ----------------------------------------------------------------------

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
KIT         := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC    := $(KIT)/libs.tech/xschem/xschemrc
export PDK_ROOT
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/spice/init
export TMPDIR := /tmp

CELLS       := ota booster_n booster_p cmfb bias bootswitch tgate
NETLISTS    := $(CELLS:%=build/netlists/%.spice)
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

# Each trim and loop command runs two simulations at once, so four commands
# fill eight cores.
SIGNOFF_JOBS ?= 4

.PHONY: all build netlists ctrl schematics main check test signoff clean

all: build main

build: netlists ctrl

# ---------------------------------------------------------------- schematics
# The schematics are typed out from the cell tables and committed.

schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/%.cir cells/draw.py
	$(PYTHON) cells/draw.py $<

# ---------------------------------------------------------------- netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlists $< > build/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlists/$*.log; rm -f $@; exit 1; }

# ---------------------------------------------------------------- control logic

ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv flow/synth.ys flow/ctrl_spice.py
	@mkdir -p build/ctrl
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/ctrl/typical.lib
	yosys -q -l build/ctrl/synth.log flow/synth.ys
	$(PYTHON) flow/ctrl_spice.py build/ctrl/ctrl.json $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# ---------------------------------------------------------------- main job
# The stage at typical, with its residue table.

main: build
	signoff sim signoff/laboost.toml residue --corner tt

# ---------------------------------------------------------------- checks

check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
