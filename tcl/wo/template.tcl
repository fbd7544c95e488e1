# Row templates

namespace eval wo::template {
    variable keys {
        site_width row_height m1_pitch m2_offset rail_width
        nmos_bottom nmos_top_split nmos_top_common
        pmos_bottom_split pmos_bottom_common pmos_top
        well_edge nwell_over psd_over psd_side side_clearance tap_sites
    }
    variable loaded [dict create]
    variable current ""
}

# Read the kit's DRC rule values
proc wo::template::rules {} {
    variable rules
    if {[info exists rules]} {
        return $rules
    }
    if {![info exists ::env(PDK_ROOT)]} {
        wo::fail "PDK_ROOT is not set, so the kit's rule values can't be read"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {![file readable $path]} {
        wo::fail "the kit's rule table $path is missing"
    }
    package require json
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rules [dict get [json::json2dict $text] drc_rules]
    return $rules
}

proc wo::template::rule {name} {
    set table [rules]
    if {![dict exists $table $name]} {
        wo::fail "the kit's rule table has no $name"
    }
    dict get $table $name
}

# Read a template file in a safe interpreter and check it
proc wo::template::read_file {path} {
    variable keys
    if {![file readable $path]} {
        wo::fail "template file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        set before [$sandbox eval {info vars}]
        if {[catch {$sandbox eval $text} problem]} {
            wo::fail "template file $path can't be read: $problem"
        }
        set names [$sandbox eval {info vars}]
        set values [dict create]
        foreach name $names {
            if {$name in $before} {
                continue
            }
            if {$name ni $keys} {
                wo::fail "template file $path sets unknown value '$name'"
            }
            if {[$sandbox eval [list array exists $name]]} {
                wo::fail "template file $path sets $name as an array, not a value"
            }
            dict set values $name [$sandbox eval [list set $name]]
        }
    } finally {
        interp delete $sandbox
    }
    foreach name $keys {
        if {![dict exists $values $name]} {
            wo::fail "template file $path does not set $name"
        }
    }
    foreach name $keys {
        if {$name eq "tap_sites"} {
            wo::whole $name [dict get $values $name] 1
        } else {
            dict set values $name [wo::on_grid $name [dict get $values $name] 0]
        }
    }
    check $path $values
    return $values
}

# Hold the row values to the kit's rules
proc wo::template::check {path values} {
    dict with values {}
    set eps 1e-6
    set pad_half [expr {[rule V1_a] / 2.0 + [rule V1_c]}]
    set gate_pads [expr {2 * [rule Cnt_e] + 2 * [rule Cnt_a] + [rule Gat_b] + 2 * [rule Cnt_d]}]
    set limits [list \
        "row_height is seven Metal1 pitches" \
            [expr {abs($row_height - 7 * $m1_pitch) < $eps}] \
        "site_width is the Metal2 pitch, twice m2_offset" \
            [expr {abs($site_width - 2 * $m2_offset) < $eps}] \
        "rail_width reaches M1.a" \
            [expr {$rail_width >= [rule M1_a] - $eps}] \
        "a Via1 pad on track 1 keeps M1.b from the rail" \
            [expr {$m1_pitch - $pad_half - $rail_width / 2.0 >= [rule M1_b] - $eps}] \
        "poly below the NMOS band keeps half of Gat.b inside the edge" \
            [expr {$nmos_bottom - [rule Gat_c] >= [rule Gat_b] / 2.0 - $eps}] \
        "poly above the PMOS band keeps half of Gat.b inside the edge" \
            [expr {$row_height - $pmos_top - [rule Gat_c] >= [rule Gat_b] / 2.0 - $eps}] \
        "the NMOS band reaches Act.a" \
            [expr {$nmos_top_split - $nmos_bottom >= [rule Act_a] - $eps}] \
        "split-gate NMOS ends below common-gate NMOS" \
            [expr {$nmos_top_split <= $nmos_top_common + $eps}] \
        "common-gate NMOS keeps NW.d from the NWell" \
            [expr {$well_edge - $nmos_top_common >= [rule NW_d] - $eps}] \
        "common-gate NMOS keeps pSD.j from the pSD" \
            [expr {$well_edge - $nmos_top_common >= [rule pSD_j] - $eps}] \
        "common-gate PMOS keeps NW.c inside the NWell" \
            [expr {$pmos_bottom_common - $well_edge >= [rule NW_c] - $eps}] \
        "common-gate PMOS keeps pSD.i inside the pSD" \
            [expr {$pmos_bottom_common - $well_edge >= [rule pSD_i] - $eps}] \
        "split-gate PMOS starts above common-gate PMOS" \
            [expr {$pmos_bottom_split >= $pmos_bottom_common - $eps}] \
        "the split-gate band holds two stacked gate contacts" \
            [expr {$pmos_bottom_split - $nmos_top_split >= $gate_pads - $eps}] \
        "the PMOS band reaches Act.a" \
            [expr {$pmos_top - $pmos_bottom_split >= [rule Act_a] - $eps}] \
        "the NWell over the top edge keeps NW.c around the PMOS" \
            [expr {$row_height + $nwell_over - $pmos_top >= [rule NW_c] - $eps}] \
        "the pSD over the top edge keeps pSD.i around the PMOS gate" \
            [expr {$row_height + $psd_over - $pmos_top >= [rule pSD_i] - $eps}] \
        "the pSD past the cell side keeps pSD.c around PMOS Activ at the side" \
            [expr {$psd_side + $side_clearance >= [rule pSD_c] - $eps}] \
        "the pSD past the cell side leaves a tap's NWell tie pSD.d1 inside a two-site tap" \
            [expr {$psd_side + [rule pSD_d1] <= $site_width / 2.0 + $eps}] \
        "Activ at the cell side keeps Act.b across an abutment" \
            [expr {2 * $side_clearance >= [rule Act_b] - $eps}] \
        "taps with a one-site tie keep LU.a and LU.b between them" \
            [expr {$tap_sites * $site_width <= 2 * min([rule LU_a], [rule LU_b]) + $site_width + $eps}] \
    ]
    set broken {}
    foreach {what holds} $limits {
        if {!$holds} {
            lappend broken $what
        }
    }
    if {[llength $broken]} {
        wo::fail "template file $path breaks [expr {[llength $broken] > 1 ? "limits" : "a limit"}]: [join $broken {; }]"
    }
}

# Values of a template by name, read once
proc wo::template::values {name} {
    variable loaded
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        wo::fail "template name '$name' is not a plain word"
    }
    if {![dict exists $loaded $name]} {
        set path [file join $wo::root templates $name.tcl]
        if {![file exists $path]} {
            wo::fail "unknown template '$name' (no $path)"
        }
        dict set loaded $name [read_file $path]
    }
    dict get $loaded $name
}

