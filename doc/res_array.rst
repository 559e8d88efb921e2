Resistor string
===============

The res_array primitive draws a string of equal sky130_fd_pr__res_xhigh_po segments side by
side in one row. Each segment is a vertical poly strip with a contacted head at each end, and
the segments are joined in series by straps that alternate between the lower and the upper
heads. Dummy segments stand at both ends of the row with both heads tied to the p-tap ring
that surrounds the string and forms its substrate terminal. Taps between segments and the two
ends of the string are brought out as pins.

Segment
-------

The body is W wide and L long and lies under the poly resistor marker (66/13), which ends
where the contact slots begin, since the marker may not overlap licon. Each head continues the
poly 2.08 um beyond the marker: a slot of 2.0 um (licon.1c) and the poly's 0.08 um around it
(licon.8a). The slots are 0.19 um wide (licon.1b) and run along the body. Their number is fixed
for each width by rpm.1g to rpm.1k, and they are spread evenly across the head at least
0.51 um apart (licon.2c).

.. list-table::
   :header-rows: 1

   * - W (um)
     - 0.35
     - 0.69
     - 1.41
     - 2.85
     - 5.73
   * - slots in each head
     - 1
     - 1
     - 2
     - 4
     - 8

li and met1 cover each head from the poly's end to 0.08 um over the body, which is the region
that Magic reads as the resistor's contact, and an mcon grid joins them. psdm, npc and urpm
are drawn once over the poly of the whole row, 0.11 um (rpm.4), 0.095 um (rpm.5) and 0.2 um
(rpm.3) beyond it. Segments stand 0.35 um apart, which keeps the slots of neighbouring heads
at least 0.51 um apart.

Magic reads the body as the marker less 0.08 um at each end and holds it to the narrowest
width of 0.35 um, so L is at least 0.51 um. It extracts the marker's length as the device's
l, so the netlist gives each segment the drawn W and L. Magic names the device
sky130_fd_pr__res_xhigh_po_5p73 (or the name of the other widths), which the kit defines as
sky130_fd_pr__res_xhigh_po with w fixed.

Parameters and ports
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - w
     - segment width, one of 0.35, 0.69, 1.41, 2.85 and 5.73 um
   * - l
     - segment length under the marker, at least 0.51 um
   * - segments
     - segments in the string, at least 1
   * - taps
     - the number of segments between end a and each tap, from 1 to segments - 1, in
       increasing order
   * - dummies
     - dummy segments at each end, at least 1
   * - clearance
     - space from urpm to the ring, at least 0.415 um so that the tap lies 0.48 um (poly.9)
       from the poly and the two psdm regions 0.38 um apart

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - a
     - met1
     - end of the string, on the lower head of the first segment
   * - tK
     - met1
     - tap after K segments, on the strap between segments K and K + 1
   * - b
     - met1
     - other end of the string, on the last segment
   * - sub
     - met1
     - substrate, on the lower side of the ring

The netlist has one kit device for each drawn segment, dummies included, with the dummies'
r0, r1 and sub on sub. The kit draws the body and head mismatch of every device on its own.

Reference cell
--------------

res_array has 16 segments of W 5.73 um and L 16 um with a tap after 8 segments, one dummy at
each end and a clearance of 0.5 um. It measures 111.56 um by 22.63 um (2524.6 um2). The string
is 90.8 kOhm at tt and draws 6.6 uA from the 0.6 V between VREFP and VREFN.

The size is set by the mismatch row. The kit gives each body a sigma of 4.64 % over the square
root of W L (in um), and the tap error below has a sigma of a quarter of a segment's, so a
3 sigma of 0.5 % needs W L of about 48 um2 for each segment. For a given area the widest
segment has the fewest squares, so W 5.73 um holds the string to tens of kOhm, where W 1.41 um
of the same area would give about 1.5 MOhm. W 1.41 um and L 3 um would give a 3 sigma of
about 1.6 %. L 16 um (W L of 92 um2) puts the hand 3 sigma at 0.36 %, so that the spread of a
30-sample estimate stays clear of the limit.

