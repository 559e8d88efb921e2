Stage OTA
=========

The stage OTA is a fully differential two-stage amplifier with a PMOS input pair, cascoded NMOS
loads and NMOS common-source second stages with Miller compensation. Its inputs sit at VCMI
(0.25 V) and its outputs at VCM (0.9 V). The output common mode is set through the control
input cmc, which the switched-capacitor network of the cmfb cell drives. The cell is built by
``oroprim.blocks.stage2.ota`` from ``OtaParams``, whose defaults are the design described here.

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - inp, inn
     - inputs at VCMI, with outp - outn = A (inp - inn)
   * - outp, outn
     - outputs
   * - cmc
     - common-mode control, whose rise lowers the output common mode
   * - vcm
     - the wanted output common mode, 0.9 V
   * - vcmi
     - the input common mode, 0.25 V, also the gate of the replica
   * - ibias
     - bias input, into which 10 uA flows
   * - vdd, vss
     - supplies

Circuit
-------

The input pair is two pfet_01v8 devices of 60 um by 0.75 um. Their n-well is tied to their
common source (net vs), so the pair has no body effect and its source may sit at any level
below VDD. The tail is 10 units of a PMOS mirror whose reference unit carries the bias current,
so it carries 100 uA.

The bias current enters at ibias into a cascoded NMOS diode, and one NMOS unit of the same row
pulls 10 uA out of the PMOS reference diode (gate pb). The NMOS loads are not biased from ibias
directly. One more unit of the PMOS mirror feeds 10 uA through a replica of the input devices
(gate on vcmi, well on its own source, at the same current density as the pair) into a
cascoded NMOS diode (gate nr). The NMOS reference thus carries a copy of one tail unit, taken
at the drain voltage that the tail itself sees, so the loads follow the tail current at every
corner.

Each first-stage load is cascoded (gate vbc) and split into two parts on the node under the
cascode (y1a, y1b). The fixed part is four units of the nr mirror (40 uA). The controlled part
(10 uA nominal) has its gate on vcd, so the two parts together carry half the tail. The
first-stage outputs are x1a and x1b, on the cascodes' drains. The cascode gate vbc is set by a
long NMOS diode fed by one more unit of the PMOS mirror.

The common-mode control is an inverting branch inside the OTA. An NMOS pair of nfet_01v8_lvt
compares cmc with vcm, on a tail of two nr units (20 uA). The drain on the vcm side (pcd) feeds
a 1:1 PMOS mirror, whose output drives the cascoded NMOS diode at vcd. The gates of the
controlled load parts sit on vcd. The drain on the cmc side (pcx) goes to a PMOS diode of the
same size as the mirror's input, so both drains of the pair sit at matching levels. When cmc
rises, the pair steers current away from pcd, the controlled loads sink less, x1a and x1b rise,
and the second stages pull their outputs down. Raising cmc therefore lowers the output common
mode. The switched-capacitor network gives a cmc that rises with the output common mode, so the
loop is negative, and in steady state cmc equals the output common mode and the OTA drives it
to vcm.

Each second stage is an nfet_01v8 of 40 um by 0.5 um with its gate on x1a or x1b, and a PMOS
current source of 10 mirror units (about 200 uA) on the same pb gate as the tail. The Miller
capacitor of each side is 12 MiM units of 4 um by 4 um from the output to a res_xhigh_po of
1.41 um by 1.0 um, whose other end is on the first-stage output. The resistor moves the
right-half-plane zero of the Miller capacitor.

Device sizes
------------

The table lists every group of the schematic from ``OtaParams`` at its defaults. Finger counts
are per side for the differential groups and leave out the dummy fingers at the row ends and
the spacer fingers (gate on vss) between units of other nets.

