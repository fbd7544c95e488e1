# Measurement blocks of a characterisation deck

# Control text of one delay arc
proc wo::char::delay_block {tag cell arc inputs outputs grid vdd probe} {
    set drive [dict get $cell drive]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set variants [dict get $arc variants]
    set measured [dict get $arc measured]
    set slots [llength [lindex $variants 0 1]]

    # Stimulus text of each variant, with its measured edges
    set bodies {}
    foreach variant $variants {
        lassign $variant start events
        set centres [dict create]
        set ramps [dict create]
        for {set slot 0} {$slot < $slots} {incr slot} {
            dict set centres $slot "first + $slot * window"
            dict set ramps $slot [expr {[dict exists $measured $slot] ? "ramp" : "fast"}]
        }
        lassign [wo::char::stimulus $inputs $outputs $output $vdd $start $events $centres $ramps] lines
        set changes [wo::char::transitions $start $events]
        set edges {}
        dict for {slot output_edge} $measured {
            set change [dict get $changes $slot]
            if {![dict exists $change $related]} {
                wo::fail "$tag: slot $slot measures an edge of $output but does not move $related"
            }
            lappend edges $slot [dict get $change $related] $output_edge
        }
        lappend bodies [list $lines $edges]
    }

    set measure {}
    set fields {}
    set totals {}
    foreach {slot relative_edge output_edge} [lindex $bodies 0 1] {
        lappend measure {*}[wo::char::edge_lines "$tag slew \$slew load \$load" $slot $related $relative_edge \
            $output $output_edge $vdd [expr {$output_edge eq "rise"}]]
        lappend measure "let delay_ps$slot = delay$slot * 1e12" "let slew_ps$slot = slew$slot * 1e12"
        lappend fields "${output_edge}_delay_ps=\$&delay_ps$slot" "${output_edge}_slew_ps=\$&slew_ps$slot" \
            "${output_edge}_energy_fj=\$&energy$slot"
        lappend totals "delay$slot"
    }

    set lines [list "* $tag: [dict get $arc related] to $output"]

    # Pick the slowest variant at the probe point, comparing the totals as
    # printed so that the reader can repeat the pick
    lassign $probe probe_slew probe_load
    if {[llength $variants] > 1} {
        lappend lines "set slew = $probe_slew" "set load = $probe_load" \
            "let ramp = $probe_slew * 1e-9 / 0.6" "let load = $probe_load * 1e-12" \
            {*}[wo::char::window_lines $drive] \
            "set slowest = -1" "set slowest_ps = -1"
        set index 0
        foreach body $bodies {
            lappend lines {*}[lindex $body 0] {*}[wo::char::transient $slots] {*}$measure \
                "let total_ps = ([join $totals { + }]) * 1e12" \
                "set side_ps = \"\$&total_ps\"" \
                "echo \"side $tag $index total_ps=\$side_ps\"" \
                "if \$side_ps gt \$slowest_ps" \
                "set slowest = $index" \
                "set slowest_ps = \$side_ps" \
                "end" \
                "destroy all"
            incr index
        }
        lappend lines "echo \"picked $tag \$slowest\""
    } else {
        lappend lines "set slowest = 0"
    }

    # Table over slews and loads
    lappend lines "foreach slew [dict get $grid delay index_1]" \
        "foreach load [dict get $grid delay index_2]" \
        "let ramp = \$slew * 1e-9 / 0.6" "let load = \$load * 1e-12" \
        {*}[wo::char::window_lines $drive]
    set index 0
    foreach body $bodies {
        if {[llength $bodies] > 1} {
            lappend lines "if \$slowest eq $index" {*}[lindex $body 0] "end"
        } else {
            lappend lines {*}[lindex $body 0]
        }
        incr index
    }
    lappend lines {*}[wo::char::transient $slots] {*}$measure \
        "echo \"point $tag slew=\$slew load=\$load [join $fields]\"" \
        "destroy all" "end" "end"
    return $lines
}

