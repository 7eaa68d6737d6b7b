Bench cost
==========

The clean-clone ``.ci/run`` of commit cd31fa3 took 1127 s of wall time on 8 cores, with
the project's own tests, the rule check and the two ``signoff run`` calls, and nothing
else ran on the machine. The table gives each run's wall time in seconds, taken from the
run folders of that CI run (the time between the deck being written and its log being
closed). Up to eight runs shared the cores, so a run alone is faster. Each ngspice run
uses one thread. The readout core is simulated from its extracted layout in every bench
of the channel. The earlier CI run of 1c7c104 took 1622 s with one more wake simulation running beside
it. Since then no bias run at ff goes through ngspice's transient fallback (failure note
on the bias operating point at ff), and the wake bench at ss no longer simulates
hundreds of microseconds of ringing after wake (failure note on the wake ringing at ss).
The causes of the other changes in run time were not measured.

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
     - 8.5 at most, 162 in all
     - 10.0 at most, 249 in all
     - 6.0 at most, 139 in all
     - 20
   * - noise
     - 1
     - 6
     - 10
     - 5
     - 60
   * - loops
     - 1
     - 131
     - 201
     - 104
     - 60
   * - ota_margin
     - 1
     - 7
     - 12
     - 5
     - 60
   * - linearity (four currents)
     - 1
     - 206
     - 341
     - 227
     - 600
   * - channel
     - 1
     - 261
     - 434
     - 278
     - 900
   * - wake
     - 1
     - 571
     - 934
     - 593
     - 900
   * - powerup
     - 1
     - 161
     - 167
     - 153
     - none set
   * - channel_change (275 nA, tt only)
     - 1
     - 49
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
     - 17
     - 19
     - 19
     - none set
   * - switches
     - 1
     - under 1
     - under 1
     - under 1
     - none set

Two benches are over their budget.

- The loops bench takes 1.7 to 3.4 minutes against 1. It runs 24 AC sweeps from 0.1 Hz
  to 100 MHz at 20 points a decade, and ngspice solves the operating point again before
  each sweep. Each of those operating points takes about 1300 Newton iterations of gmin
  stepping for the channel with its extracted core (about 4 s at tt, measured with
  ``rusage`` on a copy of the deck), while the sweep itself costs well under a second.
  Neither a fixed set of options nor the circuit was changed for it yet.
- The wake bench at ss takes 15.6 minutes against 15. It simulates 10 ms of power-down on
  a 1 us step and then the converter at the wake recharge. Its time-out is 30 minutes so
  that it ends with figures.

Neither is trimmed yet.
