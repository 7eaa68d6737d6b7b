Control amplifier offset from unequal floating source currents
==============================================================

After the floating class-AB source was cut to 0.5 uA, the control amplifier
showed 1.4 mV of systematic offset. The source (PMOS, 2 um wide against a
4 um reference) and the sink (NMOS, 1 um wide against a 2 um reference)
differed by 40 nA, and every nanoampere of difference has to come from the
input pair, 1 mV per 29 nA. The narrow NMOS sink carried 6 % less than its
width ratio promised.

Every mirror in the cell now uses the same 2 um finger, with ratios set by
finger count. The two currents agree within 2 nA at every corner, and the
offset in unity feedback is below 0.03 mV.
