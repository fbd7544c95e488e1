# wo-sg13g2 substrate ties of cfgpor_1

# Tie each cfgpor_1 sub pin to its VSS rail with a Metal1 strap. The global
# connection puts sub on VSS, and the substrate joins them through the taps,
# but the power grid check follows metal only. The strap is added after
# clock tree synthesis, when the cells no longer move.
set block [ord::get_db_block]
set net [$block findNet VSS]
if {$net eq "NULL"} {
    error "sub_tie: the block has no VSS net"
}
set layer [[ord::get_db_tech] findLayer Metal1]
set wire ""
set count 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set term [$master findMTerm sub]
    if {$term eq "NULL"} {
        continue
    }
    if {$wire eq ""} {
        set wire [odb::dbSWire_create $net ROUTED]
    }

    # place the pin shapes by the instance's orientation
    set width [$master getWidth]
    set height [$master getHeight]
    set bbox [$instance getBBox]
    set x0 [$bbox xMin]
    set y0 [$bbox yMin]
    set orient [$instance getOrient]
    set flipped_x [expr {$orient in {MY R180}}]
    set flipped_y [expr {$orient in {MX R180}}]
    if {$orient ni {R0 MX MY R180}} {
        error "sub_tie: [$instance getName] has orientation $orient"
    }
    set rail [expr {$flipped_y ? $y0 + $height : $y0}]
    foreach pin [$term getMPins] {
        foreach shape [$pin getGeometry] {
            set x1 [$shape xMin]
            set x2 [$shape xMax]
            if {$flipped_x} {
                lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
            }
            if {$flipped_y} {
                set y1 [expr {$y0 + $height - [$shape yMax]}]
                set y2 $rail
            } else {
                set y1 $rail
                set y2 [expr {$y0 + [$shape yMax]}]
            }
            odb::dbSBox_create $wire $layer [expr {$x0 + $x1}] $y1 [expr {$x0 + $x2}] $y2 STRIPE
        }
    }
    incr count
}
puts "sub_tie: $count sub pins tied to VSS in Metal1"
