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
