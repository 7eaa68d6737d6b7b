Stall at a channel change
=========================

Once the sequencer held the converter in reset while settling, it dropped run in
the first step of a channel change. The channel bench then stopped with
"timestep too small" at tt, 1 us later, when the arriving electrode's force and
sense switches closed, and at ff when run fell together with the opening of the
arriving electrode's hold switch. The solution had gone to NaN, as in the
converter's own stall. With the earlier sequencer, which left the converter
running through the change, the same deck ran through.

The forced reset discharges cint from the middle of its ramp, and the mirror
output drops into triode against the closed reset switch just as the readout
loop is switched over. The sequencer now drops run only in the first settle
cycle, once the switches have moved, so the reset and the switching never meet.
The channel bench runs through both changes at tt and ff with the project's
fixed options. A shunt of 1 TOhm on every node (ngspice's rshunt) had also let
the tt run through, but it drained the floating nodes of the powered-down
channel over 10 ms, and the wake bench then stopped at the wake, so it is not
used.
