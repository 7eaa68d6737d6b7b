Real-number model records
=========================

The channel's real-number model (``model/channel_model.sv``) describes the converter by
five parameters. The mirror copies the cell current I into cint as k I + i_leak, the ramp
ends at vth, and each reset holds the converter for td, so a steady current gives

    f = 1 / (cint vth / (k I + i_leak) + td)

The model bench takes the parameters from block benches of the mirror and the converter.
Here we use the model at those parameters for two records that would take far too long
with transistors: the transfer curve over the whole range from 0.55 nA to 5.5 uA, and
the resolution of the sequencer's reciprocal count against gate length and clk. Every
figure in this document comes from the model, not from a transistor simulation.

The run
-------

``make model-records`` runs the model bench at tt into ``build/records/params``, reads
the five parameters that it printed, and then runs the model's frequency bench ``tb/model_tb.sv`` and the resolution bench
``tb/records_tb.sv`` in Icarus through ``scripts/records.tcl``. A missing or unreadable
parameter stops the target. The raw results go to ``build/records/``:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``transfer.dat``
     - One line per point of the transfer curve: cell current (A), frequency (Hz) and
       deviation from the weighted line (% of reading)
   * - ``linearity.dat``
     - The four test currents, in the form that ``scripts/linearity.tcl`` reads
   * - ``resolution.dat``
     - One line per resolution case, with the skipped cases as comment lines
   * - ``readings.dat``
     - Every reading of every resolution case
   * - ``figures.txt``
     - The fits and counts that the script printed
   * - ``commit``
     - ``git describe --always --dirty`` of the tree at the start of the run

The figures below come from the run of ``make model-records`` started on 2026-12-25 at
05:20 UTC on commit b966f40, with a clean working tree. It took 7.5 minutes of wall time
on two cores, 1.9 minutes of it in the model bench.

The model bench simulated the mirror and the converter from their schematics at tt
(3.3 V, 27 C, nominal sample) and printed these parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Taken from
   * - k
     - 1.00057
     - Mirror output against its input at 55 nA, output held at 0.4 V
   * - i_leak
     - 1.09664 pA
     - Mirror output with no input, output held at 0.4 V
   * - cint
     - 6.98448 pF
     - Ramp charge over vth, plus the mirror's output capacitance of 67.96 fF
   * - vth
     - 799.462 mV
     - Ramp voltage at which the comparator trips, at 55 nA
   * - td
     - 57.6667 ns
     - Converter periods at 55 and 550 nA

In the same run the model bench compared the model with the transistor channel (readout
core extracted from its layout) at 55 nA, WE1 at 10 MOhm, and found 9.8499 kHz against
9.83667 kHz, 0.134 % apart. Our transfer run at 10 MOhm gives 9849.858 Hz, 4.3 ppm below
the model bench's own run of the model, which is the rounding of the parameters to the
six digits that the bench prints.

Transfer curve
--------------

The curve has 41 points, ten a decade from 0.55 nA to 5.5 uA, with WE1 on the readout at
rw1 = 0.55 V / I. The current of each point is the model's current through rw1, as the
transistor linearity bench measures it, and it lies below 0.55 V / rw1 by the share of
the 190 Ohm solution resistance and the loop (0.19 % at 5.5 uA). The frequency is taken
over two periods from the second converter edge, as in the transistor benches.

The 1/f^2-weighted line over the whole curve has a slope of 177.639 Hz/nA and an offset
of 1.720 Hz. The deviation is -0.680 % of reading at 0.55 nA, rises to +0.807 % near
28 nA and falls to -4.758 % at 5.5 uA, which is the worst point. The dead time takes a
fraction f td of each period, 5.4 % at 5.5 uA, so the curve bends down at the top and the
line tilts to follow it. Every point from 0.55 nA to 1.74 uA is within 1 % of the line.
A selection of the points:

.. list-table::
   :header-rows: 1

   * - Nominal current
     - Cell current
     - Frequency
     - Deviation
   * - 0.55 nA
     - 0.549997 nA
     - 98.7503 Hz
     - -0.680 %
   * - 1.74 nA
     - 1.73924 nA
     - 311.847 Hz
     - +0.375 %
   * - 5.5 nA
     - 5.49997 nA
     - 985.683 Hz
     - +0.706 %
   * - 27.6 nA
     - 27.5649 nA
     - 4.93817 kHz
     - +0.807 %
   * - 55 nA
     - 54.9987 nA
     - 9.84986 kHz
     - +0.794 %
   * - 550 nA
     - 549.893 nA
     - 97.9792 kHz
     - +0.301 %
   * - 872 nA
     - 871.425 nA
     - 154.758 kHz
     - -0.028 %
   * - 1.1 uA
     - 1.09697 uA
     - 194.364 kHz
     - -0.258 %
   * - 1.74 uA
     - 1.7382 uA
     - 305.974 kHz
     - -0.915 %
   * - 2.19 uA
     - 2.18792 uA
     - 383.388 kHz
     - -1.376 %
   * - 3.47 uA
     - 3.46609 uA
     - 599.616 kHz
     - -2.685 %
   * - 5.5 uA
     - 5.48955 uA
     - 930.872 kHz
     - -4.758 %

