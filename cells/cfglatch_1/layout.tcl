# cfglatch_1

wo::template dense7 -sites 13

set wn 0.42
set wp 0.52

# write strobe inverter at the left edge
wo::device nmos -w $wn -x 0.51
wo::device pmos -w $wp -x 0.51

# transmission gate with its D strap 0.34 from the gate, then enable, CLR and sb columns
wo::device nstack -w $wn -ng 1 -x 1.615 -sd {0.34 0.255}
wo::device pstack -w $wp -ng 1 -x 1.615 -sd {0.34 0.255}
wo::device nmos -w $wn -ng 3 -x 2.125
wo::device pstack -w $wp -ng 3 -x 2.125 -pitch 0.51

# loop inverter and QN inverter, then Q inverter
wo::device nmos -w $wn -ng 2 -x 4.165
wo::device pmos -w $wp -ng 2 -x 4.165
wo::device nmos -w $wn -x 5.695
wo::device pmos -w $wp -x 5.695

# supply contacts to the rails
foreach x {0.255 2.89 4.42 5.44} {
    wo::rail VSS $x 0.62
}
foreach x {0.255 3.40 4.42 5.44} {
    wo::rail VDD $x 2.22
}

# common-gate columns across the band
foreach x {0.51 2.635 3.145 4.165 4.675 5.695} {
    wo::gate $x 0.87 1.97
}

# WE: pin over the supply column, poly to the strobe inverter and the NMOS of the gate,
# Metal1 from that gate to the PMOS of the enable column
wo::poly_contact 0.255 1.68 v
wo::rect poly 0.105 1.53 0.575 1.83
wo::pin WE {0.175 0.80 0.335 2.04}
wo::rect poly 0.445 0.76 1.68 0.89
wo::poly_contact 1.615 0.91 v
wo::poly_contact 2.125 1.93
wo::rect metal1 1.535 0.78 1.695 2.01
wo::rect metal1 1.535 1.85 2.255 2.01

# WEN: strap of the strobe inverter, poly to the PMOS of the gate and the enable NMOS
wo::strap 0.765 0.34 2.60
wo::poly_contact 0.905 1.305 v
wo::rect poly 0.905 1.24 2.19 1.37
wo::rect poly 1.55 1.24 1.68 1.97
wo::rect poly 2.06 0.87 2.19 1.37

# D: strap on the Metal2 track
wo::pin D {1.195 0.34 1.355 2.60}

# store: Metal2 between the NMOS and PMOS contacts, Metal1 and poly to the loop inverters
wo::bridge 1.87 0.48 2.41
wo::rect metal1 1.725 2.22 2.015 2.60
wo::rect metal1 1.875 0.34 2.035 1.33
wo::rect metal1 1.875 1.17 3.62 1.33
wo::poly_contact 3.54 1.30 v
wo::rect poly 3.54 1.235 4.74 1.365

# n1 under the band
wo::rect metal1 2.30 0.34 2.46 0.99
wo::rect metal1 3.32 0.34 3.48 0.99
wo::rect metal1 2.30 0.83 3.48 0.99

# CLR pin over the PMOS of its column
wo::poly_contact 2.635 1.93
wo::pin CLR {2.555 1.85 2.715 2.60}

# sb: strap of the loop inverter to the NOR column
wo::strap 3.91 0.34 2.60
wo::poly_contact 3.145 1.93
wo::rect metal1 3.015 1.85 3.99 2.01

# QN: strap with tabs over the Metal2 track, poly to the Q inverter
wo::pin QN {4.85 0.34 5.01 2.60}
wo::poly_contact 5.10 1.26 v
wo::pin QN {4.85 1.13 5.18 1.39}
wo::pin QN {4.85 1.60 5.18 1.76}
wo::rect poly 5.10 1.195 5.76 1.325

# Q: strap on the Metal2 track
wo::pin Q {5.87 0.34 6.03 2.60}
