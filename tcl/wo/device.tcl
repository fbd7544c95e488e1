# Devices

namespace eval wo::device {
    variable kinds {nmos pmos nstack pstack ptap ntap rhigh}
    variable count 0
    variable scratch ""
}

# Check the common arguments of every kind
proc wo::device::arguments {kind words} {
    variable kinds
    if {$kind ni $kinds} {
        wo::fail "unknown device '$kind' (known: [join $kinds {, }])"
    }
    set length [expr {$kind in {ptap ntap rhigh} ? "" : 0.13}]
    set width [expr {$kind eq "rhigh" ? 0.5 : ""}]
    set opts [wo::options "wo::device $kind" [dict create w $width l $length ng 1 m 1 x "" y "" sd "" pitch ""] $words]
    foreach key {w l} {
        if {[dict get $opts $key] eq ""} {
            wo::fail "wo::device $kind needs -$key"
        }
    }
    set least [dict get {nmos 0.15 pmos 0.15 nstack 0.15 pstack 0.15 ptap 0.3 ntap 0.3 rhigh 0.5} $kind]
    set shortest [dict get {nmos 0.13 pmos 0.13 nstack 0.13 pstack 0.13 ptap 0.3 ntap 0.3 rhigh 0.5} $kind]
    dict set opts w [wo::on_grid "wo::device $kind -w" [dict get $opts w] $least]
    dict set opts l [wo::on_grid "wo::device $kind -l" [dict get $opts l] $shortest]
    wo::whole "wo::device $kind -ng" [dict get $opts ng] 1
    wo::whole "wo::device $kind -m" [dict get $opts m] 1
    foreach key {x y} {
        if {[dict get $opts $key] ne ""} {
            dict set opts $key [wo::on_grid "wo::device $kind -$key" [dict get $opts $key]]
        }
    }
    dict set opts sd [wo::device::spacing $kind [dict get $opts sd] [dict get $opts l]]
    dict set opts pitch [wo::device::pitches $kind [dict get $opts pitch] [dict get $opts l] [dict get $opts ng]]
    if {$kind in {ptap ntap nstack pstack} && [dict get $opts m] != 1} {
        wo::fail "wo::device $kind draws one row, so -m must be 1"
    }
    if {$kind in {ptap ntap} && [dict get $opts ng] != 1} {
        wo::fail "wo::device $kind has one contact area, so -ng must be 1"
    }
    if {$kind eq "rhigh" && [dict get $opts ng] != 1} {
        wo::fail "wo::device rhigh draws straight bars, so -ng must be 1; join bars in series with Metal1"
    }
    foreach key {x y} {
        if {$kind eq "rhigh" && [dict get $opts $key] eq ""} {
            wo::fail "wo::device rhigh needs -$key"
        }
    }
    return $opts
}

# Gate centre to contact centre, one value or a left and right pair
proc wo::device::spacing {kind value length} {
    if {$kind in {ptap ntap rhigh}} {
        if {$value ne "" && $kind eq "rhigh"} {
            wo::fail "wo::device rhigh takes no -sd"
        }
        return {}
    }
    set least [expr {$length / 2.0 + [wo::template::rule Cnt_f] + [wo::template::rule Cnt_a] / 2.0}]
    if {$value eq ""} {
        set value [wo::snap $least]
    }
    if {[llength $value] ni {1 2} || ($kind in {nmos pmos} && [llength $value] != 1)} {
        wo::fail "wo::device $kind -sd takes one value[expr {$kind in {nstack pstack} ? { or a left and right pair} : {}}], not '$value'"
    }
    lmap item $value {wo::on_grid "wo::device $kind -sd" $item [wo::snap $least]}
}

# Gate pitches of a stack, one value for all or one per gap
proc wo::device::pitches {kind value length count} {
    if {$kind ni {nstack pstack}} {
        if {$value ne ""} {
            wo::fail "wo::device $kind takes no -pitch"
        }
        return {}
    }
    set least [wo::snap [expr {$length + [wo::template::rule Gat_b]}]]
    if {$value eq ""} {
        set value $least
    }
    if {[llength $value] == 1} {
        set value [lrepeat [expr {$count - 1}] $value]
    }
    if {[llength $value] != $count - 1} {
        wo::fail "wo::device $kind -pitch needs one value or [expr {$count - 1}], not '$value'"
    }
    lmap item $value {wo::on_grid "wo::device $kind -pitch" $item $least}
}

