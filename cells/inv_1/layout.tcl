# inv_1

wo::template dense7 -sites 3

# One common-gate column, with Y on the rightmost Metal2 track
wo::device nmos -w 0.68 -x 0.925
wo::device pmos -w 1.10 -x 0.925
wo::gate 0.925 0.95 1.57

# Supply contacts to the rails
wo::rail VSS 0.67 0.62
wo::rail VDD 0.67 2.22

# A: gate contact in the band, with a pin across two Metal2 tracks
wo::poly_contact 0.72 1.26
wo::pin A {0.16 1.18 0.85 1.34}

# Y: strap from drain to drain
wo::pin Y {1.10 0.34 1.26 2.60}
