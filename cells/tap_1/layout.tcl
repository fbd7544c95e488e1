# tap_1

wo::template dense7 -sites 2 -psd no
wo::class {CORE WELLTAP}

# NWell tie below the VDD rail, inside NW.e of its own NWell
set ntap [wo::device ntap -w 0.43 -l 0.48 -x 0.265 -y 2.15]
wo::rect metal1 0.24 2.22 0.72 2.94

# pSD over the upper half with a hole around the NWell tie. Every strip
# around the hole is pSD.a wide on its own, so the tap's pSD meets its
# neighbours and a flipped row exactly as the template's pSD does.
set margin [wo::template::rule pSD_d1]
set left [expr {-[wo::template::get psd_side]}]
set right [expr {0.96 + [wo::template::get psd_side]}]
set bottom [wo::template::get well_edge]
set top [expr {[wo::template::get row_height] + [wo::template::get psd_over]}]
lassign [dict get $ntap activ] x1 y1 x2 y2
set hole [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
lassign $hole x1 y1 x2 y2
wo::hint psd [list $left $bottom $right $y1]
wo::hint psd [list $left $y2 $right $top]
wo::hint psd [list $left $y1 $x1 $y2]
wo::hint psd [list $x2 $y1 $right $y2]

# substrate tie on the VSS rail
set ptap [wo::device ptap -w 0.59 -l 0.33 -x 0.185 -y 0.185]
wo::rect metal1 0.205 0 0.755 0.445
