# Drawing helpers for recipes

# Rectangle on one layer
proc wo::rect {layer x1 y1 x2 y2} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {wo::snap $value}]
    wo::paint $layer $box
    return $box
}

# Poly contact centred at x, y with its poly pad and Metal1
proc wo::poly_contact {x y {endcaps h}} {
    set rules [wo::template::rules]
    set half [expr {[dict get $rules Cnt_a] / 2.0}]
    set pad [expr {$half + [dict get $rules Cnt_d]}]
    set cap [dict get $rules M1_c1]
    wo::rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    wo::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$endcaps eq "h"} {
        return [wo::rect metal1 [expr {$x - $half - $cap}] [expr {$y - $half}] [expr {$x + $half + $cap}] [expr {$y + $half}]]
    }
    wo::rect metal1 [expr {$x - $half}] [expr {$y - $half - $cap}] [expr {$x + $half}] [expr {$y + $half + $cap}]
}

# Via1 as the kit's Via1_XX, centred at x, y
proc wo::via1 {x y} {
    set rules [wo::template::rules]
    set half [expr {[dict get $rules V1_a] / 2.0}]
    set side [expr {$half + [dict get $rules V1_c]}]
    set cap [expr {$half + [dict get $rules V1_c1]}]
    wo::rect metal1 [expr {$x - $cap}] [expr {$y - $side}] [expr {$x + $cap}] [expr {$y + $side}]
    wo::rect metal2 [expr {$x - $cap}] [expr {$y - $half - 0.005}] [expr {$x + $cap}] [expr {$y + $half + 0.005}]
    wo::rect via1 [expr {$x - $half - 0.005}] [expr {$y - $half - 0.005}] [expr {$x + $half + 0.005}] [expr {$y + $half + 0.005}]
}

# x of the Metal2 track over a site, y of a Metal1 track
proc wo::track_x {site} {
    wo::snap [expr {[wo::template::get m2_offset] + $site * [wo::template::get site_width]}]
}

proc wo::track_y {track} {
    wo::snap [expr {$track * [wo::template::get m1_pitch]}]
}

# Vertical strap centred on x, at the least width of its layer
proc wo::strap {x y1 y2 {layer metal1}} {
    set widths [dict create metal1 [wo::template::rule M1_a] metal2 0.20]
    if {![dict exists $widths $layer]} {
        wo::fail "wo::strap draws metal1 or metal2, not '$layer'"
    }
    if {$y2 <= $y1} {
        wo::fail "strap at x=$x runs from $y1 up to $y2, which is not upwards"
    }
    set half [expr {[dict get $widths $layer] / 2.0}]
    wo::rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Strap from a contact at x to a rail: from the VSS rail up to y, or from y up to the VDD rail
proc wo::rail {net x y} {
    switch -- $net {
        VSS { wo::strap $x 0 $y }
        VDD { wo::strap $x $y [wo::template::get row_height] }
        default { wo::fail "wo::rail takes VSS or VDD, not '$net'" }
    }
}

# Gate poly of the given length centred on x
proc wo::gate {x y1 y2 {length 0.13}} {
    if {$y2 <= $y1} {
        wo::fail "gate at x=$x runs from $y1 up to $y2, which is not upwards"
    }
    set half [expr {$length / 2.0}]
    wo::rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Horizontal run centred on y, at the least width of its layer
proc wo::run {y x1 x2 {layer metal1}} {
    set widths [dict create metal1 [wo::template::rule M1_a] poly [wo::template::rule Gat_a]]
    if {![dict exists $widths $layer]} {
        wo::fail "wo::run draws metal1 or poly, not '$layer'"
    }
    if {$x2 <= $x1} {
        wo::fail "run at y=$y goes from $x1 to $x2, which is not rightwards"
    }
    set half [expr {[dict get $widths $layer] / 2.0}]
    wo::rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Metal2 bridge up a column, with a Via1 at each end
proc wo::bridge {x y1 y2} {
    if {$y2 <= $y1} {
        wo::fail "bridge at x=$x runs from $y1 up to $y2, which is not upwards"
    }
    wo::via1 $x $y1
    wo::via1 $x $y2
    wo::strap $x $y1 $y2 metal2
}

# Poly contact at x, y, joined in poly to the gate centred on gate
proc wo::gate_contact {x y gate {endcaps h}} {
    set pad [expr {[wo::template::rule Cnt_a] / 2.0 + [wo::template::rule Cnt_d]}]
    set half [expr {[wo::template::rule Gat_a] / 2.0}]
    set metal [wo::poly_contact $x $y $endcaps]
    wo::rect poly [expr {min($x - $pad, $gate - $half)}] [expr {$y - $pad}] \
        [expr {max($x + $pad, $gate + $half)}] [expr {$y + $pad}]
    return $metal
}

# NWell tie under the VDD rail at the left side, strapped to the rail, with
# pSD from the left side to x = right around a hole for the tie. Every strip
# around the hole is pSD.a wide on its own, so the pSD meets a neighbour's
# and a flipped row's exactly as the template's does.
proc wo::vdd_tie {right} {
    set ntap [wo::device ntap -w 0.43 -l 0.48 -x 0.265 -y 2.15]
    wo::rect metal1 0.24 2.22 0.72 [wo::template::get row_height]
    set margin [wo::template::rule pSD_d1]
    set left [expr {-[wo::template::get psd_side]}]
    set bottom [wo::template::get well_edge]
    set top [expr {[wo::template::get row_height] + [wo::template::get psd_over]}]
    lassign [dict get $ntap activ] x1 y1 x2 y2
    lassign [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]] x1 y1 x2 y2
    wo::hint psd [list $left $bottom $right $y1]
    wo::hint psd [list $left $y2 $right $top]
    wo::hint psd [list $left $y1 $x1 $y2]
    wo::hint psd [list $x2 $y1 $right $y2]
    return $ntap
}

# Substrate tie at the left side, apart from the VSS rail; returns the box
# of its Metal1, which is the sub pin
proc wo::sub_tie {} {
    wo::device ptap -w 0.36 -l 0.58 -x 0.185 -y 0.34
    return {0.185 0.34 0.545 0.92}
}
