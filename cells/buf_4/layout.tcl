# buf_4

wo::template dense7 -sites 8

# Input stage: supply, A gate, mb, with A's contact in the band
wo::device nmos -w 0.68 -x 0.72
wo::device pmos -w 1.10 -x 0.72
wo::gate 0.72 0.87 1.57
wo::rail VSS 0.465 0.62
wo::rail VDD 0.465 1.64
wo::poly_contact 0.72 1.26
wo::pin A {0.16 1.18 0.85 1.34}

# Output stage: four fingers, Y on the outer and middle contacts
wo::device nmos -w 0.68 -ng 4 -x 1.795
wo::device pmos -w 1.10 -ng 4 -x 1.795
foreach x {1.795 2.305 2.815 3.325} {
    wo::gate $x 0.87 1.57
}
foreach x {2.05 3.07} {
    wo::rail VSS $x 0.62
    wo::rail VDD $x 1.64
}

# mb: the input stage's contacts joined around the landing of A's pin, to a
# contact in the gap and a poly bar through the band to the four output gates
wo::rect metal1 0.895 0.75 1.205 0.91
wo::rect metal1 0.895 1.61 1.205 1.77
wo::rect metal1 1.045 0.75 1.205 1.77
wo::poly_contact 1.20 1.26 v
wo::run 1.26 1.20 3.39 poly

# Y: drain straps joined by a band line over the poly bar
foreach x {1.54 2.56 3.58} {
    wo::pin Y [list [expr {$x - 0.08}] 0.34 [expr {$x + 0.08}] 2.60]
}
wo::pin Y {1.46 1.18 3.66 1.34}
