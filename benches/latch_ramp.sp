* cfglatch_1 power-up ramp

.param ramp_us=1000
.param ibias=1n

* ramp the supply from 0 V
Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd})

* control latches, CLR tied low
Xa 0 0 0 qa qna vdd 0 cfglatch_1
Xb vdd 0 0 qb qnb vdd 0 cfglatch_1

* cleared latches, CLR follows the supply until 10 us after the ramp
Xc 0 0 clr qc qnc vdd 0 cfglatch_1
Xd vdd 0 clr qd qnd vdd 0 cfglatch_1
Vclr clr 0 PWL(0 0 {ramp_us*1u} {vdd} {ramp_us*1u+10u} {vdd} {ramp_us*1u+10.01u} 0)

* bias every store node towards 1
* A 1 set with .ic drains into the 0 V supply within a microsecond, and the
* latch then settles by leakage, mostly towards its D. The current is switched
* off before CLR falls, so that every latch must hold its own state.
Ia vdd xa.store PWL(0 {ibias} {ramp_us*1u+5u} {ibias} {ramp_us*1u+6u} 0)
Ib vdd xb.store PWL(0 {ibias} {ramp_us*1u+5u} {ibias} {ramp_us*1u+6u} 0)
Ic vdd xc.store PWL(0 {ibias} {ramp_us*1u+5u} {ibias} {ramp_us*1u+6u} 0)
Id vdd xd.store PWL(0 {ibias} {ramp_us*1u+5u} {ibias} {ramp_us*1u+6u} 0)

Cqa qa 0 2f
Cqb qb 0 2f
Cqc qc 0 2f
Cqd qd 0 2f

* read Q 9 us after CLR falls
.save v(qa) v(qb) v(qc) v(qd)
.tran {ramp_us*10n} {ramp_us*1u+20u}
.meas tran control_d0_q_v FIND v(qa) AT={ramp_us*1u+19u}
.meas tran control_d1_q_v FIND v(qb) AT={ramp_us*1u+19u}
.meas tran cleared_d0_q_v FIND v(qc) AT={ramp_us*1u+19u}
.meas tran cleared_d1_q_v FIND v(qd) AT={ramp_us*1u+19u}
.end
