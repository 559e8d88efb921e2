Switched-capacitor common-mode feedback
=======================================

The cmfb cell senses the common mode of the stage OTA's outputs and hands it to the OTA's cmc
input, which the OTA drives to vcm. Two sense capacitors Cc_p and Cc_n join outp and outn to cmc
and are always connected. Two switched capacitors Cs_p and Cs_n are refreshed in phi1, when both
plates of each go to vcm, so each holds no charge. In phi2 Cs_p lies between outp and cmc and
Cs_n between outn and cmc, in parallel with the sense capacitors. In phi2 the differential
output drives equal and opposite charges through the two sides, which cancel on cmc, so each
phi2 scales the difference between cmc and the output common mode by Cc / (Cc + Cs), a half with
equal units and no load on cmc. In steady state cmc equals the output common mode. Every
capacitor has its top plate (capm) on the cmc side, so the less parasitic plate sits on the
high-impedance node and the bottom plates (met3) hang on nodes that an output or vcm drives.

The cell is built from the library's primitives: eight transmission gates of the tgate
primitive and one cap_array. The netlist instantiates the two primitives' own modules, named
cmfb_switch and cmfb_caps, and holds no ideal element.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - outp, outn
     - met3
     - the OTA's outputs
   * - cmc
     - met3
     - the sensed common mode, to the OTA's cmc input
   * - vcm
     - met4
     - the wanted common mode, to which the switched capacitors are refreshed
   * - phi1, phi1b
     - met4
     - refresh phase and its complement
   * - phi2, phi2b
     - met4
     - sharing phase and its complement
   * - vdd
     - met1
     - n-tap rings of the switches' p-rows
   * - vss
     - met1
     - p-tap rings of the switches' n-rows and of the capacitor array, which holds the
       dummies' plates

Capacitors and switches
-----------------------

Each capacitor is a group of the array, named by its bottom plate's net. A unit is a 4 um by
4 um cap_mim_m3_1, which the kit's model puts at 34.45 fF at typical capacitance (2.00 fF/um2
over 4.15 um by 4.15 um). The eight units sit in a 3 by 3 grid, mirrored in pairs about the
centre, with a dummy in the centre cell and a ring of 16 dummies around the grid.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - top plate
     - bottom plate
   * - Cc_p
     - 2
     - cmc
     - outp
   * - Cc_n
     - 2
     - cmc
     - outn
   * - Cs_p
     - 2
     - stp
     - sbp
   * - Cs_n
     - 2
     - stn
     - sbn

Every switch is a tgate of nfet_01v8_lvt 0.84 um by 0.15 um in 2 fingers and pfet_01v8_lvt
0.42 um by 0.35 um in 1 finger, with one dummy finger at each end of each row. The p device
holds about the channel charge of the n pair (0.147 um2 of gate against 0.126 um2), so the
charge that the switches on cmc inject largely cancels. Its n-gates (en)
take the phase and its p-gates (enb) the complement.

.. list-table::
   :header-rows: 1

   * - instance
     - a
     - b
     - phase
   * - top_p_refresh
     - stp
     - vcm
     - phi1
   * - top_p_share
     - stp
     - cmc
     - phi2
   * - top_n_share
     - stn
     - cmc
     - phi2
   * - top_n_refresh
     - stn
     - vcm
     - phi1
   * - bottom_n_refresh
     - sbn
     - vcm
     - phi1
   * - bottom_n_share
     - sbn
     - outn
     - phi2
   * - bottom_p_share
     - sbp
     - outp
     - phi2
   * - bottom_p_refresh
     - sbp
     - vcm
     - phi1

``CmfbParams`` sets the units of the sense and switched capacitors, the unit's side and the
switch's ``TgateParams``. It refuses a capacitor without units, a unit the MiM rules do not
allow, a switch with cancelling rows, and a switch too narrow for the routes over it or too
tall for eight of them to fit beside the array.

Layout
------

The capacitor array is placed on the left and the switches in one column against its right
side, in the order of the table above from the top. The p-tap ring of the column's n-rows
touches the array's ring, so the array's substrate tie is joined to vss in the layout. The
switches are stacked so that each shares the sides of its rings with its neighbours, and every
switch row still lies in a ring of its own.

Every net reaches the switches on a vertical met4 trunk over the column. A via stack from met2
joins a trunk to a switch's a or b bus, and a via stack at the end of a met1 extension of the
gate strap joins a clock trunk to the gates. The array's top-plate buses (cmc, stp, stn) run on
met3 from the array's top to their trunks, and its bottom-plate buses (outp, outn, sbp, sbn)
rise from met1 to met3 at their right ends and run to theirs below the column.

The cell measures 40.065 um by 39.255 um, implants and n-well included, which is
1572.8 um2.

Verification
------------

The cell is a cell of ``signoff/stage2.toml``, extracted with wire resistance. In
``signoff run signoff/stage2.toml`` at commit d6dbb52 it had no violation in the kit's KLayout
deck or in Magic's full rules, matched its schematic in 81 devices and 10 ports, and extracted
157.5 fF and 2503 resistors of wiring. Antenna and density rules were not run.

The cm_settle bench closes the OTA's common-mode loop through the extracted cell with the
clocks running. Its settled common mode lies within 13.5 mV of VCM at every corner of that run;
the design notes of the OTA give the figures, and the effect of the switches' injection on
them.
