# Area report against the kit

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require wo

# Check the arguments and the kit
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/area.tcl WO_LEF OUT_MD"
    exit 2
}
lassign $argv wo_lef out
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "wo: PDK_ROOT is not set, so the kit's LEF can't be found"
    exit 1
}

# Write the report
wo::say "area of the cells in $wo_lef against sg13g2_stdcell"
set command "tclsh scripts/area.tcl $wo_lef $out"
if {[catch {wo::area::write $out $wo_lef [wo::area::kit_lef $env(PDK_ROOT)] -by $command} problem]} {
    puts stderr $problem
    exit 1
}
