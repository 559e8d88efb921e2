Comparator input-referred offset at the ladder taps, decision time and supply current

* the threshold ladder must keep every tap's Thevenin resistance at or below rtap
.param rtap=5k
* the state that the SR latch starts from, 1 for q high
.param qstart=0
* direct Newton does not reach this cell's operating point at any corner, so gmin
* stepping is taken at once
.option noopiter noinit

Vdd vdd 0 {vdd}

* the bias current comes from its own supply, so that i(Vdd) is the cell's alone
Vbias bias 0 {vdd}
Ibias bias ibias 5u

* 10 MHz, 50 %, 0.1 ns edges, the first rising edge at 0.1 ns
Vclk clk 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 49.9n 100n)

* ladder taps and inputs, set by alter for each decision
Vtapp ladderp 0 0.9
Vtapn laddern 0 0.9
Rtapp ladderp tapp {rtap}
Rtapn laddern tapn {rtap}
Vinp inp 0 0.9
Vinn inn 0 0.9

Xdut inp inn tapp tapn clk q qb ibias vdd 0 comparator

* the operating point leaves the SR latch at its metastable point, q and qb both
* between the rails, so it is held in the state that qstart names
.ic v(q)={qstart * vdd} v(qb)={(1 - qstart) * vdd}

.control
set num_threads=1
save q qb clk vdd vdd#branch xdut.o1 xdut.o2

* taps in volts, sorted. Q21's at -0.6, -0.2, 0.2 and 0.6 V. Q22's at 0.5 and 1.5 LSB
* either side of zero, the LSB at Q22's input being 0.4 V x Ca / (Ca + Cb + Cp) with Ca
* of 6 and Cb of 8 units of 34 fF and the 193 fF of Cp that the stage's supply bench
* reads at tt on the schematic, which is 0.4 x 204 / 669 = 121.97 mV
let lsb = 0.4 * 6 * 34 / (6 * 34 + 8 * 34 + 193)
let taps = vector(8)
let taps[0] = -0.6
let taps[1] = -1.5 * lsb
let taps[2] = -0.2
let taps[3] = -0.5 * lsb
let taps[4] = 0.5 * lsb
let taps[5] = 0.2
let taps[6] = 1.5 * lsb
let taps[7] = 0.6
* input common mode moved by the OTA's worst static common-mode error, from cm_settle
* at ff_hot, with the taps kept at 0.9 V
let shifts = vector(2)
let shifts[0] = 0.0135
let shifts[1] = -0.0135

* Conditions numbered 2 x tap + shift, in an order that keeps each offset near the one
* before. The common-mode shift moves the offset most at the outer taps, by some 4 mV
* at tt and 9 mV at ss_cold, down at -0.6 V with -13.5 mV and at 0.6 V with +13.5 mV
* and up with the opposite signs, so those pairs come first and last.
compose order values 1 14 12 13 11 10 8 9 7 6 4 5 3 2 0 15
let offsets = vector(16)

* The offset is vinp - vinn less the tap at which the latch turns high, so that a
* source of +v in series with inp, its positive end towards Vinp, reads +v. Bisection
* to 0.5 mV, the offset being the middle of the last interval. The first condition
* searches +-64 mV and each later one +-2 mV about the offset before it. A search
* whose decisions all agree did not cross. It is repeated on +-64 mV, and if that does
* not cross either, the run fails with no offset. A decision is a transient from the
* operating point, largest step 50 ps, read on the StrongARM's own outputs: high when
* o1 lies below o2 by an eighth of VDD at 3 ns. Within a fraction of a millivolt of
* the threshold the latch is still resolving then, and the transient is taken again
* over 8 ns, where the sign of o2 - o1 decides. The SR latch behind o1 and o2 only
* holds what they decided, and the decision time below reads it.
let full = 0.064
let narrow = 0.002
let resolution = 0.0005
let half = full
let centre = 0
let step = 0
let condition = 0
let decisions = 0
let failed = 0
let lo = 0
let hi = 0
let mid = 0
let highs = 0
let lows = 0
let tap_v = 0
let shift_v = 0
let decided = 0
let split = 0
let apart = 0
let retries = 0
let shown = 0
let worst = 0
let worst_tap = 0
let worst_cm = 0
while step < 16
  let condition = order[step]
  let tap_v = taps[floor(condition / 2)]
  let shift_v = shifts[condition - 2 * floor(condition / 2)]
  alter vtapp dc = 0.9 + tap_v / 2
  alter vtapn dc = 0.9 - tap_v / 2
  let lo = centre - half
  let hi = centre + half
  let highs = 0
  let lows = 0
  while hi - lo > 1.5 * resolution
    let mid = (lo + hi) / 2
    alter vinp dc = 0.9 + shift_v + (tap_v + mid) / 2
    alter vinn dc = 0.9 + shift_v - (tap_v + mid) / 2
    tran 50p 3n 0 50p
    let split = v(xdut.o2)[length(time) - 1] - v(xdut.o1)[length(time) - 1]
    let apart = abs(split) - v(vdd)[0] / 8
    destroy all
    if apart lt 0
      tran 50p 8n 0 50p
      let split = v(xdut.o2)[length(time) - 1] - v(xdut.o1)[length(time) - 1]
      destroy all
      let retries = retries + 1
    end
    let decided = split gt 0
    let decisions = decisions + 1
    if decided > 0
      let hi = mid
      let highs = highs + 1
    else
      let lo = mid
      let lows = lows + 1
    end
  end
  if highs * lows > 0
    let centre = (lo + hi) / 2
    let offsets[condition] = centre
    let shown = 1000 * centre
    echo "tap $&tap_v V, common mode moved $&shift_v V: offset $&shown mV after $&decisions decisions"
    if abs(centre) > abs(worst)
      let worst = centre
      let worst_tap = tap_v
      let worst_cm = shift_v
    end
    let half = narrow
    let step = step + 1
  else
    if half < full
      let half = full
      let centre = 0
    else
      echo "no crossing within 64 mV of the tap at $&tap_v V with the input common mode moved by $&shift_v V"
      let failed = 1
      break
    end
  end
