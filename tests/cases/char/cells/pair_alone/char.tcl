# pair_alone characterisation, whose select moves without its inverse

drive 10e3
legal "S ^ SN"
output Y "A&S"

capacitance S -variants {
    {{A 0 S 0 SN 1} {{S 1 SN 0} {S 0 SN 1}}}
    {{A 1 S 0 SN 1} {{S 1} {S 0}}}
}

leakage "!A&!S" -start {A 0 S 0 SN 1} -events {}
