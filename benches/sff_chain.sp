* cfgsff_1 shift chain with a late clock at the second stage

.param skew=0

Vdd vdd 0 {vdd}

* chain two stages, Q1 straight into D of stage 2. Q1 gets no load capacitor,
* because abutment leaves almost no wire and any load slows Q1, which flatters the skew.
X1 d clk1 q1 vdd 0 cfgsff_1
X2 q1 clk2 q2 vdd 0 cfgsff_1

* clock stage 2 later by skew (ps), rising edges at 0.5, 2.0 and 3.5 ns
Vclk1 clk1 0 PULSE(0 {vdd} 0.5n 30p 30p 0.5n 1.5n)
Vclk2 clk2 0 PULSE(0 {vdd} {0.5n + skew*1e-12} 30p 30p 0.5n 1.5n)

* shift in 1, 0, 1, changing D while the clock is high
Vd d 0 PWL(0 {vdd} 1n {vdd} 1.03n 0 2.5n 0 2.53n {vdd})

.control
* Bisect for the largest skew at which the chain still shifts. The first two
* runs are the bracket ends, and every later run halves the bracket.
set top = 640
set lo = 0
set hi = $top
set runs = 0
repeat 9
  if $runs eq 0
    set skew = $lo
  else
    if $runs eq 1
      set skew = $hi
    else
      let middle = ($lo + $hi) / 2
      set skew = "$&middle"
    end
  end
  alterparam skew = $skew
  reset
  tran 5p 5n
  let count = $runs + 1
  set runs = "$&count"

  * sample both stages 1.4 ns after the second and third edges
  meas tran q1_edge2 FIND v(q1) AT=3.4n
  meas tran q2_edge2 FIND v(q2) AT=3.4n
  meas tran q1_edge3 FIND v(q1) AT=4.9n
  meas tran q2_edge3 FIND v(q2) AT=4.9n

  * expect stage 2 to take 1 as Q1 falls, then 0 as Q1 rises, a quarter supply clear of mid-supply
  let high = 0.75 * v(vdd)[0]
  let low = 0.25 * v(vdd)[0]
  let shifts = (q1_edge2 lt low) & (q2_edge2 gt high) & (q1_edge3 gt high) & (q2_edge3 lt low)
  if shifts
    echo "skew $skew ps: shifts"
    set lo = $skew
  else
    echo "skew $skew ps: fails"
    set hi = $skew
  end
  destroy all

  * stop at a bracket end that gives the wrong answer
  if ($runs eq 1) & ($hi eq 0)
    echo "skew 0 ps fails, so the chain does not shift and skew_ps is not given"
    break
  end
  if ($runs eq 2) & ($lo eq $top)
    echo "Error: the chain still shifts at $top ps, the top of the bracket"
    quit 1
  end
end

* report the last skew that shifted
if $hi gt $lo
  let skew_ps = $lo
  let resolution_ps = $hi - $lo
  let transients = $runs
  print skew_ps resolution_ps transients
end
.endc
.end
