# pair_partial characterisation, whose select is taken with A low only

drive 10e3
legal "S ^ SN"
output Y "A&S"

capacitance S -variants {{{A 0 S 0 SN 1} {{S 1 SN 0} {S 0 SN 1}}}}

leakage "!A&!S" -start {A 0 S 0 SN 1} -events {}
