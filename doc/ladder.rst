Threshold ladder
================

The ladder gives the quantizers' comparators their tap voltages between the stage's references
vrefp (1.2 V) and vrefn (0.6 V). It is two strings of equal sky130_fd_pr__res_xhigh_po segments
in parallel, each a res_array primitive from vrefn (end a) to vrefp (end b). The Q21 string has
6 segments and carries t21m and t21p at a third and two thirds of the span. The Q22 string
carries t22mm, t22m, t22p and t22pp at 0.5 and 1.5 LSB either side of the middle, where one LSB
at Q22's input is

    L22 = Ca x 0.4 V / (Ca + Cb + Cp)

with Ca and Cb of 6 and 8 units of 34 fF and Cp the load of a summing node. Each tap sits on
the segment boundary nearest its ideal voltage. Q21's thresholds at plus and minus 1.5 LSB use
vrefp and vrefn directly. The cell holds no ideal element.

A single string would need a count that is a multiple of 3 and also places the Q22 taps within
1 mV. The least such count is 75, and the Thevenin bound then allows segments of only 0.67 um.
Two strings let each count be set by its own taps, at the cost of a second current.

Defaults
--------

The stage's supply bench reads the Q22 input at 0.846 of the weight that Cp = 90 fF gives, at
tt on the schematic (Stage netlist notes, section Q22 taps): the four comparator inputs and the
switches load each summing node with about 193 fF. The defaults therefore place the Q22 taps
for Cp = 193 fF, where one LSB at Q22's input is 204 fF x 0.4 V / 669 fF = 121.97 mV, on a Q22
string of 49 segments of 5.73 x 1.0 um, the count that places all four taps within 0.36 mV at
that Cp. The strings draw 59.4 uA. The cell is 377.8 um by 16.8 um, and drc,
lvs and pex pass at commit 9160c37 (a run of the three checks on the ladder alone). The taps at
the defaults, by the arithmetic of ``ladder.taps``:

.. list-table::
   :header-rows: 1

   * - port
     - ideal (V)
     - boundary
     - error (mV)
     - Thevenin (kOhm)
   * - t21p
     - 1.000000
     - 4 of 6
     - +0.000
     - 4.837
   * - t21m
     - 0.800000
     - 2 of 6
     - +0.000
     - 4.837
   * - t22pp
     - 0.991480
     - 32 of 49
     - +0.357
     - 4.272
   * - t22p
     - 0.930493
     - 27 of 49
     - +0.119
     - 4.664
   * - t22m
     - 0.869507
     - 22 of 49
     - -0.119
     - 4.664
   * - t22mm
     - 0.808520
     - 17 of 49
     - -0.357
     - 4.272

The sections below were written for the first defaults, Cp = 90 fF on a Q22 string of 25
segments of 5.73 x 2.15 um, and their figures are those of commit 58ae229. The study deck was
not run again at the new defaults.

Taps
----

``ladder.taps(params, cp_ff)`` gives every tap's ideal voltage, the chosen boundary (segments
from vrefn), the boundary's voltage on an ideal string and its error, and the Thevenin
resistance from the segment sizes at the nominal sheet resistance. ``LadderParams`` refuses a
tap further than 1 mV from its ideal voltage at its own Cp, a tap above 5 kOhm and a current
above 100 uA. The figures below are those of the defaults at Cp = 90 fF.

.. list-table::
   :header-rows: 1

   * - port
     - ideal (V)
     - string
     - boundary
     - boundary (V)
     - error (mV)
     - Thevenin (kOhm)
   * - t21p
     - 1.000000
     - Q21
     - 4 of 6
     - 1.000000
     - 0
     - 4.837
   * - t21m
     - 0.800000
     - Q21
     - 2 of 6
     - 0.800000
     - 0
     - 4.837
   * - t22pp
     - 1.008127
     - Q22
     - 17 of 25
     - 1.008000
     - -0.127
     - 4.298
   * - t22p
     - 0.936042
     - Q22
     - 14 of 25
     - 0.936000
     - -0.042
     - 4.867
   * - t22m
     - 0.863958
     - Q22
     - 11 of 25
     - 0.864000
     - +0.042
     - 4.867
   * - t22mm
     - 0.791873
     - Q22
     - 8 of 25
     - 0.792000
     - +0.127
     - 4.298

Q21's taps are exact for any multiple of 3. For Q22, 25 is the least count that places all
four taps within 1 mV at 90 fF (the next are 50, 66 and 75). With 25 segments the taps stay
within 1 mV for Cp from 85.47 fF to 95.96 fF. Outside that window the parameters are refused,
so the count must be chosen again when the extracted Cp replaces the estimate. At 150 fF, for
example, 25 segments put t22pp 10.24 mV high, and the least count that meets 1 mV is 65.