# Lower Activ edge from the template band unless -y gives it
proc wo::device::bottom {kind opts} {
    if {[dict get $opts y] ne ""} {
        return [dict get $opts y]
    }
    switch -- $kind {
        nmos - nstack { return [wo::template::get nmos_bottom] }
        pmos - pstack { return [wo::snap [expr {[wo::template::get pmos_top] - [dict get $opts w]}]] }
        default { wo::fail "wo::device $kind needs -y" }
    }
}

# Band of a device kind in the loaded template, as a low and high y and a name
proc wo::device::band {kind} {
    switch -- $kind {
        nmos - nstack {
            list [wo::template::get nmos_bottom] [wo::template::get nmos_top_common] "NMOS band"
        }
        pmos - pstack {
            list [wo::template::get pmos_bottom_common] [wo::template::get pmos_top] "PMOS band"
        }
        ptap { list 0 [wo::template::get well_edge] "substrate below the NWell edge" }
        ntap { list [wo::template::get well_edge] [wo::template::get row_height] "NWell" }
        rhigh { list 0 [wo::template::get row_height] "row" }
    }
}

# Refuse Activ that leaves the device's band of the template, or comes
# closer to a side of the frame than the template's side clearance
proc wo::device::fit {kind activ {what "its Activ"}} {
    if {$wo::cell::frame eq ""} {
        wo::fail "wo::device $kind draws in a cell frame; start with wo::template NAME -sites N"
    }
    lassign $activ x1 y1 x2 y2
    lassign [wo::device::band $kind] low high band
    set eps 1e-6
    if {$y1 < $low - $eps || $y2 > $high + $eps} {
        wo::fail "wo::device $kind: $what from y = $y1 to $y2 um leaves the $band, from $low to $high um"
    }
    set clearance [wo::template::get side_clearance]
    set width [dict get $wo::cell::frame width]
    set left $clearance
    set right [wo::snap [expr {$width - $clearance}]]
    if {$x1 < $left - $eps || $x2 > $right + $eps} {
        wo::fail "wo::device $kind: $what from x = $x1 to $x2 um leaves the frame of\
            [dict get $wo::cell::frame sites] sites, whose Activ must lie from $left to $right um"
    }
    return $activ
}

# First free left edge for Activ in the band of a kind: the side clearance in
# an empty band, else the Activ spacing right of the rightmost Activ in it
proc wo::device::free_left {kind} {
    lassign [wo::device::band $kind] low high
    set width [dict get $wo::cell::frame width]
    set left [wo::template::get side_clearance]

    # ask Magic for every diffusion, tap and transistor across the band
    ::magic::box values 0um ${low}um ${width}um ${high}um
    try {
        ::magic::select area allactive
        set layers [lindex [::magic::what -list] 0]
        set bbox [::magic::select bbox]
    } finally {
        ::magic::select clear
    }

    # Read emptiness from the selected layers, because Magic 8.3 answers
    # select bbox with a one-unit box at the origin when nothing is selected.
    if {[llength $layers]} {
        set right [lindex $bbox 2]
        set left [expr {max($left, $right + [wo::template::rule Act_b])}]
    }
    return [wo::snap $left]
}

# Draw one device; returns a dict of um boxes (gate, poly, sd, activ, and
# copies for nmos and pmos)
proc wo::device {kind args} {
    set opts [wo::device::arguments $kind $args]
    wo::need_magic "wo::device $kind draws"
    dict set opts y [wo::device::bottom $kind $opts]
    dict with opts {}

    # Check the height before a generator draws a device that can't fit
    if {$kind eq "rhigh"} {
        return [wo::device::resistor $w $l $m $x $y]
    }
    set top [wo::snap [expr {$y + ($kind in {ptap ntap} ? $l : $w)}]]
    wo::device::fit $kind [list [wo::template::get side_clearance] $y [wo::template::get side_clearance] $top]

    # place at the first free x unless -x is given
    set edge ""
    if {$x eq ""} {
        set edge [wo::device::free_left $kind]
        wo::say "device $kind w=$w l=$l ng=$ng m=$m with its Activ from x=$edge y=$y"
    } else {
        wo::say "device $kind w=$w l=$l ng=$ng m=$m at x=$x y=$y"
    }
    switch -- $kind {
        nmos - pmos { return [wo::device::mos $kind $w $l $ng $m $x $edge $y $sd] }
        nstack - pstack { return [wo::device::stack $kind $w $l $x $edge $y $sd $pitch] }
        ptap - ntap { return [wo::device::tap $kind $w $l [expr {$x eq "" ? $edge : $x}] $y] }
    }
}

