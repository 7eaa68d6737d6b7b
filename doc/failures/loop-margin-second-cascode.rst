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
0.37 (see "Channel change over mismatch").

The same CI run put the bias row's worst 3 sigma at -4.68 mV at ff, against -4.41 mV
before the change, so the margin to 5 mV shrank from 0.59 to 0.32 mV. The cause was not
looked into; the new cascodes, the detector's removal from the gate and the reference
stack all change the regulator's mismatch.

Attempts
--------

The sink's turn-on needs the gain only to about 82 dB (the gate moves about 120 mV
between the pass at 5.5 nA and at 1 nA, and the row allows 10 uV), so the second cascode
can do less. We tried to lower its gate vcn2, which hangs from two PMOS diodes below
vdda, and to take capacitance off the gate node. Each version ran the loops bench on the
drawn core (``signoff sim signoff/maumuxstat.toml loops``, working trees of 4c301be and
6582e0b) and the bias bench at ff over its 30 samples. The gains are from the sink bench
(leaf schematics).

.. list-table::
   :header-rows: 1

   * - Version
     - Least phase margin, tt / ss / ff
     - bias_error at ff, 3 sigma
     - Gain at 5.5 nA, tt / ss / ff
     - Gain at the hold gate, tt / ss / ff
   * - 20 um diodes, as in 6299e1c (CI run)
     - 41.8 / 43.9 / 39.8 deg
     - -4.68 mV
     - 124.5 / 126.4 / 118.7 dB
     - 110.8 / 106.6 / 108.7 dB
   * - 2 um diodes
     - 48.4 / 57.2 / 52.6 deg
     - -4.92 mV
     - 111.4 / 105.5 / 105.8 dB
     - 93.9 / 89.8 / 97.1 dB
   * - 2 um diodes, half-width second cascodes and p cascodes
     - 54.1 / 58.7 / 56.6 deg
     - -5.25 mV
     - 109.8 / 97.9 / 104.2 dB
     - 93.0 / 87.7 / 96.0 dB
   * - 3 um diodes, half-width second cascodes and p cascodes
     - not run / not run / 50.6 deg
     - not run
     - 113.6 / 112.4 / 108.0 dB
     - 96.6 / 93.0 / 99.3 dB
   * - 2 um diodes, half-width second cascodes (6582e0b)
     - 51.7 / no value / 55.0 deg
     - -4.60 mV
     - 110.6 / 98.0 / 104.9 dB
     - 93.2 / 87.8 / 96.3 dB
   * - vcn2 from one long NMOS diode fed 0.25 uA (0.5 um / 20 um and 1 um / 10 um)
     - not run
     - not run
     - 83.0 / 95.9 / 64.6 dB and 66.7 / 68.8 / 58.0 dB
     - 73.0 / 86.9 / 61.2 dB and 62.9 / 67.6 / 55.8 dB

The half-width versions meet 50 deg, but they fail elsewhere. With the p cascodes halved
too, the bias row misses at ff. With only the second cascodes halved (commit 6582e0b),
the channel's operating point fails at ss, 3.0 V and 0 C, with the electrodes at
110 MOhm. Dynamic gmin stepping, true gmin stepping and source stepping all fail there,
and the transient op stops with "timestep too small". An op at a fixed gshunt of 1e-12 S
converges, and from its node voltages as nodesets the op converges at gshunt 0 in 36
iterations, so a solution exists and the path to it is what fails. At that solution vcn2
sits only 73 mV above vcn, so the first n cascodes work with 44 mV across them. A vcn2
fed twice the current through diodes twice as wide failed the same way. The NMOS-referred
vcn2 keeps the first cascodes out of triode but leaves the second one the whole drop near
the top of the swing, and the gain falls to 58 to 96 dB.

With the 2 um diodes and full-width cascodes, plus the fold clamps of the
operating-point note, the loops bench gave 48.2 / 57.0 / 52.6 deg in the clean-clone CI
run of f4bcbca, and the hold amplifier 89.8 dB at ss. With the clamps the bias row gave
-4.38 mV at 3 sigma at ff, but the clamps shift the mismatch draws of every device after
them, so these are not the same 30 circuits as before.

Resolution
----------

The margin at 5 nA is set by how far above the double layer's 700 Hz zero the loop
crosses over, so the amplifier's transconductance was raised instead of its output
stage being cut. The input pair is four times larger (160 um / 5 um in 16 fingers, in
four rows of the common-centroid array), which moves it deeper into weak inversion, and
the tail carries 3 uA instead of 2 uA, with the folding stacks widened to 12.5 um so that
the cascodes keep their 1 uA. Scratch copies of the loops deck on the drawn core (tt,
110 MOhm) gave 47.0 deg for the design above, 52.4 deg with the larger pair alone and
55.3 deg with both. The larger pair alone cost the loop at 1 MOhm its margin (69.9 to
51.6 deg): that loop's gain is flat near 0 dB up to a resonance near 400 kHz, which the
note "Readout oscillation after wake" explains, and the switched gate capacitor described
there now holds it (77 to 87 deg in the same scratch decks).

Shorter second cascodes (10 um / 1 um, the same W/L) gave 53.6 deg in a scratch deck but
2 dB less gain, and were not taken.

With these changes, ``signoff sim`` on the working tree gave a least phase margin of
55.8 deg at tt, 64.7 deg at ss and 72.6 deg at ff (the first version of the switched
capacitor, 1.7 pF); the hold amplifier 99.0 / 94.7 / 101.9 dB at tt / ss / ff; and the
bias row -3.35 mV at 3 sigma at ff (30 samples). The bias margin grew because the pair's
area went up four times. In the clean-clone CI run of c9b2e48, with the final 1.1 pF
capacitor and switch, the least phase margin is 56.3, 63.5 and 61.0 deg (tt, ss, ff), the
hold amplifier 94.7 to 101.9 dB (worst at ss), the readout amplifier 109.0 to 116.4 dB
at 5.5 nA, and the bias row -3.35 mV at 3 sigma at ff.

Halving the p cascodes widened the hold regulator's offset spread at ff from 1.05 to
1.36 mV over the same 30 draws, and we did not look into why. The readout regulator's
spread at ff grew from 1.01 to 1.15 mV with the 2 um diodes in every version, and we did
not find the device that carries it.
