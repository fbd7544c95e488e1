# wo_tile timing at one corner

# Routed netlist, the corner's Liberty and the flow's parasitics
set corner $::env(WO_CORNER)
set results $::env(WO_RESULTS)
read_liberty $::env(WO_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design wo_tile
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Chain paths, flip-flop to flip-flop, with no hold buffer in the tile
set flops [all_registers -edge_triggered]
puts "corner $corner"
foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -from $flops -to $flops]
    if {![llength $paths]} {
        error "no chain path for the $check check"
    }
    puts "chain $check slack [format %.3f [get_property [lindex $paths 0] slack]] ns"
    report_checks -path_delay $delay -from $flops -to $flops -format full_clock_expanded -digits 3
}

# Every path of the tile, the routing paths through the multiplexers among them
report_checks -path_delay max -group_path_count 1 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Slew of the gated write strobe at the latches, which the gate drives
# without a buffer
set strobe [get_pins bit_*/WE]
if {[llength $strobe] != 16} {
    error "found [llength $strobe] latch WE pins, not 16"
}
set strobe_slew 0.0
foreach pin $strobe {
    set strobe_slew [expr {max($strobe_slew, [get_property $pin slew_max])}]
}
puts "we slew [format %.3f $strobe_slew] ns, the worst of the 16 latch WE pins at $corner"
report_slews -digits 3 we_gate/Y
report_net -digits 3 [get_full_name [get_nets -of_objects [get_pins we_gate/Y]]]
