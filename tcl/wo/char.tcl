# Cell characterisation in ngspice

namespace eval wo::char {
    # Corners of the kit's own Liberty, so that tables compare one to one
    variable corners {
        typ {process mos_tt resistor res_typ vdd 1.20 temp 25
            kit sg13g2_stdcell_typ_1p20V_25C library wo_typ_1p20V_25C}
        slow {process mos_ss resistor res_typ vdd 1.08 temp 125
            kit sg13g2_stdcell_slow_1p08V_125C library wo_slow_1p08V_125C}
    }

    # Kit templates whose index values the tables take
    variable templates {
        delay TIMING_DELAY_7x7ds1 constraint CONSTRAINT_4x4
        pulse mpw_CONSTRAINT_4x4 power passive_POWER_7x1ds1
    }

    # Transients allowed in one deck, and bisection steps after the two ends
    variable ceiling 1300
    variable steps 8

    # Thresholds as a share of the supply, and the straight ramp's 20 to 80%
    # share of its full swing
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Settling bands: an output ends within 5% of its rail at the end of each
    # window, and a constrained output within 10%
    variable settle_share 0.05
    variable band_share 0.1

    # Constraint brackets in seconds before the slew terms, and the pass rule's
    # allowance on the nominal delay
    variable bracket {-0.5e-9 1.0e-9}
    variable pushout 1.1

    # Quiet time after a leakage state's last event, over whose last tenth
    # the supply current is averaged. Supply current after an event decays
    # over microseconds as inner nodes settle through off devices.
    variable quiet 20e-6

    # Simulator options. At three points of cfgsff_1's clock arc, Gear with a
    # tight truncation error came within 0.1% of runs with 2 ps steps in delay,
    # 0.6% in slew and 1% in energy, where the trapezoidal rule with the same
    # steps missed the flip-flop switching in the middle of a slow clock ramp.
    variable options "method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
}

# Corner values, failing on an unknown corner
proc wo::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        wo::fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

# Kit Liberty of a corner
proc wo::char::kit_liberty {name {pdk_root ""}} {
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            wo::fail "PDK_ROOT is not set, so the kit's Liberty can't be found"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get [wo::char::corner $name] kit].lib
}

