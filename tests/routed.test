# wo::routed on small netlists and dumps

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set routed [file join $cases routed]

# Pin directions of the cells in the case files
set cells {
    tie_1 {HI output LO output}
    buf_1 {A input Y output}
    buf_4 {A input Y output}
    inv_1 {A input Y output}
    cfglatch_1 {D input WE input CLR input Q output QN output}
    cfgmux4_1 {
        A0 input A1 input A2 input A3 input S0 input S1 input S2 input S3 input
        S0N input S1N input S2N input S3N input Y output
    }
    tap_1 {} fill_4 {}
}

# Compare one dump with a netlist, and give the verdict and the differences
proc check {dump {netlist small.v}} {
    global routed cells
    set structural [wo::routed::read_netlist [file join $routed $netlist]]
    set result [wo::routed::compare $structural [wo::routed::read_dump [file join $routed $dump]] $cells]
    list [dict get $result verdict] [lmap difference [dict get $result differences] {lindex $difference 1}]
}

# Read the netlist
test routed-netlist-read {instances, pins and bus bits of the netlist are read in order} -body {
    set structural [wo::routed::read_netlist [file join $routed small.v]]
    list [dict get $structural design] [dict get $structural ports] [dict keys [dict get $structural instances]] \
        [dict get $structural instances route pins A1] [dict get $structural instances tie pins]
} -result {small {WE input CLR input D input {IN[3]} input {IN[2]} input {IN[1]} input {IN[0]} input OUT output} {tie strobe latch route} {IN[1]} {HI high LO low}}

test routed-cells {pin directions come from the cells' schematics} -body {
    dict get [wo::routed::cells {cfgmux4_1 tap_1}] cfgmux4_1
} -result {A0 input A1 input A2 input A3 input S0 input S1 input S2 input S3 input S0N input S1N input S2N input S3N input Y output VDD inout VSS inout}

# Dumps that match
test routed-equal {a dump equal to the netlist passes} -body {
    check equal.txt
} -result {pass {}}

test routed-buffered {port, hold and repair buffers added on nets pass} -body {
    check buffered.txt
} -result {pass {}}

test routed-tie-replaced {a structural tie replaced by ties of the flow fails as a missing instance} -body {
    set structural [wo::routed::read_netlist [file join $routed small.v]]
    set result [wo::routed::compare $structural [wo::routed::read_dump [file join $routed tie_replaced.txt]] $cells]
    list [dict get $result verdict] [dict get $result added] [lindex [dict get $result differences] 0]
} -result {fail {fill_4 1 tap_1 1 tie_1 3} {instance {tie: expected master tie_1, found no instance}}}

# Dumps that differ
test routed-buffer-removed {a removed structural buffer fails with its name} -body {
    check no_strobe.txt
} -result {fail {{strobe: expected master buf_1, found no instance} {latch/WE: expected strobe/Y, found WE}}}

test routed-pins-swapped {exchanged A0 and S0 of a cfgmux4_1 fail with both pins} -body {
    check swapped.txt
} -result {fail {{route/A0: expected IN[0], found latch/Q} {route/S0: expected latch/Q, found IN[0]}}}

test routed-master {a changed master fails} -body {
    check master.txt
} -result {fail {{strobe: expected master buf_1, found buf_4}}}

test routed-inverters {an inverter pair added by the flow fails} -body {
    check inverters.txt
} -result {fail {{inv_a: an added inv_1, a cell that the flow must not add} {inv_b: an added inv_1, a cell that the flow must not add} {route/S0: expected latch/Q, found inv_b/Y}}}

test routed-loop {a loop of added buffers fails} -body {
    check loop.txt
} -result {fail {{route/S0: expected latch/Q, found a loop of the buffers loop_a, loop_b} {loop_a: its input leads to a loop of the buffers loop_b, loop_a} {loop_b: its input leads to a loop of the buffers loop_a, loop_b}}}

test routed-dangling {an added buffer with an open input fails} -body {
    check dangling.txt
} -result {fail {{spare: its input is open}}}

# Order of the differences
test routed-order-netlist {differences come in the order of the netlist} -body {
    lindex [check two_swaps.txt] 1
} -result {{latch/D: expected D, found CLR} {latch/CLR: expected CLR, found D} {route/A0: expected IN[0], found latch/Q} {route/S0: expected latch/Q, found IN[0]}}

test routed-order-reordered {the same differences follow a netlist in the other order} -body {
    lindex [check two_swaps.txt small_reordered.v] 1
} -result {{route/A0: expected IN[0], found latch/Q} {route/S0: expected latch/Q, found IN[0]} {latch/D: expected D, found CLR} {latch/CLR: expected CLR, found D}}

test routed-fail-line {the fail line names the first differences} -body {
    set structural [wo::routed::read_netlist [file join $routed small.v]]
    set result [wo::routed::compare $structural [wo::routed::read_dump [file join $routed two_swaps.txt]] $cells]
    set saved $wo::routed::shown
    set wo::routed::shown 3
    try {
        lindex [wo::routed::lines $result] end
    } finally {
        set wo::routed::shown $saved
    }
} -result {fail, 4 differences: latch/D: expected D, found CLR; latch/CLR: expected CLR, found D; route/A0: expected IN[0], found latch/Q; and 1 more}

# Inputs that stop the check
test routed-dump-missing {a missing dump is refused} -body {
    wo::routed::read_dump [file join $routed absent.txt]
} -returnCodes error -match glob -result "wo: no file */routed/absent.txt"

test routed-netlist-missing {a missing netlist is refused} -body {
    wo::routed::read_netlist [file join $routed absent.v]
} -returnCodes error -match glob -result "wo: no file */routed/absent.v"

test routed-dump-garbled {a garbled dump line is refused with its number} -body {
    wo::routed::read_dump [file join $routed garbled.txt]
} -returnCodes error -match glob -result "wo: */garbled.txt line 17: can't parse 'pin route S2'"

test routed-netlist-escaped {an escaped identifier is refused} -body {
    list [catch {wo::routed::read_netlist [file join $routed escaped.v]} message] [string map [list $routed/ ""] $message]
} -result {1 {wo: escaped.v line 6: escaped identifier '\strobe[0]' is not supported}}

test routed-netlist-unknown-pin {a pin that the cell does not have is refused} -body {
    set structural [wo::routed::read_netlist [file join $routed unknown_pin.v]]
    wo::routed::compare $structural [wo::routed::read_dump [file join $routed equal.txt]] $cells
} -returnCodes error -match glob -result "wo: */unknown_pin.v line 6: instance strobe has a pin Z, which buf_1 does not have"

cleanupTests
