export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
HOME ?= /tmp

CELLS := lilvane_bias lilvane_preamp lilvane_trimdac lilvane_latch lilvane_sr lilvane_testsw
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lilvane.toml
CORE_CONFIG := signoff/lilvane_core.toml

.PHONY: all netlists sim test montecarlo crossings plots clean

all: netlists rtl layout

netlists: $(NETLISTS)

# Several xschem runs started in one second can cut a netlist short unless undo is kept in memory.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build/xschem --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

include rtl/rtl.mk

# The whole circuit at the typical corner, printing its decisions and counts
sim: all
	signoff sim $(CONFIG) function --corner tt_027C_1v80

# Only a last line of SIGNOFF PASS is signed off. OPEN means every miss is in signoff/pending.
# Both configurations run even when the first fails, and either failure fails the target.
test: all
	python3 -m pytest
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG) && exit $$core

# Offset sigma over 100 mismatch samples at the typical corner, seed 1, outside CI
montecarlo: all
	signoff sim $(CONFIG) offset --corner tt_027C_1v80 --samples 100 --seed 1 --out build/montecarlo

# The layout picture in doc/, made from the built GDS
plots: build/layout/lilvane_core.gds tools/layout_png.py
	klayout -zz -rd gds=build/layout/lilvane_core.gds -rd png=doc/lilvane_core_layout.png -r tools/layout_png.py

# Each block's shortest bench once at the crossings outside the locked corners, outside CI
CROSSINGS := ss_085C_1v62 ff_m40C_1v62 ff_085C_1v62 fs_m40C_1v98 sf_085C_1v62 \
	ss_m40C_1v62_rclow ff_085C_1v98_rchigh sf_085C_1v98_rchigh
CROSSING_BENCHES := preamp_block headroom trimdac_block latch_block testsw_block counter_gates_block stability decision

crossings: all
	for corner in $(CROSSINGS); do \
		signoff sim crossings/lilvane_crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner \
			|| exit 1; \
	done

clean:
	rm -rf build

# Core layout, and its schematic for LVS: the leaf netlists and the core without its estimated wire loads
LAYOUT_SOURCES := layout/lilvane_core.tcl spice/lilvane_core.spice build/xschem/lilvane_preamp.spice \
	build/xschem/lilvane_latch.spice build/xschem/lilvane_sr.spice

.PHONY: layout
layout: build/layout/lilvane_core.gds build/lvs/lilvane_core.spice

# Magic exits with 0 after a script error, so the GDS is removed first and checked after.
build/layout/lilvane_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/lilvane_core.tcl </dev/null
	@test -s $@ || { echo "layout/lilvane_core.tcl wrote no $@"; exit 1; }

build/lvs/lilvane_core.spice: build/xschem/lilvane_preamp.spice build/xschem/lilvane_latch.spice \
		build/xschem/lilvane_sr.spice spice/lilvane_core.spice
	@mkdir -p build/lvs
	{ cat $(filter build/xschem/%,$^); grep -v '^cwire_' spice/lilvane_core.spice; } > $@
