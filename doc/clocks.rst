Clock block
===========

The clock block buffers the two channel clocks of the stage, makes a delayed copy of each, and
drives the latch clock of the comparators, the DAC switches and the trim switches. It is built
from static CMOS inverters and NAND2 gates of nfet_01v8 and pfet_01v8, drawn as the library's
own rows (``rows.Row`` and ``build_row``). It holds no kit standard cell and no ideal element.

Each phase is an inverter chain. phi drives an input inverter (n) and the pb driver, and n
drives the p driver, so p follows phi through two gates and pb through one. p drives a small
inverter whose output (a) is the gate of the large pd driver, and pd drives the pdb driver. The
delay of pd and pdb behind p is set by that small inverter working into the pd driver's gate,
and pdb follows pd by one more gate. lclk is p1 inverted by an inverter beside the small
inverter of phase 1, which shares its gate, so lclk rises after p1 has fallen.

Each DAC output is a NAND2 and an inverter. The NAND2 of element k takes p2d and q_k and drives
dhb_k, and the inverter on dhb_k drives dh_k, so dh_k = p2d AND q_k. dl_k and dlb_k are made the
same way from qb_k. p2d sits next to the NAND's output in the nmos stack, because it is the
input that arrives last. Each trim bit passes two inverters, tr_k to teb_k to te_k.

Ports
-----

The loads are the contract's estimates for both sides of the stage together, and the study
bench loads every output with them.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
     - load
   * - phi1, phi2
     - in
     - non-overlapping 10 MHz channel clocks, 2.5 ns apart at the pins
     -
   * - q0 to q3, qb0 to qb3
     - in
     - latched Q22 decisions (thermometer) and their complements, valid during phi2
     -
   * - tr0 to tr2
     - in
     - static trim code
     -
   * - p1, p1b
     - out
     - phi1 buffered, and its complement
     - 0.1 pF each
   * - p1d, p1db
     - out
     - phi1 delayed, and its complement
     - 0.35 pF, 1.0 pF
   * - p2, p2b, p2d, p2db
     - out
     - the same for phi2
     - as phase 1
   * - lclk
     - out
     - NOT p1, the comparators' latch clock
     - 30 fF
   * - dh0 to dh3, dhb0 to dhb3
     - out
     - dh_k = p2d AND q_k, and its complement
     - 60 fF, 180 fF
   * - dl0 to dl3, dlb0 to dlb3
     - out
     - dl_k = p2d AND qb_k, and its complement
     - 60 fF, 180 fF
   * - te0 to te2, teb0 to teb2
     - out
     - tr_k buffered, and its complement
     - 50 fF each
   * - vdd, vss
     - supply
     - 1.8 V and ground; vss also holds the cell's p-tap ring
     -

Every port is labelled on its met3 trunk right of the ring, in the order of ``PORTS``.

Device sizes
------------

Sizes are those of ``ClocksParams`` at its defaults. A unit is two fingers that share their
drain, and every finger is one kit device in the netlist. Every channel is 0.18 um long.

.. list-table::
   :header-rows: 1

   * - stage
     - nmos
     - pmos
   * - input inverter, pb driver, p driver (each)
     - 2 x 2.4 um
     - 2 x 4.8 um
   * - small inverter to a, lclk inverter (each)
     - 2 x 0.84 um
     - 2 x 2.8 um
   * - pd driver
     - 12 x 3.5 um
     - 12 x 7 um
   * - pdb driver
     - 10 x 3.5 um
     - 10 x 7 um
   * - NAND2 of each dh and dl
     - two pairs of stacks, 4 x 2.4 um a input
     - 4 x 3 um a input
   * - dh and dl inverters
     - 2 x 0.9 um
     - 2 x 1.9 um
   * - trim inverters
     - 2 x 0.42 um
     - 2 x 0.84 um

The pd driver is the larger of the two delayed drivers, because p2d also carries the gates of
the eight NAND2s and of the pdb driver, some 0.5 pF beyond its own 0.35 pF by their gate area. The channels are
0.18 um, not the kit's least 0.15 um, because with 0.15 um channels the block leaked 43.7 uA at
ff_hot with its inputs held, against 0.67 uA with 0.18 um (an operating point on the schematic,
a scratch deck that is not kept).

Extracted wiring slows the edges more than its capacitance alone would. In Magic's extraction
each finger's source and drain reach the rest of their net through 100 to 300 ohms, and at an
earlier sizing the sources of the pdb driver reached the vdd pin through about 45 ohms in all.
At that sizing the edge of pdb at tt was 0.33 ns with the wiring's capacitance only and 0.61 ns
with its resistance as well, and the drivers were widened for that.