# MOS through the kit generator, drawn once in a scratch cell and placed as
# m copies side by side, each flattened in place on its own Activ
proc wo::device::mos {kind w l ng m x edge y sd} {
    variable count
    set target [::magic::cellname list self]
    set name wo_scratch_[incr count]
    set folder [wo::cell::scratch_folder]
    set generator [expr {$kind eq "nmos" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]

    # The generator stacks its own copies up the row, so it always draws one.
    set parameters [dict merge [${generator}_defaults] [dict create \
        w $w l $l nf $ng m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 \
        gate_to_diffcont [wo::snap [expr {$sd - $l / 2.0}]]]]

    # draw at the origin and read the shapes back from a saved copy
    ::magic::cellname create $name
    ::magic::load $name
    try {
        ${generator}_draw $parameters
        wo::cell::save_in $folder $name
        set rects [wo::mag_rects [file join $folder $name.mag]]
    } on error {problem options} {
        wo::device::drop $target $name
        return -options $options $problem
    } finally {
        file delete [file join $folder $name.mag]
    }

    # keep only the contact metal and leave the wells to the template
    foreach box [wo::lookup $rects metal1] {
        wo::erase metal1 $box
    }
    foreach box [wo::lookup $rects nwell] {
        wo::erase nwell $box
    }
    set gate_layer [expr {$kind eq "nmos" ? "nmos" : "pmos"}]
    set diff_layer [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set contact_layer [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set gates [lsort -real -index 0 [dict get $rects $gate_layer]]
    set polys [lsort -real -index 0 [dict get $rects poly]]
    set contacts [lsort -real -index 0 [dict get $rects $contact_layer]]
    set activ [wo::device::extent [concat [dict get $rects $diff_layer] [dict get $rects $contact_layer] $gates]]

    # space the copies and check each against the frame before any is placed
    lassign $activ x1 y1 x2
    if {$x eq ""} {
        set dx [expr {$edge - $x1}]
    } else {
        set dx [expr {$x - [lindex [wo::centre [lindex $gates 0]] 0]}]
    }
    set dy [expr {$y - $y1}]
    set step [expr {$x2 - $x1 + [wo::template::rule Act_b]}]
    set offsets {}
    for {set index 0} {$index < $m} {incr index} {
        set offset [wo::snap [expr {$dx + $index * $step}]]
        set what [expr {$m == 1 ? "its Activ" : "the Activ of copy [expr {$index + 1}] of $m"}]
        if {[catch {wo::device::fit $kind [wo::shift $activ $offset $dy] $what} problem options]} {
            wo::device::drop $target $name
            return -options $options $problem
        }
        lappend offsets $offset
    }

    # place and flatten each copy into the target cell
    ::magic::load $target
    set dy [wo::snap $dy]
    foreach offset $offsets {
        ::magic::box values ${offset}um ${dy}um ${offset}um ${dy}um
        set use [::magic::getcell $name child 0 0 parent ${offset}um ${dy}um]
        if {$use eq ""} {
            wo::fail "device $name was not placed in $target"
        }
        ::magic::flatten -doinplace $use
    }
    ::magic::cellname delete $name

    # add endcaps and collect the boxes of each copy
    set copies {}
    foreach offset $offsets {
        lappend copies [dict create \
            gate [lmap box $gates {wo::shift $box $offset $dy}] \
            poly [lmap box $polys {wo::shift $box $offset $dy}] \
            sd [lmap box $contacts {wo::device::endcaps [wo::shift $box $offset $dy]}] \
            activ [wo::shift $activ $offset $dy]]
    }
    set result [dict create]
    foreach key {gate poly sd} {
        dict set result $key [concat {*}[lmap copy $copies {dict get $copy $key}]]
    }
    dict set result activ [wo::device::extent [lmap copy $copies {dict get $copy activ}]]
    dict set result copies $copies
    return $result
}

# Go back to the target cell and forget a scratch device
proc wo::device::drop {target name} {
    ::magic::load $target
    ::magic::cellname delete $name
}

# Metal1 over a contact area, with endcaps where the cut squares reach its ends
proc wo::device::endcaps {box} {
    set cut [wo::template::rule Cnt_a]
    set space [wo::template::rule Cnt_b]
    set cap [wo::template::rule M1_c1]
    lassign $box x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set count [expr {int(($height + $space + 1e-6) / ($cut + $space))}]
    set margin [expr {($height - $count * $cut - ($count - 1) * $space) / 2.0}]
    if {$margin < $cap - 1e-6} {
        set grow [expr {$cap - $margin}]
        set box [list $x1 [wo::snap [expr {$y1 - $grow}]] $x2 [wo::snap [expr {$y2 + $grow}]]]
        wo::paint metal1 $box
    }
    return $box
}

proc wo::device::extent {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Series stack with uncontacted diffusion between its gates
proc wo::device::stack {kind w l x edge y sd pitch} {
    set cut [wo::template::rule Cnt_a]
    set surround [wo::template::rule Cnt_c]
    set extension [wo::template::rule Gat_c]
    set diff [expr {$kind eq "nstack" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "nstack" ? "ndiffc" : "pdiffc"}]
    set top [wo::snap [expr {$y + $w}]]
    lassign [concat $sd $sd] left_sd right_sd
    set half [expr {$cut / 2.0}]

    # gate centres, the first one from the Activ's left edge unless -x is given
    if {$x eq ""} {
        set x [wo::snap [expr {$edge + $surround + $half + $left_sd}]]
    }
    set centres [list $x]
    foreach step $pitch {
        lappend centres [wo::snap [expr {[lindex $centres end] + $step}]]
    }

    # diffusion, then gates over it
    set left [wo::snap [expr {$x - $left_sd}]]
    set right [wo::snap [expr {[lindex $centres end] + $right_sd}]]
    set activ [list [wo::snap [expr {$left - $half - $surround}]] $y [wo::snap [expr {$right + $half + $surround}]] $top]
    wo::device::fit $kind $activ
    wo::paint $diff $activ
    set gates {}
    set polys {}
    foreach centre $centres {
        set x1 [wo::snap [expr {$centre - $l / 2.0}]]
        set x2 [wo::snap [expr {$centre + $l / 2.0}]]
        lappend gates [list $x1 $y $x2 $top]
        set poly [list $x1 [wo::snap [expr {$y - $extension}]] $x2 [wo::snap [expr {$top + $extension}]]]
        wo::paint poly $poly
        lappend polys $poly
    }

    # end contacts
    set sd {}
    foreach centre [list $left $right] {
        set box [list [wo::snap [expr {$centre - $half}]] [wo::snap [expr {$y + $surround}]] \
            [wo::snap [expr {$centre + $half}]] [wo::snap [expr {$top - $surround}]]]
        wo::paint $contact $box
        lappend sd [wo::device::endcaps $box]
    }
    return [dict create gate $gates poly $polys sd $sd activ $activ]
}

# Well or substrate tie: Activ of w by l with its lower left corner at x, y
proc wo::device::tap {kind w l x y} {
    set surround [dict get [wo::template::rules] Cnt_c]
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set activ [list $x $y [wo::snap [expr {$x + $w}]] [wo::snap [expr {$y + $l}]]]
    wo::device::fit $kind $activ
    wo::paint $diff $activ
    lassign $activ x1 y1 x2 y2
    set cut [list [wo::snap [expr {$x1 + $surround}]] [wo::snap [expr {$y1 + $surround}]] \
        [wo::snap [expr {$x2 - $surround}]] [wo::snap [expr {$y2 - $surround}]]]
    wo::paint $contact $cut
    lassign $cut x1 y1 x2 y2
    set metal [list [wo::snap [expr {$x1 - 0.05}]] $y1 [wo::snap [expr {$x2 + 0.05}]] $y2]
    wo::paint metal1 $metal
    return [dict create sd [list $metal] activ $activ gate {} poly {}]
}

# rhigh through the kit generator, turned to run along the row. Bars of m
# copies are stacked upwards at the least poly space and left unjoined, so the
# recipe wires them in parallel or in series. Returns body, poly and the left
# and right contact Metal1 of every bar.
proc wo::device::resistor {w l m x y} {
    variable count
    if {$wo::cell::frame eq ""} {
        wo::fail "wo::device rhigh draws in a cell frame; start with wo::template NAME -sites N"
    }
    set target [::magic::cellname list self]
    set name wo_scratch_[incr count]
    set folder [wo::cell::scratch_folder]
    set parameters [dict merge [sg13g2::rhigh_defaults] [dict create \
        w $w l $l m 1 nx 1 guard 0 vias 0 doports 0]]

    # draw at the origin and read the shapes back from a saved copy
    ::magic::cellname create $name
    ::magic::load $name
    try {
        sg13g2::rhigh_draw $parameters
        wo::cell::save_in $folder $name
        set rects [wo::mag_rects [file join $folder $name.mag]]
    } finally {
        file delete [file join $folder $name.mag]
        wo::device::drop $target $name
    }
    if {![dict exists $rects xpolyres] || ![dict exists $rects polycont]} {
        wo::fail "the kit generator drew no rhigh body for w=$w l=$l"
    }

    # turn the bar a quarter clockwise, so x runs along it
    set turned [dict create]
    dict for {layer boxes} $rects {
        if {$layer ni {poly xpolyres polycont metal1}} {
            continue
        }
        dict set turned $layer [lmap box $boxes {
            lassign $box x1 y1 x2 y2
            list $y1 [expr {-$x2}] $y2 [expr {-$x1}]
        }]
    }
    lassign [wo::device::extent [dict get $turned poly]] left bottom right top

    # check the bars and their implant against the frame
    set space [wo::template::rule Gat_b]
    set pitch [wo::snap [expr {$w + $space}]]
    set height [wo::snap [expr {$m * $w + ($m - 1) * $space}]]
    set length [wo::snap [expr {$right - $left}]]
    set margin [wo::snap [expr {[wo::template::get psd_side] + [wo::template::rule EXTB_c] + [wo::template::rule Rhi_e]}]]
    set width [dict get $wo::cell::frame width]
    set eps 1e-6
    if {$x < $margin - $eps || $x + $length > $width - $margin + $eps} {
        wo::fail "wo::device rhigh: poly from x = $x to [wo::snap [expr {$x + $length}]] um must keep $margin um from\
            each side, so that its EXTBlock keeps EXTB.c from a neighbour's pSD"
    }
    if {$y < -$eps || $y + $height > [wo::template::get row_height] + $eps} {
        wo::fail "wo::device rhigh: bars from y = $y to [wo::snap [expr {$y + $height}]] um leave the row"
    }
    wo::say "device rhigh w=$w l=$l m=$m at x=$x y=$y, poly $length um long"

    # paint each bar, body first so that the heads stay poly
    set copies {}
    for {set index 0} {$index < $m} {incr index} {
        set dx [expr {$x - $left}]
        set dy [expr {$y + $index * $pitch - $bottom}]
        set bar [dict create]
        foreach layer {xpolyres poly polycont metal1} {
            set boxes [lmap box [dict get $turned $layer] {wo::shift $box $dx $dy}]
            foreach box $boxes {
                wo::paint $layer $box
            }
            dict set bar $layer $boxes
        }
        set ends [lsort -real -index 0 [dict get $bar polycont]]
        lappend copies [dict create \
            body [lindex [dict get $bar xpolyres] 0] \
            poly [wo::device::extent [dict get $bar poly]] \
            left [lindex $ends 0] right [lindex $ends end]]
    }
    return [dict create copies $copies \
        body [lmap copy $copies {dict get $copy body}] \
        left [lmap copy $copies {dict get $copy left}] \
        right [lmap copy $copies {dict get $copy right}] \
        gate {} sd {} poly [lmap copy $copies {dict get $copy poly}]]
}
