Behavioural model
=================

``oroprim.model`` is the numpy reference that the transistor-level stage, the ideal-switch deck
and the Verilog-A model are compared with. All signals are in quantizer steps (LSB). The
equations are those of "Mixed CT/DT Cascaded Sigma-Delta Modulator" (Kye-Shin Lee), section II.

Stage
-----

``stage.conventional`` is the first-order loop of eq. (4). ``stage.interleaved`` is the
two-channel form of eqs. (6), (8) and (10): at the end of phi1 Q21 resolves p(2n) and Q22
resolves p(2n) + u(2n), in phi2 sampler A and the DAC move the integrator by
u(2n) - y22*, and in phi1 sampler B adds u(2n+1). Both quantizers have five levels, thresholds
at -1.5, -0.5, 0.5 and 1.5 LSB, and a value on a threshold resolves upward, so that
Q(x - m) = Q(x) - m for every integer m inside the range.

The stage's coefficients are parameters: the integrator's input and DAC gains, the weight of u
at Q22 and the scale of the Q22 thresholds. ``Stage.at_code`` sets the Q22 weight of a trim
code, (Cb/Ca)/(Cs/Ci) = 32/(28 + code) with the untrimmed Cb, and ``k_of_code`` gives
k = Cs/(2 Ce) from the unit counts, 1.75 to 2.1875 in steps of 1/16.

The input cases in tests/cases/model are written by ``python -m oroprim.model.cases``: DC
levels, ramps, sines, a square and an alternating sequence at exactly plus and minus 1 LSB, a
fixed-seed random walk and uniform noise, and five sequences that leave the range. Every
sample lies on a grid of 2^-16 LSB, so every sum in both recursions is exact in double
precision and a tie at a threshold resolves the same way in both forms. The two forms agree
sample for sample, in their outputs and in p(2n), on every case within plus and minus 1 LSB.
For the others ``first_parting`` reports the first output sample where they differ. DC inputs
of 1.5 and -1.75 LSB part at sample 3, which the tests also derive by hand. The spike of
2.5 LSB clips both forms alike and never parts them.

Stage delay
-----------

Each output depends on inputs up to the previous sample, so STF2 = k z^-1 in terms of vin and
z^-1 in terms of u. ``python -m oroprim.model delay`` runs the stage at 20 MS/s with a
0.8 LSB tone of 208.7 kHz and compares y2 with u delayed by d samples over a band of
625 kHz (OSR 16).

.. list-table::
   :header-rows: 1

   * - delay d
     - in-band residue of y2 - z^-d u (LSB^2)
     - against d = 1
   * - 0
     - 1.424e-3
     - 28.4
   * - 1
     - 5.005e-5
     - 1.0
   * - 2
     - 1.423e-3
     - 28.4
   * - 3
     - 5.538e-3
     - 110.6

At d = 1 the residue equals the shaped quantization error (1 - z^-1) e of the same run. The
textbook first-order figure pi^2/(36 OSR^3) is 6.69e-5 LSB^2 for a uniform error.

Largest integrator step
-----------------------

The settling bench needs the largest step the loop can reach. In phi2 the integrator moves by
u(2n) - y22*, in phi1 by u(2n+1). ``python -m oroprim.model step`` searches every state
reachable from p = 0 with inputs of at most 1 LSB on a grid of 1/16 LSB, breadth first, and
returns the shortest input sequence that produces each largest step.

.. list-table::
   :header-rows: 1

   * - phase
     - step (LSB)
     - at the integrator output
     - input from p = 0
   * - phi2, trim code 4
     - -1.9375
     - -0.775 V
     - -0.5625, 1, -0.9375, -1
   * - phi1
     - -1
     - -0.400 V
     - -1, -1

The phi2 step approaches 2 LSB, less one grid step, because p(2n) stays within [u - 0.5,
u + 0.5) once the loop runs. At trim codes 0 and 7 the untrimmed Cb lets p(2n) reach
1.625 LSB, and the phi2 step grows to 2.0625 LSB (0.825 V) on the same grid, so the settling
bench takes its sequence at the worst code.

