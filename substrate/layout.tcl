# substrate_top

# Read the built cfgpor_1 as it is, with the nSD and EXTBlock that its GDS
# step added, which Magic would otherwise drop when it writes the GDS again
set root [file dirname [file dirname [file normalize [info script]]]]
gds readonly true
gds read [file join $root build gds cfgpor_1.gds]
wo::template dense7

# take the cell's width from the boundary that its GDS carries
load cfgpor_1
set width [wo::snap [lindex [property FIXED_BBOX] 2]]
if {abs($width / [wo::template::get site_width] - round($width / [wo::template::get site_width])) > 1e-6} {
    error "cfgpor_1 is $width um wide, not a whole number of sites"
}

# por_pair: two cfgpor_1 abutted in one row
cellname create por_pair
load por_pair
foreach index {0 1} {
    set x [wo::snap [expr {$index * $width}]]
    box values ${x}um 0um ${x}um 0um
    getcell cfgpor_1 child 0 0 parent ${x}um 0um
}

# substrate_top: the pair right of a tie column of two sites
wo::cell::begin substrate_top
wo::template dense7 -sites 2 -psd no
set pair_x [wo::snap [expr {2 * [wo::template::get site_width]}]]
box values ${pair_x}um 0um ${pair_x}um 0um
getcell por_pair child 0 0 parent ${pair_x}um 0um

# NWell tie to VDD with pSD around it, and a substrate tie whose Metal1 is
# the sub pin, apart from the VSS rail
wo::vdd_tie $pair_x
set pins [dict create sub [list metal1 [wo::sub_tie]]]

# rails across the whole block, and the CLR pins of both cells
set span [wo::snap [expr {$pair_x + 2 * $width}]]
set half [expr {[wo::template::get rail_width] / 2.0}]
set height [wo::template::get row_height]
dict set pins VDD [list metal1 [list 0 [expr {$height - $half}] $span [expr {$height + $half}]]]
dict set pins VSS [list metal1 [list 0 [expr {-$half}] $span $half]]
foreach index {0 1} {
    set x [wo::snap [expr {$pair_x + $index * $width}]]
    dict set pins CLR$index [list metal1 [list [expr {$x + 1.12}] 0.34 [expr {$x + 1.28}] 2.60]]
}

# label the ports in schematic order and write the GDS
set index 0
foreach port {CLR0 CLR1 VDD VSS sub} {
    lassign [dict get $pins $port] layer box
    lassign $box x1 y1 x2 y2
    if {$port in {VDD VSS}} {
        set x2 [expr {$x1 + 0.48}]
    }
    wo::paint $layer [list $x1 $y1 $x2 $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port FreeSans 0.1 0 0 0 c $layer
    select area label
    port make [incr index]
    port class inout
    select clear
}
property FIXED_BBOX "0 0 $span $height"
select top cell
file mkdir [file join $root build substrate]
gds write [file join $root build substrate substrate_top.gds]
