* cfgpor_1 slow supply sweep

Vsup vdd 0 0
X1 clr vdd 0 0 cfgpor_1
Bhalf half 0 V=v(vdd)/2
Bhigh high 0 V=0.8*v(vdd)
.dc Vsup 0 {vdd} 1m

.control
run

* release: CLR falls through half the supply after it first stood above 80%
* of a supply of at least 0.3 V, below which the cells do not switch
let asserted = (v(clr) gt v(high)) * (v(vdd) gt 0.3)
let set_v = vecmin(v(vdd) + (1 - asserted) * 1e3)
meas dc release_v find v(vdd) when v(clr)=v(half) fall=1 from=$&set_v

* full supply, the last point of the sweep
let last = length(v(vdd)) - 1
let clr_final_v = v(clr)[last]
let idd_ua = -1e6 * i(vsup)[last]
echo "clr_final_v = $&clr_final_v"
echo "idd_ua = $&idd_ua"
.endc
.end
