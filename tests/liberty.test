# wo::liberty on small Liberty files and the kit's

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set liberty [file join $cases liberty]
set small [file join $liberty small.lib]
set lib [wo::liberty::read $small]

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]
if {![testConstraint pdk]} {
    puts "  the tests on the kit's Liberty are skipped because PDK_ROOT is not set"
}

# Refuse missing and garbled files
test liberty-missing {a missing file is refused} -body {
    wo::liberty::read [file join $liberty absent.lib]
} -returnCodes error -match glob -result "wo: no Liberty file */liberty/absent.lib"

test liberty-garbled-number {a value that is not a number is refused with its line} -body {
    wo::liberty::read [file join $liberty garbled_number.lib]
} -returnCodes error -match glob -result "wo: */garbled_number.lib line 23: cell_rise of cell buf_1 pin Y (related_pin A) holds a value that is not a number: '0.1x6'"

# Refuse what Tcl reads as a double but Liberty never holds
test liberty-decimal {finite decimals pass, and Inf, NaN, hexadecimal and overflow do not} -body {
    lmap text {1.5e-3 -0.25 .5 7 Inf NaN 0x10 1e400 1e308} {wo::liberty::decimal $text}
} -result {1 1 1 1 0 0 0 0 1}

test liberty-short-row {a row shorter than index_2 is refused} -body {
    wo::liberty::read [file join $liberty short_row.lib]
} -returnCodes error -match glob -result "wo: */short_row.lib line 23: cell_rise of cell buf_1 pin Y (related_pin A) has a row of 2 values for 3 index_2 points"

test liberty-missing-row {fewer rows than index_1 points are refused} -body {
    wo::liberty::read [file join $liberty missing_row.lib]
} -returnCodes error -match glob -result "wo: */missing_row.lib line 23: cell_rise of cell buf_1 pin Y (related_pin A) has 2 rows of values for 3 index_1 points"

test liberty-open-brace {a group that is never closed is refused} -body {
    wo::liberty::read [file join $liberty open_brace.lib]
} -returnCodes error -match glob -result "wo: */open_brace.lib ends inside library (broken_typ) of line 1"

test liberty-extra-brace {a closing brace without its group is refused} -body {
    wo::liberty::read [file join $liberty extra_brace.lib]
} -returnCodes error -match glob -result "wo: */extra_brace.lib line 29: '\}' closes no group"

test liberty-garbled-area {a cell area that is not a number is refused} -body {
    wo::liberty::read [file join $liberty garbled_area.lib]
} -returnCodes error -match glob -result "wo: */garbled_area.lib line 11: area of cell buf_1 is not a number: 'wide'"

test liberty-falling-index {an index that does not rise is refused} -body {
    wo::liberty::read [file join $liberty falling_index.lib]
} -returnCodes error -match glob -result "wo: */falling_index.lib line 23: index_1 of cell_rise of cell buf_1 pin Y (related_pin A) does not rise: 0.01, 0.5, 0.1"

# Read the small library
test liberty-library {the library name, units and templates are read} -body {
    list [dict get $lib name] [dict get $lib time_ns] [dict get $lib load_pf] \
        [dict keys [dict get $lib templates]] [dict get $lib templates delay_3x3 index_2]
} -result {small_typ 1.0 1.0 {delay_3x3 constraint_3x3 mpw_3} {0.001 0.01 0.05}}

test liberty-cells {every cell is read in file order with its area} -body {
    dict map {cell data} [dict get $lib cells] {dict get $data area}
} -result {mux_1 7.056 lat_1 6.2400 dff_1 7.2000 fill_1 1.4112}

test liberty-pin {direction, capacitances and function of pins are read} -body {
    set pins [dict get $lib cells mux_1 pins]
    list [dict remove [dict get $pins A] timing] [dict get $pins B rise_capacitance] \
        [dict get $pins Y direction] [dict get $pins Y function]
} -result {{direction input capacitance 0.0021 rise_capacitance 0.0022 fall_capacitance 0.0020 function {} clock 0} {} output (A*!S)+(B*S)}

test liberty-clock {the clock flag is set only on clock pins} -body {
    lmap pin {D WE CLR} {dict get $lib cells lat_1 pins $pin clock}
} -result {0 1 0}

test liberty-timing-default {a timing group without timing_type is combinational} -body {
    set timing [lindex [dict get $lib cells mux_1 pins Y timing] 1]
    list [dict get $timing related_pin] [dict get $timing timing_type] [dict get $timing timing_sense] [dict get $timing when]
} -result {B combinational positive_unate {}}

