# wo::reference on small Liberty files

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set reference [file join $cases reference]
set kit [file join $reference kit.lib]

# Compare one case file with kit.lib
proc compare {name args} {
    global reference kit
    wo::reference::compare $kit [file join $reference $name] inv_1 {*}$args
}

# Median and largest of each kind, rounded to 0.01%
proc figures {result} {
    dict map {kind summary} [dict get $result kinds] {
        list [format %.2f [dict get $summary median]] [format %.2f [dict get $summary largest]]
    }
}

# Limits
test reference-median-inside {medians of 4.99% and -4.99% pass} -body {
    set result [compare wo_inside.lib]
    list [dict get $result verdict] [lrange [figures $result] 0 3]
} -result {pass {cell_rise {4.99 4.99} cell_fall {-4.99 -4.99}}}

test reference-median-past {a cell_rise median of 5.01% fails} -body {
    set result [compare wo_timing_past.lib]
    list [dict get $result verdict] [dict get $result failures]
} -result {fail {{cell_rise median +5.01% is past the 5% limit}}}

test reference-leakage-inside {leakage states 9.99% high and 9.99% low pass} -body {
    set result [compare wo_inside.lib]
    list [dict get $result failures] [lrange [figures $result] 8 end]
} -result {{} {{leakage A&!Y} {9.99 9.99} {leakage !A&Y} {-9.99 -9.99}}}

test reference-leakage-past {a leakage state 10.01% low fails} -body {
    set result [compare wo_leakage_past.lib]
    list [dict get $result verdict] [dict get $result failures]
} -result {fail {{leakage when !A&Y differs by -10.01%, past the 10% limit}}}

# Listed misses
test reference-miss-listed {a listed leakage state past its limit is a miss and passes} -body {
    set result [compare wo_leakage_past.lib]
    wo::reference::judge $result {{leakage !A&Y} {the case file is 10.01% low}}
} -result {verdict pass lines {{miss leakage when !A&Y differs by -10.01%, past the 10% limit: the case file is 10.01% low}}}

test reference-miss-unlisted {a failure of a kind that is not listed fails beside a listed one} -body {
    set result [compare wo_timing_past.lib]
    dict get [wo::reference::judge $result {{leakage !A&Y} {listed}}] verdict
} -result fail

test reference-miss-stale {a listed kind that passes is reported} -body {
    set result [compare wo_inside.lib]
    wo::reference::judge $result {{leakage !A&Y} {listed}}
} -result {verdict pass lines {{listed miss 'leakage !A&Y' now passes}}}

test reference-miss-unknown {a listed kind that the comparison does not have is refused} -body {
    wo::reference::judge [compare wo_inside.lib] {{leakage nokit} {listed}}
} -returnCodes error -result "wo: listed miss 'leakage nokit' is no kind of the comparison"

test reference-limit-option {a wider timing limit passes the median of 5.01%} -body {
    dict get [compare wo_timing_past.lib -timing 5.02] verdict
} -result pass

test reference-limit-garbled {a limit that is no positive number is refused} -body {
    compare wo_inside.lib -leakage 0
} -returnCodes error -result "wo: wo::reference::compare: the leakage limit must be a positive percentage, not '0'"

# Median and largest
# fall_transition of wo_inside.lib against kit.lib, (wo - kit) / kit:
#   slew 0.02 ns, load 0.001 pF: (0.0101 - 0.010) / 0.010 =  +1%
#   slew 0.02 ns, load 0.1 pF:   (0.392 - 0.400) / 0.400  =  -2%
#   slew 0.2 ns, load 0.001 pF:  (0.036 - 0.030) / 0.030  = +20%
#   slew 0.2 ns, load 0.1 pF:    (0.350 - 0.500) / 0.500  = -30%
# Sorted -30, -2, +1, +20, so the median is (-2 + 1) / 2 = -0.5%, and the
# largest is -30% at slew 0.2 ns, load 0.1 pF.
test reference-hand {the median and largest of a 2x2 table match the hand calculation} -body {
    set summary [dict get [compare wo_inside.lib] kinds fall_transition]
    list [format %.4f [dict get $summary median]] [format %.4f [dict get $summary largest]] \
        [wo::reference::place [dict get $summary point]] [dict get $summary entries]
} -result {-0.5000 -30.0000 {A to Y, slew 0.2 ns, load 0.1 pF} 4}

test reference-largest-order {the largest of two unequal differences is found in either order} -body {
    lmap entries {
        {{3 first} {-7 second}}
        {{-7 second} {3 first}}
        {{7 first} {-3 second}}
        {{-3 second} {7 first}}
    } {
        set summary [wo::reference::summary $entries]
        list [dict get $summary largest] [dict get $summary point] [dict get $summary median]
    }
} -result {{-7 second -2.0} {-7 second -2.0} {7 first 2.0} {7 first 2.0}}

