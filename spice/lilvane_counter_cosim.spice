* Test counter as Icarus Verilog inside d_cosim
.subckt lilvane_counter vdd vss clk rst_n test trim0 trim1 trim2 trim3 trim4 outp ones0 ones1 ones2 ones3 ones4 ones5 ones6 done

* Inputs to logic levels
* One threshold only, because a pass through x would give the Verilog an extra negedge.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(test vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss) %vd(outp vss)]
+ [dclk drst_n dtest dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 doutp] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Counter
* Ports come in declaration order, inputs then outputs, and each bus from its most significant bit.
acounter [dclk drst_n dtest dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 doutp]
+ [dones6 dones5 dones4 dones3 dones2 dones1 dones0 ddone] counter_logic
.model counter_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/lilvane_counter.vvp"]

* Outputs to voltages
aoutputs [dones0 dones1 dones2 dones3 dones4 dones5 dones6 ddone]
+ [%vd(ones0 vss) %vd(ones1 vss) %vd(ones2 vss) %vd(ones3 vss) %vd(ones4 vss) %vd(ones5 vss) %vd(ones6 vss) %vd(done vss)]
+ counter_out
.model counter_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.ends lilvane_counter
