# Main delays against the kit

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require wo

# Arcs compared, each wo cell next to its kit cell
#   wo cell     from  to  timing type     kit cell         from  to  timing type
set pairs {
    cfglatch_1  D     Q   combinational   sg13g2_dlhq_1    D     Q   combinational
    cfgmux4_1   A0    Y   combinational   sg13g2_mux4_1    A0    X   combinational
    cfgsff_1    CLK   Q   rising_edge     sg13g2_dfrbpq_1  CLK   Q   rising_edge
    cfgmux2_1   A0    Y   combinational   sg13g2_mux2_1    A0    X   combinational
    inv_1       A     Y   combinational   sg13g2_inv_1     A     Y   combinational
    buf_1       A     Y   combinational   sg13g2_buf_1     A     X   combinational
    buf_4       A     Y   combinational   sg13g2_buf_4     A     X   combinational
}

# Load in pF, and the slew as the second point of the kit's delay tables
set load_pf 0.010
set slew_point 1

# Check the arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/delays.tcl WO_TYP_LIB KIT_TYP_LIB"
    exit 2
}
lassign $argv wo_path kit_path

# Largest value over the timing groups of an arc, in ps
proc delay {lib cell from to type table slew_ns load_pf} {
    set slew [expr {$slew_ns / [dict get $lib time_ns]}]
    set load [expr {$load_pf / [dict get $lib load_pf]}]
    set values {}
    foreach timing [wo::liberty::groups $lib $cell $to $from $type] {
        if {[dict exists $timing $table]} {
            lappend values [wo::liberty::lookup [dict get $timing $table] $slew $load]
        }
    }
    if {![llength $values]} {
        wo::fail "[dict get $lib path]: cell $cell pin $to has no $table table for its $type timing from $from"
    }
    expr {[tcl::mathfunc::max {*}$values] * [dict get $lib time_ns] * 1000.0}
}

proc run {pairs wo_path kit_path load_pf slew_point} {
    puts stderr "wo: reading $wo_path"
    set wo [wo::liberty::read $wo_path]
    puts stderr "wo: reading $kit_path"
    set kit [wo::liberty::read $kit_path]

    # Take the slew from the first kit arc
    lassign [lrange $pairs 4 7] cell from to type
    set table [wo::liberty::table $kit $cell $to $from $type cell_rise]
    set index [wo::lookup $table index_1]
    if {[llength $index] <= $slew_point} {
        wo::fail "$kit_path: cell_rise of $cell has no slew point [expr {$slew_point + 1}]"
    }
    set slew_ns [expr {[lindex $index $slew_point] * [dict get $kit time_ns]}]

    set lines {}
    lappend lines "| Cell | Arc | Kit cell | Kit arc | Edge | wo (ps) | Kit (ps) | wo/kit |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach {cell from to type kit_cell kit_from kit_to kit_type} $pairs {
        puts stderr "wo: $cell $from to $to against $kit_cell $kit_from to $kit_to"
        foreach edge {rise fall} {
            set ours [delay $wo $cell $from $to $type cell_$edge $slew_ns $load_pf]
            set theirs [delay $kit $kit_cell $kit_from $kit_to $kit_type cell_$edge $slew_ns $load_pf]
            if {$theirs <= 0} {
                wo::fail "$kit_path: cell_$edge of $kit_cell is not positive at this point"
            }
            lappend lines [format "| %s | %s to %s | %s | %s to %s | %s | %.1f | %.1f | %.2f |" \
                $cell $from $to $kit_cell $kit_from $kit_to $edge $ours $theirs [expr {$ours / $theirs}]]
        }
    }

    set command "tclsh scripts/delays.tcl $wo_path $kit_path"
    puts "<!-- Written by $command; do not edit. -->"
    puts ""
    puts "Delays at an input slew of [format %g [expr {$slew_ns * 1000}]] ps and a load of\
        [format %g [expr {$load_pf * 1000}]] fF, interpolated in each table.\
        Where an arc has several timing groups, the largest value is shown."
    puts ""
    puts [join $lines \n]
}

if {[catch {run $pairs $wo_path $kit_path $load_pf $slew_point} problem]} {
    puts stderr $problem
    exit 1
}
