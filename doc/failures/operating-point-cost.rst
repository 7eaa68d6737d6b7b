Slow operating point and wake bench
===================================

The loops bench took 208 to 374 s a corner against 60 s, a sample of the bias bench up to
24 s, and the wake bench 1487 s at ss against 900 s (clean-clone CI run of 5dfe0fb,
extracted readout core). The loops and bias benches spend nearly all of it in the
operating point, which ngspice solves again from zero before each of the loops bench's 24
AC sweeps.

Operating point
---------------

Every operating point of the channel takes about 1240 Newton iterations. The plain Newton
attempt runs into NaN within its first iterations, and dynamic gmin stepping then needs
43 steps. Unless named otherwise, what follows was run on scratch copies of the bias deck
(sample 1 at tt, extracted readout core, commit 20f0bc8), none of them committed.

- With ngspice's debug output the first three steps take gmin from 1e-3 to 1e-5 S. Seven
  steps follow between 1e-5 and 1e-6 S, and 18 between 4.2e-8 and 2.5e-8 S, where steps
  fail and the step factor shrinks to a few percent.
- An op at a fixed gshunt, run from zero for each of 47 values from 1e-3 to 1e-12 S,
  traces the path that gmin stepping follows. Between 3.9e-8 and 3.5e-8 S the hold
  regulator's folding nodes fa and fb fall from 2.0 V to 0.45 V and the hold bus rises
  from 0.79 V to 1.35 V. An op down to 3.9e-8 S takes 441 iterations, one down to 3.5e-8 S
  takes 1213. Between 4.1e-8 and 1.8e-8 S the readout regulator's gate falls
  from 2.9 V to 1.9 V and the force bus rises from 0.63 V to 1.33 V.
- The first op of each block bench on its own: the regulator loop bench (regulator, readout
  pass, mirror and one electrode, schematic) takes 43 steps and 1105 iterations at tt and
  48 steps and 1203 iterations at ss, as many as the whole channel. The bias, control
  amplifier, converter and down-shifter benches take 11 to 17 steps and 155 to 379
  iterations. The detector, comparator, up-shifter, mirror and switch benches converge
  without stepping.
- Ideal sources in place of the supply detector, the detector and the ten shifters, the
  converter, the control amplifier or the bias cell left the channel at 1227 to 1713
  iterations. Pull-ups of 1 GOhm on the converter's latch nodes q_s2 and rstb_s, which
  sit between two off devices in this state and have not settled even at 1e-12 S, gave
  1125.
- In the regulator loop bench at a gshunt of 1e-7 S the regulator's tail carries 5.1 uA
  and each folding stack 0.9 uA, against 2.0 uA and 2.2 uA at the operating point, and
  both cascodes carry nothing.
- Nodesets at the final voltages of the amplifier's seven nodes (fa, fb, tail, na, pa, pb
  and gate) let the regulator loop bench converge in 56 iterations without gmin stepping.
  No single node and no pair of them is enough.

Cause
-----

Gmin stepping hangs the stepped conductance on every node, the PSP devices' internal nodes
included. The regulator's folding stacks take their gate voltage from a replica stack of
four 2.5 um / 10 um devices fed 0.5 uA, and that stack loses its current to the diagonal
long before the PMOS tail loses its own. While the sinks carry less than the tail, both
folding nodes sit at the tail, both cascodes are off and the gate is held by neither
branch. The loop is open and its output lies far below vwe. When the sinks overtake the
tail, near 5e-8 S, the loop closes within a few percent of gmin while the gate moves by
about a volt, and dynamic gmin stepping crosses that only in steps of a few percent. The
hold regulator closes first and the readout regulator just after it. The cost lies in the
regulator, not in a node that the bench leaves undriven.

Scratch changes of the regulator move the closing to a larger gmin and shorten the
stepping, but none of them removes it (regulator loop bench at tt, schematic):

