# cfgpor_1

# The resistor takes the right of the cell without NWell, and the template's
# pSD is hinted over the devices and around the resistor. A strip of NWell
# stays along the right side, because a neighbour's PMOS relies on it for
# NW.c. At 82 sites the cell fits between two tap_1 of a row.
set sites 82
set devices 15.20
wo::template dense7 -sites $sites -psd no
set width [expr {$sites * [wo::template::get site_width]}]
set strip [wo::template::rule NW_a]
wo::erase nwell [list $devices [wo::template::get well_edge] [expr {$width - $strip}] 3.25]

# substrate tie for sub, and NWell tie for VDD with pSD over the devices
wo::pin sub [wo::sub_tie]
wo::vdd_tie $devices

# Output inverter MN2 and MP2 on b: CLR, then the supplies
wo::device nmos -w 0.30 -x 1.455 -y 0.31
wo::device pmos -w 0.50 -x 1.455 -y 2.17
wo::gate 1.455 0.75 1.99
wo::rail VSS 1.71 0.50
wo::rail VDD 1.71 2.30
wo::pin CLR {1.12 0.34 1.28 2.60}

# Hold stage: MNB and the long MPB on a drive b, which also carries the gate
# of the capacitor MC
wo::device nmos -w 0.15 -x 2.52 -y 0.37
wo::device pmos -w 0.15 -l 3.6 -x 4.24 -y 2.30
wo::rail VSS 2.775 0.50
wo::rail VDD 6.23 2.30
set capacitor [wo::device nmos -w 0.60 -l 2.0 -x 4.51]
foreach contact [dict get $capacitor sd] {
    wo::rail VSS [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}] 0.60
}

# b: a strap from MNB to MPB, with poly contacts to the output gates and MC
wo::strap 2.245 0.40 2.45
wo::gate_contact 1.95 1.26 1.455
wo::run 1.26 1.95 3.90
wo::rect poly 3.75 1.00 4.05 1.41
wo::poly_contact 3.90 1.26

# a: MNB's gate joins MPB's in poly, and a run below the PMOS takes a from
# the restoring inverter to MPB and to the feedback device MPF
wo::gate 2.52 0.60 2.20
wo::rect poly 5.74 1.85 6.04 2.20
wo::poly_contact 5.89 2.00
wo::run 2.00 5.89 8.32

# Restoring inverter MNA and MPA on trip, a on the left
wo::device nmos -w 0.15 -x 7.055 -y 0.37
wo::device pmos -w 0.15 -x 7.055 -y 2.30
wo::gate 7.055 0.60 2.20
wo::strap 6.80 0.40 2.45
wo::rail VSS 7.31 0.50
wo::rail VDD 7.31 2.30

# Feedback device MPF on a: VDD, then trip
wo::device pmos -w 0.15 -l 0.5 -x 8.32 -y 2.30
wo::rail VDD 7.88 2.30
wo::rect poly 8.17 1.85 8.47 2.20
wo::poly_contact 8.32 2.00
wo::strap 8.76 1.50 2.45
wo::rect metal1 8.68 1.50 9.10 1.66
wo::poly_contact 9.10 1.58 h

# Diode MD in two fingers: sense, VSS, sense, with its gates on sense
wo::device nmos -w 0.68 -l 1.0 -ng 2 -x 9.12
wo::rail VSS 9.81 0.60
wo::strap 8.43 0.34 1.26
wo::strap 11.19 0.34 1.26
wo::poly_contact 8.43 1.18 v
wo::poly_contact 11.19 1.18 v
wo::rect poly 8.55 1.03 8.65 1.165
wo::rect poly 10.97 1.03 11.07 1.165

# Mirror MN1 under the weak load MP1, whose gate is on VSS
wo::device nmos -w 0.42 -l 2.4 -x 13.09
wo::device pmos -w 0.30 -l 4.8 -x 11.89 -y 2.30
wo::rail VSS 11.70 0.50
wo::rail VDD 9.30 2.40
wo::rect poly 12.93 1.85 13.23 2.20
wo::poly_contact 13.08 2.00 v
wo::strap 13.08 0 2.13

# sense: poly from the diode's gates to the mirror's gate and on to a
# contact beside the resistor
wo::run 1.10 8.43 14.93 poly
wo::rect poly 11.89 0.80 14.29 1.165
wo::poly_contact 14.93 1.10 v

# trip: drains of the mirror and the load, and poly to the gates of MNA and
# MPA and to MPF's drain
wo::strap 14.48 0.34 2.55
wo::poly_contact 14.48 1.58 h
wo::run 1.58 6.99 14.48 poly

# Resistor: three bars in series from sense at the lower left to VDD at
# the upper right
set bars [wo::device rhigh -w 0.5 -l 22.0 -m 3 -x 15.71 -y 0.42]
lassign [dict get $bars left] left1 left2 left3
lassign [dict get $bars right] right1 right2 right3
wo::rect metal1 14.85 [lindex $left1 1] [lindex $left1 2] [expr {[lindex $left1 1] + 0.16}]
wo::rect metal1 14.85 [lindex $left1 1] 15.01 1.18
wo::rect metal1 [lindex $left1 0] [lindex $left1 1] [lindex $left1 2] [lindex $left1 3]
wo::rect metal1 [lindex $right1 0] [lindex $right1 1] [lindex $right2 2] [lindex $right2 3]
wo::rect metal1 [lindex $left2 0] [lindex $left2 1] [lindex $left3 2] [lindex $left3 3]
wo::strap [expr {([lindex $right3 0] + [lindex $right3 2]) / 2.0}] [lindex $right3 1] 2.94

# pSD along the whole top edge, pSD.a tall and EXTB.c above the resistor's
# pSD, so that the implant runs on along the row as every other cell's does.
# Islands of pSD at the ends of the resistor met those of a neighbouring row
# in pSD necks. The band reaches 0.14 um over the edge, into the pSD of the
# flipped row above, because the resistor leaves no room below it.
set resistor_top [expr {[lindex [wo::device::extent [dict get $bars poly]] 3] + [wo::template::rule Rhi_e]}]
set band [wo::snap [expr {$resistor_top + [wo::template::rule EXTB_c]}]]
set band_top [wo::snap [expr {$band + [wo::template::rule pSD_a]}]]
set side [wo::template::get psd_side]
wo::hint psd [list [expr {-$side}] $band [expr {$width + $side}] $band_top]

# pSD down to the NWell edge at the right side, as at the left, so that a
# neighbour's pSD joins it over the full height
wo::hint psd [list [expr {$width - 0.30}] [wo::template::get well_edge] [expr {$width + $side}] $band_top]
