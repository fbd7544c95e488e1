# cfgpor_1 release against a hand calculation

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cfgpor]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Release at typ from the device equations. The resistor is its sheet
# resistance over 66 um of bar at the model's 0.42 um width, plus 160 ohm
# at each of its six contacts. Each MOS is a square law, I = k (V - Vt)^2,
# fitted to the kit's mos_tt at |Vgs| = |Vds| = 0.5 and 0.7 V (MP1 with its
# drain at VSS): MD 1.36/1.0 in two fingers k = 221.5 uA/V2, Vt = 0.2538 V;
# MN1 0.42/2.4 k = 29.37 uA/V2, Vt = 0.2268 V; MP1 0.30/4.8 k = 3.003 uA/V2,
# Vt = 0.3234 V. CLR falls where MP1, its gate on VSS, carries the current
# that MN1 mirrors from the diode MD, which the resistor feeds from the
# supply, because the inverters after trip switch with it at DC.
proc resistance {} {
    expr {1360.0 * 66.0 / 0.42 + 6 * 160.0}
}

# Diode voltage at a supply, by fixed-point steps on the resistor's current
proc diode_voltage {supply} {
    set diode 0.3
    for {set turn 0} {$turn < 50} {incr turn} {
        set current [expr {($supply - $diode) / [resistance]}]
        set diode [expr {0.2538 + sqrt($current / 221.5e-6)}]
    }
    return $diode
}

proc hand_release {} {
    set low 0.40
    set high 1.20
    for {set step 0} {$step < 60} {incr step} {
        set supply [expr {($low + $high) / 2.0}]
        set diode [diode_voltage $supply]
        set mirror [expr {29.37e-6 * ($diode - 0.2268) ** 2}]
        set load [expr {$supply > 0.3234 ? 3.003e-6 * ($supply - 0.3234) ** 2 : 0.0}]
        if {$load > $mirror} {
            set high $supply
        } else {
            set low $supply
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Supply sweep bench on the schematic at typ; returns its printed figures.
# Each pair of a map is replaced in the bench's text first.
proc bench_figures {{map {}}} {
    set folder [file join $::work dc]
    file delete -force $folder
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init {"set num_threads=1" "set ng_nomodcheck"}
    foreach path [lsort [glob -directory [file join $models osdi] *.osdi]] {
        lappend init "osdi $path"
    }
    write_text [file join $folder .spiceinit] "[join $init \n]\n"

    set schematic [read_text [file join $::root cells cfgpor_1 cfgpor_1.cdl]]
    regsub -all -line {^M} $schematic X schematic
    set bench [read_text [file join $::root benches cfgpor_dc.sp]]
    foreach {from to} $map {
        if {[string first $from $bench] < 0} {
            error "the bench has no line '$from'"
        }
        set bench [string map [list $from $to] $bench]
    }
    set body [lrange [split $bench \n] 1 end]
    set body [lsearch -all -inline -not -exact $body .end]
    set deck [list "* cfgpor_dc at typ, written by tests/cfgpor.test" \
        ".lib [file join $models models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models models cornerRES.lib] res_typ" .temp\ 25 .param\ vdd=1.2 \
        $schematic {*}$body .end]
    write_text [file join $folder deck.sp] "[join $deck \n]\n"

    set ::env(SPICE_USERINIT_DIR) $folder
    set code [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output]
    unset ::env(SPICE_USERINIT_DIR)
    if {$code} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $output] {
        dict set figures $name $value
    }
    foreach name {release_v idd_ua} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the bench printed no $name"
        }
    }
    return $figures
}

test cfgpor-hand-release {the bench's release at typ lies within 10% of the hand calculation} -body {
    set hand [hand_release]
    set bench [dict get [bench_figures] release_v]
    puts "cfgpor: release at typ, hand [format %.3f $hand] V, bench [format %.3f $bench] V"
    expr {abs($bench - $hand) <= 0.10 * $hand}
} -result 1

# Above the release the diode stays on, so the supply current is the
# resistor's current into MD and the current that MN1 mirrors from it
test cfgpor-hand-current {the bench's current at the full supply lies within 5% of the diode and mirror currents} -body {
    set diode [diode_voltage 1.2]
    set hand [expr {((1.2 - $diode) / [resistance] + 29.37e-6 * ($diode - 0.2268) ** 2) * 1e6}]
    set bench [dict get [bench_figures] idd_ua]
    puts "cfgpor: current at typ, hand [format %.3f $hand] uA, bench [format %.3f $bench] uA"
    expr {abs($bench - $hand) <= 0.05 * $hand}
} -result 1

# The edge swapped: CLR rising as the supply falls, after the release
test cfgpor-hand-edge {the rise of CLR on a falling supply lies outside the 10% band} -body {
    set hand [hand_release]
    set swapped [dict get [bench_figures {
        {.dc Vsup 0 {vdd} 1m} {.dc Vsup {vdd} 0 -1m}
        {when v(clr)=v(half) fall=1 from=$&set_v} {when v(clr)=v(half) rise=1}
    }] release_v]
    puts "cfgpor: CLR rises at [format %.3f $swapped] V on a falling supply"
    expr {abs($swapped - $hand) <= 0.10 * $hand}
} -result 0

test cfgpor-bench-no-figure {a bench that prints no release is refused} -body {
    bench_figures {{meas dc release_v} {meas dc other_v}}
} -returnCodes error -result {the bench printed no release_v}

cleanupTests
