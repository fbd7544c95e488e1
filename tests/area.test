# wo::area against the kit's LEF

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname $cases]] tcl]
package require wo

set area [file join $cases area]
set cells [file join $area cells.lef]
set kit [file join $area kit.lef]
set table [file join $area nearest.tcl]

# Met column of one cell
proc met {rows cell} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell} {
            return [dict get $row met]
        }
    }
    error "no row for $cell"
}

# Table row of one cell in a report
proc report_row {report cell} {
    if {![regexp -line "^\\| $cell \\|.*\$" $report line]} {
        error "the report has no row for $cell"
    }
    return $line
}

# Refuse missing and garbled inputs
test area-wo-lef-missing {a missing wo LEF is refused} -body {
    wo::area::report [file join $area absent.lef] $kit $table
} -returnCodes error -match glob -result "wo: no LEF file */area/absent.lef"

test area-kit-lef-missing {a missing kit LEF is refused} -body {
    wo::area::report $cells [file join $area nokit.lef] $table
} -returnCodes error -match glob -result "wo: no LEF file */area/nokit.lef"

test area-kit-cell-missing {a kit cell of the table that the kit LEF lacks is named} -body {
    wo::area::report $cells [file join $area kit_no_tielo.lef] $table
} -returnCodes error -match glob -result "wo: */kit_no_tielo.lef holds no MACRO sg13g2_tielo, the kit cell of tie_1"

test area-size-no-height {a wo SIZE line without its height is refused} -body {
    wo::area::report [file join $area cells_no_height.lef] $kit $table
} -returnCodes error -match glob -result "wo: */cells_no_height.lef: MACRO cfglatch_1 has a garbled SIZE line 'SIZE 8.16 BY ;'"

test area-size-word {a kit SIZE line with a word for its width is refused} -body {
    wo::area::report $cells [file join $area kit_wide.lef] $table
} -returnCodes error -match glob -result "wo: */kit_wide.lef: MACRO sg13g2_dlhq_1 has a garbled SIZE line 'SIZE wide BY 3.78 ;'"

test area-macro-no-end {a MACRO closed by END LIBRARY is refused} -body {
    wo::area::report [file join $area cells_no_end.lef] $kit $table
} -returnCodes error -match glob -result "wo: */cells_no_end.lef: MACRO tap_1 is closed by 'END LIBRARY'"

test area-cell-unlisted {a wo cell that the table does not list is refused} -body {
    wo::area::report [file join $area cells_unlisted.lef] $kit $table
} -returnCodes error -match glob -result "wo: */cells_unlisted.lef: MACRO spare_1 has no entry in the table of nearest kit cells"

test area-table-missing {a missing table is refused} -body {
    wo::area::report $cells $kit [file join $area absent.tcl]
} -returnCodes error -match glob -result "wo: no table of nearest kit cells */area/absent.tcl"

test area-table-garbled {a table with an unbalanced brace is refused} -body {
    wo::area::report $cells $kit [file join $area nearest_garbled.tcl]
} -returnCodes error -match glob -result "wo: */nearest_garbled.tcl is not a list of cells and their entries"

test area-table-target {a target that is not a whole percent is refused} -body {
    wo::area::report $cells $kit [file join $area nearest_bad_target.tcl]
} -returnCodes error -match glob -result "wo: */nearest_bad_target.tcl: target of cfglatch_1 must be a whole number of at least 1, not '74.5'"

# Judge the target at its edge
test area-target-past {one grid step wider than the target is a miss} -body {
    met [wo::area::rows $cells $kit $table] edge_past_1
} -result no

test area-target-at {exactly the target is met} -body {
    met [wo::area::rows $cells $kit $table] edge_at_1
} -result yes

test area-target-under {one grid step narrower than the target is met} -body {
    met [wo::area::rows $cells $kit $table] edge_under_1
} -result yes

test area-misses {only the cell past its target is listed as a miss} -body {
    set report [wo::area::report $cells $kit $table]
    string range $report [string first "## Cells that miss" $report] end
} -result {## Cells that miss their target

| Cell | Ratio | Target | Over the limit (um2) |
|---|---|---|---|
| edge_past_1 | 75.0% | at most 75% | 0.0147 |}

test area-no-misses {a report without a miss says so} -body {
    set report [wo::area::report [file join $area cells_met.lef] $kit $table]
    string range $report [string first "## Cells that miss" $report] end
} -result {## Cells that miss their target

No cell misses its target.}

# Sum the areas of a kit pair
test area-tie-pair {tie_1 is compared with the tie-high and tie-low cells together} -body {
    report_row [wo::area::report $cells $kit $table] tie_1
} -result {| tie_1 | 3 | 1.44 x 2.94 | 4.2336 | sg13g2_tiehi + sg13g2_tielo | 1.92 x 3.78 + 1.92 x 3.78 | 14.5152 | 29.2% | none |  |}

