we_reg folding devices in triode
================================

The first folded cascode gave 72 dB at tt instead of 90 dB. The cascode bias
stack held the folding drains at 0.16 V, so the 2 uA folding devices (W/L 4)
were at the edge of triode with an output resistance of 1.5 MOhm, and the
n side of the output set the gain.

We made the folding devices 80 um / 8 um (W/L 10, lower saturation voltage,
longer L) and set the bias stack for about 0.2 V on their drains. The cascodes
went to L 4 um (n) and 2 um (p). DC gain is now 98 dB at tt, ss and ff, and
the gain at a 0.3 V output rose from 54 dB to 72 dB at tt.