Sizes
-----

Both strings use the widest segment the kit models, 5.73 um, which gives the longest body and
the most area for a given resistance. The length is then set by the Thevenin bound at the
middle taps, t22m and t22p (11 x 14 / 25 segments) and t21m and t21p (2 x 4 / 6 segments). The
longest lengths on the 5 nm grid that meet 5 kOhm are 2.21 um and 10.545 um. The cell uses
2.15 um and 10.2 um, which leaves 2.7 % and 3.4 % for the wiring that the extracted cell adds
in series with each tap (30 to 40 Ohm, see below).

.. list-table::
   :header-rows: 1

   * - string
     - segments
     - W x L (um)
     - segment (Ohm)
     - string (kOhm)
     - current (uA)
   * - Q21
     - 6, 1 dummy at each end
     - 5.73 x 10.2
     - 3627.6
     - 21.766
     - 27.57
   * - Q22
     - 25, 1 dummy at each end
     - 5.73 x 2.15
     - 790.1
     - 19.753
     - 30.38

Together the strings draw 57.94 uA from vrefp at the nominal sheet resistance. A segment is the
kit's body of 2000 Ohm x (L - 0.0592 um) / (W - 0.056 um) and two heads of
188.2 Ohm um / (W - 0.056 um + 1.41 um), which is 26.57 Ohm each at 5.73 um.

For mismatch the kit gives the body a sigma of 4.64 % over the square root of W L (um2) and each
head 6.3 % over the square root of W. A tap at a fraction x of a string of N segments then has
a sigma of the segment's sigma times the square root of x (1 - x) / N, in parts of the span.
This is 0.69 mV at Q21's taps, 0.74 mV at t22m and t22p and 0.69 mV at t22mm and t22pp. For a
given string resistance the area of the bodies, and with it this sigma, does not depend on the
count, so Q21 uses 6 segments of 10.2 um rather than 3 of 20.5 um. Both give 0.69 mV, and the
shorter block leaves the cell 17 um tall instead of 27 um, about 1,700 um2 smaller.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - vrefp
     - met3
     - upper reference, on a pad at the right end of its met4 bus
   * - vrefn
     - met3
     - lower reference, on a pad at the right end of its met4 bus
   * - t21p, t21m
     - met3
     - Q21 taps, 2/3 and 1/3 of the span above vrefn
   * - t22pp, t22p, t22m, t22mm
     - met3
     - Q22 taps, 1.5 and 0.5 LSB above and below the middle
   * - sub
     - met3
     - both strings' p-tap rings and their dummies

Layout
------

The two res_array blocks stand in one line 2 um apart, the Q21 string at the left, each in its
own p-tap ring. Every tap and both rings are lifted to a met4 track and carried to a met3 trunk
in a channel at the right by the blocks' channel router, as in the OTA and the comparator. The
taps carry no current, so their tracks' resistance does not move them.

The string currents flow in the reference wiring, and every ohm between a pin and a string end
moves the taps by up to 30 uV. A first layout routed vrefn on a 0.3 um met4 track of up to
210 um and put t22mm 1.34 mV high on the extracted cell. Each string end therefore rises on a via
stack over its whole head to a 4 um met4 bus of its own, and the two buses run above the tap
tracks over the space that the shorter Q22 string leaves. Each bus ends in a met3 pad, which
carries the pin.

The cell measures 231.87 um by 16.83 um (3,902 um2). The strings contain no diffusion, so the
ring list has no group for the ladder.

Simulation
----------

The study deck (benches/study/ladder.sp, ``make study-ladder``) holds vrefp and vrefn at two
thirds and one third of the supply (1.2 V and 0.6 V at tt) with ideal sources and the rings at
ground. It prints each tap's voltage and its error against the ideal, in mV, each tap's Thevenin
resistance as the drop for 1 uA drawn out of it, and the current from vrefp. Off the typical
supply the 0.4 V of the LSB scales with the span.

.. list-table::
   :header-rows: 1

   * - port
     - error, schematic (mV)
     - error, extracted (mV)
     - Thevenin, schematic (kOhm)
     - Thevenin, extracted (kOhm)
   * - t21p
     - +0.021
     - +0.016
     - 4.834
     - 4.886
   * - t21m
     - +0.021
     - +0.085
     - 4.834
     - 4.888
   * - t22pp
     - -0.108
     - -0.009
     - 4.296
     - 4.336
   * - t22p
     - -0.020
     - +0.095
     - 4.864
     - 4.911
   * - t22m
     - +0.064
     - +0.194
     - 4.865
     - 4.915
   * - t22mm
     - +0.147
     - +0.293
     - 4.296
     - 4.348
   * - current (uA)
     - 57.97
     - 57.80
     -
     -

