Channel operating point lost through the supply detector
========================================================

With the first detector in place a plain ``op`` of the channel failed at every
corner. Gmin stepping, then source stepping, gave up and ngspice fell back to a
transient operating point. With an ideal ok in a scratch copy the same deck
converged in 3 to 4 s, which put the fault in the detector or its load.

Two things went wrong. The detector copied its nanoamp reference into the sense
node through a stack of six long PMOS devices, and that stack alone defeated
Newton on the cell by itself at tt. The larger fault sat in the path to the
shifters. During gmin stepping every weak node is first held near 0 V. The
reference gate then collapses, the pull-up turns on hard, the 0.3 x 10 um PMOS
of the first inverter cannot hold okp against the added conductance, and ok
reads low. Every shifter is then forced to its safe state, the channel is
powered down and the electrodes float. As gmin is reduced the detector flips
back, and with it the whole channel, in one step. Continuation cannot follow
such a jump. Source stepping fails for the same reason, since the detector's
job is to flip as the supplies rise. A test with ok tied to 0 V showed that the
powered-down channel on its own does not converge either.

We rebuilt the detector so that its state under large gmin is the final one.
The first inverter is now a strong 1 x 0.4 um PMOS, so okp follows sense at
once. The sense node has a single W/L = 1 pull-down from vddd and no separate
strong and weak paths. The keeper (3 uA while ok is low) sets the rising trip
near 0.8 V, and the nanoamp pull-up sets the falling trip. The reference is a
chain of one 1 x 10 um diode and three diodes of two 0.3 x 10 um devices, with
a two-device tail, and the pull-up is a single 0.3 x 10 um copy of its top
diode. No stack is longer than two devices. A 100 um2 MIM on the reference
gate gives that nanoamp node enough charge for the step control, and 14 fF
from sense to vdda makes sense follow vdda up while vddd is absent, so ok stays
low as vdda ramps and the keeper then holds it.

A plain ``op`` now converges for the cell alone at vddd of 0 V and at the
corner value, and for the whole channel at tt, ss and ff, in 3 to 5 s. The
detector draws 2.8 nA (tt), 0.12 nA (ss) and 15.7 nA (ff) with vddd present.
The rising trip is 0.79 V (tt), 0.83 V (ss) and 0.74 V (ff), and the falling
trip 0.36 V (tt) and 0.34 V (ff). At ss the pull-up is only about 40 pA, so ok
falls 150 us after vddd has reached 0 V rather than at a threshold. These
figures come from the block bench (``signoff sim`` on the schematic, each
corner).
