# Liberty reader

namespace eval wo::liberty {
    variable tokens {}
    variable lines {}
    variable path ""
}

# Split a Liberty text into tokens and their line numbers
proc wo::liberty::tokenize {path text} {
    variable tokens
    variable lines

    # Blank out comments but keep their line breaks
    set clean ""
    set start 0
    while {[set open [string first /* $text $start]] >= 0} {
        set close [string first */ $text [expr {$open + 2}]]
        if {$close < 0} {
            set line [regexp -all {\n} [string range $text 0 $open]]
            wo::fail "$path line [incr line]: comment is never closed"
        }
        append clean [string range $text $start [expr {$open - 1}]]
        append clean [regsub -all {[^\n]} [string range $text $open [expr {$close + 1}]] ""]
        set start [expr {$close + 2}]
    }
    append clean [string range $text $start end]

    # Backslashes match no token, so line continuations drop out here
    set raw [regexp -all -inline {\n|"[^"]*"|[{}();:,]|[^\s{}();:,"\\]+|"} $clean]
    set tokens {}
    set lines {}
    set line 1
    foreach token $raw {
        if {$token eq "\n"} {
            incr line
            continue
        }
        lappend tokens $token
        lappend lines $line
        if {[string index $token 0] eq "\""} {
            incr line [regexp -all {\n} $token]
        }
    }
}

# Text of a token without its quotes
proc wo::liberty::bare {token} {
    if {[string length $token] >= 2 && [string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse the statements of one group body, starting at token index_var
proc wo::liberty::body {index_var opener} {
    variable tokens
    variable lines
    variable path
    upvar 1 $index_var index

    set attrs [dict create]
    set groups {}
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index]
        set line [lindex $lines $index]
        incr index
        if {$token eq "\}"} {
            if {$opener eq ""} {
                wo::fail "$path line $line: '\}' closes no group"
            }
            return [list $attrs $groups]
        }
        if {[string first [string index $token 0] "{}();:,\""] >= 0} {
            wo::fail "$path line $line: expected a name, found '$token'"
        }
        set name $token
        set next [lindex $tokens $index]
        incr index

        # Read a simple attribute up to its semicolon
        if {$next eq ":"} {
            set words {}
            while {$index < $count && [set word [lindex $tokens $index]] ni {; \{ \}}} {
                lappend words $word
                incr index
            }
            if {[lindex $tokens $index] ne ";"} {
                wo::fail "$path line $line: attribute $name has no closing ';'"
            }
            incr index
            if {[llength $words] == 1} {
                set value [wo::liberty::bare [lindex $words 0]]
            } else {
                set value [join $words " "]
            }
            dict set attrs $name [list $value $line]
            continue
        }
        if {$next ne "("} {
            wo::fail "$path line $line: expected ':' or '(' after $name, found '$next'"
        }

        # Read the arguments of a group or complex attribute
        set arguments {}
        set argument_lines {}
        while {$index < $count && [set word [lindex $tokens $index]] ne ")"} {
            if {$word in {; \{ \}}} {
                break
            }
            if {$word ne ","} {
                lappend arguments [wo::liberty::bare $word]
                lappend argument_lines [lindex $lines $index]
            }
            incr index
        }
        if {[lindex $tokens $index] ne ")"} {
            wo::fail "$path line $line: the '(' after $name is never closed"
        }
        incr index
        if {$index >= $count} {
            wo::fail "$path ends after $name ([join $arguments {, }]) of line $line"
        }
        set after [lindex $tokens $index]
        incr index
        if {$after eq ";"} {
            dict set attrs $name [list $arguments $line $argument_lines]
        } elseif {$after eq "\{"} {
            set opened "$name ([join $arguments {, }]) of line $line"
            lassign [wo::liberty::body index $opened] group_attrs group_groups
            lappend groups [dict create type $name args $arguments line $line \
                attrs $group_attrs groups $group_groups]
        } else {
            wo::fail "$path line $line: expected ';' or '\{' after $name (...), found '$after'"
        }
    }
    if {$opener ne ""} {
        wo::fail "$path ends inside $opener"
    }
    return [list $attrs $groups]
}

# Group tree of a Liberty file
proc wo::liberty::tree {file} {
    variable tokens
    variable lines
    variable path
    if {![file isfile $file]} {
        wo::fail "no Liberty file $file"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel

    set path $file
    wo::liberty::tokenize $file $text
    set index 0
    try {
        lassign [wo::liberty::body index ""] attrs groups
    } finally {
        set tokens {}
        set lines {}
    }
    return $groups
}

# Simple attribute of a group, or a default
proc wo::liberty::attr {group name {default ""}} {
    if {[dict exists $group attrs $name]} {
        return [lindex [dict get $group attrs $name] 0]
    }
    return $default
}

# Line of an attribute, or of the group when it lacks the attribute
proc wo::liberty::line {group name} {
    if {[dict exists $group attrs $name]} {
        return [lindex [dict get $group attrs $name] 1]
    }
    return [dict get $group line]
}

# Whether a text is a finite decimal number. Tcl's own check also takes
# Inf, NaN, hexadecimal and values too large for a double.
proc wo::liberty::decimal {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) < Inf}
}

# Numeric attribute, or "" when the group lacks it
proc wo::liberty::number {path group name what} {
    set value [wo::liberty::attr $group $name]
    if {$value ne "" && ![wo::liberty::decimal $value]} {
        wo::fail "$path line [wo::liberty::line $group $name]: $name of $what is not a number: '$value'"
    }
    return $value
}

# Numbers of one index or values string
proc wo::liberty::numbers {path line text what} {
    set result {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![wo::liberty::decimal $word]} {
            wo::fail "$path line $line: $what holds a value that is not a number: '$word'"
        }
        lappend result $word
    }
    return $result
}

