Sign-off cost
=============

Every landing runs ``.ci/run``, which builds the cells, runs pytest and signs off
``signoff/primitives.toml`` and ``signoff/stage2.toml``. It must need at most 240 CPU-minutes,
with 120 the goal, so that a two-core CI ends within 60 minutes. The characterisation,
``signoff/stage2_char.toml``, runs by ``make char`` before a release and must fit 4 hours on
8 cores.

Benches of the stage
--------------------

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time of one run
     - largest time step
     - CPU a run at tt
     - runs on every landing
     - CPU-minutes
   * - ota_ac
     - operating point, AC at 10 Hz
     - none
     - 37 s
     - 5
     - 3
   * - ota_op
     - two operating points, four AC sweeps of 121 points, 30 ns
     - 20 ps
     - 107 s
     - 5
     - 9
   * - cm_settle
     - two transients of 2.02 us at reltol 1e-4
     - 1 ns
     - 318 s
     - 3
     - 16
   * - caps_ratio
     - operating point, AC at 10 kHz
     - none
     - 1 s
     - 150 and 150 for ci_doubled
     - 5
   * - comparator
     - 33 to 43 decisions of about 1 ns from the operating point
     - 50 ps
     - 19 s to 21 s
     - 150
     - 50 to 60
   * - ratio
     - 249 ns
     - 0.5 ns
     - 36 s
     - 5
     - 3
   * - supply
     - 1.6 us
     - 1 ns
     - 112 s
     - 5
     - 9

The CPU times are user and system time of each bench's run at tt, run one at a time on an
otherwise idle machine on 21 December 2026: ngspice on a copy of a run folder of the sign-off
run of a clean clone at commit 38398b8, and for the comparator of ``signoff sim`` at commit
279f1a4, samples 1 and 2, or ``python3 benches/ota_op.py`` for the command bench. The machine's
speed drifts by up to a factor of two within a day (the earlier comparator bench's sample 1
took 88 s at one hour and 153 s to 180 s at others), so the before and after figures of each
comparison below were taken back to back. The minutes assume the other corners cost what tt
does. ss_cold costs more: a comparator run there took 34 s against 25 s at tt in the same batch.

Where the time went
~~~~~~~~~~~~~~~~~~~

- comparator: a decision costs about 100 Newton iterations of some 4.5 ms on the extracted cell,
  whose 5,053 wiring resistors (4,573 of them on vdd and vss) give a matrix of 32,141 entries.
  With the supply and substrate nets shorted, a diagnostic copy of the netlist that is never a
  sign-off netlist, an iteration cost 4.5 times less. The goal of 10 CPU-s a run at tt is
  therefore not met; it waits for the lean supply networks of the comparator's layout. Before
  this change a run took 153 s, back to back with 19 s after it.
- cm_settle: about 9,200 Newton iterations of some 12 ms on the extracted OTA and network
  (3,066 equations) in each transient. A largest step of 1.5 ns, 2 ns or 2.5 ns moved the
  settled common mode by up to 2.4 %, 1.8 % and 2.8 % at tt, and after 10 channel periods it
  stands about 9 % higher than after 20, so the bench is unchanged. Its rows run at tt, ss_cold and ff_hot on every
  landing and at all five corners in the characterisation.
- ota_op: the operating point needed about 1,900 iterations of gmin stepping, and each of the
  four AC sweeps and the transient computed it again. The bench now writes every node's level
  from a first deck's operating point as nodesets of the second, whose five operating points
  then take about ten iterations each, and runs 20 points a decade and a 30 ns step. A 50 ps
  step moved the slew by up to 1.8 % at ss_cold and was not kept.

The changed benches against the earlier ones
--------------------------------------------

Each changed bench was run at all five corners and compared with the bench of commit f425949
on the same netlists (``signoff sim``, no mismatch, and for the comparator the same mismatch
samples).

.. list-table::
   :header-rows: 1

   * - bench
     - change
     - largest difference in its figures
   * - comparator
     - one decision each from the operating point, stopped once the latch parts; the first
       condition searched, the others bounded
     - offset_mv 0.39 mV of 30 samples at tt, 0.25 mV of 4 at ss_cold and 4 at ff_hot, inside
       the 0.5 mV resolution; the row 19.24 mV against 19.25 mV at tt
   * - ota_op
     - 20 points a decade, a 30 ns transient, nodesets from its own operating point
     - 0.21 % (cm_fc_mhz at ss_cold); every other figure within 0.1 %
   * - supply
     - largest step 1 ns in place of 0.5 ns
     - idd_ma 0.12 % (ff_hot), q22_gain 0.15 % (ss_hot); no mismatch outside the band at any
       corner; the in-band mismatches are listed in tests/misses.md
   * - ratio
     - none kept: a 1 ns step moved cs_ci_error_pct by up to 0.013 points (ff_cold) for 13 %
       less time
     -
   * - cm_settle
     - none kept (above)
     -

Whole runs
----------

A clean clone of commit 38398b8, HOME empty, ``/usr/bin/time -v bash .ci/run`` on 8 cores,
ended with exit 0 in 24 min 21 s: 8,189 s of user and 151 s of system time, 139 CPU-minutes,
of which pytest took 3 and signoff/stage2.toml 19 minutes of wall time. The comparator bench of
that run had the split loop and the waiting clock edge that commit 279f1a4 removed, and cm_settle
ran at five corners.

A clean clone of commit 39f1906, HOME empty, ``/usr/bin/time -v bash .ci/run`` on 8 cores,
ended with exit 0 in 19 min 32 s: 5,946 s of user and 115 s of system time, 101 CPU-minutes,
under the goal of 120. Set-up took 76 s, pytest 167 s and signoff/stage2.toml 882 s of wall
time. In that run the comparator's 150 runs took 3,229 s of wall time together, 21.5 s a run
with eight at once, cm_settle's three 241 s a run, ota_op's five 87 s and supply's five 96 s.

A clean clone of commit 8478d49, HOME empty, ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``
on two cores, ended with exit 0 in 45 min 15 s, under the 60 minutes that CI may take: 4,712 s
of user and 96 s of system time, 80 CPU-minutes, against 101 for eight runs at once on
8 cores above. Set-up took 60 s, pytest 153 s, signoff/primitives.toml 63 s
and signoff/stage2.toml 2,432 s of wall time.


Characterisation
----------------

The characterisation has not been run. At the rates above, the rows that have benches cost
about 4 CPU-hours: the comparator's 150 runs at the five locked corners and its four runs at
the skewed corners (about 1 hour), the stage's ratio bench with 30 samples at five corners on
its schematic (150 runs of about 36 s, 1.5 hours), the supply bench at nine corners (17
minutes), ota_ac and ota_op at nine corners (22 minutes) and cm_settle at nine (48 minutes).
That is about half an hour on 8 cores. Once the stage is laid out, its ratio runs cost about ten
times as much on the extracted netlist at the measured proxy's rate (278 CPU-s a run), and the
settling, transfer, 256-output transfer and k-trim benches are added, so the estimate of the
whole tier waits for those benches.
