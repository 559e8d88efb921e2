Stage netlist
=============

The stage is the two-channel, time-interleaved first-order modulator of "Mixed CT/DT Cascaded
Sigma-Delta Modulator" (Kye-Shin Lee), section II.1, as one schematic: the OTA and its
switched-capacitor common-mode network, the capacitor arrays and switches of both sides, the
threshold ladder, two banks of four comparators, the clock block and the bias distribution.
Every part is a cell or primitive of the library. The netlist is composed by
``oroprim.blocks.stage2.stage2.netlist`` from the cells' own netlist generators, and the stage's
layout is not drawn yet.

Each side holds ci from its output to the OTA input of the other sign: side p has ci from outp
to the OTA's inn, whose net is vgp. A sampler's charge moves into ci with the sign of its input,
so side p samples vinp and feeds Cb from vinp, and side p's DAC elements take VREFP for a high
bit. The recursion of the paper's eqs. (6), (8) and (10) then runs as in the table.

.. list-table::
   :header-rows: 1

   * - phase
     - sampler A (and the DAC)
     - sampler B
     - summing network
     - comparators
   * - phi1
     - top plate on vcmi (p1), bottom plate on the input (p1d); DAC bottom plates on vcm
     - top plate on the virtual ground (p1), bottom plate on vcm (p1d): u(2n-1) moves into ci
     - Ca on the output and Cb on the input (p1d), the summing node floating
     - reset; both banks latch when p1 falls
   * - phi2
     - top plate on the virtual ground (p2), bottom plate on vcm (p2d), DAC element k on its
       reference by bit k of y22* (dh and dl): u(2n) - y22* moves into ci
     - top plate on vcmi (p2), bottom plate on the input (p2d)
     - Ca, Cb and the summing node on vcm (p2d)
     - y21 and y22* held by the SR latches

The top-plate switches follow p1 and p2, and the bottom-plate switches the delayed phases p1d
and p2d, so each sampler's top plate opens first (bottom-plate sampling). Sampler A and the DAC
share their top-plate net and switches.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - vinp, vinn
     - input, common mode at VCM
   * - vrefp, vrefn
     - references, 1.2 V and 0.6 V, for the DAC and the ladder
   * - vcm, vcmi
     - 0.9 V for the bottom plates, the outputs and the summing nodes; 0.25 V for the top plates
   * - ibias
     - 10 uA into the stage
   * - phi1, phi2
     - non-overlapping 10 MHz channel clocks
   * - tr0, tr1, tr2
     - trim code of both samplers, tr0 the lowest bit (1, 2 and 4 units)
   * - y21_0 to y21_3
     - Q21's thermometer code, y21_k high when p(2n) lies above threshold k of -1.5, -0.5, 0.5
       and 1.5 LSB; valid once the comparators have decided. They start when lclk rises, 0.21 ns
       after p1 falls at ss_cold (Clock block notes, section Timing and current), and at ss_cold,
       1 mV from a threshold, take up to 9.2 ns from lclk (Comparator notes, section Decision
       time), longer nearer a threshold. A code can thus change some 7 ns after phi2 rises (2.5 ns
       after phi1 falls at the pins): read the codes late in phi2
   * - y22_0 to y22_3
     - Q22's thermometer code of p(2n) + u(2n), the same way
   * - vdd, vss
     - supply and substrate

