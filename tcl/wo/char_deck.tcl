# Characterisation decks

# Subcircuit ports of an extracted netlist
proc wo::char::ports {path name} {
    if {![file isfile $path]} {
        wo::fail "no extracted netlist $path; run make extract first"
    }
    set text [wo::read_file $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        wo::fail "$path holds no subcircuit $name"
    }
    return $ports
}

# Transients that a deck of this cell runs at most
proc wo::char::count {cell grid} {
    set slews [llength [dict get $grid delay index_1]]
    set loads [llength [dict get $grid delay index_2]]
    set powers [llength [dict get $grid power index_1]]

    set total 0
    foreach arc [dict get $cell arcs] {
        set variants [llength [dict get $arc variants]]
        incr total [expr {$slews * $loads + ($variants > 1 ? $variants : 0)}]
    }
    foreach constraint [dict get $cell constraints] {
        dict for {edge stimulus} [dict get $constraint edges] {
            incr total [wo::char::constraint_budget $constraint $edge $grid]
        }
    }
    foreach capacitance [dict get $cell capacitances] {
        incr total [llength [dict get $capacitance variants]]
    }
    incr total [expr {[llength [dict get $cell powers]] * $powers}]
    incr total [llength [dict get $cell leakages]]
    return $total
}

# Hold a deck's transient count under the ceiling
proc wo::char::within_ceiling {name count {limit ""}} {
    variable ceiling
    if {$limit eq ""} {
        set limit $ceiling
    }
    if {$count > $limit} {
        wo::fail "the deck of $name runs $count transients, over the ceiling of $limit"
    }
    return $count
}

# Node of a pin in the deck
proc wo::char::node {pin} {
    switch -- $pin {
        VSS { return 0 }
        default { return [string tolower $pin] }
    }
}

