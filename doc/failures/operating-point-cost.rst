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

Fold clamps
-----------

With the narrow vcn2 diodes (MV1 and MV2 at 2 um) the regulator loop bench's first op took
1511 iterations at tt. Ops at a fixed gshunt in scratch copies of that bench (schematic)
show where the current goes. Each PSP instance has seven internal nodes, its internal gate
among them, so the stepped conductance also draws current out of every gate net. At 1e-7 S
the ten gates on ib add about 2.2 uA to its 1 uA and the tail carries 6.6 uA, while the
twelve gates on bf and the replica's inner nodes take 1.3 uA of the 1.7 uA that MF3 then
delivers and leave each stack 1.9 uA. The tail gains more than the sinks lose, and fa and
fb sit at 2.5 V.

We added a diode-connected 1 um / 1 um NMOS from each folding node to vssa (MKA on fa,
MKB on fb). At the operating point fa and fb sit near 0.37 V, and each clamp leaks
0.24 nA at tt and 27 C and 7.8 nA at ff, 3.6 V and 70 C, against 2.2 uA in each stack
(regulator loop bench, schematic). While the sinks carry less than the tail, the clamps
take the difference and hold fa and fb near 1 V instead of at the tail. The cascodes then
keep some current and the loop closes over a range of gmin rather than in one jump. In
the layout the clamps sit beside MCA and MCB in the ncasc row, which keeps the core at
38816 um2.

Other changes were tried in the same scratch decks and left out:

- A replica fed 2 uA (MF3 8 um wide, replica as wide as the stacks) keeps the sinks above
  the tail but still took 873 iterations, and costs 1.5 uA.
- A 1 um / 1 um NMOS from na to ca with its gate on vcn, a start path past MCA2 while vcn2
  is low, made the channel's op fail at ss, 3.0 V and 0 C, where vcn2 is low enough for
  that path to conduct. The same path past MCB2 onto the gate cost the readout loop
  0.37 degrees of phase margin (schematic readout, 110 MOhm, 12 uF).
- PMOS clamps in their own wells gave about the same counts, and 1 um / 10 um clamps gave
  more.

.. list-table:: Op iterations before and after the clamps, scratch copies of the decks with the schematic readout
   :header-rows: 1

   * - Deck
     - Corner
     - Before
     - After
   * - regulator loop bench, first op (27 C, 3.3 V)
     - tt, ss, ff
     - 1511, 1475, 1225
     - 710, 742, 624
   * - loops bench
     - tt, ss, ff
     - 1519, 1656, 1453
     - 931, 1515, 1232
   * - bias bench, samples 1 to 3
     - tt
     - 1556 to 1678
     - 875 to 1077
   * - bias bench, samples 1 to 3
     - ss
     - 1688 to 2011
     - 1234 to 1571
   * - bias bench, samples 1 to 3
     - ff
     - 1333 to 1480
     - 1086 to 1159

Note that the added devices shift the mismatch draws of every device after them, so a
bias sample is not the same circuit before and after. The path is also sensitive to small
changes. A clamp and start path together failed at ss, as said above, although each alone
converged there.

.. list-table:: ``signoff sim`` and ``signoff run`` on 4c301be with the narrow vcn2 diodes, extracted core, before and after the clamps
   :header-rows: 1

   * - Run
     - Before
     - After
   * - loops at tt, wall time
     - 258 s
     - 153 s
   * - loops at tt, phase_margin_deg (readout, 110 MOhm, 12 uF)
     - 48.37
     - 48.21
   * - loops at ss and ff, wall time
     - not run
     - 280 s and 183 s
   * - loops at ss and ff, phase_margin_deg
     - not run
     - 57.03 and 52.55
   * - bias, three samples at each of tt, ss and ff, wall time
     - 93 s
     - 78 s
   * - bias_error, 3 sigma of three samples (limit 5 mV)
     - -8.23 mV, missed
     - -7.05 mV, missed
   * - sink, readout_gain_5n5_db at tt, ss, ff
     - 111.40, 105.50, 105.75
     - 111.39, 105.49, 105.58
   * - sink, readout_gain_550n_db at tt, ss, ff
     - 127.73, 106.94, 124.91
     - 127.70, 106.94, 124.40
   * - sink, hold_gain_11n_db at tt, ss, ff
     - 93.93, 89.84, 97.08
     - 93.93, 89.84, 96.94
   * - maumuxstat_core, core_sink_turn_on at ff
     - 1.124 uV
     - 1.144 uV

