* kickback of a StrongARM latch with own-side tap pairing onto ladder taps of some resistance

* the latch of the plan: lvt input and tap devices of 8/0.5 um, each own-side pair on its own
* clocked tail, crossed drains, inverters and a NOR latch behind it
.subckt strongarm inp inn tapp tapn clk q qb vdd vss
* clock buffer
Xi1p ck1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xi1n ck1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xi2p ck ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi2n ck ck1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* own-side pairs, each with its clocked tail; drains crossed
Xtp sp ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xtn sn ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xa1 x inp sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
Xa2 y tapp sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
Xb1 y inn sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
Xb2 x tapn sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
* latch
Xn3 outn outp x vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
Xn4 outp outn y vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
Xp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
Xp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25
* reset
Xr1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr3 x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xr4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* output inverters, so the latch's state does not load the decision nodes
Xo1p onb outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xo1n onb outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xo2p opb outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xo2n opb outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* sr latch of two nor gates: onb high sets q
Xs1n q opb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs2n q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs1p s1 opb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xs2p q qb s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xs3n qb onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs4n qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs3p s2 onb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xs4p qb q s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends


.param vd=0 tap=0 rtap=1
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)
Vtp tp0 0 {0.9 + tap / 2}
Vtn tn0 0 {0.9 - tap / 2}
Rtp tp0 tapp {rtap}
Rtn tn0 tapn {rtap}
Eip inp 0 vol='0.9 + vd / 2'
Ein inn 0 vol='0.9 - vd / 2'
Xc inp inn tapp tapn clk q qb vdd 0 strongarm

.control
set num_threads=1
* the threshold found by 14 decisions between tap - 0.35 V and tap + 0.35 V, each a
* transient of one clock from the reset state
foreach r 1 200 2000
  foreach t -0.6 -0.2 0.2 0.6
    alterparam rtap = $r
    alterparam tap = $t
    let lo = $t - 0.35
    let hi = $t + 0.35
    let k = 0
    while k < 14
      let mid = (lo + hi) / 2
      alterparam vd = $&mid
      reset
      tran 0.02n 10n
      meas tran qend find v(q) at=9.5n
      if qend > 0.9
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
