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

# Chain paths, flip-flop to flip-flop, through the clock tree
set flops [all_registers -edge_triggered]
puts "corner $corner"
foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -from $flops -to $flops]
    if {![llength $paths]} {
        error "no chain path for the $check check"
    }
    puts "chain $check slack [format %.3f [get_property [lindex $paths 0] slack]] ns"
    report_checks -path_delay $delay -from $flops -to $flops -format full_clock_expanded -fields {slew cap} -digits 3
}

# Every path of the tile, the routing paths through the multiplexers among them
report_checks -path_delay max -group_path_count 1 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Slews of the buffered strobe and clear at the 16 latches
foreach {name pin} {we WE clr CLR} {
    set pins [get_pins bit_*/$pin]
    if {[llength $pins] != 16} {
        error "found [llength $pins] latch $pin pins, not 16"
    }
    set slew 0.0
    foreach item $pins {
        set slew [expr {max($slew, [get_property $item slew_max])}]
    }
    puts "$name slew [format %.3f $slew] ns, the worst of the 16 latch $pin pins at $corner"
}
report_slews -digits 3 we_buffer/Y
report_slews -digits 3 clr_buffer/Y

# Clock tree: latency to every flip-flop and skew between them
report_clock_latency -digits 3
report_clock_skew -setup -digits 3
report_clock_skew -hold -digits 3