# Leave out what is not drawn
test area-undrawn {a cell of the table that the wo LEF lacks has no row} -body {
    lmap row [wo::area::rows $cells $kit $table] {dict get $row cell}
} -result {cfglatch_1 edge_at_1 edge_past_1 edge_under_1 tap_1 tie_1}

# Keep the report independent of the input order
test area-order {cells and table in reverse order give the same report} -body {
    string equal [wo::area::report $cells $kit $table] \
        [wo::area::report [file join $area cells_reversed.lef] $kit [file join $area nearest_reversed.tcl]]
} -result 1

# cfglatch_1 is 13 sites of 0.48 um, so 6.24 um wide, and 6.24 x 2.94 = 18.3456 um2.
# sg13g2_dlhq_1 is 8.16 x 3.78 = 30.8448 um2 in the kit's LEF.
# 18.3456 / 30.8448 = 0.594771..., which is 59.5% to one decimal.
# The target is 0.75 x 30.8448 = 23.1336 um2, and 18.3456 is below it.
test area-cfglatch-hand {the cfglatch_1 row of the committed LEF matches the hand calculation} -body {
    set kit_lef [wo::area::kit_lef $::env(PDK_ROOT)]
    report_row [wo::area::report [file join $wo::root lef wo.lef] $kit_lef] cfglatch_1
} -result {| cfglatch_1 | 13 | 6.24 x 2.94 | 18.3456 | sg13g2_dlhq_1 | 8.16 x 3.78 | 30.8448 | 59.5% | at most 75% (23.1336 um2) | yes |}

# Hold the table's targets to the area goals of the locked limits file, so
# that the report and signoff judge a cell against the same number. A goal of
# a cell that is not drawn yet has no target in the table, and its goal must
# stand open in signoff/pending instead. The kit's sizes come back in nm.
test area-targets-locked {every area goal of the limits file is its cell's target share of its kit area, or open} -body {
    set channel [open [file join $wo::root signoff wo.limits.toml]]
    set text [read $channel]
    close $channel
    set channel [open [file join $wo::root signoff pending]]
    set pending [read $channel]
    close $channel
    set table [wo::area::table]
    set kit [wo::area::sizes [wo::area::kit_lef $::env(PDK_ROOT)]]
    set goals [regexp -all -inline {\[\[goal\]\]\s*figure = "([a-z0-9_]+)\.area_um2"\s*max = ([0-9.]+)} $text]
    set checked {}
    set open {}
    foreach {all cell limit} $goals {
        if {![dict exists $table $cell]} {
            if {![regexp -line "^wo:goals:$cell\\.area_um2\\s" $pending]} {
                error "$cell has an area goal but no target in the table and no open row in signoff/pending"
            }
            lappend open $cell
            continue
        }
        set entry [dict get $table $cell]
        set kit_area 0.0
        foreach name [dict get $entry kit] {
            set kit_area [expr {$kit_area + [dict get $kit $name width] * [dict get $kit $name height] / 1e6}]
        }
        set share [expr {[dict get $entry target] * $kit_area / 100.0}]
        if {abs($share - $limit) > 1e-9} {
            error "$cell: table gives [dict get $entry target]% of $kit_area um2 = $share um2, limits file $limit um2"
        }
        lappend checked $cell
    }
    list [lsort $checked] [lsort $open]
} -result {{cfglatch_1 cfgmux2_1 cfgmux4_1} {cfgbit_1 cfgmux4e_1 cfgmux8e_1}}

# Run the script
set script [file join $wo::root scripts area.tcl]

test area-script-usage {the script refuses a missing argument} -body {
    exec [info nameofexecutable] $script [file join $wo::root lef wo.lef]
} -returnCodes error -result "usage: tclsh scripts/area.tcl WO_LEF OUT_MD"

test area-script-no-pdk {the script refuses to run without PDK_ROOT} -body {
    exec env -u PDK_ROOT [info nameofexecutable] $script [file join $wo::root lef wo.lef] [file join $area never.md]
} -returnCodes error -result "wo: PDK_ROOT is not set, so the kit's LEF can't be found"

test area-script-missing-lef {the script fails on a missing wo LEF} -body {
    exec [info nameofexecutable] $script [file join $area absent.lef] [file join $area never.md]
} -returnCodes error -match glob -result "*wo: no LEF file */area/absent.lef"

test area-script-header {the report says which command wrote it from which LEF files} -setup {
    set channel [file tempfile out area.md]
    close $channel
} -body {
    exec [info nameofexecutable] $script [file join $wo::root lef wo.lef] $out
    set channel [open $out]
    set first [gets $channel]
    close $channel
    string equal $first "<!-- Written by tclsh scripts/area.tcl [file join $wo::root lef wo.lef] $out\
        from lef/wo.lef and \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef; do not edit. -->"
} -cleanup {
    file delete $out
} -result 1

cleanupTests
