Channel change over mismatch
============================

When the sequencer moves the readout from one electrode to another, the arriving
electrode leaves the hold regulator and joins the readout regulator. It steps by the
difference of the two regulators' offsets, and its 1.2 uF double layer has to be
recharged by that step before the converter may count. The recharge current is read as
if it were cell current, so the settle time that the sequencer is programmed with must
cover the time for the recharge to fall below 0.1 % of the reading. The nominal sample
steps by tens of microvolts, so the settle time only shows with mismatch samples.

The bench
---------

``benches/channel_change.sp`` starts on WE1 at 100 MOhm, asks the sequencer for WE2 at
100 us, and keeps the settle register at its longest so that the readout's sink stays
enabled through the whole run, as it does through a programmed settle time. WE2 sits at
100, 10 or 2 MOhm (5.5, 55 or 275 nA). The reading is the faradaic current through WE2's
resistor and the recharge is the double layer's own current. The electrode model can also
step WE2's double layer by ``step`` while WE2 floats between its hold switch opening and
its force switch closing, so that the electrode arrives that far above (positive) or
below the readout's level without a mismatch sample. The figure
``change_settle_us`` is the time from the request to the last moment at which the
recharge exceeds 0.1 % of the reading. A run whose recharge is still above that at the
end (12.1 ms) gives no figure, which the tables below show as not settled, with the
ratio at the end.

``make channel-change`` first runs the bias bench on 150 draws of two samples at tt. The
step of each sample is its WE1 bias less its WE2 bias (readout less hold). Over the 300
samples the step has a mean of 0.025 mV and a sigma of 1.207 mV, and the largest steps
are +3.660 mV (sample 1260001, 3.0 sigma) and -3.209 mV (sample 1430002, 2.7 sigma). The
two draws holding them then run the channel change at the three currents, together with
the other sample of each draw and the nominal sample.

Electrode steps of 3.4 mV
-------------------------

With the replica detector, the second output cascode and the 2.7 uA sink (commit
e5fef4c), the bench was run with WE2 arriving 3.4 mV above and below the readout's level,
the 3 sigma step, and with the nominal sample alone. The readout core is extracted, every
other cell is a schematic. The figure is the time from the request at 100 us; "not
settled" gives the recharge at the end of the run against the reading.