.. list-table::
   :header-rows: 1

   * - Regulator
     - Gmin steps
     - Iterations
   * - as drawn
     - 43
     - 1105
   * - tail device (MT) 4 um / 4 um
     - 30
     - 738
   * - tail 2 um / 4 um
     - 17
     - 390
   * - replica feed (MF3) 4 um / 4 um
     - 34
     - 841
   * - single 80 um / 8 um folding devices, as before the stacks
     - 30
     - 747

With the 2 um / 4 um tail in both regulators the channel still took 873 iterations. The
rest lies where the supply detector's output rises and the shifters leave their safe
state, near 5e-6 S, and near 4e-9 S. None of these changes was committed, so the loops and
bias benches keep their cost: 233 s for the loops bench at tt, and 10 to 19 s a bias
sample over tt, ss and ff (``signoff sim`` with three samples, commit 20f0bc8, extracted
core, same figures as before).

Wake bench
----------

The wake bench at ss took 1313 s here (``signoff sim`` at ss on commit 20f0bc8, extracted
core), with 45,756 time points. The converter's periods are what cost. Each one takes
about 500 points, nearly all of them inside two windows of a few nanoseconds at the trip
and at the end of the reset pulse, where the logic edges are resolved in steps of 1 to
10 ps. Adding 20 fF to the fastest of those nodes (fout, rst, rstn, qn) in the converter
bench did not change the count. After the wake the double layers recharge at about 13 uA,
the converter runs near 2.7 MHz, and the 16 us between its start and its stop 165 us after
wake took 22,482 points. The 14 periods before the power-down took 8,626. The 10 ms of
power-down and the 2 ms after the converter stops took 12,200 points more at the 1 us step
cap, with nothing moving.

The step cap is there because the Icarus shim cannot go back by more than one 1 us tick
once ngspice rejects a step, so it is needed only where the sequencer receives clock
edges. A copy of the bench, not committed, stops the converter 156 us after wake, clocks
the sequencer only up to 312.75 us and from 10.29475 ms to 10.47075 ms through an AND
gate, and caps the step at 10 us, with breakpoints every 1 us up to 316 us and from 10.294 ms to 10.534 ms. A
scratch run at tt with the gate and the 10 us cap but without the breakpoints met time
reversals 143 us after wake and gave no figures.

.. list-table:: ``signoff sim`` of the wake bench, extracted core, commit 20f0bc8 with the change
   :header-rows: 1

   * - Corner
     - Wall time
     - Time points
     - bias_settle_us
     - count_start_us
     - active_current_ua
     - pd_current_na
   * - tt
     - 734 s
     - 23,646
     - 157.03
     - 155.01
     - 40.95
     - 2.83
   * - ss
     - 924 s
     - 23,085
     - 166.53
     - 155.01
     - 40.77
     - 0.125
   * - ff
     - 651 s
     - 24,051
     - 157.11
     - 155.01
     - 41.04
     - 18.25

The wall times come from a machine that had two to eight other simulations running beside
them. Before the change the CI run of 5dfe0fb gave 160, 170 and 159 us of bias settle and
153, 154 and 153 us to the first count at tt, ss and ff. Stopping the converter earlier
alone changes no figure: a scratch run at ss with only that change gave 170.12 and
154.01 us, in 33,329 time points. The breakpoints do. The sequencer's
outputs reach the channel only when ngspice next calls the shim, so each of them lands
within about a microsecond of its clock edge, depending on where the analog time points
fall. On the 1 us grid the converter starts 1.1 us later after wake at ss (150.0 against
148.9 us) and valid rises 1 us later. Breakpoints at a quarter, half or three quarters of
a cycle moved valid by a further 0.6 to 0.9 us in a scratch deck with a short power-down.
The bias settle is read where the held pads' error, creeping at about 6 uV/us, crosses
1 mV, so a microsecond's shift of the converter's activity after wake moves it by a few
microseconds.

Neither fix is in the product yet. The regulator's start is to be mended in the
regulator itself, and the wake bench's gated clock moves bias_settle_us and
count_start_us by 1 to 4 us, which the next CI run must show before it replaces the
bench.
