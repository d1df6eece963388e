# Run from the project root as: openroad -exit -no_init flow/counter_spice.tcl, with NETLIST, PORTS and OUTPUT set

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design lilvane_counter
set block [ord::get_db_block]

# Ports of the d_cosim view
set handle [open $::env(PORTS)]
set found [regexp -line {^\.subckt lilvane_counter (.*)$} [read $handle] -> ports]
close $handle
if {!$found} { error "no .subckt lilvane_counter in $::env(PORTS)" }

# Supplies
foreach name {vdd vss} type {POWER GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
}
add_global_connection -net vdd -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net vss -pin_pattern {^V(GND|NB)$} -ground
global_connect

# Ports in the d_cosim order
# write_cdl lists ports in the order they were made, so each net gets a new port, named as in the d_cosim view
# (trim0 for trim[0]), before the old ones go.
set old_ports [$block getBTerms]
foreach port $old_ports { $port rename "old_[$port getName]" }
foreach name $ports {
    set net [$block findNet $name]
    if {$net eq "NULL" && [regexp {^(.*\D)(\d+)$} $name -> bus bit]} {
        set net [$block findNet "$bus\[$bit\]"]
    }
    if {$net eq "NULL"} { error "no net for port $name" }
    odb::dbBTerm_create $net $name
}
foreach port $old_ports {
    if {[llength [[$port getNet] getBTerms]] != 2} { error "[$port getName] has no port in $::env(PORTS)" }
    odb::dbBTerm_destroy $port
}

write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $::env(OUTPUT)
