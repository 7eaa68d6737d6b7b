Mirror cascode window with a fixed bias
=======================================

The first mirror had a fixed cascode bias from a PMOS diode at ib. At ff and
70 C the input cascode sat in triode at 5.5 nA, the input and output units saw
drain voltages 0.27 V apart, and the copy error rose to 0.5 %. Raising the bias
to save 5.5 nA left no room at the 24 uA wake current (vdda - V(in) above 5 V
in the bench). The input units must be wide for 24 uA within 1.1 V, so their
VSG at 5.5 nA is only 0.3 V at ff, less than the cascode's own VSG shift over
5.5 to 550 nA plus two saturation voltages.

We replaced it with a self-cascode mirror: the cascodes take their gate from
the input node and are ten times wider than the units, with their n-wells on
their sources. The unit drains then follow the current by themselves. The copy
error is 0.17 % or less from 5.5 nA to 24 uA at every corner, and the mirror
needs no bias current.
