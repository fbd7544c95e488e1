# scripts/delays.tcl on small Liberty files

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set liberty [file join $cases liberty]
set script [file join $wo::root scripts delays.tcl]
set wo_lib [file join $liberty delays_wo.lib]
set kit_lib [file join $liberty delays_kit.lib]

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]
if {![testConstraint pdk]} {
    puts "  the test on the kit's Liberty is skipped because PDK_ROOT is not set"
}

# Table row of one cell and edge in the printed report
proc report_row {report cell edge} {
    if {![regexp -line "^\\| $cell \\|\[^\n\]*\\| $edge \\|.*\$" $report line]} {
        error "the report has no $edge row for $cell"
    }
    return $line
}

# Refuse missing and incomplete inputs
test delays-usage {the script refuses a missing argument} -body {
    exec [info nameofexecutable] $script $wo_lib
} -returnCodes error -result "usage: tclsh scripts/delays.tcl WO_TYP_LIB KIT_TYP_LIB"

test delays-missing-lib {a missing wo Liberty is refused} -body {
    exec [info nameofexecutable] $script [file join $liberty absent.lib] $kit_lib
} -returnCodes error -match glob -result "*wo: no Liberty file */liberty/absent.lib"

test delays-garbled-lib {a garbled Liberty is refused} -body {
    exec [info nameofexecutable] $script [file join $liberty short_row.lib] $kit_lib
} -returnCodes error -match glob -result "*wo: */short_row.lib line 23: * has a row of 2 values for 3 index_2 points"

test delays-missing-kit-cell {a kit Liberty without the kit cell is refused} -body {
    exec [info nameofexecutable] $script $wo_lib [file join $liberty small.lib]
} -returnCodes error -match glob -result "*wo: */small.lib: no cell sg13g2_dlhq_1"

test delays-missing-wo-cell {a wo Liberty without the wo cell is refused} -body {
    exec [info nameofexecutable] $script [file join $liberty small.lib] $kit_lib
} -returnCodes error -match glob -result "*wo: */small.lib: no cell cfglatch_1"

