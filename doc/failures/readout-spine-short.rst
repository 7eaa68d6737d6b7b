Readout layout tracks shorted in the spine
==========================================

The first readout layout was clean in Magic's DRC, but LVS found x1 joined to bf
and x2 joined to bn. Both columns of blocks ran their Metal2 tracks into the spine
to reach their Metal3 trunks. A left-column track and a right-column track at
nearly the same height (x1 at 85.06 um and bf at 84.82 um) overlapped between their
two trunks, and DRC cannot see that as an error because the two tracks merge into
one shape.

We now take the right column's tracks up to Metal4 in the gap beside the spine
(a via2 and a via3 on a short Metal3 piece) and run them to their trunks there. The
two columns then share no routing layer in the spine, and LVS matches.