end
if failed > 0
  * a reference to an undefined vector is an error, which voids the run
  let offset_mv = no_crossing
  quit 1
end
echo "decisions in the offset searches: $&decisions, $&retries of them taken again over 8 ns"

* decision time 1 mV either side of each Q21 tap's threshold with the common mode 13.5 mV up, from
* clk to the first of q and qb at half VDD. q starts low for a high decision and high
* for a low one, so that both turn. Largest step 50 ps, over 20 ns, because at ss_cold
* the SR latch turns up to 6.5 ns after the clock.
let slowest = 0
let q21 = vector(4)
let q21[1] = 2
let q21[2] = 5
let q21[3] = 7
let start = 0
let quarter = 0
let taken = 0
let q_delay = 0
let qb_delay = 0
while start < 2
  if start > 0
    alterparam qstart = 1
    reset
  end
  let quarter = 0
  while quarter < 4
    let tap_v = taps[q21[quarter]]
    let mid = offsets[2 * q21[quarter]] + 0.001 - 0.002 * start
    alter vtapp dc = 0.9 + tap_v / 2
    alter vtapn dc = 0.9 - tap_v / 2
    alter vinp dc = 0.9 + shifts[0] + (tap_v + mid) / 2
    alter vinn dc = 0.9 + shifts[0] - (tap_v + mid) / 2
    tran 50p 20n 0 50p
    let taken = v(vdd)[0] / 2
    let q_delay = -1
    let qb_delay = -1
    meas tran q_delay trig v(clk) val=$&taken rise=1 targ v(q) val=$&taken cross=1
    meas tran qb_delay trig v(clk) val=$&taken rise=1 targ v(qb) val=$&taken cross=1
    let taken = min(q_delay, qb_delay)
    destroy all
    if taken < 0
      echo "q and qb did not both turn within 20 ns at the tap at $&tap_v V"
      let failed = 1
      break
    end
    if taken > slowest
      let slowest = taken
    end
    let quarter = quarter + 1
  end
  if failed > 0
    break
  end
  let start = start + 1
end
if failed > 0
  let offset_mv = no_decision
  quit 1
end

* supply current over the second and third clock periods, vinp - vinn 1 mV above the
* 0.2 V tap, largest step 1 ns
let supply = 0
alterparam qstart = 0
reset
alter vtapp dc = 1.0
alter vtapn dc = 0.8
alter vinp dc = 1.0005
alter vinn dc = 0.7995
tran 1n 300n 0 1n
meas tran idd avg i(vdd) from=100n to=300n
let supply = idd
destroy all

* the row takes the magnitude, because the worst condition of one sample can lie on either
* side of zero, and a signed figure would spread the samples over both
let offset_mv = 1000 * abs(worst)
let offset_signed_mv = 1000 * worst
let worst_tap_mv = 1000 * worst_tap
let worst_cm_mv = 1000 * worst_cm
let decision_ns = 1e9 * slowest
let idd_ua = -1e6 * supply
print offset_mv offset_signed_mv worst_tap_mv worst_cm_mv decision_ns idd_ua
.endc
.end
