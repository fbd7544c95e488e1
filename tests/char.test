# wo::char on small inputs and stub decks

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set char [file join $cases char]
set work [file join [file dirname [file dirname $cases]] build tests char]

# Grid of kit.lib, in the layout that wo::char::grid returns
set grid {
    delay {index_1 {0.05 0.2} index_2 {0.001 0.01}}
    constraint {index_1 0.06 index_2 0.06}
    pulse {index_1 0.06}
    power {index_1 {0.05 0.2}}
}

# Tags of the tiny cell, named as wo::char::deck names them
set tiny [wo::char::spec tiny $char]
set arc [lindex [dict get $tiny arcs] 0]
set setup [lindex [dict get $tiny constraints] 0]
set leakage [lindex [dict get $tiny leakages] 0]
set tags [dict create l0 [list leakage $leakage] d0 [list delay $arc] c0rise [list constraint $setup rise]]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set complete [read_text [file join $char complete.out]]

# Replace text that must be there, so that a case never runs unchanged
proc change {text old new} {
    if {[string first $old $text] < 0} {
        error "no '$old' to change"
    }
    string map [list $old $new] $text
}

# Read the grid
test char-grid {the case Liberty gives its index values} -body {
    wo::char::grid [file join $char kit.lib]
} -result [dict create {*}$grid]

test char-grid-no-template {a Liberty without the pulse template is refused} -body {
    wo::char::grid [file join $char kit_no_pulse.lib]
} -returnCodes error -match glob -result "wo: */kit_no_pulse.lib has no template mpw_CONSTRAINT_4x4"

test char-grid-garbled {an index value with a unit is refused} -body {
    wo::char::grid [file join $char kit_garbled.lib]
} -returnCodes error -match glob \
    -result "wo: */kit_garbled.lib: template TIMING_DELAY_7x7ds1 has a garbled index_2 value '0.01 pF'"

test char-grid-no-load {a delay template without its load index is refused} -body {
    wo::char::grid [file join $char kit_no_load.lib]
} -returnCodes error -match glob -result "wo: */kit_no_load.lib: template TIMING_DELAY_7x7ds1 has no index_2"

test char-grid-falling {a delay template with falling slews is refused} -body {
    wo::char::grid [file join $char kit_falling.lib]
} -returnCodes error -match glob -result "wo: */kit_falling.lib: template TIMING_DELAY_7x7ds1 *index_1*"

test char-grid-missing {a missing Liberty is refused} -body {
    wo::char::grid [file join $char absent.lib]
} -returnCodes error -match glob -result "wo: no kit Liberty */char/absent.lib"

# Index values of a cell's nearest kit cell
test char-cell-grid-own {a kit cell with loads of its own gives them, and the rest stays} -body {
    set cells [file join $char kit_cells.lib]
    set result [wo::char::cell_grid [wo::char::grid $cells] $cells wide_4]
    list [dict get $result delay] [expr {[dict get $result constraint] eq [dict get $grid constraint]}]
} -result {{index_1 {0.05 0.2} index_2 {0.001 0.1}} 1}

test char-cell-grid-template {a kit cell whose tables take the template's values gives those} -body {
    set cells [file join $char kit_cells.lib]
    dict get [wo::char::cell_grid [wo::char::grid $cells] $cells plain_1] delay
} -result {index_1 {0.05 0.2} index_2 {0.001 0.01}}

test char-cell-grid-no-table {a kit cell without delay tables leaves the template's values} -body {
    set cells [file join $char kit_cells.lib]
    dict get [wo::char::cell_grid [wo::char::grid $cells] $cells tie] delay
} -result {index_1 {0.05 0.2} index_2 {0.001 0.01}}

test char-cell-grid-two-grids {a kit cell whose tables disagree is refused} -body {
    set cells [file join $char kit_cells.lib]
    wo::char::cell_grid [wo::char::grid $cells] $cells odd_1
} -returnCodes error -match glob -result "wo: */kit_cells.lib: the tables of odd_1 do not share one grid"

test char-cell-grid-no-cell {a kit cell that the Liberty lacks is refused} -body {
    set cells [file join $char kit_cells.lib]
    wo::char::cell_grid [wo::char::grid $cells] $cells nokit_1
} -returnCodes error -match glob -result "wo: */kit_cells.lib has no cell nokit_1"

