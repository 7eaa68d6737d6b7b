Bench cost
==========

The clean-clone ``.ci/run`` of commit 1c7c104 took 1622 s of wall time on 8 cores, with
the project's own tests, the rule check and the two ``signoff run`` calls. The table
gives each run's wall time in seconds, taken from the run folders of that CI run (the
time between the deck being written and its log being closed). Up to eight runs shared
the cores, and one more wake simulation outside CI ran beside them for most of that
time, so a run alone is faster. Each ngspice run uses one thread. The readout core is
simulated from its extracted layout in every bench of the channel. The CI run of
ebdc83b before it, with the same circuits and benches, took 1475 s and gave the same
figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - tt
     - ss
     - ff
     - Budget a run
   * - bias (op, 30 samples)
     - 30
     - 10 at most, 229 in all
     - 13 at most, 314 in all
     - 36 at most, 230 in all
     - 20
   * - noise
     - 1
     - 8
     - 12
     - 6
     - 60
   * - loops
     - 1
     - 156
     - 236
     - 143
     - 60
   * - ota_margin
     - 1
     - 7
     - 9
     - 6
     - 60
   * - linearity (four currents)
     - 1
     - 272
     - 423
     - 303
     - 600
   * - channel
     - 1
     - 390
     - 590
     - 401
     - 900
   * - wake
     - 1
     - 851
     - 1393
     - 850
     - 900
   * - powerup
     - 1
     - 215
     - 232
     - 220
     - none set
   * - channel_change (275 nA, tt only)
     - 1
     - 82
     - not run
     - not run
     - none set
   * - converter (three currents)
     - 3
     - 8 at most
     - 7 at most
     - 6 at most
     - none set
   * - vddd_ok
     - 1
     - 25
     - 21
     - 21
     - none set
   * - switches
     - 1
     - under 1
     - under 1
     - under 1
     - none set

Three benches are over their budget. The loops bench runs 24 AC sweeps from 0.1 Hz to
100 MHz at 20 points a decade after four operating points, and it became two to three
times slower with the extracted core, so it takes 2.5 to 4 minutes against 1. The wake
bench at ss takes 23 minutes against 15, since it simulates 10 ms of power-down on a 1 us
step and then the converter at the wake recharge, which runs near 2 MHz. The bias bench
took up to 36 s for a sample at ff against 20 s, in the two samples whose operating point
needed ngspice's fallback (``signoff/pending``). The wake bench's time-out is 30 minutes
so that it ends with figures. None of these is trimmed yet.
