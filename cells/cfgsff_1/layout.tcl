# cfgsff_1

wo::template dense7 -sites 15

set wn 0.42
set wp 0.52

# Clock inverters at the left edge. Their PMOS is 0.42 wide, so that the shared
# supply contact leaves room for the upper cn wire that passes under it.
wo::device nmos -w $wn -ng 2 -x 0.51
wo::device pmos -w 0.42 -ng 2 -x 0.51

# master gate with its D strap 0.34 away, master feedback stack
wo::device nmos -w $wn -x 2.125 -sd 0.34
wo::device pmos -w $wp -x 2.125 -sd 0.34
wo::device nstack -w $wn -ng 2 -x 2.72
wo::device pstack -w $wp -ng 2 -x 2.72

# master inverter and slave gate, slave feedback stack, slave inverter
wo::device nmos -w $wn -ng 2 -x 3.54
wo::device pmos -w $wp -ng 2 -x 3.54
wo::device nstack -w $wn -ng 2 -x 4.56
wo::device pstack -w $wp -ng 2 -x 4.56
wo::device nmos -w $wn -x 5.38
wo::device pmos -w $wp -x 5.38

# Q inverter, far enough right for its output strap to lie on a Metal2 track
wo::device nmos -w $wn -x 6.675
wo::device pmos -w $wp -x 6.675

# supply contacts to the rails
foreach x {0.765 3.285 5.125 6.93} {
    wo::rail VSS $x 0.62
}
wo::rail VDD 0.765 2.32
foreach x {3.285 5.125 6.93} {
    wo::rail VDD $x 2.22
}

# common-gate columns
foreach x {0.51 1.02} {
    wo::gate $x 0.87 2.07
}
foreach x {3.03 3.54 4.87 5.38 6.675} {
    wo::gate $x 0.87 1.97
}

# CLK pin over the cn column
wo::poly_contact 0.51 1.47
wo::pin CLK {0.175 1.155 0.335 1.785}
wo::pin CLK {0.175 1.365 0.64 1.575}

# The NMOS and PMOS drains of cn meet only through the poly of the cp inverter,
# which leaves the band over their column to the CLK pin.
wo::strap 0.255 0.34 0.975
wo::run 0.895 0.175 0.935
wo::gate_contact 0.935 0.93 1.02 v
wo::strap 0.255 1.965 2.60
wo::run 2.045 0.175 0.935
wo::gate_contact 0.935 2.01 1.02 v

# cn to the master NMOS gate in poly, then in Metal1 to the master feedback and the slave.
# Contacts on the feedback stacks sit 0.085 off their gates, away from the stack
# neighbour, so that the stacks keep the least gate pitch of 0.31.
wo::run 0.825 0.955 2.19 poly
wo::poly_contact 2.125 0.91 v
wo::strap 2.125 0.78 2.01
wo::run 1.93 2.045 2.635
wo::gate_contact 2.635 1.93 2.72
wo::strap 2.635 1.51 2.01
wo::run 1.59 2.555 3.995

# cn to the slave PMOS gate, poly to the slave feedback NMOS
wo::gate_contact 3.995 1.59 4.05
wo::gate 4.05 1.26 1.97
wo::rect poly 3.985 1.26 4.145 1.59
wo::run 1.325 3.985 4.625 poly
wo::gate 4.56 0.87 1.39

# cp to the master PMOS gate and feedback NMOS in poly under the D strap
wo::strap 1.275 0.34 2.60
wo::poly_contact 1.415 1.30 v
wo::run 1.305 1.265 2.785 poly
wo::gate 2.125 1.24 1.97
wo::gate 2.72 0.87 1.37

# cp to the slave NMOS gate and feedback PMOS
wo::gate_contact 2.635 1.25 2.72
wo::run 1.25 2.635 4.555
wo::gate_contact 3.935 0.93 4.05 v
wo::strap 3.935 0.80 1.33
wo::strap 4.475 1.17 2.01
wo::gate_contact 4.475 1.93 4.56

# D strap, tab over the Metal2 track
wo::pin D {1.705 0.34 1.865 2.60}
wo::pin D {1.60 1.61 1.76 2.60}

# The storage nodes cross the band in Metal2 because cn and cp cross them in Metal1.
# A Via1 pad with its contact alone is under M1.d, so pads are widened where no wire joins.

# m1 to the master inverter
wo::bridge 2.465 0.48 2.41
wo::rect metal1 2.245 2.22 2.545 2.60
wo::strap 2.465 0.34 0.99
wo::run 0.91 2.385 3.555
wo::gate_contact 3.425 0.91 3.54

# m2 back to the master feedback
wo::bridge 3.795 0.48 2.41
wo::rect metal1 3.645 0.31 3.945 0.62
wo::strap 3.795 1.85 2.60
wo::run 1.93 3.115 3.795
wo::gate_contact 3.115 1.93 3.03

# s1 to the slave inverter, poly on to the Q inverter
wo::bridge 4.305 0.48 2.41
wo::rect metal1 4.16 2.22 4.45 2.60
wo::strap 4.305 0.34 0.99
wo::run 0.91 4.225 5.345
wo::gate_contact 5.265 0.93 5.38 v
wo::run 1.325 5.38 6.675 poly

# s2 back to the slave feedback
wo::strap 5.635 0.34 2.60
wo::run 1.93 4.955 5.635
wo::gate_contact 4.955 1.93 4.87

# Q strap on the Metal2 track
wo::pin Q {6.34 0.34 6.50 2.60}
