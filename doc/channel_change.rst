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
resistor and the recharge is the double layer's own current. The figure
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

The run
-------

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

What it shows
-------------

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

The channel change at ss and ff, other mismatch samples, and runs longer than 12.1 ms.
