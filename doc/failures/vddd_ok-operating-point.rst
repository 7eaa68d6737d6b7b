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
once. The sense node has a single 3 x 1 um pull-down from vddd and no separate
strong and weak paths, and it beats the keeper and the collapsed pull-up
together at 1.08 V. A 1 x 1 um pull-down was enough at the nominal sample but
lost one ss mismatch sample of the bias bench. The keeper (0.9 x 10 um, up to
9 uA while vddd rises) keeps the 3.3 ratio of the first design and so the
rising trip near 0.8 V, and the nanoamp pull-up sets the falling trip. The
reference is a chain of one 1 x 10 um diode and three diodes of two 0.3 x 10 um
devices, with a two-device tail, and the pull-up is a single 0.3 x 10 um copy of
its top diode. No stack is longer than two devices. A 100 um2 MIM on the
reference gate gives that nanoamp node enough charge for the step control, and
14 fF from sense to vdda makes sense follow vdda up while vddd is absent, so ok
stays low as vdda ramps and the keeper then holds it.

A plain ``op`` now converges for the cell alone and for the whole channel at tt,
ss and ff and in all 90 mismatch samples of the bias bench. The detector draws
2.8 nA (tt), 0.12 nA (ss) and 15.7 nA (ff) with vddd present, and ok rises at
0.81 V (tt), 0.85 V (ss) and 0.75 V (ff) of vddd and falls at 0.33 V (tt) and
0.31 V (ff). At ss the pull-up is only about 40 pA, so ok falls some time
after vddd has reached 0 V rather than at a threshold, 220 us in the bench. These figures come from
the block bench and the bias bench in the clean-clone CI run of commit 0f0ef88
(schematic).
