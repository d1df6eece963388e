# Run from the project root as: yosys -c rtl/lilvane_counter.tcl

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/rtl/lilvane_counter_gates.v

proc file_words {path pattern} {
    set handle [open $path r]
    set words [regexp -all -inline -line $pattern [read $handle]]
    close $handle
    return $words
}

# Cells with no SPICE netlist
set spice_cells {}
foreach {line name} [file_words $kit/spice/sky130_fd_sc_hd.spice {^\.subckt\s+(\S+)}] {
    lappend spice_cells [string tolower $name]
}
# Power-gating cells have supply pins that tools/verilog_to_spice.py does not map.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
foreach {line name} [file_words $liberty {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)}] {
    if {[lsearch -exact $spice_cells [string tolower $name]] < 0} {
        lappend dont_use -dont_use $name
    }
}

# Elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/lilvane_counter.sv
yosys hierarchy -check -top lilvane_counter
yosys synth -flatten -top lilvane_counter

# Gate the clocks of enabled flops
# The kit's clock gates suit rising edges only, so the falling-edge flops move to an inverted clock.
yosys dfflegalize -cell {$_DFFE_PN0P_} 01 -cell {$_DFF_PN0_} 01
yosys opt_merge
yosys clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK
yosys opt_merge -share_all

# Map to kit cells
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Report and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