Layout
------

The rows are drawn in ten lines from the bottom, 2 um apart, each row in its own ring: the nmos
of the pd and pdb drivers; the rest of phase 1 (input rows, the pmos drivers, the small
inverter and lclk); the same for phase 2; elements 0 to 2, each a line of its NAND2 rows and its
inverter rows; the trim rows of bits 0 and 1; those of bit 2; element 3 without one NAND's nmos
row; and that row. The small inverter of each phase sits on the line of its pd driver's pmos,
next to the line of its nmos, because the wiring of node a adds most to the delay. The cell's
p-tap ring runs over the rings of the rows at its edges, so each line starts with an nmos row,
the widest lines end with one, and the first and last lines hold only nmos rows of one height.

Each terminal is lifted to met4 and carried to a met3 trunk right of the ring, as in the
comparator. Trunks of nets whose lines do not overlap share a column, one above the other,
which narrows the channel right of the ring from 40 um to 11 um (the cell would be 89.58 um
wide without it). The rows of the input inverters, of the p, pb, pd and pdb drivers and of the
NAND2s lift their supply buses as well as their rings, so that their supply current need not
pass the rings. The cell measures 60.105 um by 83.83 um, which is 5,038.6 um2.

Verification
------------

``signoff run`` on a scratch configuration reduced to this cell, at commit dad3f08, passed drc
(no violation in the kit's KLayout deck or in Magic's full rules), lvs (392 devices and 46
ports match) and pex (921.3 fF and 13,789 resistors of wiring). Antenna and density rules were
not run. The cell is in ``signoff/stage2.toml``'s cells, extracted with wire resistance. It has
no guarded device group, so it has no entry in the ring list.

tests/test_clocks.py reads the netlist back: the ports in order, the gate that drives each net
and its inputs, and every output against the block's logic for all 8,192 input combinations.
It also refuses netlists with a NAND on the wrong data input, a trim without its driver and a
pmos on the wrong rail, and a parameter just past each check of ``ClocksParams``.

Timing and current
------------------

The study deck (benches/study/clocks.sp) drives phi1 and phi2 at 10 MHz with 0.2 ns edges, 2.5
ns apart at half swing, sets the thermometer codes 2, 4, 0, 1, 3 and 4 on q and qb 1 ns after
each fall of phi1 and the trim codes 5, 2, 7, 0, 3 and 6, and loads every output with its
capacitor from the table above. It runs six periods with a largest step of 20 ps. ``make
study-clocks`` runs it with ``signoff sim`` on benches/study/clocks_study.toml, on the
schematic at tt, ss_cold and ff_hot and on the extracted cell at tt. The extracted cell was
also run at ss_cold and ff_hot for this page.

Delays are read at half swing in the third period. pd and pdb are read against their own p,
both edges of each, and the table gives the least and greatest of the eight. lclk is read
against the fall of phi1 at the pin and against the fall of p1. The DAC figures are the least
and greatest delay of every dh, dhb, dl and dlb edge after the edge of p2d that causes it. The
clearance is the time from p1d below a tenth of VDD and p1db above nine tenths to the first of
p2 above a tenth and p2b below nine tenths, and the same for phase 2 against the next phi1.
Edges are 10 to 90 %, the slowest of each kind. The current is the average from vdd over the
last five periods. The function check compares all 31 outputs with the logic of the inputs in
the middle of each phase of each period, 372 checks, and counts a check only when it passes.