DC transfer measurement
-----------------------

The transfer bench reads 256 outputs (128 channel periods) at 9 DC levels from -0.8 to
0.8 LSB and fits a slope. Each period integrates u twice and feeds y22* back once, so
sum(y22*) = 256 u + p_start - p_end over the window, where p is read at the Q21 instants
before the first and after the last period. The plain mean moves in steps of 1/256 LSB, and the
state-corrected mean (sum(y22*) + p_end - p_start)/256 is exact for a first-order loop.
``python -m oroprim.model transfer`` gives these readings of the gain error for start states
anywhere within plus and minus 1.4 LSB.

.. list-table::
   :header-rows: 1

   * - true error
     - plain, no warm-up
     - plain, 1 period of warm-up
     - corrected
     - corrected, p read 1 % high and 0.005 LSB off
   * - 0.40 %
     - -1.042 % to 0.911 %
     - 0.065 % to 0.716 %
     - 0.4000 %
     - within 0.0144 %
   * - 0.45 %
     - -0.781 % to 0.911 %
     - 0.065 % to 0.716 %
     - 0.4500 %
     - within 0.0123 %
   * - 0.55 %
     - -0.781 % to 1.172 %
     - 0.065 % to 0.716 %
     - 0.5500 %
     - within 0.0133 %
   * - 0.60 %
     - -0.586 % to 1.172 %
     - 0.456 % to 0.716 %
     - 0.6000 %
     - within 0.0119 %

A plain reading can pass or fail any of these stages, and the design review's example
(a true 0.60 % reading 0.33 %, a true 0.40 % reading 0.65 %) is found among them. The
corrected reading passes 0.40 % and 0.45 % and fails 0.55 % and 0.60 % against the 0.5 %
limit from every start state.

Once the loop runs, p(2n) lies in the band [u - 0.5, u + 0.5), because p(2n + 2) is u(2n + 1)
plus the error of Q22. Runs from different start states stay a fixed distance apart and never
merge, so the start state matters to the plain mean for ever. For each level the bench sets by
.ic the model's p(2n) after 4096 periods from p = 0, which lies in that band.

.. list-table::
   :header-rows: 1

   * - level (LSB)
     - start state (LSB)
     - band (LSB)
   * - -0.8
     - -0.6
     - -1.3 to -0.3
   * - -0.6
     - -0.2
     - -1.1 to -0.1
   * - -0.4
     - -0.8
     - -0.9 to 0.1
   * - -0.2
     - -0.4
     - -0.7 to 0.3
   * - 0
     - 0
     - -0.5 to 0.5
   * - 0.2
     - 0.4
     - -0.3 to 0.7
   * - 0.4
     - 0.8
     - -0.1 to 0.9
   * - 0.6
     - 0.2
     - 0.1 to 1.1
   * - 0.8
     - 0.6
     - 0.3 to 1.3

A run started anywhere within plus and minus 1.4 LSB enters the band after one period at every
level, so the model needs one period of warm-up. The bench's allowance of up to 4 periods is
for the circuit's own settling after the .ic release, which the model does not contain.

2-1 cascade
-----------

``cascade`` builds the cascade of eq. (3) with k = 2. The first stage is the discrete-time
equivalent of the CT stage, x1(n+1) = x1 + a1 (x - v), x2(n+1) = x2 + a2 x1 - b2 v,
v = Q[x2], which with a1 = a2 = 1 and b2 = 2 gives y1 = z^-2 x + (1 - z^-1)^2 e1 with
e1 = v - x2, the sign of eq. (1). The stage takes u(n) = -k e1(n - 1) and the noise shaper
forms y_T = z^-2 y1 + (1/k)(1 - z^-1)^2 y2, which the tests check sample for sample against
z^-4 x + (1/k)(1 - z^-1)^3 e2. Full scale is a sine of 2 LSB of Q1, fs is 400 MHz, the band
10 MHz (OSR 20) and the tone about 1 MHz in 2^14 samples.

