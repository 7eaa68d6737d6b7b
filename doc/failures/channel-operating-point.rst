Channel operating point
=======================

The first channel benches stopped at the operating point. Every node went to NaN
in Newton's first iterations, gmin and source stepping failed, and ngspice fell
back to a transient operating point that ended far from DC, with the pass gates
at 0 V and the double layers still charging. Each block's own bench had converged.

Removing single blocks showed no single culprit. The channel converged when the
level shifters' enable came from an ideal source, and failed again when any one
shifter took it from vddd_ok, or at ss with every shifter on the ideal enable. Two
98 dB regulator loops, the converter latch, ten shifter latches and the detector's
hysteresis give Newton too many railed states to fall into from an all-zero start.
Nodesets on the obvious nodes did not help; a full nodeset taken from a converged
run did.

We now find the operating point in two passes (scripts/settled_op.tcl). A 3 ms
transient with the supplies switched on at t = 0, the double layers charged by
.ic and the converter held in reset settles the channel. Its final node voltages
become .nodeset lines for the bench's own analyses, which then converge at the
first Newton attempt. A transient operating point in that second pass fails the
bench. Benches that start from a power-down (channel, wake, power-up) skip the
operating point with uic instead, which is what the circuit sees in use.
