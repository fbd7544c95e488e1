# wo_chain timing at one corner

# Read the routed netlist, the corner's Liberty and the flow's parasitics
set run $::env(WO_RUN)
set corner $::env(WO_CORNER)
set results $::env(WO_RESULTS)
set label "chain $run $corner"
puts "$label: reading $results"
read_liberty $::env(WO_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design wo_chain
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Check the flip-flops
set flops [all_registers -edge_triggered]
set clock_pins [get_pins -of_objects $flops -filter "direction == input && name == CLK"]
if {[llength $clock_pins] != [llength $flops] || [llength $flops] < 2} {
    error "found [llength $flops] flip-flops and [llength $clock_pins] CLK pins"
}
puts "$label: [llength $flops] flip-flops"

# Find the worst chain paths, flip-flop to flip-flop
proc instance_of {pin} {
    return [get_full_name [get_cells -of_objects $pin]]
}
foreach {check delay} {hold min setup max} {
    set paths [find_timing_paths -path_delay $delay -from $flops -to $flops \
        -group_path_count [llength $flops] -endpoint_path_count 1]
    if {![llength $paths]} {
        error "no chain path for the $check check"
    }
    set worst [lindex $paths 0]
    set failing 0
    foreach path $paths {
        if {[get_property $path slack] < 0.0} {
            incr failing
        }
    }
    set from [instance_of [get_property $worst startpoint]]
    set to [instance_of [get_property $worst endpoint]]
    puts "$label $check slack [format %.3f [get_property $worst slack]] ns ($from to $to),\
        $failing of [llength $paths] paths failing"
    report_checks -path_delay $delay -from $flops -to $flops -format full_clock_expanded -digits 3
}

# Measure the clock at the flip-flops
set latency_min Inf
set latency_max -Inf
set slew_max 0.0
foreach pin $clock_pins {
    set latency_min [expr {min($latency_min, [get_property $pin arrival_min_rise])}]
    set latency_max [expr {max($latency_max, [get_property $pin arrival_max_rise])}]
    set slew_max [expr {max($slew_max, [get_property $pin slew_max])}]
}
puts "$label clock latency [format %.3f $latency_min] to [format %.3f $latency_max] ns,\
    slew up to [format %.3f $slew_max] ns"
puts "$label clock skew [format %.3f [sta::worst_clock_skew -setup]] ns setup,\
    [format %.3f [sta::worst_clock_skew -hold]] ns hold, launch less capture latency"
report_clock_latency -digits 3
report_clock_skew -setup -digits 3
report_clock_skew -hold -digits 3

# Sort the buffers by origin. Clock tree cells carry the clock on their
# input, and those whose output drives nothing are the dummy loads that CTS
# adds to balance its leaves. The flow names hold buffers hold1, hold2 and
# so on.
set cells [get_cells *]
set origins [dict create hold 0 clock 0 load 0 other 0]
foreach cell $cells {
    if {[get_property $cell ref_name] ni {buf_1 buf_4}} {
        continue
    }
    set input [get_pins -of_objects $cell -filter "direction == input"]
    set output [get_pins -of_objects $cell -filter "direction == output"]
    if {[llength [get_property $input clocks]]} {
        if {[$output net] ne "NULL"} {
            dict incr origins clock
        } else {
            dict incr origins load
        }
    } elseif {[string match hold* [get_full_name $cell]]} {
        dict incr origins hold
    } else {
        dict incr origins other
    }
}
puts "$label buffers [dict get $origins hold] hold, [dict get $origins clock] clock,\
    [dict get $origins load] clock dummy loads, [dict get $origins other] other"

# Count the placed instances, taps and fill among them, from the DEF
set channel [open [file join $results 6_final.def]]
set placed ""
set masters [dict create]
set section 0
while {[gets $channel line] >= 0} {
    if {[regexp {^COMPONENTS (\d+) ;} $line -> placed]} {
        set section 1
    } elseif {$line eq "END COMPONENTS"} {
        break
    } elseif {$section && [regexp {^\s*- \S+ (\S+)} $line -> master]} {
        dict incr masters $master
    }
}
close $channel
set listed [tcl::mathop::+ 0 {*}[dict values $masters]]
if {$placed eq "" || $placed != $listed} {
    error "6_final.def lists $listed components under COMPONENTS '$placed'"
}
puts "$label instances $placed placed, [llength $cells] in the netlist"
foreach master [lsort [dict keys $masters]] {
    puts "master $master [dict get $masters $master]"
}
