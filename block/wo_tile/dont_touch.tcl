# wo_tile instances that the flow keeps as written

# Mark the buffers and multiplexers of the netlist dont-touch before
# floorplan. remove_buffers would otherwise delete the strobe, clear and
# output buffers, and timing repair could swap a multiplexer's data pin with
# its select. The flip-flops stay free, because clock tree synthesis
# reconnects their clock pins.
set kept {}
foreach cell {buf_1 buf_4 cfgmux2_1 cfgmux4_1} {
    foreach instance [get_cells -quiet -filter "ref_name == $cell" *] {
        lappend kept $instance
    }
}
if {![llength $kept]} {
    error "wo_tile: no buffer or multiplexer to keep"
}
set_dont_touch $kept
puts "wo_tile: [llength $kept] buffers and multiplexers are dont-touch"
