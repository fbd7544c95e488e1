* cfgpor_1 power-up of four latches and a multiplexer

.param ramp_us=1
.param control=0
.param ibias=100n

* ramp the supply from 0 V
Vsup vdd 0 PWL(0 0 {ramp_us*1u} {vdd})

* power-on clear, buffered to the latches. The control run ties the
* latches' CLR to VSS instead.
Xpor clr vdd 0 0 cfgpor_1
Xbuffer clr clr_buffered vdd 0 buf_4
Rlink clr_buffered latch_clr {control > 0.5 ? 1e12 : 1}
Rtie latch_clr 0 {control > 0.5 ? 1 : 1e12}

* four latches with WE low
X0 0 0 latch_clr q0 qn0 vdd 0 cfglatch_1
X1 0 0 latch_clr q1 qn1 vdd 0 cfglatch_1
X2 0 0 latch_clr q2 qn2 vdd 0 cfglatch_1
X3 0 0 latch_clr q3 qn3 vdd 0 cfglatch_1

* bias every storage node towards 1 while CLR is high, so that only a clear
* can leave Q low. The current ends with CLR, and every latch then holds its
* own state. 1 nA, as in latch_ramp, is too little at ff and 125 C, where
* leakage held the control latches low through a 1 us ramp.
B0 vdd x0.store I={ibias}*0.5*(1+tanh((v(clr)-v(half))/0.01))
B1 vdd x1.store I={ibias}*0.5*(1+tanh((v(clr)-v(half))/0.01))
B2 vdd x2.store I={ibias}*0.5*(1+tanh((v(clr)-v(half))/0.01))
B3 vdd x3.store I={ibias}*0.5*(1+tanh((v(clr)-v(half))/0.01))

* the multiplexer on the latches, its inputs toggling with the supply
Xmux a0 a1 a2 a3 q0 q1 q2 q3 qn0 qn1 qn2 qn3 y vdd 0 cfgmux4_1
Cy y 0 5f
Ba0 a0 0 V=v(vdd)*(0.5+0.5*sin(2*pi*time/(ramp_us*100n)))
Ba1 a1 0 V=v(vdd)*(0.5+0.5*sin(2*pi*time/(ramp_us*130n)))
Ba2 a2 0 V=v(vdd)*(0.5-0.5*sin(2*pi*time/(ramp_us*170n)))
Ba3 a3 0 V=v(vdd)*(0.5-0.5*sin(2*pi*time/(ramp_us*230n)))

Bhalf half 0 V=v(vdd)/2
Bhigh high 0 V=0.8*v(vdd)
.tran {ramp_us*1n} {ramp_us*1u+2u} 0 {ramp_us*2n}

.control
* the main run and then the control run, each read when CLR falls
foreach control 0 1
  alterparam control=$control
  reset
  run
  let asserted = (v(clr) gt v(high)) * (v(vdd) gt 0.3)
  let t_set = vecmin(time + (1 - asserted) * 1e3)
  meas tran t_release when v(clr)=v(half) fall=1 from=$&t_set
  meas tran q0_v find v(q0) at=$&t_release
  meas tran q1_v find v(q1) at=$&t_release
  meas tran q2_v find v(q2) at=$&t_release
  meas tran q3_v find v(q3) at=$&t_release
  meas tran half_v find v(half) at=$&t_release
  let set_count = (q0_v gt half_v) + (q1_v gt half_v) + (q2_v gt half_v) + (q3_v gt half_v)
  if $control = 0
    echo "latches_set = $&set_count"
    let t_after = t_release + 1e-6
    meas tran idd_a find i(vsup) at=$&t_after
    let idd_after_ua = -1e6 * idd_a
    echo "idd_after_ua = $&idd_after_ua"
  else
    echo "control_latches_set = $&set_count"
  end
end
.endc
.end