# Index values of the kit's table templates, in ns and pF
proc wo::char::grid {path} {
    variable templates
    if {![file isfile $path]} {
        wo::fail "no kit Liberty $path"
    }
    set text [wo::read_file $path]

    set result [dict create]
    dict for {kind template} $templates {
        set pattern "(?:lu_table_template|power_lut_template)\\s*\\(\\s*$template\\s*\\)\\s*\\{(\[^\}\]*)\\}"
        if {![regexp $pattern $text -> body]} {
            wo::fail "$path has no template $template"
        }
        foreach axis {index_1 index_2} {
            if {![regexp "$axis\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> values]} {
                continue
            }
            set numbers [lmap value [split $values ,] {string trim $value}]
            set previous 0
            foreach number $numbers {
                if {![string is double -strict $number] || $number <= 0} {
                    wo::fail "$path: template $template has a garbled $axis value '$number'"
                }
                if {$number <= $previous} {
                    wo::fail "$path: template $template has $axis values that do not rise"
                }
                set previous $number
            }
            dict set result $kind $axis $numbers
        }
        set axes [expr {$kind in {delay constraint} ? {index_1 index_2} : {index_1}}]
        foreach axis $axes {
            if {![dict exists $result $kind $axis]} {
                wo::fail "$path: template $template has no $axis"
            }
        }
    }
    return $result
}

# Cell description

namespace eval wo::char::spec {
    variable cell {}
}

# Liberty function of an output from the continuous assign of a Verilog model
proc wo::char::function {path pin} {
    if {![file isfile $path]} {
        wo::fail "no functional model $path"
    }
    set text [wo::read_file $path]
    if {![regexp "\\massign\\s+$pin\\s*=\\s*(\[^;\]+);" $text -> expression]} {
        wo::fail "$path has no assign of $pin"
    }
    set expression [string map {~ ! " " "" \n "" \t ""} $expression]
    if {![regexp {^[A-Za-z0-9_&|^!()]+$} $expression]} {
        wo::fail "$path: the assign of $pin uses more than & | ^ ~ and parentheses"
    }
    return $expression
}

# Read cells/NAME/char.tcl into a dict
proc wo::char::spec {name {root ""}} {
    if {$root eq ""} {
        set root $wo::root
    }
    set path [file join $root cells $name char.tcl]
    if {![file isfile $path]} {
        wo::fail "cell $name has no characterisation description ($path)"
    }
    set wo::char::spec::cell [dict create name $name drive "" legal "" storage {} outputs {} \
        arcs {} constraints {} capacitances {} powers {} leakages {}]
    set interpreter [interp create -safe]
    foreach command {drive legal storage output delay constraint capacitance power leakage} {
        interp alias $interpreter $command {} wo::char::spec::$command
    }
    set script [wo::read_file $path]
    set failed [catch {interp eval $interpreter $script} problem]
    interp delete $interpreter
    if {$failed} {
        wo::fail "$path: [string map {{wo: } {}} $problem]"
    }
    set cell $wo::char::spec::cell
    dict for {pin function} [dict get $cell outputs] {
        if {$function eq ""} {
            dict set cell outputs $pin [wo::char::function [file join $root cells $name $name.v] $pin]
        }
    }
    if {[dict get $cell drive] eq ""} {
        wo::fail "$path gives no drive resistance"
    }
    if {![dict size [dict get $cell outputs]]} {
        wo::fail "$path names no output"
    }
    return $cell
}

proc wo::char::spec::drive {ohms} {
    variable cell
    if {![string is double -strict $ohms] || $ohms <= 0} {
        wo::fail "drive must be a resistance in ohms, not '$ohms'"
    }
    dict set cell drive $ohms
}

# Input states that the cell may see, as signoff/wo.toml states them
proc wo::char::spec::legal {expression} {
    variable cell
    if {![regexp {^[A-Za-z0-9_&|^!() \t]+$} $expression] || ![regexp {[A-Za-z]} $expression]} {
        wo::fail "legal '$expression' uses more than pin names, 0, 1, & | ^ ! and parentheses"
    }
    dict set cell legal $expression
}

proc wo::char::spec::storage {kind state inverse attributes} {
    variable cell
    if {$kind ni {latch ff}} {
        wo::fail "storage is latch or ff, not '$kind'"
    }
    dict set cell storage [dict create kind $kind state $state inverse $inverse attributes $attributes]
}

# An output with no function takes the one of its assign in the cell's model
proc wo::char::spec::output {pin {function ""}} {
    variable cell
    dict set cell outputs $pin $function
}

# Check one event list: pairs of pin and level, then an optional word
proc wo::char::spec::events {events words} {
    foreach event $events {
        set pairs $event
        set word ""
        if {[llength $event] % 2} {
            set word [lindex $event end]
            set pairs [lrange $event 0 end-1]
            if {$word ni $words} {
                wo::fail "event '$event' ends in '$word', which is not one of: $words"
            }
        }
        if {![llength $pairs]} {
            wo::fail "event '$event' changes no pin"
        }
        foreach {pin level} $pairs {
            if {$level ni {0 1}} {
                wo::fail "event '$event' sets $pin to '$level', not 0 or 1"
            }
        }
    }
}

proc wo::char::spec::levels {start} {
    if {[llength $start] % 2} {
        wo::fail "start levels '$start' do not come in pairs"
    }
    foreach {pin level} $start {
        if {$level ni {0 1}} {
            wo::fail "start level of $pin is '$level', not 0 or 1"
        }
    }
}

# Variants from -start and -events or from -variants
proc wo::char::spec::variants {what options words} {
    if {[dict exists $options variants]} {
        set variants [dict get $options variants]
    } else {
        set variants [list [list [dict get $options start] [dict get $options events]]]
    }
    if {![llength $variants]} {
        wo::fail "$what has no stimulus"
    }
    foreach variant $variants {
        if {[llength $variant] != 2} {
            wo::fail "$what: a variant is a list of start levels and events, not '$variant'"
        }
        lassign $variant start events
        levels $start
        events $events $words
    }
    return $variants
}

# Measured slots and edges of a variant, which every variant of an arc shares
proc wo::char::spec::measured {events} {
    set result {}
    set slot 0
    foreach event $events {
        if {[llength $event] % 2} {
            lappend result $slot [lindex $event end]
        }
        incr slot
    }
    return $result
}

proc wo::char::spec::delay {related output args} {
    variable cell
    set options [wo::options "delay $related $output" {type combinational sense "" when "" \
        twin "" start {} events {} variants {}} $args]
    if {[dict get $options variants] eq ""} {
        dict unset options variants
    }
    set what "delay $related to $output"
    set variants [variants $what $options {rise fall}]
    set measured [measured [lindex $variants 0 1]]
    if {![llength $measured]} {
        wo::fail "$what measures no edge"
    }
    foreach variant $variants {
        if {[measured [lindex $variant 1]] ne $measured} {
            wo::fail "$what: every variant must measure the same edges in the same slots"
        }
    }
    if {[dict get $options sense] ni {positive_unate negative_unate non_unate}} {
        wo::fail "$what needs -sense positive_unate, negative_unate or non_unate"
    }
    dict lappend cell arcs [dict create related $related output $output \
        type [dict get $options type] sense [dict get $options sense] when [dict get $options when] \
        twin [dict get $options twin] variants $variants measured $measured]
}

proc wo::char::spec::constraint {type constrained related args} {
    variable cell
    set options [wo::options "constraint $type $constrained" {rise {} fall {}} $args]
    set what "$type of $constrained against $related"
    if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$|^min_pulse_width$} $type]} {
        wo::fail "$what: unknown constraint type"
    }
    set edges [dict create]
    foreach edge {rise fall} {
        set stimulus [dict get $options $edge]
        if {$stimulus eq ""} {
            continue
        }
        foreach key {start events output follows} {
            if {![dict exists $stimulus $key]} {
                wo::fail "$what, $edge: no $key"
            }
        }
        levels [dict get $stimulus start]
        events [dict get $stimulus events] {moving fixed}
        set marks [lmap event [dict get $stimulus events] {
            expr {[llength $event] % 2 ? [lindex $event end] : [continue]}
        }]
        if {[lsort $marks] ne {fixed moving}} {
            wo::fail "$what, $edge: exactly one event must be fixed and one moving"
        }
        if {[dict get $stimulus follows] ni {fixed moving none}} {
            wo::fail "$what, $edge: follows is fixed, moving or none"
        }
        dict set edges $edge $stimulus
    }
    if {![dict size $edges]} {
        wo::fail "$what has neither -rise nor -fall"
    }
    dict lappend cell constraints [dict create type $type pin $constrained related $related edges $edges]
}

