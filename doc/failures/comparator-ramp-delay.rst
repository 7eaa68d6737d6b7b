Comparator delay on the slow cint ramp
======================================

The first comparator had 2 uA in each input device and L = 1 um loads. On a
ramp like cint's at 550 nA (80 mV/us) it answered 61 ns after the crossing at
tt, which with the 30 ns reset pulse left too little of the 100 ns dead-time
budget for ss. The first-stage output sat about 0.16 V below its balance point
when the input crossed, and the high-impedance node climbed back at only
gm/C times the overdrive, so the stage behaved as an integrator.

We raised the tail to 5 uA, shortened the loads and the gain-stage gate to
L = 0.5 um, and cut the gain-stage load to 3 uA to stay within 10 uA. A small
positive feedback (0.25 uA into the first-stage output once the gain stage
starts to fall) makes the output snap. The delay from the 0.8 V crossing is
now between -8 ns and +2 ns at the three corners, since the comparator trips
up to 0.7 mV early, and the current is 9.5 uA with the output high.
