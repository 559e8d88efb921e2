Interdigitated pair
===================

The pair primitive draws two matched MOS devices A and B on one diffusion strip with a shared
source. Each device is built from units of two fingers in the order source, gate, drain, gate,
source, so every drain lies between two gates of its own device and every unit boundary is a
source. The units follow the pattern ABBA or ABAB, and dummy fingers stand at both ends.

The gates of A join a poly bar above the diffusion and the gates of B a bar below it. Each bar
is strapped with li and met1, and the met1 strap carries the gate pin. The dummy gates reach
poly pads beside the A bar, which are tied through li to the ring. Every source and drain
column is contacted up to met1 and lands by one via on one of three met2 buses that run over
the diffusion, in the order da, s, db. Narrow fingers move the gate bars outward so that the
met1 columns reach all three buses. The pair sits in a p-tap ring for n-devices, or in an
n-well with an n-tap ring for p-devices, and the ring is the body.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - da, db
     - met2
     - drains of A and B
   * - ga, gb
     - met1
     - gates of A and B
   * - s
     - met2
     - shared source
   * - b
     - met1
     - body, on the ring

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - device
     - nfet_01v8 or pfet_01v8
   * - w, l
     - total width of each device and its length, in um
   * - fingers
     - fingers of each device, an even count
   * - pattern
     - ABBA or ABAB
   * - dummies
     - dummy fingers at each end, at least one
   * - clearance
     - space from the devices to the ring, in um

The netlist generator writes one kit device for each drawn finger, dummies included, because
the kit draws the threshold mismatch of each device instance on its own. A dummy has its gate
on the body and both diffusions on the source.

Reference cells
---------------

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - each device
     - pattern
   * - pair_nfet
     - nfet_01v8
     - W 16 um in 8 fingers of 2 um, L 1 um
     - ABBA, one dummy at each end
   * - pair_pfet
     - pfet_01v8
     - W 16 um in 8 fingers of 2 um, L 1 um
     - ABBA, one dummy at each end
   * - pair_nfet_min
     - nfet_01v8
     - W 3.36 um in 8 fingers of 0.42 um, L 0.15 um
     - ABAB, two dummies at each end

pair_nfet_min is drawn at the kit's smallest finger so that DRC and LVS also judge the
generator at its edge. It has no bench.

Offset
------

The pair bench (benches/pair.sp) diode-connects both devices at 10 uA each, so the gate
voltage difference at equal drain currents is the input-referred offset. The row pair_offset
runs it on the extracted netlist over 30 mismatch samples at tt.

The kit models the threshold mismatch of nfet_01v8 as a shift of sw_mm_vth0 = 3.356 mV um
divided by the square root of W L, multiplied by a geometry factor
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) in um. For one finger of
W 2 um and L 1 um the factor is 1.056 x 1.0875 x 1.027 = 1.179, so the finger's sigma is
2.373 mV x 1.179 = 2.80 mV. Each device has 8 fingers with their own draws, giving
2.80 mV / sqrt(8) = 0.990 mV, and the difference of two devices has a sigma of
sqrt(2) x 0.990 mV = 1.40 mV, or 4.20 mV at 3 sigma.

.. list-table::
   :header-rows: 1

   * - source
     - sigma (mV)
     - mean (mV)
     - 3 sigma about the mean (mV)
   * - hand calculation
     - 1.40
     - 0
     - 4.20
   * - pair bench, 30 samples
     - 1.18
     - -0.39
     - -3.93 to 3.16

The bench's sigma lies 15.5 % below the hand value, within the 25 % allowed. The sample sigma
of 30 draws has a relative standard error of about 13 %, so the difference is about one
standard error. The bench figures are from ``signoff run signoff/primitives.toml`` at commit
68c7c3f, on a netlist extracted with wire resistance, and the diode-connected devices sat at a
VGS of 632 mV in its first sample.