.. list-table::
   :header-rows: 1

   * - group
     - device
     - finger W / L (um)
     - fingers
     - role
   * - input pair
     - pfet_01v8
     - 7.5 / 0.75
     - 8 each side
     - inp to x1a, inn to x1b, well on vs
   * - tail
     - pfet_01v8
     - 12 / 0.5
     - 20
     - 10 units of 10 uA into vs
   * - PMOS reference
     - pfet_01v8
     - 12 / 0.5
     - 2
     - diode at pb, 10 uA
   * - replica and cascode-bias supplies
     - pfet_01v8
     - 12 / 0.5
     - 2 each
     - 10 uA into r1 and into vbc
   * - replica
     - pfet_01v8
     - 6 / 0.75
     - 2
     - gate vcmi, well on r1, drain nr
   * - second-stage sources
     - pfet_01v8
     - 24 / 0.5
     - 20 each side
     - 10 units of 20 uA into outp and outn
   * - second stages
     - nfet_01v8
     - 5 / 0.5
     - 8 each side
     - gate x1a or x1b, drain outp or outn
   * - NMOS bias input
     - nfet_01v8
     - 2 / 2
     - 2 and 2
     - gate ibias: diode through a cascode (nb0), and 10 uA out of pb
   * - NMOS reference
     - nfet_01v8
     - 2 / 2
     - 2
     - gate nr, diode through a cascode (nr0)
   * - fixed loads
     - nfet_01v8
     - 2 / 2
     - 8 each side
     - 4 units of 10 uA on y1a and y1b
   * - CMFB tail
     - nfet_01v8
     - 2 / 2
     - 4
     - 2 units of 10 uA into cs
   * - load cascodes
     - nfet_01v8
     - 2 / 0.5
     - 10 each side
     - gate vbc, y1a to x1a and y1b to x1b
   * - bias cascodes
     - nfet_01v8
     - 2 / 0.5
     - 2 each
     - gate vbc, over nb0, nr0 and ncd
   * - controlled loads
     - nfet_01v8
     - 0.5 / 0.5
     - 2 each side, and 2
     - gate vcd, on y1a and y1b, and the diode at ncd
   * - cascode bias
     - nfet_01v8
     - 0.5 / 4
     - 2
     - diode at vbc
   * - CMFB pair
     - nfet_01v8_lvt
     - 2 / 1
     - 8 each
     - gates cmc and vcm, drains pcx and pcd, source cs
   * - CMFB mirror
     - pfet_01v8
     - 4 / 0.5
     - 4 and 4
     - diode at pcd, output to vcd
   * - CMFB diode load
     - pfet_01v8
     - 4 / 0.5
     - 4
     - diode at pcx
   * - zero resistors
     - res_xhigh_po
     - 1.41 / 1.0
     - 1 each side
     - x1a to za, x1b to zb
   * - Miller capacitors
     - cap_mim_m3_1
     - 4 / 4
     - 12 units each side
     - za to outp, zb to outn

The cmfb cell, described in Switched-capacitor common-mode feedback, holds two sense capacitors
of 2 units each from outp and outn to cmc and two switched capacitors of 2 units each, refreshed
to vcm in phi1 and placed beside the sense capacitors in phi2. Its eight switches are
transmission gates of nfet_01v8_lvt 0.84 um by 0.15 um in 2 fingers and pfet_01v8_lvt 0.42 um
by 0.35 um in one finger (``CmfbParams`` at its defaults).

Layout
------

The OTA is drawn in ten lines of blocks, placed from the bottom with 2 um between blocks and
between lines: the Miller capacitor of side a, that of side b, the two zero resistors with the
second-stage pair, the CMFB pair, the NMOS bias row, the load cascodes with the controlled
loads, the bias cascodes with the cascode-bias diode, the input pair with the replica and the
CMFB mirror and diode load, the tail row, and the second-stage sources. Each row of devices
lies in a tap ring of its own. Every terminal of a block is lifted to met4 on a track of its
line and carried right to a vertical met3 trunk of its net, in a channel at the right of the
cell, and the ports are pinned on the trunks. VDD and VSS have trunks of 1.2 um.

The OTA's rows and its zero resistors are drawn with at most one contact a micrometre along
each contact row. With contacts at the least pitch that the rules allow, the extraction with
wire resistance turned the wide fingers into a resistor mesh too large to simulate. The
contacts' own resistance stays small beside the devices'.