The figures below are those of ``make study-clocks`` at commit dad3f08, with the extracted cell's
ss_cold and ff_hot runs added by ``signoff sim benches/study/clocks_study.toml clocks --corner
tt,ss_cold,ff_hot``. ss_cold is ss at 1.62 V and -40 C, ff_hot is ff at 1.98 V and 125 C.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic tt
     - schematic ss_cold
     - schematic ff_hot
     - extracted tt
     - extracted ss_cold
     - extracted ff_hot
   * - pd and pdb after p, least to greatest (ns)
     - 0.41 to 0.64
     - 0.59 to 0.87
     - 0.32 to 0.54
     - 0.55 to 0.89
     - 0.81 to 1.23
     - 0.44 to 0.74
   * - p1d and p1db clear before p2 turns on (ns)
     - 1.68
     - 1.32
     - 1.84
     - 1.25
     - 0.74
     - 1.47
   * - p2d and p2db clear before p1 turns on (ns)
     - 1.66
     - 1.30
     - 1.83
     - 1.24
     - 0.74
     - 1.46
   * - lclk rise after the fall of phi1 (ns)
     - 0.26
     - 0.35
     - 0.20
     - 0.37
     - 0.51
     - 0.30
   * - lclk rise after the fall of p1 (ns)
     - 0.10
     - 0.14
     - 0.07
     - 0.14
     - 0.21
     - 0.10
   * - lclk fall after the rise of phi1 (ns)
     - 0.28
     - 0.41
     - 0.22
     - 0.40
     - 0.57
     - 0.32
   * - DAC outputs after p2d, least to greatest (ns)
     - 0.14 to 0.36
     - 0.19 to 0.55
     - 0.13 to 0.28
     - 0.20 to 0.49
     - 0.26 to 0.74
     - 0.17 to 0.38
   * - edge of p, pb (ns)
     - 0.20
     - 0.29
     - 0.17
     - 0.28
     - 0.39
     - 0.24
   * - edge of pd (ns)
     - 0.23
     - 0.28
     - 0.21
     - 0.40
     - 0.48
     - 0.37
   * - edge of pdb (ns)
     - 0.24
     - 0.34
     - 0.20
     - 0.42
     - 0.56
     - 0.37
   * - edge of lclk (ns)
     - 0.13
     - 0.16
     - 0.12
     - 0.18
     - 0.23
     - 0.18
   * - edge of dh, dl (ns)
     - 0.28
     - 0.40
     - 0.23
     - 0.37
     - 0.52
     - 0.32
   * - edge of dhb, dlb (ns)
     - 0.28
     - 0.40
     - 0.23
     - 0.39
     - 0.54
     - 0.34
   * - average supply current (uA)
     - 104.7
     - 92.9
     - 122.9
     - 113.7
     - 101.3
     - 132.7
   * - outputs off their logic, of 372 checks
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

pd and pdb lag p by 0.44 to 1.23 ns over the three corners of the extracted cell, inside the 0.3
to 1.5 ns that the stage allows. The least lag is p1d's fall at ff_hot, and the greatest p2db's
rise at ss_cold. p1d and p1db have turned off at least 0.74 ns before p2 starts to turn on, so
p1d falls well before p2 rises. On the schematic, ff_cold (ff at 1.98 V and -40 C) is a little
faster than ff_hot, 0.31 to 0.47 ns, and ss_hot (ss at 1.62 V and 125 C) gives 0.54 to 0.91 ns;
these two runs used ``benches/study/run`` on the same deck.

Every edge at tt is under 0.5 ns, the slowest being pdb's at 0.42 ns on the extracted cell. At
ss_cold the extracted pdb, dh and dhb edges reach 0.52 to 0.56 ns.

The loads alone take C V f = 4.09 pF x 1.8 V x 10 MHz = 73.6 uA at tt: 1.55 pF of each phase,
30 fF of lclk, and one pair of 60 fF and 180 fF for each DAC element in every period, because
each element drives either dh and dhb or dl and dlb. The rest of the 113.7 uA is the block's own
gates and wiring. The budget of 0.15 mA covers this block and the comparators' latches. Taking
a latch's share as the comparator's supply current less its preamplifier's 20 uA (Comparator,
section Figures), eight latches add about 26 uA at tt, and the sum is about 140 uA.

Every output followed its logic in all 372 checks at every corner.

Weaknesses
----------

- The block draws 113.7 uA at tt on the extracted cell, 132.7 uA at ff_hot. With the latches the
  budget of 0.15 mA is met at tt by about 10 uA and is exceeded at ff_hot. The loads' own
  73.6 uA leaves little to gain by resizing.
- pd and pdb are not exact complements: pdb follows pd by one gate, 0.2 to 0.4 ns on the
  extracted cell. pb leads p by one gate in the same way, and dhb and dlb lead dh and dl. A
  switch driven by both of a pair is briefly half on or half off at each edge.
- lclk rises 0.10 to 0.21 ns after p1 falls (half swing), so the comparators start to decide
  while the top-plate switches are still turning off.
- The lag window rests on the extraction's finger resistance as much as on the devices. At the
  extracted corners the margin is 0.14 ns above 0.3 ns at ff_hot and 0.27 ns below 1.5 ns at
  ss_cold. ss_hot and ff_cold were run on the schematic only.
- The area holds three short lines at the top (the trims of bit 2, element 3 and one NAND row of
  element 3), because a line takes no more nets than its height gives met4 tracks and the last
  line must hold nmos rows of one height.
