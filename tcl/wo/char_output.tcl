# Reader of characterisation output

# Points that each tag must report once, as a dict of tag -> list of keys
proc wo::char::expected {tags grid} {
    set result [dict create]
    dict for {tag entry} $tags {
        set keys {}
        switch -- [lindex $entry 0] {
            delay {
                foreach slew [dict get $grid delay index_1] {
                    foreach load [dict get $grid delay index_2] {
                        lappend keys "slew=$slew load=$load"
                    }
                }
            }
            constraint {
                lassign $entry - constraint
                if {[dict get $constraint type] eq "min_pulse_width"} {
                    set keys [lmap slew [dict get $grid pulse index_1] {string cat slew= $slew}]
                } else {
                    foreach slew [dict get $grid constraint index_1] {
                        foreach related [dict get $grid constraint index_2] {
                            lappend keys "slew=$slew related=$related"
                        }
                    }
                }
            }
            capacitance {
                set keys {}
                for {set index 0} {$index < [llength [dict get [lindex $entry 1] variants]]} {incr index} {
                    lappend keys $index
                }
            }
            power {
                set keys [lmap slew [dict get $grid power index_1] {string cat slew= $slew}]
            }
            leakage {
                set keys {{}}
            }
        }
        dict set result $tag $keys
    }
    return $result
}

# Unit of a result field from its name, with the magnitudes that a value in
# that unit may take; a value outside them has lost or gained a prefix
proc wo::char::unit {field} {
    switch -glob -- $field {
        *_ps { return {ps 1e-3 1e6} }
        *_fj { return {fJ 1e-6 1e5} }
        *_ff { return {fF 1e-3 1e4} }
        *_pw { return {pW 1e-4 1e9} }
        floor { return {flag 0 1} }
        default { return {} }
    }
}

# Fields that each kind of point carries
proc wo::char::fields {entry} {
    switch -- [lindex $entry 0] {
        delay {
            set arc [lindex $entry 1]
            return [concat {*}[lmap {slot edge} [dict get $arc measured] {
                list ${edge}_delay_ps ${edge}_slew_ps ${edge}_energy_fj
            }]]
        }
        constraint { return {value_ps fail_ps nominal_ps floor} }
        capacitance {
            set variant [lindex [dict get [lindex $entry 1] variants] 0]
            set pin [dict get [lindex $entry 1] pin]
            set result {}
            dict for {slot change} [wo::char::transitions {*}$variant] {
                if {[dict exists $change $pin]} {
                    lappend result [dict get $change $pin]_ff
                }
            }
            return [lsort -unique $result]
        }
        power {
            return [lmap {slot edge} [dict get [lindex $entry 1] measured] {string cat $edge _energy_fj}]
        }
        leakage { return leakage_pw }
    }
}

# Number of a field, refusing garbled text and values of the wrong magnitude
proc wo::char::number {field text line} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        wo::fail "garbled $field '$text' in result line: $line"
    }
    set value [expr {double($text)}]
    lassign [wo::char::unit $field] unit least most
    if {$unit eq "flag"} {
        if {$value != 0 && $value != 1} {
            wo::fail "$field must be 0 or 1 in result line: $line"
        }
    } elseif {$unit ne "" && $value != 0 && (abs($value) < $least || abs($value) > $most)} {
        wo::fail "$field $text is not a value in $unit (a wrong unit prefix?) in result line: $line"
    }
    return $value
}

# An ngspice line that voids the run: an error, a failed measure or an
# error line of the deck
proc wo::char::alarm {line} {
    regexp -nocase {^error|\merror\M|failed|aborted|too small|no such vector|not found|^warning: .*meas} [string trim $line]
}