res_array_min has two segments of W 0.35 um and L 0.51 um, the narrowest width and the shortest
body that Magic's width rule allows, with a tap between them and the least clearance of 0.415
um. It is clean in DRC, and LVS matches 4 devices, in ``signoff run signoff/primitives.toml`` at
commit 94b0a25.

Tap error
---------

The res_array bench (benches/res_array.sp) holds end a at VREFP and end b at VREFN with ideal
sources at two thirds and one third of the supply (1.2 V and 0.6 V at 1.8 V), and the ring at
ground. tap_error_pct is the error of the tap's
voltage above VREFN against half the span, in % of half the span:
100 (V(t8) - VREFN - (VREFP - VREFN)/2) / ((VREFP - VREFN)/2). In % of the whole span the
same error reads half as much. The bench also prints the string's resistance from the current
in VREFP.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - tap_error_pct (%)
     - 0.0079
     - 0.0071
     - 0.0071
     - 0.0087
     - 0.0087
   * - string (kOhm)
     - 90.76
     - 104.19
     - 104.33
     - 77.05
     - 77.16

The systematic error comes from the model's substrate term, which lowers a body slightly more
the further it lies above the substrate, and so lowers the upper half more than the lower half.
Note that ngspice leaves out the temperature coefficients of the kit's body resistor, because
its value depends on the voltage across it, so the string moves with temperature only through
its heads.

.. list-table::
   :header-rows: 1

   * - row
     - mean (%)
     - sigma (%)
     - 3 sigma about the mean (%)
     - limit (%)
   * - res_tap_error, 30 samples at tt
     - 0.015
     - 0.105
     - -0.300 to 0.330
     - plus or minus 0.5

Hand calculation
~~~~~~~~~~~~~~~~

The kit's model gives each segment a body of rs leff / weff and two heads of
188.2 Ohm um / (weff + 1.41 um), with leff = l - 0.0592 um, weff = w - 0.056 um + 2 sw_polycd
and, at tt, rs = 2000 Ohm and sw_polycd = 0.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - weff, leff
     - 5.674 um, 15.9408 um
   * - body
     - 2000 x 15.9408 / 5.674 = 5618.9 Ohm
   * - head
     - 188.2 / 7.084 = 26.57 Ohm, two in each segment
   * - segment
     - 5672.0 Ohm
   * - string of 16
     - 90.75 kOhm
   * - string with the substrate term at 0.6 V to 1.2 V above the ring
     - 90.71 kOhm
   * - bench, schematic, tt
     - 90.710 kOhm
   * - bench, extracted netlist, tt
     - 90.764 kOhm

The substrate term lowers each body by 0.03 % to 0.06 %, and worked through segment by segment
it also gives the tap error of 0.0079 % in the corner table. The extracted netlist reads
54 Ohm more than the schematic, which is the resistance of the straps and of the wiring from
the ends to the pins. An extraction of capacitance only read 90.709 kOhm.

For mismatch the body has a sigma of 4.64 % / sqrt(5.73 x 16) = 0.485 % and each head
6.3 % / sqrt(5.73) = 2.63 %, so a segment has a sigma of 0.480 %. The tap's error against half
the span is the difference of the two halves' sums over the whole string, which has a sigma of
sqrt(16) x 0.480 % / 16 = 0.120 %, or 0.360 % at 3 sigma. The bench's sigma of 0.105 % lies
12.5 % below it, about one standard error of a 30-sample sigma.

The 30-sample figures are from ``signoff run signoff/primitives.toml``, which runs the
res_tap_error row at tt only. The corner table is from ``signoff sim signoff/primitives.toml
res_array --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`` and the schematic figure from
``signoff sim signoff/primitives.toml res_array --schematic --samples 0 --corner tt``, all at
commit 68c7c3f, which extracts with wire resistance. The figure from an extraction of
capacitance only is from the same corner run at commit 280f33f.