test liberty-when {the when condition of a timing group is kept} -body {
    lmap timing [wo::liberty::groups $lib mux_1 Y S combinational] {dict get $timing when}
} -result {A&!B !A&B}

test liberty-storage {latch and ff groups give the data pins} -body {
    list [dict get $lib cells lat_1 latch] [dict get $lib cells dff_1 ff] [dict get $lib cells mux_1 ff]
} -result {{variables {IQ IQN} data_in D enable WE clear CLR} {variables {IQ IQN} next_state D clocked_on CLK} {}}

test liberty-pg-pins {pg_pin groups are read and a cell may have no pins} -body {
    list [dict keys [dict get $lib cells fill_1 pg_pins]] [dict get $lib cells fill_1 pg_pins VSS pg_type] \
        [dict size [dict get $lib cells fill_1 pins]]
} -result {{VDD VSS} primary_ground 0}

test liberty-template-index {a table without its own index takes the template's} -body {
    set table [wo::liberty::table $lib mux_1 Y B combinational cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.01 0.1 0.5} {0.001 0.01 0.05} {{0.10 0.14 0.30} {0.12 0.17 0.32} {0.20 0.24 0.40}}}

test liberty-own-index {a table's own index overrides the template's} -body {
    set table [wo::liberty::table $lib mux_1 Y A combinational cell_rise]
    list [dict get $table index_1] [dict get $table index_2]
} -result {{0.01 0.1 0.5} {0.002 0.02 0.1}}

test liberty-one-index {a pulse width table has one index and one row} -body {
    set table [wo::liberty::table $lib lat_1 WE WE min_pulse_width rise_constraint]
    list [dict exists $table index_2] [dict get $table values]
} -result {0 {{0.08 0.1200 0.30}}}

test liberty-scalar {a scalar table holds one value} -body {
    set table [wo::liberty::table $lib dff_1 Q CLK rising_edge rise_transition]
    list [dict get $table values] [wo::liberty::lookup $table 0.3 0.02]
} -result {0.05 0.05}

# Name what a table request lacks
test liberty-table-no-cell {a cell that the file lacks is named} -body {
    wo::liberty::table $lib nand_1 Y A combinational cell_rise
} -returnCodes error -match glob -result "wo: */small.lib: no cell nand_1"

test liberty-table-no-pin {a pin that the cell lacks is named} -body {
    wo::liberty::table $lib mux_1 Z A combinational cell_rise
} -returnCodes error -match glob -result "wo: */small.lib: cell mux_1 has no pin Z"

test liberty-table-no-arc {an arc that the pin lacks is named} -body {
    wo::liberty::table $lib mux_1 Y A rising_edge cell_rise
} -returnCodes error -match glob -result "wo: */small.lib: cell mux_1 pin Y has no rising_edge timing group related to A"

test liberty-table-no-table {a table that the group lacks is named} -body {
    wo::liberty::table $lib lat_1 Q CLR clear cell_rise
} -returnCodes error -match glob -result "wo: */small.lib: cell lat_1 pin Q, clear timing related to CLR, has no cell_rise table"

test liberty-table-conditional {an arc with only conditional groups needs its condition} -body {
    wo::liberty::table $lib mux_1 Y S combinational cell_rise
} -returnCodes error -match glob -result "wo: */small.lib: cell mux_1 pin Y, combinational timing related to S, has no unconditional group (when: 'A&!B', '!A&B')"

test liberty-table-when {a conditional group is found by its condition} -body {
    lindex [dict get [wo::liberty::table $lib mux_1 Y S combinational cell_rise !A&B] values] 1
} -result {0.21 0.2600 0.41}

# Read units and the order of a template
proc variant {name map} {
    set channel [open [file join $::liberty good_buf.lib]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path $name]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

test liberty-units {other time and load units give their factors to ns and pF} -body {
    set path [variant units.lib {1ns 10ps "1, pf" "1, ff"}]
    set scaled [wo::liberty::read $path]
    list [dict get $scaled time_ns] [dict get $scaled load_pf]
} -cleanup {
    file delete $path
} -result {0.01 0.001}

test liberty-units-garbled {an unknown time unit is refused} -body {
    set path [variant furlong.lib {1ns 1furlong}]
    wo::liberty::read $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "wo: */furlong_*.lib line 2: time_unit '1furlong' is not one of ps, ns or us"

# With the load as the first variable, row 0.01 pF and column 0.5 ns hold 0.32.
test liberty-lookup-load-first {a template with the load first is looked up by slew and load} -body {
    set path [variant swapped.lib {
        "variable_1 : input_net_transition" "variable_1 : total_output_net_capacitance"
        "variable_2 : total_output_net_capacitance" "variable_2 : input_net_transition"
        "index_1 (\"0.01, 0.1, 0.5\")" "index_1 (\"0.001, 0.01, 0.05\")"
        "index_2 (\"0.001, 0.01, 0.05\")" "index_2 (\"0.01, 0.1, 0.5\")"}]
    set swapped [wo::liberty::read $path]
    wo::liberty::lookup [wo::liberty::table $swapped buf_1 Y A combinational cell_rise] 0.5 0.01
} -cleanup {
    file delete $path
} -result 0.32

# Look up values
test liberty-lookup-grid {a grid point gives the grid value} -body {
    wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] 0.1 0.01
} -result 0.17

test liberty-lookup-last {the last grid point gives the grid value} -body {
    wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] 0.5 0.05
} -result 0.4

