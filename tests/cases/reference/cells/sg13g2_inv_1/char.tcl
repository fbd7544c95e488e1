# sg13g2_inv_1 characterisation

# Output resistance for the windows, above the 4.1 kohm of the kit's rise into 0.3 pF
drive 5e3
output Y

delay A Y -sense negative_unate -start {A 0} -events {{A 1 fall} {A 0 rise}}

capacitance A -start {A 0} -events {{A 1} {A 0}}

# States named as the kit names them
leakage "A&!Y" -start {A 1} -events {}
leakage "!A&Y" -start {A 0} -events {}
