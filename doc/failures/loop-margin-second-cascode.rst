Loop margin after the second output cascode
===========================================

The second NMOS output cascode (see the note on the regulator's gain at its gate level)
raised the amplifier's gain at the 5.5 nA gate from 81, 90 and 71 dB to 124, 126 and
119 dB (tt, ss, ff). In the clean-clone CI run of 6299e1c the loops bench then gave a
least phase margin of 39.8 to 43.9 deg against the 50 deg of the phase_margin row, where
the commit before it gave 72 to 75 deg. At ff the readout loop has 39.8 deg and the hold
loop 40.3 deg at 110 MOhm, while at 1 MOhm they keep 67.6 and 111.7 deg and the control
amplifier's loop 72.1 deg.

The cause is the amplifier's output pole. With its output resistance near 1e11 Ohm the
amplifier is an integrator at every frequency the loop uses. At 5 nA the pass, with the
mirror diode in its source, has only about 75 nS, so the loop crosses over below the
700 Hz zero of the 190 Ohm and the 1.2 uF double layer, and two integrators leave little
phase. Before the change the output resistance was some hundred times lower, the
amplifier's pole sat near the crossover, and the loop was closer to first order. The
channel-change runs show the same loop as a mode near 430 Hz with a damping of about
0.37 (doc/channel_change.rst).

Not fixed yet. The sink's turn-on needs the gain only to about 82 dB (the gate moves
about 120 mV between the pass at 5.5 nA and at 1 nA, and the row allows 10 uV), so a
second cascode biased lower, or one that acts only near the top of the swing, should
give back the margin and keep the turn-on row. Neither was simulated.

The same CI run put the bias row's worst 3 sigma at -4.68 mV at ff, against -4.41 mV
before the change, so the margin to 5 mV shrank from 0.59 to 0.32 mV. The cause was not
looked into; the new cascodes, the detector's removal from the gate and the reference
stack all change the regulator's mismatch.

One scratch data point, not committed: with the two vcn2 diodes MV1 and MV2 cut from
20 um to 2 um wide, so that vcn2 sits lower and the second cascode does less, the loops
bench at ff with every cell from its schematic (``signoff sim ... loops --schematic``)
gave the readout loop at 110 MOhm 70.1 deg and the hold loop 53.0 deg, against 54.0 and
40.3 deg for the design as committed in the same kind of run. The amplifier's gain at the
5.5 nA gate fell from 118.7 to 105.7 dB and at the hold gate from 108.7 to 97.1 dB, and
the sink turn-on moved from 0.25 to 1.13 uV (readout) and from 2.5 to 3.9 uV (hold). In
both schematic runs the readout loop at 1 MOhm had only 42.4 to 42.9 deg, where the
extracted core gives 67.6 deg, so that case needs the drawn core to judge.
