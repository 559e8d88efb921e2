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
to a met3 trunk right of the ring, where the ports are labelled. The area is 2,847 um2.

The router knows nothing of symmetry, and its coupling decides the latch's systematic offset.
With the clocked tail on the latch input pair's line, the clki track ran beside the pp track
(2.8 fF to pp, nothing to pn) and the extracted comparator read -9.4 mV at tt with no mismatch.
With the tail moved to the next line and the preamplifier's outputs placed between quiet
trunks, the same run read +0.9 mV. Both runs are the study deck that the notes' bench section
names, on the extracted cell.

Benches
-------

The comparator bench (benches/comparator.sp) runs for the comparator_offset row on the extracted
cell at all five corners with 30 mismatch samples each. The taps are driven through 5 kOhm on
each tap node, so the latch's kickback on them is in the figure, and the threshold ladder must
keep every tap's Thevenin resistance at or below that value. The inputs come from ideal
sources.

It measures the offset at 24 conditions: Q21's taps at -0.6, -0.2, 0.2 and 0.6 V and Q22's
at 0.5 and 1.5 LSB either side of zero, with 1 LSB at the Q22 input of 0.4 V x Ca / (Ca + Cb +
Cp) = 144.2 mV (Ca and Cb of 6 and 8 units of 34 fF, and the plan's estimate of 90 fF for Cp),
each with the input common mode at the taps' 0.9 V and moved by +13.5 mV and -13.5 mV, the
OTA's worst static common-mode error (cm_settle at ff_hot). Each condition's offset is found
by bisection to 0.5 mV in one ngspice run. The first condition searches 64 mV either side of the
tap and each later one 2 mV either side of the offset before it. A search that never crosses
is repeated on the full bracket, and the run fails with no figure if that does not cross either.
A decision is a transient from the operating point with the cell's own clock, read on the
StrongARM's outputs o1 and o2 at 3 ns, or at 8 ns if they have not parted by an eighth of VDD.
The sources move by ``alter``, not by ``alterparam`` and ``reset``, because a reset rebuilds the
extracted circuit with the kit's models and cost 0.4 to 5 s a decision.

offset_mv is the largest magnitude over the 24 conditions, and offset_signed_mv the same with
its sign. The row takes the magnitude, because the worst condition of one sample lies on either
side of zero with about equal likelihood, and the signed figure then spreads over both (a
30-sample run at tt gave a sigma of 8.9 mV signed against 3.6 mV for the magnitude).

decision_ns is the slowest time from the clk edge (half VDD) to the first of q and qb at half
VDD, with the input 1 mV either side of the threshold found at each Q21 tap. idd_ua is the
cell's average vdd current over two periods of a 10 MHz clock, the ibias current excluded.

The bench's own tests (tests/test_comparator_bench.py) run it on the schematic at tt with
series sources of +6 and -6 mV on both inputs (12 mV in all, each sign), on a behavioural stand-in
with a source on one input and with offsets that differ by condition, and on faulty copies: a
series source of 100 mV, one just past the bracket, a stuck q, a stuck qb and a missing cell,
each of which must fail the run.
