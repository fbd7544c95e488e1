# Row template reading and limits

package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project tcl]
package require wo
wo::template::rules

# Read dense7 and make a scratch folder
set dense7_path [file join $project templates dense7.tcl]
set channel [open $dense7_path]
set dense7 [read $channel]
close $channel
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wo-template-[pid]]
file delete -force $scratch
file mkdir $scratch

# Write a template file and return its path
proc written {label text} {
    set path [file join $::scratch $label.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy dense7 with one value replaced
proc variant {name value} {
    if {[regsub -line "^set $name\\s.*$" $::dense7 "set $name $value" text] != 1} {
        error "dense7 has no single line for $name"
    }
    written dense7-$name-$value $text
}

# Load the shipped template
test template-dense7 {dense7 loads and passes} -body {
    lsort [dict keys [wo::template::read_file $dense7_path]]
} -result [lsort $wo::template::keys]

test template-dense7-values {dense7 keeps the values it sets} -body {
    set values [wo::template::read_file $dense7_path]
    list [dict get $values row_height] [dict get $values site_width] [dict get $values tap_sites]
} -result {2.94 0.48 84}

test template-dense7-by-name {wo::template dense7 without -sites needs no Magic} -body {
    dict get [wo::template dense7] m1_pitch
} -cleanup {
    set wo::template::current ""
} -result 0.42

# Move one value one grid step past each limit. A value past pSD.j or pSD.i
# also breaks NW.d or NW.c, which are 0.01 um wider.
foreach {id name value limit} {
    row-short      row_height         2.935 "row_height is seven Metal1 pitches"
    row-tall       row_height         2.945 "row_height is seven Metal1 pitches"
    site-narrow    site_width         0.475 "site_width is the Metal2 pitch, twice m2_offset"
    site-wide      site_width         0.485 "site_width is the Metal2 pitch, twice m2_offset"
    rail-narrow    rail_width         0.155 "rail_width reaches M1.a"
    rail-wide      rail_width         0.275 "a Via1 pad on track 1 keeps M1.b from the rail"
    poly-bottom    nmos_bottom        0.265 "poly below the NMOS band keeps half of Gat.b inside the edge"
    poly-top       pmos_top           2.675 "poly above the PMOS band keeps half of Gat.b inside the edge"
    nmos-act       nmos_top_split     0.415 "the NMOS band reaches Act.a"
    nmos-order     nmos_top_common    0.865 "split-gate NMOS ends below common-gate NMOS"
    nw-d           nmos_top_common    0.955 "common-gate NMOS keeps NW.d from the NWell"
    psd-j          nmos_top_common    0.965 "common-gate NMOS keeps pSD.j from the pSD"
    nw-c           pmos_bottom_common 1.565 "common-gate PMOS keeps NW.c inside the NWell"
    psd-i          pmos_bottom_common 1.555 "common-gate PMOS keeps pSD.i inside the pSD"
    pmos-order     pmos_bottom_common 1.795 "split-gate PMOS starts above common-gate PMOS"
    gate-pads      pmos_bottom_split  1.785 "the split-gate band holds two stacked gate contacts"
    pmos-act       pmos_top           1.935 "the PMOS band reaches Act.a"
    nwell-over     nwell_over         0.035 "the NWell over the top edge keeps NW.c around the PMOS"
    psd-over       psd_over           0.025 "the pSD over the top edge keeps pSD.i around the PMOS gate"
    psd-side       psd_side           0.07  "the pSD past the cell side keeps pSD.c around PMOS Activ at the side"
    psd-side-tap   psd_side           0.215 "the pSD past the cell side leaves a tap's NWell tie pSD.d1 inside a two-site tap"
    side           side_clearance     0.1   "Activ at the cell side keeps Act.b across an abutment"
    taps           tap_sites          85    "taps with a one-site tie keep LU.a and LU.b between them"
} {
    test template-limit-$id "$name $value is past the limit" -body {
        wo::template::read_file [variant $name $value]
    } -returnCodes error -match glob -result "wo: template file * breaks *: *$limit*"
}

# Accept values exactly at the limits dense7 keeps clear of
foreach {id name value} {
    rail-narrow    rail_width         0.16
    rail-wide      rail_width         0.27
    nmos-act       nmos_top_split     0.42
    nmos-order     nmos_top_common    0.87
    pmos-order     pmos_bottom_common 1.79
    pmos-act       pmos_top           1.94
    nwell-over     nwell_over         0.04
    taps           tap_sites          84
    psd-side       psd_side           0.21
} {
    test template-at-$id "$name $value at the limit is accepted" -body {
        set values [wo::template::read_file [variant $name $value]]
        expr {abs([dict get $values $name] - $value) < 1e-9}
    } -result 1
}

# Refuse garbled files
test template-garbled-brace {an unbalanced brace is refused} -body {
    wo::template::read_file [written brace [string map {"0.48\n" "\{0.48\n"} $dense7]]
} -returnCodes error -match glob -result "wo: template file * can't be read: missing close-brace"

test template-garbled-value {a name without a value is refused} -body {
    wo::template::read_file [variant rail_width ""]
} -returnCodes error -match glob -result "wo: template file * can't be read: can't read \"rail_width\": no such variable"

test template-garbled-dropped {a template that leaves out a name is refused} -body {
    wo::template::read_file [written dropped [regsub -line {^set rail_width.*\n} $dense7 ""]]
} -returnCodes error -match glob -result "wo: template file * does not set rail_width"

test template-garbled-name {an unknown name is refused} -body {
    wo::template::read_file [written name "$dense7\nset rail_space 0.18\n"]
} -returnCodes error -match glob -result "wo: template file * sets unknown value 'rail_space'"

test template-garbled-word {a value that is not a number is refused} -body {
    wo::template::read_file [variant rail_width wide]
} -returnCodes error -match glob -result "wo: rail_width must be a number, not 'wide'"

test template-garbled-grid {a value off the grid is refused} -body {
    wo::template::read_file [variant rail_width 0.263]
} -returnCodes error -match glob -result "wo: rail_width 0.263 is off the 0.005 um grid"

test template-garbled-negative {a negative value is refused} -body {
    wo::template::read_file [variant nmos_bottom -0.27]
} -returnCodes error -match glob -result "wo: nmos_bottom must be at least 0, not -0.27"

test template-garbled-sites {a tap_sites that is not whole is refused} -body {
    wo::template::read_file [variant tap_sites 80.5]
} -returnCodes error -match glob -result "wo: tap_sites must be a whole number of at least 1, not '80.5'"

test template-garbled-empty {an empty file is refused} -body {
    wo::template::read_file [written empty ""]
} -returnCodes error -match glob -result "wo: template file * does not set site_width"

test template-garbled-missing {a missing file is refused} -body {
    wo::template::read_file [file join $scratch absent.tcl]
} -returnCodes error -match glob -result "wo: template file */absent.tcl is missing"

test template-garbled-command {a template can't reach commands outside the safe interpreter} -body {
    wo::template::read_file [written command "exec true\n$dense7"]
} -returnCodes error -match glob -result "wo: template file * can't be read: invalid command name \"exec\""

test template-garbled-array {a value set as an array is refused} -body {
    wo::template::read_file [written array [regsub -line {^set rail_width} $dense7 "set rail_width(0)"]]
} -returnCodes error -match glob -result "wo: template file * rail_width*"

# Find the kit's rule table
test template-rules-unset {the rule table needs PDK_ROOT} -setup {
    set saved_rules $wo::template::rules
    set saved_pdk $env(PDK_ROOT)
    unset wo::template::rules env(PDK_ROOT)
} -body {
    wo::template::rules
} -cleanup {
    set env(PDK_ROOT) $saved_pdk
    set wo::template::rules $saved_rules
} -returnCodes error -result "wo: PDK_ROOT is not set, so the kit's rule values can't be read"

test template-rules-missing {the rule table must be in the kit} -setup {
    set saved_rules $wo::template::rules
    set saved_pdk $env(PDK_ROOT)
    unset wo::template::rules
    set env(PDK_ROOT) $scratch
} -body {
    wo::template::rules
} -cleanup {
    set env(PDK_ROOT) $saved_pdk
    set wo::template::rules $saved_rules
} -returnCodes error -match glob -result "wo: the kit's rule table */sg13g2_tech_default.json is missing"

file delete -force $scratch
# Check the frame width
test template-sites-zero {a frame of zero sites is refused} -body {
    wo::template dense7 -sites 0
} -returnCodes error -result "wo: wo::template -sites must be a whole number of at least 1, not '0'"

test template-sites-word {a frame width that is not a number is refused} -body {
    wo::template dense7 -sites four
} -returnCodes error -result "wo: wo::template -sites must be a whole number of at least 1, not 'four'"

test template-sites-one {a frame of one site gets past the checks} -body {
    wo::template dense7 -sites 1
} -returnCodes error -result "wo: wo::template dense7 -sites 1 draws in Magic, which is not running"

test template-progress {loading a template prints its site, rails, tracks and well edges} -body {
    set channel [open |[list [info nameofexecutable] << "lappend auto_path [file join $wo::root tcl]
        package require wo
        wo::template dense7"] r]
    set text [read $channel]
    close $channel
    lmap line [split [string trim $text] \n] {lindex [split [string trim [string range $line 4 end]]] 0}
} -result {template SITE rails tracks NWell NMOS}

cleanupTests
