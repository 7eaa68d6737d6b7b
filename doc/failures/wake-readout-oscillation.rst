Readout oscillation after wake
==============================

After a wake from 10 ms of power-down the wake bench needs the pads within 1 mV of their
bias within 300 us. In the clean-clone CI run of f4bcbca they settled 300.5 us after wake
at tt, 411.6 us at ss and 173.8 us at ff, where 20f0bc8, before the replica detector and
the second output cascode, gave 157 to 170 us. The wake bench at ss also ran close to its
30 minute limit, and a later CI run of the same design failed.

What the wake run showed
------------------------

A scratch copy of that run's wake deck at tt, stopped at 10.66 ms with more nodes saved,
shows what happens. Up to the converter's start, 147 us after wake, every node is quiet.
Within 10 us the readout regulator's gate then swings 0.53 V peak to peak (1.25 to
1.77 V) at 1.85 MHz. The force bus follows with 76 mV, the pads and the hold bus with 45
to 55 mV, RE with 32 mV and the hold gate with 124 mV. The swing dies away as the
recharge current falls, to 3 mV at 330 us. A second scratch run that kept the sink
enabled stayed quiet, which first pointed at the sink's disable.

The cause
---------

The sink is not the cause. A scratch deck of the channel at tt that selects WE2, steps
its double layer 4.57 mV low (the state after wake) and leaves the sink enabled breaks
into the same 1.85 MHz swing 35 us after the step, once the recharge current has risen to
about 20 uA. The readout loop is unstable at high current.

The loops bench could not show it, because it takes the loops at 1 and 110 MOhm only,
550 and 5 nA, and a DC point at microamps is impossible with the bench's electrodes: the
counter electrode's 100 kOhm faradaic resistance would need CE far below vssa. Scratch
copies of the loops deck with that resistance at 1 kOhm and WE1 at 20 kOhm to 11 MOhm
(tt, extracted core of 4c301be plus the later cells) give the readout loop's margin
against its DC current:

.. list-table::
   :header-rows: 1

   * - WE1 current
     - 5 nA
     - 0.55 uA
     - 3 uA
     - 10 uA
     - 20 uA
   * - phase margin
     - 47 deg
     - 70.6 deg
     - 23.2 deg
     - 0.5 deg
     - unstable

Above a few kHz the control amplifier's loop (crossover near 4 kHz with the regulators
holding their pads) no longer holds the solution node, so the cell side of the readout
loop looks like the control amplifier's output impedance: it rises with frequency, about
25 Ohm at 1 kHz, 230 Ohm at 10 kHz and 4.5 kOhm at 100 kHz, and resonates near 400 kHz.
The regulator is an integrator at those frequencies, so the loop gain is flat from about
40 to 300 kHz, at a level set by the pass device's transconductance. At 550 nA that level
is 5 dB and the loop crosses over just before the resonance; at 10 uA it is 23 dB and the
loop crosses over beyond it. The same decks with a 1 mF capacitor on the solution node
give 84 to 88 deg at every current, which confirms the cause. Before e5fef4c the detector
hung on the gate node; whether its capacitance kept that level low enough then was not
simulated.

A larger gate capacitance alone cannot serve both ends. 1 pF more on the gate makes every
loop from 3 to 20 uA stable (60 to 117 deg) but brings the 5 nA loop down to 13.5 deg,
because its crossover falls below the 700 Hz zero of the 190 Ohm and the double layer.
A MOS capacitor from the gate to the pass's source (20 um x 20 um) changes its value too
little between 5 nA and microamps (22.7 deg at 5 nA).

The fix
-------

The regulator switches a gate capacitor in by its pass device's current. MHD copies the
replica current (a quarter of the pass's) four times against 0.13 uA from MHR, so node hc
falls once the pass carries about 0.13 uA. MCS then ties the well of MCC (20 um x 20 um,
about 1.1 pF, its gate on the regulator's gate) to vdda. Below that current the well
floats, held at vdda in DC only by MCS's off leakage, and MCC adds next to nothing to
the gate. At 5.5 and 55 nA the capacitor is out, from 275 nA on it is in. The same
applies to the hold regulator, whose replica is also a quarter of its pass.

On the extracted core of the working tree (tt, same scratch decks) the readout loop then
has:

.. list-table::
   :header-rows: 1

   * - WE1 current
     - 5 nA
     - 50 nA
     - 125 nA
     - 275 nA
     - 0.55 uA
     - 1 uA
     - 3 uA
     - 10 uA
     - 20 uA
   * - capacitor out
     - 55.6 deg
     - 109.3 deg
     - 92.1 deg
     - 10.9 deg
     - 45.4 deg
     - 29.0 deg
     - 3.7 deg
     - unstable
     - unstable
   * - capacitor in (20 um x 20 um)
     - 
     - 
     - 52.4 deg
     - 73.8 deg
     - 86.7 deg
     - 
     - 138.6 deg
     - 63.8 deg
     - 47.9 deg

These are scratch figures from Tian probes on the first crossover; the threshold sits
between 55 and 275 nA, where either state is stable.

Three versions were tried. A 1.7 pF capacitor switched at 0.25 uA made the 275 nA channel
change ring near 1 kHz and settle in 2555 us against the plan's 2500 us: the well, held at
vdda while the pass ran at 5 nA, takes the gate about 0.2 V up when the switch closes,
and the amplifier slews it back at about 1 uA into the capacitor. The 1.1 pF capacitor
switched at 0.13 uA settles that change in 1730 us and the wake in 164 us at tt. With the
first switch (2 um / 0.5 um) the sink bench's DC sweeps at ss lost their operating point,
because at ss and 0 C the floating well had no path to any rail that Newton could use; the
switch is now 10 um / 0.45 um, whose off leakage gives it one. With it the least phase
margin at ff fell from 72.6 deg (the 1.7 pF version, ``signoff sim`` of loops) to 61.0 deg;
the readout loop at 110 MOhm is the one that moved, and whether the switch's larger
leakage at 70 C is the cause was not isolated.

In the clean-clone CI run of c9b2e48 the bias settles 164.8, 187.8 and 166.5 us after wake
(tt, ss, ff), the least phase margin is 56.3, 63.5 and 61.0 deg, and the wake bench at ss
takes 1457 s instead of 1641 s. The channels' spread about their mean in the channel
bench grew from 0.21 to 0.22 % to 0.42 to 0.80 %, because WE3 (55 nA, read 8.2 ms after a
change from 275 nA, across the switching current) reads up to 0.77 % higher than before.
A scratch copy of that CI run's channel deck at ff with MCS's gate tied to vdda, so that
the capacitor stays out, reads WE3 at 10.897 kHz, against 10.969 kHz with the switch
working and 10.885 kHz in the CI run of f4bcbca; the capacitor's hand-over at that change
therefore leaves most of the excess. How it reaches the reading 8.2 ms later was not
found, and the row (1 %) is met.

The channel's figures after the fix are in the README and the datasheet, each with its
run.
