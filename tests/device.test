# wo::device argument checks

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require wo

# Point the calls at an empty root
set saved_root $wo::root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wo-device-[pid]]
file delete -force $scratch
file mkdir $scratch

# Fail when anything was written under build/, and clear it for the next test
proc nothing_written {root} {
    set found {}
    set folders [list [file join $root build]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend found {*}[glob -nocomplain -type f -directory $folder *]
        lappend folders {*}[glob -nocomplain -type d -directory $folder *]
    }
    file delete -force [file join $root build]
    if {[llength $found]} {
        error "wrote [join $found {, }]"
    }
}

set enter {set wo::root $scratch}
set leave {set wo::root $saved_root; nothing_written $scratch}
set gate_min [wo::template::rule Gat_a]

# Check kind and options
test device-kind-unknown {a made-up kind is refused} -setup $enter -cleanup $leave -body {
    wo::device nokit -w 0.5
} -returnCodes error -match glob -result "wo: unknown device 'nokit' (known: *"

test device-option-unknown {an unknown option is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -width 0.5
} -returnCodes error -match glob -result "wo: *unknown option '-width'*"

test device-option-odd {an odd number of option words is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.5 -l
} -returnCodes error -match glob -result "wo: *options come in pairs*"

# Check width and length
test device-w-missing {a device without -w is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -l 0.13
} -returnCodes error -match glob -result "wo: *nmos needs -w*"

test device-w-negative {a negative -w is refused} -setup $enter -cleanup $leave -body {
    wo::device pmos -w -0.5
} -returnCodes error -match glob -result "wo: *-w must be at least 0.15, not -0.5*"

test device-w-grid {a -w off the grid is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.503
} -returnCodes error -match glob -result "wo: *-w 0.503 is off the 0.005 um grid*"

test device-w-word {a -w that is not a number is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w wide
} -returnCodes error -match glob -result "wo: *-w must be a number, not 'wide'*"

test device-l-grid {a -l off the grid is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.5 -l 0.132
} -returnCodes error -match glob -result "wo: *-l 0.132 is off the 0.005 um grid*"

test device-l-short {a -l one step below the kit's Gat.a is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.5 -l [format %.3f [expr {$gate_min - 0.005}]]
} -returnCodes error -match glob -result "wo: *-l must be at least $gate_min, not [format %.3f [expr {$gate_min - 0.005}]]*"

# Check fingers and multiplier
test device-ng-zero {-ng 0 is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.5 -ng 0
} -returnCodes error -match glob -result "wo: *-ng must be a whole number of at least 1, not '0'*"

test device-m-zero {-m 0 is refused} -setup $enter -cleanup $leave -body {
    wo::device pmos -w 0.5 -m 0
} -returnCodes error -match glob -result "wo: *-m must be a whole number of at least 1, not '0'*"

test device-m-zero-nmos {-m 0 is refused for an NMOS} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.5 -m 0
} -returnCodes error -result "wo: wo::device nmos -m must be a whole number of at least 1, not '0'"

foreach kind {nmos pmos} {
    test device-m-fraction-$kind "-m 1.5 is refused for $kind" -setup $enter -cleanup $leave -body {
        wo::device $kind -w 0.5 -m 1.5
    } -returnCodes error -result "wo: wo::device $kind -m must be a whole number of at least 1, not '1.5'"
}

foreach kind {nstack pstack ptap ntap} {
    test device-m-$kind "-m 2 is refused for $kind" -setup $enter -cleanup $leave -body {
        wo::device $kind -w 0.5 -l 0.3 -m 2
    } -returnCodes error -match glob -result "wo: *$kind draws one row, so -m must be 1*"
}

foreach kind {ptap ntap} {
    test device-ng-$kind "-ng 2 is refused for $kind" -setup $enter -cleanup $leave -body {
        wo::device $kind -w 0.5 -l 0.3 -ng 2
    } -returnCodes error -match glob -result "wo: *$kind has one contact area, so -ng must be 1*"
}

# Run valid calls up to Magic
foreach {kind words} {
    nmos {-w 0.5}
    pmos {-w 1.0 -l 0.15 -ng 2 -m 2 -x 0.24}
    nstack {-w 0.5 -ng 3}
    pstack {-w 0.74 -ng 2 -y 1.79}
    ptap {-w 0.59 -l 0.33 -x 0.185 -y 0.185}
    ntap {-w 0.48 -l 0.48 -x 0.24 -y 2.35}
} {
    test device-valid-$kind "a valid $kind stops only for Magic" -setup $enter -cleanup $leave -body {
        wo::device $kind {*}$words
    } -returnCodes error -result "wo: wo::device $kind draws in Magic, which is not running"
}

