Comparator
==========

Each quantizer of the stage is a bank of four comparators, one for each ladder tap. The
comparator is a static preamplifier with own-side tap pairing, a StrongARM latch and an SR latch
of NOR gates. The preamplifier pairs inp with tapp on one tail (ta) and inn with tapn on another
(tb), and crosses their drains onto two xhigh_po loads, so that its output pp - pn follows
(inp - inn) - (tapp - tapn) with both pairs balanced at the threshold. Its tails carry a
constant current, so their common sources stand still when the latch fires and the ladder taps
see no kickback from them (Stage design rules, section Comparator). The StrongARM latch
compares pp with pn when clk rises and resets while clk is low. An inverter on each of its
outputs drives the SR latch, which holds q for the rest of the period. q is high when
(inp - inn) > (tapp - tapn).

The cell is built from the library's own rows and primitives: two pair primitives for the
own-side pairs, a pair primitive each for the latch input pair and the cross-coupled pmos, a
res_array for the loads and matched rows for the rest. It holds no ideal element and no kit
standard cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - inp, inn
     - met3
     - the quantizer's input
   * - tapp, tapn
     - met3
     - the ladder tap of this comparator
   * - clk
     - met3
     - latch clock, evaluates while high
   * - q, qb
     - met3
     - the decision and its complement, held by the SR latch
   * - ibias
     - met3
     - 5 uA into an nmos diode that the preamplifier's tails mirror
   * - vdd, vss
     - met3
     - supplies; vss also holds the cell's p-tap ring

Device sizes
------------

Sizes are those of ``ComparatorParams`` at its defaults. Every finger is one kit device in the
netlist.

.. list-table::
   :header-rows: 1

   * - group
     - device
     - fingers of W/L (um)
     - notes
   * - own-side pairs pre_a, pre_b
     - nfet_01v8_lvt
     - 4 x 4/0.5 each device
     - 8 um2 a device against the least of 4 um2, ABBA with a dummy at each end
   * - loads
     - xhigh_po 0.35 um
     - 2 segments of 5 um a side
     - about 57 kOhm a side at typical resistance
   * - tails and bias diode
     - nfet_01v8
     - units of 2 x 2/0.5
     - two units a tail, one unit the diode, so each tail carries 10 uA
   * - latch input pair
     - nfet_01v8_lvt
     - 2 x 2/0.15 each device
     - 0.6 um2 against the least of 0.5 um2
   * - cross-coupled nmos
     - nfet_01v8
     - 2 x 2/0.15 each device
     - one row a side
   * - cross-coupled pmos
     - pfet_01v8
     - 2 x 2/0.15 each device
     - pair primitive
   * - clocked tail
     - nfet_01v8
     - 4 x 2/0.25
     -
   * - reset
     - pfet_01v8
     - 2 x 1/0.25 each of four
     - on d1, o1, o2 and d2
   * - clock buffer, output inverters, NOR latch
     - nfet_01v8, pfet_01v8
     - 0.84/0.15 and 1.26/0.15 fingers
     - the NOR gates' pmos in series, one finger each

The latch devices are short, because the latch's own offset is divided by the preamplifier's
gain (6.4 to 6.6 at tt, ``make study-comparator``) while its speed sets the bench's cost and the
decision time. With 0.5 um channels in the latch, the extracted latch took more than 3 ns to
part its outputs within half a millivolt of the threshold at tt.

Layout
------

The cell is drawn in eight lines of blocks placed from the bottom 2 um apart: the two own-side
pairs, the loads and the bias row, the latch input pair, the cross-coupled rows with the reset
row and the clocked tail, the output inverters, the clock buffer, the NOR latch's pmos and its
nmos. Every block sits in its own ring, and the cell's p-tap ring runs over the rings of the
blocks at its edges, so every line starts with a block in a p-tap ring, the widest line ends
with one, and the first and last lines hold only such blocks. The ring is contacted between the
blocks, where no block's own contacts lie under it. Each terminal is lifted to met4 and carried
to a met3 trunk right of the ring, where the ports are labelled. The area is 3,295 um2.

The router knows nothing of symmetry, and its coupling decides the latch's systematic offset.
With the clocked tail on the latch input pair's line, the clki track ran beside the pp track
(2.8 fF to pp, nothing to pn), and a bisection at a zero tap on the extracted cell at tt, with
no mismatch, read -9.4 mV. With the tail moved to the next line and the preamplifier's outputs
placed between quiet trunks, the same bisection read +0.9 mV. That deck was a design-time
scratch deck and is not kept. The committed figures are those of the comparator bench below.

