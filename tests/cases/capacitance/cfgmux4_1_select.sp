* cfgmux4_1 select pin capacitance, typ corner

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../../build/extracted/cfgmux4_1.spice
.temp 25
.option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16

* Edge timing, in s
* The 161 ps full-swing ramp gives 96.6 ps from 20% to 80%.
.param vdd=1.2 ramp=161p rise=1n fall=4n settle=1n check=2.5n stop=7n

xmux a0 a1 a2 a3 s0 s1 s2 s3 s0n s1n s2n s3n y vdd 0 cfgmux4_1
vdd vdd 0 {vdd}

* Data inputs, set per state by the loop
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

* Select pair under test
* S0N falls on the S0 rise and rises on the S0 fall.
vs0 s0 0 pwl(0 0 {rise} 0 {rise+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)
vs0n s0n 0 pwl(0 {vdd} {rise} {vdd} {rise+ramp} 0 {fall} 0 {fall+ramp} {vdd})

* Other pairs deasserted
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs1n s1n 0 {vdd}
vs2n s2n 0 {vdd}
vs3n s3n 0 {vdd}

* Edge timing for the control block
.csparam supply={vdd} stop={stop} rise={rise} fall={fall}
.csparam rise_end={rise+ramp+settle} fall_end={fall+ramp+settle}
.csparam rise_check={rise+ramp+check} fall_check={fall+ramp+check}

.control
set noinit
let drift = 0
let state = 0
while state < 16
  * Set A0 to A3 from the state bits
  let b0 = state % 2
  let b1 = floor(state / 2) % 2
  let b2 = floor(state / 4) % 2
  let b3 = floor(state / 8) % 2
  let v0 = b0 * supply
  let v1 = b1 * supply
  let v2 = b2 * supply
  let v3 = b3 * supply
  alter va0 dc = $&v0
  alter va1 dc = $&v1
  alter va2 dc = $&v2
  alter va3 dc = $&v3
  tran 1p $&stop 0 2p

  * Integrate each source over the window and the check window
  meas tran s0_rise integ i(vs0) from=$&rise to=$&rise_end
  meas tran s0_fall integ i(vs0) from=$&fall to=$&fall_end
  meas tran s0n_fall integ i(vs0n) from=$&rise to=$&rise_end
  meas tran s0n_rise integ i(vs0n) from=$&fall to=$&fall_end
  meas tran s0_rise_check integ i(vs0) from=$&rise to=$&rise_check
  meas tran s0_fall_check integ i(vs0) from=$&fall to=$&fall_check
  meas tran s0n_fall_check integ i(vs0n) from=$&rise to=$&rise_check
  meas tran s0n_rise_check integ i(vs0n) from=$&fall to=$&fall_check

  * Report in fF, with the A digits in the order A0 to A3
  let s0r = abs(s0_rise) / supply * 1e15
  let s0f = abs(s0_fall) / supply * 1e15
  let s0nr = abs(s0n_rise) / supply * 1e15
  let s0nf = abs(s0n_fall) / supply * 1e15
  echo "cap S0 A=$&b0$&b1$&b2$&b3 rise_ff=$&s0r fall_ff=$&s0f"
  echo "cap S0N A=$&b0$&b1$&b2$&b3 rise_ff=$&s0nr fall_ff=$&s0nf"

  * Track the largest change from the longer window
  let change = abs(s0_rise_check / s0_rise - 1)
  let change = max(change, abs(s0_fall_check / s0_fall - 1))
  let change = max(change, abs(s0n_rise_check / s0n_rise - 1))
  let change = max(change, abs(s0n_fall_check / s0n_fall - 1))
  let drift = max(drift, change)
  let state = state + 1
end
let drift_percent = drift * 100
echo "window check: largest change $&drift_percent % from settle to check"
quit
.endc

.end
