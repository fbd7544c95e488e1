# inv_1 characterisation

drive 6e3

output Y

delay A Y -sense negative_unate -start {A 0} -events {{A 1 fall} {A 0 rise}}
capacitance A -start {A 0} -events {{A 1} {A 0}}
leakage "!A" -start {A 0} -events {}
leakage "A" -start {A 1} -events {}
