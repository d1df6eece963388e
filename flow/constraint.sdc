current_design lilvane_counter

# Clock
# Fast mode's 100 MHz. Normal mode at 50 MHz gives every path below the same or more time to its capture edge, since
# inputs and outputs are timed from the rising edge and the flops take them on the falling one.
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate of 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Edges and loads
# Inputs come with 200 ps edges from the SAR's clock buffer, the SR stage and the tester's drivers. Each output
# drives 50 fF of wire and buffer on its way to the tester.
set_input_transition 0.2 [all_inputs]
set_load 0.05 [all_outputs]

# Comparator decision
# In fast mode the decision is valid at most 2 ns after the rising edge, and it changes no earlier than that edge. The
# latch is clocked at the clk pin itself, ahead of the counter's clock tree, so its delay counts from the ideal edge
# at the port. The counter's flops take it on the falling edge, 5 ns after the rising one.
set_input_delay -clock clk -max 2 [get_ports outp]
set_input_delay -clock clk -min 0 [get_ports outp]

# Tester inputs
# The tester drives clk too, and changes its other inputs between 1 and 2.5 ns after the rising edge.
set tester_inputs [get_ports {trim[*] test rst_n}]
set_input_delay -clock clk -max 2.5 $tester_inputs
set_input_delay -clock clk -min 1 $tester_inputs

# Tester strobe
# The tester strobes ones and done at the rising edge, with 2 ns of setup and 1 ns of hold.
set tester_outputs [get_ports {ones[*] done}]
set_output_delay -clock clk -max 2 $tester_outputs
set_output_delay -clock clk -min -1 $tester_outputs
