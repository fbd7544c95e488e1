# cfgmux2_1 characterisation

drive 12e3
legal "S ^ SN"

output Y

# Start levels with S at `select`, SN its complement, and the two inputs
proc levels {select a0 a1} {
    list A0 $a0 A1 $a1 S $select SN [expr {!$select}]
}

# Selected input to Y, at either level of the other input
set variants [lmap level {0 1} {
    list [levels 0 0 $level] {{A0 1 rise} {A0 0 fall}}
}]
delay A0 Y -sense positive_unate -variants $variants
set variants [lmap level {0 1} {
    list [levels 1 $level 0] {{A1 1 rise} {A1 0 fall}}
}]
delay A1 Y -sense positive_unate -variants $variants

# Select pair to Y, from A0 to A1 and back, with the inputs at different levels
delay S Y -sense positive_unate -when "!A0&A1" -twin {SN negative_unate} \
    -start [levels 0 0 1] -events {{S 1 SN 0 rise} {S 0 SN 1 fall}}
delay S Y -sense negative_unate -when "A0&!A1" -twin {SN positive_unate} \
    -start [levels 0 1 0] -events {{S 1 SN 0 fall} {S 0 SN 1 rise}}

# Capacitance of each pin at every level of the others
foreach pin {A0 A1} {
    set variants {}
    foreach select {0 1} {
        foreach other {0 1} {
            set start [expr {$pin eq "A0" ? [levels $select 0 $other] : [levels $select $other 0]}]
            lappend variants [list $start [list [list $pin 1] [list $pin 0]]]
        }
    }
    capacitance $pin -variants $variants
}
set variants {}
foreach a0 {0 1} {
    foreach a1 {0 1} {
        lappend variants [list [levels 0 $a0 $a1] {{S 1 SN 0} {S 0 SN 1}}]
    }
}
capacitance S -variants $variants
capacitance SN -variants $variants

# Energy of an input that is not selected, and of the select pair with both inputs low
power A0 -when "S" -start [levels 1 0 0] -events {{A0 1 rise} {A0 0 fall}}
power A1 -when "!S" -start [levels 0 0 0] -events {{A1 1 rise} {A1 0 fall}}
power S -when "!A0&!A1" -start [levels 0 0 0] -events {{S 1 SN 0 rise} {S 0 SN 1 fall}}

# Leakage of every legal state
foreach select {0 1} {
    foreach a0 {0 1} {
        foreach a1 {0 1} {
            set when [join [list [expr {$a0 ? "A0" : "!A0"}] [expr {$a1 ? "A1" : "!A1"}] \
                [expr {$select ? "S" : "!S"}]] &]
            leakage $when -start [levels $select $a0 $a1] -events {}
        }
    }
}
