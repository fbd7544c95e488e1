# buf_1 characterisation

drive 6e3

output Y

delay A Y -sense positive_unate -start {A 0} -events {{A 1 rise} {A 0 fall}}
capacitance A -start {A 0} -events {{A 1} {A 0}}
leakage "!A" -start {A 0} -events {}
leakage "A" -start {A 1} -events {}
