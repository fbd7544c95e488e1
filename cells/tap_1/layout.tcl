# tap_1

wo::template dense7 -sites 2 -psd no
wo::class {CORE WELLTAP}

# NWell tie under the VDD rail, inside NW.e of its own NWell
set ntap [wo::device ntap -w 0.48 -l 0.48 -x 0.24 -y 2.35]
wo::rect metal1 0.24 2.42 0.72 2.94

# substrate tie on the VSS rail
set ptap [wo::device ptap -w 0.59 -l 0.33 -x 0.185 -y 0.185]
wo::rect metal1 0.205 0 0.755 0.445
