Bench cost
==========

Latest run
----------

The clean-clone ``.ci/run`` of c9b2e48 took 2442 s of wall time on 8 cores, with nothing
else running on the machine: the spec group 1919 s and the faults group 495 s. That is
over the 30 minutes that CI should take. The wake bench at ss no longer rings (failure
note "Readout oscillation after wake") and took 1457 s, against 1641 and 1729 s in the
CI runs of f4bcbca and 2a88bb3. The spec group is longer than the wake bench because the
channel change at 5.5 nA (564 s) started only after the other benches had filled the
cores. Wall seconds of each run, from that run's folders (up to eight runs sharing the
cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - wake
     - 846
     - 1457
     - 876
   * - channel
     - 686
     - 893
     - 773
   * - linearity
     - 515
     - 742
     - 455
   * - powerup
     - 420
     - 312
     - 320
   * - loops
     - 188
     - 389
     - 289
   * - model
     - 181
     - 280
     - 132
   * - bias (30 samples)
     - 13 at most, 290 in all
     - 19 at most, 407 in all
     - 14 at most, 273 in all
   * - vddd_ok
     - 27
     - 33
     - 29
   * - noise
     - 7
     - 20
     - 11
   * - sink
     - 17
     - 13
     - 18
   * - ota_margin
     - 11
     - 15
     - 12
   * - converter (a run)
     - 5 to 12
     - 4 to 7
     - 4 to 7
   * - switches
     - 2
     - 1
     - 1

channel_change took 175 s for the 275 nA case and 564 s for the 5.5 nA case, the
sequencer bench 385 s and the flow 359 s. The faults took 494 s (hold_reference, the 90
bias samples again), 295 s (hold_early) and 170 s (threshold_vwe). The loops bench is
still over its 60 s budget and the wake bench at ss over 900 s.

Earlier runs
------------

The clean-clone ``.ci/run`` of commit 5dfe0fb took 2143 s of wall time on 8 cores, with
the project's own tests, the rule check and the two ``signoff run`` calls, and nothing
else ran on the machine. Its spec group took 1646 s, set by the wake bench at ss, and its
faults group 464 s, set by the hold-reference fault, which reruns the 90 bias samples on
the two cores that signoff gives each of the three faults. The table gives each run's
wall time in seconds, taken from the run folders of that CI run (the time between the
deck or command being written and its log being closed). Up to eight runs shared the
cores, so a run alone is faster. Each ngspice run, the sequencer's vvp runs and the flow
use one thread each. The readout core is simulated from its extracted layout in every
bench of the channel.

The machine of this run is slower than the one of the earlier runs. Benches that did not
change since the clean-clone run of cd31fa3 (1127 s in all) took 1.6 to 2.8 times as
long here: vddd_ok 48 / 36 / 37 s against 17 / 19 / 19 s, linearity 368 / 757 / 431 s
against 206 / 341 / 227 s, channel 482 / 756 / 476 s against 261 / 434 / 278 s and
wake 1155 / 1487 / 1013 s against 571 / 934 / 593 s. A first clean-clone run on this
machine, of commit 8aee6a4, took 2428 s, with the flow on two cores and the sequencer's
cases as three processes at once beside signoff's eight runs; 5dfe0fb runs them on one
core each. We did not run the CI on the machine of the earlier runs, so its wall time
there is an estimate: at the ratios above, about 20 to 22 minutes.

The clean-clone ``.ci/run`` of 6299e1c took 3301 s and failed. It shared the machine with
two to six other ngspice runs of the same session, so its times are not comparable with
the table: the wake bench timed out after 30 minutes at every corner, the channel bench at
tt and ss after 20, and linearity at ss after 15. Its spec group took 2628 s and its
faults group 635 s. Outside CI, the channel change at 5.5 nA with a 3.4 mV step (the new
row ``channel_change_settle_5n5``, 6.6 ms) took about 6 minutes.

Since that run the wake bench clocks its sequencer only while it has work and takes
10 us steps through the power-down and the recharge, and the regulator has fold clamps
that shorten its operating point (failure note "Slow operating point and wake bench").
In ``signoff sim`` runs on a shared machine the wake bench took 788, 1628 and 538 s at
tt, ss and ff (4c301be with the narrow vcn2 diodes), and the loops bench 153, 280 and
183 s. The table below is still that of 5dfe0fb.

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
     - 14 at most, 346 in all
     - 24 at most, 484 in all
     - 13 at most, 295 in all
     - 20
   * - noise
     - 1
     - 14
     - 16
     - 10
     - 60
   * - loops
     - 1
     - 257
     - 374
     - 208
     - 60
   * - ota_margin
     - 1
     - 10
     - 20
     - 12
     - 60
   * - linearity (four currents)
     - 1
     - 368
     - 757
     - 431
     - 600
   * - channel
     - 1
     - 482
     - 756
     - 476
     - 900
   * - wake
     - 1
     - 1155
     - 1487
     - 1013
     - 900
   * - model (block benches, channel at 55 nA, model)
     - 1
     - 115
     - 183
     - 138
     - none set
   * - powerup
     - 1
     - 262
     - 308
     - 272
     - none set
   * - channel_change (275 nA, tt only)
     - 1
     - 115
     - not run
     - not run
     - none set
   * - converter (three currents)
     - 3
     - 8 at most
     - 7 at most
     - 8 at most
     - none set
   * - vddd_ok
     - 1
     - 48
     - 36
     - 37
     - none set
   * - switches
     - 1
     - under 2
     - under 2
     - under 2
     - none set
   * - sequencer (Icarus, no corner)
     - 1
     - 406
     -
     -
     - none set
   * - flow (OpenROAD, one core, no corner)
     - 1
     - 362
     -
     -
     - none set

Three benches are over their budget.

- The loops bench takes 3.5 to 6.2 minutes against 1. It runs 24 AC sweeps from 0.1 Hz
  to 100 MHz at 20 points a decade, and ngspice solves the operating point again before
  each sweep. Each of those operating points takes about 1300 Newton iterations of gmin
  stepping for the channel with its extracted core. A scratch copy of a bias deck with a
  1 TOhm shunt on every node of every cell still needed 1266 iterations (a scratch run, not committed), so no floating
  node is the cause. Not trimmed yet.
- The wake bench takes 17 to 25 minutes against 15. It simulates 10 ms of power-down on
  a 1 us step and then the converter at the wake recharge. Its time-out is 30 minutes.
  Not trimmed yet.
- The linearity bench takes 12.6 minutes at ss against 10.