At tt the readout loop at 1 MOhm gained 0.3 degrees, the hold and control-amplifier loops
moved by 0.02 degrees or less, and the core's DRC, LVS and bias rows passed in both runs.
The wall times come from a machine shared with other simulations. The clamps cut the
stepping but do not remove it. The failed steps left in the regulator lie between 1e-7 and
3e-7 S, where vcn2 comes up from below 0.6 V, and the rest lie in the blocks named above,
above 1e-6 S and near 2e-9 S.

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

The wake bench now has the gated clock, on its run to 13.3 ms with the recharge figures.
The recharge needs no clock, because the converter has stopped and the sequencer stays
in its measure state with WE1 selected, where no output moves. The step is therefore
capped at 10 us from the end of the clocked window to the end of the run. The breakpoints
differ from the copy above. They lie half a cycle from the rising clock edges, and after
wake they run to 400 us, past the bias settle. On the whole microsecond a breakpoint came
1 ns before each rising edge and let the shim advance Icarus to that tick first, so the
edge was acted on only at the next tick and the sequencer's outputs reached the channel
up to a cycle late. In a scratch run at tt with the channel's logic inputs saved, that
grid opened park at 10.325 ms where the free clock opens it at 10.324 ms, started the
converter 1.5 us later and raised valid 2 us later, which is the 2 us that
count_start_us moved. With the half-cycle grid the same run gives the same edges in the
same order as the free clock, each within 0.8 us of it, and the same count_start_us.
Note that pd_req changes within a nanosecond of a rising clock edge at 300 us and at
10.305 ms, so the shim decides which of the two edges the sequencer acts on, in either
bench.

.. list-table:: ``signoff sim`` of the wake bench, extracted core, commit 4c301be with MV1 and MV2 at 2 um
   :header-rows: 1

   * - Run
     - Wall time
     - Time points
     - bias_settle_us
     - count_start_us
     - active_current_ua
     - pd_current_na
     - recharge_1pct_us
     - recharge_01pct_us
   * - tt, free clock and 1 us step
     - 1194 s
     - 54,764
     - 296.98
     - 153.01
     - 41.91
     - 2.83
     - 1449.8
     - 2378.8
   * - tt, gated clock
     - 788 s
     - 34,800
     - 298.46
     - 153.01
     - 41.91
     - 2.83
     - 1447.8
     - 2378.4
   * - ss, gated clock
     - 1628 s
     - 44,186
     - 411.08
     - 153.01
     - 41.72
     - 0.131
     - 1393.6
     - 2584.1
   * - ff, gated clock
     - 538 s
     - 28,980
     - 179.77
     - 153.01
     - 42.00
     - 18.30
     - 1433.9
     - 2318.9

The free-clock run had the channel's logic inputs saved as well, which does not change
the solution. The wall times come from a machine with other simulations beside them, at
a load average between 1.5 and 9.5. The scratch run with breakpoints on the whole
microsecond took 713 s and 30,754 time points at tt.

Once the converter starts, every pad's bias rings at 1.7 to 1.9 MHz, about 20 mV at tt
and 40 mV at ss. The ring falls below 1 mV only 298 us after wake at tt and 411 us at
ss, which sets bias_settle_us and misses the wake_bias row at ss. At ff it has died by
180 us. Between the converter's stop and 400 us after wake the run takes 8,634 time
points at tt and 18,338 at ss, against 2,121 at ff, so at ss the ring costs more than
the converter. The free-clock run at tt rings in the same way, and the gated clock does
not cause it. The ss run, at 27 minutes, stays close to the 30 minute time-out while the
ring lasts.