# Leave out -l on a tap
test device-tap-default-l {a tap has no default length, so -l must be given} -setup $enter -cleanup $leave -body {
    wo::device ptap -w 0.59 -x 0.185 -y 0.185
} -returnCodes error -result "wo: wo::device ptap needs -l"

# Check the resistor's arguments
test device-rhigh-valid {a valid rhigh stops only for Magic} -setup $enter -cleanup $leave -body {
    wo::device rhigh -l 25.2 -m 3 -x 6.75 -y 0.45
} -returnCodes error -result "wo: wo::device rhigh draws in Magic, which is not running"

test device-rhigh-narrow {an rhigh one step under Rhi.a is refused} -setup $enter -cleanup $leave -body {
    wo::device rhigh -w 0.495 -l 5 -x 1 -y 0.45
} -returnCodes error -match glob -result "wo: wo::device rhigh -w must be at least 0.5*"

test device-rhigh-short {an rhigh body one step under 0.5 um is refused} -setup $enter -cleanup $leave -body {
    wo::device rhigh -l 0.495 -x 1 -y 0.45
} -returnCodes error -match glob -result "wo: wo::device rhigh -l must be at least 0.5*"

test device-rhigh-length {an rhigh without -l is refused} -setup $enter -cleanup $leave -body {
    wo::device rhigh -x 1 -y 0.45
} -returnCodes error -result "wo: wo::device rhigh needs -l"

test device-rhigh-fingers {an rhigh with -ng 2 is refused} -setup $enter -cleanup $leave -body {
    wo::device rhigh -l 5 -ng 2 -x 1 -y 0.45
} -returnCodes error -match glob -result "wo: wo::device rhigh draws straight bars, so -ng must be 1*"

test device-rhigh-sd {an rhigh with -sd is refused} -setup $enter -cleanup $leave -body {
    wo::device rhigh -l 5 -sd 0.3 -x 1 -y 0.45
} -returnCodes error -result "wo: wo::device rhigh takes no -sd"

test device-rhigh-place {an rhigh without -x or -y is refused} -setup $enter -cleanup $leave -body {
    list [catch {wo::device rhigh -l 5 -y 0.45} first] $first [catch {wo::device rhigh -l 5 -x 1} second] $second
} -result {1 {wo: wo::device rhigh needs -x} 1 {wo: wo::device rhigh needs -y}}

# Check contact spacing and stack pitch
set contact_min [expr {$gate_min / 2.0 + [wo::template::rule Cnt_f] + [wo::template::rule Cnt_a] / 2.0}]
set pitch_min [expr {$gate_min + [wo::template::rule Gat_b]}]

test device-sd-short {an -sd one step inside Cnt.f of the gate is refused} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.42 -sd [format %.3f [expr {$contact_min - 0.005}]]
} -returnCodes error -match glob -result "wo: wo::device nmos -sd must be at least *"

test device-sd-least {an -sd exactly at Cnt.f of the gate gets past the argument checks} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.42 -sd [format %.3f $contact_min]
} -returnCodes error -result "wo: wo::device nmos draws in Magic, which is not running"

test device-sd-grid {an -sd off the grid is refused} -setup $enter -cleanup $leave -body {
    wo::device pmos -w 0.52 -sd 0.3412
} -returnCodes error -match glob -result "wo: wo::device pmos -sd 0.3412 is off the 0.005 um grid"

test device-sd-pair-mos {a left and right -sd pair is refused for the kit generator} -setup $enter -cleanup $leave -body {
    wo::device nmos -w 0.42 -sd {0.34 0.255}
} -returnCodes error -result "wo: wo::device nmos -sd takes one value, not '0.34 0.255'"

test device-sd-three {three -sd values are refused for a stack} -setup $enter -cleanup $leave -body {
    wo::device nstack -w 0.42 -ng 2 -sd {0.34 0.255 0.3}
} -returnCodes error -result "wo: wo::device nstack -sd takes one value or a left and right pair, not '0.34 0.255 0.3'"

test device-pitch-mos {-pitch is refused for the kit generator} -setup $enter -cleanup $leave -body {
    wo::device pmos -w 0.52 -ng 2 -pitch 0.51
} -returnCodes error -result "wo: wo::device pmos takes no -pitch"

