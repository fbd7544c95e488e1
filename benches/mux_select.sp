* cfgmux4_1 select, follow and release on each input

Vdd vdd 0 {vdd}

* mux k asserts select k at 2 ns and releases it at 6 ns; its input k is
* high, falls at 4 ns and rises again at 5 ns, and every other input is low
.param tr=50p
Vsel ssel 0 PWL(0 0 2n 0 {2n+tr} {vdd} 6n {vdd} {6n+tr} 0)
Vseln sseln 0 PWL(0 {vdd} 2n {vdd} {2n+tr} 0 6n 0 {6n+tr} {vdd})
Vdata sdata 0 PWL(0 {vdd} 4n {vdd} {4n+tr} 0 5n 0 {5n+tr} {vdd})

X0 sdata 0 0 0 ssel 0 0 0 sseln vdd vdd vdd y0 vdd 0 cfgmux4_1
X1 0 sdata 0 0 0 ssel 0 0 vdd sseln vdd vdd y1 vdd 0 cfgmux4_1
X2 0 0 sdata 0 0 0 ssel 0 vdd vdd sseln vdd y2 vdd 0 cfgmux4_1
X3 0 0 0 sdata 0 0 0 ssel vdd vdd vdd sseln y3 vdd 0 cfgmux4_1

* idle mux: every input high, no select asserted
X4 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd y4 vdd 0 cfgmux4_1

C0 y0 0 5f
C1 y1 0 5f
C2 y2 0 5f
C3 y3 0 5f
C4 y4 0 5f

.tran 10p 8n

.control
run
foreach node y0 y1 y2 y3
  meas tran selected FIND v($node) AT=3.9n
  meas tran followed FIND v($node) AT=4.9n
  meas tran reselected FIND v($node) AT=5.9n
  meas tran released FIND v($node) AT=7.9n
  echo "selected_y_v = $&selected"
  echo "followed_y_v = $&followed"
  echo "selected_y_v = $&reselected"
  echo "released_y_v = $&released"
end
meas tran idle FIND v(y4) AT=7.9n
echo "idle_y_v = $&idle"
.endc
.end
