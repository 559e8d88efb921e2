Design review
=============

The table lists the findings against the plan of the second stage, the fix for each and the
test or run that closes it. Findings 1 to 16 come from the plan's design review, findings
17 to 19 from a second reading of the plan, and findings 20 to 23 from a reading of the plan
before the stage's cells were built. Findings 24 to 31 come from random draws of parameters
and ring mutations run against the primitive library, and finding 32 from a study of the
comparator's kickback. Findings 38, 40, 41 and 43 come from the third reading of the plan, which
split sign-off into two tiers with a CPU budget; the rows of that reading that concern the
stage's circuits are taken up with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 26 22 8

   * - no.
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - 1
     - The PMOS input pair had its gates at VCM = 0.9 V. A pfet_01v8 of L 0.5 um needs a VSG
       of 1.02 V at tt and 1.16 V at ss and -40 C, but only 0.72 V lies above the gates at
       1.62 V. At ss_cold the pair carried 0.0006 uA of its 40 uA tail.
     - critical
     - The OTA inputs and the top plates sit at VCMI = 0.25 V from a pin, and the top-plate
       switches are NMOS only. The outputs stay at VCM.
     - OTA operating-point bench at every corner, with a ``[[goal]]`` of VDS - VDSAT of at
       least 50 mV. ota_dc_gain at ss_cold.
     - covered for the OTA in ``signoff run signoff/stage2.toml`` at commit 258a65b, on the OTA extracted with wire resistance. The input pair is pfet_01v8 60/0.75 um with its
       well on its source. Every finger in use keeps 63.0 mV of VDS - VDSAT or more (least at
       ss_cold), and ota_dc_gain reads 84.4 dB at ss_cold.
   * - 2
     - A transmission gate of standard devices (10/20 um) measured 80 kOhm at 0.9 V at ss,
       1.62 V and -40 C, and more than 2 kOhm from 0.74 V to 1.11 V. With 1.29 pF of Cs the
       sampling time constant reached 100 ns or more against a phase of 47.5 ns.
     - critical
     - Switches near mid-supply use nfet_01v8_lvt and pfet_01v8_lvt, with the pfet at
       L 0.35 um. The reference gate of 8/16 um measures 1.92 kOhm at worst with its wiring.
       Switches on the integration path are sized to 300 Ohm.
     - tgate_resistance at every corner. settling_error at ss_cold.
     - tgate_resistance covered: 1919 ohm at ss_cold against 2000 ohm on the tgate extracted
       with wire resistance (1883 ohm with capacitance only), in ``signoff run
       signoff/primitives.toml`` at commit 68c7c3f, and 584 kohm at 0.9 V with standard devices
       of the same sizes. settling_error at ss_cold is open.
   * - 3
     - The capacitor table gave the DAC 16 units and also four elements of 8. One LSB moves
       2 Ce VR, so 16 drawn units give k = 4 and a gain error of +50 %.
     - serious
     - The DAC has four elements of 8 units, 32 per side, and k = Cs/(2 Ce). The feedback
       factor in phi2 becomes 0.26.
     - A pytest hand calculation of the LSB charge from the generator's unit counts. The
       transfer bench at tt on the schematic.
     - covered on the schematic: test_lsb_and_k_from_the_generators_unit_counts reads 8 units a
       DAC element, 24 of Ci and 32 of Cs at trim code 4 from the stage's netlist, so one LSB
       steps the integrator by 0.4 V and k = 2, and holds the model's unit counts to them. The
       supply bench's integrator output, read in LSB of 0.4 V, follows the model's p within
       0.006 LSB over 16 periods at tt (Stage netlist notes). The transfer bench is open.
   * - 4
     - A plain mean of 256 outputs is quantized to 1/256 LSB, which is 0.48 % of gain at
       0.8 LSB. In the model a true error of 0.60 % read 0.33 % and passed, and a true error
       of 0.40 % read 0.65 % and failed.
     - serious
     - Each level's mean is corrected by the integrator state at the first and last Q21
       instants. The bench starts from the model's state with a warm-up of at most 4 periods
       and prints the plain slope beside the corrected one.
     - Model study in which true errors of 0.40 %, 0.55 % and 0.60 % from start states up to
       1.4 LSB must read within 0.02 %. Unit tests of the figure extraction, in which 0.55 %
       fails.
     - covered in the model by tests/test_model_transfer.py, which reads 0.40 %, 0.55 % and
       0.60 % within 0.02 % from start states up to 1.4 LSB, fails 0.55 % and passes 0.45 %
       against 0.5 %. The transfer bench is open.
   * - 5
     - At ss_hot the fixed bias current loses 19 % of gm and a MiM Miller capacitor grows by
       17 %, so GBW fell from 100 MHz to 69 MHz. With 5.8 ns of slewing the error at the end
       of the window was 0.30 % against 0.1 %. The switch RC and the delay from comparator to
       DAC were not budgeted.
     - serious
     - The budget is set at ss_hot with the high-capacitance unit, the switch pole and every
       delay in the window. GBW is at least 110 MHz at ss_hot and about 140 MHz at tt, and
       the supply current rises to about 0.95 mA.
     - settling_error at ss_hot and ss_cold. The operating-point bench prints GBW and phase
       margin at each corner.
     - OTA covered in ``signoff run signoff/stage2.toml`` at commit 258a65b, on the OTA extracted with wire resistance: GBW 129 MHz at ss_hot (goal 110 MHz) and 176 to 250 MHz
       elsewhere, phase margin 73 to 82 degrees in the phi2 configuration, OTA current
       0.47 mA to 0.55 mA. settling_error is open until the stage netlist exists.
   * - 6
     - A continuous-time CMFB pair that senses outputs swinging 0.3 V is 99 % steered at
       0.2 V. The common-mode loop gain then fell by 40 dB whenever the state passed
       0.75 LSB, which happens in most cycles at the outer transfer levels.
     - serious
     - Switched-capacitor CMFB, refreshed against VCM in the other phase. The OTA cell has a
       CMFB control input, and ota_ac closes the common-mode loop with an ideal amplifier.
     - ota_dc_gain. A full-scale sine at ss_cold that prints the output common mode.
     - partly covered in ``signoff run signoff/stage2.toml`` at commit 258a65b, on the OTA extracted with wire resistance: the OTA has the control input (cmc) and the cmfb cell
       is the switched-capacitor network. The cm_settle bench closes the loop through the
       real network with the clocks running and settles within 13.5 mV of VCM after 20
       channel periods from both supplies at every corner. The full-scale sine needs the
       stage and is open.
   * - 7
     - The comparator budget of 14 mV left out the kit's geometry factor (1.285) and the
       second input pair that compares against a ladder tap. Threshold mismatch alone gave
       25 mV at 1 um2, and the latch pair raised the total to about 33 mV against 30 mV.
     - serious
     - Input and reference devices of at least 4 um2 and latch devices of at least 0.5 um2,
       with their gate load counted in settling.
     - comparator_offset with 30 samples at 5 corners. 300 samples at tt by ``signoff sim``
       before layout.
     - closed. The comparator's own-side pairs are 16/0.5 um (8 um2) and its latch devices
       0.6 um2 or more, behind a preamplifier of gain 6.6 at tt. The hand calculation from the
       kit's parameters gives 4.30 mV of sigma at one condition, and 300 schematic samples
       at tt gave 5.22 mV to 5.42 mV. comparator_offset, the largest offset over 24 tap and
       common-mode conditions, is met at every corner on the extracted cell (Comparator notes,
       section Figures).
   * - 8
     - The run counts came to more than 200 CPU minutes of ngspice, about 100 minutes on
       2 cores, with 6 s of model loading in every run. The 15 minutes of the transfer bench
       covered one corner.
     - serious
     - Start states come from the model by .ic, warm-ups last at most 4 periods, and 256
       outputs are taken as 128 channel periods. Searches use alterparam, primitive mismatch
       runs at tt only, and a cost table is kept for each bench.
     - Time of a 1 us tt transient on the first extracted stage. A whole run timed under
       ``taskset -c 0,1`` at each release.
     - open
   * - 9
     - pair_nfet at W 8 um and L 0.5 um predicts 9.2 mV at 3 sigma against 10 mV, and one
       run of 30 samples read 10.5 mV.
     - minor
     - The reference size is W 16 um in 8 fingers and L 1 um.
     - The pair_offset row, run by ``signoff run signoff/primitives.toml``. It read a mean of
       -0.39 mV and a 3 sigma of 3.55 mV against a limit of 10 mV, over 30 mismatch samples
       at tt on the netlist of pair_nfet (W 16 um in 8 fingers of 2 um, L 1 um) extracted with
       wire resistance, at commit 68c7c3f.
     - covered
   * - 10
     - mirror_nfet with units of 2/2 um at 10 uA read 4.4 % to 5.2 % at 3 sigma against 3 %.
     - minor
     - Units of 4/4 um at 20 uA, with a systematic row at every corner and the mismatch row
       at tt.
     - mirror_ratio_error and mirror_ratio_mismatch.
     - covered: mirror_ratio_error reads 0.0007 % to 0.0014 % over the corners on the netlist
       extracted with wire resistance (nil with capacitance only), and mirror_ratio_mismatch
       reads a 3 sigma range of -1.20 % to 1.46 % against 3 % over 30 samples at tt, at commit
       68c7c3f.
   * - 11
     - Between 55 fF and 130 fF of comparator and wiring load on the Q22 summing node moves
       its outer threshold from 1.5 LSB to as much as 1.9 LSB. The untrimmed Cb changes the
       weight of u by up to 12.5 % at the end codes. The bit stream then departs from the
       model.
     - minor
     - The Q22 taps are scaled by Ca/(Ca + Cb + Cp) with the extracted Cp. The model carries
       the same thresholds and the untrimmed Cb.
     - Q22 threshold sweep. Bit-stream comparison at codes 0, 4 and 7.
     - partly covered: the supply bench read the Q22 input at 0.846 of the weight that Cp =
       90 fF gives, so Cp is 193 fF on the schematic and the ladder's Q22 taps are set for it;
       q22_gain then reads 0.984 to 1.036 over the corners, and the bit streams part from the
       model only within 5.4 mV of a threshold, at code 4 (Stage netlist notes). The extracted
       Cp, the threshold sweep and codes 0 and 7 are open.
   * - 12
     - The stage's own delay is one sample. In the model the in-band residue of y2 - z^-d u
       is 32 for d = 1 and 849 for d = 2, and placing z^-2 inside the stage would cost 7 dB
       of cascade SNDR.
     - minor
     - STF2 = k z^-1 for the stage, and the ideal deck is compared at that fixed delay.
     - STF2 ideal deck.
     - covered in the model by tests/test_model_delay.py: the residue is least at d = 1,
       28 times below d = 0 and d = 2. The ideal deck is open.
   * - 13
     - The tail fault divided a 1:4 mirror by 5, which cannot be drawn, and a crash of the
       generator does not count as a catch.
     - minor
     - A 1:10 tail mirror, cut to 1:2 by the fault.
     - pytest builds the patched copy.
     - partly covered: the tail ratio is OtaParams.tail_ratio, 10 by default, and
       test_tail_mirror_ratio_sets_the_tail_units builds a ratio of 2. The fault itself
       waits for the settling bench (unbuilt:fault:tail_fifth).
   * - 14
     - The settling bench forced u = +1 with y22\* = -2, a step of 3 LSB that the loop cannot
       reach, and stage2 has no way to force y22\*.
     - minor
     - The model finds the largest reachable step and the input sequence that produces it.
     - Model test of the step size.
     - covered in the model by tests/test_model_step.py: 1.9375 LSB in phi2 at code 4 on a
       grid of 1/16 LSB, reproduced by its input sequence, and within 2.5 LSB at codes 0 and 7.
       The settling bench is open.
   * - 15
     - The ratio bench read the AC current at vin, which has no path through Ci and adds Cb,
       so it read 40/24.
     - minor
     - Sampler B alone at two DC inputs, one integration each, with the virtual ground
       probed.
     - Hand check against 32/24. The doubled-Ci fault.
     - covered on the schematic: the ratio bench takes sampler B alone at +-0.12 V with the
       virtual ground probed and reads 1.3324 at tt against the hand 32/24 = 1.3333 (signoff
       sim at commit e94d842). The doubled-Ci fault is row 16.
   * - 16
     - The requirements name a doubled integrating capacitor as a gain-error fault. The DC
       transfer of the modulator is set by Cs/Ce, so a doubled Ci leaves dc_gain_error
       unchanged.
     - decision
     - The fault is caught by cs_ci_ratio_error, which reads -50 %.
     - ``[[fault]]`` ci_doubled.
     - covered on the schematic: ``[[fault]]`` ci_doubled names cs_ci_ratio_error/schematic,
       and the ratio bench on the patched copy reads -50.035 % at tt and -49.988 % at ss_cold
       (signoff sim at commit 37a5f18 with the patch applied; the start changed after, not the
       arithmetic).
   * - 17
     - One LSB at the integrator output is 16 x 0.6 V / 24 = 0.4 V, so the outer threshold of
       Q21 is 0.6 V differential. If the input pair of a latch compares vinp with vinn and its
       second pair compares the positive tap node with the negative one, both pairs see
       0.6 V differential at that threshold and are fully steered. The threshold can then be
       wrong by far more than 30 mV. An offset bench at a zero tap voltage does not see this,
       and neither does the transfer row, because the loop absorbs threshold errors.
     - serious
     - Each input is paired with the tap of its own side (vinp with the positive tap, vinn
       with the negative tap), so both pairs are balanced at the threshold. The
       comparator_offset bench measures the offset at every Q21 and Q22 tap voltage and
       reports the worst.
     - The tap pairing of the comparator netlist. comparator_offset at every tap voltage.
     - closed. tests/test_comparator.py reads the pairing from the comparator's netlist (inp
       and tapp on one tail, inn and tapn on the other, drains crossed) and refuses three
       wrong wirings. comparator_offset measures every Q21 and Q22 tap at three input common
       modes and reports the largest.
   * - 18
     - Suppose Q21 is wired to the Q22 ladder taps in both the netlist and the layout. LVS
       passes, and y22\* and dc_gain_error do not change, because only y22\* is fed back and
       summed. The settling, ratio and supply benches do not use y21, and the bit-stream
       comparison lists its mismatches without failing.
     - serious
     - The bit-stream comparison fails on any mismatch of y21 or y22\* where the model's
       quantizer input lies further from a threshold than the comparator offset limit
       (30 mV) allows, and it gates CI. A fault that wires Q21 to the Q22 taps must be caught
       by it.
     - The bit-stream comparison as a gate. The fault that wires Q21 to the Q22 taps.
     - open. The check is not built yet. The rule stands in Stage design rules, section
       Bit-stream comparison. The pending rows are unbuilt:check:bitstream:gate and
       unbuilt:check:bitstream:q21_tap_fault.
   * - 19
     - A passive switched-capacitor CMFB network gives a control voltage that rises with the
       output common mode. The OTA has a PMOS input pair, NMOS loads and an NMOS
       common-source second stage. A control fed to the first-stage NMOS loads or to the PMOS
       tail closes a positive loop, and the outputs latch at a supply. A control fed to the
       second-stage PMOS loads has the right sign but leaves the common mode of the first
       stage uncontrolled. An ota_ac bench that closes the loop with an ideal amplifier of
       freely chosen sign hides the error.
     - serious
     - An inverting branch inside the OTA between its control input and the first-stage
       loads, with a stated polarity (raising the control input lowers the output common
       mode). The ideal amplifier of ota_ac has the same sign as the passive network, and an
       OTA bench is closed by the real switched-capacitor network.
     - The CMFB polarity of the OTA. ota_dc_gain with the switched-capacitor CMFB.
     - covered in ``signoff run signoff/stage2.toml`` at commit 258a65b, on the OTA extracted with wire resistance. An NMOS pair inside the OTA compares cmc with vcm, and its
       vcm-side drain is mirrored onto the controlled part of the first-stage loads, so
       raising cmc lowers the output common mode. test_ota_netlist_lowers_the_output_common_mode_when_cmc_rises
       reads that sign from the netlist and a copy with the pair's gates swapped reads the
       other. ota_ac closes the loop with an ideal amplifier of gain +1 and measures 76.8 dB
       to 84.4 dB; with -1 in a copy of the bench both outputs latch at a supply. cm_settle
       closes it through the real network.
   * - 20
     - The bit-stream gate judged each decision against the model run open loop. One Q22
       decision inside the band (a 2 mV offset, 0.9 mV from the threshold, at period 43 of a
       0.5 LSB sine) leaves the circuit's state one LSB from the model's, so at period 44 y21
       and y22\* both differ 121.6 mV and 69.9 mV from their thresholds and fail. Every sine
       of 0.3, 0.5 and 0.8 LSB failed at offsets of 2, 5 and 10 mV.
     - serious
     - The model is resynchronised: each period's quantizer inputs are rebuilt from the
       circuit's own past y22\*.
     - A test case of one in-band flip followed by a clean period, which must pass. The Q21
       tap fault, which must fail.
     - open. The bit-stream comparison is not built yet (unbuilt:check:bitstream).
   * - 21
     - ota_ac closed its DC loop through a large resistor from output to input, which puts the
       input gates at VCM = 0.9 V instead of VCMI = 0.25 V. The pair then carried 0.0012 uA at
       ss_cold and 4.6 uA at tt and ss_hot, so the gain row would measure a starved pair.
     - serious
     - The DC loop is closed about VCMI: each input is held at VCMI plus a low-passed copy of
       the output's departure, with the loop corner far below 10 Hz. The bench prints the
       input common mode and fails when it is not at VCMI.
     - ota_ac printing the input common mode at every corner.
     - covered in ``signoff run signoff/stage2.toml`` at commit 258a65b, on the OTA extracted with wire resistance. The loop is closed differentially (each input at VCMI plus a
       low-passed half of the differential output), because a loop per output about VCM also
       feeds the output common mode back to the inputs and gives ngspice a second operating
       point with the pair off. The inputs sat within 0.05 mV of VCMI at every corner
       against a goal of 10 mV, and the bench prints no gain when an input is further off.
   * - 22
     - At Q21's outer taps vinn and tapn sit at 0.6 V. At ss_cold an nfet_01v8 of 4/1 um with
       its source 0.1 V above ground carries 6.5 nA there, so that pair is off and the latch
       compares vinp with tapp alone. The offset grows by about 41 %, and a difference between
       the OTA's output common mode and the ladder's midpoint moves the threshold by twice
       that difference.
     - minor
     - comparator_offset runs with the latch's own clocked tails and with the input common
       mode moved by the OTA's worst static common-mode error. If the outer taps fail, Q21
       gets a capacitive divider like Q22's.
     - comparator_offset at Q21's outer taps at ss_cold.
     - closed. The tap pair's tail at a 0.6 V tap keeps about 50 mV at ss_cold and carries
       less current than the other pair's, so an input common mode 13.5 mV off the taps
       moves the mean threshold at the outer taps by up to 2.6 mV at tt and 5.7 mV at
       ss_cold (30 samples on the extracted cell). comparator_offset includes those
       conditions and is met at ss_cold, so Q21 keeps its direct inputs.
   * - 23
     - The CI budget used 6 s of model loading, but loading the tt models took 8.6 s to 9.2 s.
       Four faults change the stage generators and each needs its own extraction, where two
       were budgeted. A clocked 300-transistor deck costs 55 s per simulated microsecond at a
       0.1 ns step, against about 8 s at 1 ns.
     - minor
     - The budget counts 9 s of loading and one extraction per layout-changing fault, and each
       bench states its maximum time step.
     - The cost table in doc/ and a whole run under ``taskset -c 0,1`` at each release.
     - open. The stage's benches and their cost table are not written yet.
   * - 24
     - ring_dnw's outer n-tap ring was in no group of the ring list. A copy of the built
       ring_dnw with the tap, nsdm, licon, li, mcon and met1 removed over a box 1.2 um tall
       across the left side of that ring passed the ring check, and the kit's DRC reported no
       violation on it in Magic and in the KLayout deck.
     - serious
     - The ring list can name a deep-n-well group (``guard = "dnwell"``), which passes only
       when a closed n-tap ring on n-well runs round the deep n-well with each side of its
       hole within ring.distance of the deep n-well's edge. ring_dnw's deep n-well is listed
       as such a group beside its p-tap group.
     - test_gap_in_the_n_tap_ring_of_ring_dnw_fails and the deep-n-well group tests of the
       ring check. The fault dnw_ring_gap in ``signoff run signoff/primitives.toml``.
     - covered. The test failed at commit 461d4a9 and passes from cc7ee36. Both ring faults
       are caught at 2e0775d.
   * - 25
     - cap_array accepted groups of 9, 9 and 7 units of 6 um with rows and columns left at 0,
       then ``layout()`` raised that the grid of 5 by 5 had too few mirrored pairs. The same
       happened at unit 5.0 with groups of 9 and 9 and trim groups of 1, 2 and 4.
     - minor
     - With rows and columns at 0 the generator takes the smallest odd square on which the
       placement succeeds. A given grid short of mirrored pairs is refused in the parameter
       check, and the message names the smallest odd square that fits.
     - tests/test_cap_array.py builds both cases. The cell cap_array_odd is signed off.
     - covered at commit 667dc7e.
   * - 26
     - ring_dnw with an nfet of 0.43/1.87 um built and passed LVS, and failed met1.6 in Magic
       (6 places) and m1.6 in the KLayout deck (2 places). The met1 pads over a narrow
       device's source and drain measured 0.0754 um2 against 0.083 um2.
     - minor
     - A device row lengthens the met1 pad of a column over one contact to 0.26 by 0.32 um
       (0.0832 um2). Only columns narrower than 0.63 um change.
     - tests/test_mos.py, every device at its minimum W and L with one and two fingers. The
       cell ring_dnw_narrow is signed off.
     - covered at commit 24fbe1a.
   * - 27
     - MirrorParams(w=2.995, l=0.75) was refused with "W 1.4975 um and L 0.75 um must lie on
       the 0.005 um grid", a width that the caller never gave.
     - minor
     - The refusal names the unit width and its split into two fingers, and says that a unit
       width on a 0.01 um step keeps both fingers on the grid.
     - tests/test_mirror_tgate.py.
     - covered at commit 8c162ca. The pair had the same fault (PairParams(w=3.37, l=0.15,
       fingers=8) named a finger width of 0.42125 um); it now names the width given and the
       step that fits, in tests/test_pair.py.
   * - 28
     - The primitives were extracted for capacitance only, so a switch's on-resistance left
       out its wiring. With wire resistance tgate_resistance reads 1919 ohm at ss_cold against
       2000 ohm (1883 ohm with capacitance only), and mirror_ratio_error reads 0.0014 % instead
       of nil.
     - serious
     - Every cell of signoff/primitives.toml is extracted with wire resistance
       (``parasitics = "rc"``). The design notes carry the figures of that run.
     - ``signoff run signoff/primitives.toml``, whose pex check lists the resistors of every
       cell.
     - covered at commit 68c7c3f. tgate_resistance leaves 81 ohm (4.0 %) at ss_cold.
   * - 29
     - The README showed only set-up and test, so building a primitive of one's own size
       meant reading the dataclasses.
     - minor
     - The README's section Using the library builds a pfet pair of W 8 um in 4 fingers and
       L 0.5 um into a GDS and a SPICE netlist.
     - tests/test_readme.py runs that block in a temporary folder and checks the cell's pins,
       its n-well and its devices. It fails when the section or the block is missing.
     - covered at commit acda0df.
   * - 30
     - tgate_min (standard devices, one finger of 0.42/0.15 um a side) failed poly.2 in the
       KLayout deck (8 places) and in Magic (12 places): a gate bar over one finger was too
       close to the dummies.
     - minor
     - A gate bar over one finger is at least 0.27 um wide, with licon.8 at the contact's
       ends.
     - test_single_finger_switch_keeps_its_gate_bars_clear_of_the_dummies. The cell tgate_min
       is signed off.
     - covered at commit 8ff6950.
   * - 31
     - tgate_lvt_min (cancelling rows, fingers of 0.42 um) failed m1.2 in the KLayout deck
       (4 places) and in Magic (16 places): the gate via stacks came too close to the row's
       met1 columns.
     - minor
     - The gate via stacks are raised to stay m1.2 above the columns of a narrow row. Wide
       rows are unchanged.
     - test_cancelling_switch_keeps_its_gate_stacks_clear_of_the_columns. The cell
       tgate_lvt_min is signed off.
     - covered at commit 14bdd04.
   * - 32
     - The latch of the plan kicks its ladder taps: when its clocked tails turn on, the common
       source of each own-side pair falls by different amounts, and the tap devices'
       gate-source capacitance pulls the two tap nodes down unequally. Behind 200 ohm of tap
       resistance, Q21's threshold at 0.6 V moved by 70.6 mV and at 0.2 V by 18.8 mV, at tt.
     - serious
     - The comparator and the threshold ladder keep the taps still through the decision: a
       comparator whose common sources do not swing onto the taps, taps of low impedance in
       the decision time, or both.
     - The study benches/study/kickback.sp (``make study-kickback``), and comparator_offset,
       whose bench drives the taps through the ladder's tap resistance.
     - closed. The comparator puts its own-side pairs in a static preamplifier, whose
       common sources stand still, and the latch behind it. With the taps behind 1 ohm,
       5 kOhm and 20 kOhm its threshold at every Q21 tap moved by less than 0.1 mV at tt
       (``make study-comparator``, schematic), and comparator_offset drives the taps through
       5 kOhm, the largest Thevenin resistance that the ladder may present.

   * - 38
     - The Cs/Ci row was split into a nominal stage row and an array row with an ideal
       integrator, and nothing judged their sum. One sample of a proxy of the extracted stage
       moved the error by 0.073 points, more than the estimate of the arrays' sigma, so a stage
       at -0.85 % nominal could pass both rows with its 3 sigma figure beyond 1 %.
     - medium
     - The array bench takes both sides' arrays. The split is shown once, by 30 schematic
       samples of the stage against 30 of the arrays. A project goal holds the stage row's
       worst magnitude plus the arrays' 3 sigma half-width within 1 %. The characterisation
       runs 30 samples of the whole extracted stage at five corners.
     - caps_ratio (cs_ci_ratio_mismatch) and the goal cs_ci_with_mismatch_pct in every
       landing's ``signoff run signoff/stage2.toml``; the comparison of the spreads in the
       capacitor array notes (Cs/Ci of the arrays); cs_ci_ratio_error with 30 samples in
       signoff/stage2_char.toml.
     - covered for the arrays and the goal in the every-landing run of a clean clone at commit
       39f1906: cs_ci_ratio_mismatch reads 0.35 % at worst (ff_hot, mean + 3 sigma of 30
       samples), and the goal 0.13 %. The split holds at tt: 3 sigma of
       0.053 % for the stage's schematic against 0.059 % for the arrays, within 10 %. The
       characterisation's 30 samples of the extracted stage wait for the stage's layout.
   * - 40
     - At the measured rates the every-landing tier needed about 1,260 CPU-minutes (the
       comparator 455, the stage's rows and their faults 550, the bit stream and k trim 217
       that were not budgeted), against a budget of 120.
     - serious
     - The budget is at most 240 CPU-minutes, 120 the goal, allocated from rates measured
       again on an idle machine. The comparator takes at most 10 CPU-s a run, the stage's
       layout keeps its supply networks lean, and every landing is timed in CPU.
     - The cost table (Sign-off cost notes) and the CPU time of each whole ``.ci/run``.
     - partly covered. ``.ci/run`` on a clean clone at commit 39f1906 took 101 CPU-minutes,
       under the goal of 120 (Sign-off cost notes, section Whole runs). The comparator bench
       takes 19 s to 21 s a run at tt, not 10: each Newton iteration on its dense extracted
       supply mesh costs some 4.5 ms, and the lean supply networks of the cells' layouts are
       still to be drawn. Rates on the extracted stage wait for its layout.
   * - 41
     - At the measured rates the characterisation needed about 4,000 CPU-minutes, over 8 hours
       on 8 cores, and its 256-output transfer was one 115 us run, past the 30 minutes that a
       run may take.
     - serious
     - Stage mismatch at the five locked corners, not nine; the 256-output transfer as nine
       parallel one-level runs in a command bench; the tier within 4 hours on 8 cores.
     - ``make char``, timed.
     - open. signoff/stage2_char.toml and ``make char`` exist, and ``signoff run
       signoff/stage2_char.toml --only lock,drc,lvs`` passes. The settling, transfer and
       k-trim benches and the 256-output command bench are not written (their rows stand in
       signoff/pending), so the tier has not been run or timed. Its estimate is in the Sign-off
       cost notes.
   * - 43
     - The 256-output transfer row named the plain mean, which the plan's own study shows
       reading a true 0.40 % as 0.65 %.
     - minor
     - The row names the state-corrected mean.
     - dc_gain_error_256 in the locked characterisation limits, about the state-corrected
       mean of 256 outputs at each of 9 levels.
     - open. The locked row names the state-corrected mean; its command bench is not written,
       and the row stands in signoff/pending.
   * - 46
     - The Stage netlist notes called the output codes valid during phi2, but at ss_cold the
       extracted comparators change them up to 7 ns after phi2 rises.
     - minor
     - The Ports table gives the decision time.
     - none; documents only
     - closed

The plan's reviewers also found several figures sound, by hand work and short runs. The supply
current is about 0.84 mA at ff and 1.98 V. The MiM mismatch on Cs/Ci is about 0.095 % at
3 sigma. The series resistance of the PNP array adds less than 1.5 mV of error. The area is
about 31,000 um2. Trim codes 6 and 7 saturate y22\* 7 and 21 times respectively in 32,768
periods at -12 dBFS, which costs at most 0.5 dB of cascade SNDR. The leakage on held nodes at
125 C was found sound as well. The project has not run any of these checks again yet.
