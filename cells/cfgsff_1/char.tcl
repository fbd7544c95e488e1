# cfgsff_1 characterisation

drive 14e3
storage ff IQ IQN {clocked_on CLK next_state D}
output Q IQ

# Clock to output, after a load of the other level
delay CLK Q -type rising_edge -sense non_unate -start {D 0 CLK 0} \
    -events {{CLK 1} {CLK 0 D 1} {CLK 1 rise} {CLK 0 D 0} {CLK 1 fall}}

# Data against the rising clock
constraint setup_rising D CLK \
    -rise {start {D 0 CLK 0} events {{CLK 1} {CLK 0} {D 1 moving} {CLK 1 fixed}} output {Q 1} follows fixed} \
    -fall {start {D 1 CLK 0} events {{CLK 1} {CLK 0} {D 0 moving} {CLK 1 fixed}} output {Q 0} follows fixed}
constraint hold_rising D CLK \
    -rise {start {D 1 CLK 0} events {{CLK 1} {CLK 0} {D 0} {CLK 1 fixed} {D 1 moving}} output {Q 0} follows fixed} \
    -fall {start {D 0 CLK 0} events {{CLK 1} {CLK 0} {D 1} {CLK 1 fixed} {D 0 moving}} output {Q 1} follows fixed}

# Clock pulse widths, high for the slave and low for the master
constraint min_pulse_width CLK CLK \
    -rise {start {D 0 CLK 0} events {{CLK 1} {CLK 0} {D 1} {CLK 1 fixed} {CLK 0 moving}} output {Q 1} follows fixed} \
    -fall {start {D 0 CLK 1} events {{CLK 0} {CLK 1} {D 1} {CLK 0 fixed} {CLK 1 moving}} output {Q 1} follows moving}

# Input capacitance at either clock level with either stored level
set variants {}
foreach stored {0 1} {
    set toggle [list [list D [expr {!$stored}]] [list D $stored]]
    lappend variants [list [list D $stored CLK 0] [list {CLK 1} {CLK 0} {*}$toggle]]
    lappend variants [list [list D $stored CLK 0] [list {CLK 1} {CLK 0} {CLK 1} {*}$toggle]]
}
capacitance D -variants $variants
capacitance CLK -variants {{{D 0 CLK 0} {{CLK 1} {CLK 0} {CLK 1} {CLK 0}}} {{D 1 CLK 0} {{CLK 1} {CLK 0} {CLK 1} {CLK 0}}}}

# Energy of inputs that leave the output still
power D -start {D 0 CLK 0} -events {{D 1 rise} {D 0 fall}}
power CLK -when "!D&!Q" -start {D 0 CLK 0} -events {{CLK 1} {CLK 0} {CLK 1 rise} {CLK 0 fall}}
power CLK -when "D&Q" -start {D 1 CLK 0} -events {{CLK 1} {CLK 0} {CLK 1 rise} {CLK 0 fall}}

# Leakage of each clock and data level with each stored level
foreach clk {0 1} {
    foreach d {0 1} {
        foreach q {0 1} {
            set events [list {CLK 1} {CLK 0}]
            if {$clk} {
                lappend events {CLK 1}
            }
            lappend events [list D $d]
            set when [join [list [expr {$clk ? "CLK" : "!CLK"}] [expr {$d ? "D" : "!D"}] \
                [expr {$q ? "Q" : "!Q"}]] &]
            leakage $when -start [list D $q CLK 0] -events $events
        }
    }
}
