Readout sink dead zone
======================

The readout regulator's class-B sink is there to pull an arriving electrode down when
it comes in above the readout's level. Its detector was a PMOS with its source on vdda
and its gate on the amplifier output, so it tripped only when the output came within
about 0.42 V of vdda. The readout pass has its source on the mirror input, about 0.43 V
below vdda at 5.5 nA, and cuts off some 80 mV lower. Between the two neither pass nor
sink conducts, and an electrode that arrives inside that zone drains only by its own
cell current. Near the top of its swing the amplifier also had only 68 to 90 dB (see
the note on the regulator's gain at its gate level), so the zone was tens to hundreds
of microvolts at the pad.

A DC sweep of the drawn core alone, sink enabled, with the pad's load going from
+5.5 nA to -1 nA (``benches/core_sink.sp``, extracted, run on 20f0bc8 with a current
source as the load), put the pad 138 uV (tt), 33 uV (ss) and 629 uV (ff) above its
5.5 nA level before the sink carried 1 nA. At 5.5 nA an electrode arriving 40 uV high
then needs 8.7 ms to drain by its own current.

The detector now reads a replica of the pass. A quarter-size copy of the pass device
shares its gate and has its source on a quarter-size copy of the mirror input, so it
carries a quarter of the pass current at every gate level without taking anything
from the mirror input. Its current is mirrored 30 times against a 7.5 nA reference, so
the sink is let in when the pass falls to about 1 nA. The sweep of the drawn core now
gives 0.08 uV (tt), 0.06 uV (ss) and 0.24 uV (ff) with the electrode's 100 MOhm as the
load (``core_sink_turn_on`` row, clean-clone CI run of 6299e1c). The hold regulator has
the same detector, with its replica's source on vdda like its pass, and its bus moves
0.35, 0.52 and 2.50 uV (``hold_sink_turn_on``, leaf schematics, same run).

A fix that referred the detector to the pass source was considered first and dropped.
It would have drawn the detector's 3 nA reference through the mirror, 55 % of a
5.5 nA reading, and with the detector node held at vdda while the sink was disabled it
would have driven the detector backwards into the mirror input. The ``sink`` bench puts
an ammeter between mirror and pass and gives 0.011, 0.002 and 0.55 pA beyond a 5.5 nA
pad in both sink states (same run), the last being the sink's own off leakage at ff,
70 C.