.. list-table::
   :header-rows: 1

   * - figure
     - ota
     - cmfb
   * - size
     - 91.94 um by 118.04 um
     - 40.065 um by 39.255 um
   * - area
     - 10,852.6 um2
     - 1,572.8 um2
   * - wiring capacitance
     - 1,249 fF
     - 157.5 fF
   * - wiring resistors
     - 13,873
     - 2,503
   * - LVS
     - 247 devices and 10 ports match
     - 81 devices and 10 ports match

The blocks themselves, rings included, take 3,230 um2. The widest line is the NMOS bias row
(66.3 um). The channel of trunks begins 2 um to its right and takes the last 23.7 um of the
width, and the shorter lines leave empty space beside them. The figures are from ``signoff run
signoff/stage2.toml`` at commit 258a65b, whose DRC found no violation in either cell. The sizes
were read from the cells' GDS files built at the same commit.

Figures at each corner
----------------------

The table gives the figures of the OTA's three benches on the extracted netlists (wire
resistance and capacitance) at the five corners of the stage's specification.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - output common mode less VCM (mV)
     - headroom (mV)
     - crossover (MHz)
     - phase margin (deg)
     - GBW (MHz)
     - common-mode margin (deg)
     - slew (V/us)
     - VDD current (mA)
     - cm_settle from 0 V (mV)
     - cm_settle from VDD (mV)
   * - tt
     - 81.57
     - -2.3
     - 135.1
     - 50.7
     - 77.8
     - 180.5
     - 44.7
     - 164
     - 0.512
     - 4.47
     - 4.34
   * - ss_hot
     - 77.19
     - -4.4
     - 70.3
     - 36.8
     - 79.0
     - 129.4
     - 49.3
     - 132
     - 0.516
     - -0.33
     - -0.66
   * - ss_cold
     - 84.43
     - -5.3
     - 63.0
     - 50.1
     - 82.2
     - 175.9
     - 51.9
     - 145
     - 0.475
     - -1.94
     - -1.27
   * - ff_hot
     - 76.75
     - 3.0
     - 81.3
     - 50.1
     - 73.4
     - 180.8
     - 37.5
     - 176
     - 0.545
     - 13.52
     - 13.48
   * - ff_cold
     - 83.40
     - -0.3
     - 155.8
     - 69.3
     - 75.3
     - 249.8
     - 39.5
     - 198
     - 0.512
     - 10.26
     - 10.21

The least headroom lies in the CMFB tail at tt and ff_cold, in a first-stage load cascode at
ss_hot and ff_hot, and in the input tail at ss_cold. The inputs sat within 0.053 mV of VCMI at
every corner. Every goal of the configuration holds.

