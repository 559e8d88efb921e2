* threshold of the comparator against the ladder's tap resistance, at tt
.param rtap=1
Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}
Ibias bias ibias 5u
Vclk clk 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 49.9n 100n)
Vtp ladderp 0 dc 0.9
Vtn laddern 0 dc 0.9
Rtp ladderp tapp {rtap}
Rtn laddern tapn {rtap}
Vip inp 0 dc 0.9
Vin inn 0 dc 0.9
Xc inp inn tapp tapn clk q qb ibias vdd 0 comparator

.control
set num_threads=1
* the threshold by 10 decisions within 16 mV of the tap, each read on o1 and o2 at 4 ns.
* split is made before any transient, so destroy all leaves it
let split = 0
foreach r 1 5000 20000
  alterparam rtap = $r
  reset
  foreach t -0.6 -0.2 0.2 0.6
    let tp = 0.9 + $t / 2
    let tn = 0.9 - $t / 2
    alter vtp dc = $&tp
    alter vtn dc = $&tn
    let lo = $t - 0.016
    let hi = $t + 0.016
    let k = 0
    while k < 10
      let mid = (lo + hi) / 2
      let vp = 0.9 + mid / 2
      let vn = 0.9 - mid / 2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 50p 4n 0 50p
      let split = v(xc.o2)[length(time) - 1] - v(xc.o1)[length(time) - 1]
      destroy all
      if split > 0
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let error_mv = 1000 * ((lo + hi) / 2 - $t)
    echo "rtap_ohm = $r tap_v = $t error_mv = $&error_mv"
  end
end
.endc
.end