Benches
-------

The comparator bench (benches/comparator.sp) runs for the comparator_offset row on the extracted
cell at all five corners with 30 mismatch samples each. The taps are driven through 5 kOhm on
each tap node, so the latch's kickback on them is in the figure, and the threshold ladder must
keep every tap's Thevenin resistance at or below that value. The inputs come from ideal
sources.

It measures the offset at 16 conditions: Q21's taps at -0.6, -0.2, 0.2 and 0.6 V and Q22's
at 0.5 and 1.5 LSB either side of zero (+-60.99 mV and +-182.96 mV at the ladder's Cp of
193 fF), each with the input common mode moved by +13.5 mV and -13.5 mV from the taps' 0.9 V,
the OTA's worst static common-mode error (cm_settle at ff_hot).

A decision is a transient from the operating point with the cell's own clock, largest step
50 ps, read on the StrongARM's outputs o1 and o2. It stops once they lie an eighth of VDD
apart, high when o2 is the higher, or else takes the sign of o2 - o1 at 8 ns, which is the
decision that the earlier bench read at 3 ns or, failing that, at 8 ns. Steps of 0.2 ns put
decisions 0.1 mV from the threshold on the wrong side, so the step stays at 50 ps. The
operating point starts from nodesets on the cell's inner nets near their levels at tt, from
which direct Newton takes about 10 iterations where gmin stepping took about 180. The
preamplifier's common sources have no nodeset, because they follow the tap. The sources move by
``alter``, not by ``alterparam`` and ``reset``, because a reset rebuilds the extracted circuit
with the kit's models.

Every decision starts from its own operating point. A continuous transient that clocks the
cell every 60 ns and moves the inputs between decisions was tried and rejected: in periodic
operation the threshold lies a few tenths of a millivolt from the one of a single decision
from rest, and after a step of the tap it followed the last decision by more than 1 mV at
Q21's 0.6 V tap, so one of 30 samples failed its decision-time check.

The first condition, Q21's -0.6 V tap with the common mode moved up, is searched: each decision
reads the split o2 - o1 where the outputs' common mode falls through 0.55 VDD, which is linear
in the input within a few millivolts of the threshold, and the next input goes a quarter step
beyond the threshold that the last two such splits give, or a whole step from the last input
where that closes the interval. Without such a split the input moves 2 mV, doubling, until the
decisions part, and then halves the interval. The search ends with a high and a low decision
at most 0.5 mV apart, whose middle is the offset. Every other condition is bounded first: a
high decision at the largest magnitude so far plus 0.25 mV and a low one at minus that show
that it cannot be the worst. A condition that fails its bound is searched from it. The figure
is then within one resolution step of what a search of every condition gives, and a run takes
33 to 43 decisions where the earlier bench took 77 to 101. An input that would pass 64 mV is
held there, and a search that has decided at 64 mV without crossing fails the run with no
figure.

offset_mv is the largest magnitude over the 16 conditions, and offset_signed_mv the same with
its sign. The row takes the magnitude, because the worst condition of one sample lies on either
side of zero with about equal likelihood, and the signed figure then spreads over both (a
30-sample run at tt gave a sigma of 8.9 mV signed against 3.6 mV for the magnitude).

Two parameters serve the studies. ``every=1`` searches every condition, which the spread at
each condition needs. ``timing=1`` searches Q21's four taps with the common mode moved up and
adds decision_ns, the slowest time from the clk edge (half VDD) to the first of q and qb at
half VDD with the input 1 mV either side of the threshold at each Q21 tap, and idd_ua, the
cell's average vdd current over one period of a 10 MHz clock, the ibias current excluded.
``make study-comparator`` runs both.

The bench's own tests (tests/test_comparator_bench.py) run it on the schematic at tt with
series sources of +6 and -6 mV on both inputs (12 mV in all, each sign), on a behavioural stand-in
with a source on one input and with offsets that differ by condition, with conditions just
past and just inside the bound, and on faulty copies: a series source of 100 mV, one just past
the bracket, a stuck q, a stuck qb and a missing cell, each of which must fail the run.

The new bench against the earlier one
-------------------------------------