test char-kit-cell-first {a wo cell takes the first of its kit cells} -body {
    list [wo::char::kit_cell buf_4 {buf_4 {kit sg13g2_buf_4} tie_1 {kit {sg13g2_tiehi sg13g2_tielo}}}] \
        [wo::char::kit_cell tie_1 {buf_4 {kit sg13g2_buf_4} tie_1 {kit {sg13g2_tiehi sg13g2_tielo}}}]
} -result {sg13g2_buf_4 sg13g2_tiehi}

test char-kit-cell-none {a wo cell without a kit cell, or without an entry, is refused} -body {
    list [catch {wo::char::kit_cell tap_1 {tap_1 {kit {}}}} first] $first \
        [catch {wo::char::kit_cell nosuch {tap_1 {kit {}}}} second] $second
} -result {1 {wo: cell tap_1 has no nearest kit cell, so it has no kit grid} 1 {wo: cell nosuch has no entry in the table of nearest kit cells}}

test char-buf_4-grid {buf_4 takes the loads of sg13g2_buf_4, up to 1.2 pF} -body {
    set kit [wo::char::kit_liberty typ]
    dict get [wo::char::cell_grid [wo::char::grid $kit] $kit [wo::char::kit_cell buf_4]] delay index_2
} -result {0.001 0.0936 0.156 0.2592 0.432 0.72 1.2}

# Refuse an unknown corner
test char-corner-unknown {the corner nokit is refused} -body {
    wo::char::corner nokit
} -returnCodes error -result "wo: unknown corner 'nokit' (known: typ, slow)"

# Refuse bad descriptions
test char-spec-missing {a cell without char.tcl is refused} -body {
    wo::char::spec absent $char
} -returnCodes error -match glob -result "wo: cell absent has no characterisation description (*/cells/absent/char.tcl)"

test char-spec-level {an event level of 2 is refused} -body {
    wo::char::spec level_two $char
} -returnCodes error -match glob -result "wo: */level_two/char.tcl: event 'A 2 rise' sets A to '2', not 0 or 1"

test char-spec-two-fixed {a constraint with two fixed events and no moving one is refused} -body {
    wo::char::spec two_fixed $char
} -returnCodes error -match glob \
    -result "wo: */two_fixed/char.tcl: setup_rising of D against CLK, rise: exactly one event must be fixed and one moving"

# Take an output with no function and a cell's own substrate pin
test char-spec-no-function {an output given as none keeps no function and reads no model} -body {
    set cell [wo::char::spec clear_only $char]
    list [dict get $cell outputs] [dict get $cell pwell]
} -result {{CLR none} sub}

test char-spec-pwell-supply {VSS as the substrate pin is refused} -body {
    wo::char::spec pwell_vss $char
} -returnCodes error -match glob -result "wo: */pwell_vss/char.tcl: pwell names the cell's own substrate pin, not 'VSS'"

# Take an output's function from its model
test char-function {an assign over two lines becomes a Liberty function} -body {
    wo::char::function [file join $char models and_or.v] Y
} -result {(A&!B)|C}

test char-function-missing {an output with no assign is refused} -body {
    wo::char::function [file join $char models and_or.v] W
} -returnCodes error -match glob -result "wo: */and_or.v has no assign of W"

test char-function-operator {an assign with an operator that Liberty lacks is refused} -body {
    wo::char::function [file join $char models and_or.v] Z
} -returnCodes error -match glob -result "wo: */and_or.v: the assign of Z uses more than & | ^ ~ and parentheses"

test char-function-no-model {a missing model is refused} -body {
    wo::char::function [file join $char models absent.v] Y
} -returnCodes error -match glob -result "wo: no functional model */absent.v"

# Read result lines
test char-results-complete {a complete output gives every point, the pick and the count} -body {
    set results [wo::char::results $complete $tags $grid]
    list [dict get $results l0 {} leakage_pw] [dict get $results d0 picked] \
        [dict get $results d0 {slew=0.2 load=0.01}] [dict get $results c0rise {slew=0.06 related=0.06} value_ps] \
        [dict get $results transients]
} -result {15.75 1 {rise_delay_ps 136.7 rise_slew_ps 114.2 rise_energy_fj 2.531} 193.75 17}

test char-results-missing-point {an output without one delay point is refused} -body {
    wo::char::results [change $complete \
        "point d0 slew=0.2 load=0.01 rise_delay_ps=136.7 rise_slew_ps=114.2 rise_energy_fj=2.531\n" ""] $tags $grid
} -returnCodes error -result "wo: missing result line for d0 at slew=0.2 load=0.01"

