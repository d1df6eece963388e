export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
HOME ?= /tmp

CELLS := lilvane_bias lilvane_preamp lilvane_trimdac lilvane_latch lilvane_sr lilvane_testsw
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lilvane.toml
CORE_CONFIG := signoff/lilvane_core.toml
CORNERS := tt_027C_1v80 ss_m40C_1v62 ff_085C_1v98 fs_085C_1v62 sf_m40C_1v98

.PHONY: all netlists sim test montecarlo yield crossings input_timing input_timing_fast overdrive plots clean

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

# The tester's trim procedure on 10,000 model dies at each corner and both ends of the common mode, outside CI. The
# model's parameters come from the block simulations of bench model at that corner, which also finds the transistors'
# trip points. model_parameters.json stays the one at vcm 0.45 for make overdrive and make plots.
YIELD_RUNS := $(CORNERS:%=yield_%)
YIELD_COMMON_MODES := 0.3 0.45

.PHONY: $(YIELD_RUNS)
yield: $(YIELD_RUNS)
	python3 model/trim_yield.py --dies 10000 --seed 1 \
		$(foreach vcm,$(YIELD_COMMON_MODES),$(CORNERS:%=build/yield/%/model_parameters_vcm_$(vcm).json))
	python3 model/trim_yield.py --dies 10000 --seed 1 --mode fast \
		$(foreach vcm,$(YIELD_COMMON_MODES),$(CORNERS:%=build/yield/%/model_parameters_fast_vcm_$(vcm).json))

$(YIELD_RUNS): yield_%: all
	signoff sim $(CONFIG) model --corner $* --at vcm=0.3,0.45 -j 1 --out build/yield/$*
	for vcm in $(YIELD_COMMON_MODES); do \
		cp build/yield/$*/spec/model/$*_vcm_$$vcm/model_parameters.json build/yield/$*/model_parameters_vcm_$$vcm.json \
			|| exit 1; \
		cp build/yield/$*/spec/model/$*_vcm_$$vcm/model_parameters_fast.json \
			build/yield/$*/model_parameters_fast_vcm_$$vcm.json || exit 1; \
	done
	cp build/yield/$*/model_parameters_vcm_0.45.json build/yield/$*/model_parameters.json

# The datasheet's curves from the results of make trip_curves, overdrive, yield and montecarlo, which it does not
# rerun, and the pictures of the layout and the preamplifier
plots: build/layout/lilvane_core.gds tools/layout_png.py tools/plots.py tools/schematic_png.py xschem/lilvane_preamp.sch
	python3 tools/plots.py --build build --out doc
	klayout -zz -rd gds=build/layout/lilvane_core.gds -rd png=doc/lilvane_core_layout.png -r tools/layout_png.py
	@mkdir -p build/plots $(HOME)/.xschem
	xschem -x -q --rcfile xschemrc --tcl 'set dark_colorscheme 0' \
		--command 'xschem print svg build/plots/lilvane_preamp.svg 1850 1000; exit' xschem/lilvane_preamp.sch
	python3 tools/schematic_png.py build/plots/lilvane_preamp.svg doc/lilvane_preamp_schematic.png --width 1200

# Clocked trip points of all 32 codes at five corners for the datasheet, outside CI. make -j 2 runs two at once.
TRIP_CURVE_RUNS := $(CORNERS:%=trip_curve_%)

.PHONY: trip_curves $(TRIP_CURVE_RUNS)
trip_curves: $(TRIP_CURVE_RUNS)

$(TRIP_CURVE_RUNS): trip_curve_%: all
	signoff sim $(CONFIG) trip_curve --corner $* --at vcm=0.45 -j 1 --out build/trip_curve/$*

# Each block's shortest bench once at the crossings outside the locked corners, outside CI
CROSSINGS := ss_085C_1v62 ff_m40C_1v62 ff_085C_1v62 fs_m40C_1v98 sf_085C_1v62 \
	ss_m40C_1v62_rclow ff_085C_1v98_rchigh sf_085C_1v98_rchigh
CROSSING_BENCHES := preamp_block headroom trimdac_block latch_block testsw_block counter_gates_block stability decision

crossings: all
	for corner in $(CROSSINGS); do \
		signoff sim crossings/lilvane_crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner \
			|| exit 1; \
	done

# The small decision after a large input against the time the input changes, outside CI
input_timing: all
	for corner in $(CORNERS); do for vcm in 0.3 0.6; do \
		signoff sim $(CONFIG) input_timing --corner $$corner --at vcm=$$vcm -j 1 \
			--out build/input_timing/$${corner}_vcm$$vcm || exit 1; \
	done; done

# The same in fast mode at 100 MHz, outside CI
input_timing_fast: all
	for corner in $(CORNERS); do for vcm in 0.3 0.6; do \
		signoff sim $(CONFIG) input_timing --corner $$corner --at vcm=$$vcm --at fast=1 -j 1 \
			--out build/input_timing_fast/$${corner}_vcm$$vcm || exit 1; \
	done; done

# Moves of the nominal die's clocked trip points at codes 0, 16 and 31 from 50 MHz to 10 MHz, both at 50 % duty, at
# five corners, outside CI. make -j 2 runs two at once.
CLOCK_10MHZ_RUNS := $(CORNERS:%=clock_10mhz_%)

.PHONY: clock_10mhz $(CLOCK_10MHZ_RUNS)
clock_10mhz: $(CLOCK_10MHZ_RUNS)

$(CLOCK_10MHZ_RUNS): clock_10mhz_%: all
	signoff sim $(CONFIG) clock_10mhz --corner $* --at vcm=0.45 -j 1 --out build/clock_10mhz/$*

# Decision time against overdrive down to 10 uV at five corners, outside CI. make -j 3 runs three corners at once.
OVERDRIVE_RUNS := $(CORNERS:%=overdrive_%)

.PHONY: $(OVERDRIVE_RUNS)
overdrive: $(OVERDRIVE_RUNS) $(YIELD_RUNS)
	python3 model/overdrive.py $(CORNERS:%=build/yield/%/model_parameters.json)
	python3 model/overdrive.py --mode fast $(CORNERS:%=build/yield/%/model_parameters_fast_vcm_0.45.json)

$(OVERDRIVE_RUNS): overdrive_%: all
	signoff sim $(CONFIG) overdrive --corner $* --at vcm=0.45 -j 1 --out build/overdrive/$*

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
