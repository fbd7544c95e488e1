# wo in Magic sessions

package require tcltest 2.5
namespace import -force ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
set source_root [file dirname [file dirname $cases]]
lappend auto_path [file join $source_root tcl]
package require wo

set work [file join $source_root build tests magic]
set rc_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A project of its own for each case: the package, the template and the
# cells, with the cells of these tests where a case asks for them
proc project {name {own no}} {
    global work source_root cases
    set project_root [file join $work $name]
    file delete -force $project_root
    file mkdir $project_root
    foreach folder {tcl templates cells} {
        file copy [file join $source_root $folder] [file join $project_root $folder]
    }
    file mkdir [file join $project_root scripts]
    file copy [file join $source_root scripts rhigh_layers.py] [file join $project_root scripts]
    if {$own} {
        foreach cell [glob -type d -directory [file join $cases magic cells] *] {
            file copy $cell [file join $project_root cells [file tail $cell]]
        }
    }
    return $project_root
}

# Run steps in one Magic session and return one line per step: ok and its
# result, or error and its message. Magic's own output is left in session.log.
proc session {project_root steps {rc ""}} {
    global rc_file
    if {$rc eq ""} {
        set rc $rc_file
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set script [list "lappend auto_path [list [file join $project_root tcl]]"]
    lappend script "set channel \[open [list [file join $project_root session.out]] w\]"
    foreach step [concat [list {package require wo}] $steps] {
        lappend script "if {\[catch [list $step] result\]} {puts \$channel \"error \$result\"} else {puts \$channel \"ok \$result\"}"
    }
    lappend script "close \$channel" "quit -noprompt"
    write_text [file join $project_root session.tcl] "[join $script \n]\n"
    set here [pwd]
    cd $project_root
    try {
        exec magic -dnull -noconsole -rcfile $rc [file join $project_root session.tcl] < /dev/null > [file join $project_root session.log] 2>@1
    } finally {
        cd $here
    }
    split [string trim [read_text [file join $project_root session.out]]] \n
}

proc macros {path} {
    regexp -all -inline -line {^MACRO \S+} [read_text $path]
}

# Fail when the step list holds an error that the case did not expect
proc all_ok {lines} {
    foreach line $lines {
        if {![string match "ok *" $line] && $line ne "ok"} {
            error "a step failed: $line"
        }
    }
    return ok
}

# Write one cell's views after another cell was drawn in the same session
test magic-views-after-cell {wo::views of one cell after wo::cell of another writes the named cell} -body {
    set project_root [project after_cell]
    set lines [session $project_root {{wo::cell cfgmux4_1} {wo::cell cfglatch_1} {wo::views cfgmux4_1}}]
    all_ok $lines
    list [lindex $lines end] [macros [file join $project_root build lef cfgmux4_1.lef]] \
        [file exists [file join $project_root build cdl cfgmux4_1.cdl]] \
        [file exists [file join $project_root build lef wo.lef]] [file exists [file join $project_root build cdl wo.cdl]]
} -result {{ok cfgmux4_1} {{MACRO cfgmux4_1}} 1 0 0}

test magic-cell-twice {wo::cell of the same cell twice in one session draws it again} -body {
    set project_root [project twice]
    set lines [session $project_root {{wo::cell cfglatch_1} {wo::cell cfglatch_1} {wo::views cfglatch_1}}]
    all_ok $lines
    list [lrange $lines 1 end] [macros [file join $project_root build lef cfglatch_1.lef]]
} -result {{{ok cfglatch_1} {ok cfglatch_1} {ok cfglatch_1}} {{MACRO cfglatch_1}}}

# Leave the library files to the run over every cell
test magic-views-keeps-library {wo::views of one cell in a fresh session leaves wo.lef and wo.cdl alone} -body {
    set project_root [project keeps_library]
    all_ok [session $project_root {{wo::cell cfgmux4_1}}]
    write_text [file join $project_root build lef wo.lef] "library LEF\n"
    write_text [file join $project_root build cdl wo.cdl] "library CDL\n"
    all_ok [session $project_root {{wo::views cfgmux4_1}}]
    list [read_text [file join $project_root build lef wo.lef]] [read_text [file join $project_root build cdl wo.cdl]] \
        [macros [file join $project_root build lef cfgmux4_1.lef]]
} -result [list "library LEF\n" "library CDL\n" {{MACRO cfgmux4_1}}]

test magic-views-unknown-second {wo::views with an unknown second name writes nothing} -body {
    set project_root [project unknown_second]
    all_ok [session $project_root {{wo::cell cfgmux4_1}}]
    set lines [session $project_root {{wo::views cfgmux4_1 nosuchcell}}]
    list [lindex $lines end] [glob -nocomplain -directory [file join $project_root build] lef/* cdl/*]
} -match glob -result {{error wo: unknown cell 'nosuchcell' (no folder */cells/nosuchcell)} {}}