test char-results-garbled {a slew with two decimal points is refused} -body {
    wo::char::results [change $complete rise_slew_ps=41.27 rise_slew_ps=41.2.7] $tags $grid
} -returnCodes error -match glob -result "wo: garbled rise_slew_ps '41.2.7' in result line: point d0 *"

test char-results-second-line {a second line for one constraint point is refused} -body {
    set line "point c0rise slew=0.06 related=0.06 value_ps=193.75 fail_ps=187.5 nominal_ps=100 floor=0"
    wo::char::results [change $complete $line "$line\n$line"] $tags $grid
} -returnCodes error -result "wo: surplus result line, a second one for this point: point c0rise\
    slew=0.06 related=0.06 value_ps=193.75 fail_ps=187.5 nominal_ps=100 floor=0"

test char-results-unknown-tag {a line for a tag that the deck does not have is refused} -body {
    wo::char::results [change $complete "transients 17" \
        "point d1 slew=0.05 load=0.001 rise_delay_ps=78.65 rise_slew_ps=41.27 rise_energy_fj=2.113\ntransients 17"] \
        $tags $grid
} -returnCodes error -match glob -result "wo: surplus result line for an unknown tag: point d1 *"

test char-results-side-unknown-tag {a side line for a tag that the deck does not have is refused} -body {
    wo::char::results [change $complete "picked d0 1\n" "picked d0 1\nside d3 0 total_ps=99.1\n"] $tags $grid
} -returnCodes error -match glob -result "wo: surplus *: side d3 0 total_ps=99.1"

test char-results-second-picked {a second picked line for one arc is refused} -body {
    wo::char::results [change $complete "picked d0 1\n" "picked d0 1\npicked d0 1\n"] $tags $grid
} -returnCodes error -match glob -result "wo: surplus *: picked d0 1"

test char-results-unit {a delay in seconds in a ps field is refused} -body {
    wo::char::results [change $complete rise_delay_ps=78.65 rise_delay_ps=1.9e-10] $tags $grid
} -returnCodes error -match glob \
    -result "wo: rise_delay_ps 1.9e-10 is not a value in ps (a wrong unit prefix?) in result line: *"

test char-results-ngspice-error {an ngspice error line is refused} -body {
    wo::char::results [change $complete "picked d0 1\n" \
        "picked d0 1\nError: measure  settled2  find(AT) : out of interval\n"] $tags $grid
} -returnCodes error -result "wo: ngspice: Error: measure  settled2  find(AT) : out of interval"

test char-results-no-transients {an output without its transient count is refused} -body {
    wo::char::results [change $complete "transients 17\n" ""] $tags $grid
} -returnCodes error -result "wo: the deck did not report its transient count"

# Pick the slowest side state
test char-slowest-second {the larger second total is picked} -body {
    wo::char::slowest {1 2}
} -result 1

test char-slowest-first {the larger first total is picked} -body {
    wo::char::slowest {2 1}
} -result 0

test char-slowest-tie {a tie picks the first} -body {
    wo::char::slowest {161.8 161.8}
} -result 0

test char-results-wrong-pick {a deck that picked the faster side state is refused} -body {
    wo::char::results [change $complete "picked d0 1" "picked d0 0"] $tags $grid
} -returnCodes error -result "wo: d0: the deck picked state 0, but the slowest is 1 (152.3 161.8)"

# Leakage of a stub whose supply and D input each feed a resistor to ground
proc run_leakage_stub {name states} {
    global tiny grid work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set lines [list "* char test stub $name, written by tests/char.test" \
        "Vdd vdd 0 1.2" "Rdd vdd 0 1e9" \
        "Vin_d d 0 PWL(0 0 1 0)" "Rd d 0 2e9" "Vin_clk clk 0 PWL(0 0 1 0)" \
        "Vmeter_q q load_q 0" "Cload_q load_q 0 1e-15" "Rq q 0 1e6" \
        ".control" "set num_threads = 1" "set runs = 0" "set leakage_sum = 0" \
        "let fast = [lindex [dict get $grid delay index_1] 0] * 1e-9 / 0.6"]
    set tags [dict create]
    set index 0
    foreach {when start} $states {
        set entry [dict create when $when variants [list [list $start {}]]]
        dict set tags l$index [list leakage $entry]
        lappend lines {*}[wo::char::leakage_block l$index $tiny $entry {D CLK} {Q} $grid 1.2]
        incr index
    }
    lappend lines "echo \"transients \$runs\"" ".endc" ".end"
    write_text [file join $folder deck.sp] "[join $lines \n]\n"
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    set results [wo::char::results [wo::char::simulate $folder deck.sp $tags "stub $name"] $tags $grid]
    lmap tag [dict keys $tags] {dict get $results $tag {} leakage_pw}
}

