# strobe_swap characterisation, whose strobe can rise before the clear falls

drive 10e3
legal "!(CLR & WE)"
storage latch IQ IQN {enable WE data_in D clear CLR}
output Q IQ

constraint recovery_falling WE CLR \
    -rise {start {D 1 WE 0 CLR 1} events {{CLR 0 fixed} {WE 1 moving}} output {Q 1} follows moving}

leakage "!WE&!CLR" -start {D 0 WE 0 CLR 0} -events {}
