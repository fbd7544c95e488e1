# dense7 template study

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wo
set out [file join $root build study]
file mkdir $out
::magic::addpath [file join $root build mag]

# Draw a study cell in the edit cell
proc study_cell {name sites body} {
    wo::cell::begin $name
    wo::template dense7 -sites $sites
    uplevel #0 $body
    wo::cell::lef_properties
    wo::say "study cell $name"
}

# Widest common-gate column, Via1_XX on tracks 1 and 6 over its straps
study_cell study_common 3 {
    set wn [expr {[wo::template::get nmos_top_common] - [wo::template::get nmos_bottom]}]
    set wp [expr {[wo::template::get pmos_top] - [wo::template::get pmos_bottom_common]}]
    wo::device nmos -w $wn -x 0.72
    wo::device pmos -w $wp -x 0.72
    wo::rect poly 0.655 0.95 0.785 1.57
    wo::rect metal1 0.385 0.34 0.545 2.60
    wo::rect metal1 0.895 0.34 1.055 2.60
    wo::via1 0.465 [wo::track_y 1]
    wo::via1 0.975 [wo::track_y 6]
    wo::rect metal2 0.365 [wo::track_y 1] 0.565 [expr {[wo::track_y 1] + 0.75}]
    wo::rect metal2 0.875 [expr {[wo::track_y 6] - 0.75}] 1.075 [wo::track_y 6]
}

# Split-gate column: straps 0.34 um from the gate, two stacked gate contacts
# whose Metal1 runs over the channel to reach M1.d. A Via1 pad on a strap
# would come within 0.12 um of that Metal1, so its straps carry none.
study_cell study_split 3 {
    set wn [expr {[wo::template::get nmos_top_split] - [wo::template::get nmos_bottom]}]
    set wp [expr {[wo::template::get pmos_top] - [wo::template::get pmos_bottom_split]}]
    wo::device nmos -w $wn -x 0.72 -sd 0.34
    wo::device pmos -w $wp -x 0.72 -sd 0.34
    set low [expr {[wo::template::get nmos_top_split] + 0.14 + 0.08}]
    set high [expr {[wo::template::get pmos_bottom_split] - 0.14 - 0.08}]
    wo::poly_contact 0.72 $low v
    wo::poly_contact 0.72 $high v
    wo::rect poly 0.655 [wo::template::get nmos_top_split] 0.785 $low
    wo::rect poly 0.655 $high 0.785 [wo::template::get pmos_bottom_split]
    wo::rect metal1 0.64 0.40 0.80 [expr {$low + 0.13}]
    wo::rect metal1 0.64 [expr {$high - 0.13}] 0.80 2.55
    wo::rect metal1 0.30 0.34 0.46 2.60
    wo::rect metal1 0.98 0.34 1.14 2.60
}

# Place a cell; flip 1 mirrors it about the row's x axis
proc place {name x row flip} {
    set height [wo::template::get row_height]
    set y [expr {$row * $height}]
    if {$flip} {
        ::magic::getcell $name v child 0 0 parent ${x}um [expr {$y + $height}]um
    } else {
        ::magic::getcell $name child 0 0 parent ${x}um ${y}um
    }
}

# Widths of the placed cells in um, read before any row is drawn
set widths [dict create]
foreach name {tap_1 fill_1 fill_2 study_common study_split} {
    dict set widths $name [lindex [wo::views::size $name] 0]
}

# Three rows: the middle one shares VSS with the row below and VDD with the row above
::magic::cellname create study_rows
::magic::load study_rows
set order {tap_1 study_common study_split fill_1 study_common fill_2 study_split tap_1}
foreach row {-1 0 1} {
    set x 0
    foreach name $order {
        place $name $x $row [expr {$row != 0}]
        set x [expr {$x + [dict get $widths $name]}]
    }
}
::magic::select top cell
::magic::gds write [file join $out study_rows.gds]
wo::say "wrote build/study/study_rows.gds"

# One row with taps a given number of sites apart, filled with the widest column
foreach sites $env(WO_TAP_SITES) {
    set name study_taps_$sites
    ::magic::cellname create $name
    ::magic::load $name
    place tap_1 0 0 0
    set x 0.96
    set last [expr {$sites * 0.48}]
    while {$x + 1.44 <= $last + 1e-6} {
        place study_common $x 0 0
        set x [expr {$x + 1.44}]
    }
    while {$x + 0.48 <= $last + 1e-6} {
        place fill_1 $x 0 0
        set x [expr {$x + 0.48}]
    }
    place tap_1 $last 0 0
    ::magic::select top cell
    ::magic::gds write [file join $out $name.gds]
    wo::say "wrote build/study/$name.gds"
}
quit -noprompt
