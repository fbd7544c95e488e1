# Liberty writer

# Number in a Liberty table, six significant digits
proc wo::liberty::figure {value} {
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
proc wo::liberty::write_table {name template index_1 index_2 rows indent} {
    if {[llength $rows] != [llength $index_1]} {
        wo::fail "table $name has [llength $rows] rows for [llength $index_1] index values"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 (\"[join [lmap value $index_1 {wo::liberty::figure $value}] {, }]\");"]
    if {[llength $index_2]} {
        lappend lines "$pad  index_2 (\"[join [lmap value $index_2 {wo::liberty::figure $value}] {, }]\");"
    }
    set texts {}
    foreach row $rows {
        if {[llength $index_2] && [llength $row] != [llength $index_2]} {
            wo::fail "table $name has a row of [llength $row] values for [llength $index_2] index values"
        }
        if {![llength $index_2] && [llength $row] != 1} {
            wo::fail "table $name has a row of [llength $row] values where one is due"
        }
        lappend texts [join [lmap value $row {wo::liberty::figure $value}] {, }]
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
proc wo::liberty::delay_rows {points grid field scale} {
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

# Liberty cell group of a characterised cell. The area is left out when it is
# empty, because the library merge takes it from the LEF.
proc wo::liberty::cell_group {cell tags results grid {area ""}} {
    set name [dict get $cell name]
    set groups [dict create timing {} constraints {} power {} capacitance {} leakages {} clocks {}]
    dict for {tag entry} $tags {
        set groups [wo::liberty::[lindex $entry 0]_part $groups $entry [dict get $results $tag] $grid]
    }

    set lines [wo::liberty::cell_head $name $area [dict get $groups leakages]]

    # Keep synthesis and repair off a cell whose output has no function
    if {"none" in [dict values [dict get $cell outputs]]} {
        lappend lines "    dont_use : true;"
    }
    if {[dict exists $cell pwell] && [dict get $cell pwell] ne ""} {
        lappend lines "    pg_pin ([dict get $cell pwell]) \{" "      pg_type : pwell;" \
            "      physical_connection : device_layer;" "      voltage_name : VSS;" "    \}"
    }
    lappend lines {*}[wo::liberty::storage_group [dict get $cell storage]]
    dict for {pin function} [dict get $cell outputs] {
        lappend lines {*}[wo::liberty::output_pin $pin $function $groups $grid]
    }

    # Inputs, in the order of the description
    dict for {pin values} [dict get $groups capacitance] {
        lappend lines {*}[wo::liberty::input_pin $name $pin $values $groups $grid]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Table groups of each kind of tag, added to the groups of the cell

# Delay, transition and energy tables of an arc, and of its twin
proc wo::liberty::delay_part {groups entry points grid} {
    set slews [dict get $grid delay index_1]
    set loads [dict get $grid delay index_2]
    set arc [lindex $entry 1]
    set output [dict get $arc output]
    set related [dict get $arc related]
    set tables {}
    dict for {slot edge} [dict get $arc measured] {
        set delay_name [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
        set slew_name [expr {$edge eq "rise" ? "rise_transition" : "fall_transition"}]
        lappend tables [wo::liberty::write_table $delay_name wo_delay $slews $loads \
            [wo::liberty::delay_rows $points $grid ${edge}_delay_ps 1e-3] 8]
        lappend tables [wo::liberty::write_table $slew_name wo_delay $slews $loads \
            [wo::liberty::delay_rows $points $grid ${edge}_slew_ps 1e-3] 8]
        set energy [wo::liberty::write_table ${edge}_power wo_energy $slews $loads \
            [wo::liberty::delay_rows $points $grid ${edge}_energy_fj 1e-3] 8]
        dict update groups power power {
            dict lappend power $output [list $related $energy ""]
        }
    }

    set header [list "related_pin : \"$related\";" "timing_sense : [dict get $arc sense];" \
        "timing_type : [dict get $arc type];"]
    if {[dict get $arc when] ne ""} {
        lappend header "when : \"[dict get $arc when]\";"
    }
    dict update groups timing timing clocks clocks {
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
    return $groups
}

# Setup, hold or pulse width table of one constraint edge
proc wo::liberty::constraint_part {groups entry points grid} {
    lassign $entry - constraint edge
    set pin [dict get $constraint pin]
    set type [dict get $constraint type]
    set key [list $pin [dict get $constraint related] $type]
    if {$type eq "min_pulse_width"} {
        set rows [lmap slew [dict get $grid pulse index_1] {
            list [expr {[dict get $points slew=$slew value_ps] * 1e-3}]
        }]
        set text [wo::liberty::write_table ${edge}_constraint wo_pulse [dict get $grid pulse index_1] {} $rows 8]
    } else {
        set rows [lmap slew [dict get $grid constraint index_1] {
            lmap related [dict get $grid constraint index_2] {
                expr {[dict get $points "slew=$slew related=$related" value_ps] * 1e-3}
            }
        }]
        set text [wo::liberty::write_table ${edge}_constraint wo_constraint \
            [dict get $grid constraint index_1] [dict get $grid constraint index_2] $rows 8]
    }
    dict update groups constraints constraints clocks clocks {
        dict lappend constraints $key $text
        if {[regexp {^(setup|hold)_} $type]} {
            lappend clocks [dict get $constraint related]
        }
    }
    return $groups
}

# Largest capacitance of a pin over its side states, for each edge
proc wo::liberty::capacitance_part {groups entry points grid} {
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
    dict set groups capacitance $pin $largest
    return $groups
}

# Input energy tables of one power entry
proc wo::liberty::power_part {groups entry points grid} {
    set entry [lindex $entry 1]
    set pin [dict get $entry pin]
    set tables {}
    foreach {slot edge} [dict get $entry measured] {
        set rows [lmap slew [dict get $grid power index_1] {
            list [expr {[dict get $points slew=$slew ${edge}_energy_fj] * 1e-3}]
        }]
        lappend tables [wo::liberty::write_table ${edge}_power wo_input_energy \
            [dict get $grid power index_1] {} $rows 8]
    }
    dict update groups power power {
        dict lappend power $pin [list "" [join $tables \n] [dict get $entry when]]
    }
    return $groups
}

# Leakage of one state
proc wo::liberty::leakage_part {groups entry points grid} {
    dict update groups leakages leakages {
        lappend leakages [list [dict get [lindex $entry 1] when] [dict get $points {} leakage_pw]]
    }
    return $groups
}

# Pieces of the cell group

# Opening line, area, leakage and power pins
proc wo::liberty::cell_head {name area leakages} {
    set lines [list "  cell ($name) \{"]
    if {$area ne ""} {
        lappend lines "    area : $area;"
    }
    set sum 0.0
    foreach leakage $leakages {
        set sum [expr {$sum + [lindex $leakage 1]}]
    }
    if {[llength $leakages]} {
        lappend lines "    cell_leakage_power : [wo::liberty::figure [expr {$sum / [llength $leakages]}]];"
    }
    # A cell with no input has one state, which the cell's leakage gives alone
    foreach leakage $leakages {
        lassign $leakage when value
        if {$when eq ""} {
            if {[llength $leakages] > 1} {
                wo::fail "cell $name has a leakage state with no condition among others"
            }
            continue
        }
        lappend lines "    leakage_power () \{" "      value : [wo::liberty::figure $value];" \
            "      when : \"$when\";" "    \}"
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    return $lines
}

# Latch or flip-flop group, none for a combinational cell
proc wo::liberty::storage_group {storage} {
    if {![dict size $storage]} {
        return {}
    }
    set lines [list "    [dict get $storage kind] ([dict get $storage state], [dict get $storage inverse]) \{"]
    foreach {key value} [dict get $storage attributes] {
        lappend lines "      $key : \"$value\";"
    }
    lappend lines "    \}"
    return $lines
}

# Output pin with its timing groups and its energy, one group per related pin
proc wo::liberty::output_pin {pin function groups grid} {
    set loads [dict get $grid delay index_2]
    set lines [list "    pin ($pin) \{" "      direction : output;"]
    if {$function ne "none"} {
        lappend lines "      function : \"$function\";"
    }
    lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      max_capacitance : [wo::liberty::figure [lindex $loads end]];"
    set timing [dict get $groups timing]
    if {[dict exists $timing $pin]} {
        foreach group [dict get $timing $pin] {
            lassign $group header tables
            lappend lines "      timing () \{" {*}[lmap item $header {string cat "        " $item}] \
                {*}[split [join $tables \n] \n] "      \}"
        }
    }
    set power [dict get $groups power]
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
    return $lines
}

# Input pin with its capacitance, constraints and input energy
proc wo::liberty::input_pin {name pin values groups grid} {
    foreach edge {rise fall} {
        if {![dict exists $values $edge]} {
            wo::fail "$name: no $edge capacitance of $pin"
        }
    }
    set rise [expr {[dict get $values rise] * 1e-3}]
    set fall [expr {[dict get $values fall] * 1e-3}]
    set lines [list "    pin ($pin) \{" "      direction : input;"]
    if {$pin in [dict get $groups clocks]} {
        lappend lines "      clock : true;"
    }
    lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      capacitance : [wo::liberty::figure [expr {($rise + $fall) / 2}]];" \
        "      rise_capacitance : [wo::liberty::figure $rise];" \
        "      fall_capacitance : [wo::liberty::figure $fall];" \
        "      max_transition : [wo::liberty::figure [lindex [dict get $grid delay index_1] end]];"
    dict for {key tables} [dict get $groups constraints] {
        lassign $key constrained related type
        if {$constrained ne $pin} {
            continue
        }
        lappend lines "      timing () \{" "        related_pin : \"$related\";" \
            "        timing_type : $type;" {*}[split [join $tables \n] \n] "      \}"
    }
    set power [dict get $groups power]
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
    return $lines
}

# Liberty cell group of a cell with no logic
proc wo::liberty::physical_group {name area} {
    set lines [list "  cell ($name) \{" "    area : $area;" "    dont_touch : true;" "    dont_use : true;"]
    if {[string match fill_* $name]} {
        lappend lines "    is_filler_cell : true;"
    }
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}" "  \}"
    join $lines \n
}

# Library header in the form of the kit's, with our templates on its index values
proc wo::liberty::header {corner grid command} {
    set values [wo::char::corner $corner]
    set library [dict get $values library]
    set vdd [dict get $values vdd]
    set temp [dict get $values temp]
    set index {}
    foreach {kind axis} {delay index_1 delay index_2 constraint index_1 constraint index_2 pulse index_1 power index_1} {
        dict set index $kind $axis \"[join [lmap value [dict get $grid $kind $axis] {wo::liberty::figure $value}] {, }]\"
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
        "  default_max_capacitance : [wo::liberty::figure [lindex [dict get $grid delay index_2] end]];" \
        "  default_max_transition : [wo::liberty::figure [lindex $slews end]];" \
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