.. list-table:: Settle to 0.1 % of reading after a channel change, electrode step
   :header-rows: 1

   * - Current, corner
     - Arriving 3.4 mV high
     - Arriving 3.4 mV low
     - Nominal
   * - 5.5 nA, tt
     - not settled (1.6 % at 6.6 ms)
     - not settled (0.34 %)
     - 3.11 ms
   * - 5.5 nA, ss
     - not settled (0.72 %)
     - 6.32 ms
     - not run
   * - 5.5 nA, ff
     - not settled (4.3 %)
     - not settled (0.32 %)
     - not run
   * - 55 nA, tt
     - not settled (0.46 % at 4.1 ms)
     - 3.95 ms (0.098 % in the run's last 100 us)
     - not run
   * - 275 nA, tt
     - 3.26 ms
     - 2.33 ms
     - 0.78 ms (CI's ``channel_change_settle`` row, commit 5dfe0fb)

The 55 and 275 nA runs end at 4.1 ms, the 5.5 nA runs at 6.6 ms. All ran on 2026-12-25
from the working tree of commit e5fef4c (identical in circuits and benches).

At 5.5 nA the sink now drains an electrode that arrives 3.4 mV high at its 2.7 uA within
about 1.4 ms, where it used to keep its whole reading as recharge after 12 ms. It then
hands back to the pass in a few short bursts until about 3 ms, each ending when the pad,
0.5 mV below its double layer while the sink runs, reaches the readout's level. What is
left after that is the readout loop itself. The nominal sample, whose step is tens of
microvolts, shows it alone: its recharge rings with a period of about 2.3 ms and falls by
about 3.5 times each half period, a mode near 430 Hz with a damping of about 0.37. At
5.5 nA the pass, with the mirror diode in its source, has about 75 nS, and the amplifier,
now 117 to 125 dB at that gate, acts as an integrator, so the loop is of second order
with its crossover below the 700 Hz zero of the 190 Ohm and the double layer. Bringing a
4.5 nA error below 0.1 % of the reading then takes about 6 ms, so neither direction
settles within the plan's 6.5 ms. The plan's first-order estimate, 1.2 uF x (190 Ohm +
1 / (A0 gm)), no longer holds once A0 is this large.

Attempts
~~~~~~~~

1. Replica detector with the old 11 uA sink: the sink ran in bursts, its 190 Ohm drop
   ending each burst 0.5 to 1.3 mV early, and the pad was still 0.5 mV high at 4 ms
   (tt, 4.1 ms run, commit 20f0bc8 with the detector change).
2. Sink cut to 2.7 uA: one drain of 1.4 ms, then bursts until about 3 ms and the loop's
   ringing (tt, 6.6 ms run, same tree with the smaller sink).
3. Detector mirror at L = 1 um, four times faster at the 0.25 nA node: a leaf-level test
   with one electrode settled in 3.7 ms and 4.3 ms at tt, ss and ff, but in the channel
   the recharge is 1.6 % and 0.34 % at 6.6 ms (the table above).

4. Loop margin restored (vcn2 lower, half-width second cascodes, see "Loop margin
   after the second output cascode"): the readout loop at 110 MOhm has
   51.7 deg at tt instead of 41.8, but the 3.4 mV high case still has 2.2 % of its
   reading as recharge at 6.6 ms. The sink drains the step in 1.5 ms, bursts of up to
   0.7 uA follow until about 3.4 ms, and the loop then rings with a period near 3 ms,
   crossing zero at about 4.8 and 5.9 ms (tt, ``signoff sim`` of the channel_change
   bench on 6582e0b, extracted core). That regulator was set back to full-width
   cascodes afterwards, because its operating point failed at ss. With the design as
   it is now (0ed51cd: narrow vcn2 diodes, full-width cascodes, fold clamps, 48.2 deg at
   tt) the same case leaves 1.9 % at 6.6 ms, and the 275 nA case settles in 1.29 ms.

5. Larger input pair and 3 uA tail (52 to 61 deg at 110 MOhm) with the gate capacitor
   that is switched in above 0.13 uA of pass current (see "Readout oscillation after
   wake"): 0.60 % of the reading is left at 6.6 ms, and the 275 nA case settles in
   1.98 ms (tt, ``signoff sim`` of the channel_change bench on the working tree that adds
   them, extracted core). The sink drains the step at its 2.7 uA limit in 1.5 ms. The
   pass then stays cut off for about 3 ms, with the recharge equal to the cell's own
   5.5 nA, while the sink hands back in bursts of up to 87 nA at about 2.6 and 3.35 ms;
   the pass takes over near 4.8 ms, and the recharge is 24 % of the reading at 5.85 ms,
   6.4 % at 6.35 ms and 0.60 % averaged over the last 100 us. A version with a 1.7 pF capacitor switched at 0.25 uA left 0.91 %
   and settled the 275 nA case in 2.56 ms, over the plan's 2.5 ms, because the switch
   closed at that reading's own current.

The row ``channel_change_settle_5n5`` runs the 3.4 mV high case in CI and stands in
``signoff/pending`` with these figures.

Held pads
---------

The bench also reads the two held electrodes, WE1 after it joins the hold bus and WE3
throughout. ``held_layer`` is the largest move of a held double layer from its value
just before the change, and ``held_bias`` the largest bias error of the held pad from
100 ns after WE1's hold switch closes to the end of the run. The hold switches carry
half-size dummies and slowed gate edges. Both runs are ``signoff sim`` of the
channel_change bench at tt on 0ed51cd, extracted core.

.. list-table:: Held pads during a channel change, tt
   :header-rows: 1

   * - Case
     - held_layer WE1
     - held_layer WE3
     - held_bias WE1
     - held_bias WE3
   * - 275 nA, nominal, 4.1 ms
     - 7.6 uV
     - 7.7 uV
     - 0.21 mV
     - 0.21 mV
   * - 5.5 nA, WE2 arriving 3.4 mV high, 6.6 ms
     - 20.6 uV
     - 18.4 uV
     - 2.41 mV
     - 2.41 mV

The two held pads share the hold bus, so their bias figures are equal. In the stepped
case the bus moves by 2.41 mV, ten times as much as in the nominal one. WE1 and WE2 are
both on the force bus for one clock cycle before WE1 leaves, so WE1's pad may take part
of WE2's 3.4 mV step with it to the hold bus; the traces that would show this were not
saved, so this is not confirmed. It stays within the 5 mV of the bias row.

Mismatch draws, before the replica detector
-------------------------------------------


The figures come from the run of ``make channel-change`` on 2026-12-25 between 00:55 and
01:15 UTC on commit dd751fd (regulator loads of 20 um / 5 um, sink driver without its
enable device), whose working tree differed only in documents and ``signoff/pending``.
The readout core is simulated from its extracted layout, every other cell from its
schematic, at tt (3.3 V, 27 C). The earlier run on aa3b15e, with the loads of 20 um /
10 um, drew other samples (the change of devices moved the draws) and is not repeated
here.

.. list-table:: Settle to 0.1 % of reading after a channel change (tt)
   :header-rows: 1

   * - Sample
     - Step
     - 275 nA
     - 55 nA
     - 5.5 nA
   * - 1260001
     - +3.61 to +3.63 mV
     - 2.64 ms
     - 3.19 ms
     - not settled (0.111 % at 12 ms)
   * - 1260002
     - +1.55 to +1.58 mV
     - 2.42 ms
     - 3.00 ms
     - not settled (0.130 %)
   * - 1430001
     - +1.75 to +1.78 mV
     - 2.46 ms
     - 3.06 ms
     - not settled (0.163 %)
   * - nominal
     - -0.01 to -0.04 mV
     - 0.78 ms
     - 2.32 ms
     - not settled (30.4 %)
   * - 1430002
     - -3.24 to -3.26 mV
     - 3.13 ms
     - 6.35 ms
     - not settled (99.4 %)

The step measured in the channel (the WE2 cell voltage after the change less before it)
agrees with the one the bias bench gave for the same sample within 0.06 mV, which shows
that a draw carries the same mismatch in both benches.

What they showed
~~~~~~~~~~~~~~~~

At 275 and 55 nA the readout recharges an electrode that arrives low within 3.2 ms, close
to the plan's estimate (2.5 ms and 3 ms for a 3.4 mV step). An electrode that arrives high
takes up to 6.4 ms at 55 nA, because the pass device cuts off and only the class-B sink
pulls it down.

At 5.5 nA no sample settles within 12 ms, the nominal one included, against the plan's
6.5 ms. An electrode that arrives high keeps a recharge equal to its whole reading at
12 ms, so the sink does not engage at that current and the double layer discharges
through its own cell only. An electrode that arrives low is still recharging at 0.11 to
0.16 % after 12 ms, and the nominal sample at 30 %, which points at a readout loop gain
well below the 90 dB that the plan's settle estimate assumes. Both are open and listed
in ``signoff/pending``. CI runs the nominal sample at 275 nA as a row of our own
(``channel_change_settle``, at most 2.5 ms).

Not run
-------

``make channel-change`` over the 150 mismatch draws was not rerun on the new detector;
the electrode steps above stand for its 3 sigma samples. Runs longer than 6.6 ms at
5.5 nA and the nominal sample at ss and ff were not run. The held pads were run at tt
only, in the two CI cases.