The figures are from ``signoff run signoff/stage2.toml`` at commit 258a65b on 20 December 2026
(verdict OPEN, for the stage's rows whose benches are not built). The DC gain and the cm_settle
figures are rows of the specification's table. The output common mode is printed by ota_ac and
the other figures by ota_op, in their logs at each corner.

Open-loop response
------------------

.. image:: figures/ota_bode.png

The plot shows (outp - outn) / (inp - inn) from 1 Hz to 1 GHz in the configuration of ota_ac,
on the OTA extracted with wire resistance, at tt and ss_hot. The outputs carry no load in this
configuration, so the second pole lies far above the crossover of the phi2 configuration and
the gain crosses 0 dB at 320 MHz (tt) and 202 MHz (ss_hot). The gain at 1 Hz is 81.57 dB and
77.19 dB, as ota_ac reads at 10 Hz. The data are from ``signoff sim
benches/study/ota_study.toml ota_bode --corner tt,ss_hot`` and the plot from
benches/study/ota_bode_plot.py, both run by ``make study-ota`` on 20 December 2026 on the
design of commit 258a65b.

Benches
-------

Three benches in the stage's sign-off configuration measure the OTA. Each instantiates the ota
cell by name, and sign-off runs it at the five corners on the extracted netlist. Every bench
feeds the 10 uA bias into ibias from a supply of its own, so the VDD current is the OTA's alone,
and holds VCM at 0.9 V and VCMI at 0.25 V.

Gain
~~~~

benches/ota_ac.sp measures the row ota_dc_gain, the differential gain at 10 Hz. The control
input is driven by an ideal amplifier, cmc = VCM + G (output common mode - VCM), with G = 1,
the sign of the passive network. Each input is held at VCMI plus a low-passed copy of half the
differential output (inp at VCMI + (outn - outp)/2, inn at VCMI + (outp - outn)/2), through
1 GOhm and 1 F, so the loop corner lies far below 10 Hz. The loop is closed differentially,
because a loop closed per output about VCM also feeds the output common mode back to the inputs
and gives ngspice a second operating point with the pair off. A node set near VCM and VCMI
starts the operating point, which keeps the Newton steps away from voltages where the poly
resistor's model overflows.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - dc_gain_db
     - (outp - outn) / (inp - inn) at 10 Hz
   * - vin_error_mv
     - larger departure of either input from VCMI at the operating point
   * - vout_cm_error_mv
     - output common mode less VCM at the operating point
   * - cm_loop_db, cm_loop_phase_deg
     - gain and phase of the common-mode loop at 100 kHz, broken at cmc

When an input lies more than 10 mV from VCMI, the bench prints no gain, so the row fails for
want of a figure, and the goal on vin_error_mv fails too. An operating point holds on either
sign of the common-mode loop, because the analysis does not ask whether it is stable: with
G = -1 in a copy of the bench, on the schematic of the design of commit 258a65b, ngspice found
the balanced operating point at tt and ss_hot and a normal gain there. The bench therefore
breaks the common-mode loop at cmc in a second AC analysis at 100 kHz, above the loop's
dominant pole, and prints its gain cm_loop_db and phase cm_loop_phase_deg. Negative feedback
lags there by close to 90 degrees and positive feedback leads by as much, and the bench prints
no gain unless the loop has gain and lags. At 10 Hz the loop gain of some 1e4 leaves the
voltage at the break near 1e-5 of the injection, and on the extracted netlist its sign came
out wrong there, so the check is not made at 10 Hz. At commit d7bb6c5 the loop reads 46.7 dB to
52.5 dB at -89.9 to -91.0 degrees on the extracted netlist over the five corners
(signoff sim signoff/stage2.toml ota_ac). In copies of the bench with G = -1 at tt it reads
50.2 dB at +90.4 degrees on the schematic and -117 dB on the extracted netlist, where both
outputs sit at a supply, and both copies print no gain.

Operating point and loop
~~~~~~~~~~~~~~~~~~~~~~~~

benches/ota_op.py is a command bench. It reads the netlist that sign-off hands it, lists every
MOS finger under the ota cell with its instance path, writes one ngspice deck with the OTA in
the phi2 configuration, runs it once and prints the figures. The same script works on the
schematic and on the extracted netlist, where the fingers are named as Magic numbers them.
Fingers with the gate on their own body (dummies and the spacers between units) or with the
drain on their own source are left out of the headroom, because their wiring keeps them off.

The phi2 configuration is built from the kit's MiM device in units of 4 um by 4 um, so each
corner's capacitance applies.

.. list-table::
   :header-rows: 1

   * - element, each side
     - value
   * - Ci, output to the opposite summing node
     - 24 units
   * - Cs + Ce, summing node to VCM
     - 64 units
   * - Ca and the CMFB capacitors, output to VCM
     - 10 units
   * - four comparator inputs, output to ground
     - 140 fF, ideal

The feedback factor is about 0.254. The control input is driven by the ideal amplifier with
G = 1, from the common mode sensed after the injection. The summing nodes are held about VCMI
through 10 TOhm from differential sources like those of the gain bench, and the summing-node
capacitors complete the low-pass.

Each loop is broken at both outputs, after the output's own load and before Ci. A voltage and
then a current injection give the loop gain by Tian's formula, T = (Tv Ti - 1) / (Tv + Ti + 2).
The differential loop takes a differential injection and the common-mode loop a common one.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - headroom_mv
     - least abs(VDS) - abs(VDSAT) of the fingers in use, the finger named on the line before
   * - fc_mhz
     - crossover of the differential loop
   * - pm_deg
     - phase margin of the differential loop, the least over its crossings
   * - gbw_mhz
     - fc times the open-loop gain abs(A(fc)), which is fc divided by the feedback factor
   * - cm_fc_mhz, cm_pm_deg
     - crossover and phase margin of the common-mode loop
   * - slew_v_us
     - steepest slope of the differential output over any 0.5 ns while it lies between 20 %
       and 80 % of a 0.8 V step, made by 0.15 V on the bottom plates of each Cs + Ce
   * - idd_ma
     - VDD current at the operating point

The unity crossing of abs(A) itself lies past the second pole, so it is not used as the GBW.
The script exits with an error and prints no figure when ngspice fails or reports an error,
when a data file or a finger's operating point is missing or garbled, when the loop gain does
not fall through 1, or when the netlist holds no MOS finger.

Common-mode settling
~~~~~~~~~~~~~~~~~~~~

benches/cm_settle.sp closes the common-mode loop through the cmfb cell, with non-overlapping
10 MHz clocks, phi1 first, 2.5 ns apart at half swing and with 0.2 ns edges, and their
complements. Each output carries the phi2 load: Ci to the opposite summing node, Ca and 140 fF,
with Cs + Ce on each summing node.

The start is made by the control input. A switch of 100 Ohm holds cmc 0.3 V above VCM for the
first 20 ns, which drives both outputs to ground, and then releases it. A second run holds cmc
0.3 V below VCM, which drives both outputs to VDD. The stage resets its summing nodes every
phase, so the bench holds them at VCMI plus half the differential output through 100 kOhm, a
corner near 0.5 MHz. Earlier versions of the bench set both outputs and cmc by .ic and left
the summing nodes floating. The KLU solver failed on the extracted cells with the outputs
forced that way, and the floating summing nodes kept a memory of the start.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - vocm_start_low_mv, vocm_start_high_mv
     - output common mode less VCM at the release, from each start
   * - vocm_error_low_mv, vocm_error_high_mv
     - output common mode less VCM averaged over the 20th channel period after the release
   * - vod_end_low_mv, vod_end_high_mv
     - differential output at the end

At the release the common mode stood 866 mV to 878 mV below VCM in the low start, and at the
supply in the high start, at every corner. The bench runs at reltol 1e-4 because the settled
value is set by the charge that the switches inject each period.

Time steps and run times
~~~~~~~~~~~~~~~~~~~~~~~~

The benches' time steps and the CPU time of one run stand in the Sign-off cost notes (section
Benches of the stage). ota_op runs two decks. The first finds the operating point by gmin
stepping, about 1,900 iterations on the extracted netlist, and prints every node's level with
the supply current and each finger's VDS and VDSAT. The second starts from those levels as
nodesets, so that the operating points of its four AC sweeps (20 points a decade from 10 kHz
to 10 GHz) and its 30 ns step take about ten iterations each. At all five corners its figures
lie within 0.21 % of the single deck of commit f425949, which ran 40 points a decade and a
60 ns step and found each operating point by gmin stepping.

