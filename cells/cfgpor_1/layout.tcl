# cfgpor_1

# The resistor takes the right of the cell without NWell or pSD, so the
# template's implant is hinted over the devices only. A strip of NWell stays
# along the right side, because a neighbour's PMOS relies on it for NW.c.
set sites 70
set devices 6.24
wo::template dense7 -sites $sites -psd no
set width [expr {$sites * [wo::template::get site_width]}]
set strip [wo::template::rule NW_a]
wo::erase nwell [list $devices [wo::template::get well_edge] [expr {$width - $strip}] 3.25]

# substrate tie for sub, and NWell tie for VDD with pSD over the devices
wo::pin sub [wo::sub_tie]
wo::vdd_tie $devices

# Output inverter and hysteresis device: CLR, MN2, VSS, MF, sense, with
# MP2 over MN2
wo::device nmos -w 0.30 -ng 2 -x 1.455 -y 0.31
wo::device pmos -w 0.50 -x 1.455 -y 2.17
wo::gate 1.455 0.75 1.99
wo::rail VSS 1.71 0.50
wo::rail VDD 1.71 2.30
wo::pin CLR {1.12 0.34 1.28 2.60}

# Diode: sense, MD, VSS, with its gate on its own drain
wo::device nmos -w 0.68 -l 0.50 -x 3.17
wo::rail VSS 3.61 0.88
wo::run 0.48 2.14 2.81
wo::strap 2.22 0.34 0.56
wo::strap 2.73 0.34 1.26
wo::poly_contact 2.73 1.18 v
wo::rect poly 2.58 1.03 3.42 1.33

# Mirror MN1 under the weak load MP1, whose gate is on VSS
wo::device nmos -w 0.15 -l 1.20 -x 4.96 -y 0.37
wo::device pmos -w 0.15 -l 2.40 -x 4.36 -y 2.30
wo::rail VDD 2.97 2.30
wo::rect poly 4.02 1.98 4.32 2.30
wo::poly_contact 4.17 1.98 v
wo::strap 4.17 0 2.13

# sense: poly from the diode's gate to the mirror's gate and on to a
# contact beside the resistor
wo::run 1.10 3.17 6.15 poly
wo::rect poly 4.895 0.65 5.025 1.165
wo::poly_contact 6.15 1.10 v
wo::rect metal1 6.07 0.62 6.98 0.78
wo::rect metal1 6.07 0.62 6.23 1.10

# trip: drains of the mirror and the load, and poly to the gates of MF,
# MN2 and MP2
wo::strap 5.75 0.34 2.55
wo::poly_contact 5.75 1.58 h
wo::run 1.58 1.39 5.75 poly
wo::rect poly 1.90 0.75 2.03 1.645

# Resistor: three bars in series from sense at the lower left to VDD at
# the upper right
set bars [wo::device rhigh -w 0.5 -l 25.2 -m 3 -x 6.75 -y 0.45]
lassign [dict get $bars left] left1 left2 left3
lassign [dict get $bars right] right1 right2 right3
wo::rect metal1 [lindex $right1 0] [lindex $right1 1] [lindex $right2 2] [lindex $right2 3]
wo::rect metal1 [lindex $left2 0] [lindex $left2 1] [lindex $left3 2] [lindex $left3 3]
wo::rect metal1 [lindex $left1 0] [lindex $left1 1] [lindex $left1 2] [lindex $left1 3]
wo::strap [expr {([lindex $right3 0] + [lindex $right3 2]) / 2.0}] [lindex $right3 1] 2.94
