Transmission gate
=================

The transmission-gate primitive draws the n-device row in its p-tap ring beside the p-device
row in its n-well with an n-tap ring. In each row the fingers alternate between the a and b
columns, dummy fingers stand at both ends, and the gates join a bar above the diffusion with a
met1 strap. The a and b buses run on met2 over both rows and across the gap between the rings.
The two rows must have fingers of equal width, so that their buses line up.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - a, b
     - met2
     - the switched terminals
   * - en
     - met1
     - n-device gates, high for on
   * - enb
     - met1
     - p-device gates, low for on
   * - vdd
     - met1
     - n-well ring, the p-devices' body
   * - vss
     - met1
     - p-tap ring, the n-devices' body

With ``cancel`` set, each ring also holds a cancelling row below the switch row: half the
switch's fingers with both sides on a and the other half with both sides on b, gated by the
complementary clock, so they take up the channel charge that the switch releases as it opens.
One finger between the two halves, with its gate on the body, is always off. The a and b buses
of the two rows meet on met3 near the left end, and met4 carries each cancelling row's gate to
the other side's gate strap. Both rows need even finger counts.

``flavour`` chooses nfet_01v8_lvt and pfet_01v8_lvt ("lvt") or nfet_01v8 and pfet_01v8
("std"). The generator refuses a low-threshold p-device shorter than 0.35 um and any device
narrower than 0.42 um, where the kit has no model.

A gate bar over a single finger is at least 0.27 um wide, with licon.8 (0.05 um) at the ends of
its contact and licon.8a above and below it, so a bar over a finger of 0.15 um keeps poly.2 from
the fingers beside it. Over a narrow row the via stacks of the cancelling routes are raised so
that they stay m1.2 above the row's met1 columns. The cells tgate_min (standard devices, one
finger of 0.42 um by 0.15 um on each side) and tgate_lvt_min (low-threshold devices at their
least W and L, two fingers on each side, with cancelling rows) keep these cases under sign-off.
Both are clean in DRC, and LVS matches 6 and 18 devices, in ``signoff run
signoff/primitives.toml`` at commit 94b0a25.

Reference cell and row
----------------------

tgate has an nfet_01v8_lvt of 8 um (4 fingers) by 0.15 um and a pfet_01v8_lvt of 16 um
(8 fingers) by 0.35 um. The tgate bench (benches/tgate.sp) turns the switch on, puts 1 mV
across it and sweeps the signal from 0.45 V to 1.35 V in steps of 10 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - largest on-resistance (ohm)
     - 581
     - 906
     - 1919
     - 402
     - 371

The netlist is extracted with wire resistance, and the figures include the wiring in series
with the fingers. The limit is 2000 ohm, and ss_cold leaves a margin of 81 ohm, which is 4.0 %
of the limit. There the largest resistance lies at 0.85 V, where the n-device has 0.77 V of
gate drive and the p-device 0.85 V, each with its source well away from its body. An
extraction of capacitance only read 1883 ohm at ss_cold, so the wiring raises the largest
resistance by 36 ohm.

Hand calculation at ss_cold and 0.9 V
-------------------------------------

benches/study/tgate_devices.sp puts each row alone at 0.9 V with 1 mV across it, gates fully
on and bodies at their rails, at ss, 1.62 V and -40 C. The n-row conducts 23.1 uS and the
p-row 616.3 uS, so the gate's resistance is 1 / (23.1 uS + 616.3 uS) = 1564 ohm. The tgate
bench on the extracted netlist reads 1618.0 ohm at 0.9 V, 54 ohm (3.5 %) above the devices
alone. An extraction of capacitance only read 1563.9 ohm, which agrees with the hand value to
better than 0.1 %, so the 54 ohm is the resistance of the extracted wiring. The comparison
shows that the cell's devices, finger counts and body connections are the ones intended.

Standard devices
----------------

The same bench on tgate_std, the reference switch with nfet_01v8 and pfet_01v8 of the same
sizes, reads 584 kohm at 0.9 V and 1.20 Mohm at worst (0.94 V) at ss, 1.62 V and -40 C, on the
schematic, about 370 times the low-threshold gate's 1564 ohm. This is why the switches that
pass signals near mid-supply use the low-threshold devices.

Charge injection
----------------

tgate_cancel is the reference switch with its cancelling rows. benches/study/tgate_injection.sp
holds 1 pF on b of each switch, drives a from an ideal source, opens both switches at 10 ns with
100 ps edges and reads the step of the held voltage 9 ns later, at tt on the schematics.

.. list-table::
   :header-rows: 1

   * - signal (V)
     - tgate (mV)
     - tgate_cancel (mV)
   * - 0.45
     - -5.75
     - 0.09
   * - 0.9
     - 2.09
     - -0.03
   * - 1.35
     - 14.48
     - -0.31

The figures are from ``benches/study/run benches/study/tgate_injection.sp tt 27 1.8`` with the
two schematic netlists, at commit 383137e. tgate_cancel is clean in DRC and LVS in the same
sign-off run and has no bench of its own.

The corner table and the extracted figures at 0.9 V are from ``signoff run
signoff/primitives.toml`` at commit 68c7c3f, which extracts with wire resistance. The figures
from an extraction of capacitance only are from the same command at commit 5e3d747. The hand
calculation and the standard-device run are from ``benches/study/run`` with
``benches/study/tgate_devices.sp`` and ``benches/study/tgate_std.sp`` at ss, -40 C and
1.62 V at commit 34048cc.