proc wo::template::get {key} {
    variable current
    if {$current eq ""} {
        wo::fail "no template is loaded; a recipe starts with wo::template"
    }
    dict get $current $key
}

# Progress block of a loaded template
proc wo::template::describe {name values} {
    dict with values {}
    set tracks [expr {round($row_height / $m1_pitch)}]
    wo::say "template $name from templates/$name.tcl"
    wo::say "  SITE $name [format %.2f $site_width] x [format %.2f $row_height] um, taps at most $tap_sites sites apart"
    wo::say "  rails VSS at y = 0 and VDD at y = $row_height, Metal1 $rail_width um wide"
    wo::say "  tracks Metal1 horizontal every $m1_pitch um ($tracks per row), Metal2 vertical every $site_width um from x = $m2_offset"
    wo::say "  NWell from y = $well_edge to [wo::snap [expr {$row_height + $nwell_over}]] um, pSD from y = $well_edge to\
        [wo::snap [expr {$row_height + $psd_over}]] um and $psd_side um past each side"
    wo::say "  NMOS band y = $nmos_bottom to $nmos_top_common um, PMOS band y = $pmos_bottom_common to $pmos_top um"
}

# Load a template and draw the frame of a cell of the given width
proc wo::template {name args} {
    set opts [wo::options "wo::template $name" {sites "" psd yes} $args]
    set sites [dict get $opts sites]
    if {$sites ne ""} {
        wo::whole "wo::template -sites" $sites 1
    }
    if {![string is boolean -strict [dict get $opts psd]]} {
        wo::fail "wo::template -psd takes yes or no, not '[dict get $opts psd]'"
    }
    set values [wo::template::values $name]
    wo::template::describe $name $values
    if {$sites eq ""} {
        set wo::template::current $values
        return $values
    }
    wo::need_magic "wo::template $name -sites $sites draws"
    set wo::template::current $values
    dict with values {}
    set width [wo::snap [expr {$sites * $site_width}]]
    set half [expr {$rail_width / 2.0}]
    wo::say "frame $name, $sites sites, $width x $row_height um"

    # rails, wells, implant and outline
    wo::paint metal1 [list 0 [expr {-$half}] $width $half]
    wo::paint metal1 [list 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]]
    wo::paint nwell [list 0 $well_edge $width [expr {$row_height + $nwell_over}]]
    if {[dict get $opts psd]} {
        wo::hint psd [list [expr {-$psd_side}] $well_edge [expr {$width + $psd_side}] [expr {$row_height + $psd_over}]]
    }
    ::magic::property FIXED_BBOX "0 0 ${width} ${row_height}"
    set wo::cell::frame [dict create template $name width $width height $row_height sites $sites]
    return $values
}
