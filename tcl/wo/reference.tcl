# Comparison with the kit's Liberty

namespace eval wo::reference {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable limits {timing 5 leakage 10}

    # Thresholds that both libraries must share, with Liberty's defaults
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1.0
    }

    # Power units as factors to pW
    variable power_units {fW 1e-3 pW 1.0 nW 1e3 uW 1e6 mW 1e9 W 1e12}

    # Index variables by what they measure
    variable variables {
        input_net_transition time constrained_pin_transition time
        related_pin_transition time input_transition_time time
        total_output_net_capacitance load
    }
}

# A finite decimal number, or a failure that names where it stands
proc wo::reference::number {value where} {
    set text [string trim $value]
    if {![wo::liberty::decimal $text]} {
        wo::fail "$where: '$value' is not a finite decimal number"
    }
    expr {double($text)}
}

# Both libraries of a comparison, read once
proc wo::reference::library {path} {
    set lib [wo::liberty::read $path]
    foreach group [wo::liberty::tree $path] {
        if {[dict get $group type] eq "library"} {
            dict set lib group $group
        }
    }
    return $lib
}

# Thresholds of a library, defaults filled in
proc wo::reference::thresholds {lib} {
    variable thresholds
    set path [dict get $lib path]
    set group [dict get $lib group]
    dict map {name default} $thresholds {
        wo::reference::number [wo::liberty::attr $group $name $default] \
            "$path line [wo::liberty::line $group $name]: $name"
    }
}

# Factor from a library's leakage_power_unit to pW
proc wo::reference::power_unit {lib} {
    variable power_units
    set path [dict get $lib path]
    set group [dict get $lib group]
    set unit [wo::liberty::attr $group leakage_power_unit]
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $unit -> size name] || ![dict exists $power_units $name]} {
        wo::fail "$path line [wo::liberty::line $group leakage_power_unit]: leakage_power_unit '$unit'\
            is not one of [join [dict keys $power_units] {, }]"
    }
    expr {[wo::reference::number $size "$path: leakage_power_unit"] * [dict get $power_units $name]}
}

# Leakage of each state of a cell in pW, by its when string
proc wo::reference::leakages {lib cell} {
    set path [dict get $lib path]
    set factor [wo::reference::power_unit $lib]
    set found ""
    foreach group [dict get $lib group groups] {
        if {[dict get $group type] eq "cell" && [lindex [dict get $group args] 0] eq $cell} {
            set found $group
        }
    }
    if {$found eq ""} {
        wo::fail "$path: no cell $cell"
    }

    set result [dict create]
    foreach group [dict get $found groups] {
        if {[dict get $group type] ne "leakage_power"} {
            continue
        }
        set line [dict get $group line]
        set when [string map {" " "" \t ""} [wo::liberty::attr $group when]]
        if {[dict exists $result $when]} {
            wo::fail "$path line $line: cell $cell has two leakage states when '$when'"
        }
        if {![dict exists $group attrs value]} {
            wo::fail "$path line $line: leakage of cell $cell when '$when' has no value"
        }
        set value [wo::reference::number [wo::liberty::attr $group value] \
            "$path line [wo::liberty::line $group value]: leakage of cell $cell when '$when'"]
        dict set result $when [expr {$value * $factor}]
    }
    return $result
}

# Delay and transition tables of a cell, by arc and kind
proc wo::reference::tables {lib cell} {
    variable kinds
    set path [dict get $lib path]
    if {![dict exists $lib cells $cell]} {
        wo::fail "$path: no cell $cell"
    }
    set result [dict create]
    dict for {pin data} [dict get $lib cells $cell pins] {
        foreach timing [dict get $data timing] {
            set arc [list $pin [dict get $timing related_pin] [dict get $timing timing_type] [dict get $timing when]]
            foreach kind $kinds {
                if {![dict exists $timing $kind]} {
                    continue
                }
                if {[dict exists $result $arc $kind]} {
                    wo::fail "$path line [dict get $timing line]: cell $cell has two $kind tables for [wo::reference::arc $arc]"
                }
                dict set result $arc $kind [dict get $timing $kind]
            }
        }
    }
    return $result
}