test device-pitch-count {a stack needs one pitch or one per gap} -setup $enter -cleanup $leave -body {
    wo::device pstack -w 0.52 -ng 3 -pitch {0.51 0.51 0.51}
} -returnCodes error -result "wo: wo::device pstack -pitch needs one value or 2, not '0.51 0.51 0.51'"

test device-pitch-short {a stack pitch one step under Gat.b between gates is refused} -setup $enter -cleanup $leave -body {
    wo::device nstack -w 0.42 -ng 2 -pitch [format %.3f [expr {$pitch_min - 0.005}]]
} -returnCodes error -match glob -result "wo: wo::device nstack -pitch must be at least *"

test device-pitch-pair {a stack with one pitch per gap gets past the argument checks} -setup $enter -cleanup $leave -body {
    wo::device pstack -w 0.52 -ng 3 -pitch {0.595 0.51} -sd {0.34 0.255}
} -returnCodes error -result "wo: wo::device pstack draws in Magic, which is not running"

# Hold Activ to its band of the template and to the frame
wo::template dense7
set values [wo::template::values dense7]
set clearance [dict get $values side_clearance]
set frame_enter {
    set wo::root $scratch
    set wo::template::current $values
    set wo::cell::frame [dict create template dense7 width 1.92 height 2.94 sites 4]
}
set frame_leave {
    set wo::root $saved_root
    set wo::template::current ""
    set wo::cell::frame ""
    nothing_written $scratch
}

foreach {kind low high} {nmos 0.27 0.95 nstack 0.27 0.95 pmos 1.57 2.67 pstack 1.57 2.67 ptap 0 1.26 ntap 1.26 2.94} {
    test device-fit-$kind-inside "$kind Activ on both edges of its band fits" \
        -setup $frame_enter -cleanup $frame_leave -body {
        wo::device::fit $kind [list 0.3 $low 1.0 $high]
    } -result [list 0.3 $low 1.0 $high]

    test device-fit-$kind-below "$kind Activ one step below its band is refused" \
        -setup $frame_enter -cleanup $frame_leave -body {
        wo::device::fit $kind [list 0.3 [format %.3f [expr {$low - 0.005}]] 1.0 $high]
    } -returnCodes error -match glob -result "wo: wo::device $kind: its Activ from y = * um leaves the *, from $low to $high um"

    test device-fit-$kind-above "$kind Activ one step above its band is refused" \
        -setup $frame_enter -cleanup $frame_leave -body {
        wo::device::fit $kind [list 0.3 $low 1.0 [format %.3f [expr {$high + 0.005}]]]
    } -returnCodes error -match glob -result "wo: wo::device $kind: its Activ from y = * um leaves the *, from $low to $high um"
}

test device-fit-sides {Activ at the side clearance of both sides of a 4-site frame fits} \
    -setup $frame_enter -cleanup $frame_leave -body {
    wo::device::fit nmos [list $clearance 0.27 [expr {1.92 - $clearance}] 0.87]
} -result [list $clearance 0.27 [expr {1.92 - $clearance}] 0.87]

test device-fit-left {Activ one step past the left side clearance is refused} \
    -setup $frame_enter -cleanup $frame_leave -body {
    wo::device::fit nmos [list [expr {$clearance - 0.005}] 0.27 1.0 0.87]
} -returnCodes error -result "wo: wo::device nmos: its Activ from x = [expr {$clearance - 0.005}] to 1.0 um\
    leaves the frame of 4 sites, whose Activ must lie from $clearance to [expr {1.92 - $clearance}] um"

test device-fit-right {Activ one step past the right side clearance is refused} \
    -setup $frame_enter -cleanup $frame_leave -body {
    wo::device::fit pmos [list 0.3 1.79 [expr {1.92 - $clearance + 0.005}] 2.67]
} -returnCodes error -match glob -result "wo: wo::device pmos: its Activ from x = 0.3 to * um leaves the frame of 4 sites*"

test device-fit-no-frame {a device with a template but no frame is refused} -setup {
    set wo::root $scratch
    set wo::template::current $values
    set wo::cell::frame ""
} -cleanup $frame_leave -body {
    wo::device::fit nmos {0.3 0.27 1.0 0.87}
} -returnCodes error -result "wo: wo::device nmos draws in a cell frame; start with wo::template NAME -sites N"

set wo::root $saved_root
file delete -force $scratch
cleanupTests