# Index of a table or template group, checked to rise
proc wo::liberty::index {path group name what} {
    lassign [dict get $group attrs $name] arguments line
    set points [wo::liberty::numbers $path $line [join $arguments ,] "$name of $what"]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i] <= [lindex $points [expr {$i - 1}]]} {
            wo::fail "$path line $line: $name of $what does not rise: [join $points {, }]"
        }
    }
    return $points
}

# Time and load units as factors to ns and pF
proc wo::liberty::units {path library} {
    set factors {ps 0.001 ns 1.0 us 1000.0}
    set time [wo::liberty::attr $library time_unit 1ns]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $time -> size unit] || ![string is double -strict $size]} {
        wo::fail "$path line [wo::liberty::line $library time_unit]: time_unit '$time' is not one of ps, ns or us"
    }
    set time_ns [expr {$size * [dict get $factors $unit]}]

    set load_pf 1.0
    if {[dict exists $library attrs capacitive_load_unit]} {
        lassign [dict get $library attrs capacitive_load_unit] arguments line
        lassign $arguments size unit
        set unit [string tolower $unit]
        if {![string is double -strict $size] || $unit ni {ff pf}} {
            wo::fail "$path line $line: capacitive_load_unit ([join $arguments {, }]) is not in ff or pf"
        }
        set load_pf [expr {$size * ($unit eq "ff" ? 0.001 : 1.0)}]
    }
    list $time_ns $load_pf
}

# One lookup table with its own or its template's index
proc wo::liberty::table_group {path group templates what} {
    set what "[dict get $group type] of $what"
    set template [lindex [dict get $group args] 0]
    set table [dict create template $template line [dict get $group line] variables {}]
    foreach name {variable_1 variable_2} {
        if {[dict exists $templates $template $name]} {
            dict lappend table variables [dict get $templates $template $name]
        }
    }
    foreach name {index_1 index_2 index_3} {
        if {[dict exists $group attrs $name]} {
            dict set table $name [wo::liberty::index $path $group $name $what]
        } elseif {[dict exists $templates $template $name]} {
            dict set table $name [dict get $templates $template $name]
        }
    }
    if {$template ni {"" scalar} && ![dict exists $templates $template]} {
        if {![dict exists $table index_1]} {
            wo::fail "$path line [dict get $group line]: $what names template $template, which the file does not define"
        }
    }
    if {[dict exists $table index_3]} {
        wo::fail "$path line [dict get $group line]: $what has three indices, which wo::liberty does not read"
    }
    if {![dict exists $group attrs values]} {
        wo::fail "$path line [dict get $group line]: $what has no values"
    }

    # Check the values against the index lengths
    lassign [dict get $group attrs values] strings line string_lines
    set rows {}
    foreach text $strings string_line $string_lines {
        lappend rows [wo::liberty::numbers $path $string_line $text $what]
    }
    set first [llength [wo::lookup $table index_1]]
    set second [llength [wo::lookup $table index_2]]
    if {$second} {
        if {[llength $rows] != $first} {
            wo::fail "$path line $line: $what has [llength $rows] rows of values for $first index_1 points"
        }
        foreach row $rows string_line $string_lines {
            if {[llength $row] != $second} {
                wo::fail "$path line $string_line: $what has a row of [llength $row] values for $second index_2 points"
            }
        }
    } else {
        set rows [list [concat {*}$rows]]
        set expected [expr {$first ? $first : 1}]
        if {[llength [lindex $rows 0]] != $expected} {
            wo::fail "$path line $line: $what has [llength [lindex $rows 0]] values for $expected points"
        }
    }
    dict set table values $rows
    return $table
}