# Short name of an arc
proc wo::reference::arc {arc} {
    lassign $arc pin related type when
    set text "$related to $pin"
    if {$type ne "combinational"} {
        append text " ($type)"
    }
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

# Index values of a table in ns and pF, as a list of {role values}
proc wo::reference::axes {lib table where} {
    variable variables
    set scale [dict create time [dict get $lib time_ns] load [dict get $lib load_pf]]
    set result {}
    foreach axis {index_1 index_2} variable [wo::lookup $table variables] {
        set points [wo::lookup $table $axis]
        if {![llength $points]} {
            continue
        }
        if {![dict exists $variables $variable]} {
            wo::fail "$where: $axis has the variable '$variable', which wo::reference does not scale"
        }
        set role [dict get $variables $variable]
        set factor [dict get $scale $role]
        lappend result $role [lmap point $points {
            expr {[wo::reference::number $point "$where: $axis"] * $factor}
        }]
    }
    return $result
}

# Median and largest of a list of {difference point wo kit}, by magnitude
proc wo::reference::summary {entries} {
    set count [llength $entries]
    if {!$count} {
        wo::fail "no entries to summarise"
    }
    set sorted [lsort -real [lmap entry $entries {lindex $entry 0}]]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    set largest [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([lindex $entry 0]) > abs([lindex $largest 0])} {
            set largest $entry
        }
    }
    lassign $largest difference point wo kit
    dict create median $median largest $difference point $point wo $wo kit $kit entries $count
}

# Relative difference in percent
proc wo::reference::difference {wo kit where} {
    if {$kit == 0} {
        wo::fail "$where: the kit's value is 0, which gives no relative difference"
    }
    expr {100.0 * ($wo - $kit) / $kit}
}

# Compare a cell of wo's Liberty with the same cell of the kit's
proc wo::reference::compare {kit_path wo_path cell args} {
    variable kinds
    variable limits
    set options [wo::options "wo::reference::compare" $limits $args]
    dict for {name limit} $options {
        if {![string is double -strict $limit] || $limit <= 0} {
            wo::fail "wo::reference::compare: the $name limit must be a positive percentage, not '$limit'"
        }
    }
    set kit [wo::reference::library $kit_path]
    set wo [wo::reference::library $wo_path]

    # Hold both libraries to the same thresholds
    set kit_thresholds [wo::reference::thresholds $kit]
    set wo_thresholds [wo::reference::thresholds $wo]
    dict for {name value} $kit_thresholds {
        if {[dict get $wo_thresholds $name] != $value} {
            wo::fail "$wo_path has $name [dict get $wo_thresholds $name], the kit $value"
        }
    }

    # Collect every table entry of every kit arc
    set kit_tables [wo::reference::tables $kit $cell]
    set wo_tables [wo::reference::tables $wo $cell]
    set entries [dict create]
    dict for {arc tables} $kit_tables {
        dict for {kind kit_table} $tables {
            set name "$kind of [wo::reference::arc $arc] of cell $cell"
            if {![dict exists $wo_tables $arc $kind]} {
                wo::fail "$wo_path: no $name"
            }
            set wo_table [dict get $wo_tables $arc $kind]
            set kit_axes [wo::reference::axes $kit $kit_table "$kit_path line [dict get $kit_table line]: $name"]
            set wo_axes [wo::reference::axes $wo $wo_table "$wo_path line [dict get $wo_table line]: $name"]
            if {[dict keys $kit_axes] ne [dict keys $wo_axes]} {
                wo::fail "$wo_path line [dict get $wo_table line]: $name is indexed by [join [dict keys $wo_axes] {, }],\
                    the kit's by [join [dict keys $kit_axes] {, }]"
            }
            dict for {role points} $kit_axes {
                set others [dict get $wo_axes $role]
                set same [expr {[llength $points] == [llength $others]}]
                foreach point $points other $others {
                    if {$same && abs($other - $point) > 1e-6 * abs($point)} {
                        set same 0
                    }
                }
                if {!$same} {
                    wo::fail "$wo_path line [dict get $wo_table line]: $name has the $role points [join $others {, }],\
                        the kit's [join $points {, }]"
                }
            }

            # Step through the rows of index_1 and the columns of index_2
            set roles [dict keys $kit_axes]
            set first [wo::lookup $kit_axes [lindex $roles 0]]
            set second [wo::lookup $kit_axes [lindex $roles 1]]
            set kit_rows [dict get $kit_table values]
            set wo_rows [dict get $wo_table values]
            set kit_scale [dict get $kit time_ns]
            set wo_scale [dict get $wo time_ns]
            for {set row 0} {$row < [llength $kit_rows]} {incr row} {
                for {set column 0} {$column < [llength [lindex $kit_rows $row]]} {incr column} {
                    set point [list arc [wo::reference::arc $arc]]
                    if {[llength $first]} {
                        lappend point [lindex $roles 0] [lindex $first [expr {[llength $second] ? $row : $column}]]
                    }
                    if {[llength $second]} {
                        lappend point [lindex $roles 1] [lindex $second $column]
                    }
                    set where "$kind of cell $cell at [wo::reference::place $point]"
                    set kit_value [expr {[wo::reference::number [lindex $kit_rows $row $column] \
                        "$kit_path: $where"] * $kit_scale}]
                    set wo_value [expr {[wo::reference::number [lindex $wo_rows $row $column] \
                        "$wo_path: $where"] * $wo_scale}]
                    dict lappend entries $kind [list [wo::reference::difference $wo_value $kit_value "$kit_path: $where"] \
                        $point $wo_value $kit_value]
                }
            }
        }
    }

    # Summarise each kind and hold its median to the timing limit
    set result [dict create cell $cell kit $kit_path wo $wo_path kinds {} failures {} failed {}]
    foreach kind $kinds {
        if {![dict exists $entries $kind]} {
            wo::fail "$kit_path: cell $cell has no $kind table"
        }
        set summary [wo::reference::summary [dict get $entries $kind]]
        dict set summary limit [dict get $options timing]
        dict set result kinds $kind $summary
        if {abs([dict get $summary median]) > [dict get $options timing]} {
            set message "$kind median [format %+.2f [dict get $summary median]]%\
                is past the [dict get $options timing]% limit"
            dict lappend result failures $message
            dict set result failed $kind $message
        }
    }

    # Compare each leakage state of the kit
    set kit_leakages [wo::reference::leakages $kit $cell]
    set wo_leakages [wo::reference::leakages $wo $cell]
    if {![dict size $kit_leakages]} {
        wo::fail "$kit_path: cell $cell has no leakage state"
    }
    dict for {when kit_value} $kit_leakages {
        if {![dict exists $wo_leakages $when]} {
            wo::fail "$wo_path: cell $cell has no leakage state when '$when'"
        }
        set wo_value [dict get $wo_leakages $when]
        set difference [wo::reference::difference $wo_value $kit_value "$kit_path: leakage of cell $cell when '$when'"]
        set summary [wo::reference::summary [list [list $difference [list when $when] $wo_value $kit_value]]]
        dict set summary limit [dict get $options leakage]
        dict set result kinds "leakage $when" $summary
        if {abs($difference) > [dict get $options leakage]} {
            set message "leakage when $when differs by [format %+.2f $difference]%,\
                past the [dict get $options leakage]% limit"
            dict lappend result failures $message
            dict set result failed "leakage $when" $message
        }
    }

    dict set result verdict [expr {[llength [dict get $result failures]] ? "fail" : "pass"}]
    return $result
}

