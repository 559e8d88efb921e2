Comparator input-referred offset at the ladder taps, decision time and supply current

* the threshold ladder must keep every tap's Thevenin resistance at or below rtap
.param rtap=5k
* the state that the SR latch starts from, 1 for q high
.param qstart=0
* 1 searches every condition to 0.5 mV, for studies of the spread at each condition
.param every=0
* 1 adds the decision time and the supply current, for studies
.param timing=0
* Direct Newton does not reach this cell's operating point from zero at any corner. From
* these levels, near those of its operating point at tt, it takes some 10 iterations where
* gmin stepping took 180, and the operating point was most of a decision's cost. The
* preamplifier's common sources are left out, because they follow the tap. Where direct
* Newton fails, ngspice goes on to gmin stepping. One node a card, because a node that a
* stand-in lacks ends the card that names it.
.nodeset v(xdut.o1)={vdd}
.nodeset v(xdut.o2)={vdd}
.nodeset v(xdut.d1)={vdd}
.nodeset v(xdut.d2)={vdd}
.nodeset v(xdut.clkb)={vdd}
.nodeset v(xdut.mq)={vdd}
.nodeset v(xdut.mqb)={vdd}
.nodeset v(xdut.clki)=0
.nodeset v(xdut.r)=0
.nodeset v(xdut.s)=0
.nodeset v(xdut.pp)={vdd - 0.67}
.nodeset v(xdut.pn)={vdd - 0.67}
.nodeset v(xdut.tl)=1.02
.nodeset v(ibias)=0.67

Vdd vdd 0 {vdd}
Vevery every 0 {every}
Vtiming timing 0 {timing}

* the bias current comes from its own supply, so that i(Vdd) is the cell's alone
Vbias bias 0 {vdd}
Ibias bias ibias 5u

* 10 MHz, 50 %, 0.1 ns edges, the first rising from the operating point at once, which
* spares the decisions the small steps of a wait before the edge
Vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n 49.9n 100n)

* ladder taps and inputs, set by alter for each decision
Vtapp ladderp 0 0.9
Vtapn laddern 0 0.9
Rtapp ladderp tapp {rtap}
Rtapn laddern tapn {rtap}
Vinp inp 0 0.9
Vinn inn 0 0.9

Xdut inp inn tapp tapn clk q qb ibias vdd 0 comparator

* for the stops, as fractions of VDD: the StrongARM's split, and how far the SR latch's
* outputs have both gone towards a high and towards a low decision
Bsplit split 0 v = (v(xdut.o2) - v(xdut.o1)) / v(vdd)
Bhigh high 0 v = min(v(q), v(vdd) - v(qb)) / v(vdd)
Blow low 0 v = min(v(qb), v(vdd) - v(q)) / v(vdd)

* the operating point leaves the SR latch at its metastable point, q and qb both
* between the rails, so it is held in the state that qstart names
.ic v(q)={qstart * vdd} v(qb)={(1 - qstart) * vdd}

.control
set num_threads=1
save q qb clk vdd vdd#branch every timing split high low xdut.o1 xdut.o2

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

* Conditions are numbered 2 x tap + shift. The offset is vinp - vinn less the tap at which
* the latch turns high, so that a source of +v in series with inp, its positive end
* towards Vinp, reads +v. A condition is searched until a high and a low decision lie at
* most 0.5 mV apart, and its offset is the middle of that interval. The first, Q21's
* -0.6 V tap with the common mode moved up, is always searched, because Q21's outer taps
* with the common mode moved were the worst in 149 of 150 samples of the earlier bench,
* which searched every condition. Every other condition is then bounded: a high decision
* at the largest magnitude found so far plus 0.25 mV and a low one at minus that show that
* it cannot be the worst, and only a condition that fails the bound is searched. The
* figure is then within one resolution step of what a search of every condition gives.
* With timing, Q21's four taps with the common mode moved up are searched, because the
* decision time is taken about their offsets.
compose order values 0 14 4 10 15 1 2 3 5 6 7 8 9 11 12 13

* A decision is a transient from the operating point, largest step 50 ps, read on the
* StrongARM's own outputs: it stops once o1 and o2 lie an eighth of VDD apart, high when
* o2 is the higher, or else takes the sign of o2 - o1 7.9 ns after the edge began. Steps
* of 0.2 ns put decisions 0.1 mV from the threshold on the wrong side. The SR latch behind
* o1 and o2 only holds what they decided, and the decision time below reads it.
*
* The next input of a search comes from the split o2 - o1 at the moment their common
* mode falls through 0.55 VDD, which is linear in the input within a few millivolts of
* the threshold. The slope is taken from the last two decisions that gave a split
* within 0.3 VDD, and the next input is placed a quarter step beyond the estimated
* threshold, or a whole step from the last input where that closes the interval.
* Without an estimate the input moves away from the last decision by 2 mV, doubling
* each time, or halves the interval once both sides are known. An input that would pass
* 64 mV is held there, and a search that has decided at 64 mV without crossing fails
* the run with no offset.
let full = 0.064
let resolution = 0.0005
let linear = 0.3
let tolerance = 1e-7