Over the four test currents alone the same fit gives a slope of 178.609 Hz/nA, an offset
of 3.551 Hz and a worst deviation of 0.245 % of reading, at 550 nA, against the 1 % of
the linearity row. The transistor linearity bench gives 0.226 % at tt in the clean-clone
CI run of 5dfe0fb (README, Results).

.. list-table::
   :header-rows: 1

   * - Cell current
     - Frequency
     - Deviation
   * - 549.893 nA
     - 97.9792 kHz
     - -0.245 %
   * - 274.973 nA
     - 49.1331 kHz
     - +0.034 %
   * - 54.9987 nA
     - 9.84986 kHz
     - +0.234 %
   * - 5.49997 nA
     - 985.683 Hz
     - -0.022 %

Resolution
----------

The sequencer counts clk cycles over 2^gate_log2 converter periods, from one period
boundary to another as seen through its synchroniser. Each gate starts at the boundary
where the last one ended, so consecutive readings share their end points. A single
reading is quantised to one count, but the sum of N readings is off by one count at most,
and their mean by 1/N count.

The resolution bench runs the sequencer from ``rtl/sequencer.sv`` around the model, with
the sequencer given a time unit of 1 ns / 1 ps as in its own bench. WE1 is on the readout
at 0.55 V / I, and WE2 and WE3 are held. The settle time is 64 clk cycles (settle 1,
settle_unit 0), and the bench sets WE1's double layer to its settled value half a clk
cycle after WE1 joins the readout, so no recharge enters a reading. Every case takes six
consecutive readings, counting a reading whenever the count restarts with valid high. A
reading with overrange or timeout would stop the run, and none had either.

Every bound is a count of clk cycles. A case runs only when one gate takes at most
2000000 clk cycles, and the bench stops it with an error after 1000 cycles plus eight
gates. Icarus simulates the sequencer and the model at about 80000 clk cycles a second,
so the longest case (six gates of 1.67 million cycles) takes about two minutes.
A gate of 2^24 - 1 cycles or more would saturate the count, which the sequencer flags as
overrange, and such a case gives no reading at all. Eight cases were left out:

.. list-table::
   :header-rows: 1

   * - clk
     - Current
     - gate_log2
     - Cycles a gate
     - Reason
   * - 1 MHz
     - 5.5 nA
     - 12, 14
     - 4.16 and 16.6 million
     - Over the budget
   * - 10 MHz
     - 5.5 nA
     - 8, 10
     - 2.60 and 10.4 million
     - Over the budget
   * - 10 MHz
     - 5.5 nA
     - 12, 14
     - 41.6 and 166 million
     - Count saturates
   * - 10 MHz
     - 55 nA
     - 12, 14
     - 4.16 and 16.6 million
     - Over the budget

The tables give the gate time 2^gate_log2 / f, the mean of the six readings, the
quantisation step (one count over the mean reading) and the spread (the sample standard
deviation of the six readings over their mean). Every mean is within 0.14 counts of
clk 2^gate_log2 / f, with f from the transfer bench at the same current.

clk 1 MHz:

