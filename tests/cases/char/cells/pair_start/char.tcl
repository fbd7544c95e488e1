# pair_start characterisation, whose leakage state starts with both selects low

drive 10e3
legal "S ^ SN"
output Y "A&S"

capacitance S -variants {{{A 0 S 0 SN 1} {{S 1 SN 0} {S 0 SN 1}}}}

leakage "!A&!S" -start {A 0 S 0 SN 0} -events {}
