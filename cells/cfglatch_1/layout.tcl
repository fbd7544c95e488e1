# cfglatch_1

wo::template dense7 -sites 14

set wn 0.42
set wp 0.52

# write strobe inverter at the left edge
wo::device nmos -w $wn -x 0.51
wo::device pmos -w $wp -x 0.51

# transmission gate and enable column with wider contact spacing, then CLR and sb
wo::device nmos -w $wn -ng 2 -x 1.82 -sd 0.34
wo::device nmos -w $wn -ng 2 -x 3.095
wo::device pmos -w $wp -x 1.82 -sd 0.34
wo::device pstack -w $wp -ng 3 -x 2.50 -pitch {0.595 0.51} -sd {0.34 0.255}

# loop inverter and QN inverter, then Q inverter
wo::device nmos -w $wn -ng 2 -x 4.675
wo::device pmos -w $wp -ng 2 -x 4.675
wo::device nmos -w $wn -x 6.205
wo::device pmos -w $wp -x 6.205

# supply contacts to the rails
foreach x {0.255 3.35 4.93 5.95} {
    wo::rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.62
}
foreach x {0.255 3.86 4.93 5.95} {
    wo::rect metal1 [expr {$x - 0.08}] 2.22 [expr {$x + 0.08}] 2.94
}

# common-gate columns across the band
foreach x {0.51 3.095 3.605 4.675 5.185 6.205} {
    wo::rect poly [expr {$x - 0.065}] 0.87 [expr {$x + 0.065}] 1.97
}

# WE: pin over the supply column, poly to the strobe inverter and the NMOS of the gate
wo::poly_contact 0.255 1.68 v
wo::rect poly 0.105 1.53 0.575 1.83
wo::pin WE {0.175 0.80 0.335 2.04}
wo::rect poly 0.445 0.76 1.885 0.89
wo::poly_contact 1.82 0.91 v
wo::poly_contact 2.50 1.93
wo::rect metal1 1.74 0.78 1.90 2.01
wo::rect metal1 1.74 1.85 2.63 2.01

# WEN: strap of the strobe inverter, poly to the PMOS of the gate and the enable NMOS
wo::rect metal1 0.685 0.34 0.845 2.60
wo::poly_contact 0.905 1.305 v
wo::rect poly 0.905 1.24 2.565 1.37
wo::rect poly 1.755 1.24 1.885 1.97
wo::rect poly 2.435 0.87 2.565 1.37

# D: strap with two tabs over the Metal2 track
wo::pin D {1.40 0.34 1.56 2.60}
wo::pin D {1.12 0.76 1.56 0.92}
wo::pin D {1.12 1.60 1.56 1.76}

# store: Metal2 between the NMOS and PMOS contacts, Metal1 to the loop inverters
wo::via1 2.16 0.48
wo::via1 2.16 2.41
wo::rect metal2 2.06 0.48 2.26 2.41
wo::rect metal1 2.015 2.22 2.305 2.60
wo::rect metal1 2.08 0.34 2.24 1.33
wo::rect metal1 2.08 1.17 4.16 1.33
wo::poly_contact 4.03 1.25
wo::rect poly 4.03 1.185 5.25 1.315

# n1 under the band
wo::rect metal1 2.76 0.34 2.92 0.99
wo::rect metal1 3.78 0.34 3.94 0.99
wo::rect metal1 2.76 0.83 3.94 0.99

# CLR pin over the PMOS of its column
wo::poly_contact 3.095 1.93
wo::pin CLR {3.015 1.85 3.175 2.60}

# sb: strap of the loop inverter to the NOR column
wo::rect metal1 4.34 0.34 4.50 2.60
wo::poly_contact 3.605 1.93
wo::rect metal1 3.475 1.85 4.50 2.01

# QN: strap, tabs over the Metal2 track, poly to the Q inverter
wo::pin QN {5.36 0.34 5.52 2.60}
wo::poly_contact 5.61 1.26 v
wo::pin QN {5.36 1.13 5.69 1.39}
wo::pin QN {5.36 1.60 5.60 1.76}
wo::rect poly 5.61 1.195 6.27 1.325

# Q: strap on the Metal2 track
wo::pin Q {6.38 0.34 6.54 2.60}
