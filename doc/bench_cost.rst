Bench cost
==========

The clean-clone ``.ci/run`` of commit ebdc83b took 1475 s of wall time on 8 cores, with
the project's own tests, the rule check and the two ``signoff run`` calls. The table
gives each run's wall time in seconds, taken from the run folders of that CI run (the
time between the deck being written and its log being closed). Up to eight runs shared
the cores, and for most of that run two more simulations of a bench outside CI were
running too, so a run alone is faster. Each ngspice run uses one thread. The readout core
is simulated from its extracted layout in every bench of the channel.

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
     - 10 at most, 235 in all
     - 15 at most, 351 in all
     - 50 at most, 286 in all
     - 20
   * - noise
     - 1
     - 7
     - 10
     - 7
     - 60
   * - loops
     - 1
     - 200
     - 295
     - 180
     - 60
   * - ota_margin
     - 1
     - 7
     - 9
     - 5
     - 60
   * - linearity (four currents)
     - 1
     - 321
     - 445
     - 330
     - 600
   * - channel
     - 1
     - 303
     - 427
     - 278
     - 900
   * - wake
     - 1
     - 726
     - 1239
     - 649
     - 900
   * - powerup
     - 1
     - 164
     - 172
     - 158
     - none set
   * - channel_change (275 nA, tt only)
     - 1
     - 59
     - not run
     - not run
     - none set
   * - converter (three currents)
     - 3
     - 5 at most
     - 5 at most
     - 5 at most
     - none set
   * - vddd_ok
     - 1
     - 21
     - 17
     - 18
     - none set
   * - switches
     - 1
     - under 1
     - under 1
     - under 1
     - none set

Three benches are over their budget. The loops bench runs 24 AC sweeps from 0.1 Hz to
100 MHz at 20 points a decade after four operating points, and it became about three
times slower with the extracted core, so it now takes 3 to 5 minutes against 1. The wake
bench at ss takes 21 minutes against 15, since it simulates 10 ms of power-down on a 1 us
step and then the converter at the wake recharge, which runs near 2 MHz. The bias bench
took up to 50 s for a sample at ff against 20 s, in the two samples whose operating point
needed ngspice's fallback (``signoff/pending``). The wake bench's time-out was raised to
30 minutes so that it ends with figures. None of these is trimmed yet.
