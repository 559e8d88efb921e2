Capacitor arrays of one side
============================

The caps cell holds every capacitor of one side of the differential stage: sampler A, sampler
B, the four-element DAC and the summing capacitors of Q22. Each is a cap_array of 4 um by 4 um
cap_mim_m3_1 units (34.45 fF at typical capacitance). The array primitive has track room for at
most five bottom-plate groups and four top nets, so the side is split into four arrays. The
integrating capacitor Ci of 24 units is split in two halves of 12, one in each sampler array,
so that the sampler's units and its half of Ci share a centroid.

In the cell the two Ci halves have their bottom plates joined as out and their top plates
joined as vg, the OTA's virtual ground. The DAC's top plate is joined to sampler A's top plate
ta, because the DAC and sampler A share their top-plate switches. Every dummy unit has both
plates on sub, which is the p-tap ring of its array.

.. list-table::
   :header-rows: 1

   * - array
     - groups (bottom net, units, top net)
     - grid
   * - sa
     - a 28 ta, at0 1 ta, at1 2 ta, at2 4 ta, ci 12 vg
     - 7 by 7
   * - sb
     - b 28 tb, bt0 1 tb, bt1 2 tb, bt2 4 tb, ci 12 vg
     - 7 by 7
   * - dac
     - d0, d1, d2 and d3, 8 units each, all to ta
     - 6 by 6
   * - sum
     - ca 6 s, cb 8 s
     - 4 by 4

Each grid is surrounded by a ring of dummies, so the cell holds 262 units, of which 140 are in
use and 122 are dummies. The sampler arrays take the smallest odd square, whose centre cell holds
the single unit of the lowest trim bit. The DAC and summing arrays take the smallest square,
odd or even, on which their groups find their mirrored pairs. The centroid of every group lies
at its array's centre.

``CapsParams`` gives the unit's side (4.0 um), the sampler's main units (28), the trim units
(1, 2, 4), the DAC's elements (4) and units per element (8), Ci (24) and the summing units
ca (6) and cb (8). It refuses a count that is not a whole number of at least one unit, an odd
Ci, more than three trims or five DAC elements, and a unit that the MiM rules or the array's
tracks do not allow. The least unit for the sampler arrays' six bottom tracks is 3.52 um.

Ports
-----

The ports follow the order of the table. The trim and DAC ports follow the number of trims and
DAC elements.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - vg
     - met3
     - top plates of both Ci halves, to the OTA's input
   * - out
     - met1
     - bottom plates of both Ci halves, to the OTA's output
   * - ta
     - met3
     - top plates of sampler A and the DAC
   * - a, at0, at1, at2
     - met1
     - bottom plates of sampler A's main and trim units
   * - tb
     - met3
     - top plates of sampler B
   * - b, bt0, bt1, bt2
     - met1
     - bottom plates of sampler B's main and trim units
   * - d0, d1, d2, d3
     - met1
     - bottom plates of the DAC elements
   * - s
     - met3
     - top plates of the summing capacitors, the Q22 input
   * - ca, cb
     - met1
     - bottom plates of the summing capacitors
   * - sub
     - met1
     - the p-tap rings and the dummies

Layout
------

The four arrays are placed in one row, from the left: the DAC, sampler A, sampler B and the
summing array. Their p-tap rings touch, so sub is one net in the layout and is labelled on
sampler A's ring. Sampler B is placed level with sampler A, and the summing array has its ring's
bottom level with theirs. The DAC is raised until its ta bus lies in line with sampler A's.

Every join crosses only the two touching rings. A straight met3 piece 2.82 um long and as wide
as the buses (0.4 um) joins the DAC's ta bus to sampler A's, and another joins the two vg buses.
The ci buses are met1, like the rings, so they cross on met2 between a via at the end of each
bus. The vg and ta labels cover their whole met3 lines, joins included, and out is labelled on
sampler A's ci bus. The s net has no wiring beyond its own array's bus.

