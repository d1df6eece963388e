COUNTER_PORTS := clk rst_n test trim0 trim1 trim2 trim3 trim4 outp ones0 ones1 ones2 ones3 ones4 ones5 ones6 done
HD_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd

.PHONY: rtl

rtl: build/rtl/lilvane_counter.vvp build/rtl/lilvane_counter_gates.v build/rtl/lilvane_counter_gates.spice

# d_cosim takes the ports of the only top module, so nothing else may be elaborated.
build/rtl/lilvane_counter.vvp: rtl/lilvane_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lilvane_counter -o $@ $<

build/rtl/lilvane_counter_gates.v: rtl/lilvane_counter.sv rtl/lilvane_counter.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/lilvane_counter_yosys.log -c rtl/lilvane_counter.tcl

# Both views of the counter must keep the same port order.
build/rtl/lilvane_counter_gates.spice: build/rtl/lilvane_counter_gates.v tools/verilog_to_spice.py spice/lilvane_counter_cosim.spice
	python3 tools/verilog_to_spice.py $< --kit $(HD_KIT)/spice/sky130_fd_sc_hd.spice \
		--top lilvane_counter --ports "$(COUNTER_PORTS)" -o $@
	@test "$$(grep '^\.subckt' $@)" = "$$(grep '^\.subckt lilvane_counter ' spice/lilvane_counter_cosim.spice)" \
		|| { echo "port order of $@ differs from spice/lilvane_counter_cosim.spice"; rm -f $@; exit 1; }