The benches probe these nets of the stage: outp and outn (the integrator outputs), vgp and vgn
(the virtual grounds, the OTA's inn and inp), and sp and sn (the Q22 inputs).

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - in the stage
     - notes
   * - ota, cmfb
     - one each
     - OTA notes, Common-mode feedback notes. Laid out, in sign-off
   * - caps
     - one a side
     - samplers A and B of 28 units and trims of 1, 2 and 4, the DAC of four elements of 8,
       Ci of 24 in two halves beside the samplers, Ca of 6 and Cb of 8 (Capacitor arrays notes).
       Laid out, 11,849 um2, in sign-off
   * - ladder
     - one
     - Q21's taps on a string of 6 segments, Q22's on a string of 49 (Threshold ladder notes).
       Laid out, 6,358 um2, in sign-off
   * - comparator
     - eight
     - Comparator notes. Laid out, 3,295 um2, in sign-off
   * - clocks
     - one
     - Clock block notes. Laid out, 5,039 um2, in sign-off
   * - switches
     - one set a side
     - the tgate primitive and an nmos-only row, in the table below. Not laid out
   * - bias
     - one
     - an nmos mirror takes IBIAS and feeds a pmos mirror of 2.5 uA units, which sources 10 uA
       into the OTA's ibias and 5 uA into each comparator's. Not laid out

The caps, ladder and clocks cells pass drc, lvs and pex with wire resistance (a run of those
three checks on the three cells at commit 89ad2f9). The switches and the bias mirrors have
netlist generators only; their primitives' own layout generators draw them when the stage is
laid out whole.

Switches
--------

Every switch that passes a signal near mid-supply is a tgate primitive of nfet_01v8_lvt and
pfet_01v8_lvt (pfet L 0.35 um). The top-plate switches at vcmi are nmos-only rows of
nfet_01v8_lvt. The sizes are ``SwitchParams``; each side has 37 switches.

.. list-table::
   :header-rows: 1

   * - kind
     - n and p width (um)
     - used for
     - on resistance at ss, 1.62 V, -40 C
   * - top
     - 8 (4 fingers of 2/0.15)
     - sampler tops to vcmi and to the virtual ground
     - 114 ohm at 0.25 V
   * - integrate
     - 56 and 112 (fingers of 8)
     - sampler bottoms to vcm while their charge moves
     - 207 ohm at 0.9 V
   * - dac
     - 14 and 28 (fingers of 7)
     - a DAC element to VREFP or VREFN
     - 127 ohm at 0.6 V, 273 ohm at 1.2 V
   * - sample
     - 16 and 32 (fingers of 8)
     - sampler bottoms to the input
     - about 960 ohm at 0.9 V, scaled from the reference gate
   * - small
     - 4 and 8
     - DAC reset, summing network, a selected trim unit to its sampler
     - about 3.8 kohm at 0.9 V, scaled
   * - tiny
     - 2 and 4
     - an unselected trim unit to vcm
     - about 7.7 kohm at 0.9 V, scaled

The integration path of each sampler is one top switch and one integrate gate, 321 ohm in all
and 207 ohm for the gate alone against the 300 ohm of the plan for a switch; a DAC element's
path is a top switch and a dac gate at its reference, at most 387 ohm on an element of 8 units.
The resistances are those of ``benches/study/switch_ron.sp`` run by ``benches/study/run`` on the
kit's devices alone, 0.1 mV across, without wiring; the scaled ones are the reference gate's
1919 ohm at ss_cold (Transmission gate notes) times 8 um over the n width.

A trim unit's bottom plate joins its sampler's bottom plate through a small gate when its bit is
set, and is held at vcm through a tiny gate when it is not, so that an unselected unit moves no
charge. All three trim units of a sampler share its top plate.

Benches
-------

Both benches drive the stage's pins from sources: VDD at the corner's supply, vcm 0.9 V, vcmi
0.25 V, vrefp 1.2 V, vrefn 0.6 V, 10 uA into ibias from a source of its own, trim code 4 and
10 MHz clocks with 2.5 ns between the phases at half swing. They run on the stage's schematic
at every corner and start in phi1, where the latches are in reset, from a start that the
section The start describes.

``ratio`` (row cs_ci_ratio_error) holds vin1 = +0.12 V differential until sampler B has taken
it at the end of the first phi2 (at 97.5 ns) and dumped it in the next phi1, then vin2 =
-0.12 V for the next pair of phases. Each phi1 step of the differential output runs from the non-overlap before
the dump to 0.5 ns before the dump's top switch opens, so neither the charge injected by that
switch nor sampler A and the DAC, which move the integrator only in phi2, enter it. With the
virtual ground probed at the same instants, charge conservation on side p gives

    Ci (out1 - out0) = Cs (vin - vcm + vg1 - vcmi) + (Ci + Cpar) (vg1 - vg0)

for each side, and the difference of the two steps gives Cs/Ci with the offsets and the
injection at sampling cancelled. The bench takes Cpar as zero, which moves the figure by under
0.01 % at the virtual-ground moves of a few tens of uV that it reads. It prints cs_ci, its
error against 32/24 (the row's figure), the same without the virtual-ground terms and both
steps.

``supply`` (row supply_current) runs 16 channel periods with a sine of 0.8 of full scale
(0.24 V differential, one cycle in the 16 periods) and prints the average VDD current. It
writes the input, the integrator output, the Q22 input and both codes every 2.5 ns, and its
post script ``benches/bits.py`` compares y21 and y22* with the model, resynchronised to the
circuit's own past y22*: period n's quantizer inputs are rebuilt as p(2n) and p(2n) + u(2n)
with p(2n+2) = p(2n) + u(2n) + u(2n+1) - y22*(n) from the circuit's y22*. u is read at the
ends of phi1 and phi2 (sampler A and B), and the codes in the middle of phi2. A mismatch counts
outside the band when its quantizer input lies further than 30 mV from the nearest threshold at
that quantizer (0.4 V an LSB at Q21, the ladder's 121.97 mV at Q22). The script also prints
q22_gain, the least-squares weight of the circuit's own p + u at its Q22 input, in LSB of the
ladder's Q22 step.

The start
---------

The output common mode answers cmc with a gain of several hundred, so an ``.ic`` of cmc a few
millivolts off the balance point starts both outputs towards a supply. With cmc, the outputs
and the virtual grounds set by ``.ic`` at 0.9 V and 0.25 V, the outputs fell to 0.2 V within a
nanosecond at tt and came back within 45 ns, but at ss_cold they stayed at VDD for over 100 ns
in mismatch samples. The first codes were then off by up to two levels, the integrator left its
range, and the ratio read -1.77 % to +3.00 % over 30 samples at ss_cold (a sign-off run of
commit fcce4cc with an earlier clock block).

Both benches therefore start from two ideal loops in the testbench: one sets cmc so that the
outputs' common mode sits at vcm, and one sets vgn so that the outputs are equal, each through a
conductance of 1 S that falls to zero from 1 ns to 3 ns. The stage keeps the charges that they
leave, so it starts at its own balance point, with the OTA's offset on the virtual grounds. Three
more measures keep the operating point physical, each added after a run went wrong:

- the loops' targets are clamped to 0.6 V to 1.2 V for cmc and 0.2 V to 0.3 V for vgn, because
  one mismatch sample at tt settled with cmc at 18.9 V and both outputs at VDD;
- the OTA's first-stage nodes x1a, x1b, y1a and y1b have an ``.ic`` near their levels (0.75 V
  and 0.4 V), because one sample settled with the Miller resistors' inner nodes at 3e9 V;
- ``rshunt`` puts 1 Tohm, 1 pA a volt, from every node to ground, because at ss_cold one
  comparator's xhigh_po loads settled with inner nodes at -78 V and 19 mA flowed from the stage
  into VDD.

The kit's resistor model is behavioural and admits such points. Ideal switches in place of the
falling conductance stopped 4 of 150 ratio runs with too small a time step. Side p's virtual
ground, the summing nodes and both codes have an ``.ic`` as well.

Bit streams at tt
-----------------

The supply bench's post script prints the table below at every corner. At tt on the schematic
(signoff sim of the supply bench at commit e94d842, its data compared again by the script of the
commit after) every one of the 16 periods agrees with the model in y21 and y22*, q22_gain reads
1.0116, and the circuit's integrator output follows the model's p within 0.006 LSB. The model
starts from the circuit's own p at the first latch edge, -0.140 LSB, which the bench's start
leaves. u and p are in LSB; the circuit's p is the differential output over 0.4 V and its Q22
input the differential summing node over the ladder's 121.97 mV.

.. list-table::
   :header-rows: 1

   * - period
     - u(2n)
     - u(2n+1)
     - p, model
     - p, circuit
     - y21, circuit / model
     - p + u, model
     - Q22 input, circuit
     - y22*, circuit / model
   * - 0
     - +0.148
     - +0.299
     - -0.140
     - -0.140
     - +0 / +0
     - +0.008
     - +0.010
     - +0 / +0
   * - 1
     - +0.438
     - +0.560
     - +0.307
     - +0.305
     - +0 / +0
     - +0.745
     - +0.769
     - +1 / +1
   * - 2
     - +0.661
     - +0.736
     - +0.305
     - +0.302
     - +0 / +0
     - +0.966
     - +0.980
     - +1 / +1
   * - 3
     - +0.783
     - +0.800
     - +0.702
     - +0.697
     - +1 / +1
     - +1.485
     - +1.500
     - +1 / +1
   * - 4
     - +0.786
     - +0.742
     - +1.285
     - +1.279
     - +1 / +1
     - +2.071
     - +2.087
     - +2 / +2
   * - 5
     - +0.670
     - +0.571
     - +0.813
     - +0.808
     - +1 / +1
     - +1.483
     - +1.493
     - +1 / +1
   * - 6
     - +0.451
     - +0.313
     - +1.054
     - +1.049
     - +1 / +1
     - +1.505
     - +1.516
     - +2 / +2
   * - 7
     - +0.164
     - +0.008
     - -0.182
     - -0.186
     - +0 / +0
     - -0.018
     - -0.022
     - +0 / +0
   * - 8
     - -0.148
     - -0.299
     - -0.010
     - -0.013
     - +0 / +0
     - -0.159
     - -0.163
     - +0 / +0
   * - 9
     - -0.438
     - -0.560
     - -0.457
     - -0.458
     - +0 / +0
     - -0.895
     - -0.906
     - -1 / -1
   * - 10
     - -0.661
     - -0.736
     - -0.455
     - -0.455
     - +0 / +0
     - -1.116
     - -1.128
     - -1 / -1
   * - 11
     - -0.783
     - -0.800
     - -0.852
     - -0.850
     - -1 / -1
     - -1.635
     - -1.651
     - -2 / -2
   * - 12
     - -0.786
     - -0.742
     - -0.435
     - -0.433
     - +0 / +0
     - -1.221
     - -1.231
     - -1 / -1
   * - 13
     - -0.670
     - -0.571
     - -0.964
     - -0.961
     - -1 / -1
     - -1.633
     - -1.647
     - -2 / -2
   * - 14
     - -0.451
     - -0.313
     - -0.204
     - -0.202
     - +0 / +0
     - -0.655
     - -0.659
     - -1 / -1
   * - 15
     - -0.164
     - -0.008
     - +0.031
     - +0.033
     - +0 / +0
     - -0.132
     - -0.132
     - +0 / +0

At the other corners every mismatch lies within the comparator offset band, within 5.4 mV of
a threshold: 2 at ss_hot, none at ss_cold, 3 at ff_hot and 2 at ff_cold (the list of test misses
holds them).

Hand calculations
-----------------

One LSB (finding 3). A DAC element of 8 units moved from VREFN to VREFP on one side, and from
VREFP to VREFN on the other, moves 2 Ce VR of differential charge, and five levels span four
elements, so one LSB steps the differential integrator output by 2 Ce VR / Ci =
2 x 8 x 0.6 V / 24 = 0.4 V, and k = Cs/(2 Ce) = 32/16 = 2 at trim code 4. The unit counts are
read from the stage's netlist by ``test_lsb_and_k_from_the_generators_unit_counts``, which also
holds the model's unit counts to the generator's. The supply bench reads the differential integrator output in LSB of 0.4 V at each Q21
instant, and over its 16 periods at tt it follows the model's p within 0.006 LSB (table below).

Cs/Ci. The unit counts give 32/24 = 1.3333. The ratio bench reads 1.3324 at tt and 1.3336 at
ss_cold with no mismatch, -0.073 % and +0.018 % (signoff sim at commit e94d842). The
stand-in tests hold the bench's arithmetic to a known ratio within 0.02 %.

Supply current. The OTA draws 0.512 mA at tt with its bias fed from
elsewhere (OTA notes), each comparator 23.2 uA (Comparator notes), the pmos bias mirror 60 uA
(10 uA for its own diode, 10 uA into the OTA and 5 uA into each comparator), and the clock
block about 105 uA with its study's loads at tt (Clock block notes): 0.512 + 0.186 + 0.060 +
0.105 = 0.863 mA. The supply bench reads 0.812 mA at tt; the comparator and clock figures were
taken at their own benches' clock rates and loads, which the stage's are below.

Q22 taps
--------

The ladder places the Q22 taps for a load Cp on each summing node, at 0.5 and 1.5 LSB of
Ca x 0.4 V / (Ca + Cb + Cp). With the first estimate of 90 fF the supply bench at tt read the
Q22 input at 0.846 of that weight, for both p and u alike (a least-squares fit over the 16
periods gave 0.845 and 0.847), which is a Cp of 193 fF: the four preamplifier inputs of
16/0.5 um and the switches on each node. The ladder's default is now Cp = 193 fF on a Q22
string of 49 segments (Threshold ladder notes), and q22_gain reads 0.984 to 1.036 over the corners on the supply bench. Cp does not
follow the MiM unit across corners, so the Q22 step moves with the capacitance corner; the
layout issue sets Cp from the extracted stage.

Run times
---------

The benches' time steps and the CPU time of one run stand in the Sign-off cost notes (section
Benches of the stage). From commit 38398b8 the supply bench runs at a largest step of 1 ns
where it ran at 0.5 ns, which moved idd_ma by at most 0.12 % and q22_gain by at most 0.15 %
over the five corners and left no bit-stream mismatch outside the band. The ratio bench keeps
its 0.5 ns step. The stage's cs_ci_ratio_error runs once a corner on every landing, and its
30 mismatch samples stand in the characterisation. Their split from the arrays' mismatch,
which caps_ratio measures, is in the capacitor array notes (section Cs/Ci of the arrays).

About 13 s of a ratio run go to loading the kit's models and expanding the stage's 560
transistors, which ngspice does for each device at a cost that grows faster than the device
count. The stage's schematic therefore joins parallel fingers into one device with m and mult
at their count (the kit scales its mismatch by 1/sqrt(mult)) and leaves out the shorted
dummies, as LVS does: 907 devices before, and 2,667 before the fingers were joined, when one
ratio run took 222 s.

Weaknesses
----------

- The stage has no layout, so both rows stand open on the schematic. The schematic joins
  parallel fingers and leaves out shorted dummies, as LVS does; the dummies' junctions are
  absent from its runs.
- The benches need a shunt on every node and an ``.ic`` in the OTA to keep the operating point
  physical (section The start); each was added after one run went wrong, and the extracted stage
  may need more.
- The benches start from ideal loops in the testbench (section The start); a start from the
  stage's own common-mode network alone takes some 20 channel periods (Common-mode feedback
  notes) and was not run.
- Q21 decides on the integrator output itself, which starts to move 2.5 ns after the latch edge
  when phi2 begins. A decision slower than that, as at ss_cold within a few millivolts of a
  threshold (Comparator notes, section Decision time), is taken on a moving input; the summing
  node is reset by p2d for the same reason. Both stay inside the comparator's offset band.
- The Q22 step follows the MiM unit across corners while Cp does not; q22_gain reads
  0.984 (ff_cold) to 1.036 (ss_hot) over the corners.
- Sampler A and the DAC share one top-plate net, so the DAC's matching to Cs rests on two
  arrays' centroids, not one (Capacitor arrays notes).
- The switches and bias mirrors are not laid out as cells of their own.
- The bits comparison runs 16 periods of one input; the gated 64-period comparison on the
  extracted stage and the fault that wires Q21 to the Q22 taps are not written.