The cell measures 190.09 um by 62.335 um, implants included, which is 11849 um2.

The extracted cell holds 931.1 fF of wiring. On vg it holds 69.0 fF to sub, 28.2 fF to each of
ta and tb, 9.1 fF to out and 6.4 fF to each of a and b, nearly all inside the sampler arrays,
where vg's met4 tracks pass over other units and vg's bus runs 0.3 um from the ta or tb bus.
The 9.1 fF to out lies in parallel with Ci and adds 1.1 % to its 827 fF, and the 12.0 fF
between a and ta adds 1.2 % to the 28 main units of sampler A, so the two largely cancel in
Cs/Ci. The 6.4 fF between a and vg couples sampler A's bottom plate straight onto the virtual
ground, beside its top-plate switch. On s it holds 23.2 fF to sub and 5.5 fF to ca and cb.

Verification
------------

``signoff run`` on a copy of ``signoff/stage2.toml`` reduced to this cell, with
``--only drc,lvs,pex`` and wire resistance, at commit 7f489fc: no violation in the kit's KLayout
deck or in Magic's full rules, 262 devices and 20 ports matched, and 931.1 fF and 2306 resistors
of wiring extracted. Antenna and density rules were not run. The tests of tests/test_caps.py
read the unit counts of every net and the centroids of the main and Ci units from the netlist,
refuse each parameter just past its limit and check that every port is labelled on metal. They
passed with the rest of the suite at the same commit (631 tests).

Cs/Ci of the arrays
-------------------

The caps_ratio bench (benches/caps_ratio.sp) measures Cs/Ci of both sides' extracted arrays for
the cs_ci_ratio_mismatch row. Each side's sampler B dumps into its ci through an ideal inverting
amplifier of gain 10^6 that holds vg at VCMI, with tb tied to vg and every other plate tied to
a quiet supply, as the closed switches of the dump phase hold them. At trim code 4 the bottom
plates b and bt2 carry half the differential input each side, 28 + 4 units against the 24 of
ci. An AC transfer at 10 kHz gives Cs/Ci as minus the real part of vod/vid, so a ci on the wrong
side reads near -200 %. The row takes 30 mismatch samples at each corner, mean and 3 sigma, and
each run costs about 1 CPU-s, most of it the kit's models.

The hand calculation from the unit counts gives 32/24 = 1.3333. The bench reads 1.3333 on the
schematic (-0.0002 %, the amplifier's finite gain) and 1.3367 on the extracted arrays at tt,
+0.25 %, from the wiring between the sampled plates and vg. The stage's ratio bench on its
schematic reads 1.3324 at tt (-0.07 %, the OTA's finite gain and the switches), so the two
agree within 0.3 %, far inside a factor of 2 or a reversed sign. The figures are of signoff
sim runs of the bench of commit 6eee04c and, for the stage, of commit f425949's. With ci doubled (tests/faults/ci_doubled.patch) the bench reads
-49.9 % at tt.

The random part of Cs/Ci lies in the units. 300 samples at tt give a sigma of 0.0207 % for
both sides together, and 30 samples give 0.031 % for one side, against 0.032 % by hand: the
kit gives each 16 um2 unit a sigma of 0.47 % / sqrt(16) = 0.12 %, which over 32 and 24 units
is 0.021 % and 0.024 %. 30 samples of the stage's ratio bench on
its schematic at tt (signoff sim of the characterisation configuration, whose ratio row takes
30 samples), with the OTA, the switches and their mismatch, give 0.0178 %, and 30 of caps_ratio
give 0.0196 %: the two 3 sigma spreads, 0.053 % and 0.059 %, agree within 10 %, so no
source outside the arrays shows in the stage's spread. The samples of the two benches are
independent draws, so their sigmas each carry about 13 % of statistical uncertainty. The
project goal cs_ci_with_mismatch_pct holds the stage row's worst magnitude plus three times the
arrays' sigma within 1 %.