* a decision's state
let last = 0
let decided = 0
let k = 0
let points = 0
let common = 0
let below = 0
let share = 0
let split_e = 0
let has_split = 0
let slow = 0
let t_edge = 0.1n

* the searches' state: kind 0 searches, 1 and 2 bound from above and below
let step = 0
let resolve_all = -1
let with_timing = 0
let searched = 1
let condition = order[0]
let kind = 0
let tap_v = 0
let shift_v = 0
let x = 0
let lo = 0
let hi = 0
let has_lo = 0
let has_hi = 0
let xa = 0
let sa = 0
let has_a = 0
let gain = 0
let estimate = 0
let has_estimate = 0
let jump = 0.002
let candidate = 0
let tries = 0
let decisions = 0
let slow_decisions = 0
let failed = 0
let centre = 0
let shown = 0
let bound = 0
let offsets = vector(16)
let worst = 0
let worst_tap = 0
let worst_cm = 0
let done = 0

while step < 16
  let tap_v = taps[floor(condition / 2)]
  let shift_v = shifts[condition - 2 * floor(condition / 2)]
  alter vtapp dc = 0.9 + tap_v / 2
  alter vtapn dc = 0.9 - tap_v / 2
  alter vinp dc = 0.9 + shift_v + (tap_v + x) / 2
  alter vinn dc = 0.9 + shift_v - (tap_v + x) / 2
  stop when split > 0.125
  stop when split < -0.125
  tran 50p 7.9n 0 50p
  delete all
  let last = length(time) - 1
  let decided = split[last] gt 0
  if resolve_all < 0
    let resolve_all = v(every)[0]
    let with_timing = v(timing)[0]
    let searched = 1 + 3 * (with_timing gt 0)
  end

  * the split where the outputs' common mode first falls through 0.55 VDD after the clock's
  * edge, by vector operations, which ngspice runs far faster than a loop over the points
  let slow = time[last] gt 2.9n
  let has_split = 0
  let points = vector(length(time))
  let common = (v(xdut.o1) + v(xdut.o2)) / (2 * v(vdd)[0])
  let below = (common lt 0.55) * (time gt t_edge)
  let k = vecmin(points + 1e9 * (1 - below))
  if k < 1e8
    if time[k - 1] > t_edge
      let share = (common[k - 1] - 0.55) / (common[k - 1] - common[k])
      let split_e = split[k - 1] + share * (split[k] - split[k - 1])
      let has_split = abs(split_e) lt linear
    end
  end
  destroy all
  let decisions = decisions + 1
  let slow_decisions = slow_decisions + slow
  let tries = tries + 1

  if kind eq 1
    if decided > 0
      * below the bound; on to the bound from below
      let kind = 2
      let x = -bound
      continue
    end
    * above it, so this condition is searched from the bound up
    let kind = 0
    let has_hi = 0
  end
  if kind eq 2
    if decided eq 0
      let shown = 1000 * bound
      echo "tap $&tap_v V, common mode moved $&shift_v V: offset within +-$&shown mV after $&decisions decisions"
      let done = 1
    else
      let kind = 0
      let has_lo = 0
    end
  end

  if kind eq 0
    if done eq 0
      if decided > 0
        let hi = x
        let has_hi = 1
      else
        let lo = x
        let has_lo = 1
      end
      let has_estimate = 0
      if has_split > 0
        if has_a > 0
          if abs(x - xa) > 0.1 * resolution
            if (split_e - sa) / (x - xa) > 0
              let gain = (split_e - sa) / (x - xa)
            end
          end
        end
        let xa = x
        let sa = split_e
        let has_a = 1
        if gain > 0
          let estimate = x - split_e / gain
          let has_estimate = 1
        end
      end
      if has_lo * has_hi > 0
        if hi - lo < resolution + tolerance
          let centre = (lo + hi) / 2
          let offsets[condition] = centre
          let shown = 1000 * centre
          echo "tap $&tap_v V, common mode moved $&shift_v V: offset $&shown mV after $&decisions decisions"
          if abs(centre) > abs(worst)
            let worst = centre
            let worst_tap = tap_v
            let worst_cm = shift_v
          end
          let done = 1
        end
      end
    end
  end

  if done > 0
    * on to the next condition
    let step = step + 1
    let done = 0
    if step < 16
      let condition = order[step]
      let tries = 0
      let has_lo = 0
      let has_hi = 0
      let has_a = 0
      let jump = 0.002
      let bound = abs(worst) + resolution / 2
      let kind = 1
      if step < searched
        let kind = 0
      end
      if resolve_all > 0
        let kind = 0
      end
      if kind eq 0
        let x = centre
      else
        let x = bound
      end
    end
    continue
  end

  if tries >= 30
    echo "no interval of 0.5 mV after 30 decisions at the tap at $&tap_v V with the input common mode moved by $&shift_v V"
    let failed = 1
    break
  end

  * the next input of the search
  let candidate = 1e9
  if has_estimate > 0
    if decided > 0
      let candidate = min(estimate - resolution / 2, x - resolution)
    else
      let candidate = max(estimate + resolution / 2, x + resolution)
    end
    if has_lo > 0
      if candidate <= lo + tolerance
        let candidate = 1e9
      end
    end
    if has_hi > 0
      if candidate >= hi - tolerance
        let candidate = 1e9
      end
    end
  end
  if candidate > 1e8
    if has_lo * has_hi > 0
      let candidate = (lo + hi) / 2
    else
      if decided > 0
        let candidate = x - jump
      else
        let candidate = x + jump
      end
      let jump = 2 * jump
    end
  end
  if candidate > full
    if x >= full - tolerance
      let failed = 1
    end
    let candidate = full
  end
  if candidate < -full
    if x <= -full + tolerance
      let failed = 1
    end
    let candidate = -full
  end
  if failed > 0
    echo "no crossing within 64 mV of the tap at $&tap_v V with the input common mode moved by $&shift_v V"
    break
  end
  let x = candidate
