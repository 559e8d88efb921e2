Common-centroid MiM array
=========================

The array primitive draws cap_mim_m3_1 units of one size in a grid and gives each group of
units its own bottom-plate net and a top-plate net that several groups may share, as the
samplers share one top plate between their main units and their trim units. A ring of dummy
units surrounds the grid, and a p-tap ring surrounds everything.

Each unit is a square capm on its own met3 bottom plate. The plate reaches further below the
capm than elsewhere, and that strip holds the via2 cuts of the bottom plate, clear of the capm.
Under every column runs one met2 track for each bottom net that has a unit in the column, and a
unit's via2 drops onto its own net's track. Over every column runs one met4 track for each top
net of the column, and a unit's via3 cuts rise from its capm into its own net's track. The met2
tracks end on met1 buses below the array and the met4 tracks on met3 buses above it, at least
1.34 um from every capm. The dummies have both plates on sub, which is the ring.

Placement
---------

Units go in pairs mirrored about the centre of the grid, nearest pairs first, and the pairs are
dealt to the groups by how far each lags behind its share, so every group spreads out from the
centre. A group with an odd count puts one unit in the centre cell, or in the free cell nearest
it. Each group's centroid then lies at the centre, or within one grid step of it when several
groups have odd counts. ``check_centroids`` measures that distance for any placement and fails
past one grid step, and the tests run it on generated arrays and on placements written in
tests/cases/cap_array.

Every odd unit beside the centre leaves its mirror cell without a partner, so several odd groups
can need more cells than their units. Three odd groups of 25 units in all, for example, find only
10 mirrored pairs of the 11 they need on a 5 by 5 grid. The generator therefore takes the
smallest odd square on which every group finds its pairs (7 by 7 in that example). A grid given
by rows and columns that is short of pairs is refused when the parameters are checked, and the
message names the smallest odd square that holds the groups.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - unit
     - capm side, at least 1 um
   * - groups
     - each a bottom net, a unit count and a top net
   * - rows, columns
     - the inner grid; by default the smallest odd square that holds every group's pairs

The ports are the top nets on met3, then the bottom nets on met1, then sub on the ring. The
netlist has one kit MiM for each unit, top plate first, and the dummies with both plates on sub.

Reference cell and rows
-----------------------

cap_array holds two main groups a and b of 16 units of 4 um by 4 um, and trim groups t0, t1 and
t2 of 1, 2 and 4 units that share a's top plate, in a 7 by 7 grid inside a ring of 32 dummies.
Ten cells of the grid are spare and hold dummies too. The cap_array bench (benches/cap_array.sp)
holds the top nets at AC ground, drives each bottom net in turn with 1 V at 1 MHz and reads each
group's capacitance from the current into its top net. ratio_error_pct compares a with b, and
trim_min_step_pct is the smallest step between adjacent trim codes in % of a.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot, ss_cold
     - ff_hot, ff_cold
     - limit
   * - cap_trim_monotonic (%)
     - 6.244
     - 6.245
     - 6.243
     - at least 0
   * - capacitance of a, per unit (fF)
     - 34.87
     - 40.61
     - 29.69
     -

cap_ratio_error read a mean of 0.090 %, a sigma of 0.035 % and a 3 sigma range of -0.016 % to
0.195 % over 30 mismatch samples at tt, against plus or minus 0.5 %. Without mismatch the ratio
reads 0.079 % at tt. That part comes from the routing: the extracted netlist holds 6.76 fF of
wiring between a and ta and 6.32 fF between b and tb, because their tracks pass over and under
different neighbours, and the difference of 0.44 fF is 0.079 % of a group.

Two more cells are signed off with the reference cell. cap_array_odd holds the three odd groups
of the placement example (9, 9 and 7 units of 6 um) in a 7 by 7 grid. cap_array_min holds groups
of 1 and 2 units in a 3 by 3 grid, with units of 1.88 um, the least capm side that holds the
met4 tracks of ta and sub. Both are clean in DRC, and LVS matches 81 and 25 devices, in
``signoff run signoff/primitives.toml`` at commit 94b0a25.

Hand calculation
~~~~~~~~~~~~~~~~

The kit models a unit as sw_cap_mim_ca (w + dw)(l + dw), with 2.00 fF/um2 and dw 0.15 um at
typical capacitance, 2.23 fF/um2 and 0.245 um at the high corner, and 1.78 fF/um2 and
0.055 um at the low corner.

.. list-table::
   :header-rows: 1

   * - corner
     - hand (fF)
     - bench, a per unit (fF)
     - difference
   * - typical
     - 2.00 x 4.15 x 4.15 = 34.45
     - 34.87
     - 1.2 %
   * - high
     - 2.23 x 4.245 x 4.245 = 40.18
     - 40.61
     - 1.1 %
   * - low
     - 1.78 x 4.055 x 4.055 = 29.27
     - 29.69
     - 1.4 %

The bench reads about 0.4 fF more per unit than the model, which is the extracted wiring of
6.76 fF between a and ta shared over 16 units. The kit's mismatch of 0.47 % over the square root of
(w + dw)(l + dw) gives 0.113 % for one unit, 0.028 % for a group of 16 and 0.040 % for the ratio
of two groups. The bench's sigma of 0.035 % lies 12 % below it.

The figures are from ``signoff run signoff/primitives.toml`` at commit 68c7c3f, on a netlist
extracted with wire resistance. An extraction of capacitance only, by the same command at commit
5e3d747, gave the same figures at the precision given here.
