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

# Jobs follow the cores of the affinity mask. A quarter of them, at least
# one, go to the OTA core's sign-off and to the simulations that each command
# bench runs at once, and the rest to the stage's jobs. Eight cores give six
# jobs of two beside two, and two cores two jobs of one beside one. nproc
# heeds OMP_NUM_THREADS, which may be 1 here, so it runs without it.
CORES        := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(CORES) - $(CORES) / 4 )))
CORE_JOBS    ?= $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))

.PHONY: all build netlists ctrl schematics main check test signoff clean

all: build main

build: netlists ctrl layout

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

# ---------------------------------------------------------------- routed ctrl
# ctrl through the kit's stock ORFS flow, written as kit cells with the
# routed wire capacitance. Outside CI, where the flow bench routes its own.

CTRL_ROUTE  := build/ctrl/route
CTRL_SPEF   := $(CTRL_ROUTE)/orfs/results/ihp-sg13g2/ctrl/base/6_final.spef
CTRL_FLOW   := flow/ctrl/config.mk flow/ctrl/ctrl.sdc flow/ctrl/dont_touch.tcl flow/ctrl/touch.tcl

.PHONY: routed-ctrl

routed-ctrl: build/ctrl/ctrl_routed.spice

build/ctrl/ctrl_routed.spice: build/ctrl/ctrl.spice $(CTRL_FLOW) flow/routed_spice.py laboost/flow.py
	$(PYTHON) -m laboost.flow route $(CTRL_ROUTE)
	$(PYTHON) flow/routed_spice.py build/ctrl/ctrl.spice $(CTRL_SPEF) $@

# The residue bench at tt and ss_hot with the synthesised and the routed ctrl,
# through a copy of the configuration whose ctrl is the routed netlist.

ROUTED_OUT  := build/routed
ROUTED_CORNERS := tt ss_hot

.PHONY: routed-residue

routed-residue: build build/ctrl/ctrl_routed.spice
	@mkdir -p $(ROUTED_OUT)
	sed 's|^schematic = "build/ctrl/ctrl.spice"|schematic = "build/ctrl/ctrl_routed.spice"|' \
	    signoff/laboost.toml > $(ROUTED_OUT)/laboost.toml
	@grep -q ctrl_routed.spice $(ROUTED_OUT)/laboost.toml || { echo "routed-residue: no ctrl cell to replace"; exit 1; }
	@for corner in $(ROUTED_CORNERS); do \
	    signoff sim --corner $$corner --out $(ROUTED_OUT)/synthesised_$$corner signoff/laboost.toml residue & \
	    signoff sim --corner $$corner --out $(ROUTED_OUT)/routed_$$corner $(ROUTED_OUT)/laboost.toml residue & \
	    wait; \
	done

# ---------------------------------------------------------------- layout
# The OTA core is drawn by Magic, and its LVS reference is the schematic
# without the estimated wire loads.

MAGICRC     := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= $(PYTHON)
CORE_NETS   := spice/ota_core.spice build/netlists/ota.spice build/netlists/booster_n.spice \
               build/netlists/booster_p.spice

.PHONY: layout layout-plot

layout: build/gds/ota_core.gds build/lvs/ota_core.spice build/merged/ota_core.spice

build/merged/ota_core.spice: build/gds/ota_core.gds build/lvs/ota_core.spice laboost/merge.py
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) -m laboost.merge build/extracted/ota_core.spice $@

build/gds/ota_core.gds: layout/ota_core.tcl
	@rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota_core.tcl \
	    > ota_core.log 2>&1 < /dev/null
	@grep -q '^ota_core: ' build/layout/ota_core.log || { cat build/layout/ota_core.log; exit 1; }
	mv build/layout/ota_core.gds $@

build/lvs/ota_core.spice: layout/lvs_netlist.py $(CORE_NETS)
	$(PYTHON) layout/lvs_netlist.py $@ $(CORE_NETS)

layout-plot: build/gds/ota_core.gds
	$(PYTHON_EXE) layout/plot.py build/gds/ota_core.gds doc/layout.png

# ---------------------------------------------------------------- main job
# The stage at typical, with its residue table.

MAIN_OUT    := build/main

main: build
	signoff sim --out $(MAIN_OUT) --corner tt signoff/laboost.toml residue
	$(PYTHON) -m laboost.residue $(MAIN_OUT) tt

# ---------------------------------------------------------------- plots
# Typical curves of the datasheet, from a sign-off output folder.

PLOTS_RUN   ?= build/signoff/laboost
PLOTS_LABEL ?= $(PLOTS_RUN)

.PHONY: plots

plots:
	$(PYTHON) doc/plots/curves.py $(PLOTS_RUN) "$(PLOTS_LABEL)"

# ---------------------------------------------------------------- checks

check: build test rules signoff

test:
	$(PYTHON) -m pytest -q tests

# The configurations run at once, the OTA core's with two jobs beside the
# stage's, and their logs are printed in turn when both have ended.
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    case $$name in ota_core) jobs=$(CORE_JOBS);; *) jobs=$(SIGNOFF_JOBS);; esac; \
	    { signoff run -j $$jobs $$config > build/logs/signoff-$$name.log 2>&1; \
	      echo $$? > build/logs/signoff-$$name.rc; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/logs/signoff-$$name.log; \
	    [ "$$(cat build/logs/signoff-$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------- layout rules
# LU.b and the wide-metal spacing, measured apart from the PDK's DRC.

.PHONY: rules

rules: build/gds/ota_core.gds
	$(PYTHON_EXE) layout/rules.py build/gds/ota_core.gds

# ---------------------------------------------------------------- crossings
# The shortest bench of each block at the crossings of the ranges, outside
# the sign-off, tabled in doc/crossings.md.

CROSSINGS_OUT     ?= build/crossings
CROSSINGS_BENCHES ?=

.PHONY: crossings

crossings: build layout
	$(PYTHON) crossings/crossings.py $(CROSSINGS_OUT) doc/crossings.md $(CROSSINGS_BENCHES)