# The supply gives 1.2 V over 1 Gohm, 1440 pW, and D held high 1.2 V over
# 2 Gohm, 720 pW more
test char-leakage-input {a state with D high adds exactly the power that D's source gives} -body {
    lassign [run_leakage_stub leakage_input {!D {D 0 CLK 0} D {D 1 CLK 0}}] low high
    puts "  D low $low pW, D high $high pW"
    list [format %.3f $low] [format %.3f [expr {$high - $low}]]
} -result {1440.000 720.000}

test char-leakage-other-input {a state with only CLK high adds nothing, because CLK's source feeds no load} -body {
    lassign [run_leakage_stub leakage_clock {!CLK {D 0 CLK 0} CLK {D 0 CLK 1}}] low high
    list [format %.3f $low] [format %.3f $high]
} -result {1440.000 1440.000}

# Search against a stub output
set stub_tags [dict create c0rise [list constraint $setup rise]]

# Control lines that raise Q 100 ps after the clock centre, later by as
# much as the offset falls short of `pushout`, and not at all when the offset
# is below `capture` (both in seconds)
proc stub {capture pushout} {
    list "let stub_delay = 100e-12" \
        "if offset lt $pushout" "let stub_delay = 100e-12 + ($pushout - offset)" "end" \
        "if offset lt $capture" \
        "alter @vq\[pwl\] = \[ 0 0 1 0 \]" \
        "else" \
        "let stub_begin = centre3 + stub_delay - 5e-12" \
        "let stub_end = centre3 + stub_delay + 5e-12" \
        "alter @vq\[pwl\] = \[ 0 0 \$&stub_begin 0 \$&stub_end 1.2 \]" \
        "end"
}