# The kit file puts its second slew at 0.0966 ns and its loads at 0.004 and
# 0.016 pF, so 10 fF is half way between its first two columns. The wo file
# puts 0.0966 ns half way between 0.0566 and 0.1366 ns and 10 fF half way
# between 0 and 0.02 pF, so each wo value is the mean of four corners.
#   cfglatch_1 rise (0.10 + 0.20 + 0.14 + 0.24) / 4 = 0.170 ns,
#     sg13g2_dlhq_1 (0.20 + 0.30) / 2 = 0.250 ns, ratio 0.68
#   cfglatch_1 fall (0.08 + 0.18 + 0.12 + 0.22) / 4 = 0.150 ns,
#     sg13g2_dlhq_1 (0.18 + 0.26) / 2 = 0.220 ns, ratio 0.6818
#   cfgmux4_1 rise 0.21 ns (first group) against 0.20 ns (second),
#     sg13g2_mux4_1 0.280 ns, ratio 0.75
#   cfgmux4_1 fall 0.19 ns (first group) against 0.22 ns (second),
#     sg13g2_mux4_1 0.300 ns, ratio 0.7333
#   cfgsff_1 rise (0.20 + 0.30 + 0.24 + 0.34) / 4 = 0.270 ns,
#     sg13g2_dfrbpq_1 0.350 ns, ratio 0.7714
#   cfgsff_1 fall (0.18 + 0.28 + 0.22 + 0.32) / 4 = 0.250 ns,
#     sg13g2_dfrbpq_1 0.320 ns, ratio 0.78125
#   cfgmux2_1 rise (0.10 + 0.14 + 0.12 + 0.16) / 4 = 0.130 ns,
#     sg13g2_mux2_1 (0.12 + 0.16) / 2 = 0.140 ns, ratio 0.9286
#   cfgmux2_1 fall (0.09 + 0.13 + 0.11 + 0.15) / 4 = 0.120 ns,
#     sg13g2_mux2_1 (0.14 + 0.18) / 2 = 0.160 ns, ratio 0.75
#   inv_1 rise (0.05 + 0.09 + 0.07 + 0.11) / 4 = 0.080 ns,
#     sg13g2_inv_1 (0.08 + 0.12) / 2 = 0.100 ns, ratio 0.80
#   inv_1 fall (0.04 + 0.08 + 0.06 + 0.10) / 4 = 0.070 ns,
#     sg13g2_inv_1 (0.06 + 0.08) / 2 = 0.070 ns, ratio 1.00
#   buf_1 rise (0.08 + 0.12 + 0.10 + 0.14) / 4 = 0.110 ns,
#     sg13g2_buf_1 (0.10 + 0.14) / 2 = 0.120 ns, ratio 0.9167
#   buf_1 fall (0.07 + 0.11 + 0.09 + 0.13) / 4 = 0.100 ns,
#     sg13g2_buf_1 (0.12 + 0.16) / 2 = 0.140 ns, ratio 0.7143
#   buf_4 rise (0.06 + 0.08 + 0.08 + 0.10) / 4 = 0.080 ns,
#     sg13g2_buf_4 (0.09 + 0.11) / 2 = 0.100 ns, ratio 0.80
#   buf_4 fall (0.05 + 0.07 + 0.07 + 0.09) / 4 = 0.070 ns,
#     sg13g2_buf_4 (0.07 + 0.09) / 2 = 0.080 ns, ratio 0.875
test delays-hand {the printed table matches the hand calculation} -body {
    set report [exec [info nameofexecutable] $script $wo_lib $kit_lib 2>/dev/null]
    join [lrange [split $report \n] 2 end] \n
} -result {Delays at an input slew of 96.6 ps and a load of 10 fF, interpolated in each table. Where an arc has several timing groups, the largest value is shown.

| Cell | Arc | Kit cell | Kit arc | Edge | wo (ps) | Kit (ps) | wo/kit |
|---|---|---|---|---|---|---|---|
| cfglatch_1 | D to Q | sg13g2_dlhq_1 | D to Q | rise | 170.0 | 250.0 | 0.68 |
| cfglatch_1 | D to Q | sg13g2_dlhq_1 | D to Q | fall | 150.0 | 220.0 | 0.68 |
| cfgmux4_1 | A0 to Y | sg13g2_mux4_1 | A0 to X | rise | 210.0 | 280.0 | 0.75 |
| cfgmux4_1 | A0 to Y | sg13g2_mux4_1 | A0 to X | fall | 220.0 | 300.0 | 0.73 |
| cfgsff_1 | CLK to Q | sg13g2_dfrbpq_1 | CLK to Q | rise | 270.0 | 350.0 | 0.77 |
| cfgsff_1 | CLK to Q | sg13g2_dfrbpq_1 | CLK to Q | fall | 250.0 | 320.0 | 0.78 |
| cfgmux2_1 | A0 to Y | sg13g2_mux2_1 | A0 to X | rise | 130.0 | 140.0 | 0.93 |
| cfgmux2_1 | A0 to Y | sg13g2_mux2_1 | A0 to X | fall | 120.0 | 160.0 | 0.75 |
| inv_1 | A to Y | sg13g2_inv_1 | A to Y | rise | 80.0 | 100.0 | 0.80 |
| inv_1 | A to Y | sg13g2_inv_1 | A to Y | fall | 70.0 | 70.0 | 1.00 |
| buf_1 | A to Y | sg13g2_buf_1 | A to X | rise | 110.0 | 120.0 | 0.92 |
| buf_1 | A to Y | sg13g2_buf_1 | A to X | fall | 100.0 | 140.0 | 0.71 |
| buf_4 | A to Y | sg13g2_buf_4 | A to X | rise | 80.0 | 100.0 | 0.80 |
| buf_4 | A to Y | sg13g2_buf_4 | A to X | fall | 70.0 | 80.0 | 0.88 |}

test delays-header {the report says which command printed it} -body {
    set report [exec [info nameofexecutable] $script $wo_lib $kit_lib 2>/dev/null]
    lindex [split $report \n] 0
} -result "<!-- Written by tclsh scripts/delays.tcl $wo_lib $kit_lib; do not edit. -->"

# Take the larger of two groups in both orders
test delays-larger-first {an arc takes the larger rise when its first group holds it} -body {
    report_row [exec [info nameofexecutable] $script $wo_lib $kit_lib 2>/dev/null] cfgmux4_1 rise
} -match glob -result "* | 210.0 | *"

test delays-larger-second {an arc takes the larger fall when its second group holds it} -body {
    report_row [exec [info nameofexecutable] $script $wo_lib $kit_lib 2>/dev/null] cfgmux4_1 fall
} -match glob -result "* | 220.0 | *"

# The kit's D to Q rise of sg13g2_dlhq_1 at 10 fF is 0.236914 ns, the hand
# calculation of liberty-kit-lookup, and 170.0 / 236.9 = 0.72.
test delays-kit {the kit's typ Liberty gives the kit columns} -constraints pdk -body {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    report_row [exec [info nameofexecutable] $script $wo_lib $kit 2>/dev/null] cfglatch_1 rise
} -result {| cfglatch_1 | D to Q | sg13g2_dlhq_1 | D to Q | rise | 170.0 | 236.9 | 0.72 |}

cleanupTests
