# tap_1

wo::template dense7 -sites 2 -psd no
wo::class {CORE WELLTAP}

# NWell tie below the VDD rail, inside NW.e of its own NWell, with pSD over
# the upper half around it
wo::vdd_tie [expr {0.96 + [wo::template::get psd_side]}]

# substrate tie on the VSS rail
set ptap [wo::device ptap -w 0.59 -l 0.33 -x 0.185 -y 0.185]
wo::rect metal1 0.205 0 0.755 0.445
