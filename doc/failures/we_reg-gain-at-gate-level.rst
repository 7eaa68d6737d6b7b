Regulator gain at its gate level
================================

The regulator's 90 dB gain row was taken with the amplifier output at 1.65 V. Neither
regulator works there. The readout gate sits about 0.87 V below vdda at 5.5 nA, and the
hold gate about 0.5 V below vdda at 11 nA and 70 C. Sweeping the output level in a
scratch copy of the open-loop bench (we_reg with its readout pass, 20f0bc8) gave 81,
90 and 71 dB at vdda - 0.87 V and 77, 87 and 68 dB at vdda - 0.75 V (tt, ss, ff),
against 93, 93 and 92 dB at 1.65 V.

Longer PMOS cascodes and current sources changed nothing. What limited the gain was
the NMOS output cascode, which held about 2.3 V between drain and source with the
output high. Its drain current grows with that voltage, and the output conductance
that it adds swamped the cascode's. A second NMOS cascode (MCB2, with MCA2 on the
other side to keep the two branches alike) now splits the voltage. Its gate, vcn2,
hangs two PMOS diodes below vdda, so it sits lower at ss and 3.0 V, where the wake
recharge needs the readout gate down at 0.88 V, and higher at ff and 3.6 V, where the
stress is largest. With vcn2 a fixed 0.5 V above vcn the gain at the top came to only
78 to 90 dB at ff.

In the loop, with an AC source in series with each sense input (``sink`` bench, leaf
schematics, clean-clone CI run of 6299e1c), the readout amplifier now has 124.5, 126.4
and 118.7 dB at 5.5 nA and 128.3, 128.6 and 125.4 dB at 550 nA, and the hold amplifier
110.8, 106.6 and 108.7 dB at 11 nA (tt, ss, ff). That much gain costs loop margin at
5 nA (see the note on the loop margin after the second cascode).
