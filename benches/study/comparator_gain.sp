* differential gain and output common mode of the comparator's preamplifier at each Q21 tap
.param tap=0
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Vclk clk 0 0
Vtp tapp 0 {0.9 + tap / 2}
Vtn tapn 0 {0.9 - tap / 2}
Vd d 0 0
Eip inp 0 vol='0.9 + v(d) / 2 + tap / 2'
Ein inn 0 vol='0.9 - v(d) / 2 - tap / 2'
Xc inp inn tapp tapn clk q qb ibias vdd 0 comparator
.control
set num_threads=1
foreach t -0.6 -0.2 0 0.2 0.6
  alterparam tap = $t
  reset
  dc vd -0.01 0.01 0.001
  let slope = deriv(v(xc.pp) - v(xc.pn))
  meas dc gain find slope at=0
  meas dc out_cm find v(xc.pp) at=0
  echo "tap_v = $t gain = $&gain out_cm_v = $&out_cm"
end
.endc
.end