proc wo::char::spec::capacitance {pin args} {
    variable cell
    set options [wo::options "capacitance $pin" {start {} events {} variants {}} $args]
    if {[dict get $options variants] eq ""} {
        dict unset options variants
    }
    dict lappend cell capacitances [dict create pin $pin variants [variants "capacitance of $pin" $options {}]]
}

proc wo::char::spec::power {pin args} {
    variable cell
    set options [wo::options "power $pin" {when "" start {} events {}} $args]
    set variants [variants "power of $pin" $options {rise fall}]
    dict lappend cell powers [dict create pin $pin when [dict get $options when] \
        variants $variants measured [measured [lindex $variants 0 1]]]
}

proc wo::char::spec::leakage {when args} {
    variable cell
    set options [wo::options "leakage $when" {start {} events {}} $args]
    set variants [variants "leakage $when" $options {}]
    dict lappend cell leakages [dict create when $when variants $variants]
}

# Legal input states

# Value of a legal statement at one state, a dict of input -> 0 or 1
proc wo::char::legal_at {expression levels} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\s+|.} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                wo::fail "legal '$expression' names $token, which is not an input"
            }
            append text [dict get $levels $token]
        } elseif {$token in {0 1 & | ^ ! ( )} || [string is space $token]} {
            append text $token
        } else {
            wo::fail "legal '$expression' holds '$token'"
        }
    }
    if {[catch {expr $text} value]} {
        wo::fail "legal '$expression' can't be read: $value"
    }
    expr {$value ? 1 : 0}
}

# Input states of a stimulus: the start and the state after each event
proc wo::char::states {inputs start events} {
    set level [dict create]
    foreach pin $inputs {
        dict set level $pin 0
    }
    set changes [list $start]
    foreach event $events {
        lappend changes [expr {[llength $event] % 2 ? [lrange $event 0 end-1] : $event}]
    }
    set result {}
    foreach pairs $changes {
        foreach {pin value} $pairs {
            if {$pin ni $inputs} {
                wo::fail "a stimulus sets $pin, which is not an input"
            }
            dict set level $pin $value
        }
        lappend result $level
    }
    return $result
}