# Write and run a stub deck. When the deck stops on its own error line,
# return the log so that the reader sees the same output.
proc run_stub {name after {grid ""}} {
    global tiny setup stub_tags work
    if {$grid eq ""} {
        set grid $::grid
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    # The meter sits between Q and its load, as in a cell deck, because a
    # load node hung on the meter alone has no DC path.
    set lines [list "* char test stub $name, written by tests/char.test" \
        "Vin_d d 0 PWL(0 0 1 0)" "Vin_clk clk 0 PWL(0 0 1 0)" \
        "Vmeter_q q load_q 0" "Cload_q load_q 0 1e-15" "Vq q 0 PWL(0 0 1 0)" \
        ".control" "set num_threads = 1" "set runs = 0" \
        "let fast = [lindex [dict get $grid delay index_1] 0] * 1e-9 / 0.6" \
        "let leakage_current = 0" "set leakage_current = \"\$&leakage_current\""]
    lappend lines {*}[wo::char::constraint_block c0rise $tiny $setup rise {D CLK} {Q} $grid 1.2 $after] \
        "echo \"transients \$runs\"" ".endc" ".end"
    write_text [file join $folder deck.sp] "[join $lines \n]\n"
    write_text [file join $folder .spiceinit] "set num_threads=1\n"

    if {[catch {wo::char::simulate $folder deck.sp $stub_tags "stub $name"} output]} {
        if {![string match "wo: ngspice: error: *" $output]} {
            error $output
        }
        set output [read_text [file join $folder ngspice.log]]
    }
    return $output
}

# Search settings in ps, and the budget of the stub's one point
set resolution_ps [expr {$wo::char::resolution * 1e12}]

# With a pushout from 200 ps and a slope of one, Q settles at exactly 1.1 x
# 100 ps for an offset of 190 ps.
test char-search-threshold {the setup lands within the resolution of the 1.1 x nominal threshold} -body {
    set output [run_stub threshold [stub 50e-12 200e-12]]
    set results [wo::char::results $output $stub_tags $grid]
    set point [dict get $results c0rise {slew=0.06 related=0.06}]
    set value [dict get $point value_ps]
    set fail [dict get $point fail_ps]
    set ran [dict get $results transients]
    puts "  value_ps $value, fail_ps $fail, $ran transients"
    list [expr {$value >= 190 && $value <= 190 + $resolution_ps}] \
        [expr {$fail < 190 && $fail >= 190 - $resolution_ps}] \
        [expr {$value - $fail <= $resolution_ps + 1e-6}] [dict get $point nominal_ps] [dict get $point floor] \
        [expr {$ran <= [wo::char::constraint_budget $setup rise $grid]}]
} -result {1 1 1 100.0 0.0 1}

# A second row, 10 ps slower in slew, whose threshold lies 300 ps from the
# first row's, so that the seed from the first row misses it
set two_rows [dict replace $grid constraint {index_1 {0.06 0.07} index_2 0.06}]

proc shifted_stub {shift} {
    set pushout "(200e-12 + (\$slew - 0.06) * 100 * $shift)"
    stub "($pushout - 150e-12)" $pushout
}

proc two_thresholds {name shift} {
    global stub_tags two_rows resolution_ps setup
    set results [wo::char::results [run_stub $name [shifted_stub $shift] $two_rows] $stub_tags $two_rows]
    set found {}
    foreach {slew threshold} [list 0.06 190 0.07 [expr {190 + $shift * 1e12}]] {
        set point [dict get $results c0rise "slew=$slew related=0.06"]
        set value [dict get $point value_ps]
        set fail [dict get $point fail_ps]
        puts "  slew $slew: threshold $threshold ps, value_ps $value, fail_ps $fail"
        lappend found [expr {$value >= $threshold && $fail < $threshold && $value - $fail <= $resolution_ps + 1e-6}]
    }
    set ran [dict get $results transients]
    puts "  $ran transients"
    lappend found [expr {$ran <= [wo::char::constraint_budget $setup rise $two_rows]}]
}

test char-search-seed-above {a seed above the threshold passes, and the steps widen down to it} -body {
    two_thresholds seed_above -300e-12
} -result {1 1 1}

test char-search-seed-below {a seed below the threshold fails, and the steps widen up to it} -body {
    two_thresholds seed_below 300e-12
} -result {1 1 1}

test char-search-resolution-at {a resolution of 5 ps is taken} -body {
    wo::char::constraint_budget $setup rise $grid
} -match regexp -result {^[0-9]+$}

test char-search-resolution-over {a resolution just over 5 ps is refused} -setup {
    set saved $wo::char::resolution
    set wo::char::resolution 5.001e-12
} -cleanup {
    set wo::char::resolution $saved
} -body {
    wo::char::constraint_budget $setup rise $grid
} -returnCodes error -result "wo: the constraint search's resolution of 5.001 ps is coarser than 5 ps"

test char-bisect-always-passes {a stub that always rises stops the deck with both bracket ends passing} -body {
    wo::char::results [run_stub always [stub -1e-6 -1e-6]] $stub_tags $grid
} -returnCodes error -match glob \
    -result "wo: ngspice: error: c0rise slew=0.06 related=0.06: both bracket ends * s and * s pass"

test char-bisect-never-passes {a stub that never rises stops the deck at the passing bracket end} -body {
    wo::char::results [run_stub never [stub 1e-6 1e-6]] $stub_tags $grid
} -returnCodes error -match glob \
    -result "wo: ngspice: error: c0rise slew=0.06 related=0.06: the bracket end * s fails, Q ends at 0 V"

# Write Liberty
test char-table-nan {a NaN value in a table is refused} -body {
    wo::liberty::write_table cell_rise wo_delay {0.05 0.2} {0.001 0.01} {{0.0787 0.118} {NaN 0.137}} 8
} -returnCodes error -result "wo: not a number: 'NaN'"

test char-table-short-row {a row of one value for two loads is refused} -body {
    wo::liberty::write_table cell_rise wo_delay {0.05 0.2} {0.001 0.01} {{0.0787 0.118} {0.096}} 8
} -returnCodes error -result "wo: table cell_rise has a row of 1 values for 2 index values"

test char-group {the complete output gives a cell_rise table in ns} -body {
    set group [wo::liberty::cell_group $tiny $tags [wo::char::results $complete $tags $grid] $grid 4.2336]
    regexp {cell_rise \(wo_delay\) \{[^\}]*\}} $group table
    regexp -all -inline {"[^"]*"} $table
} -result {{"0.05, 0.2"} {"0.001, 0.01"} {"0.07865, 0.1184"} {"0.09602, 0.1367"}}

test char-group-missing-point {a delay point missing from the results is refused} -body {
    set results [wo::char::results $complete $tags $grid]
    dict unset results d0 {slew=0.05 load=0.01}
    wo::liberty::cell_group $tiny $tags $results $grid 4.2336
} -returnCodes error -result "wo: no rise_delay_ps at slew=0.05 load=0.01"

