Readout oscillation after wake
==============================

After a wake from 10 ms of power-down the wake bench needs the pads within 1 mV of their
bias within 300 us. In the clean-clone CI run of f4bcbca they settle 300.5 us after wake
at tt, 411.6 us at ss and 173.8 us at ff, where 20f0bc8, before the replica detector and
the second output cascode, gave 157 to 170 us.

A scratch copy of that run's wake deck at tt, stopped at 10.66 ms with more nodes saved,
shows what happens. Up to the converter's start, 147 us after wake, every node is quiet.
Within 10 us the readout regulator's gate then swings 0.53 V peak to peak (1.25 to
1.77 V) at 1.85 MHz, a period of 0.54 us. The force bus follows with 76 mV, the pads and
the hold bus with 45 to 55 mV, RE with 32 mV and the hold gate with 124 mV. The swing
keeps on after the converter stops at 156 us and dies away as the recharge current
falls, to 97 mV at the gate 290 us after wake and 3 mV at 330 us. It grows from a kick,
so the readout loop is unstable in the state that the recharge and the converter's start
leave it in, not merely underdamped. In the bench two sequencer outputs change at that
instant, 147.8 us after wake: run rises and starts the converter, and sink falls and
disables the readout's sink. A second scratch run of the same deck, in which the channel's
sink input stays high from 10.4 ms on while the converter starts as before, stays quiet:
the pads move by 0.23 mV at most 160 us after wake and by nothing measurable at 200 us.
Disabling the sink at the recharge current is therefore what starts the oscillation, and
the pass alone then holds it.

The small-signal loop does not show it. The loops bench deck at ss with every electrode
at 42 kOhm, so that the readout carries the wake's 13 uA, gives the readout loop 86 deg
at a 355 kHz crossover, with either the 20 um or the 2 um vcn2 diodes. The same wake run
with the 20 um diodes settles at 361.6 us at ss, and without the hold switches' dummies
at 412.5 us, so neither of those changes causes it. What is left from e5fef4c is the
replica detector, the sink's new control and the second cascodes. Two ways out were not
tried: keeping the sink enabled while the converter counts, which needs the sequencer and
its model changed, and finding why the loop without the sink holds a large-signal cycle
that the small-signal margin does not show. The wake_bias row stands in
``signoff/pending``.

The oscillation also costs time. At ss the wake bench spends about 18,000 time points
between the converter's stop and 400 us after wake, and the run takes close to its
30 minute limit.