# Netlist part of a deck
proc wo::char::netlist {name corner netlist inputs outputs} {
    set values [wo::char::corner $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set vdd [dict get $values vdd]
    set lines [list "* $name characterisation at $corner, written by wo::char" \
        ".lib [file join $models cornerMOSlv.lib] [dict get $values process]" \
        ".lib [file join $models cornerRES.lib] [dict get $values resistor]" \
        ".temp [dict get $values temp]" \
        ".include $netlist" \
        ".option $wo::char::options" \
        "Vdd vdd 0 $vdd"]
    foreach pin $inputs {
        lappend lines "Vin_[wo::char::node $pin] [wo::char::node $pin] 0 PWL(0 0 1 0)"
    }
    # Each load hangs under a zero-volt source, which meters its charge
    foreach pin $outputs {
        set node [wo::char::node $pin]
        lappend lines "Vmeter_$node $node load_$node 0" "Cload_$node load_$node 0 1e-15"
    }
    set ports [wo::char::ports $netlist $name]
    lappend lines "X1 [join [lmap port $ports {wo::char::node $port}]] $name"
    return [join $lines \n]
}

# Control text for one stimulus: ramps, window, PWL sources and loads. The
# caller has set the vectors ramp (measured ramp), fast (other ramps),
# window and load; `centres` maps a slot to an expression for its centre, and
# `ramps` maps a slot to the ramp vector of its pins.
proc wo::char::stimulus {inputs outputs loaded vdd start events centres ramps} {
    set lines {}
    set level [dict create]
    foreach pin $inputs {
        dict set level $pin 0
    }
    foreach {pin value} $start {
        if {$pin ni $inputs} {
            wo::fail "start level of $pin, which is not an input"
        }
        dict set level $pin $value
    }
    set points [dict create]
    foreach pin $inputs {
        dict set points $pin [list 0 [expr {[dict get $level $pin] * $vdd}]]
    }
    set slot 0
    foreach event $events {
        set pairs [expr {[llength $event] % 2 ? [lrange $event 0 end-1] : $event}]
        lappend lines "let centre$slot = [dict get $centres $slot]"
        set ramp [dict get $ramps $slot]
        foreach {pin value} $pairs {
            if {$pin ni $inputs} {
                wo::fail "event '$event' changes $pin, which is not an input"
            }
            set node [wo::char::node $pin]
            lappend lines "let begin_${node}_$slot = centre$slot - $ramp / 2" \
                "let end_${node}_$slot = centre$slot + $ramp / 2"
            dict lappend points $pin "\$&begin_${node}_$slot" [expr {[dict get $level $pin] * $vdd}] \
                "\$&end_${node}_$slot" [expr {$value * $vdd}]
            dict set level $pin $value
        }
        incr slot
    }
    foreach pin $inputs {
        lappend lines "alter @vin_[wo::char::node $pin]\[pwl\] = \[ [join [dict get $points $pin] { }] \]"
    }
    foreach pin $outputs {
        set value [expr {$pin eq $loaded ? "\$&load" : 0}]
        lappend lines "alter @cload_[wo::char::node $pin]\[capacitance\] = $value"
    }
    return [list $lines $level]
}

# Control lines that time a transient of `slots` windows and run it
proc wo::char::transient {slots} {
    list "let stop = first + $slots * window" \
        "let step = window / 200" \
        "let most = window / 20" \
        "tran \$&step \$&stop 0 \$&most" \
        "let runs = \$runs + 1" \
        "set runs = \"\$&runs\""
}

# Window of one slot, and the first slot's centre
proc wo::char::window_lines {drive} {
    list "let window = 1.5 * ramp + 0.4e-9 + 5 * $drive * (load + 5e-15)" \
        "let first = ramp + 0.1e-9"
}

# Measure lines for one measured edge of a delay or power stimulus
proc wo::char::edge_lines {tag slot related relative_edge output output_edge vdd load_charged} {
    variable delay_share
    variable slew_low
    variable slew_high
    variable settle_share
    set half [expr {$delay_share * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    set in [wo::char::node $related]
    set out [wo::char::node $output]
    set lines [list "let from$slot = centre$slot - ramp / 2" \
        "let to$slot = centre$slot + window - ramp / 2"]
    if {$output ne ""} {
        set target [expr {$output_edge eq "rise" ? $vdd : 0}]
        lappend lines \
            "meas tran settled$slot find v($out) at=\$&to$slot" \
            "if abs(settled$slot - $target) gt [expr {$settle_share * $vdd}]" \
            "echo \"error: $tag: $output ends at \$&settled$slot V after its $output_edge from $related\"" \
            "quit" \
            "end" \
            "meas tran delay$slot trig v($in) val=$half $relative_edge=1 td=\$&from$slot targ v($out) val=$half $output_edge=1 td=\$&from$slot"
        if {$output_edge eq "rise"} {
            lappend lines "meas tran slew$slot trig v($out) val=$low rise=1 td=\$&from$slot targ v($out) val=$high rise=1 td=\$&from$slot"
        } else {
            lappend lines "meas tran slew$slot trig v($out) val=$high fall=1 td=\$&from$slot targ v($out) val=$low fall=1 td=\$&from$slot"
        }
    }
    # Internal energy: the supply's charge less leakage and, on a rise, less
    # the load's own charge from its meter. Leakage is the mean of the cell's
    # leakage states, run first, because a supply current sampled at a window's
    # end can carry a tail that, times the window, swamps the energy.
    lappend lines "meas tran charge$slot integ i(vdd) from=\$&from$slot to=\$&to$slot"
    set stored 0
    if {$load_charged} {
        lappend lines "meas tran stored$slot integ i(vmeter_$out) from=\$&from$slot to=\$&to$slot"
        set stored stored$slot
    }
    lappend lines "let energy$slot = (-charge$slot - \$leakage_current * (to$slot - from$slot) - $stored) * $vdd * 1e15"
    return $lines
}

# Whole deck of one cell at one corner, with what each tag measures
proc wo::char::deck {name corner netlist grid} {
    set cell [wo::char::spec $name]
    set values [wo::char::corner $corner]
    set vdd [dict get $values vdd]
    set outputs [dict keys [dict get $cell outputs]]
    set ports [wo::char::ports $netlist $name]
    set inputs [lmap port $ports {expr {$port in $outputs || $port in {VDD VSS} ? [continue] : $port}}]
    foreach output $outputs {
        if {$output ni $ports} {
            wo::fail "output $output of $name is not a port of $netlist"
        }
    }
    wo::char::check_legal $cell $inputs
    set slews [dict get $grid delay index_1]
    set loads [dict get $grid delay index_2]
    # Side states differ most where the input is slowest and the load least
    set probe [list [lindex $slews end] [lindex $loads 0]]
    set fast [lindex $slews 0]

    set control [list ".control" "set num_threads = 1" "set runs = 0" \
        "let fast = $fast * 1e-9 / 0.6" "set leakage_sum = 0"]
    set tags [dict create]

    # Leakage first, whose mean the energies take off
    set leakages [dict get $cell leakages]
    if {![llength $leakages]} {
        wo::fail "$name has no leakage state"
    }
    set index 0
    foreach entry $leakages {
        set tag l$index
        dict set tags $tag [list leakage $entry]
        lappend control {*}[wo::char::leakage_block $tag $cell $entry $inputs $outputs $grid $vdd]
        incr index
    }
    lappend control "let leakage_current = \$leakage_sum / $index" \
        "set leakage_current = \"\$&leakage_current\""

    # Delay arcs, input capacitances and input energies, a tag for each entry
    set extra [dict create delay [list $probe] capacitance {} power {}]
    foreach {kind key letter} {delay arcs d capacitance capacitances k power powers p} {
        set index 0
        foreach entry [dict get $cell $key] {
            set tag $letter$index
            dict set tags $tag [list $kind $entry]
            lappend control {*}[wo::char::${kind}_block $tag $cell $entry $inputs $outputs $grid $vdd \
                {*}[dict get $extra $kind]]
            incr index
        }
    }

    # Constraints, a tag for each edge
    set index 0
    foreach constraint [dict get $cell constraints] {
        dict for {edge stimulus} [dict get $constraint edges] {
            set tag c$index$edge
            dict set tags $tag [list constraint $constraint $edge]
            lappend control {*}[wo::char::constraint_block $tag $cell $constraint $edge $inputs $outputs $grid $vdd]
        }
        incr index
    }
    lappend control "echo \"transients \$runs\"" ".endc" ".end"

    set text [wo::char::netlist $name $corner $netlist $inputs $outputs]
    append text \n [join $control \n] \n
    list $text $tags $cell
}
