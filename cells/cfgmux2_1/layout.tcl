# cfgmux2_1

wo::template dense7 -sites 9

# Inverters Y, mb gate, supply, m gate, mb at the left. The output
# inverter takes the whole band, and the first keeps its PMOS under the
# Metal1 line of m.
wo::device nstack -w 0.68 -ng 1 -x 0.595 -sd {0.34 0.255}
wo::device nstack -w 0.60 -ng 1 -x 1.24 -sd {0.39 0.255}
wo::device pstack -w 1.10 -ng 1 -x 0.595 -sd {0.34 0.255} -y 1.57
wo::device pstack -w 0.64 -ng 1 -x 1.24 -sd {0.39 0.255} -y 1.57
foreach x {0.595 1.24} {
    wo::gate $x 0.87 1.57
}
wo::rail VSS 0.85 0.62
wo::rail VDD 0.85 1.64

# Transmission gates A1 T1 m T0 A0, with every gate and every input strap
# within reach of a Metal2 track
set w 0.42
wo::device nmos -w $w -ng 2 -x 2.655 -sd 0.465
wo::device pmos -w $w -ng 2 -x 2.655 -sd 0.465 -y 1.79

# S: contact on the NMOS of T1, and poly along the top edge and down the gap
# left of the chain to the PMOS of T0
wo::poly_contact 2.655 0.91 v
wo::pin S {2.575 0.34 2.735 1.04}
wo::run 0.825 1.715 2.655 poly
wo::gate 1.78 0.76 2.75
wo::gate 3.585 2.30 2.75
wo::run 2.685 1.715 3.65 poly

# SN: contact on the NMOS of T0, and poly through the band to the PMOS of T1
wo::poly_contact 3.585 0.91 v
wo::pin SN {3.505 0.34 3.665 1.04}
wo::gate 2.655 1.24 1.61
wo::run 1.305 2.59 3.65 poly
wo::gate 3.585 1.06 1.37

# Inputs from NMOS to PMOS contacts
wo::pin A1 {2.11 0.34 2.27 2.19}
wo::pin A0 {3.97 0.34 4.13 2.19}

# m: chain strap up to a Metal1 line under the VDD rail, on to the gate of
# the first inverter
wo::strap 3.12 0.34 2.545
wo::run 2.465 1.11 3.20
wo::gate 1.24 2.30 2.60
wo::poly_contact 1.24 2.465 h

# mb: strap of the first inverter and a band line to the second gate
wo::strap 1.495 0.34 2.19
wo::poly_contact 0.595 1.26 v
wo::run 1.26 0.515 1.575

# Y
wo::pin Y {0.175 0.34 0.335 2.60}