test char-group-no-function {an output with no function is written without one, the cell dont_use and its substrate a pwell pin} -body {
    set group [wo::liberty::cell_group [wo::char::spec clear_only $char] {} {} $grid 98.784]
    list [regexp {function} $group] [regexp {\n    dont_use : true;\n} $group] \
        [regexp {pg_pin \(sub\) \{\s*pg_type : pwell;\s*physical_connection : device_layer;\s*voltage_name : VSS;\s*\}} $group] \
        [regexp {pin \(CLR\) \{\s*direction : output;\s*related_power_pin} $group]
} -result {0 1 1 1}

test char-group-function-kept {a cell whose outputs have functions is not dont_use} -body {
    regexp {dont_use} [wo::liberty::cell_group $tiny $tags [wo::char::results $complete $tags $grid] $grid 4.2336]
} -result 0

# Leakage lines of the cell head
proc leakage_lines {lines} {
    set lines [lsearch -all -inline -regexp $lines {leakage|value|when}]
    join [lmap line $lines {string trimright [string trim $line] " \{"}] " | "
}

test char-leakage-states {each state gets a group with its condition and the cell their mean} -body {
    leakage_lines [wo::liberty::cell_head two "" {{!A 10.0} {A 30.0}}]
} -result {cell_leakage_power : 20; | leakage_power () | value : 10; | when : "!A"; | leakage_power () | value : 30; | when : "A";}

test char-leakage-no-input {a cell with no input gives its one state as the cell's leakage alone} -body {
    leakage_lines [wo::liberty::cell_head tie "" {{"" 32.5}}]
} -result {cell_leakage_power : 32.5;}

test char-leakage-unconditioned-among-others {a state with no condition next to others is refused} -body {
    wo::liberty::cell_head odd "" {{!A 10.0} {"" 30.0}}
} -returnCodes error -result "wo: cell odd has a leakage state with no condition among others"

test char-figure {numbers are written to six significant digits} -body {
    lmap value {0.123456789 136.7 1234567.89 -0.0} {wo::liberty::figure $value}
} -result {0.123457 136.7 1.23457e+06 0}

# Count transients against the ceiling, and the decks of the small cells
# against their allowance of 300 a deck
foreach name {cfglatch_1 cfgmux4_1 cfgsff_1 cfgmux2_1 inv_1 tie_1 buf_1 buf_4 cfgpor_1} {
    test char-count-$name "the deck of $name stays under the ceiling" -body {
        set count [wo::char::count [wo::char::spec $name] [wo::char::grid [wo::char::kit_liberty typ]]]
        puts "  $name: $count transients at most, ceiling $wo::char::ceiling"
        expr {$count <= $wo::char::ceiling}
    } -result 1
}

foreach name {cfgmux2_1 inv_1 tie_1 buf_1 buf_4 cfgpor_1} {
    test char-allowance-$name "the deck of $name runs at most 300 transients" -body {
        set count [wo::char::count [wo::char::spec $name] [wo::char::grid [wo::char::kit_liberty typ]]]
        puts "  $name: $count transients at most, allowance 300"
        expr {$count <= 300}
    } -result 1
}

test char-ceiling-at {a count at the ceiling passes} -body {
    wo::char::within_ceiling tiny $wo::char::ceiling
} -result $wo::char::ceiling

test char-ceiling-over {a count one over the ceiling is refused} -body {
    wo::char::within_ceiling tiny [expr {$wo::char::ceiling + 1}]
} -returnCodes error -result "wo: the deck of tiny runs [expr {$wo::char::ceiling + 1}] transients,\
    over the ceiling of $wo::char::ceiling"

# Legal input states
set mux_legal "(S0 ^ S0N) & (S1 ^ S1N) & !(S0 & S1)"

test char-legal-one-select {a state with one select pair asserted is legal} -body {
    wo::char::legal_at $mux_legal {S0 1 S0N 0 S1 0 S1N 1}
} -result 1

test char-legal-two-selects {a state with two selects asserted is not legal} -body {
    wo::char::legal_at $mux_legal {S0 1 S0N 0 S1 1 S1N 0}
} -result 0

test char-legal-pair-equal {a pair whose select equals its inverse is not legal} -body {
    wo::char::legal_at $mux_legal {S0 1 S0N 1 S1 0 S1N 1}
} -result 0

test char-legal-unknown-pin {a statement that names a pin which is not an input is refused} -body {
    wo::char::legal_at $mux_legal {S0 1 S0N 0 S1 0}
} -returnCodes error -result "wo: legal '$mux_legal' names S1N, which is not an input"

test char-legal-garbled {a statement with a command in it is refused when the cell is read} -body {
    wo::char::spec::legal {S0 & [exit]}
} -returnCodes error -result "wo: legal 'S0 & \[exit\]' uses more than pin names, 0, 1, & | ^ ! and parentheses"

test char-legal-unbalanced {a statement with an open parenthesis is refused} -body {
    wo::char::legal_at "(S0 ^ S0N" {S0 1 S0N 0}
} -returnCodes error -match glob -result "wo: legal '(S0 ^ S0N' can't be read: *"

test char-legal-sound {every side state of a sound cell is legal} -body {
    wo::char::check_legal [wo::char::spec pair $char] {A S SN}
} -result {}

test char-legal-pair-alone {a side state that moves a select without its inverse is refused} -body {
    wo::char::check_legal [wo::char::spec pair_alone $char] {A S SN}
} -returnCodes error -result "wo: pair_alone: capacitance of S, side state 1 is not legal after event 1 (S 1):\
    A=1 S=1 SN=1 breaks S ^ SN"

test char-legal-start {a leakage state that starts outside the statement is refused} -body {
    wo::char::check_legal [wo::char::spec pair_start $char] {A S SN}
} -returnCodes error -result "wo: pair_start: leakage !A&!S, side state 0 is not legal at its start:\
    A=0 S=0 SN=0 breaks S ^ SN"

test char-legal-swapped {a constraint whose moving edge can pass the fixed one into a state outside it is refused} -body {
    wo::char::check_legal [wo::char::spec strobe_swap $char] {D WE CLR}
} -returnCodes error -result "wo: strobe_swap: recovery_falling of WE rise (moving edge past the fixed one)\
    is not legal after event 1 (WE 1 moving): D=1 WE=1 CLR=1 breaks !(CLR & WE)"

foreach name {cfglatch_1 cfgmux4_1 cfgsff_1} {
    test char-legal-$name "every stimulus of $name is legal" -body {
        set cell [wo::char::spec $name]
        set inputs [dict keys [dict remove [dict create {*}[join [lmap item [wo::cell::ports $name] {
            list [lindex $item 0] [lindex $item 1]
        }]]] VDD VSS {*}[dict keys [dict get $cell outputs]]]]
        wo::char::check_legal $cell $inputs
    } -result {}
}

# Side states of each capacitance entry: the levels of the other inputs
# while the pin makes its last two edges, against every assignment of them
# in which both edges stay legal
proc side_coverage {cell inputs} {
    set legal [dict get $cell legal]
    set missing {}
    foreach entry [dict get $cell capacitances] {
        set seen {}
        foreach variant [dict get $entry variants] {
            lassign $variant start events
            set first [dict create {*}[lindex $events end-1]]
            set second [dict create {*}[lindex $events end]]
            set moved [dict keys $second]
            lappend seen [dict remove [lindex [wo::char::states $inputs $start $events] end] {*}$moved]
        }
        set others [lmap input $inputs {expr {$input in $moved ? [continue] : $input}}]
        for {set code 0} {$code < (1 << [llength $others])} {incr code} {
            set state [dict create]
            set bit 0
            foreach input $others {
                dict set state $input [expr {($code >> $bit) & 1}]
                incr bit
            }
            if {$legal ne "" && !([wo::char::legal_at $legal [dict merge $state $first]]
                    && [wo::char::legal_at $legal [dict merge $state $second]])} {
                continue
            }
            if {$state ni $seen} {
                lappend missing "[dict get $entry pin] at [join [lmap {input level} $state {string cat $input = $level}]]"
            }
        }
    }
    return $missing
}

test char-sides-pair {a select taken with its data input low only misses the high level} -body {
    side_coverage [wo::char::spec pair_partial $char] {A S SN}
} -result {{S at A=1}}

test char-sides-pair-full {a select taken at both levels of its data input misses nothing} -body {
    side_coverage [wo::char::spec pair $char] {A S SN}
} -result {}

foreach name {cfglatch_1 cfgmux4_1 cfgsff_1 cfgmux2_1 inv_1 buf_1 buf_4} {
    test char-sides-$name "each capacitance of $name is taken at every legal level of the other inputs" -body {
        set inputs [lmap item [wo::cell::ports $name] {
            lassign $item port direction
            expr {$direction eq "I" ? $port : [continue]}
        }]
        side_coverage [wo::char::spec $name] $inputs
    } -result {}
}

# The statement that the characteriser keeps to is the one signoff judges by
test char-legal-as-signoff {each cell's legal statement is the one in signoff/wo.toml} -body {
    set text [read_text [file join $wo::root signoff wo.toml]]
    set found {}
    foreach {all name legal} [regexp -all -inline {\[\[cell\]\]\s*name = "([a-z0-9_]+)"\s*legal = "([^"]*)"} $text] {
        set ours [dict get [wo::char::spec $name] legal]
        if {$ours ne $legal} {
            error "$name: cells/$name/char.tcl gives '$ours', signoff/wo.toml '$legal'"
        }
        lappend found $name
    }
    lsort $found
} -result {cfglatch_1 cfgmux2_1 cfgmux4_1}