# Index of the largest total, the first one on a tie
proc wo::char::slowest {totals} {
    if {![llength $totals]} {
        wo::fail "no side state to pick from"
    }
    set best 0
    set index 0
    foreach total $totals {
        if {![string is double -strict $total]} {
            wo::fail "garbled side total '$total'"
        }
        if {$total > [lindex $totals $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Side states of a delay tag, 0 for any other tag
proc wo::char::variant_count {tags tag} {
    if {![dict exists $tags $tag] || [lindex [dict get $tags $tag] 0] ne "delay"} {
        return 0
    }
    llength [dict get [lindex [dict get $tags $tag] 1] variants]
}

# Read the output of a deck into a dict of tag -> key -> field -> value.
# Every expected point must come exactly once and nothing else may; an
# ngspice error, a failed measure and an error line of the deck stop it.
proc wo::char::results {output tags grid} {
    set expected [wo::char::expected $tags $grid]
    set results [dict create]
    set sides [dict create]
    set picked [dict create]
    set transients ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[wo::char::alarm $line]} {
            wo::fail "ngspice: $line"
        }
        if {[regexp {^point (\S+) ?(.*)$} $line -> tag rest]} {
            if {![dict exists $expected $tag]} {
                wo::fail "surplus result line for an unknown tag: $line"
            }
            set entry [dict get $tags $tag]
            set words [split [string trim $rest]]
            set key {}
            set values [dict create]
            foreach word $words {
                if {$word eq ""} {
                    continue
                }
                if {[regexp {^(slew|load|related)=(.*)$} $word -> name value]} {
                    lappend key $word
                } elseif {[regexp {^([a-z_]+)=(.*)$} $word -> name value]} {
                    if {$name ni [wo::char::fields $entry]} {
                        wo::fail "surplus field $name in result line: $line"
                    }
                    if {[dict exists $values $name]} {
                        wo::fail "field $name twice in result line: $line"
                    }
                    dict set values $name [wo::char::number $name $value $line]
                } elseif {[lindex $entry 0] eq "capacitance" && [string is integer -strict $word] && $key eq ""} {
                    lappend key $word
                } else {
                    wo::fail "garbled result line: $line"
                }
            }
            set key [join $key]
            if {$key ni [dict get $expected $tag]} {
                wo::fail "surplus result line at a point off the grid: $line"
            }
            if {[dict exists $results $tag $key]} {
                wo::fail "surplus result line, a second one for this point: $line"
            }
            foreach name [wo::char::fields $entry] {
                if {![dict exists $values $name]} {
                    wo::fail "field $name missing from result line: $line"
                }
            }
            dict set results $tag $key $values
        } elseif {[regexp {^side (\S+) (\d+) total_ps=(\S+)$} $line -> tag index total]} {
            set variants [wo::char::variant_count $tags $tag]
            if {$index >= $variants} {
                wo::fail "surplus side line, for no side state of a delay arc: $line"
            }
            if {[dict exists $sides $tag $index]} {
                wo::fail "surplus side line, a second one for this state: $line"
            }
            dict set sides $tag $index [wo::char::number total_ps $total $line]
        } elseif {[regexp {^picked (\S+) (-?\d+)$} $line -> tag index]} {
            if {[wo::char::variant_count $tags $tag] < 2} {
                wo::fail "surplus picked line, for no arc with side states: $line"
            }
            if {[dict exists $picked $tag]} {
                wo::fail "surplus picked line, a second one for this arc: $line"
            }
            dict set picked $tag $index
        } elseif {[regexp {^transients (\d+)$} $line -> count]} {
            if {$transients ne ""} {
                wo::fail "surplus transients line: $line"
            }
            set transients $count
        } elseif {[regexp {^(point|side|picked|transients)\M} $line]} {
            wo::fail "garbled result line: $line"
        }
    }

    # Every point of every tag
    dict for {tag keys} $expected {
        foreach key $keys {
            if {![dict exists $results $tag $key]} {
                set where [expr {$key eq "" ? "" : " at $key"}]
                wo::fail "missing result line for $tag$where"
            }
        }
    }

    # The deck's pick of each side state against the totals it printed
    dict for {tag entry} $tags {
        if {[lindex $entry 0] ne "delay" || [llength [dict get [lindex $entry 1] variants]] < 2} {
            continue
        }
        set count [llength [dict get [lindex $entry 1] variants]]
        set totals {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $sides $tag $index]} {
                wo::fail "missing side line for $tag state $index"
            }
            lappend totals [dict get $sides $tag $index]
        }
        if {![dict exists $picked $tag]} {
            wo::fail "missing picked line for $tag"
        }
        set slowest [wo::char::slowest $totals]
        if {[dict get $picked $tag] != $slowest} {
            wo::fail "$tag: the deck picked state [dict get $picked $tag], but the slowest is $slowest ($totals)"
        }
        dict set results $tag picked $slowest
    }
    if {$transients eq ""} {
        wo::fail "the deck did not report its transient count"
    }
    dict set results transients $transients
    return $results
}
