# Drawing helper argument checks

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require wo

# Outside Magic a call that passes its checks stops at the first paint
set stops_at_paint {wo: wo::paint draws in Magic, which is not running}

# Check the direction of straps, gates, runs and bridges
test draw-strap-down {a strap from a higher to a lower y is refused} -body {
    wo::strap 1.0 2.0 1.0
} -returnCodes error -result "wo: strap at x=1.0 runs from 2.0 up to 1.0, which is not upwards"

test draw-strap-flat {a strap of no height is refused} -body {
    wo::strap 1.0 1.5 1.5
} -returnCodes error -result "wo: strap at x=1.0 runs from 1.5 up to 1.5, which is not upwards"

test draw-strap-up {a strap drawn upwards gets past the checks} -body {
    wo::strap 1.0 1.0 2.0
} -returnCodes error -result $stops_at_paint

test draw-gate-down {a gate from a higher to a lower y is refused} -body {
    wo::gate 0.51 1.57 0.87
} -returnCodes error -result "wo: gate at x=0.51 runs from 1.57 up to 0.87, which is not upwards"

test draw-gate-up {a gate drawn upwards gets past the checks} -body {
    wo::gate 0.51 0.87 1.57
} -returnCodes error -result $stops_at_paint

test draw-run-left {a run from a greater to a lesser x is refused} -body {
    wo::run 1.3 2.0 1.0
} -returnCodes error -result "wo: run at y=1.3 goes from 2.0 to 1.0, which is not rightwards"

test draw-run-right {a run drawn rightwards gets past the checks} -body {
    wo::run 1.3 1.0 2.0 poly
} -returnCodes error -result $stops_at_paint

test draw-bridge-down {a bridge from a higher to a lower y is refused} -body {
    wo::bridge 1.87 2.41 0.48
} -returnCodes error -result "wo: bridge at x=1.87 runs from 2.41 up to 0.48, which is not upwards"

# Check layers and nets
test draw-strap-layer {a strap on poly is refused} -body {
    wo::strap 1.0 1.0 2.0 poly
} -returnCodes error -result "wo: wo::strap draws metal1 or metal2, not 'poly'"

test draw-run-layer {a run on Metal2 is refused} -body {
    wo::run 1.3 1.0 2.0 metal2
} -returnCodes error -result "wo: wo::run draws metal1 or poly, not 'metal2'"

test draw-rail-net {a rail other than VSS or VDD is refused} -body {
    wo::rail VCC 1.0 0.62
} -returnCodes error -result "wo: wo::rail takes VSS or VDD, not 'VCC'"

cleanupTests