On the schematic every tap lies about 0.02 mV above the boundary's ideal voltage. The kit's
substrate term lowers a body by 0.053 % for each volt that it lies above the ring, so the upper
segments are slightly smaller. For such a gradient the shift at a fraction x of the span is
0.6 V x 0.6 V x 0.00053 per volt x x (1 - x) / 2, which is 0.021 mV at Q21's taps and 0.021 mV
to 0.023 mV at Q22's. The extracted cell moves the taps by a further -0.005 mV to +0.146 mV,
through the wiring at the string ends. The largest error, 0.29 mV at t22mm, is within
the 1 mV bound.

Thevenin resistance against the hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The measured sheet resistance is the one that gives the measured current through both strings
with the segment formula above: 1998.9 Ohm a square on the schematic and 2005.1 Ohm a square on
the extracted cell, whose figure includes the straps and the reference wiring. The hand
Thevenin resistance at a tap is the segment's resistance times k (N - k) / N.

.. list-table::
   :header-rows: 1

   * - port
     - k (N - k) / N
     - hand at 2000 (kOhm)
     - hand at 1998.9 (kOhm)
     - schematic (kOhm)
     - hand at 2005.1 (kOhm)
     - extracted (kOhm)
   * - t21p, t21m
     - 4 x 2 / 6
     - 4.837
     - 4.834
     - 4.834
     - 4.849
     - 4.886, 4.888
   * - t22p, t22m
     - 14 x 11 / 25
     - 4.867
     - 4.865
     - 4.864, 4.865
     - 4.879
     - 4.911, 4.915
   * - t22pp, t22mm
     - 17 x 8 / 25
     - 4.298
     - 4.296
     - 4.296
     - 4.308
     - 4.336, 4.348

The schematic agrees with the hand calculation within 0.5 Ohm. The extracted cell reads 28 Ohm
to 40 Ohm above it, which is the wiring from each tap to its pin, single vias and a 0.3 um met4
track of up to 210 um. It lies in series with the tap and carries no current, so it adds to the
Thevenin resistance without moving the tap.

Corners
~~~~~~~

The extracted cell at every corner, with the references at two thirds and one third of each
corner's supply:

.. list-table::
   :header-rows: 1

   * - corner
     - largest error (mV)
     - largest Thevenin (kOhm)
     - current (uA)
   * - tt
     - +0.293 (t22mm)
     - 4.915 (t22m)
     - 57.80
   * - ss_hot
     - +0.246 (t22mm)
     - 5.598 (t21m)
     - 45.62
   * - ss_cold
     - +0.245 (t22mm)
     - 5.627 (t22m)
     - 45.34
   * - ff_hot
     - +0.354 (t22mm)
     - 4.154 (t21m)
     - 75.24
   * - ff_cold
     - +0.352 (t22mm)
     - 4.186 (t22m)
     - 74.76

What was run
------------

DRC, LVS and extraction ran with ``signoff run --only drc,lvs,pex`` on a copy of the stage's
configuration reduced to the ladder, with wire resistance, at commit 58ae229. DRC is clean in
the kit's KLayout deck and in Magic's full rules, LVS matches 35 devices and 9 ports, and the
extraction holds 252.2 fF and 820 resistors of wiring. The figures under Simulation are from
``make study-ladder`` at the same commit, on the schematic at tt and on the extracted cell at
every corner. tests/test_ladder.py passed, with the whole suite. No mismatch samples were run,
so the sigma above is the hand calculation alone.

Weaknesses
----------

- The Thevenin bound holds at the nominal sheet resistance, as the stage's contract states it.
  At ss_hot and ss_cold the extracted taps reach 5.60 kOhm to 5.63 kOhm, above the 5 kOhm
  through which the comparator bench drives its taps. The comparator's threshold at every Q21
  tap moved by less than 0.1 mV with the taps behind 1 Ohm, 5 kOhm and 20 kOhm at tt (Design
  review, row 32), so the effect is expected to be small, but it has not been measured at those
  corners.
- The Q22 count of 25 fits Cp only from 85.47 fF to 95.96 fF. The extracted Cp will need a new
  count, and at 150 fF the least is 65, with segments well under 1 um at the same current.
- Every ohm of the stage's own wiring at vrefn or vrefp moves the taps by up to 30 uV, so the
  stage must bring the references to the pads on wide metal.
- The extracted Thevenin resistance leaves only 1.7 % below 5 kOhm at tt. Longer tap tracks in
  the stage would add to it.
- The area of 3,902 um2 is set by the Q22 string's row of 27 segments, 166 um long.
