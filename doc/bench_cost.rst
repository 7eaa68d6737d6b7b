Bench cost
==========

The clean-clone ``.ci/run`` of commit 0f0ef88 took 681 s of wall time on 8 cores, with
the project's own tests and the two ``signoff run`` calls. The table gives each run's wall
time in seconds, taken from the run folders of that CI run (the time between the deck
being written and its log being closed). Eight runs shared the cores at most times, so a
run alone is faster. Each ngspice run uses one thread.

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
     - 5 at most, 124 in all
     - 8 at most, 192 in all
     - 4 at most, 106 in all
     - 20
   * - noise
     - 1
     - 3
     - 5
     - 3
     - 60
   * - loops
     - 1
     - 63
     - 133
     - 52
     - 60
   * - ota_margin
     - 1
     - 4
     - 6
     - 3
     - 60
   * - linearity (four currents)
     - 1
     - 134
     - 220
     - 147
     - 600
   * - channel
     - 1
     - 185
     - 283
     - 192
     - 900
   * - wake
     - 1
     - 422
     - 624
     - 415
     - 900
   * - powerup
     - 1
     - 114
     - 120
     - 110
     - none set
   * - converter (three currents)
     - 3
     - 5 at most
     - 5 at most
     - 5 at most
     - none set
   * - vddd_ok
     - 1
     - 17
     - 18
     - 14
     - none set
   * - switches
     - 1
     - under 1
     - under 1
     - under 1
     - none set

The loops bench is over its minute at tt and ss. It runs 24 AC sweeps from 0.1 Hz to
100 MHz at 20 points a decade after four operating points, and we have not trimmed it
yet. The wake bench is the longest, since it simulates 10 ms of power-down on a 1 us
step before the wake.