# One timing group of a pin
proc wo::liberty::timing_group {path group templates what} {
    set timing [dict create \
        related_pin [wo::liberty::attr $group related_pin] \
        timing_type [wo::liberty::attr $group timing_type combinational] \
        timing_sense [wo::liberty::attr $group timing_sense] \
        when [wo::liberty::attr $group when] \
        line [dict get $group line]]
    set what "$what (related_pin [dict get $timing related_pin])"
    foreach table [dict get $group groups] {
        if {[dict exists $table attrs values]} {
            dict set timing [dict get $table type] [wo::liberty::table_group $path $table $templates $what]
        }
    }
    return $timing
}

# Parse a Liberty file into the parts that wo reads
proc wo::liberty::read {file} {
    set groups [wo::liberty::tree $file]
    set libraries {}
    foreach group $groups {
        if {[dict get $group type] eq "library"} {
            lappend libraries $group
        }
    }
    if {[llength $libraries] != 1} {
        wo::fail "$file holds [llength $libraries] library groups, not one"
    }
    set library [lindex $libraries 0]
    lassign [wo::liberty::units $file $library] time_ns load_pf
    set result [dict create name [lindex [dict get $library args] 0] path $file \
        time_ns $time_ns load_pf $load_pf templates {} cells {}]

    # Read the templates first, because tables refer to them
    set templates [dict create]
    foreach group [dict get $library groups] {
        if {[dict get $group type] ni {lu_table_template power_lut_template}} {
            continue
        }
        set name [lindex [dict get $group args] 0]
        set template [dict create]
        foreach key {variable_1 variable_2 variable_3} {
            if {[dict exists $group attrs $key]} {
                dict set template $key [wo::liberty::attr $group $key]
            }
        }
        foreach key {index_1 index_2 index_3} {
            if {[dict exists $group attrs $key]} {
                dict set template $key [wo::liberty::index $file $group $key "template $name"]
            }
        }
        dict set templates $name $template
    }
    dict set result templates $templates

    foreach group [dict get $library groups] {
        if {[dict get $group type] ne "cell"} {
            continue
        }
        set cell_name [lindex [dict get $group args] 0]
        if {[dict exists $result cells $cell_name]} {
            wo::fail "$file line [dict get $group line]: cell $cell_name comes twice"
        }
        set cell [dict create area [wo::liberty::number $file $group area "cell $cell_name"] \
            pins {} pg_pins {} ff {} latch {}]
        foreach part [dict get $group groups] {
            set type [dict get $part type]
            switch -- $type {
                pin {
                    foreach pin_name [dict get $part args] {
                        set what "cell $cell_name pin $pin_name"
                        set pin [dict create direction [wo::liberty::attr $part direction]]
                        foreach key {capacitance rise_capacitance fall_capacitance} {
                            dict set pin $key [wo::liberty::number $file $part $key $what]
                        }
                        dict set pin function [wo::liberty::attr $part function]
                        dict set pin clock [string is true -strict [wo::liberty::attr $part clock false]]
                        set timing {}
                        foreach child [dict get $part groups] {
                            if {[dict get $child type] eq "timing"} {
                                lappend timing [wo::liberty::timing_group $file $child $templates $what]
                            }
                        }
                        dict set pin timing $timing
                        dict set cell pins $pin_name $pin
                    }
                }
                pg_pin {
                    dict set cell pg_pins [lindex [dict get $part args] 0] [dict create \
                        voltage_name [wo::liberty::attr $part voltage_name] \
                        pg_type [wo::liberty::attr $part pg_type]]
                }
                ff - latch {
                    set storage [dict create variables [dict get $part args]]
                    dict for {key value} [dict get $part attrs] {
                        dict set storage $key [lindex $value 0]
                    }
                    dict set cell $type $storage
                }
            }
        }
        dict set result cells $cell_name $cell
    }
    return $result
}