# Write the largest capacitance of the side states
set pair [wo::char::spec pair $char]
set pair_tags [dict create k0 [list capacitance [lindex [dict get $pair capacitances] 0]] \
    l0 [list leakage [lindex [dict get $pair leakages] 0]]]

proc pair_group {first second} {
    global pair pair_tags grid
    set results [dict create k0 [dict create 0 $first 1 $second] l0 [dict create {} {leakage_pw 10.0}]]
    set group [wo::liberty::cell_group $pair $pair_tags $results $grid]
    regexp {pin \(S\) \{[^\}]*\}} $group pin
    lmap key {capacitance rise_capacitance fall_capacitance} {
        regexp "\\m$key : (\[^;\]*);" $pin -> value
        set value
    }
}

test char-capacitance-second {the larger second state is written} -body {
    pair_group {rise_ff 0.63 fall_ff 0.64} {rise_ff 1.2 fall_ff 1.1}
} -result {0.00115 0.0012 0.0011}

test char-capacitance-first {the larger first state is written} -body {
    pair_group {rise_ff 1.2 fall_ff 1.1} {rise_ff 0.63 fall_ff 0.64}
} -result {0.00115 0.0012 0.0011}

test char-capacitance-each-edge {each edge takes its own largest state} -body {
    pair_group {rise_ff 1.2 fall_ff 0.64} {rise_ff 0.63 fall_ff 1.1}
} -result {0.00115 0.0012 0.0011}

