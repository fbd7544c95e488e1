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

# Control text of one constraint edge: a search of the moving event's offset
# from the fixed one, down to the resolution. Lines in `after` follow the
# stimulus of each run (a test puts a stub output there).
proc wo::char::constraint_block {tag cell constraint edge inputs outputs grid vdd {after {}}} {
    variable bracket
    variable pushout
    variable band_share
    variable delay_share
    variable resolution
    variable seed_margin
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

    # Table axes: rows over the constrained slew, columns over the related
    # one. The nominal delay belongs to the slew of the edge that the output
    # follows, so it is measured once for each row or each column. Each
    # vector holds one element more than it needs, because ngspice can't
    # index a vector of one.
    if {$pulse} {
        set rows [dict get $grid pulse index_1]
        set columns {none}
        set point "slew=\$slew"
    } else {
        set rows [dict get $grid constraint index_1]
        set columns [dict get $grid constraint index_2]
        set point "slew=\$slew related=\$related"
    }
    set groups [expr {$follows eq "fixed" && !$pulse ? [llength $columns] : [llength $rows]}]
    set group [expr {$follows eq "fixed" && !$pulse ? "column" : "row"}]

    # Pass rule: the output crosses towards its level by the nominal delay
    # plus the allowance and ends within the band, or for `none` never leaves
    # the band from the first of the two events on. Beside the verdict each
    # run gives a score, zero at the threshold and positive on the passing
    # side, that places the next offset.
    set judge [list "let ending = stop - window / 100" \
        "meas tran final find v($out) at=\$&ending" \
        "let ends = abs(final - $level) lt $band"]
    if {$follows eq "none"} {
        set extreme [expr {$target ? "min" : "max"}]
        lappend judge "let from_fixed = centre$fixed - ramp / 2" \
            "let from_moving = centre$moving - [dict get $ramps $moving] / 2" \
            "if from_moving lt from_fixed" "let from_fixed = from_moving" "end" \
            "meas tran extreme $extreme v($out) from=\$&from_fixed to=\$&ending" \
            "let excursion = abs(extreme - $level)" \
            "let passed = ends & (excursion lt $band)" \
            "if excursion lt 1e-4" "let excursion = 1e-4" "end" \
            "let score = ln($band / excursion)" \
            "let scored = ends"
    } else {
        set reference [expr {$follows eq "fixed" ? $fixed : $moving}]
        set reference_pin [lindex [lindex $marked $reference] 0]
        set reference_edge [dict get $changes $reference $reference_pin]
        set progress [expr {$target ? "by_deadline" : "$vdd - by_deadline"}]
        lappend judge "let from_reference = centre$reference - window / 4" \
            "if nominal_run" \
            "if ends" \
            "meas tran nominal trig v([wo::char::node $reference_pin]) val=$half $reference_edge=1 td=\$&from_reference targ v($out) val=$half $output_edge=1 td=\$&from_reference" \
            "let nominal_${tag}\[group\] = nominal" \
            "end" \
            "end" \
            "let nominal = nominal_${tag}\[group\]" \
            "let deadline = centre$reference + $pushout * nominal" \
            "meas tran by_deadline find v($out) at=\$&deadline" \
            [expr {$target ? "let passed = ends & (by_deadline gt $half)" : "let passed = ends & (by_deadline lt $half)"}] \
            "let progress = $progress" \
            "if nominal_run" "let reach_${tag}\[group\] = progress" "end" \
            "let reach = reach_${tag}\[group\]" \
            "let scored = ends & (reach gt $half + 1e-3)" \
            "if progress lt 1e-3" "let progress = 1e-3" "end" \
            "if progress gt reach - 1e-3" "let progress = reach - 1e-3" "end" \
            "if scored" \
            "let score = ln(progress / (reach - progress)) - ln($half / (reach - $half))" \
            "else" "let score = 0" "end"
    }

    # Full bracket, wider with the ramps, and the transients that a plain
    # bisection of it to the resolution would take, which the table may
    # not exceed
    lassign $bracket low high
    if {$pulse} {
        set axes [list "foreach slew [join $rows]" "set related = none" \
            "let ramp = \$slew * 1e-9 / 0.6" "let data_ramp = ramp" \
            "let full_low = 1.02 * ramp" "let full_high = $high + 2 * ramp"]
    } else {
        set axes [list "foreach slew [join $rows]" "set column = 0" "foreach related [join $columns]" \
            "let data_ramp = \$slew * 1e-9 / 0.6" "let ramp = \$related * 1e-9 / 0.6" \
            "let full_low = $low - (data_ramp + ramp) / 4" "let full_high = $high + (data_ramp + ramp) / 4"]
    }
    set budget [wo::char::constraint_budget $constraint $edge $grid]
    set load [lindex [dict get $grid delay index_2] 0]
    set columns_count [llength $columns]
    set setup [list "* $tag: $type of $pin against $related, $edge" \
        "let found_$tag = vector([expr {[llength $rows] * $columns_count + 1}]) * 0" \
        "let nominal_$tag = vector([expr {$groups + 1}]) * 0" "let reach_$tag = vector([expr {$groups + 1}]) * 0" \
        "let measured_$tag = vector([expr {$groups + 1}]) * 0" \
        "let slope = 0" "set table_runs = \$runs" "set row = 0"]
    if {$follows eq "none"} {
        lappend setup "let measured_$tag = measured_$tag + 1"
    }

    # Slew steps of each row and column over the step before, which carry a
    # table's trend along its first row and first column
    foreach {axis values} [list row $rows column $columns] {
        lappend setup "let ${axis}_ratio_$tag = vector([expr {[llength $values] + 1}]) * 0"
        for {set index 2} {$index < [llength $values]} {incr index} {
            set ratio [expr {([lindex $values $index] - [lindex $values $index-1]) \
                / ([lindex $values $index-1] - [lindex $values $index-2])}]
            lappend setup "let ${axis}_ratio_$tag\[$index\] = [format %.6g $ratio]"
        }
    }

    # Start of a point: window, seed from the points already found
    set start [list "let load = $load * 1e-12" \
        {*}[wo::char::window_lines $drive] \
        "let window = window + abs(full_low) + abs(full_high)" \
        "let first = first + abs(full_low) + data_ramp" \
        "let lo = full_low" "let hi = full_high" \
        "let lo_known = 0" "let hi_known = 0" "let lo_scored = 0" "let hi_scored = 0" \
        "let score_lo = 0" "let score_hi = 0" "let same = 0" "let last = 0" \
        "let stride = $seed_margin" "let probes = 0" "let seed_used = 0" "let floor = 0" "let settled = 0"]
    if {$pulse} {
        lappend start "let row = \$row" "let cell = row" "let group = row" \
            "let have_seed = row gt 0" \
            "if row gt 1" \
            "let seed = found_${tag}\[cell - 1\] + (found_${tag}\[cell - 1\] - found_${tag}\[cell - 2\]) * row_ratio_${tag}\[row\]" \
            "else" "if have_seed" "let seed = found_${tag}\[cell - 1\]" "end" "end"
    } else {
        lappend start "let row = \$row" "let column = \$column" \
            "let cell = row * $columns_count + column" "let group = $group" \
            "let have_seed = (row gt 0) | (column gt 0)" \
            "if (row gt 0) & (column gt 0)" \
            "let seed = found_${tag}\[cell - $columns_count\] + found_${tag}\[cell - 1\] - found_${tag}\[cell - $columns_count - 1\]" \
            "end" \
            "if column eq 0" \
            "if row gt 1" \
            "let seed = found_${tag}\[cell - $columns_count\] + (found_${tag}\[cell - $columns_count\] - found_${tag}\[cell - [expr {2 * $columns_count}]\]) * row_ratio_${tag}\[row\]" \
            "else" "let seed = found_${tag}\[cell - $columns_count\]" "end" \
            "end" \
            "if row eq 0" \
            "if column gt 1" \
            "let seed = found_${tag}\[cell - 1\] + (found_${tag}\[cell - 1\] - found_${tag}\[cell - 2\]) * column_ratio_${tag}\[column\]" \
            "else" "let seed = found_${tag}\[cell - 1\]" "end" \
            "end"
    }

    # Pick the next offset: the passing bracket end for the first run of a
    # row or column, then the seed, then a guess from the scores placed just
    # across the threshold. Without a guess the steps double away from the
    # last run, halving the bracket at most, or halve it for a point with no
    # seed. Two runs in a row on one side halve the bracket once.
    set choose [list "let nominal_run = measured_${tag}\[group\] eq 0" \
        "let known = lo_known & hi_known" \
        "if nominal_run" "let offset = full_high" \
        "else" \
        "if hi - lo le $resolution" \
        "if hi_known" "let offset = lo" "else" "let offset = hi" "end" \
        "else" \
        "if have_seed & (seed_used eq 0)" \
        "let offset = seed" "let seed_used = 1" \
        "if offset gt hi - $resolution" "let offset = hi - $resolution" "end" \
        "if offset lt lo + $resolution" "let offset = lo" "end" \
        "else" \
        "let middle = (lo + hi) / 2" \
        "let estimate = middle" "let near = 0" \
        "if same lt 2" \
        "if known & lo_scored & hi_scored & (score_hi gt score_lo)" \
        "let estimate = lo + (hi - lo) * score_lo / (score_lo - score_hi)" "let near = 1" \
        "else" \
        "if (last eq 1) & hi_scored & (slope gt 0) & (score_hi lt 6)" \
        "let estimate = hi - score_hi / slope" "let near = 1" "end" \
        "if (last eq -1) & lo_scored & (slope gt 0) & (score_lo gt -6)" \
        "let estimate = lo - score_lo / slope" "let near = 1" "end" \
        "end" \
        "else" "let same = 0" "end" \
        "if (estimate le lo) | (estimate ge hi)" "let near = 0" "end" \
        "if near" \
        "if hi - estimate gt estimate - lo" \
        "let offset = estimate + [expr {0.45 * $resolution}]" \
        "else" "let offset = estimate - [expr {0.45 * $resolution}]" "end" \
        "else" \
        "if have_seed" \
        "if last eq 1" \
        "let offset = hi - stride" \
        "if known & (offset lt middle)" "let offset = middle" "end" \
        "else" \
        "let offset = lo + stride" \
        "if known & (offset gt middle)" "let offset = middle" "end" \
        "end" \
        "let stride = 2 * stride" \
        "else" \
        "if lo_known" "let offset = middle" "else" "let offset = lo" "end" \
        "end" \
        "end" \
        "if known" \
        "if offset gt hi - [expr {0.25 * $resolution}]" "let offset = hi - [expr {0.25 * $resolution}]" "end" \
        "if offset lt lo + [expr {0.25 * $resolution}]" "let offset = lo + [expr {0.25 * $resolution}]" "end" \
        "else" \
        "if offset gt hi" "let offset = hi" "end" \
        "if offset lt lo" "let offset = lo" "end" \
        "end" \
        "end" "end" "end"]

    # Take the verdict of one run
    set update [list "let probes = probes + 1" \
        "if nominal_run" "let measured_${tag}\[group\] = 1" "end" \
        "if runs - \$table_runs gt $budget" \
        "echo \"error: $tag $point: the table ran more than the $budget transients of a plain bisection\"" \
        "quit" "end" \
        "if passed" \
        "if last eq 1" "let same = same + 1" "else" "let same = 0" "end" \
        "if scored & hi_scored & (score lt 6) & (score_hi lt 6) & (hi gt offset) & (score_hi gt score)" \
        "let slope = (score_hi - score) / (hi - offset)" "end" \
        "let last = 1" "let hi = offset" "let hi_known = 1" "let hi_scored = scored" "let score_hi = score" \
        "else" \
        "if offset ge full_high" \
        "echo \"error: $tag $point: the bracket end \$&full_high s fails, $output ends at \$&final V\"" \
        "quit" "end" \
        "if last eq -1" "let same = same + 1" "else" "let same = 0" "end" \
        "let last = -1" "let lo = offset" "let lo_known = 1" "let lo_scored = scored" "let score_lo = score" \
        "end" \
        "if hi_known & (hi le full_low)" \
        [expr {$pulse ? "let floor = 1" : "echo \"error: $tag $point: both bracket ends \$&full_low s and \$&full_high s pass\""}] \
        [expr {$pulse ? "let lo = full_low" : "quit"}] \
        "end" \
        "let settled = floor | (lo_known & hi_known & (hi - lo le $resolution))"]

    # End of a point: keep the result and the slope of the scores across it
    set finish [list "let found_${tag}\[cell\] = hi" \
        "if lo_scored & hi_scored & (score_hi gt score_lo) & (floor eq 0)" \
        "let slope = (score_hi - score_lo) / (hi - lo)" "end" \
        "let value_ps = hi * 1e12" "let fail_ps = lo * 1e12" \
        "let nominal_ps = nominal_${tag}\[group\] * 1e12" \
        "echo \"point $tag $point value_ps=\$&value_ps fail_ps=\$&fail_ps nominal_ps=\$&nominal_ps floor=\$&floor\""]
    if {$follows eq "none"} {
        set finish [lreplace $finish end-1 end-1 "let nominal_ps = 0"]
    }

    set loop [list "while settled eq 0" \
        {*}$choose {*}$lines {*}$after {*}[wo::char::transient $slots] \
        {*}$judge {*}$update \
        "destroy all" "end"]
    if {$pulse} {
        return [list {*}$setup {*}$axes {*}$start {*}$loop {*}$finish \
            "let row = \$row + 1" "set row = \"\$&row\"" "end"]
    }
    list {*}$setup {*}$axes {*}$start {*}$loop {*}$finish \
        "let column = \$column + 1" "set column = \"\$&column\"" "end" \
        "let row = \$row + 1" "set row = \"\$&row\"" "end"
}

# Transients that a plain bisection of a constraint edge's full brackets to
# the resolution would take, both ends included; the search stops the deck
# beyond it
proc wo::char::constraint_budget {constraint edge grid} {
    variable bracket
    variable resolution
    if {$resolution > 5e-12 * (1 + 1e-9)} {
        wo::fail "the constraint search's resolution of [format %.4g [expr {$resolution * 1e12}]] ps is coarser than 5 ps"
    }
    lassign $bracket low high
    set total 0
    if {[dict get $constraint type] eq "min_pulse_width"} {
        foreach slew [dict get $grid pulse index_1] {
            set ramp [expr {$slew * 1e-9 / 0.6}]
            set width [expr {$high + 2 * $ramp - 1.02 * $ramp}]
            incr total [expr {2 + int(ceil(log($width / $resolution) / log(2)))}]
        }
        return $total
    }
    foreach slew [dict get $grid constraint index_1] {
        foreach related [dict get $grid constraint index_2] {
            set ramps [expr {($slew + $related) * 1e-9 / 0.6}]
            set width [expr {$high - $low + $ramps / 2}]
            incr total [expr {2 + int(ceil(log($width / $resolution) / log(2)))}]
        }
    }
    return $total
}