A whole ``.ci/run`` on a clean clone of commit c990bde, with HOME empty, took 11 min 16 s on
8 cores (50.6 CPU minutes, of which 525 s of wall time for signoff/stage2.toml) and 28 min
40 s under ``taskset -c 0,1`` (1533 s for signoff/stage2.toml), against the 60 minutes that CI
may take.

Hand calculations
-----------------

The DC gain and the GBW were worked out by hand from one operating point of the schematic in
the ota_ac configuration. benches/study/ota_hand.py reads gm, gds and gmbs of every finger on
the side of inp and sums the fingers of each group. The load's output conductance is taken
through its cascode as gds_load gds_cas / gm_cas and added to the pair's own gds, and
a2 = gm2 / (gds2 + gds_source). The Miller capacitance is 12 units, each measured by a small AC
run of one sky130_fd_pr__cap_mim_m3_1 of w 4 and l 4 at 1 MHz in the same deck.

.. list-table::
   :header-rows: 1

   * - quantity, side a
     - tt
     - ss_hot
   * - gm1, input device, 8 fingers (uS)
     - 598.6
     - 496.2
   * - gds of the input device (uS)
     - 2.950
     - 3.643
   * - gm, gmbs and gds of the cascode, 10 fingers (uS)
     - 753.0, 138.8, 10.51
     - 612.4, 110.0, 26.20
   * - gds of the load, 8 fixed and 2 controlled fingers (uS)
     - 6.132
     - 4.653
   * - load through the cascode (uS)
     - 0.0856
     - 0.1991
   * - a1
     - 197.2
     - 129.2
   * - gm2, second stage, 8 fingers (uS)
     - 2504
     - 2074
   * - gds2 and gds of the source, 20 fingers (uS)
     - 20.45, 20.97
     - 17.90, 20.00
   * - a2
     - 60.46
     - 54.73
   * - DC gain by hand (dB)
     - 81.53
     - 76.99
   * - DC gain by hand, gm_cas + gmbs_cas in the cascode (dB)
     - 81.56
     - 77.06
   * - ota_ac on the schematic (dB)
     - 81.54
     - 77.05
   * - ota_ac on the extracted netlist, sign-off run (dB)
     - 81.57
     - 77.19

