* cfgpor_1 supply ramp from 0 V

.param ramp_us=1

Vsup vdd 0 PWL(0 0 {ramp_us*1u} {vdd})
X1 clr vdd 0 0 cfgpor_1
Bhalf half 0 V=v(vdd)/2
Bhigh high 0 V=0.8*v(vdd)
.tran {ramp_us*1n} {ramp_us*1u+10u} 0 {ramp_us*2n}

.control
run

* release: CLR falls through half the supply after it first stood above 80%
* of a supply of at least 0.3 V, below which the cells do not switch
let asserted = (v(clr) gt v(high)) * (v(vdd) gt 0.3)
let t_set = vecmin(time + (1 - asserted) * 1e3)
meas tran t_release when v(clr)=v(half) fall=1 from=$&t_set
meas tran release_v find v(vdd) at=$&t_release
meas tran t_half when v(vdd)=0.5 rise=1
let pulse_ns = (t_release - t_half) * 1e9
echo "pulse_ns = $&pulse_ns"

* count CLR crossings of half the supply after the release edge
let above = v(clr) gt v(half)
let count = length(above)
let changes = abs(above[1,count-1] - above[0,count-2])
let late = time[1,count-1] gt t_set
let glitches = mean(changes * late) * (count - 1) - 1
echo "glitches = $&glitches"
.endc
.end
