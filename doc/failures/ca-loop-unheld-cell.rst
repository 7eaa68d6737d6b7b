Control amplifier phase margin with the working electrodes not held
===================================================================

The first channel run of the loops bench gave the control loop 44.4 degrees at
110 MOhm, crossing at 428 kHz (loops bench, tt, schematic). The block bench had
held the far ends of the working-electrode branches at 1.35 V through a small
resistance, as a fast regulator would. In the channel at 110 MOhm the regulators
cross over near 50 Hz, so above that the working electrodes float and RE follows
CE through 190 Ohm alone. The feedback factor rises from about 0.3 to nearly 1,
and the crossover moved past the output stage's pole.

We raised the Miller capacitance from 10 pF to 29 pF (four 70 x 70 um MIMs), which
cuts the amplifier's gain-bandwidth by three. The same run now gives 75.9 degrees
at 157 kHz with 110 MOhm, and 107 degrees at 4.7 kHz with 1 MOhm, still above the
3 kHz crossover that the cell needs.