test magic-views-unbuilt {wo::views of a cell that was never built writes nothing} -body {
    set project_root [project unbuilt]
    all_ok [session $project_root {{wo::cell cfgmux4_1}}]
    set lines [session $project_root {{wo::views cfgmux4_1 cfglatch_1}}]
    list [lindex $lines end] [glob -nocomplain -directory [file join $project_root build] lef/* cdl/*]
} -match glob -result {{error wo: cell cfglatch_1 is not built (*/build/mag/cfglatch_1.mag is missing);\
    run wo::cell cfglatch_1 or make cells first} {}}

test magic-views-library {wo::views with no name writes every cell and the library files} -body {
    set project_root [project library]
    set steps [lmap cell [wo::views::cells] {list wo::cell $cell}]
    all_ok [session $project_root [concat $steps {wo::views}]]
    list [llength [macros [file join $project_root build lef wo.lef]]] [llength [wo::views::cells]] \
        [regexp -all -line {^\.SUBCKT} [read_text [file join $project_root build cdl wo.cdl]]]
} -result [list [llength [wo::views::cells]] [llength [wo::views::cells]] [llength [wo::views::cells]]]

# Refuse the technology that Magic falls back to without its rc file
test magic-wrong-rc {the package refuses to load when Magic runs without the kit's technology} -body {
    set project_root [project wrong_rc]
    lindex [session $project_root {} [file join $project_root nokit.magicrc]] 0
} -result "error wo: Magic runs the technology 'minimum', not ihp-sg13g2; start it with\
    -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Devices that do not fit the template, drawn in one session
set probe {
    wo::cell::begin probe_1
    wo::template dense7 -sites 6
}
proc painted {project_root} {
    set rects [wo::mag_rects [file join $project_root probe_1.mag]]
    lsort [dict keys [dict remove $rects checkpaint]]
}

test magic-device-too-wide {an NMOS 50 um wide stops and draws nothing} -body {
    set project_root [project too_wide]
    set lines [session $project_root [list $probe {wo::device nmos -w 50} {wo::cell::save_in . probe_1}]]
    list [lindex $lines 2] [painted $project_root]
} -result {{error wo: wo::device nmos: its Activ from y = 0.27 to 50.27 um leaves the NMOS band, from 0.27 to 0.95 um} {metal1 nwell}}