.. list-table::
   :header-rows: 1

   * - Current
     - gate_log2
     - Gate (ms)
     - Mean reading
     - Step (ppm)
     - Spread (ppm)
   * - 5.5 nA
     - 0
     - 1.015
     - 1014.50
     - 985.7
     - 540
   * - 5.5 nA
     - 2
     - 4.058
     - 4058.17
     - 246.4
     - 101
   * - 5.5 nA
     - 4
     - 16.23
     - 16232.33
     - 61.61
     - 31.8
   * - 5.5 nA
     - 6
     - 64.93
     - 64929.50
     - 15.40
     - 8.44
   * - 5.5 nA
     - 8
     - 259.7
     - 259718.33
     - 3.850
     - 1.99
   * - 5.5 nA
     - 10
     - 1039
     - 1038873.33
     - 0.9626
     - 0.497
   * - 55 nA
     - 0
     - 0.1015
     - 101.50
     - 9852
     - 5396
   * - 55 nA
     - 2
     - 0.4061
     - 406.17
     - 2462
     - 1005
   * - 55 nA
     - 4
     - 1.624
     - 1624.33
     - 615.6
     - 318
   * - 55 nA
     - 6
     - 6.498
     - 6497.50
     - 153.9
     - 84.3
   * - 55 nA
     - 8
     - 25.99
     - 25990.17
     - 38.48
     - 15.7
   * - 55 nA
     - 10
     - 104.0
     - 103960.83
     - 9.619
     - 3.93
   * - 55 nA
     - 12
     - 415.8
     - 415843.50
     - 2.405
     - 1.32
   * - 55 nA
     - 14
     - 1663
     - 1663374.33
     - 0.6012
     - 0.310
   * - 550 nA
     - 0
     - 0.01021
     - 10.17
     - 98360
     - 40160
   * - 550 nA
     - 2
     - 0.04082
     - 40.83
     - 24490
     - 9998
   * - 550 nA
     - 4
     - 0.1633
     - 163.17
     - 6129
     - 2502
   * - 550 nA
     - 6
     - 0.6532
     - 653.17
     - 1531
     - 625
   * - 550 nA
     - 8
     - 2.613
     - 2612.67
     - 382.8
     - 198
   * - 550 nA
     - 10
     - 10.45
     - 10451.17
     - 95.68
     - 39.1
   * - 550 nA
     - 12
     - 41.80
     - 41804.67
     - 23.92
     - 12.3
   * - 550 nA
     - 14
     - 167.2
     - 167219.17
     - 5.980
     - 2.44

clk 10 MHz:

.. list-table::
   :header-rows: 1

   * - Current
     - gate_log2
     - Gate (ms)
     - Mean reading
     - Step (ppm)
     - Spread (ppm)
   * - 5.5 nA
     - 0
     - 1.015
     - 10145.33
     - 98.57
     - 50.9
   * - 5.5 nA
     - 2
     - 4.058
     - 40581.00
     - 24.64
     - 0
   * - 5.5 nA
     - 4
     - 16.23
     - 162324.00
     - 6.161
     - 0
   * - 5.5 nA
     - 6
     - 64.93
     - 649295.83
     - 1.540
     - 0.629
   * - 55 nA
     - 0
     - 0.1015
     - 1015.33
     - 984.9
     - 509
   * - 55 nA
     - 2
     - 0.4061
     - 4061.00
     - 246.2
     - 0
   * - 55 nA
     - 4
     - 1.624
     - 16244.00
     - 61.56
     - 0
   * - 55 nA
     - 6
     - 6.498
     - 64975.67
     - 15.39
     - 7.95
   * - 55 nA
     - 8
     - 25.99
     - 259902.33
     - 3.848
     - 1.99
   * - 55 nA
     - 10
     - 104.0
     - 1039609.00
     - 0.9619
     - 0
   * - 550 nA
     - 0
     - 0.01021
     - 102.00
     - 9804
     - 0
   * - 550 nA
     - 2
     - 0.04082
     - 408.17
     - 2450
     - 1000
   * - 550 nA
     - 4
     - 0.1633
     - 1633.00
     - 612.4
     - 0
   * - 550 nA
     - 6
     - 0.6532
     - 6532.00
     - 153.1
     - 0
   * - 550 nA
     - 8
     - 2.613
     - 26128.00
     - 38.27
     - 0
   * - 550 nA
     - 10
     - 10.45
     - 104512.00
     - 9.568
     - 0
   * - 550 nA
     - 12
     - 41.80
     - 418048.00
     - 2.392
     - 0
   * - 550 nA
     - 14
     - 167.2
     - 1672191.67
     - 0.5980
     - 0.309

The step is one count in clk times the gate time, so it depends on clk and the gate time
alone and not on the current. A step below 10 ppm needs a gate of at least 100 ms at
1 MHz. The shortest gates that give it are gate_log2 8 at 5.5 nA (260 ms, 3.85 ppm), 10 at
55 nA (104 ms, 9.62 ppm) and 14 at 550 nA (167 ms, 5.98 ppm). At 10 MHz a tenth of the
gate time is enough.

The model has no noise, and both clk and the converter are steady, so each reading takes
one of two neighbouring counts in a mix set by the fractional part of clk 2^gate_log2 / f.
The readings of every case span one count at most, so the spread is at most 0.55 of the
step (three readings of each count). It is zero where the expected count lies so close to
a whole number that six gates do not gather a full count of difference (for example
40580.99 expected cycles at 10 MHz and 5.5 nA with gate_log2 2). These spreads are
therefore the floor that quantisation sets. In the chip, the channel's own noise and clk
jitter add to them.

What was not run
----------------

Only the tt parameters were used. Parameters at ss and ff, mismatch samples, the eight
cases listed above, scan mode, the other two electrodes and readings after a channel
change were not run. The transfer curve was not compared with transistors beyond the
model bench's one point at 55 nA.
