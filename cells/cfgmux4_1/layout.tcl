# cfgmux4_1

wo::template dense7 -sites 18

set wn 0.60
set wp 0.42
set wk 0.42

# Transmission gates in two split-gate chains, A1 T1 m T0 A0 and A2 T2 m T3 A3,
# with every gate and every input strap within reach of a Metal2 track
set left_n [wo::device nmos -w $wn -ng 2 -x 0.72 -sd 0.465]
set left_p [wo::device pmos -w $wp -ng 2 -x 0.72 -sd 0.465 -y 1.79]
set right_n [wo::device nmos -w $wn -ng 2 -x 5.04 -sd 0.465]
set right_p [wo::device pmos -w $wp -ng 2 -x 5.04 -sd 0.465 -y 1.79]

# Pull-down stack between the chains, m at its left end and VSS at its right
set stack [wo::device nstack -w $wk -ng 4 -x 2.88 -pitch 0.31 -y 0.45]

# Inverters m to mb and mb to Y, sharing the supply column
wo::device nstack -w 0.60 -ng 1 -x 7.40 -sd {0.255 0.39}
wo::device nstack -w 0.60 -ng 1 -x 8.045 -sd {0.255 0.34}
wo::device pstack -w 0.64 -ng 1 -x 7.40 -sd {0.255 0.39} -y 1.57
wo::device pstack -w 0.64 -ng 1 -x 8.045 -sd {0.255 0.34} -y 1.57

# Gate contacts of the split columns: S on the NMOS below, SN on the PMOS above
set gates {S1 0.72 S0 1.65 S2 5.04 S3 5.97}
foreach {net x} $gates {
    wo::poly_contact $x 1.09 v
    wo::pin $net [list [expr {$x - 0.08}] 0.34 [expr {$x + 0.08}] 1.22]
    wo::poly_contact $x 1.57 v
    wo::pin ${net}N [list [expr {$x - 0.08}] 1.44 [expr {$x + 0.08}] 2.19]
}

# S0N and S2N reach their stack gates through poly in the band, under the input straps
wo::run 1.485 1.65 2.945 poly
wo::gate 2.88 1.00 1.55
wo::run 1.485 3.745 5.04 poly
wo::gate 3.81 1.00 1.55

# S1N and S3N reach theirs through poly along the top edge, over the narrow PMOS
foreach {column stack_gate} {0.72 3.19 5.97 3.50} {
    wo::gate $column 2.30 2.75
    wo::gate $stack_gate 1.00 2.75
    wo::run 2.685 [expr {min($column, $stack_gate) - 0.065}] [expr {max($column, $stack_gate) + 0.065}] poly
}

# Input straps from NMOS to PMOS contacts
foreach {net x} {A1 0.255 A0 2.115 A2 4.575 A3 6.435} {
    wo::pin $net [list [expr {$x - 0.08}] 0.34 [expr {$x + 0.08}] 2.14]
}

# m: chain straps and the stack's end up to a Metal1 line under the VDD rail,
# which runs on to the gate contact of the first inverter. The line keeps
# M1.b from a Via1 pad that lands on track 5 of a pin below it.
wo::strap 1.185 0.34 2.545
wo::strap 5.505 0.34 2.545
wo::strap 2.625 0.52 2.545
wo::run 2.465 1.105 7.53
wo::gate 7.40 0.87 1.57
wo::poly_contact 7.40 2.465 h

# Stack's VSS end
wo::rail VSS 4.065 0.80

# mb: strap of the first inverter and a band line to the second gate
wo::strap 7.145 0.34 2.19
wo::gate 8.045 0.87 1.57
wo::poly_contact 8.045 1.26 v
wo::run 1.26 7.065 8.125

# Shared supply column
wo::rail VSS 7.79 0.80
wo::rail VDD 7.79 1.59

# Y
wo::pin Y {8.305 0.34 8.465 2.19}