test char-capacitance-missing-state {a side state missing from the output is refused} -body {
    set output "point l0 leakage_pw=10\npoint k0 0 rise_ff=0.63 fall_ff=0.64\ntransients 2\n"
    wo::char::results $output $pair_tags $grid
} -returnCodes error -result "wo: missing result line for k0 at 1"

test char-capacitance-missing-edge {a state line without its fall is refused} -body {
    set output "point l0 leakage_pw=10\npoint k0 0 rise_ff=0.63 fall_ff=0.64\npoint k0 1 rise_ff=1.2\ntransients 3\n"
    wo::char::results $output $pair_tags $grid
} -returnCodes error -result "wo: field fall_ff missing from result line: point k0 1 rise_ff=1.2"

# Merge cell groups with the area of the LEF
set merge_root [file join $work merge]
proc merge_case {group} {
    global merge_root cases
    file delete -force $merge_root
    file mkdir [file join $merge_root build lib typ]
    write_text [file join $merge_root build lib typ pair.lib] $group
    set saved $wo::root
    set wo::root $merge_root
    try {
        wo::char::library typ {pair} {} [file join $merge_root out.lib] [file join $cases char pair.lef]
        read_text [file join $merge_root out.lib]
    } finally {
        set wo::root $saved
    }
}

test char-library-area {the merge puts the LEF's area into a cell group} -body {
    set text [merge_case "  cell (pair) \{\n    pg_pin (VDD) \{\n    \}\n  \}\n"]
    regexp {cell \(pair\) \{\n    area : ([0-9.]+);\n    pg_pin} $text -> area
    set area
} -result 18.3456

test char-library-area-twice {a cell group that has an area already is refused} -body {
    merge_case "  cell (pair) \{\n    area : 1;\n  \}\n"
} -returnCodes error -match glob -result "wo: */build/lib/typ/pair.lib is not a cell group of pair without its area"

test char-library-other-cell {a cell group of another cell is refused} -body {
    merge_case "  cell (tiny) \{\n  \}\n"
} -returnCodes error -match glob -result "wo: */build/lib/typ/pair.lib is not a cell group of pair without its area"

test char-library-missing {a cell with no group is refused} -body {
    file delete -force $merge_root
    file mkdir $merge_root
    set saved $wo::root
    set wo::root $merge_root
    try {
        wo::char::library typ {pair} {} [file join $merge_root out.lib] [file join $cases char pair.lef]
    } finally {
        set wo::root $saved
    }
} -returnCodes error -match glob -result "wo: cell pair is not characterised at typ (*/pair.lib is missing)"

cleanupTests