Both benches ran at tt on the extracted cell with the same 30 mismatch samples (seeds 1 to 30):
the earlier one from commit f425949 (signoff sim, 30 samples), the new one from commit 9de89d4.
offset_mv of every sample agrees within 0.38 mV, inside the 0.5 mV resolution, and the row reads
19.24 mV against 19.25 mV (mean + 3 sigma). Four samples each at ss_cold and ff_hot agree within
0.26 mV. A working version of the new bench that took the decision time and the supply current
in every run, not committed, read them on the same 30 samples at tt 2.5 % lower to 1.9 %
higher and within 0.05 % of the earlier bench's.

Figures
-------

From ``signoff run signoff/stage2.toml`` at commit 4b058ae, on the cell extracted with wire
resistance (354.7 fF and 4714 resistors of wiring), 30 mismatch samples at each corner.
offset_mv is the largest offset magnitude over the 24 conditions of one sample, and the row
holds its mean and 3 sigma within 30 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - offset_mv, mean - 3 sigma to mean + 3 sigma
     - offset_mv, least to greatest sample
     - sigma at one condition
     - decision_ns, least to greatest
     - idd_ua, mean
   * - tt
     - -3.76 to 19.36
     - 2.75 to 15.25
     - 5.95 to 6.21
     - 1.03 to 1.19
     - 23.2
   * - ss_hot
     - -4.86 to 21.11
     - 2.50 to 17.00
     - 6.60 to 7.22
     - 2.31 to 4.27
     - 23.1
   * - ss_cold
     - -0.71 to 22.02
     - 6.00 to 19.25
     - 5.76 to 6.12
     - 2.89 to 9.23
     - 22.1
   * - ff_hot
     - -3.94 to 23.96
     - 3.25 to 21.75
     - 6.75 to 6.94
     - 0.79 to 0.82
     - 26.3
   * - ff_cold
     - -3.11 to 21.09
     - 3.00 to 18.25
     - 5.86 to 6.14
     - 0.72 to 0.75
     - 23.5

The row is met at every corner. The worst is ff_hot, 23.96 mV against 30 mV, and the plan's
goal of 15 mV at 3 sigma is not reached at any corner, because the figure is the largest of 24
conditions of each sample. In 149 of the 150 samples the worst condition is a Q21 outer tap
(-0.6 V or 0.6 V), always with the input common mode moved, where the pair at 0.6 V carries
less current and the common mode no longer cancels between the pairs. At those taps the mean
offset moves by 2.4 to 2.6 mV at tt and by 4.2 to 5.7 mV at ss_cold for 13.5 mV of common mode.
At ff_hot every condition carries a mean of -3.9 to -7.9 mV, against -1.8 to 3.2 mV at tt, a
systematic offset of the extracted layout at that corner which was not traced further.

The sigma at one condition is read by benches/study/comparator_spread.py from the runs' logs,
for each of the 24 conditions, least to greatest. The supply current is the preamplifier's
20 uA (two tails of 10 uA) and the latch's switching, with the 5 uA of ibias excluded.

Offset against the hand calculation
-----------------------------------

``make study-comparator`` gives the three figures at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - one condition, sigma
     - offset_mv, mean + 3 sigma
   * - hand calculation from the kit's parameters
     - 4.30 mV
     -
   * - 300 samples on the schematic
     - 5.22 to 5.42 mV
     - 17.11 mV
   * - 30 samples on the extracted cell
     - 5.95 to 6.21 mV
     - 19.36 mV

The hand calculation (benches/study/comparator_hand.py) takes the threshold mismatch of each
finger from the kit's sw_mm_vth0 parameter over the square root of its area. The kit scales
that term by its geometry factor for nfet_01v8 only (1.83 for the cross-coupled fingers of
2/0.15 um) and adds it after the factor for nfet_01v8_lvt and pfet_01v8. The own-side pairs
give 2.73 mV each and 3.86 mV together, because the threshold moves one for one with either
pair's offset. The latch gives 12.6 mV at its own input, its input pair in full and the
cross-coupled pairs at half weight (an assumption of the calculation), and 1.90 mV at the
comparator's input through the preamplifier's gain of 6.64 at tt. Together they give 4.30 mV.
The 300 schematic samples read 21 % to 26 % more, and the extracted cell 38 % to 44 % more. The calculation
leaves out the loads' mismatch and the latch's dynamic weighting. The extracted cell adds the
wiring's load on the preamplifier's outputs and on the latch. The 300 samples are
``signoff sim signoff/stage2.toml comparator --schematic --samples 300 --corner tt`` at commit
497f16f, whose cell and offset searches are those of 4b058ae, and their per-condition spread is read by comparator_spread.py.

Decision time
-------------