The hand gain lies within 0.01 dB of ota_ac on the schematic at tt and 0.06 dB below it at
ss_hot, where the cascode's body effect, left out of the formula, counts for 0.07 dB. The
cascoded load is 3 % (tt) to 5 % (ss_hot) of the first stage's output conductance, so a1 is set
by the input devices' own gds.

.. list-table::
   :header-rows: 1

   * - GBW
     - tt
     - ss_hot
   * - one MiM unit (fF)
     - 34.45
     - 40.19
   * - Cc, 12 units (fF)
     - 413.3
     - 482.2
   * - gm1 / (2 pi Cc) (MHz)
     - 230.5
     - 163.8
   * - f abs(A) at 1 MHz, ota_ac configuration, schematic (MHz)
     - 218.5
     - not run
   * - f abs(A) at 1 MHz, ota_ac configuration, extracted (MHz)
     - 205.3
     - 146.7
   * - ota_op gbw_mhz, phi2 configuration, schematic (MHz)
     - 195.2
     - 138.6
   * - ota_op gbw_mhz, phi2 configuration, extracted, sign-off run (MHz)
     - 180.5
     - 129.4

The hand GBW counts Cc alone. Without load, the open-loop gain of the schematic at 1 MHz gives
5 % less, as expected from the capacitance on the first-stage outputs and across the second
stage beside Cc. The loop bench's figure is fc abs(A(fc)) at a crossover of 37 MHz to 55 MHz,
which also holds the second pole, lowered by the phi2 load, and it lies a further 11 % lower
on the schematic at tt. The extracted wiring takes off 6 % to 8 % more. These differences were
not broken down into their parts.

The hand figures are from ``signoff sim benches/study/ota_study.toml ota_hand --schematic
--corner tt,ss_hot``, the schematic bench figures from ``signoff sim signoff/stage2.toml ota_ac
--schematic`` and the same for ota_op, the schematic open-loop figure from ``signoff sim
benches/study/ota_study.toml ota_bode --schematic --corner tt``, and the extracted ones as named
above, all on 20 December 2026 on the design of commit 258a65b.

Design targets
--------------

.. list-table::
   :header-rows: 1

   * - target
     - result
     - where
   * - DC gain of at least 72 dB at the worst corner
     - met, 76.75 dB at ff_hot
     - sign-off run, extracted
   * - GBW of at least 110 MHz at ss_hot
     - met, 129.4 MHz
     - sign-off run, extracted
   * - phase margin of at least 60 degrees
     - met, 73.4 degrees at ff_hot
     - sign-off run, extracted
   * - OTA current within 0.75 mA at ff
     - met, 0.545 mA at ff_hot and 0.512 mA at ff_cold
     - sign-off run, extracted
   * - output swing of 0.6 V to 1.2 V on each side at 1.62 V, every device in saturation
     - met, least VDS - VDSAT 66.0 mV at ss_hot and 71.0 mV at ss_cold
     - swing study, schematic