# Timing groups of one arc
proc wo::liberty::groups {lib cell pin related type} {
    set where "[dict get $lib path]:"
    if {![dict exists $lib cells $cell]} {
        wo::fail "$where no cell $cell"
    }
    if {![dict exists $lib cells $cell pins $pin]} {
        wo::fail "$where cell $cell has no pin $pin"
    }
    set found {}
    foreach timing [dict get $lib cells $cell pins $pin timing] {
        if {$related in [dict get $timing related_pin] && [dict get $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {![llength $found]} {
        wo::fail "$where cell $cell pin $pin has no $type timing group related to $related"
    }
    return $found
}

# One table of one arc; the group is the one with the given when, by default
# the unconditional one
proc wo::liberty::table {lib cell pin related type name {when ""}} {
    set where "[dict get $lib path]: cell $cell pin $pin, $type timing related to $related"
    set conditions {}
    foreach timing [wo::liberty::groups $lib $cell $pin $related $type] {
        if {[dict get $timing when] eq $when} {
            if {![dict exists $timing $name]} {
                wo::fail "$where, has no $name table"
            }
            return [dict get $timing $name]
        }
        lappend conditions "'[dict get $timing when]'"
    }
    if {$when eq ""} {
        wo::fail "$where, has no unconditional group (when: [join $conditions {, }])"
    }
    wo::fail "$where, has no group when '$when' (when: [join $conditions {, }])"
}

# Segment of an index around a point, as the lower position and the fraction
# past it; points outside the index use the end segment
proc wo::liberty::span {points x} {
    set count [llength $points]
    if {$count < 2} {
        return {0 0.0}
    }
    set i 0
    while {$i < $count - 2 && $x >= [lindex $points [expr {$i + 1}]]} {
        incr i
    }
    set low [lindex $points $i]
    set high [lindex $points [expr {$i + 1}]]
    list $i [expr {($x - $low) / double($high - $low)}]
}

# Linear interpolation along one row
proc wo::liberty::along {row i fraction} {
    set low [lindex $row $i]
    if {$fraction == 0} {
        return $low
    }
    set high [lindex $row [expr {$i + 1}]]
    if {$fraction == 1} {
        return $high
    }
    expr {$low + ($high - $low) * $fraction}
}

# Value of a table at a slew and load, bilinear between grid points
proc wo::liberty::lookup {table slew {load ""}} {
    set rows [dict get $table values]
    set first [wo::lookup $table index_1]
    set second [wo::lookup $table index_2]
    if {![string is double -strict $slew]} {
        wo::fail "lookup: slew must be a number, not '$slew'"
    }
    if {![llength $first]} {
        return [expr {double([lindex $rows 0 0])}]
    }
    if {![llength $second]} {
        lassign [wo::liberty::span $first $slew] i across
        return [expr {double([wo::liberty::along [lindex $rows 0] $i $across])}]
    }
    if {![string is double -strict $load]} {
        wo::fail "lookup: load must be a number, not '$load'"
    }

    # Swap the arguments for a template that puts the load first
    if {[lindex [wo::lookup $table variables] 0] eq "total_output_net_capacitance"} {
        lassign [list $load $slew] slew load
    }
    lassign [wo::liberty::span $first $slew] i across
    lassign [wo::liberty::span $second $load] j down
    set low [wo::liberty::along [lindex $rows [expr {$across == 1 ? $i + 1 : $i}]] $j $down]
    if {$across == 0 || $across == 1} {
        return [expr {double($low)}]
    }
    set high [wo::liberty::along [lindex $rows [expr {$i + 1}]] $j $down]
    expr {$low + ($high - $low) * $across}
}
