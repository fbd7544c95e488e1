# tie_1

wo::template dense7 -sites 4

# NMOS chain LO, VSS, lo_gate and PMOS chain hi_gate, VDD, HI, every NMOS
# gate on hi_gate and every PMOS gate on lo_gate
set w 0.42
wo::device nmos -w $w -ng 2 -x 0.51
wo::device pmos -w $w -ng 2 -x 0.51 -y 1.79

# Supply contacts to the rails
wo::rail VSS 0.765 0.50
wo::rail VDD 0.765 2.00

# hi_gate: poly bar over the NMOS, up the left edge to a contact, and Metal1
# to the left PMOS contact
wo::run 0.825 0.19 1.085 poly
wo::gate 0.255 0.76 1.28
wo::poly_contact 0.255 1.28 v
wo::strap 0.255 1.15 2.15

# lo_gate: poly bar over the PMOS under the VDD rail, down the right gate to a
# contact, and Metal1 to the right NMOS contact
foreach x {0.51 1.02} {
    wo::gate $x 2.30 2.75
}
wo::run 2.685 0.445 1.085 poly
wo::poly_contact 1.275 1.46 v
wo::rect poly 0.955 1.48 1.275 1.61
wo::strap 1.275 0.34 1.59

# Outputs on the Metal2 tracks at x = 0.24 and 1.20
wo::pin LO {0.175 0.34 0.335 0.92}
wo::pin HI {1.12 1.85 1.355 2.60}