# Refuse any stimulus of a cell that passes through a state its legal
# statement excludes. A constraint's moving edge can pass the fixed one
# during the search, so both orders are checked.
proc wo::char::check_legal {cell inputs} {
    set expression [dict get $cell legal]
    if {$expression eq ""} {
        return
    }
    set stimuli {}
    foreach {key kind} {arcs delay capacitances capacitance powers power leakages leakage} {
        foreach entry [dict get $cell $key] {
            set index 0
            foreach variant [dict get $entry variants] {
                lappend stimuli "[wo::char::describe [list $kind $entry]], side state $index" {*}$variant
                incr index
            }
        }
    }
    foreach constraint [dict get $cell constraints] {
        dict for {edge stimulus} [dict get $constraint edges] {
            set what "[dict get $constraint type] of [dict get $constraint pin] $edge"
            set events [dict get $stimulus events]
            lappend stimuli $what [dict get $stimulus start] $events
            set marks [lmap event $events {expr {[llength $event] % 2 ? [lindex $event end] : ""}}]
            set moving [lsearch -exact $marks moving]
            set fixed [lsearch -exact $marks fixed]
            set swapped [lreplace [lreplace $events $moving $moving [lindex $events $fixed]] \
                $fixed $fixed [lindex $events $moving]]
            lappend stimuli "$what (moving edge past the fixed one)" [dict get $stimulus start] $swapped
        }
    }
    foreach {what start events} $stimuli {
        set step 0
        foreach state [wo::char::states $inputs $start $events] {
            if {![wo::char::legal_at $expression $state]} {
                set where [expr {$step ? "after event $step ([lindex $events $step-1])" : "at its start"}]
                set levels [join [lmap {pin level} $state {string cat $pin = $level}]]
                wo::fail "[dict get $cell name]: $what is not legal $where: $levels breaks $expression"
            }
            incr step
        }
    }
}

# Deck text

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
    variable steps
    set slews [llength [dict get $grid delay index_1]]
    set loads [llength [dict get $grid delay index_2]]
    set constrained [llength [dict get $grid constraint index_1]]
    set related [llength [dict get $grid constraint index_2]]
    set pulses [llength [dict get $grid pulse index_1]]
    set powers [llength [dict get $grid power index_1]]

    set total 0
    foreach arc [dict get $cell arcs] {
        set variants [llength [dict get $arc variants]]
        incr total [expr {$slews * $loads + ($variants > 1 ? $variants : 0)}]
    }
    foreach constraint [dict get $cell constraints] {
        set points [expr {[dict get $constraint type] eq "min_pulse_width" ? $pulses : $constrained * $related}]
        incr total [expr {[dict size [dict get $constraint edges]] * $points * ($steps + 2)}]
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
# window and load; `timing` maps a slot to an expression for its centre, and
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

# Liberty edge of a level change
proc wo::char::edge {from to} {
    expr {$to > $from ? "rise" : "fall"}
}

# Output level before each slot, from the event marks of a delay stimulus
proc wo::char::transitions {start events} {
    set level [dict create {*}$start]
    foreach event $events {
        set pairs [expr {[llength $event] % 2 ? [lrange $event 0 end-1] : $event}]
        foreach {pin value} $pairs {
            if {![dict exists $level $pin]} {
                wo::fail "event '$event' moves $pin, which has no start level"
            }
        }
    }
    set result {}
    set slot 0
    foreach event $events {
        set pairs [expr {[llength $event] % 2 ? [lrange $event 0 end-1] : $event}]
        set changes {}
        foreach {pin value} $pairs {
            lappend changes $pin [wo::char::edge [dict get $level $pin] $value]
            dict set level $pin $value
        }
        dict set result $slot $changes
        incr slot
    }
    return $result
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

# Control text of one leakage state: supply current at the end of the last window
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
    lassign [wo::char::stimulus $inputs $outputs "" $vdd $start $events $centres $ramps] stimulus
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
        "meas tran current avg i(vdd) from=\$&settled to=\$&stop" \
        "let leakage_pw = -current * $vdd * 1e12" \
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

# Runs

# Start-up file that loads the kit's compact models into ngspice
proc wo::char::spice_init {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    set models [lsort [glob -nocomplain -directory $osdi *.osdi]]
    if {![llength $models]} {
        wo::fail "no compact models in $osdi"
    }
    foreach path $models {
        lappend lines "osdi $path"
    }
    wo::write_file [file join $folder .spiceinit] "[join $lines \n]\n"
}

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

# Run one deck in one ngspice session, printing progress as points arrive
proc wo::char::simulate {folder deck tags label} {
    set total 0
    dict for {tag entry} $tags {
        incr counts($tag) 0
    }
    set log [open [file join $folder ngspice.log] w]
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {
        set channel [open |[list ngspice -b [file join $folder $deck] 2>@1] r]
    } problem]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    if {$failed} {
        close $log
        wo::fail "ngspice did not start: $problem"
    }
    set output ""
    set alarms {}
    while {[gets $channel line] >= 0} {
        puts $log $line
        append output $line \n
        if {[regexp {^point (\S+)} $line -> tag] && [info exists counts($tag)]} {
            incr counts($tag)
            set expected [dict get $tags $tag]
            if {$counts($tag) == 1 || $counts($tag) % 7 == 0} {
                wo::say "$label [wo::char::describe $expected]: $counts($tag) points"
            }
        } elseif {[wo::char::alarm $line]} {
            wo::say "$label $line"
            lappend alarms $line
            break
        }
    }
    close $log

    # Stop ngspice at the first alarm rather than run the rest of the deck
    if {[llength $alarms]} {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
        wo::fail "ngspice: [lindex $alarms 0]"
    }
    set code [catch {close $channel} problem options]
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            wo::fail "ngspice exited with status [lindex $error 2]: [lindex [split [string trim $output] \n] end]"
        }
        if {[lindex $error 0] ne "NONE"} {
            wo::fail "ngspice failed: $problem"
        }
    }
    return $output
}

