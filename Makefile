export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
HOME ?= /tmp

CELLS := lilvane_bias lilvane_preamp lilvane_trimdac lilvane_latch lilvane_sr lilvane_testsw
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lilvane.toml

.PHONY: all netlists sim test clean

all: netlists rtl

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
test: all
	python3 -m pytest
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
