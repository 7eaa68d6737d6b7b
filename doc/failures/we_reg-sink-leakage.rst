we_reg class-B sink leakage at ff
=================================

With the sink enabled and the pass conducting, the sink leaked 123 pA at ff,
70 C, against 50 pA. The sink gate node is an NMOS diode fed through a short
PMOS switch, whose off leakage raised the diode to about 0.14 V, and the sink
is ten times the diode.

We gave the switch and its enable device L = 4 um and added a bleed of a few
nA from the sink gate to vssa, biased from the n mirror. The off leakage is now
2.5 pA at ff, 70 C.

The enable device was later removed, since with the sink disabled it left a
floating node that lost the bias operating point at ff (see the note on that
fault). The switch keeps its L = 4 um; a disabled sink now holds the switch's
gate at vdda.
