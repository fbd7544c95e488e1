# Characterisation descriptions and legal states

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
    set wo::char::spec::cell [dict create name $name drive "" legal "" storage {} outputs {} pwell "" \
        arcs {} constraints {} capacitances {} powers {} leakages {}]
    set interpreter [interp create -safe]
    foreach command {drive legal storage output pwell delay constraint capacitance power leakage} {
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

# An output with no function takes the one of its assign in the cell's model,
# and one given as none has no Boolean function at all
proc wo::char::spec::output {pin {function ""}} {
    variable cell
    dict set cell outputs $pin $function
}

# Substrate pin of a cell that does not tie its NMOS bulks to VSS
proc wo::char::spec::pwell {pin} {
    variable cell
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin] || $pin in {VDD VSS}} {
        wo::fail "pwell names the cell's own substrate pin, not '$pin'"
    }
    dict set cell pwell $pin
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
