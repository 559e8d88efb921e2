OTA benches
===========

The stage OTA is measured by three benches in the stage's sign-off configuration. Each
instantiates the ota cell by name, and sign-off runs it at the five locked corners on the
extracted netlist. Every bench feeds the 10 uA bias into the ibias pin from a supply of its own,
so that the VDD current is the OTA's alone, and holds VCM at 0.9 V and VCMI at 0.25 V.

Gain
----

benches/ota_ac.sp measures the row ota_dc_gain, the differential gain at 10 Hz. The control
input is driven by an ideal amplifier, cmc = VCM + G (output common mode - VCM), with G = 1.
The passive switched-capacitor network has this sign, so an OTA whose control input acts the
wrong way round latches its outputs at a rail and fails the row. Each input is held at VCMI
plus a low-passed copy of half the differential output (inp at VCMI + (outn - outp)/2, inn
at VCMI + (outp - outn)/2), through 1 GOhm and 1 F, so the loop corner lies far below 10 Hz.
The loop is closed differentially, because a loop closed per output about VCM also feeds the
output common mode back to the inputs and gives ngspice a second operating point with the
pair off.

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

When an input lies more than 10 mV from VCMI, the bench prints no gain, so the row fails for
want of a figure, and the goal on vin_error_mv fails too. With G = -1 in a copy of the bench,
both outputs settle at a rail at every corner and the gain reads -87 dB to -56 dB, so the row
fails.

Operating point and loop
------------------------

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

The feedback factor read from the simulation is 0.2535 at tt. The control input is driven
by the ideal amplifier with G = 1. The summing nodes are held about VCMI through 10 TOhm from
the differential sources of the gain bench, and the summing-node capacitors complete the
low-pass.

Each loop is broken at both outputs, after the output's own load and before Ci. A voltage and
then a current injection give the loop gain by Tian's formula, T = (Tv Ti - 1) / (Tv + Ti + 2).
The differential loop takes a differential injection. The common-mode loop takes a common one,
with the amplifier's sense taken after the injection.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - headroom_mv
     - least |VDS| - |VDSAT| of the fingers in use, the finger named on the line before
   * - fc_mhz
     - crossover of the differential loop
   * - pm_deg
     - phase margin of the differential loop, the least over its crossings
   * - gbw_mhz
     - fc times the open-loop gain |A(fc)|, which is fc divided by the feedback factor
   * - cm_fc_mhz, cm_pm_deg
     - crossover and phase margin of the common-mode loop
   * - slew_v_us
     - steepest slope of the differential output over any 0.5 ns while it lies between 20 %
       and 80 % of a 0.8 V step, made by 0.15 V on the bottom plates of each Cs + Ce
   * - idd_ma
     - VDD current at the operating point

The unity crossing of |A| itself lies past the second pole, so it is not used as the GBW. The
script exits with an error and prints no figure when ngspice fails or reports an error, when a
data file or a finger's operating point is missing or garbled, when the loop gain does not fall
through 1, or when the netlist holds no MOS finger.

Common-mode settling
--------------------

benches/cm_settle.sp closes the common-mode loop through the cmfb cell, with non-overlapping
10 MHz clocks, phi1 first, 2.5 ns apart at half swing and with 0.2 ns edges, and their
complements. The inputs are held at VCMI by the low-pass of the gain bench, and each output
carries Ca and 140 fF. Both outputs and the control input start at 0 V, set by .ic without
uic, and in a second run at VDD. The figures vocm_error_low_mv and vocm_error_high_mv are the
output common mode less VCM, averaged over the 20th channel period. The bench runs at reltol
1e-4, because at the default 1e-3 the charge that the switches inject each period leaves the
settled value uncertain by about a millivolt. The bench waits for the cmfb cell and has no
results here.

Rows and goals
--------------

The goals of the OTA are held by [[goal]] entries. A goal bounds a figure of the run, and the
bench figures reach the run only as a row's worst value over the corners (spec.ROW). Each goal
therefore has a stretch row of its own in the configuration, which measures its figure at
every corner and gates nothing.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - goal
   * - ota_input_error
     - ota_ac.vin_error_mv
     - at most 10 mV
   * - ota_headroom
     - ota_op.headroom_mv
     - at least 50 mV
   * - ota_phase_margin
     - ota_op.pm_deg
     - at least 60 degrees
   * - ota_gbw
     - ota_op.gbw_mhz
     - at least 110 MHz
   * - cm_settled_low, cm_settled_high
     - cm_settle.vocm_error_low_mv, vocm_error_high_mv
     - within 20 mV of VCM

Results on the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - output common mode (mV)
     - headroom (mV)
     - fc (MHz)
     - phase margin (deg)
     - GBW (MHz)
     - common-mode margin (deg)
     - slew (V/us)
     - VDD current (mA)
   * - tt
     - 81.66
     - -7.2
     - 81.5
     - 46.5
     - 83.5
     - 168.4
     - 64.9
     - 143
     - 0.532
   * - ss_hot
     - 77.15
     - -8.3
     - 71.0
     - 33.6
     - 84.0
     - 120.5
     - 68.2
     - 118
     - 0.537
   * - ss_cold
     - 84.29
     - -14.1
     - 53.1
     - 45.9
     - 87.7
     - 164.7
     - 70.9
     - 118
     - 0.506
   * - ff_hot
     - 77.22
     - 2.6
     - 89.9
     - 46.5
     - 79.4
     - 170.0
     - 58.4
     - 163
     - 0.557
   * - ff_cold
     - 83.80
     - -5.6
     - 92.7
     - 63.7
     - 81.9
     - 234.1
     - 60.9
     - 170
     - 0.529

The least headroom lies in the tail of the CMFB pair (xmbias_11) at tt, ss_hot and ff_cold,
in the cascode of the bias branch that sets pb at ss_cold (xmcascodes_4), and in a first-stage
load cascode at ff_hot (xmcascodes_13).
Every goal holds on the schematic. The common-mode loop, which has no goal, keeps 58.4 degrees
at ff_hot.

Two figures were checked by a second calculation at tt. The loop read by the voltage injection
alone crosses at about 43 MHz with 89 degrees, so the current injection's correction lowers the
margin by 6 degrees. The tail current in the Miller capacitors bounds the slew at
100 uA / 0.476 pF = 210 V/us differential, and the bench reads 143 V/us.

The figures are from ``signoff sim signoff/stage2.toml ota_ac --schematic`` and the same
command for ota_op, at commit 516ceac on 20 December 2026, with build/netlist/ota.spice written
by the OTA's netlist generator.

Time steps and run times
------------------------

.. list-table::
   :header-rows: 1

   * - bench
     - analyses
     - largest time step
     - CPU time of one run at tt
   * - ota_ac
     - op, AC at 10 Hz
     - none
     - 6 s
   * - ota_op
     - op, four AC sweeps from 10 kHz to 10 GHz, a 60 ns transient
     - 20 ps
     - 13 s
   * - cm_settle
     - two 2 us transients
     - 0.2 ns
     - 71 s with a stand-in CMFB

The CPU times are those of ``signoff sim`` at one corner on the schematic, and include
sign-off's own start. The extracted netlists will take longer.
