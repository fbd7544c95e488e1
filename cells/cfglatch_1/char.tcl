# cfglatch_1 characterisation

drive 14e3
legal "!(CLR & WE)"
storage latch IQ IQN {enable WE data_in D clear CLR}
output Q IQ
output QN IQN

# Transparent path while WE is high
delay D Q -sense positive_unate -start {D 0 WE 1 CLR 0} -events {{D 1 rise} {D 0 fall}}
delay D QN -sense negative_unate -start {D 0 WE 1 CLR 0} -events {{D 1 fall} {D 0 rise}}

# Opening edge, after a write of the other level
set opening {{WE 1} {WE 0} {D 1} {WE 1 rise} {WE 0} {D 0} {WE 1 fall}}
delay WE Q -type rising_edge -sense non_unate -start {D 0 WE 0 CLR 0} -events $opening
set opening {{WE 1} {WE 0} {D 1} {WE 1 fall} {WE 0} {D 0} {WE 1 rise}}
delay WE QN -type rising_edge -sense non_unate -start {D 0 WE 0 CLR 0} -events $opening

# Clear while closed, with D at either level
foreach output {Q QN} edge {fall rise} sense {negative_unate positive_unate} {
    set variants {}
    foreach level {0 1} {
        lappend variants [list {D 1 WE 0 CLR 0} [list {WE 1} {WE 0} [list D $level] [list CLR 1 $edge]]]
    }
    delay CLR $output -type clear -sense $sense -variants $variants
}

# Data against the closing edge
constraint setup_falling D WE \
    -rise {start {D 0 WE 1 CLR 0} events {{D 1 moving} {WE 0 fixed}} output {Q 1} follows moving} \
    -fall {start {D 1 WE 1 CLR 0} events {{D 0 moving} {WE 0 fixed}} output {Q 0} follows moving}
constraint hold_falling D WE \
    -rise {start {D 0 WE 1 CLR 0} events {{WE 0 fixed} {D 1 moving}} output {Q 0} follows none} \
    -fall {start {D 1 WE 1 CLR 0} events {{WE 0 fixed} {D 0 moving}} output {Q 1} follows none}

# Pulse widths of the write strobe and the clear
constraint min_pulse_width WE WE \
    -rise {start {D 0 WE 0 CLR 0} events {{WE 1} {WE 0} {D 1} {WE 1 fixed} {WE 0 moving}} output {Q 1} follows fixed}
constraint min_pulse_width CLR CLR \
    -rise {start {D 1 WE 0 CLR 0} events {{WE 1} {WE 0} {CLR 1 fixed} {CLR 0 moving}} output {Q 0} follows fixed}

# Input capacitance in every legal state of the other inputs and, where
# the latch is closed, with either stored level
set variants {{{D 0 WE 1 CLR 0} {{D 1} {D 0}}}}
foreach stored {0 1} {
    set other [expr {!$stored}]
    lappend variants [list [list D $stored WE 0 CLR 0] [list {WE 1} {WE 0} [list D $other] [list D $stored]]]
}
lappend variants {{D 0 WE 0 CLR 0} {{CLR 1} {D 1} {D 0}}}
capacitance D -variants $variants

set variants {}
foreach stored {0 1} {
    foreach level {0 1} {
        lappend variants [list [list D $stored WE 0 CLR 0] [list {WE 1} {WE 0} [list D $level] {WE 1} {WE 0}]]
    }
}
capacitance WE -variants $variants

set variants {}
foreach stored {0 1} {
    foreach level {0 1} {
        lappend variants [list [list D $stored WE 0 CLR 0] [list {WE 1} {WE 0} [list D $level] {CLR 1} {CLR 0}]]
    }
}
capacitance CLR -variants $variants

# Energy of inputs that leave the outputs still
power D -when "!WE" -start {D 0 WE 0 CLR 0} -events {{D 1 rise} {D 0 fall}}
power WE -when "!D&!Q" -start {D 0 WE 0 CLR 0} -events {{WE 1} {WE 0} {WE 1 rise} {WE 0 fall}}
power CLR -when "!WE&!Q" -start {D 0 WE 0 CLR 0} -events {{WE 1} {WE 0} {CLR 1 rise} {CLR 0 fall}}

# Leakage of each legal input state with each stored level
foreach d {0 1} {
    foreach we {0 1} {
        foreach clr {0 1} {
            if {$we && $clr} {
                continue
            }
            foreach q {0 1} {
                if {($we && $q != $d) || ($clr && $q)} {
                    continue
                }
                set when [join [list [expr {$d ? "D" : "!D"}] [expr {$we ? "WE" : "!WE"}] \
                    [expr {$clr ? "CLR" : "!CLR"}] [expr {$q ? "Q" : "!Q"}]] &]
                leakage $when -start [list D $q WE 0 CLR 0] \
                    -events [list {WE 1} {WE 0} [list D $d] [list WE $we] [list CLR $clr]]
            }
        }
    }
}