# Slew 0.2 is a quarter of the way from 0.1 to 0.5 and load 0.02 a quarter
# of the way from 0.01 to 0.05. Row 0.1 gives 0.17 + 0.25 * (0.32 - 0.17) =
# 0.2075, row 0.5 gives 0.24 + 0.25 * (0.40 - 0.24) = 0.28, and between them
# 0.2075 + 0.25 * (0.28 - 0.2075) = 0.225625.
test liberty-lookup-between {a point between grid points matches the hand calculation} -body {
    format %.6f [wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] 0.2 0.02]
} -result 0.225625

# Slew 0.9 and load 0.09 are each twice the last step past the second-last
# point. Row 0.1 gives 0.17 + 2 * 0.15 = 0.47, row 0.5 gives 0.24 + 2 * 0.16
# = 0.56, and 0.47 + 2 * 0.09 = 0.65.
test liberty-lookup-above {a point past the grid extrapolates from the last two points} -body {
    format %.6f [wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] 0.9 0.09]
} -result 0.650000

# Slew -0.08 and load -0.008 are each one first step before the first point.
# Row 0.01 gives 0.10 - 0.04 = 0.06, row 0.1 gives 0.12 - 0.05 = 0.07, and
# 0.06 - (0.07 - 0.06) = 0.05.
test liberty-lookup-below {a point before the grid extrapolates from the first two points} -body {
    format %.6f [wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] -0.08 -0.008]
} -result 0.050000

# Slew 0.6 is half way from 0.2 to 1.0, so 0.12 + 0.5 * (0.30 - 0.12) = 0.21.
test liberty-lookup-one-index {a table with one index takes only the slew} -body {
    format %.6f [wo::liberty::lookup [wo::liberty::table $lib lat_1 WE WE min_pulse_width rise_constraint] 0.6]
} -result 0.210000

test liberty-lookup-no-load {a table with two indices needs a load} -body {
    wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] 0.1
} -returnCodes error -result "wo: lookup: load must be a number, not ''"

test liberty-lookup-garbled {a slew that is not a number is refused} -body {
    wo::liberty::lookup [wo::liberty::table $lib mux_1 Y B combinational cell_rise] fast 0.01
} -returnCodes error -result "wo: lookup: slew must be a number, not 'fast'"

# Read the kit's typ Liberty once for the tests below
test liberty-kit-read {the kit's typ Liberty is read in a few seconds} -constraints pdk -body {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set start [clock milliseconds]
    set kit [wo::liberty::read $path]
    set elapsed [expr {[clock milliseconds] - $start}]
    if {$elapsed > 3000} {
        error "reading took $elapsed ms"
    }
    list [dict get $kit name] [dict size [dict get $kit cells]]
} -result {sg13g2_stdcell_typ_1p20V_25C 84}

test liberty-kit-dlhq {sg13g2_dlhq_1 has a D to Q cell_rise table of 7x7} -constraints pdk -body {
    set table [wo::liberty::table $kit sg13g2_dlhq_1 Q D combinational cell_rise]
    list [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
        [llength [dict get $table values]] [lsort -unique [lmap row [dict get $table values] {llength $row}]]
} -result {7 7 7 7}

# Row 0.0966 of the table holds 0.210095 at 0.001 pF and 0.276844 at
# 0.0234 pF. 10 fF is 0.009 / 0.0224 of that step, so the delay is
# 0.210095 + 0.066749 * 0.401786 = 0.236914 ns.
test liberty-kit-lookup {the kit's D to Q rise of sg13g2_dlhq_1 at 10 fF matches the hand calculation} -constraints pdk -body {
    format %.6f [wo::liberty::lookup [wo::liberty::table $kit sg13g2_dlhq_1 Q D combinational cell_rise] 0.0966 0.010]
} -result 0.236914

cleanupTests