At 1 mV either side of the thresholds found at the Q21 taps, the decision takes 1.0 to 1.2 ns
at tt and at most 0.82 ns at ff. At ss_cold it takes 2.9 to 9.2 ns, with a mean of 5.5 ns, so
the 5 ns of the plan is missed at ss_cold in 19 of the 30 samples. The time runs from clk
through the clock buffer, the latch's regeneration from 1 mV times the preamplifier's gain,
the output inverter and the SR latch, whose routes on met4 to the trunks load every one of
these nodes with 20 to 30 fF. The delay comes out of phi2, where the integrator settles. At
ss_cold the closed-loop time constant is about 3.5 ns (GBW of 176 MHz and a feedback factor
of 0.26), so 4.2 ns beyond the 5 ns costs 1.2 time constants of settling, a factor of 3.3 on
the settling error. The settling bench of the stage will show whether the window still holds.

Run times
---------

One run of the bench at tt took 153 s of CPU before the change of commits 9de89d4 and 279f1a4
and 19 s to 21 s after it, each run alone on an idle machine back to back (the Sign-off cost
notes give the conditions). A run now makes 33 to 43 decisions where it made 77 to 101, and a
decision costs about 100 Newton iterations where it cost about 410: its operating point takes
about 13 in place of 180, and its transient stops once the latch parts, after some 25 time
points. Each iteration costs some 4.5 ms, because the extracted vdd and vss nets carry 4,573
of the cell's 5,053 wiring resistors in a dense mesh. With those nets shorted in a diagnostic
copy of the netlist an iteration cost 4.5 times less, so the goal of 10 CPU-s a run waits for a
leaner supply network in the cell's layout. At ss_cold a run costs about 1.4 times what it
costs at tt.

Bench at the stage's taps
-------------------------

From commit 9160c37 the bench runs 16 conditions, not 24: the eight taps at the two common modes
moved by +-13.5 mV, which the plan's method names, without the unmoved one, which was never the
worst in the 150 runs above. The Q22 taps follow the ladder's Cp of 193 fF (Stage netlist
notes), at +-60.99 mV and +-182.96 mV, and the decision time is taken at the common mode moved
up. A sign-off run of commit fcce4cc, stopped before it ended, gave these figures for
offset_mv on the extracted cell, mean + 3 sigma of 30 samples: 19.25 mV at tt, 20.93 mV at
ss_hot and 22.02 mV at ss_cold, against 19.36, 21.11 and 22.02 mV with 24 conditions; ff_hot had
8 samples and ff_cold none, and the whole row with 16 conditions was not collected here. A run
of the bench costs about two thirds of what it did.

Weaknesses
----------

- The decision time at ss_cold reaches 9.2 ns at 1 mV of overdrive against the plan's 5 ns,
  and its cost to the settling window is an estimate until the stage's settling bench runs.
- offset_mv meets 30 mV with 6 mV to spare at ff_hot, and misses the plan's goal of 15 mV.
  The worst conditions are Q21's outer taps with the input common mode moved, where the pair at
  0.6 V is starved. A capacitive divider on Q21's inputs would remove that part.
- The router's tracks set the latch's systematic offset. One placement of the clocked tail gave
  -9.4 mV at tt, and ff_hot still shows -4 to -8 mV that tt does not. No route is mirrored.
- The hand calculation reads 21 % to 26 % below the schematic's spread. Its half weight for the
  cross-coupled pairs is an assumption, and it leaves out the loads and the wiring.
- The cell takes 3,295 um2, so eight of them take about 26,000 um2 against the plan's
  3,000 um2 for all comparators. Most of it is rings and the trunk channel.
- The bench costs 19 s to 21 s a run at tt, about 55 CPU-minutes a sign-off run, against the
  goal of 10 s a run. The dense supply mesh of the extracted cell sets each Newton
  iteration's cost.
- The bench bounds every condition but the first, so only that condition's offset is
  printed to 0.5 mV on every landing, and a study of the spread at each condition needs
  ``every=1``. The decision time and the supply current run only with ``timing=1``, in
  ``make study-comparator``, not in the every-landing sign-off.
- The taps are driven through 5 kOhm, a bound that the ladder of the stage netlist must meet,
  and the Q22 taps use the plan's estimate of 90 fF for Cp until the stage is extracted.
- The searches read the StrongARM's outputs o1 and o2, so the SR latch enters only the decision
  time, which reads q and qb.
- Every operating point of the extracted cell is found by gmin stepping, because direct Newton
  does not converge on it. The bench sets noopiter to go there at once.
