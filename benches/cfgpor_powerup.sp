* cfgpor_1 power-up of the test block's clear tree

.param ramp_us=1
.param ibias=100n

* routed wire of por_clr, clr_buffered and the CLR port in wo_tile
.param por_clr_wire=6.5f
.param clr_buffered_wire=27f
.param clr_port_wire=3f

* ramp the supply from 0 V
Vsup vdd 0 PWL(0 0 {ramp_us*1u} {vdd})

* power-on clear and every receiver of por_clr in wo_tile
Xpor clr vdd 0 0 cfgpor_1
Xbuffer clr clr_buffered vdd 0 buf_4
Xout_buffer clr clr_out vdd 0 buf_1
Xinverter clr clr_n vdd 0 inv_1
Xwe_gate 0 0 clr clr_n we_gated vdd 0 cfgmux2_1
Cclr clr 0 {por_clr_wire}
Cclr_buffered clr_buffered 0 {clr_buffered_wire}
Cclr_out clr_out 0 {clr_port_wire}
Cwe_gated we_gated 0 3f

* four latches with D and WE low, as wo_tile holds them at power-up
X0 0 0 clr_buffered q0 qn0 vdd 0 cfglatch_1
X1 0 0 clr_buffered q1 qn1 vdd 0 cfglatch_1
X2 0 0 clr_buffered q2 qn2 vdd 0 cfglatch_1
X3 0 0 clr_buffered q3 qn3 vdd 0 cfglatch_1

* four control latches whose CLR is tied low
X4 0 0 0 q4 qn4 vdd 0 cfglatch_1
X5 0 0 0 q5 qn5 vdd 0 cfglatch_1
X6 0 0 0 q6 qn6 vdd 0 cfglatch_1
X7 0 0 0 q7 qn7 vdd 0 cfglatch_1
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f

* the CLR pins of the other twelve latches: the clear NMOS and the PMOS in
* series with the pull-up, as the extracted cfglatch_1 draws them, and the
* cell's own wire on CLR
.subckt clr_pins clr vdd vss
Xn vss clr vss vss sg13_lv_nmos ad=79.8f pd=0.8u as=79.8f ps=0.8u w=0.42u l=0.13u m=12
Xp vdd clr vdd vdd sg13_lv_pmos ad=98.8f pd=0.9u as=98.8f ps=0.9u w=0.52u l=0.13u m=12
Cwire clr vss 5.7f
.ends
Xpins clr_buffered vdd 0 clr_pins

* bias every storage node towards 1 below 0.35 V and while CLR is high, so
* that each latch wakes set and only a clear can leave Q low. The current
* ends with CLR, and every latch then holds its own state. 1 nA, as in
* latch_ramp, is too little at ff and 125 C, where leakage held the control
* latches low through a 1 us ramp. The bias turns over 30 mV, because a
* turn over 10 mV stalled ngspice at ff and -40 C on the slow ramp.
.func bias() {ibias*(1-0.25*(1-tanh((0.35-v(vdd))/0.03))*(1-tanh((v(clr)-v(half))/0.03)))}
B0 vdd x0.store I=bias()
B1 vdd x1.store I=bias()
B2 vdd x2.store I=bias()
B3 vdd x3.store I=bias()
B4 vdd x4.store I=bias()
B5 vdd x5.store I=bias()
B6 vdd x6.store I=bias()
B7 vdd x7.store I=bias()

* the multiplexer on the latches, its inputs toggling with the supply
Xmux a0 a1 a2 a3 q0 q1 q2 q3 qn0 qn1 qn2 qn3 y vdd 0 cfgmux4_1
Cy y 0 5f
Ba0 a0 0 V=v(vdd)*(0.5+0.5*sin(2*pi*time/(ramp_us*100n)))
Ba1 a1 0 V=v(vdd)*(0.5+0.5*sin(2*pi*time/(ramp_us*130n)))
Ba2 a2 0 V=v(vdd)*(0.5-0.5*sin(2*pi*time/(ramp_us*170n)))
Ba3 a3 0 V=v(vdd)*(0.5-0.5*sin(2*pi*time/(ramp_us*230n)))

Bhalf half 0 V=v(vdd)/2
Bhigh high 0 V=0.8*v(vdd)
* Gear integration, and steps of at most 200 ns. The slow ramp's own limit
* of 2 us stepped over the fall of CLR while the bias still fed the storage
* nodes, and cleared latches came out set at ss, where runs with 200 ns and
* 20 ns steps kept them cleared.
.option method=gear
.tran {ramp_us*1n} {ramp_us*1u+2u} 0 {min(ramp_us*2n, 200n)}

.control
run

* release as in cfgpor_ramp. When CLR never stood above 80% of the supply,
* the latches saw no clear, and they are read at the end of the run.
let asserted = (v(clr) gt v(high)) * (v(vdd) gt 0.3)
let t_set = vecmin(time + (1 - asserted) * 1e3)
let t_end = time[length(time) - 1]
if t_set > t_end
  let t_release = 0.999 * t_end
  let t_after = t_release
else
  meas tran t_release when v(clr)=v(half) fall=1 from=$&t_set
  let t_after = t_release + 1e-6
end
meas tran half_release find v(half) at=$&t_release
meas tran half_after find v(half) at=$&t_after

* a latch counts as set when Q is high as CLR falls or 1 us later, so that
* a clear too weak to finish counts too
let latches_set = 0
let control_latches_set = 0
let index = 0
while index < 8
  meas tran q_release find v(q$&index) at=$&t_release
  meas tran q_after find v(q$&index) at=$&t_after
  let is_set = (q_release gt half_release) + (q_after gt half_after) gt 0
  if index < 4
    let latches_set = latches_set + is_set
  else
    let control_latches_set = control_latches_set + is_set
  end
  let index = index + 1
end
echo "latches_set = $&latches_set"
echo "control_latches_set = $&control_latches_set"

meas tran idd_a find i(vsup) at=$&t_after
let idd_after_ua = -1e6 * idd_a
echo "idd_after_ua = $&idd_after_ua"
.endc
.end
