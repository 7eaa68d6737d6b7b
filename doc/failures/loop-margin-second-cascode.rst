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

The same CI run put the bias row's worst 3 sigma at -4.68 mV at ff, against -4.41 mV
before the change, so the margin to 5 mV shrank from 0.59 to 0.32 mV. The cause was not
looked into; the new cascodes, the detector's removal from the gate and the reference
stack all change the regulator's mismatch.

Fix
---

The sink's turn-on needs the gain only to about 82 dB (the gate moves about 120 mV
between the pass at 5.5 nA and at 1 nA, and the row allows 10 uV), so the second cascode
now does less. Its gate vcn2 hangs from two 2 um / 4 um PMOS diodes instead of 20 um
ones, so it sits lower, and MCA2 and MCB2 are 20 um wide in two fingers instead of 40 um
in four, which takes drain and overlap capacitance off the gate node. The amplifier
still integrates at 5 nA, but less of it is left below the loop's crossover.

We tried four versions, each with the loops bench on the drawn core (``signoff sim
signoff/maumuxstat.toml loops``, working tree of this change) and the bias bench at ff
over its 30 samples. The gains are from the sink bench (leaf schematics).

.. list-table::
   :header-rows: 1

   * - Version
     - Least phase margin, tt / ss / ff
     - bias_error at ff, 3 sigma
     - Gain at 5.5 nA, tt / ss / ff
     - Gain at the hold gate, tt / ss / ff
   * - as in 6299e1c (CI run)
     - 41.8 / 43.9 / 39.8 deg
     - -4.68 mV
     - 124.5 / 126.4 / 118.7 dB
     - 110.8 / 106.6 / 108.7 dB
   * - 2 um diodes
     - 48.4 / 57.2 / 52.6 deg
     - -4.92 mV
     - 111.4 / not run / 105.7 dB (ff schematic)
     - 93.9 / not run / 97.1 dB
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
   * - 2 um diodes, half-width second cascodes (built)
     - 51.7 / SSPM / 55.0 deg
     - -4.60 mV
     - 110.6 / 98.0 / 104.9 dB
     - 93.2 / 87.8 / 96.3 dB

The least margin is the readout loop at 110 MOhm at tt and ff, 51.7 and 55.0 deg, with
the readout loop at 1 MOhm now at 63.1 and 61.9 deg. Halving the p cascodes MPA and MPB as
well gave 2 to 3 deg more but widened the hold regulator's offset spread at ff from 1.05
to 1.36 mV over the same 30 draws, so they keep 40 um. We did not look into why.

Two things are left. With vcn2 lower at ss the hold amplifier has 87.8 dB at its 11 nA
gate against the 90 dB budget. Over a 2 V output range that is under 0.1 mV at the hold
bus, and no row of the specification moves. The bias row's worst 3 sigma is 4.60 mV at
ff, against 4.41 mV before the second cascode. The readout regulator's spread at ff grew
from 1.01 to 1.15 mV with the 2 um diodes in every version, and we did not find the
device that carries it. Both stand in ``signoff/pending``.