``python -m oroprim.model cascade`` prints the sweeps below and writes the figures. The
mismatch draws are uniform, plus and minus 20 % on every first-stage coefficient and plus
and minus 1 % on the stage's input gain, DAC gain and Q22 weight ("mixed"), or 20 % on the
stage too ("all CT"). The amplitude sweep takes the first draw of its seed whose first-stage
loop is stable.

.. list-table::
   :header-rows: 1

   * - amplitude (dBFS)
     - ideal (dB)
     - mixed (dB)
     - all CT (dB)
   * - -80
     - 8.2
     - -10.0
     - -1.5
   * - -60
     - 29.7
     - 15.6
     - 24.4
   * - -40
     - 50.4
     - 37.9
     - 45.1
   * - -20
     - 69.8
     - 59.2
     - 65.5
   * - -10
     - 79.7
     - 69.3
     - 77.0
   * - -6
     - 82.5
     - 73.4
     - 80.6
   * - -3
     - 86.1
     - 75.8
     - 82.5
   * - -2
     - 83.9
     - 76.0
     - 82.9
   * - -1
     - 71.0
     - 60.5
     - 61.3
   * - 0
     - 36.5
     - 36.4
     - 36.4

Above -6 dBFS the first stage's quantizer input passes 2.5 LSB, so e1 exceeds 0.5 LSB in magnitude and
the stage's input exceeds 1 LSB. From -3 dBFS the stage clips too.

.. list-table::
   :header-rows: 1

   * - CT bound
     - mixed, median (dB)
     - mixed, worst (dB)
     - all CT, median (dB)
     - all CT, worst (dB)
   * - 0 %
     - 83.2
     - 82.4
     - 82.5
     - 82.5
   * - 5 %
     - 82.2
     - 79.2
     - 82.0
     - 77.6
   * - 10 %
     - 80.1
     - 73.4
     - 79.3
     - 70.3
   * - 15 %
     - 77.9
     - 69.7
     - 75.6
     - 66.7
   * - 20 %
     - 74.8
     - 65.9
     - 72.6
     - 63.1

Each point takes 8 draws at -6 dBFS. These results are printed and not gated. The medians
favour the mixed cascade by 0.2 dB to 2.9 dB, less than Fig. 6 of the paper shows, and the one
draw of the amplitude sweep favours the all-CT cascade. Because -6 dBFS lies at the first
stage's overload point, some perturbed draws overload it, and their loss mixes leakage with
overload. Independent draws of a1, a2 and b2 can also make the first-stage loop unstable
(a pole leaves the unit circle when b2 > 2 + a1 a2 / 2), which a common shift of every RC
product never does, so these draws are harsher than a process shift.

Second calculations
~~~~~~~~~~~~~~~~~~~

The textbook peak SQNR of an L-th order modulator with an N-level quantizer is
10 log10(1.5 (N - 1)^2 (2L + 1) OSR^(2L+1) / pi^(2L)). For L = 3, N = 5 and OSR 20, plus
20 log10(k) because eq. (3) divides the stage's error by k, and less 6 dB for the amplitude,
it is 83.5 dB. The simulated ideal cascade reads 82.5 dB at -6 dBFS, 1.0 dB below, within the
3 dB that the test allows. Fig. 4 of the paper gives 83.7 dB at fs = 400 MHz, a 10 MHz band and
k = 2 without naming its amplitude. The simulation reads 82.5 dB at -6 dBFS, 1.2 dB below it,
and 86.1 dB at its peak of -3 dBFS.

.. image:: figures/cascade_spectrum.png

.. image:: figures/cascade_sndr_amplitude.png

.. image:: figures/cascade_sndr_mismatch.png

Runs
----

Every figure in this document is from the four commands ``python -m oroprim.model delay``,
``step``, ``transfer`` and ``cascade`` at commit 4832e66, run with one thread.
