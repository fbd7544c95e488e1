# buf_1

wo::template dense7 -sites 4

# Y, output gate, supply, input gate, mb. The input stage keeps its PMOS low
# enough for the A contact above it, under the VDD rail.
wo::device nstack -w 0.68 -ng 1 -x 0.51 -sd {0.255 0.255}
wo::device nstack -w 0.42 -ng 1 -x 1.16 -sd {0.395 0.255}
wo::device pstack -w 1.10 -ng 1 -x 0.51 -sd {0.255 0.255} -y 1.57
wo::device pstack -w 0.64 -ng 1 -x 1.16 -sd {0.395 0.255} -y 1.57
foreach x {0.51 1.16} {
    wo::gate $x 0.87 1.57
}
wo::rail VSS 0.765 0.62
wo::rail VDD 0.765 1.64

# A: contact on the input gate above its PMOS, with a pin across two tracks
wo::gate 1.16 2.30 2.60
wo::poly_contact 1.16 2.465 h
wo::pin A {1.03 2.385 1.76 2.545}

# mb: strap of the input stage and a band line to a contact over the supply
# column, then poly to the output gate
wo::strap 1.415 0.34 2.19
wo::run 1.26 0.635 1.495
wo::poly_contact 0.765 1.26 h
wo::rect poly 0.445 1.11 0.765 1.41

# Y
wo::pin Y {0.175 0.34 0.335 2.60}