# Control text of one input power entry: energy per input edge, outputs unloaded
proc wo::char::power_block {tag cell power inputs outputs grid vdd} {
    set drive [dict get $cell drive]
    set pin [dict get $power pin]
    lassign [lindex [dict get $power variants] 0] start events
    set measured [dict get $power measured]
    set slots [llength $events]
    set centres [dict create]
    set ramps [dict create]
    for {set slot 0} {$slot < $slots} {incr slot} {
        dict set centres $slot "first + $slot * window"
        dict set ramps $slot [expr {[dict exists $measured $slot] ? "ramp" : "fast"}]
    }
    lassign [wo::char::stimulus $inputs $outputs "" $vdd $start $events $centres $ramps] stimulus
    set changes [wo::char::transitions $start $events]

    set measure {}
    set fields {}
    dict for {slot input_edge} $measured {
        set change [dict get $changes $slot]
        if {![dict exists $change $pin] || [dict get $change $pin] ne $input_edge} {
            wo::fail "$tag: slot $slot must move $pin with a $input_edge"
        }
        lappend measure {*}[wo::char::edge_lines "$tag slew \$slew" $slot $pin $input_edge "" "" $vdd 0]
        lappend fields "${input_edge}_energy_fj=\$&energy$slot"
    }

    # Outputs must stay still from the first measured edge on
    set still [list "let still_from = centre[lindex $measured 0] - ramp / 2" "let ending = stop - window / 100"]
    foreach output $outputs {
        set out [wo::char::node $output]
        lappend still "meas tran high_$out max v($out) from=\$&still_from to=\$&ending" \
            "meas tran low_$out min v($out) from=\$&still_from to=\$&ending" \
            "if high_$out - low_$out gt [expr {0.1 * $vdd}]" \
            "echo \"error: $tag slew \$slew: $output moves from \$&low_$out to \$&high_$out V\"" \
            "quit" "end"
    }
    list "* $tag: power of $pin" \
        "foreach slew [dict get $grid power index_1]" \
        "let ramp = \$slew * 1e-9 / 0.6" "let load = 0" \
        {*}[wo::char::window_lines $drive] \
        {*}$stimulus {*}[wo::char::transient $slots] {*}$still {*}$measure \
        "echo \"point $tag slew=\$slew [join $fields]\"" \
        "destroy all" "end"
}

# Control text of one capacitance entry: charge over swing from the pin's
# source, the largest of its variants
proc wo::char::capacitance_block {tag cell entry inputs outputs grid vdd} {
    set drive [dict get $cell drive]
    set pin [dict get $entry pin]
    set source vin_[wo::char::node $pin]
    set slew [lindex [dict get $grid delay index_1] 1]
    set load [lindex [dict get $grid delay index_2] 0]
    set lines [list "* $tag: capacitance of $pin" \
        "set slew = $slew" "let ramp = $slew * 1e-9 / 0.6" "let load = $load * 1e-12" \
        {*}[wo::char::window_lines $drive]]
    set index 0
    foreach variant [dict get $entry variants] {
        lassign $variant start events
        set slots [llength $events]
        set centres [dict create]
        set ramps [dict create]
        for {set slot 0} {$slot < $slots} {incr slot} {
            dict set centres $slot "first + $slot * window"
            dict set ramps $slot ramp
        }
        lassign [wo::char::stimulus $inputs $outputs "" $vdd $start $events $centres $ramps] stimulus
        set changes [wo::char::transitions $start $events]
        lappend lines {*}$stimulus {*}[wo::char::transient $slots]
        # Measure the last rise and fall of the pin; earlier ones set a state
        set last [dict create]
        dict for {slot change} $changes {
            if {[dict exists $change $pin]} {
                dict set last [dict get $change $pin] $slot
            }
        }
        set fields {}
        dict for {edge slot} $last {
            lappend lines "let from$slot = centre$slot - ramp / 2" \
                "let to$slot = centre$slot + window - ramp / 2" \
                "meas tran charge$slot integ i($source) from=\$&from$slot to=\$&to$slot" \
                "let farad$slot = abs(charge$slot) / $vdd * 1e15"
            lappend fields "${edge}_ff=\$&farad$slot"
        }
        if {![llength $fields]} {
            wo::fail "$tag: variant $index never moves $pin"
        }
        lappend lines "echo \"point $tag $index [join $fields]\"" "destroy all"
        incr index
    }
    return $lines
}

