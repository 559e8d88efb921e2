Ratioed mirror
==============

The mirror primitive draws an input device and one or more output devices of equal units on one
diffusion strip, with a common gate bar above the diffusion and a shared source. Each unit is
two fingers of half the unit width on either side of its drain. The units are placed in a
symmetric order, each device's units split in mirrored halves about the centre, so every device
has its centroid in the middle of the row. At most one device may have an odd unit count, and
its odd unit stands in the middle. Dummy fingers stand at both ends with their gates on the
ring. With ``diode`` set, the input's drain columns run up on met1 to the gate strap.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - device
     - any device of the rule table
   * - w, l
     - one unit, in um; w on a 0.01 um step, so both fingers lie on the 0.005 um grid
   * - ratios
     - units of each device, the input first, each a whole number of at least 1
   * - dummies
     - dummy fingers at each end
   * - diode
     - the input's drain drives the gates, and the cell has no g port

A unit whose fingers would be narrower than the kit allows, or off the grid, is refused with a
message that names the unit W and its split into fingers.

The ports are d0 (input), d1 and on (outputs) on met2, g on met1 when the mirror is not
diode-connected, s on met2 and the body b on the ring's met1.

Reference cell and rows
-----------------------

mirror_nfet is 1:4 in nfet_01v8 units of 4 um by 4 um. The mirror bench (benches/mirror.sp)
feeds 20 uA into the input and holds the output drain at the input's drain voltage with an
ideal follower. ratio_error_pct compares the output current with 4 times the input current.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - limit
   * - mirror_ratio_error (%)
     - 0.0011
     - 0.0007
     - 0.0014
     - 0.0008
     - 0.0014
     - plus or minus 1

The devices alone give no systematic error, because every unit sees the same gate, source and
drain voltages and the kit's model has no stress or well-proximity terms that set one unit
apart from another. On the schematic the error stays below 1e-10 % at every corner. The
extracted netlist adds the resistance of the source and drain wiring, whose drops do not
follow the 1:4 ratio of the currents, and that leaves the error of 0.0007 % to 0.0014 % in the
table. Over 30 mismatch samples at tt the error had a mean of 0.13 %, a sigma of 0.443 % and a
3 sigma range of -1.20 % to 1.46 % against plus or minus 3 %.

mirror_nfet_min is the same 1:4 mirror at the kit's least W and L, in units of 0.84 um (two
fingers of 0.42 um) and L 0.15 um. It is clean in DRC, and LVS matches 12 devices, in ``signoff
run signoff/primitives.toml`` at commit 94b0a25.

Hand calculation
~~~~~~~~~~~~~~~~

With the kit's threshold mismatch of 3.356 mV um over the square root of W L and its geometry
factor (1.008 x 1.0875 x 1.006 for a finger of 2 um by 4 um), one finger has a sigma of
1.31 mV. The input's two fingers give 0.925 mV and the output's eight give 0.463 mV, so the
threshold difference has a sigma of 1.034 mV. A unit at 20 uA has a gm/Id of 4.47 per volt
(benches/study/mirror_gm.sp at tt, VGS 969 mV), so the ratio has a sigma of
4.47 x 1.034 mV = 0.462 %. The bench's 0.443 % lies 4 % below it.

The rows are from ``signoff run signoff/primitives.toml`` at commit 68c7c3f, which extracts
with wire resistance, and the schematic figure from ``signoff sim signoff/primitives.toml
mirror --schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`` at the same commit.
The gm/Id is from ``benches/study/run benches/study/mirror_gm.sp tt 27 1.8`` at commit 34048cc.
