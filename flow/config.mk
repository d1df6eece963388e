export DESIGN_NAME = lilvane_counter
export PLATFORM = sky130hd

flow_folder := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(flow_folder)/../rtl/lilvane_counter.sv
export SDC_FILE = $(flow_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit has no views at 1.62 or 1.98 V, so the nearest are taken. At 1.60 V the slow cells leave 0.3 ns less setup
# slack at -40 C than at 100 C on this layout, and at 1.95 V the fast ones leave the least hold slack at -40 C.
kit_liberty = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Two threads, to share the machine
export NUM_CORES = 2