# Control text of one leakage state: static power at the end of a quiet hold,
# from the supply and from every input held high, as the kit counts it. The
# mean supply current alone goes to leakage_sum, which the energies take off.
proc wo::char::leakage_block {tag cell entry inputs outputs grid vdd} {
    variable quiet
    set drive [dict get $cell drive]
    lassign [lindex [dict get $entry variants] 0] start events
    set slots [llength $events]
    set centres [dict create]
    set ramps [dict create]
    for {set slot 0} {$slot < $slots} {incr slot} {
        dict set centres $slot "first + $slot * window"
        dict set ramps $slot fast
    }
    set slew [lindex [dict get $grid delay index_1] 0]
    lassign [wo::char::stimulus $inputs $outputs "" $vdd $start $events $centres $ramps] stimulus level

    # Measure each source over the last tenth of the hold
    set measure [list "meas tran current avg i(vdd) from=\$&settled to=\$&stop"]
    set power [list "current * $vdd"]
    foreach pin $inputs {
        if {[dict get $level $pin]} {
            set node [wo::char::node $pin]
            lappend measure "meas tran current_$node avg i(vin_$node) from=\$&settled to=\$&stop"
            lappend power "current_$node * $vdd"
        }
    }
    list "* $tag: leakage [dict get $entry when]" \
        "let ramp = $slew * 1e-9 / 0.6" "let load = 0" \
        {*}[wo::char::window_lines $drive] \
        {*}$stimulus \
        "let stop = first + $slots * window + $quiet" \
        "let step = window / 20" \
        "let most = $quiet / 20" \
        "tran \$&step \$&stop 0 \$&most" \
        "let runs = \$runs + 1" \
        "set runs = \"\$&runs\"" \
        "let settled = stop - $quiet / 10" \
        {*}$measure \
        "let leakage_pw = -([join $power { + }]) * 1e12" \
        "let leakage_sum = \$leakage_sum - current" \
        "set leakage_sum = \"\$&leakage_sum\"" \
        "echo \"point $tag leakage_pw=\$&leakage_pw\"" \
        "destroy all"
}

