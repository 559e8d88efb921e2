1:8 PNP array
=============

The array primitive draws units of the kit's vertical pnp_05v5 with an emitter of 3.40 um in a
square of three by three. The unit in the centre is the single device and the eight around it
form the group, so both have their centroid in the middle of the array. The bases are common,
and the collector of every unit is the substrate.

Each unit is a p+ emitter of 3.40 um by 3.40 um in an n-well marked with PNPID (82/44). An n-tap
ring of 0.41 um lies 0.28 um from the emitter and is the base contact, and the n-well reaches
0.18 um beyond it, so the well is 5.14 um square. The 0.28 um is the spacing of met1 and met2
wider than 3 um, because the emitter's metal covers it whole. Magic takes the emitter's area of
11.56 um2 for the model sky130_fd_pr__pnp_05v5_W3p40L3p40. The wells stand 1.27 um apart on a
pitch of 6.41 um. A p-tap ring around the square and p-tap bars of 1.01 um between the wells,
each 0.13 um from the wells, tie the substrate and are the collector.

Every emitter is covered with li, met1 and met2. The rows above and below the centre join their
emitters with a met2 bar, and the outer columns join their three emitters on met3, which
connects the eight. The centre emitter rises to met3 and runs up across the collector ring. The
upper side of every base ring carries a met2 strip, and the strips meet on a met2 bus over the
right side of the collector ring. The cell measures 19.29 um by 19.29 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - e1
     - met3
     - emitter of the single unit
   * - e8
     - met3
     - emitters of the group, on the left column
   * - b
     - met2
     - common base
   * - c
     - met1
     - collector, on the lower side of the outer p-tap ring

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - emitter
     - emitter side in um; only 3.40 is drawn. The kit's other model, 0.68 um, is refused as not
       drawn, and any other size because the kit has no model for it
   * - side
     - units on each side, an odd count of at least 3; the group has side x side - 1 units and
       its port is named after that count (e24 for a side of 5)

The netlist generator writes one kit device for each unit with ports c, b and e, the single
unit first. A side of 5 passes DRC and LVS as well.

Reference cell and rows
-----------------------

pnp_array is the 3 x 3 array. The pnp bench (benches/pnp.sp) holds the bases and the collector
at ground and drives 2 uA from ideal sources into e1 and into e8, so the single unit runs at
eight times the current density of each group unit. It reads the temperature back from the
simulator and prints dvbe_error_mv, the difference V(e1) - V(e8) less kT/q ln 8 at that
temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - V(e1) (mV)
     - V(e1) - V(e8) (mV)
     - kT/q ln 8 (mV)
     - pnp_delta_vbe_error (mV)
   * - tt
     - 27
     - 697.8
     - 54.459
     - 53.785
     - 0.674
   * - ss_hot
     - 125
     - 514.1
     - 72.385
     - 71.345
     - 1.039
   * - ss_cold
     - -40
     - 821.6
     - 42.284
     - 41.779
     - 0.505
   * - ff_hot
     - 125
     - 502.6
     - 72.347
     - 71.345
     - 1.002
   * - ff_cold
     - -40
     - 814.3
     - 42.233
     - 41.779
     - 0.455

The limit is plus or minus 1.5 mV. The array is clean in the kit's KLayout deck and in Magic's
full rules, LVS matches 9 devices and 4 ports, and the extraction holds 60.09 fF of wiring.
The extraction also holds the wire resistance, and the error reads 0.011 mV to 0.013 mV above
the schematic at every corner. The 2 uA of the single unit crosses 6.1 Ohm of wiring between
the e1 pin and its emitter, a drop of 12 uV.

The error grows with current, so the bench current is set below the point where high injection
in the single unit adds to it.

.. list-table::
   :header-rows: 1

   * - current into e1 and into e8
     - 1 uA
     - 2 uA
     - 5 uA
     - 10 uA
   * - error at tt (mV)
     - 0.644
     - 0.674
     - 0.838
     - 1.150
   * - error at ss_hot (mV)
     - 0.964
     - 1.039
     - 1.326
     - 1.829

At 10 uA the row fails at both hot corners (1.829 mV at ss_hot, 1.783 mV at ff_hot). A reference
built on this array must run its single unit at a few microamperes at most.

Hand calculation
~~~~~~~~~~~~~~~~

At 27 C, kT/q ln 8 = 25.865 mV x 2.0794 = 53.785 mV. The bench reads 54.459 mV at tt, which is
0.674 mV (1.3 %) more. Of that, 0.012 mV is the extracted wiring and 0.662 mV is read on the
schematic. The terms of the kit's model that set the two units apart account for the
schematic's part, each estimated by hand from the schematic's V(e1) of 697.7 mV.

.. list-table::
   :header-rows: 1

   * - term
     - model values
     - estimate (mV)
   * - reverse Early effect, VT ln((1 - VBE8/VAR) / (1 - VBE1/VAR))
     - VAR 4.3 V
     - 0.39
   * - high injection in the single unit
     - IKF 0.386 mA, NKF 0.426
     - 0.11
   * - non-ideal base current, a larger share of the current at the group's density
     - ISE 0.77 fA at 30 C, NE 1.64
     - 0.13
   * - emission coefficient, (NF - 1) x 53.785 mV
     - NF 1.0009
     - 0.05
   * - emitter and base resistance
     - RE 5.38 Ohm, RB 73.3 Ohm
     - 0.02

The estimates add up to 0.70 mV against the 0.662 mV of the schematic. High injection is the
term that grows most with current, which is why the error rises above 2 uA.

The rows are from ``signoff run signoff/primitives.toml``, the current sweep from
``signoff sim signoff/primitives.toml pnp --corner tt,ss_hot,ff_hot --samples 0 --at
ie=1u,2u,5u,10u`` and the schematic figures from ``signoff sim signoff/primitives.toml pnp
--schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold``, all at commit 68c7c3f,
which extracts with wire resistance. At commit a641322 the estimates of the model's terms were
compared with runs on copies of the kit's model with one term removed each, which gave 0.392,
0.130, 0.105, 0.051 and 0.024 mV. Those copies and runs are not kept in the repository.
