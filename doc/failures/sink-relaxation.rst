Sink relaxation through the solution resistance
===============================================

With the replica detector in place, the first channel change at 5.5 nA with an
electrode arriving 3.4 mV high did not settle either. The sink then took up to 11 uA,
and that current through the electrode's 190 Ohm of solution pulled the pad about
2 mV below its double layer. The amplifier saw the pad low, turned the pass on and
the sink off, the pad jumped back up and the cycle repeated. Each burst ended while
the double layer itself was still 0.5 to 1.3 mV high, and the pad stayed 0.5 mV high
at 4 ms (channel-change run at tt, 4.1 ms, leaf-level test with one electrode in a
scratch deck, 20f0bc8 with the detector change).

The sink device is now a quarter of its former width, 2.5 um by 10 um against the
diode's 1 um by 10 um, so it takes at most about 2.7 uA and drops about 0.5 mV across
the 190 Ohm. The same test drains the 3.4 mV in about 1.6 ms with one overshoot. A
quarter of the width also cuts the sink's off leakage at ff, 70 C from 2.5 pA to
0.55 pA. In the channel the settle is still set by a few bursts and then by the pass
recovering from the 1 nA at which the sink hands back to 5.5 nA (doc on the channel
change has the figures).
