Stage design rules
==================

These rules bind parts of the second stage that are not built yet. Each comes from a case found
against the plan, listed in the design review (findings 17 to 19), and each has its own row in
the open items until the part and its test exist.

Comparator
----------

Each StrongARM latch has an input pair and a second pair for its ladder tap. The input on each
side is paired with the tap of the same side: vinp against the positive tap node in one pair,
vinn against the negative tap node in the other, with the drains crossed so that the latch
decides on (vinp - vinn) - (tapp - tapn). At the decision point both pairs are then balanced,
whatever the tap voltage. A latch that pairs vinp with vinn and the two tap nodes with each
other is not used, because at Q21's outer threshold (0.6 V differential, 1.5 LSB of 0.4 V)
both of its pairs are fully steered.

The comparator_offset bench measures the input-referred offset at every Q21 and Q22 tap
voltage, not only at a zero tap, and reports the worst.

The tap pairing study (benches/study/tap_pairing.sp, run by ``make study``) shows the effect
with two pair_nfet cells at tt, each with an ideal 20 uA tail and the outputs held at 1.2 V.
The second pair's tail is raised by 1 % to stand for a mismatch between the pairs. The table
gives the decision point against the tap and the slope of the output current difference there.

.. list-table::
   :header-rows: 1

   * - tap (V)
     - tail skew
     - crossed pairing, decision (mV)
     - own-side pairing, decision (mV)
     - crossed slope (uS)
     - own-side slope (uS)
   * - 0
     - 0
     - 0.000
     - 0.000
     - 183.3
     - 183.3
   * - 0
     - 1 %
     - 0.000
     - 0.000
     - 183.3
     - 184.1
   * - 0.6
     - 0
     - -5 (first zero of a flat curve)
     - 0.000
     - 0.00045
     - 183.1
   * - 0.6
     - 1 %
     - none from -0.2 V to 0.8 V
     - 0.000
     - 0.00045
     - 183.8

At a 0.6 V tap the crossed pairing has no usable gain, and a 1 % tail mismatch removes its
decision point altogether. The own-side pairing keeps its full slope and decides at the tap.
The figures are from ``make study`` at commit ccb8a51.

Kickback on the ladder taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the clocked tails of the latch turn on, the common source of each own-side pair falls
from about a threshold below its gates to near ground, and the gate-source capacitance of the
tap devices pulls the tap nodes down with it. The pair whose gates sit higher falls further, so
at a tap away from zero the two tap nodes are pulled down by different amounts and the
threshold moves towards zero. The inputs, driven by the OTA or the summing network, see the
same kick, but the comparator_offset bench drives them from ideal sources and its taps through
the ladder's tap resistance.

The study benches/study/kickback.sp, run by make study-kickback at commit e10ae20 at tt,
bisects the threshold of a latch of the plan's topology (low-threshold input and tap devices
of 8/0.5 um, each pair on a clocked tail of 4/0.15 um, an inverter on each output and a NOR
latch behind them), with the inputs ideal and each tap node behind a resistor.

.. list-table::
   :header-rows: 1

   * - tap resistance (ohm)
     - error at -0.6 V (mV)
     - error at -0.2 V (mV)
     - error at 0.2 V (mV)
     - error at 0.6 V (mV)
   * - 1
     - 0.3
     - 0.1
     - -0.1
     - -0.3
   * - 200
     - 70.6
     - 18.8
     - -18.8
     - -70.6
   * - 2000
     - 350.0
     - 128.0
     - -128.0
     - -350.0

A tap resistance of 200 ohm already moves Q21's outer threshold by 70 mV against the
comparator_offset limit of 30 mV. The comparator therefore needs a structure that keeps its
common sources from swinging onto the taps, or the ladder needs taps that the kickback cannot
move in the decision time, or both; a latch drawn as in this study does not meet the row.
An SR latch of NAND gates on the decision nodes loads them by its own state, so the latch in
the study drives its NOR latch through an inverter on each output.

The comparator is therefore built with a static preamplifier in front of the StrongARM latch.
The own-side pairs, with their drains crossed, sit in the preamplifier on tails that carry a
constant current, so their common sources do not move when the latch fires. The latch
compares the preamplifier's two outputs on a clocked tail of its own. The comparator_offset
bench drives the taps through 5 kOhm, and every tap of the threshold ladder must present at most
that Thevenin resistance. The cell and its figures are described in the comparator notes.

Q21's outer taps
~~~~~~~~~~~~~~~~

At Q21's outer taps one own-side pair has its gates at 0.6 V, and at ss_cold its tail is
pressed towards the triode region, so that pair carries less current than the other. The
threshold is still where both pairs balance, but their transconductances differ, and a common
mode of the inputs away from the taps' 0.9 V no longer cancels between them. The comparator_offset
bench moves the input common mode by the OTA's worst static error (13.5 mV) and shows the
shift at every tap and corner. Q21 keeps its direct inputs while that row is met at the outer
taps at ss_cold. A capacitive divider like Q22's stays the remedy should it fail.

Bit-stream comparison
---------------------

The comparison of the transistor-level bit stream with the model gates CI. It fails on any
mismatch of y21 or y22* where the model's quantizer input lies further from the nearest
threshold than the comparator_offset limit (30 mV at the quantizer input) allows. Only the
mismatches within that band are listed as misses. A planted fault that wires Q21 to the Q22
ladder taps in both netlist and layout must fail it, because LVS, the transfer row and every
other bench pass such a stage.

OTA common-mode feedback
------------------------

The switched-capacitor common-mode feedback is passive, so its control voltage rises with the
output common mode. The OTA's control input therefore has a stated polarity: raising it lowers
the output common mode. An inverting branch inside the OTA between the control input and the
first-stage NMOS loads gives that sign. Driving the loads or the PMOS tail directly would close
a positive loop, and driving only the second-stage PMOS loads would leave the first stage's
common mode without control.

The ota_ac bench closes the common-mode loop with an ideal amplifier of positive gain from the
sensed output common mode to the control input, the same sign as the passive network, so a
wrong polarity fails the bench. A second OTA bench closes the loop through the real
switched-capacitor network.