test magic-device-too-long {an NMOS with a 5 um gate in a 6-site frame stops and draws nothing} -body {
    set project_root [project too_long]
    set lines [session $project_root [list $probe {wo::device nmos -w 0.5 -l 5 -x 2} {wo::cell::save_in . probe_1}]]
    list [lindex $lines 2] [painted $project_root] [glob -nocomplain -directory [file join $project_root build cells] */*.mag]
} -match glob -result {{error wo: wo::device nmos: its Activ from x = * um leaves the frame of 6 sites,\
    whose Activ must lie from 0.105 to 2.775 um} {metal1 nwell} {}}

test magic-device-widest {the widest NMOS of the band in a 6-site frame is drawn} -body {
    set project_root [project widest]
    set lines [session $project_root [list $probe {dict get [wo::device nmos -w 0.68 -x 1.44] activ} {wo::cell::save_in . probe_1}]]
    all_ok $lines
    list [lindex $lines 2] [expr {"ndiff" in [painted $project_root]}]
} -match glob -result {{ok * 0.27 * 0.95} 1}

# Activ islands of the saved probe cell, left to right, as their extents
proc islands {project_root} {
    set rects [wo::mag_rects [file join $project_root probe_1.mag]]
    set groups {}
    foreach layer {nmos pmos ndiff pdiff ndiffc pdiffc psubdiff psubdiffcont nsubdiff nsubdiffcont} {
        foreach box [wo::lookup $rects $layer] {
            set merged [list $box]
            set rest {}
            foreach group $groups {
                if {[touches $group $box]} {
                    lappend merged {*}$group
                } else {
                    lappend rest $group
                }
            }
            set groups [linsert $rest end $merged]
        }
    }
    lsort -real -index 0 [lmap group $groups {wo::device::extent $group}]
}

proc touches {group box} {
    lassign $box x1 y1 x2 y2
    foreach other $group {
        lassign $other a b c d
        if {$a <= $x2 && $x1 <= $c && $b <= $y2 && $y1 <= $d} {
            return 1
        }
    }
    return 0
}

# Gap between the first two Activ boxes, left to right
proc gap {boxes} {
    if {[llength $boxes] < 2} {
        return "fewer than two islands"
    }
    lassign $boxes left right
    format %.3f [expr {[lindex $right 0] - [lindex $left 2]}]
}

set spacing [format %.3f [wo::template::rule Act_b]]
set narrow {
    wo::cell::begin probe_1
    wo::template dense7 -sites 4
}
set report_mos {list [dict get $device activ] [llength [dict get $device gate]] [llength [dict get $device sd]]\
    [lmap copy [dict get $device copies] {dict get $copy activ}]}

# Draw rhigh bars through the kit generator, turned along the row
set resistor_frame {
    wo::cell::begin probe_1
    wo::template dense7 -sites 20
}

test magic-rhigh-bars {two rhigh bars of 5 um are stacked at the least poly space, each with a contact at both ends} -body {
    set project_root [project rhigh_bars]
    set lines [session $project_root [list $resistor_frame \
        {set bars [wo::device rhigh -l 5 -m 2 -x 1.0 -y 0.45]; list [dict get $bars body] [dict get $bars left] [dict get $bars right] [dict get $bars poly]} \
        {wo::cell::save_in . probe_1}]]
    all_ok $lines
    lindex $lines 2
} -result {ok {{1.43 0.45 6.43 0.95} {1.43 1.13 6.43 1.63}} {{1.07 0.52 1.23 0.88} {1.07 1.2 1.23 1.56}} {{6.63 0.52 6.79 0.88} {6.63 1.2 6.79 1.56}} {{1.0 0.45 6.86 0.95} {1.0 1.13 6.86 1.63}}}

test magic-rhigh-sides {rhigh poly one step inside its margin from either side is refused, and one at the margin is drawn} -body {
    set project_root [project rhigh_sides]
    set lines [session $project_root [list $resistor_frame \
        {wo::device rhigh -l 5 -x 0.56 -y 0.45} {wo::device rhigh -l 5 -x 3.18 -y 1.81} \
        {llength [dict get [wo::device rhigh -l 5 -x 3.175 -y 1.81] body]} {wo::cell::save_in . probe_1}]]
    lrange $lines 2 4
} -result {{error wo: wo::device rhigh: poly from x = 0.56 to 6.42 um must keep 0.565 um from each side, so that its EXTBlock keeps EXTB.c from a neighbour's pSD} {error wo: wo::device rhigh: poly from x = 3.18 to 9.04 um must keep 0.565 um from each side, so that its EXTBlock keeps EXTB.c from a neighbour's pSD} {ok 1}}

# Place devices without -x
test magic-device-first-nmos {a two-finger NMOS without -x fits a 4-site frame against the left side clearance} -body {
    set project_root [project first_nmos]
    set lines [session $project_root [list $narrow \
        "set device \[wo::device nmos -w 0.5 -l 0.13 -ng 2 -m 1\]; $report_mos" {wo::cell::save_in . probe_1}]]
    all_ok $lines
    list [lindex $lines 2] [islands $project_root]
} -result {{ok {0.105 0.27 1.425 0.77} 2 3 {{0.105 0.27 1.425 0.77}}} {{0.105 0.27 1.425 0.77}}}

test magic-device-copies-narrow {a two-finger PMOS 0.8 um wide with -m 2 draws two copies side by side in a 4-site frame} -body {
    set project_root [project copies_narrow]
    set lines [session $project_root [list $narrow \
        "set device \[wo::device pmos -w 0.8 -l 0.13 -ng 2 -m 2\]; $report_mos" {wo::cell::save_in . probe_1}]]
    set found [islands $project_root]
    list [lindex $lines 2] $found [gap $found]
} -result [list {ok {0.105 1.87 2.955 2.67} 4 6 {{0.105 1.87 1.425 2.67} {1.635 1.87 2.955 2.67}}} \
    {{0.105 1.87 1.425 2.67} {1.635 1.87 2.955 2.67}} $spacing]

test magic-device-copies-wide {the same PMOS with -m 2 in a 7-site frame draws two copies on their own Activ} -body {
    set project_root [project copies_wide]
    set lines [session $project_root [list {wo::cell::begin probe_1; wo::template dense7 -sites 7} \
        "set device \[wo::device pmos -w 0.8 -l 0.13 -ng 2 -m 2\]; $report_mos" {wo::cell::save_in . probe_1}]]
    all_ok $lines
    set found [islands $project_root]
    list [lindex $lines 2] $found [gap $found]
} -result [list {ok {0.105 1.87 2.955 2.67} 4 6 {{0.105 1.87 1.425 2.67} {1.635 1.87 2.955 2.67}}} \
    {{0.105 1.87 1.425 2.67} {1.635 1.87 2.955 2.67}} $spacing]

test magic-device-next-right {a second NMOS lands right of the first at the Activ spacing, and the selection is left empty} -body {
    set project_root [project next_right]
    set lines [session $project_root [list $probe \
        {dict get [wo::device nmos -w 0.5] activ} {dict get [wo::device nmos -w 0.5 -ng 2] activ} \
        {llength [lindex [::magic::what -list] 0]} {wo::cell::save_in . probe_1}]]
    all_ok $lines
    set found [islands $project_root]
    list [lrange $lines 2 4] $found [gap $found]
} -result [list {{ok 0.105 0.27 0.915 0.77} {ok 1.125 0.27 2.445 0.77} {ok 0}} \
    {{0.105 0.27 0.915 0.77} {1.125 0.27 2.445 0.77}} $spacing]

test magic-device-tap-then-stack {a stack lands right of a substrate tap in the NMOS band} -body {
    set project_root [project tap_then_stack]
    set lines [session $project_root [list $probe \
        {dict get [wo::device ptap -w 0.3 -l 0.3 -y 0.3] activ} {dict get [wo::device nstack -w 0.5 -ng 2] activ} \
        {wo::cell::save_in . probe_1}]]
    all_ok $lines
    set found [islands $project_root]
    list [lrange $lines 2 3] $found [gap $found]
} -result [list {{ok 0.105 0.3 0.405 0.6} {ok 0.615 0.27 1.735 0.77}} \
    {{0.105 0.3 0.405 0.6} {0.615 0.27 1.735 0.77}} $spacing]

test magic-device-hand-painted {a PMOS lands right of hand-painted pdiff} -body {
    set project_root [project hand_painted]
    set lines [session $project_root [list $probe \
        {wo::paint pdiff {1.0 1.9 1.3 2.3}} {dict get [wo::device pmos -w 0.5] activ}]]
    all_ok $lines
    lindex $lines 3
} -result {ok 1.51 2.17 2.32 2.67}

test magic-device-copies-too-many {an NMOS with -m 3 whose third copy leaves a 6-site frame stops and draws nothing} -body {
    set project_root [project copies_too_many]
    set lines [session $project_root [list $probe {wo::device nmos -w 0.5 -m 3} {wo::cell::save_in . probe_1}]]
    list [lindex $lines 2] [painted $project_root] [glob -nocomplain -directory [file join $project_root build cells] */*.mag]
} -result {{error wo: wo::device nmos: the Activ of copy 3 of 3 from x = 2.145 to 2.955 um leaves the frame of 6 sites,\
    whose Activ must lie from 0.105 to 2.775 um} {metal1 nwell} {}}

# A recipe that fails leaves no scratch cell and no view behind
test magic-recipe-fails-clean {a recipe whose device does not fit leaves nothing under build/} -body {
    set project_root [project fails_clean yes]
    set lines [session $project_root {{wo::cell toolong_1}}]
    set found {}
    foreach folder {gds mag cells/toolong_1} {
        lappend found {*}[glob -nocomplain -type f -directory [file join $project_root build $folder] *.gds *.mag]
    }
    list [lindex $lines end] $found
} -match glob -result {{error wo: recipe of toolong_1 failed: wo::device pmos: its Activ from x = *} {}}

cleanupTests
