# tie_1 characterisation

drive 6e3

output HI
output LO

leakage "" -start {} -events {}