end
if failed > 0
  * a reference to an undefined vector is an error, which voids the run
  let offset_mv = no_crossing
  quit 1
end
echo "decisions in the offset searches: $&decisions, $&slow_decisions of them not apart by VDD/8 2.9 ns after the edge began"

if with_timing > 0

* decision time 1 mV either side of each Q21 tap's threshold with the common mode 13.5 mV
* up, from clk to the first of q and qb at half VDD. q starts low for a high decision and
* high for a low one, so that both turn. Each transient stops once q has turned, and
* runs 20 ns at most, because at ss_cold the SR latch turns up to 6.5 ns after the clock.
let slowest = 0
let q21 = vector(4)
let q21[1] = 2
let q21[2] = 5
let q21[3] = 7
let start = 0
let quarter = 0
let taken = 0
let half = 0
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
    let x = offsets[2 * q21[quarter]] + 0.001 - 0.002 * start
    alter vtapp dc = 0.9 + tap_v / 2
    alter vtapn dc = 0.9 - tap_v / 2
    alter vinp dc = 0.9 + shifts[0] + (tap_v + x) / 2
    alter vinn dc = 0.9 + shifts[0] - (tap_v + x) / 2
    if start eq 0
      stop when high > 0.5
    else
      stop when low > 0.5
    end
    tran 50p 20n 0 50p
    delete all
    let half = v(vdd)[0] / 2
    let q_delay = -1
    let qb_delay = -1
    meas tran q_delay trig v(clk) val=$&half rise=1 targ v(q) val=$&half cross=1
    meas tran qb_delay trig v(clk) val=$&half rise=1 targ v(qb) val=$&half cross=1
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

* supply current over the second clock period, vinp - vinn 1 mV above the 0.2 V tap,
* largest step 1 ns; the SR latch starts high, and the first period is left out
let supply = 0
alter vtapp dc = 1.0
alter vtapn dc = 0.8
alter vinp dc = 1.0005
alter vinn dc = 0.7995
tran 1n 200n 0 1n
meas tran idd avg i(vdd) from=100n to=200n
let supply = idd
destroy all
let decision_ns = 1e9 * slowest
let idd_ua = -1e6 * supply
print decision_ns idd_ua
end

* the row takes the magnitude, because the worst condition of one sample can lie on either
* side of zero, and a signed figure would spread the samples over both
let offset_mv = 1000 * abs(worst)
let offset_signed_mv = 1000 * worst
let worst_tap_mv = 1000 * worst_tap
let worst_cm_mv = 1000 * worst_cm
print offset_mv offset_signed_mv worst_tap_mv worst_cm_mv
.endc
.end