The swing was checked by benches/study/ota_swing.py in the ota_ac configuration, with a
reference in the differential DC loop that holds outp - outn at 0.62 V and then at -0.62 V.
The extra 20 mV of differential output covers the few millivolts by which the output common
mode lies below VCM, so each output reached 0.585 V to 0.587 V and 1.205 V to 1.207 V. The
least VDS - VDSAT of the fingers in use was 66.0 mV at ss_hot, in the load cascode of the side
whose output is high, and 71.0 mV at ss_cold, in the input tail. The run was ``signoff sim
benches/study/ota_study.toml ota_swing --schematic --corner ss_hot,ss_cold`` on 20 December
2026 on the design of commit 258a65b. The extracted netlist was not run in this configuration.
In the phi2 configuration, with the outputs at VCM, ota_op reads 63.0 mV at ss_cold on it.

Weaknesses
----------

The OTA takes 10,853 um2 against the plan's 3,000 um2. Its blocks, rings included, fill
3,230 um2 of it. The rest is empty space beside the lines shorter than the NMOS bias row
(66.3 um), the 2 um gaps between blocks and lines, and the channel of trunks.

The common-mode loop is measured with an ideal sense (cmc as the mean of the two outputs) and
not through the switched-capacitor network. With that sense its phase margin on the extracted
netlist is 37.5 degrees at ff_hot and 39.5 to 51.9 degrees elsewhere, against 63.2 degrees on
the schematic at tt. No goal bounds it. cm_settle closes the loop through the real network and
settles at every corner, but it does not measure a margin.

The extraction with wire resistance turns the OTA into 13,873 resistors, even with the contact
rows thinned to one contact a micrometre. A run of ota_op or cm_settle at one corner takes about
four minutes of CPU time on the extracted netlists, against 17 s and 28 s on the schematic
(``signoff sim ... --schematic --corner tt``, timed the same way). On the extracted netlist the
second-stage sources carry 179 uA each at tt against 196 uA on the schematic, while the tail
and the reference agree within 0.2 %. Their source-gate voltage is 5.5 mV below that of the
reference unit in the tail row, and since their gates carry no current, the difference lies in
their VDD wiring. This was probed by a deck outside the benches, in the ota_ac configuration,
and not traced further. The supply current falls from 0.547 mA to 0.512 mA with it.

The settled common mode of cm_settle is set by the charge that the switches inject each
period, and the bench's own note gives a millivolt or more of uncertainty at the default
reltol of 1e-3, so it runs at 1e-4. The figure is therefore trusted to about a millivolt. At
tt the sensitivity measured on this design is smaller, as the table shows. The two starts
settle within 0.7 mV of each other at every corner. The extracted netlists settle several
millivolts further from VCM than the schematic (4.47 mV against 0.49 mV at tt, 13.52 mV
against 6.53 mV at ff_hot, from 0 V), and that difference was not traced.

.. list-table::
   :header-rows: 1

   * - cm_settle at tt
     - from 0 V (mV)
     - from VDD (mV)
   * - schematic, reltol 1e-4, largest step 1 ns (the bench)
     - 0.490
     - 0.391
   * - schematic, reltol 1e-3
     - 0.521
     - 0.422
   * - schematic, reltol 1e-4, largest step 0.2 ns
     - 0.507
     - 0.409
   * - extracted, reltol 1e-4 (the bench)
     - 4.472
     - 4.339
   * - extracted, reltol 1e-3
     - 4.522
     - 4.388

The variants, and the schematic at ff_hot, were run by ngspice on copies of the bench's deck
with the header of sign-off's corner and the same netlists, on 20 December 2026 at commit
258a65b. The bench itself was run by ``signoff sim signoff/stage2.toml cm_settle --corner tt``,
with and without ``--schematic``.