test reference-units {figures in ps, fF and nW compare as those in ns, pF and pW} -body {
    expr {[figures [compare wo_units.lib]] eq [figures [compare wo_inside.lib]]}
} -result 1

test reference-lines {one line for each kind, then the verdict and its failures} -body {
    wo::reference::lines [compare wo_leakage_past.lib]
} -result [list \
    "cell_rise          median  +4.99%  largest  +4.99% at A to Y, slew 0.2 ns, load 0.1 pF (wo 0.52495 ns, kit 0.5 ns), 4 entries" \
    "cell_fall          median  -4.99%  largest  -4.99% at A to Y, slew 0.2 ns, load 0.001 pF (wo 0.047505 ns, kit 0.05 ns), 4 entries" \
    "rise_transition    median  +0.00%  largest  +0.00% at A to Y, slew 0.02 ns, load 0.001 pF (wo 0.01 ns, kit 0.01 ns), 4 entries" \
    "fall_transition    median  -0.50%  largest -30.00% at A to Y, slew 0.2 ns, load 0.1 pF (wo 0.35 ns, kit 0.5 ns), 4 entries" \
    "leakage A&!Y       median  +9.99%  largest  +9.99% at A&!Y (wo 87.992 pW, kit 80 pW), 1 entry" \
    "leakage !A&Y       median -10.01%  largest -10.01% at !A&Y (wo 35.996 pW, kit 40 pW), 1 entry" \
    "inv_1 against the kit: fail" \
    "  leakage when !A&Y differs by -10.01%, past the 10% limit"]

# Files that can't be compared
test reference-no-table {a wo group without cell_fall fails} -body {
    compare wo_no_table.lib
} -returnCodes error -match glob -result "wo: */wo_no_table.lib: no cell_fall of A to Y of cell inv_1"

test reference-no-cell {a wo file without the cell fails} -body {
    compare wo_no_cell.lib
} -returnCodes error -match glob -result "wo: */wo_no_cell.lib: no cell inv_1"

test reference-no-kit-cell {a cell that the kit lacks fails} -body {
    wo::reference::compare $kit [file join $reference wo_no_cell.lib] inv_2
} -returnCodes error -match glob -result "wo: */reference/kit.lib: no cell inv_2"

test reference-garbled {a garbled table value fails} -body {
    compare wo_garbled.lib
} -returnCodes error -match glob -result "wo: */wo_garbled.lib line 51: cell_fall of cell inv_1 pin Y (related_pin A) holds a value that is not a number: '0.38x04'"

test reference-not-finite {a table value of nan fails} -body {
    compare wo_nan.lib
} -returnCodes error -match glob -result "wo: */wo_nan.lib line 48: rise_transition of cell inv_1 pin Y (related_pin A) holds a value that is not a number: 'nan'"

test reference-garbled-leakage {a garbled leakage value fails} -body {
    compare wo_garbled_leakage.lib
} -returnCodes error -match glob -result "wo: */wo_garbled_leakage.lib line 26: leakage of cell inv_1 when 'A&!Y': '87.99.2' is not a finite decimal number"

test reference-grid {a load index that differs from the kit's fails} -body {
    compare wo_grid.lib
} -returnCodes error -match glob -result "wo: */wo_grid.lib line 44: cell_rise of A to Y of cell inv_1 has the load points 0.001, 0.12, the kit's 0.001, 0.1"

test reference-no-state {a leakage state of the kit missing from wo fails} -body {
    compare wo_no_state.lib
} -returnCodes error -match glob -result "wo: */wo_no_state.lib: cell inv_1 has no leakage state when '!A&Y'"

test reference-thresholds {slews taken on other thresholds fail} -body {
    compare wo_thresholds.lib
} -returnCodes error -match glob -result "wo: */wo_thresholds.lib has slew_lower_threshold_pct_rise 10.0, the kit 20.0"

# The kit inverter's own inputs
test reference-description {the inverter's description reads with the kit's leakage states} -body {
    set cell [wo::char::spec sg13g2_inv_1 $reference]
    list [dict get $cell outputs] [lmap arc [dict get $cell arcs] {dict get $arc sense}] \
        [lmap leakage [dict get $cell leakages] {dict get $leakage when}]
} -result {{Y !A} negative_unate {A&!Y !A&Y}}

test reference-out-of-library {the kit inverter is in no cell list and no committed Liberty} -body {
    set root [file dirname [file dirname $cases]]
    set found {}
    foreach path [list [file join $root signoff wo.toml] {*}[glob -directory [file join $root lib] *.lib]] {
        if {[string first sg13g2_inv_1 [wo::read_file $path]] >= 0} {
            lappend found [file tail $path]
        }
    }
    list $found [file exists [file join $root cells sg13g2_inv_1]]
} -result {{} 0}

cleanupTests
