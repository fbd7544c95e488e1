* cfglatch_1 clear with the write strobe low and with it high

Vdd vdd 0 {vdd}

* latch a: loads a 1, closes, then sees CLR with WE low
Xa vdd wea clra qa qna vdd 0 cfglatch_1
Vwea wea 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Vclra clra 0 PWL(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)

* latch b: WE stays high through the same CLR pulse, as after a power-up
* with the strobe's driver not yet reset
Xb vdd web clrb qb qnb vdd 0 cfglatch_1
Vweb web 0 {vdd}
Vclrb clrb 0 PWL(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)

Cqa qa 0 2f
Cqna qna 0 2f
Cqb qb 0 2f
Cqnb qnb 0 2f

.tran 5p 10n
.meas tran set_q_v FIND v(qa) AT=4.5n
.meas tran cleared_q_v FIND v(qa) AT=9.5n
.meas tran cleared_qn_v FIND v(qna) AT=9.5n
.meas tran open_q_v FIND v(qb) AT=9.5n
.end