# Control text of one constraint edge: bisection of the moving event's offset
# from the fixed one, both bracket ends first. Lines in `after` follow the
# stimulus of each run (a test puts a stub output there).
proc wo::char::constraint_block {tag cell constraint edge inputs outputs grid vdd {after {}}} {
    variable steps
    variable bracket
    variable pushout
    variable band_share
    variable delay_share
    set drive [dict get $cell drive]
    set type [dict get $constraint type]
    set stimulus [dict get $constraint edges $edge]
    set events [dict get $stimulus events]
    lassign [dict get $stimulus output] output target
    set follows [dict get $stimulus follows]
    set pin [dict get $constraint pin]
    set related [dict get $constraint related]
    set slots [llength $events]
    set pulse [expr {$type eq "min_pulse_width"}]
    set sign [expr {[regexp {^(setup|recovery)} $type] ? "-" : "+"}]

    # Slots of the two marked events
    set slot 0
    foreach event $events {
        switch -- [lindex $event end] {
            fixed { set fixed $slot }
            moving { set moving $slot }
        }
        incr slot
    }

    # The moving event takes the constrained pin's ramp and the fixed one the
    # related pin's; a pulse has one pin and one ramp
    set centres [dict create]
    set ramps [dict create]
    for {set slot 0} {$slot < $slots} {incr slot} {
        dict set centres $slot "first + $slot * window"
        dict set ramps $slot fast
    }
    dict set centres $moving "first + $fixed * window $sign offset"
    dict set ramps $moving [expr {$pulse ? "ramp" : "data_ramp"}]
    dict set ramps $fixed ramp
    set marked [lmap event $events {expr {[llength $event] % 2 ? [lrange $event 0 end-1] : $event}}]
    lassign [wo::char::stimulus $inputs $outputs $output $vdd [dict get $stimulus start] $marked \
        $centres $ramps] lines

    set out [wo::char::node $output]
    set level [expr {$target * $vdd}]
    set band [expr {$band_share * $vdd}]
    set half [expr {$delay_share * $vdd}]
    set changes [wo::char::transitions [dict get $stimulus start] $marked]
    set output_edge [expr {$target ? "rise" : "fall"}]

    # Pass rule: the output crosses towards its level by the nominal delay
    # plus the allowance and ends within the band, or for `none` never leaves
    # the band from the first of the two events on
    set judge [list "let ending = stop - window / 100" \
        "meas tran final find v($out) at=\$&ending" \
        "let ends = abs(final - $level) lt $band"]
    if {$follows eq "none"} {
        set extreme [expr {$target ? "min" : "max"}]
        lappend judge "let from_fixed = centre$fixed - ramp / 2" \
            "let from_moving = centre$moving - [dict get $ramps $moving] / 2" \
            "if from_moving lt from_fixed" "let from_fixed = from_moving" "end" \
            "meas tran extreme $extreme v($out) from=\$&from_fixed to=\$&ending" \
            "let passed = ends & (abs(extreme - $level) lt $band)"
    } else {
        set reference [expr {$follows eq "fixed" ? $fixed : $moving}]
        set reference_pin [lindex [lindex $marked $reference] 0]
        set reference_edge [dict get $changes $reference $reference_pin]
        lappend judge "let from_reference = centre$reference - window / 4" \
            "if done eq 1" \
            "if ends" \
            "meas tran nominal trig v([wo::char::node $reference_pin]) val=$half $reference_edge=1 td=\$&from_reference targ v($out) val=$half $output_edge=1 td=\$&from_reference" \
            "set nominal = \"\$&nominal\"" \
            "end" \
            "end" \
            "let deadline = centre$reference + $pushout * \$nominal" \
            "meas tran by_deadline find v($out) at=\$&deadline" \
            [expr {$target ? "let passed = ends & (by_deadline gt $half)" : "let passed = ends & (by_deadline lt $half)"}]
    }

    # Bracket, wider with the ramps
    lassign $bracket low high
    if {$pulse} {
        set index [dict get $grid pulse index_1]
        set lines_before [list "foreach slew $index" "set related = none" \
            "let ramp = \$slew * 1e-9 / 0.6" "let data_ramp = ramp" \
            "let low = 1.02 * ramp" "let high = $high + 2 * ramp"]
        set loop_end [list "end"]
        set point "slew=\$slew"
    } else {
        set lines_before [list "foreach slew [dict get $grid constraint index_1]" \
            "foreach related [dict get $grid constraint index_2]" \
            "let data_ramp = \$slew * 1e-9 / 0.6" "let ramp = \$related * 1e-9 / 0.6" \
            "let low = $low - (data_ramp + ramp) / 4" "let high = $high + (data_ramp + ramp) / 4"]
        set loop_end [list "end" "end"]
        set point "slew=\$slew related=\$related"
    }
    set load [lindex [dict get $grid delay index_2] 0]
    lappend lines_before "let load = $load * 1e-12" \
        {*}[wo::char::window_lines $drive] \
        "let window = window + abs(low) + abs(high)" \
        "let first = first + abs(low) + data_ramp" \
        "set low = \"\$&low\"" "set high = \"\$&high\"" \
        "set nominal = 0" \
        "set start_runs = \$runs" "set floor = 0"

    set body [list \
        "let done = \$runs - \$start_runs" \
        "if done eq 0" "let offset = \$high" \
        "else" "if done eq 1" "let offset = \$low" \
        "else" "let offset = (\$low + \$high) / 2" "end" "end" \
        {*}$lines {*}$after {*}[wo::char::transient $slots] \
        "let done = \$runs - \$start_runs" \
        {*}$judge \
        "if done eq 1" \
        "if passed eq 0" \
        "echo \"error: $tag $point: the bracket end \$high s fails, $output ends at \$&final V\"" \
        "quit" "end" \
        "else" \
        "if done eq 2" \
        "if passed" \
        [expr {$pulse ? "set floor = 1" : "echo \"error: $tag $point: both bracket ends \$low s and \$high s pass\""}] \
        [expr {$pulse ? "set high = \$low" : "quit"}] \
        "end" \
        "else" \
        "if passed" "set high = \"\$&offset\"" "else" "set low = \"\$&offset\"" "end" \
        "end" "end" \
        "destroy all"]

    list "* $tag: $type of $pin against $related, $edge" \
        {*}$lines_before \
        "repeat [expr {$steps + 2}]" \
        "if \$floor eq 0" \
        {*}$body \
        "end" \
        "end" \
        "let value_ps = \$high * 1e12" "let fail_ps = \$low * 1e12" \
        "let nominal_ps = \$nominal * 1e12" \
        "echo \"point $tag $point value_ps=\$&value_ps fail_ps=\$&fail_ps nominal_ps=\$&nominal_ps floor=\$floor\"" \
        {*}$loop_end
}