# Short name of what a tag measures
proc wo::char::describe {entry} {
    switch -- [lindex $entry 0] {
        delay {
            set arc [lindex $entry 1]
            return "[dict get $arc related] to [dict get $arc output]"
        }
        constraint {
            lassign $entry - constraint edge
            return "[dict get $constraint type] [dict get $constraint pin] $edge"
        }
        capacitance { return "capacitance of [dict get [lindex $entry 1] pin]" }
        power { return "power of [dict get [lindex $entry 1] pin]" }
        leakage { return "leakage [dict get [lindex $entry 1] when]" }
    }
}

# Liberty

# Number in a Liberty table, six significant digits
proc wo::char::figure {value} {
    if {![string is double -strict $value] || $value != $value || [string match -nocase *inf* $value]} {
        wo::fail "not a number: '$value'"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# One table group: rows over index_1, columns over index_2
proc wo::char::table {name template index_1 index_2 rows indent} {
    if {[llength $rows] != [llength $index_1]} {
        wo::fail "table $name has [llength $rows] rows for [llength $index_1] index values"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 (\"[join [lmap value $index_1 {wo::char::figure $value}] {, }]\");"]
    if {[llength $index_2]} {
        lappend lines "$pad  index_2 (\"[join [lmap value $index_2 {wo::char::figure $value}] {, }]\");"
    }
    set texts {}
    foreach row $rows {
        if {[llength $index_2] && [llength $row] != [llength $index_2]} {
            wo::fail "table $name has a row of [llength $row] values for [llength $index_2] index values"
        }
        if {![llength $index_2] && [llength $row] != 1} {
            wo::fail "table $name has a row of [llength $row] values where one is due"
        }
        lappend texts [join [lmap value $row {wo::char::figure $value}] {, }]
    }

    # A table on one index is one row
    if {[llength $index_2]} {
        set texts [lmap text $texts {string cat \" $text \"}]
    } else {
        set texts [list "\"[join $texts {, }]\""]
    }
    lappend lines "$pad  values ( \\" "$pad    [join $texts ", \\\n$pad    "] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Rows of one field of a delay tag, scaled
proc wo::char::rows {points grid field scale} {
    lmap slew [dict get $grid delay index_1] {
        lmap load [dict get $grid delay index_2] {
            set key "slew=$slew load=$load"
            if {![dict exists $points $key $field]} {
                wo::fail "no $field at $key"
            }
            expr {[dict get $points $key $field] * $scale}
        }
    }
}

# Area of a cell from a LEF file, in um2
proc wo::char::area {lef name} {
    set sizes [wo::area::sizes $lef [list $name]]
    if {![dict exists $sizes $name]} {
        wo::fail "$lef holds no MACRO $name"
    }
    set width [dict get $sizes $name width]
    set height [dict get $sizes $name height]
    wo::area::decimal [expr {$width * $height}] 6 1
}

# Liberty cell group of a characterised cell. The area is left out when it is
# empty, because the library merge takes it from the LEF.
proc wo::char::cell_group {cell tags results grid {area ""}} {
    set name [dict get $cell name]
    set outputs [dict get $cell outputs]
    set slews [dict get $grid delay index_1]
    set loads [dict get $grid delay index_2]

    # Group the tags by pin
    set timing [dict create]
    set constraints [dict create]
    set power [dict create]
    set capacitance [dict create]
    set inputs {}
    set leakages {}
    set clocks {}
    dict for {tag entry} $tags {
        set kind [lindex $entry 0]
        set points [dict get $results $tag]
        switch -- $kind {
            delay {
                set arc [lindex $entry 1]
                set output [dict get $arc output]
                set related [dict get $arc related]
                set tables {}
                dict for {slot edge} [dict get $arc measured] {
                    set delay_name [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
                    set slew_name [expr {$edge eq "rise" ? "rise_transition" : "fall_transition"}]
                    lappend tables [wo::char::table $delay_name wo_delay $slews $loads \
                        [wo::char::rows $points $grid ${edge}_delay_ps 1e-3] 8]
                    lappend tables [wo::char::table $slew_name wo_delay $slews $loads \
                        [wo::char::rows $points $grid ${edge}_slew_ps 1e-3] 8]
                    dict lappend power $output [list $related [wo::char::table ${edge}_power wo_energy \
                        $slews $loads [wo::char::rows $points $grid ${edge}_energy_fj 1e-3] 8] ""]
                }
                set header [list "related_pin : \"$related\";" "timing_sense : [dict get $arc sense];" \
                    "timing_type : [dict get $arc type];"]
                if {[dict get $arc when] ne ""} {
                    lappend header "when : \"[dict get $arc when]\";"
                }
                dict lappend timing $output [list $header $tables]
                if {[dict get $arc type] in {rising_edge falling_edge}} {
                    lappend clocks $related
                }
                set twin [dict get $arc twin]
                if {$twin ne ""} {
                    lassign $twin twin_pin twin_sense
                    set header [list "related_pin : \"$twin_pin\";" "timing_sense : $twin_sense;" \
                        "timing_type : [dict get $arc type];"]
                    dict lappend timing $output [list $header $tables]
                }
            }
            constraint {
                lassign $entry - constraint edge
                set pin [dict get $constraint pin]
                set type [dict get $constraint type]
                set key [list $pin [dict get $constraint related] $type]
                if {$type eq "min_pulse_width"} {
                    set rows [lmap slew [dict get $grid pulse index_1] {
                        list [expr {[dict get $points slew=$slew value_ps] * 1e-3}]
                    }]
                    set text [wo::char::table ${edge}_constraint wo_pulse [dict get $grid pulse index_1] {} $rows 8]
                } else {
                    set rows [lmap slew [dict get $grid constraint index_1] {
                        lmap related [dict get $grid constraint index_2] {
                            expr {[dict get $points "slew=$slew related=$related" value_ps] * 1e-3}
                        }
                    }]
                    set text [wo::char::table ${edge}_constraint wo_constraint \
                        [dict get $grid constraint index_1] [dict get $grid constraint index_2] $rows 8]
                }
                dict lappend constraints $key $text
                if {[regexp {^(setup|hold)_} $type]} {
                    lappend clocks [dict get $constraint related]
                }
            }
            capacitance {
                set pin [dict get [lindex $entry 1] pin]
                set largest {}
                dict for {variant values} $points {
                    foreach {field value} $values {
                        set edge [lindex [split $field _] 0]
                        if {![dict exists $largest $edge] || $value > [dict get $largest $edge]} {
                            dict set largest $edge $value
                        }
                    }
                }
                dict set capacitance $pin $largest
            }
            power {
                set entry [lindex $entry 1]
                set pin [dict get $entry pin]
                set tables {}
                foreach {slot edge} [dict get $entry measured] {
                    set rows [lmap slew [dict get $grid power index_1] {
                        list [expr {[dict get $points slew=$slew ${edge}_energy_fj] * 1e-3}]
                    }]
                    lappend tables [wo::char::table ${edge}_power wo_input_energy \
                        [dict get $grid power index_1] {} $rows 8]
                }
                dict lappend power $pin [list "" [join $tables \n] [dict get $entry when]]
            }
            leakage {
                lappend leakages [list [dict get [lindex $entry 1] when] [dict get $points {} leakage_pw]]
            }
        }
    }

    # Cell header and leakage
    set lines [list "  cell ($name) \{"]
    if {$area ne ""} {
        lappend lines "    area : $area;"
    }
    set sum 0.0
    foreach leakage $leakages {
        set sum [expr {$sum + [lindex $leakage 1]}]
    }
    if {[llength $leakages]} {
        lappend lines "    cell_leakage_power : [wo::char::figure [expr {$sum / [llength $leakages]}]];"
    }
    foreach leakage $leakages {
        lassign $leakage when value
        lappend lines "    leakage_power () \{" "      value : [wo::char::figure $value];" \
            "      when : \"$when\";" "    \}"
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"

    # Storage
    set storage [dict get $cell storage]
    if {[dict size $storage]} {
        lappend lines "    [dict get $storage kind] ([dict get $storage state], [dict get $storage inverse]) \{"
        foreach {key value} [dict get $storage attributes] {
            lappend lines "      $key : \"$value\";"
        }
        lappend lines "    \}"
    }

    # Outputs
    dict for {pin function} $outputs {
        lappend lines "    pin ($pin) \{" "      direction : output;" "      function : \"$function\";" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      max_capacitance : [wo::char::figure [lindex $loads end]];"
        if {[dict exists $timing $pin]} {
            foreach group [dict get $timing $pin] {
                lassign $group header tables
                lappend lines "      timing () \{" {*}[lmap item $header {string cat "        " $item}] \
                    {*}[split [join $tables \n] \n] "      \}"
            }
        }
        if {[dict exists $power $pin]} {
            set by_related [dict create]
            foreach item [dict get $power $pin] {
                lassign $item related table
                dict lappend by_related $related $table
            }
            dict for {related tables} $by_related {
                lappend lines "      internal_power () \{" "        related_pin : \"$related\";" \
                    {*}[split [join $tables \n] \n] "      \}"
            }
        }
        lappend lines "    \}"
    }

    # Inputs, in the order of the description
    set inputs [dict keys $capacitance]
    foreach pin $inputs {
        set values [dict get $capacitance $pin]
        foreach edge {rise fall} {
            if {![dict exists $values $edge]} {
                wo::fail "$name: no $edge capacitance of $pin"
            }
        }
        set rise [expr {[dict get $values rise] * 1e-3}]
        set fall [expr {[dict get $values fall] * 1e-3}]
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin in $clocks} {
            lappend lines "      clock : true;"
        }
        lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [wo::char::figure [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [wo::char::figure $rise];" \
            "      fall_capacitance : [wo::char::figure $fall];" \
            "      max_transition : [wo::char::figure [lindex $slews end]];"
        dict for {key tables} $constraints {
            lassign $key constrained related type
            if {$constrained ne $pin} {
                continue
            }
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_type : $type;" {*}[split [join $tables \n] \n] "      \}"
        }
        if {[dict exists $power $pin]} {
            foreach item [dict get $power $pin] {
                lassign $item - tables when
                lappend lines "      internal_power () \{"
                if {$when ne ""} {
                    lappend lines "        when : \"$when\";"
                }
                lappend lines {*}[split $tables \n] "      \}"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Liberty cell group of a cell with no logic
proc wo::char::physical_group {name area} {
    set lines [list "  cell ($name) \{" "    area : $area;" "    dont_touch : true;" "    dont_use : true;"]
    if {[string match fill_* $name]} {
        lappend lines "    is_filler_cell : true;"
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}" "  \}"
    join $lines \n
}

# Library header in the form of the kit's, with our templates on its index values
proc wo::char::header {corner grid command} {
    set values [wo::char::corner $corner]
    set library [dict get $values library]
    set vdd [dict get $values vdd]
    set temp [dict get $values temp]
    set index {}
    foreach {kind axis} {delay index_1 delay index_2 constraint index_1 constraint index_2 pulse index_1 power index_1} {
        dict set index $kind $axis \"[join [lmap value [dict get $grid $kind $axis] {wo::char::figure $value}] {, }]\"
    }
    set slews [dict get $grid delay index_1]
    join [list \
        "/* $library: generated by $command; do not edit." \
        "   Tables are ngspice runs of build/extracted at [dict get $values process], [dict get $values resistor], $vdd V, $temp C" \
        "   on the index values of [dict get $values kit]. */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_capacitance : [wo::char::figure [lindex [dict get $grid delay index_2] end]];" \
        "  default_max_transition : [wo::char::figure [lindex $slews end]];" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($library) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $library;" \
        "  lu_table_template (wo_delay) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([dict get $index delay index_1]);" \
        "    index_2 ([dict get $index delay index_2]);" \
        "  \}" \
        "  power_lut_template (wo_energy) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([dict get $index delay index_1]);" \
        "    index_2 ([dict get $index delay index_2]);" \
        "  \}" \
        "  power_lut_template (wo_input_energy) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([dict get $index power index_1]);" \
        "  \}" \
        "  lu_table_template (wo_constraint) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 ([dict get $index constraint index_1]);" \
        "    index_2 ([dict get $index constraint index_2]);" \
        "  \}" \
        "  lu_table_template (wo_pulse) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([dict get $index pulse index_1]);" \
        "  \}"] \n
}

# Characterise one cell at one corner: deck, one ngspice session, results
# and the cell's Liberty group in build/lib/CORNER/NAME.lib. The group has
# no area, so that a layout change that leaves the netlist alone needs no run.
proc wo::char {name args} {
    set options [wo::options "wo::char $name" {corner typ netlist ""} $args]
    set corner [dict get $options corner]
    wo::char::corner $corner
    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        set netlist [file join $wo::root build extracted $name.spice]
    }
    set folder [file join $wo::root build char $name $corner]
    set grid [wo::char::grid [wo::char::kit_liberty $corner]]

    lassign [wo::char::deck $name $corner [file normalize $netlist] $grid] text tags cell
    set count [wo::char::within_ceiling $name [wo::char::count $cell $grid]]
    wo::say "$name $corner: deck of $count transients at most"

    # Remove the cell's last group first, so that a failed run leaves none
    set library [file join $wo::root build lib $corner]
    file delete -force $folder [file join $library $name.lib]
    file mkdir $folder
    wo::char::spice_init $folder
    wo::write_file [file join $folder $name.sp] $text
    set output [wo::char::simulate $folder $name.sp $tags "$name $corner"]
    set results [wo::char::results $output $tags $grid]
    set ran [dict get $results transients]
    if {$ran > $count} {
        wo::fail "$name $corner ran $ran transients, more than the $count counted"
    }
    wo::say "$name $corner: $ran transients"

    set group [wo::char::cell_group $cell $tags $results $grid]
    file mkdir $library
    wo::write_file [file join $library $name.lib] "$group\n"
    wo::write_file [file join $folder transients] "$ran\n"
    return $ran
}

# Merge the cell groups of a corner into one Liberty file
proc wo::char::library {corner cells physical out {lef ""}} {
    if {$lef eq ""} {
        set lef [file join $wo::root build lef wo.lef]
    }
    set grid [wo::char::grid [wo::char::kit_liberty $corner]]
    set parts [list [wo::char::header $corner $grid "make char (wo::char::library in tcl/wo/char.tcl)"]]
    foreach name $physical {
        lappend parts [wo::char::physical_group $name [wo::char::area $lef $name]]
    }
    foreach name $cells {
        set path [file join $wo::root build lib $corner $name.lib]
        if {![file isfile $path]} {
            wo::fail "cell $name is not characterised at $corner ($path is missing)"
        }
        set group [string trimright [wo::read_file $path]]
        set opening "  cell ($name) \{\n"
        if {[string first $opening $group] != 0 || [string match "*\n    area :*" $group]} {
            wo::fail "$path is not a cell group of $name without its area"
        }
        set area "    area : [wo::char::area $lef $name];\n"
        lappend parts [string replace $group 0 [string length $opening]-1 $opening$area]
    }
    file mkdir [file dirname $out]
    wo::write_file $out "[join $parts \n]\n\}\n"
    wo::say "wrote $out"
}
