COUNTER_SYNTHESIS := build/flow/results/sky130hd/lilvane_counter/base/1_2_yosys.v

.PHONY: rtl

rtl: build/rtl/lilvane_counter.vvp build/rtl/lilvane_counter_gates.spice

# d_cosim takes the ports of the only top module, so nothing else may be elaborated.
build/rtl/lilvane_counter.vvp: rtl/lilvane_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lilvane_counter -o $@ $<

# The supply bench simulates the flow's own synthesis, which the flow bench then carries on from. The subcircuit has
# the ports of the d_cosim view in its order.
build/rtl/lilvane_counter_gates.spice: rtl/lilvane_counter.sv flow/config.mk flow/constraint.sdc flow/run.sh \
		flow/counter_spice.tcl spice/lilvane_counter_cosim.spice
	@mkdir -p build/rtl
	bash flow/run.sh synth
	NETLIST=$(COUNTER_SYNTHESIS) PORTS=spice/lilvane_counter_cosim.spice OUTPUT=$@.partial \
		openroad -exit -no_init -log build/rtl/lilvane_counter_spice.log flow/counter_spice.tcl
	mv $@.partial $@
