# cfgmux4_1 characterisation

drive 12e3
legal "(S0 ^ S0N) & (S1 ^ S1N) & (S2 ^ S2N) & (S3 ^ S3N) & !(S0 & S1) & !(S0 & S2) & !(S0 & S3) & !(S1 & S2) & !(S1 & S3) & !(S2 & S3)"

output Y

set inputs {A0 A1 A2 A3}

# Start levels with input `selected` asserted (none for -1) and the inputs
# given as a list of four levels
proc levels {selected values} {
    set result {}
    foreach index {0 1 2 3} value $values {
        lappend result A$index $value S$index [expr {$index == $selected}] \
            S${index}N [expr {$index != $selected}]
    }
    return $result
}

# Every level of the three other inputs, with input `index` at `level`
proc others {index level} {
    set result {}
    for {set code 0} {$code < 8} {incr code} {
        set values {}
        set bit 0
        foreach other {0 1 2 3} {
            if {$other == $index} {
                lappend values $level
            } else {
                lappend values [expr {($code >> $bit) & 1}]
                incr bit
            }
        }
        lappend result $values
    }
    return $result
}

foreach index {0 1 2 3} {
    set select S$index
    set inverse S${index}N

    # Selected input to Y
    set variants [lmap values [others $index 0] {
        list [levels $index $values] [list [list A$index 1 rise] [list A$index 0 fall]]
    }]
    delay A$index Y -sense positive_unate -variants $variants

    # Select pair to Y from the no-select state, with the input high
    set variants [lmap values [others $index 1] {
        list [levels -1 $values] [list [list $select 1 $inverse 0 rise] [list $select 0 $inverse 1 fall]]
    }]
    delay $select Y -sense positive_unate -twin [list $inverse negative_unate] -variants $variants

    # Capacitance of the input with any select or none, and every level of
    # the other inputs
    set variants {}
    foreach selected {-1 0 1 2 3} {
        foreach values [others $index 0] {
            lappend variants [list [levels $selected $values] [list [list A$index 1] [list A$index 0]]]
        }
    }
    capacitance A$index -variants $variants

    # Capacitance of the select pair from the no-select state, at every
    # level of the four inputs
    set pulse [list [list $select 1 $inverse 0] [list $select 0 $inverse 1]]
    set variants [lmap values [concat [others $index 0] [others $index 1]] {
        list [levels -1 $values] $pulse
    }]
    capacitance $select -variants $variants
    capacitance $inverse -variants $variants

    # Energy of an input that is not selected, and of a select whose input is low
    power A$index -when "!$select" -start [levels -1 {0 0 0 0}] \
        -events [list [list A$index 1 rise] [list A$index 0 fall]]
    power $select -when "!A$index" -start [levels -1 {0 0 0 0}] \
        -events [list [list $select 1 $inverse 0 rise] [list $select 0 $inverse 1 fall]]
}

# Leakage of every legal state
foreach selected {-1 0 1 2 3} {
    for {set code 0} {$code < 16} {incr code} {
        set values [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}]
        set terms {}
        foreach index {0 1 2 3} value $values {
            lappend terms [expr {$value ? "A$index" : "!A$index"}]
        }
        foreach index {0 1 2 3} {
            lappend terms [expr {$index == $selected ? "S$index" : "!S$index"}]
        }
        leakage [join $terms &] -start [levels $selected $values] -events {}
    }
}