# Readable place of a point
proc wo::reference::place {point} {
    set parts {}
    dict for {key value} $point {
        switch -- $key {
            arc - when { lappend parts $value }
            time { lappend parts "slew $value ns" }
            load { lappend parts "load $value pF" }
        }
    }
    join $parts ", "
}

# One line for each kind, and the verdict
proc wo::reference::lines {result} {
    set lines {}
    dict for {kind summary} [dict get $result kinds] {
        set unit [expr {[string match leakage* $kind] ? "pW" : "ns"}]
        lappend lines [format "%-18s median %+6.2f%%  largest %+6.2f%% at %s (wo %.6g %s, kit %.6g %s), %d %s" \
            $kind [dict get $summary median] [dict get $summary largest] \
            [wo::reference::place [dict get $summary point]] [dict get $summary wo] $unit \
            [dict get $summary kit] $unit [dict get $summary entries] \
            [expr {[dict get $summary entries] == 1 ? "entry" : "entries"}]]
    }
    lappend lines "[dict get $result cell] against the kit: [dict get $result verdict]"
    foreach failure [dict get $result failures] {
        lappend lines "  $failure"
    }
    return $lines
}

# Verdict with listed misses, a dict of kind -> reason. A listed kind that
# fails is a miss and does not fail the comparison, and one that passes is
# reported so that it can be taken off the list.
proc wo::reference::judge {result misses} {
    dict for {kind reason} $misses {
        if {![dict exists $result kinds $kind]} {
            wo::fail "listed miss '$kind' is no kind of the comparison"
        }
    }
    set verdict pass
    set lines {}
    dict for {kind message} [dict get $result failed] {
        if {[dict exists $misses $kind]} {
            lappend lines "miss $message: [dict get $misses $kind]"
        } else {
            set verdict fail
        }
    }
    dict for {kind reason} $misses {
        if {![dict exists $result failed $kind]} {
            lappend lines "listed miss '$kind' now passes"
        }
    }
    dict create verdict $verdict lines $lines
}
