# scripts/tile.tcl on made-up testbench output and models

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts tile.tcl]

set names {clear write route}

# Read results
test tile-results-order {results in either order come back in the order of the checks} -body {
    set forward "result clear pass\nresult write fail after the WE pulse: bit_1.Q=0\nresult route pass\ndone"
    set reverse "result route pass\nresult write fail after the WE pulse: bit_1.Q=0\nresult clear pass\ndone"
    list [tile::results $forward $names] [expr {[tile::results $reverse $names] eq [tile::results $forward $names]}]
} -result {{clear {pass {}} write {fail {after the WE pulse: bit_1.Q=0}} route {pass {}}} 1}

test tile-results-other-lines {lines that are no result are passed over} -body {
    tile::results "VCD info: dumpfile\nresult clear pass\nresult write pass\nresult route pass\ndone\ntile_tb.v:115: \$finish called at 40000 (10ps)" $names
} -result {clear {pass {}} write {pass {}} route {pass {}}}

# Refuse broken output
test tile-results-garbled {a result line that does not parse is refused} -body {
    tile::results "result clear pass\nresult write passed\nresult route pass\ndone" $names
} -returnCodes error -result "unparsed result line 'result write passed'"

test tile-results-missing {a check without a result is refused} -body {
    tile::results "result clear pass\nresult route pass\ndone" $names
} -returnCodes error -result "the testbench printed no result of check write"

test tile-results-none {output without any result is refused} -body {
    tile::results "done" $names
} -returnCodes error -result "the testbench printed no result"

test tile-results-twice {two results of one check are refused} -body {
    tile::results "result clear fail with CLR high: bit_0.Q=1\nresult clear pass\nresult write pass\nresult route pass\ndone" $names
} -returnCodes error -result "two results of check clear"

test tile-results-end-time {a run that reaches the testbench's end time is refused} -body {
    tile::results "result clear pass\ntimeout at 2000 ns" $names
} -returnCodes error -result "the testbench reached its end time of 2000 ns before its checks finished"

test tile-results-no-end {a run without its last line is refused} -body {
    tile::results "result clear pass\nresult write pass\nresult route pass" $names
} -returnCodes error -result "the testbench stopped before its end"

# Models against the netlist
test tile-models-missing {models that lack a cell of the netlist are refused with its name} -body {
    set models "`celldefine\nmodule inv_1 (A, Y);\nendmodule\n"
    tile::need_modules models.v $models {inv_1 tie_1 inv_1}
} -returnCodes error -result "models.v has no module tie_1, which wo_tile instantiates"

cleanupTests
